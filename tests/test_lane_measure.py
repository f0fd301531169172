"""The lane bench's figures on synthetic waveforms with known answers."""

import numpy
import pytest

from bowtrim import lane, measure

VDD = 0.70
VDDIO = 0.40
STEP = 0.5e-12
AMPLITUDE = 0.15
FIRST_READ = 3.2e-9        # first rising edge of the word clock after the words start
CLOCK_TO_Q = 20e-12
LATENCY_BITS = 21          # received stream starts this many bits into the sent pattern
SLICER_START = 1.9e-9      # time at the slicer input of the first received bit
EDGE = 10e-12              # slicer-input edges, crossing zero halfway
LATE_EDGE = 8e-12          # an edge after two equal bits comes this much later
CLOCK_LATE = 15e-12        # sampling clock edges this far after the middle of the bit slots
CLOCK_EDGE = 8e-12
NO_APERTURE = {"fall": 0.0, "rise": 0.0}

# the data delay's tap and the amplifier outputs lead the slicer input, each with its own eye
TAP_LEAD = 30e-12
TAP_AMPLITUDE = 0.05
TAP_LATE_EDGE = 12e-12
AMP_LEAD = 90e-12          # more than a UI, so that a latency taken as the slicer input's would fail
AMP_AMPLITUDE = 0.09
AMP_LATE_EDGE = 4e-12


def ramp_steps(time, times, levels, edge):
    """A waveform stepping to levels[k] at times[k] with linear edges of the given width."""
    wave = numpy.full_like(time, levels[0], dtype=float)
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        share = numpy.clip((time - when) / edge, 0, 1)
        wave += (after - before) * share
    return wave


def nrz_difference(time, received, start, amplitude, late_edge, late_parity=None):
    """Differential NRZ of the received bits from start, whose edges after two equal bits come late.

    With late_parity set, only edges into the bits of that parity come late.
    """
    bit_times = start + lane.UI * numpy.arange(len(received))
    for index in range(2, len(received)):
        if received[index - 1] == received[index - 2] and late_parity in (None, index % 2):
            bit_times[index] += late_edge
    levels = [amplitude if value else -amplitude for value in received]
    return ramp_steps(time, [0.0, *bit_times[1:]], levels, EDGE)


def slicer_clock(time, fall_late, rise_late):
    """ck falling on the even received bits and rising on the odd ones, each late by its own amount.

    The prefix holds a whole number of words, so the even received bits are the compared bits that
    the slicer on the falling edge of ck decides, and ckb falls on the other slicer's bits.
    """
    times, levels = [0.0], [VDD]
    for pair in range(int(time[-1] / (2 * lane.UI))):
        fall = SLICER_START + (2 * pair + 0.5) * lane.UI + fall_late
        rise = SLICER_START + (2 * pair + 1.5) * lane.UI + rise_late
        times += [fall - CLOCK_EDGE / 2, rise - CLOCK_EDGE / 2]
        levels += [0.0, VDD]
    return ramp_steps(time, times, levels, CLOCK_EDGE)


