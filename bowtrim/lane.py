"""Schedule, patterns and figures of the transistor lane run."""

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


def measure_lane(data, vdd, vddio, sent, words_start, aperture_s=0.0):
    """Figures of one lane run from its waveforms.

    aperture_s is the slicer's effective sampling instant after its clock crossing, from a slicer
    bench at the same corner; it is added to the crossings before they are compared with the eye.
    """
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

    # sampling instants: every edge of the slicer clock lies on one slicer's decision
    clock_edges = measure.crossings(time, data["v(xlane.xrx.ck)"], vdd / 2, "both") + aperture_s
    window = clock_edges[(clock_edges > t_first) & (clock_edges < t_first + COMPARED_BITS * UI)]
    # A closed eye has no centre, so the sampling offset is left out rather than given a value.
    if eye["width_ui"] > 0:
        offset, spread = measure.sampling_offset_ui(window, t_first, UI, eye["centre_ui"])
    else:
        offset, spread = None, None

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
            "energy_pj_per_bit": energy, "sampling_offset_ui": offset, "sampling_spread_ui": spread,
            "hold_error_mv": (hold - midswing) * 1e3, "t_first": t_first, "centre_ui": eye["centre_ui"]}
