"""Block simulations at one corner that give the lane model its parameters."""

import importlib.util
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import optimize

from bowtrim import dac, lane, measure, mismatch, model, seeds, spice

ROOT = Path(__file__).resolve().parent.parent
SEEDED_DACS = ["reference", "coarse_dac", "fine_dac"]
NOMINAL = "nominal"

# edge responses at the receive pad: victim up and down, then each neighbour up and down
EDGE_TIMES = {"victim_rise": 0.4e-9, "victim_fall": 2.4e-9, "a_rise": 4.4e-9, "a_fall": 6.4e-9,
              "b_rise": 8.4e-9, "b_fall": 10.4e-9}
EDGE_LENGTH = 1.9e-9
CHANNEL_STOP = 12.4e-9
SOURCE_EDGE = 10e-12
NEIGHBOUR_EDGE = 15e-12 / 0.6

# amplifier DC transfer over the pad's range, and the level of its AC run
AMPLIFIER_SWEEP = (-0.06, 0.32, 0.005)
AMPLIFIER_AC_PAD = 0.1

# comparator ramp at its input: up and down across +-RAMP_SPAN, RAMP_CYCLES core cycles each way
RAMP_SPAN = 2e-3
RAMP_CYCLES = 20
RAMP_START = 10e-9
CLOCK_DELAY = 0.3e-9
COMPARATOR_STEP = 4e-12

# A transient that stops on a time step too small is rerun with its step cap halved, at most this often.
RERUNS = 2

# clock replica's DC sweep about its bias level
REPLICA_SPAN = 0.15
REPLICA_STEP = 1e-3
REPLICA_GAIN_WIDTH = 5e-3

# data delay to its tap: the pad steps through a short pattern, then a DC sweep in fine steps
TAP_PATTERN = (0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0)
TAP_START = 0.3e-9
TAP_EDGE = 25e-12
TAP_SWEEP_STEP = 1e-3
TAP_POLE_GUESS = (3e-12, 10e-12)

# waveforms of the model
EYE_SAMPLES_PER_UI = 125
TRACKING_SAMPLES_PER_UI = 16
TRACKING_BITS = 16384
TRACKING_RESIDUAL = 0.5e-3

# tracking transient: two copies of the path on the model's PRBS7 pad waveform, the residual offset
# either side of the trip point, a lead of whole bits and then whole periods that are measured
TRACKING_OFFSET = 2e-3
TRACKING_LEAD_BITS = 48
TRACKING_PERIODS = 1
TRACKING_STEP = 5e-12
TRACKING_HISTORY = 6
TRACKING_REACH = 16
RIPPLE_BITS = 2 ** 20
PRBS7_PERIOD = 2 ** 7 - 1


class CharacterisationError(RuntimeError):
    pass


