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


def spread_of(opens_mv, closes_mv, run_levels=None):
    names = clock_presence.seeds.NAMES
    run_levels = run_levels or [1e-5] * len(names)
    return {name: (opening / 1e3, closing / 1e3, level)
            for name, opening, closing, level in zip(names, opens_mv, closes_mv, run_levels)}


def test_seed_summary_takes_the_highest_open_and_the_smallest_hysteresis():
    count = len(clock_presence.seeds.NAMES)
    opens = [-80.0] * count
    closes = [-40.0] * count
    opens[3], closes[3] = -50.0, -30.0     # highest open threshold, hysteresis 20 mV
    opens[9], closes[9] = -90.0, -78.0     # smallest hysteresis, 12 mV
    figures, worst = clock_presence.seed_summary(spread_of(opens, closes))
    assert worst == clock_presence.seeds.NAMES[3]
    assert figures["detect_seeds"] == count
    assert figures["detect_open_threshold_worst_mv"] == pytest.approx(-50.0)
    assert figures["detect_open_threshold_lowest_mv"] == pytest.approx(-90.0)
    assert figures["detect_close_threshold_worst_mv"] == pytest.approx(-30.0)
    assert figures["detect_hysteresis_min_mv"] == pytest.approx(12.0)
    assert figures["detect_open_threshold_mean_mv"] == pytest.approx(numpy.mean(opens))
    assert figures["detect_open_threshold_sigma_mv"] == pytest.approx(numpy.std(opens, ddof=1))


def test_seed_summary_picks_its_worst_in_either_order():
    count = len(clock_presence.seeds.NAMES)
    for high, low in ((0, count - 1), (count - 1, 0)):
        opens = [-80.0] * count
        closes = [-40.0] * count
        opens[high], opens[low] = -45.0, -95.0
        figures, worst = clock_presence.seed_summary(spread_of(opens, closes))
        assert worst == clock_presence.seeds.NAMES[high]
        assert figures["detect_open_threshold_worst_mv"] == pytest.approx(-45.0)
        assert figures["detect_hysteresis_min_mv"] == pytest.approx(5.0)


def test_seed_summary_refuses_missing_seeds_and_garbled_thresholds():
    count = len(clock_presence.seeds.NAMES)
    spread = spread_of([-80.0] * count, [-40.0] * count)
    with pytest.raises(clock_presence.measure.MeasurementError):
        clock_presence.seed_summary({})
    with pytest.raises(clock_presence.measure.MeasurementError):
        clock_presence.seed_summary(dict(list(spread.items())[:-1]))
    garbled = dict(spread)
    garbled[clock_presence.seeds.NAMES[5]] = (float("nan"), -0.04, 1e-5)
    with pytest.raises(clock_presence.measure.MeasurementError):
        clock_presence.seed_summary(garbled)


def test_seeds_run_at_the_seed_rows_corners_and_at_crossings_only():
    for corner in clock_presence.SEED_CORNERS:
        assert clock_presence.runs_seeds(corner)
    others = set(clock_presence.spice.corners()) - set(clock_presence.SEED_CORNERS)
    assert others
    for corner in others:
        assert not clock_presence.runs_seeds(corner)
        assert clock_presence.runs_seeds(corner, forced=True)
    assert clock_presence.runs_seeds(next(iter(clock_presence.spice.crossings())))


def test_seed_rows_name_the_bench_seed_corners():
    import tomllib

    config = tomllib.loads((BENCHES.parent / "signoff" / "lane.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith("clock_presence.detect_")]
    assert {row["name"] for row in rows} == {"clock_detect_open_seeds", "clock_detect_hysteresis_seeds"}
    for row in rows:
        assert sorted(row["corners"]) == sorted(clock_presence.SEED_CORNERS)
        assert len(row["reason"].split()) >= 3