def synthetic(flip_word=None, flip_bit=0, supply_ma=1.0, unsettled_word=None, fall_late=CLOCK_LATE,
              rise_late=CLOCK_LATE, late_parity=None):
    sent = measure.prbs(7, 400, lane.SEED_VICTIM)
    time = numpy.arange(0, 14e-9, STEP)
    data = {"time": time}

    # receive word clock and the flip-flops' inverted outputs, which change just after each rising edge
    captures = FIRST_READ + lane.WORD * numpy.arange(20)
    data["v(rck2)"] = VDD * (((time - FIRST_READ) % lane.WORD) < lane.WORD / 2)
    received = sent[LATENCY_BITS:LATENCY_BITS + 8 * len(captures)]
    for bit in range(8):
        levels = [VDD * (1 - received[8 * word + bit]) for word in range(len(captures))]
        if flip_word is not None and bit == flip_bit:
            levels[flip_word] = VDD - levels[flip_word]
        if unsettled_word is not None and bit == flip_bit:
            levels[unsettled_word] = 0.5 * VDD
        data[f"v(ffqn{bit})"] = ramp_steps(time, [0.0, *(captures + CLOCK_TO_Q)], [VDD, *levels], 5e-12)

    # slicer input, NRZ whose edges after two equal bits come late, and its sampling clock
    difference = nrz_difference(time, received, SLICER_START, AMPLITUDE, LATE_EDGE, late_parity)
    data["v(xlane.xrx.slicep)"] = 0.25 + difference / 2
    data["v(xlane.xrx.slicen)"] = 0.25 - difference / 2

    # the data delay's tap and the amplifier outputs, earlier and smaller
    tap = nrz_difference(time, received, SLICER_START - TAP_LEAD, TAP_AMPLITUDE, TAP_LATE_EDGE)
    data["v(xlane.xrx.xdelay.tap_p)"] = 0.3 + tap / 2
    data["v(xlane.xrx.xdelay.tap_n)"] = 0.3 - tap / 2
    amplifier = nrz_difference(time, received, SLICER_START - AMP_LEAD, AMP_AMPLITUDE, AMP_LATE_EDGE)
    data["v(xlane.xrx.outp)"] = 0.35 + amplifier / 2
    data["v(xlane.xrx.outn)"] = 0.35 - amplifier / 2
    data["v(xlane.xrx.ck)"] = slicer_clock(time, fall_late, rise_late)
    data["v(xlane.xrx.ckb)"] = VDD - data["v(xlane.xrx.ck)"]

    # receive pad: hold level, then the data levels
    data["v(xlane.rx_pad)"] = numpy.where(time < lane.HOLD_END, 0.09, 0.1 + difference / AMPLITUDE * 0.08)

    # supplies: a fixed draw on the core, none elsewhere, and the forwarded clock at one sixteenth
    for name in ("vdd_tx", "vddio_tx", "vdd_rx", "vddio_rx", "vdd_fc", "vddio_fc"):
        data[f"i({name})"] = numpy.zeros_like(time)
    data["i(vdd_tx)"] -= supply_ma * 1e-3
    data["i(vdd_fc)"] -= 16 * supply_ma * 1e-3
    return sent, data


def figures(**options):
    sent, data = synthetic(**options)
    return lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)


def test_clean_stream():
    result = figures()
    assert result["prbs_bits"] == lane.COMPARED_BITS
    assert result["prbs_errors"] == 0


def test_one_flipped_bit_is_one_error():
    assert figures(flip_word=6, flip_bit=3)["prbs_errors"] == 1


def test_unsettled_flip_flop_is_an_error_on_either_side():
    result = figures(unsettled_word=7, flip_bit=2)
    assert result["prbs_errors"] == 1
    assert result["unsettled_reads"] == 1


def test_flip_in_prefix_is_not_counted():
    assert figures(flip_word=1, flip_bit=5)["prbs_errors"] == 0


