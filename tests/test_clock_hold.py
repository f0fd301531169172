"""Pad sources and edge figures of the clock hold bench, on synthetic waveforms."""

import importlib.util
from pathlib import Path

import numpy
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clock_hold.py"
spec = importlib.util.spec_from_file_location("clock_hold", BENCH)
clock_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_hold)

VDD = 0.7
STEP = 0.5e-12


def square(time, period, delay):
    """A 0 to VDD square wave, high in the first half of each period after delay, with 5 ps edges."""
    phase = numpy.mod(time - delay, period) / period
    wave = numpy.where(phase < 0.5, VDD, 0.0)
    return numpy.convolve(wave, numpy.ones(10) / 10, mode="same")


# pad sources

def hold_values(points, start, stop):
    return numpy.array([value for time, value in points if start <= time < stop])


def test_pad_noise_has_the_stated_rms_and_mean():
    points = clock_hold.pad_wave("amber", -1, True, 0.4)
    hold = hold_values(points, 0.0, clock_hold.FIRST_BLIP)
    assert hold.std() == pytest.approx(clock_hold.NOISE_RMS, rel=0.05)
    assert hold.mean() == pytest.approx(clock_hold.HOLD_LEVEL * 0.4, abs=0.1e-3)


def test_pad_noise_repeats_for_a_seed_name_and_differs_between_names():
    first = clock_hold.pad_wave("amber", -1, True, 0.4)
    again = clock_hold.pad_wave("amber", -1, True, 0.4)
    other = clock_hold.pad_wave("basalt", -1, True, 0.4)
    assert first == again
    assert hold_values(first, 0, 1e-9).tolist() != hold_values(other, 0, 1e-9).tolist()


def test_pad_blip_has_the_stated_size_and_sign():
    points = clock_hold.pad_wave("amber", -1, True, 0.4)
    half = clock_hold.NOISE_STEP / 2
    blip = hold_values(points, clock_hold.FIRST_BLIP - half, clock_hold.FIRST_BLIP + clock_hold.BLIP_WIDTH - half)
    assert blip.size == round(clock_hold.BLIP_WIDTH / clock_hold.NOISE_STEP)
    assert blip.mean() - clock_hold.HOLD_LEVEL * 0.4 == pytest.approx(-clock_hold.BLIP_SIZE, abs=1e-3)


def test_pad_times_increase_and_the_clock_toggles_between_the_levels():
    points = clock_hold.pad_wave("basalt", +1, False, 0.4)
    times = numpy.array([time for time, _ in points])
    assert numpy.all(numpy.diff(times) > 0)
    clock = hold_values(points, clock_hold.FIRST_EDGE, clock_hold.CLOCK_STOP)
    assert set(numpy.round(clock, 6)) == {round(clock_hold.LOW_LEVEL * 0.4, 6), round(clock_hold.HIGH_LEVEL * 0.4, 6)}


def test_unknown_seed_name_is_refused():
    with pytest.raises(KeyError):
        clock_hold.pad_wave("nonesuch", -1, True, 0.4)


# edge figures

def test_pulse_widths_and_runts_of_a_clean_clock():
    time = numpy.arange(0, 2e-9, STEP)
    widths = clock_hold.pulse_widths(time, square(time, 125e-12, 20e-12), VDD / 2, 0.1e-9, 1.9e-9)
    assert widths == pytest.approx(62.5e-12, abs=1e-12)
    assert clock_hold.count_runts(widths, 125e-12) == 0


def test_a_glitch_in_a_low_phase_splits_it_into_three_runts():
    # the low phase from 957.5 to 1020 ps gets a 20 ps high pulse from 975 ps
    time = numpy.arange(0, 2e-9, STEP)
    wave = square(time, 125e-12, 20e-12)
    wave[(time >= 975e-12) & (time < 995e-12)] = VDD
    widths = clock_hold.pulse_widths(time, wave, VDD / 2, 0.1e-9, 1.9e-9)
    assert clock_hold.count_runts(widths, 125e-12) == 3
    assert widths.min() == pytest.approx(17.5e-12, abs=1.5e-12)


def test_transitions_count_inside_the_window_only():
    time = numpy.arange(0, 1e-9, STEP)
    wave = square(time, 250e-12, 0.0)
    assert clock_hold.transitions(time, wave, VDD / 2, 0.1e-9, 0.6e-9) == 4
    assert clock_hold.transitions(time, numpy.full_like(time, VDD), VDD / 2, 0.0, 1e-9) == 0


@pytest.mark.parametrize("enable_at, expected", [(0.30e-9, 12.5e-12), (0.33e-9, -17.5e-12)])
def test_enable_setup_against_mid_a(enable_at, expected):
    # mid_a rises at 187.5 and 312.5 ps and falls at 250 and 375 ps
    time = numpy.arange(0, 1e-9, STEP)
    mid_a = square(time, 125e-12, 62.5e-12)
    enable = numpy.clip((time - enable_at) / 2e-12 + 0.5, 0, 1) * VDD
    setup = clock_hold.enable_setup(time, enable, mid_a, VDD / 2, 0.1e-9)
    assert setup == pytest.approx(expected, abs=1.5e-12)


def test_enable_that_never_rises_cannot_be_measured():
    time = numpy.arange(0, 1e-9, STEP)
    with pytest.raises(clock_hold.measure.MeasurementError):
        clock_hold.enable_setup(time, numpy.zeros_like(time), square(time, 125e-12, 0.0), VDD / 2, 0.1e-9)


def test_printed_source_keeps_the_toggles_one_ui_apart():
    line = clock_hold.pad_source("Vclock_p", "clock_source_p", clock_hold.pad_wave("amber", -1, True, 0.4))
    numbers = [float(value) for value in line[line.index("pwl(") + 4:-1].split()]
    times = numpy.array(numbers[0::2])
    toggles = times[numpy.isin(numpy.round(times, 16), numpy.round(clock_hold.toggles(), 16))]
    assert toggles.size == clock_hold.toggles().size
    assert numpy.diff(toggles) == pytest.approx(clock_hold.UI, abs=1e-16)
