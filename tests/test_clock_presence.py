"""Pad source and checks of the clock presence bench."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("clock_presence", BENCHES / "clock_presence.py")
clock_presence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_presence)


def points(line):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])


def test_burst_holds_then_toggles_every_ui_then_holds():
    times, values = points(clock_presence.pad_source("Vclock_p", "source_p", True, 0.4))
    hold = 2 * clock_presence.HOLD_LEVEL * 0.4
    high, low = 2 * clock_presence.HIGH_LEVEL * 0.4, 2 * clock_presence.LOW_LEVEL * 0.4
    assert numpy.all(numpy.diff(times) > 0)
    assert values[0] == pytest.approx(hold, abs=1e-6) and values[-1] == pytest.approx(hold, abs=1e-6)

    # each toggle settles one pad edge after it starts, and the toggles are one UI apart
    burst = (times > clock_presence.CLOCK_START) & (times < clock_presence.CLOCK_STOP)
    settled = times[burst][0::2]
    assert numpy.diff(settled) == pytest.approx(clock_presence.UI, abs=1e-15)
    assert set(numpy.round(values[burst], 5)) == {round(high, 5), round(low, 5)}
    assert values[burst][0] == pytest.approx(high, abs=1e-6)


def test_the_two_pads_are_complementary():
    # the hold level sits 1 mV above the clock's mid-swing at the pad, 2 mV at the source
    _, positive = points(clock_presence.pad_source("Vclock_p", "source_p", True, 0.4))
    _, negative = points(clock_presence.pad_source("Vclock_n", "source_n", False, 0.4))
    assert (positive + negative) / 2 == pytest.approx(numpy.full_like(positive, 2 * clock_presence.HOLD_LEVEL * 0.4), abs=2.5e-3)


def test_once_takes_a_single_crossing_and_refuses_others():
    assert clock_presence.once(numpy.array([3.0]), "present rose") == 3.0
    for times in (numpy.array([]), numpy.array([1.0, 2.0])):
        with pytest.raises(clock_presence.measure.MeasurementError):
            clock_presence.once(times, "present rose")


def test_thresholds_read_the_ramp_where_open_rises_and_falls():
    time = numpy.linspace(0.0, 80e-9, 8001)
    ramp = numpy.interp(time, [0.0, 40e-9, 80e-9], [0.05, -0.15, 0.05])
    opened = numpy.where((time > 25e-9) & (time < 60e-9), 0.7, 0.0)
    opening, closing = clock_presence.thresholds(time, ramp, opened, 0.35)
    assert opening == pytest.approx(numpy.interp(25e-9, time, ramp), abs=1e-4)
    assert closing == pytest.approx(numpy.interp(60e-9, time, ramp), abs=1e-4)


def test_thresholds_refuse_an_open_that_starts_high():
    time = numpy.linspace(0.0, 80e-9, 8001)
    ramp = numpy.interp(time, [0.0, 40e-9, 80e-9], [0.05, -0.15, 0.05])
    opened = numpy.where((time > 10e-9) & (time < 30e-9), 0.0, 0.7)
    with pytest.raises(clock_presence.measure.MeasurementError):
        clock_presence.thresholds(time, ramp, opened, 0.35)


def test_seed_ramp_runs_at_the_probe_rate_about_the_common_mode():
    text = clock_presence.seed_deck("header.spice", "cells.spice", 0.228)
    seed_rate = (clock_presence.SEED_TOP - clock_presence.SEED_BOTTOM) / clock_presence.SEED_LEG
    probe_rate = 2 * clock_presence.RAMP_SPAN / clock_presence.RAMP_TIME
    assert seed_rate == pytest.approx(probe_rate)
    times, values = points(next(line for line in text.splitlines() if line.startswith("Vramp")))
    assert list(values) == pytest.approx([clock_presence.SEED_TOP, clock_presence.SEED_BOTTOM, clock_presence.SEED_TOP])
    assert "Vcommon common 0 0.228000" in text
    assert sum(line.rstrip().endswith(" clock_detect") for line in text.splitlines()) == 1
