"""Schedule, patterns and figures of the transistor lane run."""

import math
import tomllib
from pathlib import Path

import numpy

from bowtrim import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "lane.toml"

UI = 62.5e-12
WORD = 8 * UI
BIT_RATE = 1 / UI

# pattern seeds
SEED_VICTIM = 0b1111111
SEED_NEIGHBOUR_A = 0b1010101
SEED_NEIGHBOUR_B = 0b0011001

# schedule
HOLD_START = 0.2e-9          # data driver leaves its first bit for the hold here
HOLD_END = 1.0e-9            # transmitter holds mid-level, forwarded clock stopped
SETTLE = 2.0e-9              # clock running, divider and demultiplexers settle before compare
PREFIX_BITS = 24             # received bits that fix the alignment and are never counted
COMPARED_BITS = 128          # counted bits after the prefix (at least one PRBS7 period)

# The slicers' inputs, behind the data delay; the eye and its centre are measured here.
SLICER_INPUT = ("v(xlane.xrx.slicep)", "v(xlane.xrx.slicen)")

# The data delay limits the data to full swing before the slicers, so the lane decides at its tap,
# the input of its copy of the clock driver. The amplifier outputs are the last linear node.
TAP = ("v(xlane.xrx.xdelay.tap_p)", "v(xlane.xrx.xdelay.tap_n)")
AMPLIFIER_OUTPUT = ("v(xlane.xrx.outp)", "v(xlane.xrx.outn)")

# Each slicer decides on the falling crossing of its own clock and feeds one demultiplexer
# (circuits/receiver.sp): Xslice_fall on ck into q0, q2, q4 and q6, Xslice_rise on ckb into q1,
# q3, q5 and q7.
SLICERS = {"fall": ("v(xlane.xrx.ck)", (0, 2, 4, 6)), "rise": ("v(xlane.xrx.ckb)", (1, 3, 5, 7))}

# Both lead the slicer input by less than this; each one's first bit is sought in this window.
UPSTREAM_WINDOW = 0.5e-9

# A flip-flop output read further than this from a rail counts as an error.
LEVEL_MARGIN = 0.2


def leaf_blocks():
    """The leaf blocks, as the sign-off configuration lists them."""
    return list(tomllib.loads(CONFIGURATION.read_text())["library"]["cells"])


def bench_cells(bench):
    """Every cell that a bench of the configuration names, leaf blocks and kit cells."""
    for entry in tomllib.loads(CONFIGURATION.read_text())["bench"]:
        if entry["name"] == bench:
            return list(entry["cell"])
    raise KeyError(f"no bench {bench} in {CONFIGURATION}")


def patterns():
    """Words of the victim and the bit streams of both neighbours, long enough for the whole run."""
    total_words = int((HOLD_END + SETTLE) / WORD) + (PREFIX_BITS + COMPARED_BITS) // 8 + 3
    victim = measure.prbs(7, total_words * 8, SEED_VICTIM)
    words = [victim[8 * index:8 * index + 8] for index in range(total_words)]
    neighbour_a = measure.prbs(7, total_words * 8, SEED_NEIGHBOUR_A)
    neighbour_b = measure.prbs(7, total_words * 8, SEED_NEIGHBOUR_B)
    return victim, words, neighbour_a, neighbour_b, total_words * WORD


def read_words(data, vdd, words_start):
    """Received words from the flip-flops' inverted outputs, read at each falling edge of the word clock.

    The flip-flops capture on the rising edge of the word clock, so their outputs are settled half a
    word later. A level that is not within LEVEL_MARGIN of a rail is read as the wrong bit, because
    a flip-flop stuck between rails has captured nothing.
    """
    time = data["time"]
    rises = measure.crossings(time, data["v(rck2)"], vdd / 2, "rise")
    falls = measure.crossings(time, data["v(rck2)"], vdd / 2, "fall")
    rises = rises[rises > words_start]
    reads = numpy.array([falls[falls > rise][0] for rise in rises if numpy.any(falls > rise)])
    if reads.size == 0:
        raise measure.MeasurementError("the word clock makes no edge after the words start")

    columns = []
    for bit in range(8):
        levels = numpy.interp(reads, time, data[f"v(ffqn{bit})"])
        values = (levels < vdd / 2).astype(int)
        valid = (levels < LEVEL_MARGIN * vdd) | (levels > (1 - LEVEL_MARGIN) * vdd)
        columns.append((values, valid))
    words = [[int(columns[bit][0][index]) for bit in range(8)] for index in range(len(reads))]
    unsettled = [[int(not columns[bit][1][index]) for bit in range(8)] for index in range(len(reads))]
    return reads, words, unsettled


