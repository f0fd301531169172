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


def ramp_steps(time, times, levels, edge):
    """A waveform stepping to levels[k] at times[k] with linear edges of the given width."""
    wave = numpy.full_like(time, levels[0], dtype=float)
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        share = numpy.clip((time - when) / edge, 0, 1)
        wave += (after - before) * share
    return wave


def synthetic(flip_word=None, flip_bit=0, supply_ma=1.0, unsettled_word=None):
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
    bit_times = SLICER_START + lane.UI * numpy.arange(len(received))
    for index in range(2, len(received)):
        if received[index - 1] == received[index - 2]:
            bit_times[index] += LATE_EDGE
    levels = [AMPLITUDE if value else -AMPLITUDE for value in received]
    difference = ramp_steps(time, [0.0, *bit_times[1:]], levels, EDGE)
    data["v(xlane.xrx.slicep)"] = 0.25 + difference / 2
    data["v(xlane.xrx.slicen)"] = 0.25 - difference / 2
    data["v(xlane.xrx.ck)"] = VDD * (((time - SLICER_START - lane.UI / 2 - CLOCK_LATE) % (2 * lane.UI)) < lane.UI)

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
    return lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE)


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


def test_aperture_moves_the_sampling_offset_later():
    sent, data = synthetic()
    plain = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE)
    later = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE, aperture_s=5e-12)
    assert later["sampling_offset_ui"] - plain["sampling_offset_ui"] == pytest.approx(5e-12 / lane.UI, abs=0.01)


def test_flip_in_prefix_is_not_counted():
    assert figures(flip_word=1, flip_bit=5)["prbs_errors"] == 0


def test_eye_height_and_width():
    # zero crossings spread over LATE_EDGE, so the eye is closed for that share of the UI
    result = figures()
    assert result["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, rel=0.01)
    assert result["eye_width_ui"] == pytest.approx((lane.UI - LATE_EDGE) / lane.UI, abs=0.02)


def test_sampling_offset_sign_and_size():
    # open from EDGE/2 + LATE_EDGE to UI + EDGE/2 after each slot starts; the clock is at UI/2 + CLOCK_LATE
    centre = (EDGE / 2 + LATE_EDGE + lane.UI + EDGE / 2) / 2
    expected = (lane.UI / 2 + CLOCK_LATE - centre) / lane.UI
    result = figures()
    assert expected > 0.05
    assert result["sampling_offset_ui"] == pytest.approx(expected, abs=0.02)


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
        lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE)


def test_too_few_words_fails():
    sent, data = synthetic()
    keep = data["time"] < 8e-9
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(measure.MeasurementError):
        lane.measure_lane(short, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE)


def test_closed_eye_has_no_sampling_offset():
    sent, data = synthetic()

    # every other bit of the slicer input held at the wrong level closes the eye
    difference = data["v(xlane.xrx.slicep)"] - data["v(xlane.xrx.slicen)"]
    wrong = ((data["time"] - SLICER_START) // (2 * lane.UI)) % 3 == 0
    difference = numpy.where(wrong, -difference, difference)
    data["v(xlane.xrx.slicep)"] = 0.25 + difference / 2
    data["v(xlane.xrx.slicen)"] = 0.25 - difference / 2
    result = lane.measure_lane(data, VDD, VDDIO, sent, lane.HOLD_END + lane.SETTLE)
    assert result["eye_width_ui"] == 0
    assert result["sampling_offset_ui"] is None and result["sampling_spread_ui"] is None