def test_eye_height_and_width():
    # zero crossings spread over LATE_EDGE, so the eye is closed for that share of the UI
    result = figures()
    assert result["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=0.01)
    assert result["eye_width_ui"] == pytest.approx((lane.UI - LATE_EDGE) / lane.UI, abs=0.02)


# sampling offsets

# Every bit's eye is open from EDGE/2 + LATE_EDGE to UI + EDGE/2 after its slot starts.
CENTRE = (EDGE / 2 + LATE_EDGE + lane.UI + EDGE / 2) / 2


def late_for(offset_ui):
    """Clock lateness after mid-slot that puts a slicer offset_ui from the eye centre."""
    return CENTRE - lane.UI / 2 + offset_ui * lane.UI


def test_sampling_offset_sign_and_size():
    expected = (lane.UI / 2 + CLOCK_LATE - CENTRE) / lane.UI
    result = figures()
    assert expected > 0.05
    for name in ("fall", "rise"):
        assert result[f"sampling_offset_{name}_ui"] == pytest.approx(expected, abs=0.005)
        assert result[f"sampling_spread_{name}_ui"] == pytest.approx(0.0, abs=0.01)
    assert result["sampling_offset_ui"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("fall, rise, worse", [(-0.090, -0.027, "fall"), (-0.027, -0.090, "rise"),
                                               (0.080, -0.050, "fall"), (0.040, -0.070, "rise")])
def test_each_slicer_on_its_own_edges_and_the_worse_held(fall, rise, worse):
    result = figures(fall_late=late_for(fall), rise_late=late_for(rise))
    assert result["sampling_offset_fall_ui"] == pytest.approx(fall, abs=0.005)
    assert result["sampling_offset_rise_ui"] == pytest.approx(rise, abs=0.005)
    assert result["sampling_slicer"] == worse
    assert result["sampling_offset_ui"] == pytest.approx({"fall": fall, "rise": rise}[worse], abs=0.005)
    assert result["sampling_spread_ui"] == result[f"sampling_spread_{worse}_ui"]


def test_each_aperture_moves_its_own_slicer():
    sent, data = synthetic(fall_late=late_for(-0.09), rise_late=late_for(-0.027))
    apertures = {"fall": 5.33e-12, "rise": 1.0e-12}
    result = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, apertures)
    assert result["sampling_offset_fall_ui"] == pytest.approx(-0.09 + 5.33e-12 / lane.UI, abs=0.005)
    assert result["sampling_offset_rise_ui"] == pytest.approx(-0.027 + 1.0e-12 / lane.UI, abs=0.005)
    assert result["sampling_slicer"] == "rise"


def test_each_slicer_against_the_centre_of_its_own_bits():
    # Late edges only into the even bits, which the slicer on the falling edge of ck decides, move
    # their eye centre LATE_EDGE/2 later; the odd bits stay centred on (EDGE + UI)/2.
    result = figures(late_parity=0)
    fall = (lane.UI / 2 + CLOCK_LATE - CENTRE) / lane.UI
    rise = (lane.UI / 2 + CLOCK_LATE - (EDGE + lane.UI) / 2) / lane.UI
    assert result["centre_rise_ui"] - result["centre_fall_ui"] == pytest.approx(-LATE_EDGE / 2 / lane.UI, abs=0.01)
    assert result["sampling_offset_fall_ui"] == pytest.approx(fall, abs=0.005)
    assert result["sampling_offset_rise_ui"] == pytest.approx(rise, abs=0.005)


def test_swapped_clock_edges_fail():
    sent, data = synthetic(fall_late=late_for(-0.09), rise_late=late_for(-0.027))
    data["v(xlane.xrx.ck)"], data["v(xlane.xrx.ckb)"] = data["v(xlane.xrx.ckb)"], data["v(xlane.xrx.ck)"]
    with pytest.raises(measure.MeasurementError, match="swapped"):
        lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)


@pytest.mark.parametrize("probe", ["v(xlane.xrx.ck)", "v(xlane.xrx.ckb)"])
def test_missing_slicer_clock_fails(probe):
    sent, data = synthetic()
    del data[probe]
    with pytest.raises(measure.MeasurementError, match="no"):
        lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)


@pytest.mark.parametrize("apertures", [None, 4.6e-12, {"fall": 5.33e-12}, {"fall": 5.33e-12, "rise": None},
                                       {"fall": 5.33, "rise": 4.01}, {"fall": float("nan"), "rise": 4e-12},
                                       {"fall": 5e-12, "rise": 4e-12, "mean": 4.5e-12}])
def test_missing_or_garbled_apertures_fail(apertures):
    sent, data = synthetic()
    with pytest.raises(measure.MeasurementError, match="aperture"):
        lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, apertures)


def test_energy_counts_forwarded_clock_at_one_sixteenth():
    # 1 mA on the core and 16 mA on the forwarded-clock core rail: 2 x 0.7 mW at 16 Gb/s
    result = figures(supply_ma=1.0)
    assert result["energy_pj_per_bit"] == pytest.approx(2 * 0.7e-3 / 16e9 * 1e12, rel=1e-3)
    double = figures(supply_ma=2.0)
    assert double["energy_pj_per_bit"] == pytest.approx(2 * result["energy_pj_per_bit"], rel=1e-3)


def test_hold_error_against_midswing():
    # hold at 90 mV, data between 20 and 180 mV around 100 mV, PRBS7 with one more one than zeros
    assert figures()["hold_error_mv"] == pytest.approx(-10.0, abs=0.8)


def test_missing_vector_fails():
    sent, data = synthetic()
    del data["v(ffqn4)"]
    with pytest.raises(KeyError):
        lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)


def test_too_few_words_fails():
    sent, data = synthetic()
    keep = data["time"] < 8e-9
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(measure.MeasurementError):
        lane.measure_lane(short, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)


def test_closed_eye_has_no_sampling_offset():
    sent, data = synthetic()

    # every other bit of the slicer input held at the wrong level closes the eye
    difference = data["v(xlane.xrx.slicep)"] - data["v(xlane.xrx.slicen)"]
    wrong = ((data["time"] - SLICER_START) // (2 * lane.UI)) % 3 == 0
    difference = numpy.where(wrong, -difference, difference)
    data["v(xlane.xrx.slicep)"] = 0.25 + difference / 2
    data["v(xlane.xrx.slicen)"] = 0.25 - difference / 2
    result = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)
    assert result["eye_width_ui"] == 0
    assert result["sampling_offset_ui"] is None and result["sampling_spread_ui"] is None