def differential(data, pair):
    """The difference of a pair of probes, which must both be in the waveforms."""
    missing = [name for name in pair if name not in data]
    if missing:
        raise measure.MeasurementError(f"the waveforms hold no {missing}")
    return data[pair[0]] - data[pair[1]]


def upstream_eye(data, pair, compared, t_slicer):
    """Eye of a node ahead of the slicer input, aligned to the compared bits by its own latency."""
    time = data["time"]
    signal = differential(data, pair)
    t_first = measure.find_first_bit(time, signal, compared, UI, t_slicer - UPSTREAM_WINDOW, t_slicer, 1e-12)
    return t_first, measure.eye(time, signal, t_first, UI, compared, 0.5e-12)


def alignment_text(count):
    """The chosen shift and every shift tied with it on the prefix, with their mismatches."""
    def named(candidate):
        return (f"shift {candidate['shift']} ({candidate['prefix_mismatches']} mismatches on the prefix, "
                f"{candidate['stream_mismatches']} on the stream)")

    text = f"alignment: {named(count)}"
    if count["tied"]:
        return text + ", chosen over " + ", ".join(named(candidate) for candidate in count["tied"])
    return text + ", no other shift within one mismatch on the prefix"


def checked_apertures(apertures):
    """Each slicer's aperture in seconds, which must be given, finite and well inside a UI."""
    if not isinstance(apertures, dict) or set(apertures) != set(SLICERS):
        raise measure.MeasurementError(f"apertures must be given for exactly the slicers {sorted(SLICERS)}, "
                                       f"got {apertures!r}")
    for name, value in apertures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) >= UI / 2:
            raise measure.MeasurementError(f"the {name} slicer's aperture {value!r} is not a time in seconds "
                                           "within half a UI")
    return apertures


def decided_bits(slicer):
    """Indices of the compared bits that one slicer decides, from the outputs it feeds."""
    outputs = SLICERS[slicer][1]
    return numpy.array([bit for bit in range(COMPARED_BITS) if (PREFIX_BITS + bit) % 8 in outputs])


def slicer_offsets(data, vdd, slicer_input, t_first, compared, apertures):
    """Sampling offset and spread of each slicer against the centre of the bits it decides, in UI.

    A slicer whose eye is closed has no centre, so its figures are None.
    """
    time = data["time"]
    result = {}
    for name, (probe, _) in SLICERS.items():
        if probe not in data:
            raise measure.MeasurementError(f"the waveforms hold no {probe}")
        decided = decided_bits(name)
        own = measure.decided_eye(time, slicer_input, t_first, UI, compared, 0.5e-12, decided)
        result[f"centre_{name}_ui"] = own["centre_ui"]
        if own["width_ui"] == 0:
            result[f"sampling_offset_{name}_ui"] = result[f"sampling_spread_{name}_ui"] = None
            continue
        instants = measure.crossings(time, data[probe], vdd / 2, "fall") + apertures[name]
        offset, spread = measure.slicer_offset_ui(instants, t_first, UI, own["centre_ui"], decided)
        result[f"sampling_offset_{name}_ui"] = offset
        result[f"sampling_spread_{name}_ui"] = spread

    # the row holds the worse slicer
    offsets = {name: result[f"sampling_offset_{name}_ui"] for name in SLICERS}
    if any(value is None for value in offsets.values()):
        result.update(sampling_slicer=None, sampling_offset_ui=None, sampling_spread_ui=None)
    else:
        worse, offset = measure.worse_offset(offsets)
        result.update(sampling_slicer=worse, sampling_offset_ui=offset,
                      sampling_spread_ui=result[f"sampling_spread_{worse}_ui"])
    return result