def dac_bench():
    """The DAC bench's deck builders, by import."""
    if "dac_bench" not in sys.modules:
        spec = importlib.util.spec_from_file_location("dac_bench", ROOT / "benches" / "dac.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        sys.modules["dac_bench"] = module
    return sys.modules["dac_bench"]


def opening(header, cells, title, extra=()):
    return [f"* {title}", f".include {header}", f".param cwire={spice.cwire()}", f".include {cells}", *extra, ""]


def run_deck(text, folder, data=None):
    """One deck in its own folder; the log's figures and, if named, the columns of its data file."""
    folder.mkdir(parents=True, exist_ok=True)
    if data:
        (folder / data).unlink(missing_ok=True)
    deck = folder / f"{folder.name}.sp"
    deck.write_text(text)
    log = spice.run(deck, folder, minutes=10)
    return spice.figures(log), (measure.read_wrdata(folder / data) if data else None)


def run_transient(deck, cap, folder, data, reruns):
    """A transient deck built for a step cap, rerun with the cap halved after a time step too small."""
    for attempt in range(RERUNS + 1):
        try:
            return run_deck(deck(cap / 2 ** attempt), folder, data)[1]
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == RERUNS:
                raise
            reruns.append(folder.name)


def needed(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacterisationError(f"the {what} run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# decks

def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.5e} {value}" for time, value in points) + ")"


def step_points(rise, fall, high, edge):
    return [(0.0, 0.0), (rise, 0.0), (rise + edge, high), (fall, high), (fall + edge, 0.0)]


def channel_deck(header, cells, codes, cap=1e-12):
    """Far driver and both neighbours stepped in turn through the data channel to this pad."""
    bench = dac_bench()
    # the kit inverter turns the victim's source over, so it rises where the source falls
    victim = [(0.0, "{vdd}"), (EDGE_TIMES["victim_rise"], "{vdd}"), (EDGE_TIMES["victim_rise"] + SOURCE_EDGE, 0),
              (EDGE_TIMES["victim_fall"], 0), (EDGE_TIMES["victim_fall"] + SOURCE_EDGE, "{vdd}")]
    lines = opening(header, cells, "driver and channel edge responses at the receive pad",
                    [".param vddio_far={vddio}", f".include {ROOT}/channel/data_channel.sp"])
    lines += [*bench.reference_lines(bench.static_codes(*codes)),
              "* far transmitter on its own rail, d through a kit inverter, mid low for data",
              "Vddio_far vddio_far 0 {vddio_far}",
              pwl("Vd", "src_d", victim), "Xd_buffer 0 vdd src_d d INVx2_ASAP7_75t_R",
              "Xmid_buffer 0 vdd vdd mid INVx2_ASAP7_75t_R",
              "Xpredriver d mid up_a dn_a up_b dn_b vdd 0 predriver",
              "Xdriver up_a dn_a up_b dn_b near vddio_far 0 sst_driver",
              "Xpad_near near 0 pad", "",
              "* neighbours, 0.4 V behind 50 ohm as in the lane, and their far ends"]
    for name in ("a", "b"):
        points = step_points(EDGE_TIMES[f"{name}_rise"], EDGE_TIMES[f"{name}_fall"], 0.4, NEIGHBOUR_EDGE)
        lines += [pwl(f"Vn{name}", f"src_{name}", points), f"Rn{name} src_{name} near_{name} 50",
                  f"Xpad_near_{name} near_{name} 0 pad", f"Xpad_far_{name} far_{name} 0 pad",
                  f"Xtermination_far_{name} far_{name} 0 termination"]
    lines += ["", "Xchannel near_a near near_b far_a far far_b 0 channel_data", "",
              "* this pad, its termination and the amplifier as load",
              "Xpad far 0 pad", "Xtermination far 0 termination",
              "Xamp far ref outp outn vdd 0 rx_amplifier", "",
              "* Trapezoidal integration, and Gear under a 2 ps cap, stopped on a time step too small at a",
              "* neighbour's edge.",
              ".option method=gear", f".tran 1p {CHANNEL_STOP:.4e} 0 {cap:.2e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata channel.dat v(near) v(far)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_load_lines():
    return ["Xdelay outp outn slicep slicen vdd 0 data_delay",
            "Vck_high ck_high 0 {vdd}",
            "Xslice_reset slicep slicen ck_high q_reset qb_reset vdd 0 slicer",
            "Xslice_evaluate slicep slicen 0 q_evaluate qb_evaluate vdd 0 slicer",
            "Xaaf slicep slicen filtp filtn 0 aaf"]


def amplifier_deck(header, cells, codes):
    """DC transfer of the amplifier over the pad's range, then its AC response at mid-swing."""
    bench = dac_bench()
    start, stop, step = AMPLIFIER_SWEEP
    lines = opening(header, cells, "receive amplifier transfer and bandwidth with its real load")
    lines += [*bench.reference_lines(bench.static_codes(*codes)),
              "* pad behind the line's 25 ohm, amplifier, data delay, slicers and filter",
              f"Vpad source 0 dc {AMPLIFIER_AC_PAD} ac 1", "Rpad source inp {25*rscale}",
              "Xamp inp ref outp outn vdd 0 rx_amplifier", *path_load_lines(), "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vpad {start} {stop} {step}", "wrdata amplifier_dc.dat v(source) v(outp) v(outn)",
              "ac dec 50 100meg 200g", "let difference_db = db(v(outp)-v(outn))",
              "let target_db = difference_db[0] - 3",
              "meas ac bandwidth when difference_db=$&target_db fall=1",
              "print bandwidth", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap_deck(header, cells, codes, low, high, cap=1e-12):
    """The amplifier into the data delay and its real load: a pad pattern in transient, then a DC sweep."""
    bench = dac_bench()
    start, stop, _ = AMPLIFIER_SWEEP
    points = [(0.0, low)]
    for index, (before, after) in enumerate(zip(TAP_PATTERN[:-1], TAP_PATTERN[1:])):
        if before != after:
            edge = TAP_START + (index + 1) * model.UI
            points += [(edge, high if before else low), (edge + TAP_EDGE, high if after else low)]
    end = TAP_START + len(TAP_PATTERN) * model.UI
    source = " ".join(f"{time:.5e} {level:.5f}" for time, level in points)
    lines = opening(header, cells, "data delay from the amplifier output to its tap")
    lines += [*bench.reference_lines(bench.static_codes(*codes)),
              "* pad behind the line's 25 ohm, amplifier, data delay, slicers and filter",
              f"Vpad source 0 dc {low:.5f} pwl({source})", "Rpad source inp {25*rscale}",
              "Xamp inp ref outp outn vdd 0 rx_amplifier", *path_load_lines(), "",
              ".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {end:.4e} 0 {cap:.2e}",
              "wrdata tap_tran.dat v(outp) v(outn) v(xdelay.tap_p) v(xdelay.tap_n)",
              f"dc vpad {start} {stop} {TAP_SWEEP_STEP}",
              "wrdata tap_dc.dat v(source) v(outp) v(outn) v(xdelay.tap_p) v(xdelay.tap_n)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bits_deck(header, cells, codes, title):
    """Reference level at the reference codes and with each DAC bit turned over."""
    bench = dac_bench()
    # the levels differ by 0.4 mV on 0.1 V, so the solution must be far tighter than by default
    lines = opening(header, cells, title)
    lines += [*bench.reference_lines(bench.static_codes(0, 0)),
              "* pad held at a quarter of vddio behind line and termination, amplifier as load",
              "Vpad source 0 {vddio/4}", "Rpad source inp {25*rscale}",
              "Xamp inp ref outp outn vdd 0 rx_amplifier", "",
              ".option reltol=1e-6 vntol=1e-10", "", ".control", "op",
              "let vdd_value = v(vdd)", 'set vdd_level = "$&vdd_value"', "let supply = v(vddio)", "print supply"]
    lines += bench.level_lines("reference", *codes)
    for name, bits, index in bit_names():
        coarse, fine = turned(codes, bits, index)
        lines += bench.level_lines(name, coarse, fine)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(header, cells, common_mode):
    """AC response of the filter with the chopper and the comparator behind it."""
    lines = opening(header, cells, "calibration filter with chopper and comparator as load")
    lines += ["Vdd vdd 0 {vdd}",
              f"Vp slicep 0 dc {common_mode:.5f} ac 0.5", f"Vn slicen 0 dc {common_mode:.5f} ac -0.5",
              "Xaaf slicep slicen filtp filtn 0 aaf", "Vchop chop 0 0",
              "Xchop filtp filtn chop chopp chopn vdd 0 chopper",
              "Vclk clk 0 0", "Xcmp chopp chopn clk out vdd 0 cal_comparator", "",
              ".control", "ac dec 100 1meg 2g", "let filter_db = db(v(chopp)-v(chopn))",
              "let target_db = filter_db[0] - 3", "meas ac corner when filter_db=$&target_db fall=1",
              "print corner", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(header, cells, common_mode, cap=COMPARATOR_STEP):
    """The comparator behind filter and chopper, clocked at 500 MHz, on a slow ramp up and down."""
    top = RAMP_START + RAMP_CYCLES * model.CORE_PERIOD
    stop = top + RAMP_CYCLES * model.CORE_PERIOD
    ramp = [(0.0, -RAMP_SPAN), (RAMP_START, -RAMP_SPAN), (top, RAMP_SPAN), (stop, -RAMP_SPAN)]
    lines = opening(header, cells, "calibration comparator offset behind filter and chopper")
    lines += ["Vdd vdd 0 {vdd}", "Vlow low 0 0",
              pwl("Vp", "source_p", [(time, f"{{{common_mode:.5f}+{level / 2:.6e}}}") for time, level in ramp]),
              pwl("Vn", "source_n", [(time, f"{{{common_mode:.5f}-{level / 2:.6e}}}") for time, level in ramp]),
              "* the data delay's output stage drives the filter in the receiver; 600 ohm stands in for it",
              "Rp source_p slicep 600", "Rn source_n slicen 600",
              "Xaaf slicep slicen filtp filtn 0 aaf",
              "Xchop_buffer 0 vdd vdd chop INVx2_ASAP7_75t_R",
              "Xchop filtp filtn chop chopp chopn vdd 0 chopper",
              f"Vclk src_clk 0 pulse({{vdd}} 0 {CLOCK_DELAY:.4e} 20p 20p {model.CORE_PERIOD / 2 - 20e-12:.4e} "
              f"{model.CORE_PERIOD:.4e})",
              "Xclk_buffer 0 vdd src_clk clk INVx2_ASAP7_75t_R",
              "Xcmp chopp chopn clk out vdd 0 cal_comparator",
              "Xout_load 0 vdd out out_b INVx2_ASAP7_75t_R", "",
              "* Trapezoidal integration stopped on a time step too small at the first decision, and Gear",
              "* under a 10 ps cap at ss_cold.",
              ".option method=gear", f".tran 2p {stop:.4e} 0 {cap:.2e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", "wrdata comparator.dat v(clk) v(out) v(chopp) v(chopn)", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def replica_deck(header, cells, codes):
    """Clock replica: its bias level in the hold, then a copy of the amplifier swept both ways."""
    bench = dac_bench()
    lines = opening(header, cells, "clock replica amplifier in the hold")
    lines += [*bench.reference_lines(bench.static_codes(*codes)),
              "* both clock pads held low and terminated, coupled into the replica",
              "Xpad_p pad_p 0 pad", "Xterm_p pad_p 0 termination",
              "Xpad_n pad_n 0 pad", "Xterm_n pad_n 0 termination",
              "Xcouple pad_p pad_n ref inp inn vddio 0 clock_coupling",
              "Xamp inp inn clkp clkn vdd 0 rx_amplifier", "Xaaf clkp clkn cfiltp cfiltn 0 aaf", "",
              "* The coupling passes no DC, so a copy of the amplifier takes the sweep on its true input",
              "* and the trimmed reference on the other, as the replica's own bias resistors give it.",
              "Vsweep sweep 0 dc 0.1", "Xcopy sweep ref copyp copyn vdd 0 rx_amplifier",
              "Xaaf_copy copyp copyn copy_fp copy_fn 0 aaf", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let replica_bias = v(inp)", "print replica_bias", "let replica_reference = v(inn)",
              "print replica_reference", "let bias_value = v(inp)",
              f"let sweep_low = bias_value - {REPLICA_SPAN}", f"let sweep_high = bias_value + {REPLICA_SPAN}",
              'set low_level = "$&sweep_low"', 'set high_level = "$&sweep_high"',
              f"dc vsweep $low_level $high_level {REPLICA_STEP}", "wrdata replica_up.dat v(sweep) v(copyp) v(copyn)",
              f"dc vsweep $high_level $low_level -{REPLICA_STEP}",
              "wrdata replica_down.dat v(sweep) v(copyp) v(copyn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# bit weights

def bit_names():
    return [(f"coarse_bit_{bit}", "coarse", bit) for bit in range(model.COARSE_BITS)] + \
        [(f"fine_bit_{bit}", "fine", bit) for bit in range(model.FINE_BITS)]


def turned(codes, bits, index):
    coarse, fine = codes
    if bits == "coarse":
        return coarse ^ (1 << index), fine
    return coarse, fine ^ (1 << index)


def bit_weights(levels, codes):
    """Drop of the reference for each bit set, from its level with that bit turned over."""
    reference = levels["reference"]
    weights = {}
    for name, bits, index in bit_names():
        code = codes[0] if bits == "coarse" else codes[1]
        moved = levels[name] - reference
        weight = moved if (code >> index) & 1 else -moved
        if not weight > 0:
            raise CharacterisationError(f"{name} moves the reference {dac.DIRECTION * weight * 1e3:+.4f} mV the "
                                        "wrong way")
        weights[name] = weight
    return (tuple(weights[f"coarse_bit_{bit}"] for bit in range(model.COARSE_BITS)),
            tuple(weights[f"fine_bit_{bit}"] for bit in range(model.FINE_BITS)))


# measurements on the runs

def comparator_offset(data, vdd):
    """Input level of the comparator's flip, averaged over the ramp up and down.

    Each decision is read just before the next rising clock edge, against the chopper's output
    at that clock edge, so the filter's lag cancels between the two directions.
    """
    time = data["time"]
    rises = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    if len(rises) < 2 * RAMP_CYCLES:
        raise CharacterisationError(f"the comparator clock made {len(rises)} rising edges")
    inputs = numpy.interp(rises[:-1], time, data["v(chopp)"] - data["v(chopn)"])
    decisions = numpy.interp(rises[1:] - 0.05e-9, time, data["v(out)"]) > vdd / 2
    top = int(numpy.argmax(inputs))
    flips = []
    for part, rising in ((slice(0, top + 1), True), (slice(top, None), False)):
        levels, values = inputs[part], decisions[part]
        changes = numpy.nonzero(values[1:] != values[:-1])[0]
        if len(changes) != 1 or values[changes[0] + 1] != rising:
            raise CharacterisationError("the comparator did not flip once each way on the ramp")
        flips.append((levels[changes[0]] + levels[changes[0] + 1]) / 2)
    # The comparator decides high when its input plus offset is above zero, so the flip sits at -offset.
    return -float(numpy.mean(flips))


def replica_sweep(up, down):
    """Trip, hysteresis, gain and output limit of the replica copy, from its sweeps both ways."""
    up_levels, up_values = dac.one_way(up["v(sweep)"], up["v(copyp)"] - up["v(copyn)"], rising=True)
    down_levels, down_values = dac.one_way(down["v(sweep)"], down["v(copyp)"] - down["v(copyn)"], rising=False)
    upward = dac.crossing(up_levels, up_values)
    downward = dac.crossing(down_levels, down_values)
    trip, hysteresis = dac.trip_point(upward, downward)
    gain = dac.slope_about(up_levels, up_values, trip, REPLICA_GAIN_WIDTH)
    swing = float(min(abs(up_values[0]), abs(up_values[-1])))
    return trip, hysteresis, gain, swing


def tap_curve(sweep):
    """Tap differential against the amplifier's differential output, from the DC sweep."""
    amplifier = sweep["v(outp)"] - sweep["v(outn)"]
    tap = sweep["v(xdelay.tap_p)"] - sweep["v(xdelay.tap_n)"]
    dac.one_way(sweep["v(source)"], amplifier, rising=True)
    if numpy.any(numpy.diff(amplifier) <= 0):
        raise CharacterisationError("the amplifier output does not rise with the pad over the tap's sweep")
    return amplifier, tap


def fit_tap(time, amplifier, tap, curve_in, curve_out, start):
    """The poles and the order of curve and poles that best give the tap from the amplifier output.

    Both orders are fitted to the transient from start on, and the one with the smaller rms error
    is kept; the error is given as a share of the tap's swing.
    """
    step = model.UI / EYE_SAMPLES_PER_UI
    grid = numpy.arange(start, time[-1], step)
    if len(grid) < 10 * EYE_SAMPLES_PER_UI:
        raise CharacterisationError("the tap transient is too short to fit the poles")
    source = numpy.interp(grid, time, amplifier)
    target = numpy.interp(grid, time, tap)
    swing = float(numpy.ptp(target))
    if not swing > 0:
        raise CharacterisationError("the tap does not move in its transient")
    fits = []
    for order in model.TAP_ORDERS:
        def error(logs, order=order):
            path = model.TapPath(curve_in, curve_out, tuple(numpy.exp(logs)), order)
            return model.tap_wave(path, source, step) - target
        result = optimize.least_squares(error, numpy.log(TAP_POLE_GUESS), xtol=1e-10, ftol=1e-12)
        rms = float(numpy.sqrt(numpy.mean(result.fun ** 2))) / swing
        fits.append((rms, order, tuple(sorted(float(tau) for tau in numpy.exp(result.x)))))
    rms, order, taus = min(fits)
    return model.TapPath(curve_in, curve_out, taus, order, rms), {fit[1]: fit[0] for fit in fits}


def tap_path(header, cells, folder, codes, low, high, reruns):
    """The data delay's transfer from the amplifier output to its tap, from one transient and one sweep."""
    data = run_transient(lambda cap: tap_deck(header, cells, codes, low, high, cap), 1e-12, folder, "tap_tran.dat",
                         reruns)
    sweep = dac.read_sweep(folder / "tap_dc.dat",
                           ["v(source)", "v(outp)", "v(outn)", "v(xdelay.tap_p)", "v(xdelay.tap_n)"])
    curve_in, curve_out = tap_curve(sweep)
    amplifier = data["v(outp)"] - data["v(outn)"]
    tap = data["v(xdelay.tap_p)"] - data["v(xdelay.tap_n)"]
    return fit_tap(data["time"], amplifier, tap, curve_in, curve_out, TAP_START)


def largest_entry(values):
    """Name of the largest value; the values must all be finite numbers."""
    if not values or not all(math.isfinite(value) for value in values.values()):
        raise CharacterisationError("no finite values to pick the largest from")
    return max(values, key=values.get)


def levels_of(data, name, start, stop):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    return float(numpy.mean(data[name][inside]))


@dataclass
class Corner:
    """Everything the model takes from one corner's block simulations."""
    data: model.ChannelParameters
    replica: model.ChannelParameters
    figures: dict
    edges: dict                        # edge responses at the receive pad, sampled EYE_SAMPLES_PER_UI a UI
    pad_low_v: float
    transfer_in: numpy.ndarray
    transfer_out: numpy.ndarray
    bandwidth_hz: float
    amplifier_gain: float
    lsb_largest_v: float
    lsb_largest_name: str
    seed_lsbs: dict = field(default_factory=dict)
    tap: model.TapPath | None = None


def seeded_cells(netlist, name, folder):
    """A cell netlist with the named seed's mismatch on both DACs and the reference."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(mismatch.apply(netlist, name, SEEDED_DACS)[0])
    return cells


def tracking_levels(edges, low, channel, samples_per_ui=TRACKING_SAMPLES_PER_UI):
    """Mid-swing, and the data gain and filtered ripple through the path's DC transfer, on PRBS31.

    The pad waveform goes through the DC transfer about a trip point TRACKING_RESIDUAL either side
    of the mid-swing, and through the filter; the mean's slope is the data gain, and the rms of the
    filtered level at the core clock is the ripple. The DC transfer clips like an ideal limiter, so
    these two are printed beside the transient's for comparison and the model takes the transient's.
    """
    bits = model.prbs31(TRACKING_BITS, model.PRBS_SEED)
    pad = model.pattern_wave(bits, edges["victim_rise"], edges["victim_fall"], low, samples_per_ui)
    settled = pad[64 * samples_per_ui:]
    midswing = float(settled.mean())
    means = []
    for residual in (-TRACKING_RESIDUAL, TRACKING_RESIDUAL):
        level = model.path_level(settled, midswing - residual, channel.path_gain, channel.path_swing_v)
        means.append(level.mean())
    data_gain = (means[1] - means[0]) / (2 * TRACKING_RESIDUAL)
    step = model.UI / samples_per_ui
    level = model.path_level(settled, midswing, channel.path_gain, channel.path_swing_v)
    filtered = model.one_pole(level, step, 1 / (2 * math.pi * channel.filter_tau_s))
    clocked = filtered[round(5 * channel.filter_tau_s / step)::round(model.CORE_PERIOD / step)]
    return midswing, float(data_gain), float(numpy.std(clocked))


# tracking transient

def tracking_patterns(count):
    """Victim and neighbour bits of the tracking transient, the lane's PRBS7 streams."""
    return (numpy.array(measure.prbs(7, count, lane.SEED_VICTIM)),
            numpy.array(measure.prbs(7, count, lane.SEED_NEIGHBOUR_A)),
            numpy.array(measure.prbs(7, count, lane.SEED_NEIGHBOUR_B)))


def tracking_pad(edges, low, samples_per_ui=TRACKING_SAMPLES_PER_UI):
    """The model's pad waveform for the tracking transient, its victim bits and the measured window.

    The victim and both neighbours run from the first bit, and the pad is periodic once the channel's
    memory has passed, well inside the lead. The window is the last TRACKING_PERIODS whole periods.
    """
    count = TRACKING_LEAD_BITS + TRACKING_PERIODS * PRBS7_PERIOD
    victim, neighbour_a, neighbour_b = tracking_patterns(count)
    pad = model.pattern_wave(victim, edges["victim_rise"], edges["victim_fall"], low, samples_per_ui)
    for name, bits in (("a", neighbour_a), ("b", neighbour_b)):
        pad += model.crosstalk_wave(bits, edges[f"{name}_rise"], edges[f"{name}_fall"], samples_per_ui, 0)[:len(pad)]
    return pad, victim, TRACKING_LEAD_BITS * model.UI


def tracking_deck(header, cells, pad, step, centre, cap=TRACKING_STEP):
    """Two copies of the path from amplifier to filter on the pad waveform, TRACKING_OFFSET either side of centre.

    The waveform is moved so that its mean over the measured periods sits on centre.
    """
    bench = dac_bench()
    count = TRACKING_PERIODS * PRBS7_PERIOD * round(model.UI / step)
    levels = numpy.asarray(pad) - numpy.mean(pad[-count:]) + centre
    stop = step * len(levels)
    points = [f"{index * step:.5e}, {level:.7f}" for index, level in enumerate(levels)]
    lines = opening(header, cells, "receive path on the pad's PRBS7 waveform either side of its trip")
    lines += ["* supplies and trim codes", "Vdd vdd 0 {vdd}", "Vddio vddio 0 {vddio}",
              *bench.static_codes(*bench.SWEEP_CODES), "Vck_high ck_high 0 {vdd}", "",
              "* pad waveform from the model, and each copy's residual offset",
              "* A PWL source puts a breakpoint on every point and cuts the step after each, which took",
              "* 4.1 times the CPU time of this B source's pwl function, and the gain moved by 0.6%."]
    lines.append("Bpad source 0 v = pwl(time")
    lines += ["+ , " + ", ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    lines.append("+ )")
    for name, sign in (("low", -1), ("high", 1)):
        lines += ["", f"* copy {name}: its own reference and DACs, amplifier, data delay, parked slicers and filter",
                  f"Vshift_{name} source_{name} source dc {sign * TRACKING_OFFSET:.4e}",
                  f"Rpad_{name} source_{name} inp_{name} {{25*rscale}}",
                  f"Xref_{name} vddio ref_{name} 0 reference",
                  f"Xcoarse_{name} c0 c1 c2 ref_{name} vddio 0 coarse_dac",
                  f"Xfine_{name} f0 f1 f2 f3 f4 f5 ref_{name} vddio 0 fine_dac",
                  f"Xamp_{name} inp_{name} ref_{name} outp_{name} outn_{name} vdd 0 rx_amplifier",
                  f"Xdelay_{name} outp_{name} outn_{name} slicep_{name} slicen_{name} vdd 0 data_delay",
                  f"Xslice_reset_{name} slicep_{name} slicen_{name} ck_high qr_{name} qbr_{name} vdd 0 slicer",
                  f"Xslice_evaluate_{name} slicep_{name} slicen_{name} 0 qe_{name} qbe_{name} vdd 0 slicer",
                  f"Xaaf_{name} slicep_{name} slicen_{name} filtp_{name} filtn_{name} 0 aaf"]
    lines += ["", ".option method=gear", ".control", "set wr_singlescale",
              "set wr_vecnames", f"tran {cap:.3e} {stop:.6e} 0 {cap:.3e}",
              "wrdata tracking.dat v(source) v(slicep_low) v(slicen_low) v(slicep_high) v(slicen_high)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slot_levels(time, wave, start, count, ui=model.UI):
    """Mean of a waveform over each of count slots of one UI from start (trapezoids, exact for its points)."""
    time, wave = numpy.asarray(time, dtype=float), numpy.asarray(wave, dtype=float)
    stop = start + count * ui
    if len(time) < 2 or not numpy.all(numpy.isfinite(wave)) or numpy.any(numpy.diff(time) <= 0):
        raise CharacterisationError("slot levels need a finite waveform on rising times")
    if time[0] > start or time[-1] < stop - 1e-3 * ui:
        raise CharacterisationError(f"the waveform ({time[0]:.4e} to {time[-1]:.4e} s) does not cover the slots "
                                    f"from {start:.4e} to {stop:.4e} s")
    bounds = start + ui * numpy.arange(count + 1)
    points = numpy.union1d(time, bounds)
    values = numpy.interp(points, time, wave)
    area = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(points) * (values[1:] + values[:-1]) / 2)])
    return numpy.diff(area[numpy.searchsorted(points, bounds)]) / ui


def data_gain_of(low, high, offset):
    """Mean level per volt of residual offset from slot levels over whole periods at -offset and +offset."""
    low, high = numpy.asarray(low, dtype=float), numpy.asarray(high, dtype=float)
    if low.size == 0 or low.shape != high.shape or not (offset > 0):
        raise CharacterisationError("the data gain needs two equal runs of slot levels and a positive offset")
    return float((high.mean() - low.mean()) / (2 * offset))


def history_keys(bits, latency, history):
    """For slot p, the bits p - latency + 1 back to p - latency + 2 - history as a number, newest in bit 0.

    The bits are taken as periodic, so a slot early in the record looks back into its end.
    """
    bits = numpy.asarray(bits, dtype=numpy.int64)
    return sum(numpy.roll(bits, latency - 1 + back) << back for back in range(history))


def latency_of(levels, bits, reach=TRACKING_REACH, least=0.5):
    """Slots from a bit to the level that follows it most closely, over one or more whole periods.

    The level must correlate with the bit at that latency by least or more.
    """
    signs = 2.0 * numpy.asarray(bits) - 1
    centred = numpy.asarray(levels) - numpy.mean(levels)
    scale = numpy.linalg.norm(centred) * numpy.linalg.norm(signs)
    scores = [float(centred @ numpy.roll(signs, lag)) / scale if scale > 0 else 0.0 for lag in range(reach + 1)]
    if not max(scores) >= least:
        raise CharacterisationError(f"the slicer input follows the pad's bits by a correlation of "
                                    f"{max(scores):.3f} at best, under {least}")
    return int(numpy.argmax(scores))


def level_table(levels, bits, latency, history=TRACKING_HISTORY):
    """Mean slot level for each history of bits (history_keys); every history must occur."""
    keys = history_keys(bits, latency, history)
    counts = numpy.bincount(keys, minlength=2 ** history)
    if numpy.any(counts == 0):
        raise CharacterisationError(f"the pattern leaves {numpy.count_nonzero(counts == 0)} histories of "
                                    f"{history} bits unseen")
    return numpy.bincount(keys, weights=numpy.asarray(levels, dtype=float), minlength=2 ** history) / counts


def filtered_ripple(levels, tau, step=model.UI):
    """Rms of slot levels after the model's filter, read at the core clock once the filter has settled."""
    filtered = model.one_pole(levels, step, 1 / (2 * math.pi * tau))
    return float(numpy.std(filtered[round(5 * tau / step)::round(model.CORE_PERIOD / step)]))


def prbs31_ripple(table, latency, tau, history=TRACKING_HISTORY):
    """Ripple of the filtered level with PRBS31 data, each slot's level looked up by its history."""
    bits = model.prbs31(RIPPLE_BITS, model.PRBS_SEED)
    levels = table[history_keys(bits, latency, history)][latency + history:]
    return filtered_ripple(levels, tau)


def tracking_transient(data, bits, start, offset=TRACKING_OFFSET):
    """Data gain, ripple table and zero of the path from the tracking transient's two copies.

    data holds the slicer inputs of both copies; bits are the victim's bits from time 0, and the
    whole periods from start are measured.
    """
    names = ["v(slicep_low)", "v(slicen_low)", "v(slicep_high)", "v(slicen_high)"]
    missing = [name for name in names if name not in data]
    if missing:
        raise CharacterisationError(f"the tracking transient wrote no {', '.join(missing)}")
    first = round(start / model.UI)
    count = len(bits) - first
    if first < 0 or count <= 0 or count % PRBS7_PERIOD:
        raise CharacterisationError(f"the measured window holds {count} bits, not whole PRBS7 periods")
    low, high = (slot_levels(data["time"], data[f"v(slicep_{name})"] - data[f"v(slicen_{name})"], start, count)
                 for name in ("low", "high"))
    gain = data_gain_of(low, high, offset)
    if not gain > 0:
        raise CharacterisationError(f"the path's mean moves {gain:.4g} V per volt of offset, not upwards")
    centre = (low + high) / 2
    window = numpy.asarray(bits)[first:]
    latency = latency_of(centre, window)
    return {"data_gain": gain, "zero_v": -float(centre.mean()) / gain, "latency_bits": latency,
            "table": level_table(centre, window, latency)}


def tracking_run(header, cells, folder, edges, low, trip_v, tau, reruns):
    """The tracking transient at this corner and what the model takes from it."""
    step = model.UI / TRACKING_SAMPLES_PER_UI
    pad, bits, start = tracking_pad(edges, low)
    data = run_transient(lambda cap: tracking_deck(header, cells, pad, step, trip_v, cap), TRACKING_STEP, folder,
                         "tracking.dat", reruns)
    found = tracking_transient(data, bits, start)
    found["ripple_v"] = prbs31_ripple(found["table"], found["latency_bits"], tau)
    return found


def pad_edges(data, step):
    """Edge responses at the receive pad, the victim's bent onto one swing and the neighbours' onto zero."""
    edges = {name: model.edge_response(data["time"], data["v(far)"], time, EDGE_LENGTH, step)
             for name, time in EDGE_TIMES.items()}
    edges["victim_rise"], edges["victim_fall"] = model.settled_edges(edges["victim_rise"], edges["victim_fall"])
    for name in ("a_rise", "a_fall", "b_rise", "b_fall"):
        edges[name] = model.bent(edges[name], 0.0)
    return edges


def amplifier_wave(corner, victim, neighbour_a, neighbour_b, lead_bits, codes):
    """The model's amplifier output for the lane's patterns, and its time step.

    The victim's bit n leaves at n UI and each neighbour's bit k with the victim's bit k + lead_bits.
    """
    samples = EYE_SAMPLES_PER_UI
    edges = corner.edges
    pad = model.pattern_wave(victim, edges["victim_rise"], edges["victim_fall"], corner.pad_low_v, samples)
    for name, bits in (("a", neighbour_a), ("b", neighbour_b)):
        crosstalk = model.crosstalk_wave(bits, edges[f"{name}_rise"], edges[f"{name}_fall"], samples, lead_bits)
        length = min(len(pad), len(crosstalk))
        pad[:length] += crosstalk[:length]
    shift = model.code_weight(corner.data.coarse_bit_v, corner.data.fine_bit_v, *codes) - \
        model.code_weight(corner.data.coarse_bit_v, corner.data.fine_bit_v, *corner.data.reference_codes)
    step = model.UI / samples
    return model.amplifier(pad, step, corner.transfer_in, corner.transfer_out, corner.bandwidth_hz, shift), step


def run_corner(header, cells, folder, vdd):
    """Every block simulation of the model at one corner, and the model's parameters."""
    bench = dac_bench()
    folder = Path(folder)
    netlist = Path(cells).read_text()
    codes = tuple(bench.SWEEP_CODES)
    figures = {}

    # far hold level, as the DAC bench finds it
    hold, _ = run_deck(bench.hold_deck(header, cells, "far transmitter hold at the receive pad"), folder / "hold")
    (hold_v,) = needed(hold, ["far_hold"], "hold")

    # DAC bits, nominal devices
    names = ["supply", "reference"] + [name for name, _, _ in bit_names()]
    levels, _ = run_deck(bits_deck(header, cells, codes, f"offset DAC bits, {NOMINAL}"), folder / "bits" / NOMINAL)
    levels = dict(zip(names, needed(levels, names, "DAC bit")))
    coarse_bit_v, fine_bit_v = bit_weights(levels, codes)
    supply = levels["supply"]

    # the largest fine LSB over the named seeds' DACs
    lsbs = {NOMINAL: sum(fine_bit_v) / (2 ** model.FINE_BITS - 1)}
    for name in seeds.NAMES:
        seed_folder = folder / "bits" / name
        seeded = seeded_cells(netlist, name, seed_folder)
        found, _ = run_deck(bits_deck(header, seeded, codes, f"offset DAC bits, {name}"), seed_folder / "run")
        found = dict(zip(names, needed(found, names, f"DAC bit of seed {name}")))
        lsbs[name] = sum(bit_weights(found, codes)[1]) / (2 ** model.FINE_BITS - 1)
    largest = largest_entry(lsbs)

    # path trip point: the DAC bench's locating ramp, then its slow triangle up and down
    reruns = []
    title = "receive path trip, nominal"
    ramp = bench.run_transient(lambda cap: bench.locate_deck(header, cells, title, supply, cap),
                               bench.LOCATE_STEP, folder / "locate", "locate.dat", reruns)
    ramp_levels, difference = dac.one_way(ramp["v(source)"], ramp["v(slicep)"] - ramp["v(slicen)"], rising=True)
    located = dac.crossing(ramp_levels, difference)
    swing = float(min(difference.max(), -difference.min()))
    wave = bench.run_transient(lambda cap: bench.triangle_deck(header, cells, title, located, cap),
                               bench.FINE_STEP, folder / "triangle", "triangle.dat", reruns)
    up_levels, up_values, down_levels, down_values = dac.split_triangle(
        wave["v(source)"], wave["v(slicep)"] - wave["v(slicen)"])
    upward, downward = dac.crossing(up_levels, up_values), dac.crossing(down_levels, down_values)
    trip_v, hysteresis_v = dac.trip_point(upward, downward)
    path_gain = dac.crossing_slope(up_levels, up_values)
    # The path swings rail to rail within a millivolt of its trip, so the filter's common mode in the
    # hold is that of the rails, taken at the triangle's start.
    common_mode = float(wave["v(slicep)"][0] + wave["v(slicen)"][0]) / 2

    # filter and comparator
    found, _ = run_deck(filter_deck(header, cells, common_mode), folder / "filter")
    (corner_hz,) = needed(found, ["corner"], "filter")
    filter_tau = 1 / (2 * math.pi * corner_hz)
    data = run_transient(lambda cap: comparator_deck(header, cells, common_mode, cap), COMPARATOR_STEP,
                         folder / "comparator", "comparator.dat", reruns)
    comparator_v = comparator_offset(data, vdd)

    # amplifier transfer and bandwidth at the reference codes
    found, _ = run_deck(amplifier_deck(header, cells, codes), folder / "amplifier")
    (bandwidth,) = needed(found, ["bandwidth"], "amplifier")
    sweep = dac.read_sweep(folder / "amplifier" / "amplifier_dc.dat", ["v(source)", "v(outp)", "v(outn)"])
    transfer_in, _ = dac.one_way(sweep["v(source)"], sweep["v(outp)"], rising=True)
    transfer_out = sweep["v(outp)"] - sweep["v(outn)"]
    amplifier_crossing = dac.crossing(transfer_in, transfer_out)
    amplifier_gain = dac.slope_about(transfer_in, transfer_out, amplifier_crossing, 5e-3)

    # driver and channel edges at both pads
    data = run_transient(lambda cap: channel_deck(header, cells, codes, cap), 1e-12, folder / "channel",
                         "channel.dat", reruns)
    eye_step = model.UI / EYE_SAMPLES_PER_UI
    edges = pad_edges(data, eye_step)
    near_low, near_high, near_edge = model.transition_levels(
        data["time"], data["v(near)"], EDGE_TIMES["victim_rise"], EDGE_TIMES["victim_fall"])
    _, _, near_fall = model.transition_levels(
        data["time"], data["v(near)"], EDGE_TIMES["victim_fall"], EDGE_TIMES["a_rise"])
    pad_low = levels_of(data, "v(far)", EDGE_TIMES["victim_rise"] - 0.2e-9, EDGE_TIMES["victim_rise"])
    pad_high = levels_of(data, "v(far)", EDGE_TIMES["victim_fall"] - 0.2e-9, EDGE_TIMES["victim_fall"])
    pulse = model.pulse_response(edges["victim_rise"], edges["victim_fall"], EYE_SAMPLES_PER_UI)
    tap, tap_errors = tap_path(header, cells, folder / "tap", codes, pad_low, pad_high, reruns)

    # clock replica
    found, _ = run_deck(replica_deck(header, cells, codes), folder / "replica")
    replica_bias, replica_reference = needed(found, ["replica_bias", "replica_reference"], "replica")
    columns = ["v(sweep)", "v(copyp)", "v(copyn)"]
    up = dac.read_sweep(folder / "replica" / "replica_up.dat", columns)
    down = dac.read_sweep(folder / "replica" / "replica_down.dat", columns)
    replica_trip, replica_hysteresis, replica_gain, replica_swing = replica_sweep(up, down)

    data_channel = model.ChannelParameters(
        hold_v=hold_v, trip_v=trip_v, reference_codes=codes, coarse_bit_v=coarse_bit_v, fine_bit_v=fine_bit_v,
        path_gain=path_gain, path_swing_v=swing, hysteresis_v=hysteresis_v, filter_tau_s=filter_tau,
        comparator_offset_v=comparator_v, name="data")
    tracking_edges = pad_edges(data, model.UI / TRACKING_SAMPLES_PER_UI)
    midswing, dc_gain, dc_ripple = tracking_levels(tracking_edges, pad_low, data_channel)
    tracking = tracking_run(header, cells, folder / "tracking", tracking_edges, pad_low, trip_v, filter_tau, reruns)
    data_gain, ripple = tracking["data_gain"], tracking["ripple_v"]
    data_channel = model.ChannelParameters(**{**data_channel.__dict__, "midswing_v": midswing,
                                              "data_gain": data_gain, "data_ripple_v": ripple})

    # The replica's filter sees the clock, whose mean follows the offset at the amplifier's own gain.
    replica = model.ChannelParameters(
        hold_v=replica_bias, trip_v=replica_trip, reference_codes=codes, coarse_bit_v=coarse_bit_v,
        fine_bit_v=fine_bit_v, path_gain=replica_gain, path_swing_v=replica_swing,
        hysteresis_v=replica_hysteresis, filter_tau_s=filter_tau, comparator_offset_v=comparator_v,
        data_gain=replica_gain, name="clock replica")

    figures.update({
        "far_hold_mv": hold_v * 1e3, "path_trip_mv": trip_v * 1e3, "path_offset_mv": (trip_v - hold_v) * 1e3,
        "path_gain": path_gain, "path_swing_mv": swing * 1e3, "path_hysteresis_mv": hysteresis_v * 1e3,
        "slicer_common_mode_mv": common_mode * 1e3,
        "fine_lsb_mv": lsbs[NOMINAL] * 1e3, "fine_lsb_largest_mv": lsbs[largest] * 1e3,
        "coarse_step_mv": coarse_bit_v[0] * 1e3,
        "filter_corner_mhz": corner_hz * 1e-6, "comparator_offset_mv": comparator_v * 1e3,
        "amplifier_gain": amplifier_gain, "amplifier_bandwidth_ghz": bandwidth * 1e-9,
        "amplifier_offset_mv": (amplifier_crossing - levels["reference"]) * 1e3,
        "driver_zero_mv": near_low * 1e3, "driver_one_mv": near_high * 1e3,
        "driver_rise_ps": near_edge * 1e12, "driver_fall_ps": near_fall * 1e12,
        "pad_zero_mv": pad_low * 1e3, "pad_one_mv": pad_high * 1e3,
        "pulse_peak_mv": float(pulse.max()) * 1e3,
        "crosstalk_peak_mv": max(float(numpy.abs(edges[name]).max()) for name in ("a_rise", "b_rise")) * 1e3,
        "midswing_mv": midswing * 1e3, "data_gain": data_gain, "data_ripple_mv": ripple * 1e3,
        "data_gain_dc": dc_gain, "data_gain_ratio": data_gain / dc_gain, "data_ripple_dc_mv": dc_ripple * 1e3,
        "tracking_zero_mv": tracking["zero_v"] * 1e3, "tracking_latency_bits": tracking["latency_bits"],
        "replica_bias_mv": replica_bias * 1e3, "replica_trip_mv": replica_trip * 1e3,
        "replica_reference_mv": replica_reference * 1e3, "replica_gain": replica_gain,
        "replica_swing_mv": replica_swing * 1e3, "path_reruns": len(reruns),
        "tap_tau_short_ps": tap.taus[0] * 1e12, "tap_tau_long_ps": tap.taus[-1] * 1e12,
        "tap_curve_first": int(tap.order == "curve_first"),
        "tap_fit_error_pct": 100 * tap.fit_error,
        "tap_fit_error_other_pct": 100 * max(tap_errors.values()),
    })
    return Corner(data=data_channel, replica=replica, figures=figures, edges=edges, pad_low_v=pad_low,
                  transfer_in=transfer_in, transfer_out=transfer_out, bandwidth_hz=bandwidth,
                  amplifier_gain=amplifier_gain, lsb_largest_v=lsbs[largest], lsb_largest_name=largest,
                  seed_lsbs=lsbs, tap=tap)
