"""Tracking loop: the sampled loop's corner and the data gain and ripple from the path's transient."""

import math
from pathlib import Path

import numpy as np
import pytest

from bowtrim import characterise, measure, model

CASES = Path(__file__).parent / "cases"
DECISION = model.DECISION_CYCLES * model.CORE_PERIOD
LSB = 0.38e-3


# corner of the sampled loop

def test_decision_and_step_times():
    assert DECISION == pytest.approx(2.176e-6)
    assert model.DECISIONS_PER_STEP == 2
    assert model.STEP_PERIOD == pytest.approx(4.352e-6)


def test_sampled_corner_known_answers():
    # K LSB = 0.551: -ln(0.449) / (2 pi T)
    gain = 0.551 / LSB
    assert model.tracking_corner(gain, LSB, DECISION) == pytest.approx(58.57e3, rel=1e-3)
    assert model.tracking_corner(gain, LSB) == pytest.approx(29.28e3, rel=1e-3)
    assert model.tracking_corner(gain, LSB, 2 * DECISION) == pytest.approx(29.28e3, rel=1e-3)

    # a factor of 2 in the step time must show
    assert model.tracking_corner(gain, LSB) != pytest.approx(58.57e3, rel=0.2)
    assert model.tracking_corner(gain, LSB, DECISION) != pytest.approx(29.28e3, rel=0.2)


def test_sampled_corner_meets_small_gain_formula():
    gain = 1e-3 / LSB
    assert model.tracking_corner(gain, LSB, DECISION) == pytest.approx(1e-3 / (2 * math.pi * DECISION), rel=1e-3)
    # at K LSB = 0.2 the sampled corner lies 11.6% above the small-gain one
    gain = 0.2 / LSB
    assert model.tracking_corner(gain, LSB, DECISION) / (0.2 / (2 * math.pi * DECISION)) == \
        pytest.approx(1.1157, rel=1e-3)


def test_corner_at_and_past_one_step_gain():
    nyquist = 1 / (2 * model.STEP_PERIOD)
    assert nyquist == pytest.approx(114.9e3, rel=1e-3)
    for step_gain in (0.96, 1.0, 1.5, 2.0, 3.3, 40.0):
        corner = model.tracking_corner(step_gain / LSB, LSB)
        assert math.isfinite(corner)
        assert corner == pytest.approx(nyquist)

    # rising with K LSB up to the bound, with no step down at it
    gains = np.linspace(0.01, 1.2, 200)
    corners = [model.tracking_corner(value / LSB, LSB) for value in gains]
    assert np.all(np.diff(corners) >= 0)
    assert model.tracking_corner(0.95 / LSB, LSB) == pytest.approx(-math.log(0.05) / (2 * math.pi * model.STEP_PERIOD))


def test_corner_refuses_bad_input():
    for gain, lsb, period in ((-100.0, LSB, DECISION), (0.0, LSB, DECISION), (100.0, 0.0, DECISION),
                              (100.0, LSB, 0.0), (math.nan, LSB, DECISION), (100.0, math.inf, DECISION),
                              (100.0, LSB, math.nan)):
        with pytest.raises(model.ModelError):
            model.tracking_corner(gain, lsb, period)


# data gain and ripple from a transient

PERIOD = characterise.PRBS7_PERIOD
UI = model.UI


def step_wave(levels, start=0.0):
    """A waveform that holds each slot's level over its UI, with jumps a femtosecond wide."""
    edge = 1e-15
    slots = start + UI * np.arange(len(levels))
    time = np.column_stack([slots + edge, slots + UI - edge]).ravel()
    return np.concatenate([[start], time, [start + len(levels) * UI]]), \
        np.concatenate([[levels[0]], np.repeat(levels, 2), [levels[-1]]])


def transient(bits, latency, swing, low_mean, high_mean, lead=0):
    """Slicer inputs of both copies: the bits latency slots late at +-swing, each with its own mean."""
    signs = 2.0 * np.roll(bits, latency) - 1
    data = {}
    for name, mean in (("low", low_mean), ("high", high_mean)):
        time, wave = step_wave(swing * signs + mean)
        data["time"] = time
        data[f"v(slicep_{name})"] = wave / 2 + 0.3
        data[f"v(slicen_{name})"] = -wave / 2 + 0.3
    return data


def prbs7_bits(periods):
    return np.array(measure.prbs(7, periods * PERIOD, 0b1111111))


