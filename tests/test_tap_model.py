"""The data delay's transfer to its tap and the timing margin about each slicer's instant."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from bowtrim import characterise, dac, measure, model

CASES = Path(__file__).resolve().parent / "cases"
BENCH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"
spec = importlib.util.spec_from_file_location("lane_bench", BENCH)
lane_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_bench)

STEP = 0.5e-12
LIMIT = 0.3
GAIN = 3.0


def compression(gain=GAIN, limit=LIMIT):
    """g(v) = L tanh(G v / L) on +-0.4 V."""
    levels = np.linspace(-0.4, 0.4, 801)
    return levels, limit * np.tanh(gain * levels / limit)


def step_wave(level, count=400, at=20):
    wave = np.zeros(count)
    wave[at:] = level
    return wave


# tap transfer

@pytest.mark.parametrize("order", model.TAP_ORDERS)
def test_step_through_one_pole_and_curve(order):
    tau, level, at = 10e-12, 0.05, 20
    curve_in, curve_out = compression()
    path = model.TapPath(curve_in, curve_out, (tau,), order)
    output = model.tap_wave(path, step_wave(level, at=at), STEP)
    settle = 1 - np.exp(-STEP * np.arange(1, 400 - at + 1) / tau)
    if order == "curve_first":
        expected = LIMIT * np.tanh(GAIN * level / LIMIT) * settle
    else:
        expected = LIMIT * np.tanh(GAIN * level * settle / LIMIT)
    assert np.all(output[:at] == 0)
    # the discrete pole lags the continuous one by under one step
    assert output[at:] == pytest.approx(expected, abs=0.02 * expected[-1])

    # a factor of 2 in tau or in gain is caught
    for wrong in (model.TapPath(curve_in, curve_out, (2 * tau,), order),
                  model.TapPath(*compression(gain=2 * GAIN), (tau,), order),
                  model.TapPath(*compression(gain=GAIN / 2), (tau,), order)):
        assert model.tap_wave(wrong, step_wave(level, at=at), STEP)[at:] != pytest.approx(expected,
                                                                                         abs=0.02 * expected[-1])


def test_compression_differs_by_order():
    # a large step compresses at once when the curve comes first, and only as the pole settles after it
    curve_in, curve_out = compression()
    wave = step_wave(0.3)
    first = model.tap_wave(model.TapPath(curve_in, curve_out, (10e-12,), "curve_first"), wave, STEP)
    last = model.tap_wave(model.TapPath(curve_in, curve_out, (10e-12,), "poles_first"), wave, STEP)
    at_tau = 20 + 20
    assert first[at_tau] == pytest.approx(LIMIT * math.tanh(GAIN) * (1 - math.exp(-1)), rel=0.05)
    assert last[at_tau] == pytest.approx(LIMIT * math.tanh(GAIN * 0.3 * (1 - math.exp(-1)) / LIMIT), rel=0.05)
    assert last[at_tau] > 1.2 * first[at_tau]


def test_tap_gain_is_the_curve_slope():
    curve_in, curve_out = compression()
    path = model.TapPath(curve_in, curve_out, (5e-12,), "curve_first")
    assert path.gain(0.0) == pytest.approx(GAIN, rel=0.01)
    assert path.gain(0.1) == pytest.approx(GAIN / math.cosh(GAIN * 0.1 / LIMIT) ** 2, rel=0.02)


def test_fit_finds_known_poles_and_order():
    curve_in, curve_out = compression()
    bits = [0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0]
    samples = characterise.EYE_SAMPLES_PER_UI
    source = np.repeat(np.where(np.array(bits) == 1, 0.15, -0.15), samples)
    source = model.one_pole(source, STEP, 30e9)
    time = STEP * np.arange(len(source))
    for order in model.TAP_ORDERS:
        tap = model.tap_wave(model.TapPath(curve_in, curve_out, (4e-12, 12e-12), order), source, STEP)
        path, errors = characterise.fit_tap(time, source, tap, curve_in, curve_out, model.UI)
        assert path.order == order
        assert path.taus == pytest.approx((4e-12, 12e-12), rel=0.02, abs=0)
        assert path.fit_error < 0.005 < max(errors.values())


def test_tap_refuses_bad_inputs():
    curve_in, curve_out = compression()
    with pytest.raises(model.ModelError):
        model.TapPath(curve_in[::-1], curve_out, (5e-12,), "curve_first")
    with pytest.raises(model.ModelError):
        model.TapPath(curve_in, curve_out[:-1], (5e-12,), "curve_first")
    with pytest.raises(model.ModelError):
        model.TapPath(curve_in, curve_out, (-5e-12,), "curve_first")
    with pytest.raises(model.ModelError):
        model.TapPath(curve_in, curve_out, (), "curve_first")
    with pytest.raises(model.ModelError):
        model.TapPath(curve_in, curve_out, (5e-12,), "curve first")
    with pytest.raises(model.ModelError):
        model.tap_wave(model.TapPath(curve_in, curve_out, (5e-12,), "curve_first"), step_wave(0.5), STEP)


def test_tap_curve_from_sweep_files():
    columns = ["v(source)", "v(outp)", "v(outn)", "v(xdelay.tap_p)", "v(xdelay.tap_n)"]
    for name in ("tap_dc_garbled.dat", "tap_dc_missing.dat"):
        with pytest.raises(dac.DacError):
            dac.read_sweep(CASES / name, columns)
    source = np.linspace(0.0, 0.2, 21)
    sweep = {"v(source)": source, "v(outp)": source, "v(outn)": -source,
             "v(xdelay.tap_p)": 3 * source, "v(xdelay.tap_n)": -3 * source}
    amplifier, tap = characterise.tap_curve(sweep)
    assert np.allclose(tap, 3 * amplifier)
    with pytest.raises(characterise.CharacterisationError):
        characterise.tap_curve({**sweep, "v(outp)": -source, "v(outn)": source})
    with pytest.raises(KeyError):
        characterise.tap_curve({name: value for name, value in sweep.items() if name != "v(xdelay.tap_n)"})


# threshold and margin about an instant

def square_wave(bits, samples, amplitude):
    return np.repeat(np.where(np.asarray(bits) == 1, amplitude, -amplitude), samples)


def test_bathtub_threshold_sign():
    # 7.2 mV of swing and 1 mV noise is open at 1e-12 about zero, closed about +-0.3 mV either way
    bits = [0, 1] * 20
    samples = 125
    wave = square_wave(bits, samples, 7.2e-3)
    for threshold, margin in ((0.0, 1.0), (0.3e-3, 0.0), (-0.3e-3, 0.0)):
        rates = model.bathtub(wave, samples, 4 * samples, bits[4:-4], 0.0, 1e-3, model.UI / samples, threshold)
        assert model.timing_margin(rates) == margin
    with pytest.raises(model.ModelError):
        model.bathtub(wave, samples, 4 * samples, bits[4:-4], 0.0, 1e-3, model.UI / samples, math.nan)


def opening(low, high, count=100):
    """A bathtub open from low to high (UI), closed elsewhere."""
    phases = (np.arange(count) + 0.5) / count
    return np.where((phases > low) & (phases < high), 1e-20, 1e-3)


def test_margin_sides_about_an_instant():
    rates = opening(0.2, 0.8)
    assert model.margin_sides(rates, 0.45) == pytest.approx((0.25, 0.35), abs=0.011)
    assert model.margin_sides(rates, 1.45) == pytest.approx((0.25, 0.35), abs=0.011)
    assert model.margin_sides(rates, 0.9) == (0.0, 0.0)
    # an opening across the UI boundary
    wrapped = np.roll(rates, 50)
    assert model.margin_sides(wrapped, 0.95) == pytest.approx((0.25, 0.35), abs=0.011)


@pytest.mark.parametrize("names", [("fall", "rise"), ("rise", "fall")])
def test_worst_slicer_in_both_orders(names):
    rates = opening(0.2, 0.8)
    early, late = names
    margin, worst, sides = model.instant_margin(rates, {early: 0.45, late: 0.6})
    # 0.6 keeps 0.2 UI after it, 0.45 keeps 0.25 before it
    assert worst == late
    assert margin == pytest.approx(0.4, abs=0.021)
    assert sides[early] == pytest.approx((0.25, 0.35), abs=0.011)
    margin, worst, _ = model.instant_margin(rates, {late: 0.6, early: 0.45})
    assert worst == late and margin == pytest.approx(0.4, abs=0.021)
    # an instant at the centre keeps the whole opening
    assert model.instant_margin(rates, {early: 0.5})[0] == pytest.approx(0.6, abs=0.011)


def test_margin_refuses_bad_inputs():
    rates = opening(0.2, 0.8)
    with pytest.raises(model.ModelError):
        model.instant_margin(rates, {})
    with pytest.raises(model.ModelError):
        model.margin_sides(rates, math.nan)
    with pytest.raises(model.ModelError):
        model.margin_sides(np.array([1e-20, math.nan, 1e-20]), 0.0)


def test_measured_offsets_source():
    offsets, source = lane_bench.measured_offsets({"sampling_offset_fall_ui": -0.09, "sampling_offset_rise_ui": -0.03,
                                                   "sampling_offset_ui": -0.06})
    assert offsets == {"fall": -0.09, "rise": -0.03} and source == "each slicer's own"
    offsets, source = lane_bench.measured_offsets({"sampling_offset_ui": -0.06})
    assert offsets == {"fall": -0.06, "rise": -0.06} and "mean" in source
    with pytest.raises(measure.MeasurementError):
        lane_bench.measured_offsets({"sampling_offset_ui": None})
    with pytest.raises(measure.MeasurementError):
        lane_bench.measured_offsets({})


def lane_case(transistor_scale, delay=0.3e-9):
    """A model corner whose tap is its amplifier wave, and lane waveforms holding the same tap later."""
    from types import SimpleNamespace
    samples = 125
    step = model.UI / samples
    bits = measure.prbs(7, 140, 0b1111111)
    compared = bits[4:4 + 128]
    amplifier = model.one_pole(square_wave(bits, samples, 0.1), step, 5e9)
    corner = SimpleNamespace(tap=model.TapPath([-1.0, 1.0], [-1.0, 1.0], (0.1e-12,), "curve_first"))
    time = delay + step * np.arange(len(amplifier))
    data = {"time": time, "v(xlane.xrx.xdelay.tap_p)": transistor_scale * amplifier / 2,
            "v(xlane.xrx.xdelay.tap_n)": -transistor_scale * amplifier / 2}
    figures = {"t_first_tap": delay + 4 * model.UI, "sampling_offset_fall_ui": -0.09, "sampling_offset_rise_ui": 0.03}
    return corner, data, figures, (amplifier, step, 3.5 * model.UI), compared


def test_lane_tap_comparison(tmp_path):
    corner, data, figures, wave, compared = lane_case(1.0)
    same, lines = lane_bench.tap_comparison(corner, data, figures, wave, compared, 0.0, 4e-3, tmp_path, "test")
    assert same["tap_timing_margin_ui"] == pytest.approx(same["model_tap_timing_margin_ui"], abs=0.009)
    assert 0.1 < same["tap_timing_margin_ui"] < same["tap_opening_ui"]
    assert "worst slicer fall on the model and fall on the transistors" in lines[0]
    assert (tmp_path / "bathtub.png").is_file()
    assert np.loadtxt(tmp_path / "bathtub.dat").shape == (125, 3)

    # a transistor tap of half the swing closes its bathtub further
    corner, data, figures, wave, compared = lane_case(0.5)
    half, _ = lane_bench.tap_comparison(corner, data, figures, wave, compared, 0.0, 4e-3, tmp_path, "test")
    assert half["tap_margin_difference_ui"] > 0.02
    assert half["tap_timing_margin_ui"] < same["tap_timing_margin_ui"] - 0.02

    # lane waveforms that end before the compared bits do
    corner, data, figures, wave, compared = lane_case(1.0)
    data = {name: values[:len(values) // 2] for name, values in data.items()}
    with pytest.raises(measure.MeasurementError):
        lane_bench.tap_comparison(corner, data, figures, wave, compared, 0.0, 4e-3, tmp_path, "test")
    corner, data, figures, wave, compared = lane_case(1.0)
    del data["v(xlane.xrx.xdelay.tap_n)"]
    with pytest.raises(measure.MeasurementError):
        lane_bench.tap_comparison(corner, data, figures, wave, compared, 0.0, 4e-3, tmp_path, "test")
