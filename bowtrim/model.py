"""Behavioural model of the lane and its offset trim, with parameters from block simulations."""

import math
import warnings
from dataclasses import dataclass, replace

import numpy
from scipy import optimize, signal, special

# core clock and the logic's decision window
CORE_PERIOD = 2e-9
COUNTED = 512                  # samples counted in each chopper phase
BLANK = 32                     # cycles not counted after a code change or a chop toggle
DECISION_CYCLES = 2 * (BLANK + COUNTED)

# offset_cal takes a tracking step after two agreeing decisions, taken in pairs that do not overlap
DECISIONS_PER_STEP = 2
STEP_PERIOD = DECISIONS_PER_STEP * DECISION_CYCLES * CORE_PERIOD

# line
UI = 62.5e-12
BITS_PER_CYCLE = round(CORE_PERIOD / UI)

# DAC codes
COARSE_BITS = 3
FINE_BITS = 6

# The plant's PRBS31 data repeat after this many core cycles (65.5 us, longer than any calibration).
PRBS_CYCLES = 2 ** 15

# The all-ones state leaves the first million bits of PRBS31 0.4% short of ones, so the plant's
# data start from a mixed state.
PRBS_SEED = 0x5A5A5A5A

# comparator noise drawn this many cycles at a time
NOISE_ROWS = 4096


class ModelError(ValueError):
    pass


@dataclass
class ChannelParameters:
    hold_v: float                 # pad level in the hold (far driver at mid-level through channel and termination), V
    trip_v: float                 # path trip point, pad-referred, at reference_codes, V
    reference_codes: tuple        # (coarse, fine) at which trip_v was measured
    coarse_bit_v: tuple           # 3 floats: trip point drop for each coarse bit (bit 0 first), V, positive
    fine_bit_v: tuple             # 6 floats: the same for the fine bits, V, positive
    path_gain: float              # slicer-input differential per pad volt about the trip point, V/V
    path_swing_v: float           # differential limit of the slicer input, V
    hysteresis_v: float           # pad-referred hysteresis of the path, V
    filter_tau_s: float           # aaf time constant, s
    comparator_offset_v: float    # at the comparator input, V
    comparator_noise_v: float = 1e-3
    data_gain: float = 0.0        # mean filtered level per volt of residual offset with PRBS data (tracking), V/V
    data_ripple_v: float = 0.0    # rms of the filtered level with PRBS data, V
    name: str = ""
    midswing_v: float | None = None   # data mid-swing at the pad in mission, V (the hold level when None)
    chop_kick_v: float = 0.0      # filter step at the first decision after a chop toggle, towards the last decision, V
    chop_kick_tau_s: float = 0.0  # decay of that step, s

    def __post_init__(self):
        if len(self.coarse_bit_v) != COARSE_BITS or len(self.fine_bit_v) != FINE_BITS:
            raise ModelError(f"channel {self.name!r} needs {COARSE_BITS} coarse and {FINE_BITS} fine bit weights")
        numbers = [self.hold_v, self.trip_v, self.path_gain, self.path_swing_v, self.hysteresis_v,
                   self.filter_tau_s, self.comparator_offset_v, self.comparator_noise_v, self.data_gain,
                   self.data_ripple_v, self.chop_kick_v, self.chop_kick_tau_s, *self.coarse_bit_v, *self.fine_bit_v]
        if not all(math.isfinite(value) for value in numbers):
            raise ModelError(f"channel {self.name!r} has a parameter that is not a finite number")
        if min(*self.coarse_bit_v, *self.fine_bit_v) <= 0:
            raise ModelError(f"channel {self.name!r} has a DAC bit that does not lower the trip point")
        if self.path_gain <= 0 or self.path_swing_v <= 0 or self.filter_tau_s <= 0:
            raise ModelError(f"channel {self.name!r} needs a positive path gain, swing and filter time constant")
        if self.hysteresis_v < 0 or self.comparator_noise_v < 0 or self.data_ripple_v < 0:
            raise ModelError(f"channel {self.name!r} has a negative hysteresis, noise or ripple")
        if self.chop_kick_v != 0 and self.chop_kick_tau_s <= 0:
            raise ModelError(f"channel {self.name!r} has a chop kick without a positive decay time")

    @property
    def mission_v(self):
        return self.hold_v if self.midswing_v is None else self.midswing_v