# eyes ahead of the slicer input

def test_tap_and_amplifier_eyes_at_their_own_latency():
    result = figures()
    assert result["tap_eye_height_mv"] == pytest.approx(2 * TAP_AMPLITUDE * 1e3, rel=0.01)
    assert result["tap_eye_width_ui"] == pytest.approx((lane.UI - TAP_LATE_EDGE) / lane.UI, abs=0.02)
    assert result["amp_eye_height_mv"] == pytest.approx(2 * AMP_AMPLITUDE * 1e3, rel=0.01)
    assert result["amp_eye_width_ui"] == pytest.approx((lane.UI - AMP_LATE_EDGE) / lane.UI, abs=0.02)

    # each latency found from the waveforms; the centres differ by half the late edges' difference
    centring = (LATE_EDGE - TAP_LATE_EDGE) / 2
    assert result["t_first"] - result["t_first_tap"] == pytest.approx(TAP_LEAD + centring, abs=2e-12)
    centring = (LATE_EDGE - AMP_LATE_EDGE) / 2
    assert result["t_first"] - result["t_first_amp"] == pytest.approx(AMP_LEAD + centring, abs=2e-12)

    # the slicer input keeps its own eye
    assert result["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=0.01)


@pytest.mark.parametrize("pair, name", [(lane.TAP, "tap"), (lane.AMPLIFIER_OUTPUT, "amp")])
def test_swapped_pair_gives_closed_eye(pair, name):
    sent, data = synthetic()
    data[pair[0]], data[pair[1]] = data[pair[1]], data[pair[0]]
    result = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)
    amplitude = TAP_AMPLITUDE if name == "tap" else AMP_AMPLITUDE
    assert result[f"{name}_eye_height_mv"] < -amplitude * 1e3
    assert result[f"{name}_eye_width_ui"] == 0


@pytest.mark.parametrize("early, late", [(0.04, 0.07), (0.07, 0.04)])
def test_worst_part_of_the_stream_sets_the_tap_eye(early, late):
    # the tap's eye is smaller in one half of the compared bits, in either order
    sent, data = synthetic()
    split = SLICER_START - TAP_LEAD + (lane.PREFIX_BITS + lane.COMPARED_BITS // 2 + 0.5) * lane.UI
    scale = numpy.where(data["time"] < split, early, late) / TAP_AMPLITUDE
    tap = (data["v(xlane.xrx.xdelay.tap_p)"] - data["v(xlane.xrx.xdelay.tap_n)"]) * scale
    data["v(xlane.xrx.xdelay.tap_p)"] = 0.3 + tap / 2
    data["v(xlane.xrx.xdelay.tap_n)"] = 0.3 - tap / 2
    result = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)
    assert result["tap_eye_height_mv"] == pytest.approx(2 * 0.04 * 1e3, rel=0.01)
    assert result["amp_eye_height_mv"] == pytest.approx(2 * AMP_AMPLITUDE * 1e3, rel=0.01)


@pytest.mark.parametrize("probe", [*lane.TAP, *lane.AMPLIFIER_OUTPUT, *lane.SLICER_INPUT])
def test_missing_probe_fails(probe):
    sent, data = synthetic()
    del data[probe]
    with pytest.raises(measure.MeasurementError, match="no"):
        lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, NO_APERTURE)


# alignment

def test_clean_stream_has_no_tied_shift():
    result = figures()
    assert result["alignment_tied_shifts"] == 0
    assert f"shift {LATENCY_BITS} (0 mismatches on the prefix, 0 on the stream)" in result["alignment"]
    assert " = " not in result["alignment"]


def test_alignment_text_names_every_tied_shift():
    sent = [1, 1, 0, 0] * 6 + measure.prbs(7, 100, 0x55)
    received = list(sent[8:100])
    received[0] ^= 1
    count = measure.align_and_count(sent, received, 8)
    assert count["shift"] == 8
    text = lane.alignment_text(count)
    assert text.startswith("alignment: shift 8 (1 mismatches on the prefix, 1 on the stream), chosen over ")
    for shift in (0, 4, 12, 16):
        assert f"shift {shift} (1 mismatches on the prefix" in text
    assert " = " not in text