def test_slot_levels_of_a_ramp():
    # a ramp of 1 V a UI averages to its slot midpoints
    time = np.linspace(0, 10 * UI, 37)
    levels = characterise.slot_levels(time, time / UI, 2 * UI, 5)
    assert levels == pytest.approx(np.arange(2, 7) + 0.5, rel=1e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.slot_levels(time, time / UI, 6 * UI, 5)
    with pytest.raises(characterise.CharacterisationError):
        characterise.slot_levels(time[::-1], time / UI, 0, 5)


def test_data_gain_known_answer():
    # means of -10 and +30 mV at -2 and +2 mV: 10 V/V
    low = np.full(PERIOD, -0.010)
    high = np.full(PERIOD, 0.030)
    assert characterise.data_gain_of(low, high, 2e-3) == pytest.approx(10.0, rel=1e-9)
    assert characterise.data_gain_of(high, low, 2e-3) == pytest.approx(-10.0, rel=1e-9)
    assert characterise.data_gain_of(low, high, 1e-3) == pytest.approx(20.0, rel=1e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.data_gain_of(low, high[:-1], 2e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.data_gain_of(low, high, 0.0)


def test_transient_pair_known_answer():
    bits = prbs7_bits(2)
    data = transient(bits, 3, 0.6, -0.010, 0.030)
    found = characterise.tracking_transient(data, bits, 0.0, offset=2e-3)
    assert found["data_gain"] == pytest.approx(10.0, rel=1e-6)
    # The mean at the trip is 10 mV plus 0.6 V over 127 for PRBS7's extra one, so it crosses zero
    # 1.472 mV below the trip.
    assert found["zero_v"] == pytest.approx(-(0.010 + 0.6 / PERIOD) / 10.0, rel=1e-6)
    assert found["latency_bits"] == 3
    keys = np.arange(2 ** characterise.TRACKING_HISTORY)
    assert found["table"] == pytest.approx(0.6 * (2.0 * ((keys >> 1) & 1) - 1) + 0.010, abs=1e-4)


def test_transient_pair_after_a_lead():
    bits = np.concatenate([prbs7_bits(3)[-40:], prbs7_bits(2)])
    start = 40 * UI
    data = transient(bits, 2, 0.5, 0.004, 0.020)
    found = characterise.tracking_transient(data, bits, start, offset=2e-3)
    assert found["data_gain"] == pytest.approx(4.0, rel=1e-6)
    assert found["latency_bits"] == 2


def test_transient_pair_swapped_or_garbled_fails():
    bits = prbs7_bits(2)

    # copies swapped: the mean falls as the offset rises
    with pytest.raises(characterise.CharacterisationError):
        characterise.tracking_transient(transient(bits, 3, 0.6, 0.030, -0.010), bits, 0.0)

    # a missing column
    data = transient(bits, 3, 0.6, -0.010, 0.030)
    del data["v(slicen_high)"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.tracking_transient(data, bits, 0.0)

    # a window of part of a period
    with pytest.raises(characterise.CharacterisationError):
        characterise.tracking_transient(transient(bits, 3, 0.6, -0.010, 0.030), bits, 5 * UI)

    # a record that stops short
    data = transient(bits, 3, 0.6, -0.010, 0.030)
    short = data["time"] < 200 * UI
    data = {name: values[short] for name, values in data.items()}
    with pytest.raises(characterise.CharacterisationError):
        characterise.tracking_transient(data, bits, 0.0)

    # a path that does not follow the data
    data = transient(bits, 3, 0.0, -0.010, 0.030)
    with pytest.raises(characterise.CharacterisationError):
        characterise.tracking_transient(data, bits, 0.0)


def test_missing_or_garbled_transient_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "tracking.dat")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "tracking_garbled.dat")


def test_ripple_of_a_limiter():
    # An ideal limiter at +-L gives L times the filtered bits. White bits through the one-pole filter
    # at 62.5 ps with tau 8 ns have an rms of sqrt(a / (2 - a)) = 0.0625.
    keys = np.arange(2 ** characterise.TRACKING_HISTORY)
    table = 0.6 * (2.0 * (keys & 1) - 1)
    ripple = characterise.prbs31_ripple(table, 1, 8e-9)
    assert ripple == pytest.approx(0.6 * 0.0625, rel=0.05)
    bits = model.prbs31(characterise.RIPPLE_BITS, model.PRBS_SEED)
    direct = characterise.filtered_ripple(0.6 * (2.0 * bits - 1), 8e-9)
    assert ripple == pytest.approx(direct, rel=0.01)
    assert characterise.prbs31_ripple(2 * table, 1, 8e-9) == pytest.approx(2 * ripple, rel=1e-9)


def test_deck_centres_the_pad_and_offsets_the_copies():
    step = UI / 4
    count = characterise.TRACKING_LEAD_BITS + characterise.TRACKING_PERIODS * PERIOD
    pad = 0.05 * np.sin(np.arange(count * 4) / 7.0) + 0.2
    text = characterise.tracking_deck("header.spice", "cells.spice", pad, step, 0.09)
    block = text.split("Bpad source 0 v = pwl(time\n")[1].split("+ )")[0]
    numbers = ",".join(line[2:] for line in block.splitlines()).split(",")
    values = [float(value) for value in numbers if value.strip()][1::2]
    assert len(values) == len(pad)
    window = np.array(values[-characterise.TRACKING_PERIODS * PERIOD * 4:])
    assert window.mean() == pytest.approx(0.09, abs=1e-7)
    assert "Vshift_low source_low source dc -2.0000e-03" in text
    assert "Vshift_high source_high source dc 2.0000e-03" in text
    for name in ("low", "high"):
        assert f"Xamp_{name} inp_{name} ref_{name} outp_{name} outn_{name} vdd 0 rx_amplifier" in text
        assert f"Xaaf_{name} slicep_{name}" in text