# DAC

def bit_matrix(codes, bits):
    """Rows of code bits, bit 0 first."""
    codes = numpy.asarray(codes, dtype=numpy.int64)
    if numpy.any(codes < 0) or numpy.any(codes >= 2 ** bits):
        raise ModelError(f"a code lies outside 0 to {2 ** bits - 1}")
    return (codes[..., None] >> numpy.arange(bits)) & 1


def code_weight(coarse_bit_v, fine_bit_v, coarse, fine):
    """W(coarse, fine), the sum of the set bits' weights."""
    return bit_matrix(coarse, COARSE_BITS) @ numpy.asarray(coarse_bit_v) + \
        bit_matrix(fine, FINE_BITS) @ numpy.asarray(fine_bit_v)


def trip(channel, coarse, fine):
    """Pad-referred trip point of the path at the codes: trip_v - (W(coarse, fine) - W(reference_codes))."""
    moved = code_weight(channel.coarse_bit_v, channel.fine_bit_v, coarse, fine)
    reference = code_weight(channel.coarse_bit_v, channel.fine_bit_v, *channel.reference_codes)
    return float(channel.trip_v - (moved - reference))


def fine_lsb(channel):
    """End-point step of the fine DAC."""
    return float(sum(channel.fine_bit_v) / (2 ** FINE_BITS - 1))


# data path to the slicer input

def path_level(pad, threshold, gain, swing):
    """DC transfer from pad to slicer-input differential: v = clip(G (pad - threshold), -L, L)."""
    return numpy.clip(gain * (numpy.asarray(pad) - threshold), -swing, swing)


def filter_alpha(tau, step=CORE_PERIOD):
    """Share of the way a one-pole filter moves towards its input in one step."""
    return 1.0 - math.exp(-step / tau)


# PRBS31 data

def prbs31(count, seed):
    """Bits of PRBS31 (x^31 + x^28 + 1), b[n] = b[n-31] xor b[n-28], the seed holding the last 31 bits."""
    if not 0 < seed < 2 ** 31:
        raise ModelError(f"PRBS31 seed must lie in 1 to 2^31 - 1, got {seed}")
    bits = numpy.empty(count + 31, dtype=numpy.uint8)
    bits[:31] = [(seed >> (30 - index)) & 1 for index in range(31)]
    for start in range(31, count + 31, 28):
        end = min(start + 28, count + 31)
        bits[start:end] = bits[start - 31:end - 31] ^ bits[start - 28:end - 28]
    return bits[31:]


_cycle_tables = {}


def prbs_cycles():
    """Mean of the PRBS31 bits as +-1 over every core cycle, and the last bit of each cycle."""
    if "sums" not in _cycle_tables:
        bits = prbs31(PRBS_CYCLES * BITS_PER_CYCLE, PRBS_SEED).reshape(PRBS_CYCLES, BITS_PER_CYCLE)
        _cycle_tables["sums"] = 2.0 * bits.mean(axis=1) - 1.0
        _cycle_tables["last"] = bits[:, -1].astype(bool)
    return _cycle_tables["sums"], _cycle_tables["last"]