def measure_lane(data, vdd, vddio, sent, words_start, apertures):
    """Figures of one lane run from its waveforms.

    apertures holds each slicer's effective sampling instant after the falling crossing of its own
    clock, in seconds, from the aperture bench at the same corner (keys fall and rise).
    """
    apertures = checked_apertures(apertures)
    time = data["time"]

    # received words from the flip-flops
    reads, words, unsettled = read_words(data, vdd, words_start)
    received = measure.interleave(words, list(range(8)))
    needed = PREFIX_BITS + COMPARED_BITS
    if len(received) < needed:
        raise measure.MeasurementError(f"only {len(received)} bits received, {needed} needed")
    count = measure.align_and_count(sent, received[:needed], PREFIX_BITS)

    # an unsettled read is an error even where its level happened to fall on the right side
    order = list(range(8))
    unsettled = numpy.array(measure.interleave(unsettled, order)[PREFIX_BITS:needed], dtype=bool)
    start_bit = count["shift"] + PREFIX_BITS
    wrong = numpy.array(received[PREFIX_BITS:needed]) != numpy.array(sent[start_bit:start_bit + COMPARED_BITS])
    errors = int(numpy.count_nonzero(wrong | unsettled))

    # eye at the slicer input over the compared bits; the first of them reached the slicers
    # within the receive latency (under 1.8 ns) before the word that holds it was read
    first = count["shift"] + PREFIX_BITS
    compared = sent[first:first + COMPARED_BITS]
    slicer_input = differential(data, SLICER_INPUT)
    read = reads[PREFIX_BITS // 8]
    t_first = measure.find_first_bit(time, slicer_input, compared, UI, read - 1.8e-9, read - 0.05e-9, 1e-12)
    eye = measure.eye(time, slicer_input, t_first, UI, compared, 0.5e-12)

    # eyes where the lane decides and at the last linear node, each at its own latency
    t_tap, tap = upstream_eye(data, TAP, compared, t_first)
    t_amplifier, amplifier = upstream_eye(data, AMPLIFIER_OUTPUT, compared, t_first)

    # each slicer's instants against the eye of the bits it decides
    sampling = slicer_offsets(data, vdd, slicer_input, t_first, compared, apertures)

    # energy over whole PRBS periods of the compared window, forwarded clock at one sixteenth
    start = reads[0]
    stop = start + 127 * UI
    rails = [(vdd, data["i(vdd_tx)"], 1.0), (vddio, data["i(vddio_tx)"], 1.0),
             (vdd, data["i(vdd_rx)"], 1.0), (vddio, data["i(vddio_rx)"], 1.0),
             (vdd, data["i(vdd_fc)"], 1 / 16), (vddio, data["i(vddio_fc)"], 1 / 16)]
    energy = measure.energy_pj_per_bit(time, rails, start, stop, BIT_RATE)

    # hold level against the data mid-swing at the receive pad
    pad = data["v(xlane.rx_pad)"]
    hold = float(numpy.interp(HOLD_END - 20e-12, time, pad))
    inside = (time >= start) & (time <= stop)
    midswing = float(numpy.trapezoid(pad[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    return {"prbs_bits": count["bits"], "prbs_errors": errors,
            "unsettled_reads": int(numpy.count_nonzero(unsettled)),
            "eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width_ui"],
            "tap_eye_height_mv": tap["height"] * 1e3, "tap_eye_width_ui": tap["width_ui"],
            "amp_eye_height_mv": amplifier["height"] * 1e3, "amp_eye_width_ui": amplifier["width_ui"],
            "t_first_tap": t_tap, "t_first_amp": t_amplifier,
            "alignment_tied_shifts": len(count["tied"]), "alignment": alignment_text(count), "shift": count["shift"],
            "energy_pj_per_bit": energy, **sampling,
            "hold_error_mv": (hold - midswing) * 1e3, "t_first": t_first, "centre_ui": eye["centre_ui"]}