def filtered_rms(values, alpha):
    """Rms about the mean of a sequence after the one-pole filter, started on its mean."""
    values = numpy.asarray(values, dtype=float)
    centred = values - values.mean()
    output = signal.lfilter([alpha], [1.0, alpha - 1.0], centred)
    return float(numpy.sqrt(numpy.mean(output[len(output) // 8:] ** 2)))


# calibration plant

class CalibrationPlant:
    """The channels' paths from pad to comparator output, one step a core cycle (2 ns)."""

    LINES = ("hold", "prbs", "zero")

    def __init__(self, channels, seed):
        if not channels:
            raise ModelError("the plant needs at least one channel")
        self.channels = list(channels)
        self.count = len(self.channels)
        self.random = numpy.random.default_rng(seed)

        def column(name):
            return numpy.array([getattr(channel, name) for channel in self.channels], dtype=float)

        # trip point drop at every code, so a step looks codes up instead of summing bits
        self.coarse_table = numpy.array([code_weight(channel.coarse_bit_v, channel.fine_bit_v,
                                                     numpy.arange(2 ** COARSE_BITS), 0) for channel in self.channels])
        self.fine_table = numpy.array([code_weight(channel.coarse_bit_v, channel.fine_bit_v,
                                                   0, numpy.arange(2 ** FINE_BITS)) for channel in self.channels])
        self.rows = numpy.arange(self.count)
        reference = numpy.array([code_weight(channel.coarse_bit_v, channel.fine_bit_v, *channel.reference_codes)
                                 for channel in self.channels])
        self.trip_at_zero = column("trip_v") + reference
        self.hold = column("hold_v")
        self.mission = numpy.array([channel.mission_v for channel in self.channels])
        self.gain = column("path_gain")
        self.swing = column("path_swing_v")
        self.low = -self.swing
        self.half_hysteresis = column("hysteresis_v") / 2
        self.alpha = numpy.array([filter_alpha(channel.filter_tau_s) for channel in self.channels])
        self.offset = column("comparator_offset_v")
        self.noise = column("comparator_noise_v")
        self.data_gain = column("data_gain")

        # Each channel reads the PRBS31 cycle table from its own start, scaled so that the filtered
        # level's rms is the channel's data_ripple_v.
        sums, last_bit = prbs_cycles()
        self.last_sign = numpy.where(last_bit, 1.0, -1.0)
        self.cycle_sums = sums
        scale = []
        for channel, alpha in zip(self.channels, self.alpha):
            rms = filtered_rms(sums, alpha)
            scale.append(channel.data_ripple_v / rms)
        self.ripple_scale = numpy.array(scale)
        self.position = self.random.integers(0, PRBS_CYCLES, self.count)

        # chop kick, kept apart from the filter state so that it decays at its own measured rate
        self.kick_size = column("chop_kick_v")
        self.kick_keep = numpy.array([math.exp(-CORE_PERIOD / channel.chop_kick_tau_s) if channel.chop_kick_v else 0.0
                                      for channel in self.channels])
        self.kicked = bool(numpy.any(self.kick_size))
        self.kick = numpy.zeros(self.count)
        self.decided = numpy.zeros(self.count)
        self.chop = None

        self.filtered = numpy.zeros(self.count)
        self.latched = numpy.zeros(self.count)
        self.cycles = 0

    def threshold(self, coarse, fine):
        """Pad-referred trip point of every channel at its codes."""
        coarse = numpy.asarray(coarse, dtype=numpy.int64)
        fine = numpy.asarray(fine, dtype=numpy.int64)
        if coarse.shape != (self.count,) or fine.shape != (self.count,) or \
                (coarse >> COARSE_BITS).any() or (fine >> FINE_BITS).any():
            raise ModelError(f"the plant needs {self.count} coarse codes in 0 to 7 and fine codes in 0 to 63, "
                             f"got {coarse.tolist()} and {fine.tolist()}")
        return self.trip_at_zero - self.coarse_table[self.rows, coarse] - self.fine_table[self.rows, fine]

    def step(self, coarse, fine, chop, line):
        """Comparator outputs after 2 ns, True for a high output before the logic's chop inversion."""
        threshold = self.threshold(coarse, fine)

        # slicer input, the latch remembering the last side
        if line == "hold" or line == "zero":
            pad = self.hold if line == "hold" else 0.0
            level = self.gain * (pad - threshold + self.latched * self.half_hysteresis)
            level = numpy.minimum(numpy.maximum(level, self.low), self.swing)
            self.latched = numpy.sign(level)
        elif line == "prbs":
            index = (self.position + self.cycles) % PRBS_CYCLES
            level = self.ripple_scale * self.cycle_sums[index] + self.data_gain * (self.mission - threshold)
            self.latched = self.last_sign[index]
        else:
            raise ModelError(f"line must be one of {', '.join(self.LINES)}, got {line!r}")

        # filter, chopper and comparator
        self.filtered += self.alpha * (level - self.filtered)
        row = self.cycles % NOISE_ROWS
        if row == 0:
            self.draws = self.noise * self.random.standard_normal((NOISE_ROWS, self.count))
        self.cycles += 1
        if not self.kicked:
            if chop:
                return self.offset + self.draws[row] > self.filtered
            return self.filtered + self.offset + self.draws[row] > 0

        # The comparator's kickback reaches the filter when the chopper swaps after a decision, and
        # it pushes the filter towards that decision (benches/calpath.sp, chop_kick_uv).
        self.kick *= self.kick_keep
        if self.chop is not None and bool(chop) != self.chop:
            self.kick += self.kick_size * self.decided
        self.chop = bool(chop)
        seen = self.filtered + self.kick
        if chop:
            outputs = self.offset + self.draws[row] > seen
            self.decided = numpy.where(outputs, -1.0, 1.0)
        else:
            outputs = seen + self.offset + self.draws[row] > 0
            self.decided = numpy.where(outputs, 1.0, -1.0)
        return outputs


# tracking loop

def window_decisions(outputs):
    """Majority of each window's counted samples as +1 or -1 (rows are windows), a tie as 0."""
    outputs = numpy.asarray(outputs)
    if outputs.ndim != 2 or outputs.shape[1] == 0:
        raise ModelError("window decisions need one row of samples a window")
    ones = outputs.sum(axis=1)
    return numpy.sign(2 * ones - outputs.shape[1])


def loop_gain(offsets, decisions):
    """K, the slope at its centre of the mean decision (+-1) against the input offset.

    The mean decision of a majority over Gaussian samples follows erf(a (x - x0)), so that curve is
    fitted to every decision and K = 2 a / sqrt(pi).
    """
    offsets = numpy.asarray(offsets, dtype=float)
    decisions = numpy.asarray(decisions, dtype=float)
    if offsets.shape != decisions.shape:
        offsets = numpy.broadcast_to(offsets, decisions.shape) if offsets.ndim < decisions.ndim else offsets
    offsets, decisions = offsets.ravel(), decisions.ravel()
    if offsets.shape != decisions.shape or offsets.size < 3 or numpy.ptp(offsets) == 0:
        raise ModelError("K needs three or more decisions at two or more offsets")
    if not numpy.all(numpy.isfinite(offsets)) or not numpy.all(numpy.abs(decisions) <= 1):
        raise ModelError("K needs finite offsets and decisions of -1, 0 or +1")
    span = numpy.ptp(offsets)
    guess = numpy.polyfit(offsets, decisions, 1)[0] * math.sqrt(math.pi) / 2
    start = max(guess, 1 / span)

    def curve(x, slope, centre):
        return special.erf(slope * (x - centre))

    # A clean step of decisions leaves the fit's covariance undefined, which is no fault here.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optimize.OptimizeWarning)
        (slope, _), _ = optimize.curve_fit(curve, offsets, decisions, p0=[start, 0.0])
    return float(2 * slope / math.sqrt(math.pi))


def plant_decisions(channel, offsets, windows, seed, line="prbs"):
    """Decisions of the logic's windows on the plant, one channel copy for each residual offset.

    Each copy's mission level sits offset above its trip point at the reference codes, and every
    window runs as the logic runs it in tracking: BLANK cycles, COUNTED with chop low, BLANK, and
    COUNTED with chop high and the comparator inverted.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    copies = [replace(channel, midswing_v=channel.trip_v + offset,
                      hold_v=channel.trip_v + offset if line == "hold" else channel.hold_v) for offset in offsets]
    plant = CalibrationPlant(copies, seed)
    coarse = numpy.full(len(copies), channel.reference_codes[0])
    fine = numpy.full(len(copies), channel.reference_codes[1])
    decisions = numpy.empty((windows, len(copies)))
    for window in range(windows):
        counts = numpy.zeros(len(copies))
        for chop in (0, 1):
            for cycle in range(BLANK + COUNTED):
                output = plant.step(coarse, fine, chop, line)
                if cycle >= BLANK:
                    counts += output if chop == 0 else ~output
        decisions[window] = numpy.sign(2 * counts - 2 * COUNTED)
    return decisions


def tracking_corner(gain_per_volt, lsb, period=STEP_PERIOD):
    """Corner of the sampled first-order loop, f = -ln(1 - K LSB) / (2 pi Ts), at most 1 / (2 Ts).

    Ts is the time between tracking steps. The residual offset shrinks by (1 - K LSB) a step, and
    the corner is that of the continuous pole with the same decay. The figure is held at the
    Nyquist rate of the steps, which the formula reaches at K LSB = 1 - exp(-pi), about 0.957.
    Beyond it, and wherever K LSB >= 1 (every step overshoots), the loop's corner lies at or above
    that rate, so the figure is a lower bound there.
    """
    if not (math.isfinite(gain_per_volt) and math.isfinite(lsb) and math.isfinite(period)):
        raise ModelError("the tracking corner needs a finite K, LSB and step time")
    if not (gain_per_volt > 0 and lsb > 0 and period > 0):
        raise ModelError("the tracking corner needs a positive K, LSB and step time")
    step_gain = gain_per_volt * lsb
    decay = -math.log1p(-step_gain) if step_gain < 1 else math.inf
    return min(decay, math.pi) / (2 * math.pi * period)


def wander_corner(penalty_db, bit_rate, run_length):
    """f = P DR / (2 pi n 20 log10 e)."""
    if not (penalty_db > 0 and bit_rate > 0 and run_length > 0):
        raise ModelError("the wander corner needs a positive penalty, data rate and run length")
    return penalty_db * bit_rate / (2 * math.pi * run_length * 20 * math.log10(math.e))


# driver, channel and amplifier waveforms

def edge_response(time, wave, edge_time, length, step):
    """Waveform from edge_time on, sampled every step for length, less its level at edge_time."""
    time, wave = numpy.asarray(time, dtype=float), numpy.asarray(wave, dtype=float)
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0) or not numpy.all(numpy.isfinite(wave)):
        raise ModelError("an edge response needs a finite waveform on rising times")
    if edge_time < time[0] or edge_time + length > time[-1]:
        raise ModelError(f"the waveform does not cover {edge_time:.3e} to {edge_time + length:.3e} s")
    samples = edge_time + step * numpy.arange(round(length / step) + 1)
    response = numpy.interp(samples, time, wave)
    return response - response[0]


def bent(response, final):
    """A response bent linearly over its record so that it ends on final."""
    response = numpy.asarray(response, dtype=float)
    return response + (final - response[-1]) * numpy.linspace(0, 1, len(response))


def settled_edges(rise, fall):
    """Both edge responses bent to end on one swing, +-(r_end - f_end) / 2.

    A record that stops before the channel's slow tail has settled leaves r_end + f_end off zero,
    and every pair of edges in a long pattern would then add that much to the level.
    """
    swing = (rise[-1] - fall[-1]) / 2
    if not swing > 0:
        raise ModelError("the rising edge must end above the falling one")
    return bent(rise, swing), bent(fall, -swing)


def pattern_wave(bits, rise, fall, low, samples_per_ui):
    """Superposed edge responses of a bit pattern: v = low + sum of each transition's response.

    rise and fall are the responses to a rising and a falling edge, sampled samples_per_ui times a
    UI, starting at the edge and held at their last values beyond their ends. The first bit is
    taken to have followed a long run of zeros.
    """
    bits = numpy.asarray(bits, dtype=int)
    if bits.size == 0 or not numpy.all((bits == 0) | (bits == 1)):
        raise ModelError("a pattern needs bits of 0 and 1")
    rise, fall = numpy.asarray(rise, dtype=float), numpy.asarray(fall, dtype=float)
    if rise[0] != 0 or fall[0] != 0:
        raise ModelError("edge responses must start at zero")
    edges = numpy.diff(numpy.concatenate([[0], bits]))
    count = bits.size * samples_per_ui
    rising = numpy.zeros(count)
    falling = numpy.zeros(count)
    rising[::samples_per_ui] = edges == 1
    falling[::samples_per_ui] = edges == -1
    derivative = signal.fftconvolve(rising, numpy.diff(rise))[:count] + \
        signal.fftconvolve(falling, numpy.diff(fall))[:count]
    return low + numpy.concatenate([[0], numpy.cumsum(derivative)[:-1]])


def pulse_response(rise, fall, samples_per_ui):
    """Response to a lone one: p(t) = r(t) + f(t - UI), fall held at zero before its edge."""
    rise, fall = numpy.asarray(rise, dtype=float), numpy.asarray(fall, dtype=float)
    length = max(len(rise), len(fall) + samples_per_ui)
    rise = numpy.concatenate([rise, numpy.full(length - len(rise), rise[-1])])
    fall = numpy.concatenate([numpy.zeros(samples_per_ui), fall, numpy.full(length - len(fall) - samples_per_ui,
                                                                              fall[-1])])
    return rise + fall


def crosstalk_wave(bits, rise, fall, samples_per_ui, lead_bits):
    """An aggressor's pattern at the victim pad, its bit k sent with the victim's bit k + lead_bits."""
    wave = pattern_wave(bits, rise, fall, 0.0, samples_per_ui)
    return numpy.concatenate([numpy.zeros(lead_bits * samples_per_ui), wave])


def one_pole(wave, step, bandwidth):
    """y' = 2 pi f3dB (x - y), started at the first sample."""
    if not bandwidth > 0:
        raise ModelError("a pole needs a positive bandwidth")
    alpha = 1 - math.exp(-2 * math.pi * bandwidth * step)
    wave = numpy.asarray(wave, dtype=float)
    output, _ = signal.lfilter([alpha], [1, alpha - 1], wave, zi=[(1 - alpha) * wave[0]])
    return output


def amplifier(pad, step, transfer_in, transfer_out, bandwidth, shift=0.0):
    """Differential output: the DC transfer, then one pole at the bandwidth.

    transfer_in holds pad levels at the reference codes; shift is how far other codes lower the
    reference, which raises the pad against it.
    """
    transfer_in = numpy.asarray(transfer_in, dtype=float)
    if len(transfer_in) < 2 or numpy.any(numpy.diff(transfer_in) <= 0):
        raise ModelError("the amplifier's DC transfer needs rising pad levels")
    pad = numpy.asarray(pad, dtype=float) + shift
    if pad.min() < transfer_in[0] or pad.max() > transfer_in[-1]:
        raise ModelError(f"the pad leaves the amplifier's DC transfer ({pad.min() * 1e3:.1f} to "
                         f"{pad.max() * 1e3:.1f} mV against {transfer_in[0] * 1e3:.1f} to {transfer_in[-1] * 1e3:.1f})")
    return one_pole(numpy.interp(pad, transfer_in, transfer_out), step, bandwidth)


def transition_levels(time, wave, start, stop, low_fraction=0.2, high_fraction=0.8):
    """Low and high levels of a step between start and stop, and its 20-80% time."""
    time, wave = numpy.asarray(time), numpy.asarray(wave)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise ModelError("the step window holds too few points")
    segment, moments = wave[inside], time[inside]
    first, last = float(segment[0]), float(segment[-1])
    if first == last:
        raise ModelError("the waveform does not move in the step window")
    low_mark = first + low_fraction * (last - first)
    high_mark = first + high_fraction * (last - first)
    rising = last > first
    beyond_low = numpy.nonzero(segment >= low_mark if rising else segment <= low_mark)[0]
    beyond_high = numpy.nonzero(segment >= high_mark if rising else segment <= high_mark)[0]
    if not len(beyond_low) or not len(beyond_high):
        raise ModelError("the step does not pass its 20 and 80% marks")

    def crossing(index, mark):
        if index == 0:
            return float(moments[0])
        before, after = segment[index - 1], segment[index]
        return float(moments[index - 1] + (mark - before) / (after - before) * (moments[index] - moments[index - 1]))

    return first, last, crossing(beyond_high[0], high_mark) - crossing(beyond_low[0], low_mark)


# eyes

def eye_samples(wave, samples_per_ui, start, bits):
    """Samples of every phase of every bit, rows are phases, bit 0 starting at sample start."""
    count = len(bits)
    if start < 0 or start + count * samples_per_ui > len(wave):
        raise ModelError("the waveform does not cover the compared bits")
    return numpy.asarray(wave[start:start + count * samples_per_ui]).reshape(count, samples_per_ui).T


def bathtub(wave, samples_per_ui, start, bits, jitter_s, noise_v, step, threshold=0.0):
    """Error rate at every phase of the UI with Gaussian random jitter and noise about a threshold.

    Bit k spans samples start + k samples_per_ui onwards. A bit at phase t errs with probability
    Q(s (v(t + j) - threshold) / sigma_v), s its sign, averaged over the jitter j and then over the bits.
    """
    bits = numpy.asarray(bits, dtype=int)
    if not (jitter_s >= 0 and noise_v > 0) or not math.isfinite(threshold):
        raise ModelError("the statistical eye needs a jitter of zero or more, a positive noise and a finite threshold")
    wave = numpy.asarray(wave, dtype=float)
    reach = math.ceil(7 * jitter_s / step)
    shifts = numpy.arange(-reach, reach + 1)
    weights = numpy.exp(-0.5 * (shifts * step / jitter_s) ** 2) if jitter_s > 0 else numpy.ones(1)
    weights /= weights.sum()
    sign = 2 * bits - 1
    if start - reach < 0 or start + len(bits) * samples_per_ui + reach > len(wave):
        raise ModelError("the waveform does not cover the compared bits and the jitter")
    rates = numpy.zeros(samples_per_ui)
    for shift, weight in zip(shifts, weights):
        values = eye_samples(wave, samples_per_ui, start + shift, bits) - threshold
        rates += weight * special.ndtr(-sign[None, :] * values / noise_v).mean(axis=1)
    return rates


def timing_margin(rates, target=1e-12):
    """Share of the UI over which the error rate stays at or below target (the bathtub's opening)."""
    rates = numpy.asarray(rates, dtype=float)
    if rates.size == 0 or not numpy.all(numpy.isfinite(rates)):
        raise ModelError("the bathtub holds no finite rates")
    return float(numpy.count_nonzero(rates <= target) / rates.size)


def margin_sides(rates, instant_ui, target=1e-12):
    """Open UI before and after a sampling instant, to the nearest phase where the rate passes target.

    The bathtub wraps, phase 0 following phase 1, and the instant is a phase in UI (any real number).
    An instant where the rate already passes target has no margin on either side.
    """
    rates = numpy.asarray(rates, dtype=float)
    if rates.size == 0 or not numpy.all(numpy.isfinite(rates)) or not math.isfinite(instant_ui):
        raise ModelError("the margin about an instant needs a finite bathtub and a finite instant")
    count = rates.size
    position = (instant_ui % 1.0) * count
    here = int(math.floor(position)) % count
    if rates[here] > target or rates[(here + 1) % count] > target:
        return 0.0, 0.0
    if numpy.all(rates <= target):
        return 0.5, 0.5

    # walk each way from the instant to the last open phase
    before = 0
    while rates[(here - before - 1) % count] <= target:
        before += 1
    after = 1
    while rates[(here + after + 1) % count] <= target:
        after += 1
    fraction = position - math.floor(position)
    # the opening ends half a phase beyond its last open sample on each side
    return (before + fraction + 0.5) / count, (after - fraction + 0.5) / count


def instant_margin(rates, instants_ui, target=1e-12):
    """Twice the shorter side of the opening about the worst of the instants, and every instant's sides.

    An instant away from the centre of the bathtub keeps only its shorter side against a slip of the
    clock, so twice that side is the width of the centred opening it is worth.
    """
    instants = dict(instants_ui)
    if not instants:
        raise ModelError("the margin needs at least one sampling instant")
    sides = {name: margin_sides(rates, instant, target) for name, instant in instants.items()}
    worst = min(sides, key=lambda name: (min(sides[name]), name))
    return 2 * min(sides[worst]), worst, sides


# data delay from the amplifier output to its tap

TAP_ORDERS = ("curve_first", "poles_first")


@dataclass
class TapPath:
    curve_in: numpy.ndarray       # amplifier output, differential, rising, V
    curve_out: numpy.ndarray      # tap differential at each curve_in in DC, V
    taus: tuple                   # time constants of the poles, s
    order: str                    # "curve_first" (static curve, then poles) or "poles_first"
    fit_error: float = 0.0        # rms error of the fit against the transistor tap over its swing

    def __post_init__(self):
        self.curve_in = numpy.asarray(self.curve_in, dtype=float)
        self.curve_out = numpy.asarray(self.curve_out, dtype=float)
        if self.curve_in.shape != self.curve_out.shape or self.curve_in.size < 2 or \
                not numpy.all(numpy.isfinite(self.curve_in)) or not numpy.all(numpy.isfinite(self.curve_out)) or \
                numpy.any(numpy.diff(self.curve_in) <= 0):
            raise ModelError("the tap's DC curve needs two or more finite points on rising amplifier levels")
        if not self.taus or not all(math.isfinite(tau) and tau > 0 for tau in self.taus):
            raise ModelError("the tap's poles need positive time constants")
        if self.order not in TAP_ORDERS:
            raise ModelError(f"the tap's order must be one of {', '.join(TAP_ORDERS)}, got {self.order!r}")

    def level(self, amplifier_v):
        """The static curve g at an amplifier level, inside the swept range."""
        amplifier_v = numpy.asarray(amplifier_v, dtype=float)
        if amplifier_v.min() < self.curve_in[0] or amplifier_v.max() > self.curve_in[-1]:
            raise ModelError(f"the amplifier output leaves the tap's DC curve ({amplifier_v.min() * 1e3:.1f} to "
                             f"{amplifier_v.max() * 1e3:.1f} mV against {self.curve_in[0] * 1e3:.1f} to "
                             f"{self.curve_in[-1] * 1e3:.1f})")
        return numpy.interp(amplifier_v, self.curve_in, self.curve_out)

    def gain(self, amplifier_v, half_width=2e-3):
        """Slope of the static curve about an amplifier level."""
        low, high = self.level([amplifier_v - half_width, amplifier_v + half_width])
        return float((high - low) / (2 * half_width))


def poles(wave, step, taus):
    """The wave through one pole y' = (x - y) / tau for each tau, each started at its first sample."""
    for tau in taus:
        wave = one_pole(wave, step, 1 / (2 * math.pi * tau))
    return wave


def tap_wave(tap, amplifier_out, step):
    """Tap differential from the amplifier output: P(g(v)) or g(P(v)), g the DC curve, P the poles."""
    if tap.order == "curve_first":
        return poles(tap.level(amplifier_out), step, tap.taus)
    return tap.level(poles(numpy.asarray(amplifier_out, dtype=float), step, tap.taus))
