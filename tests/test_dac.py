"""DAC and trim-range figures on synthetic reference levels with known answers."""

import math

import numpy as np
import pytest

from bowtrim import dac

VDDIO = 0.4
QUARTER = VDDIO / 4


def ideal(lsb=0.4e-3, coarse_step=12e-3, fine_steps=None, coarse_steps=None):
    """Reference levels of an ideal offset-binary pair of DACs; a higher code lowers the level."""
    fine_steps = np.full(63, lsb) if fine_steps is None else np.asarray(fine_steps)
    coarse_steps = np.full(7, coarse_step) if coarse_steps is None else np.asarray(coarse_steps)
    fine_offset = np.concatenate([[0], np.cumsum(fine_steps)])
    coarse_offset = np.concatenate([[0], np.cumsum(coarse_steps)])
    centre_fine = (fine_offset[31] + fine_offset[32]) / 2
    centre_coarse = (coarse_offset[3] + coarse_offset[4]) / 2

    def level(coarse, fine):
        return QUARTER - (coarse_offset[coarse] - centre_coarse) - (fine_offset[fine] - centre_fine)

    figures = {f"fine_{code}": level(4, code) for code in range(64)}
    figures |= {f"coarse_{code}": level(code, 31) for code in range(8)}
    figures |= {f"middle_{coarse}_{fine}": level(coarse, fine) for coarse, fine in dac.MIDDLE}
    figures |= {"bottom": level(0, 0), "top": level(7, 63)}
    return figures


def test_ideal_dacs():
    seed = dac.seed_figures(ideal(), VDDIO)
    assert seed["fine_lsb"] == pytest.approx(0.4e-3, rel=1e-9)
    assert seed["coarse_step_min_lsb"] == pytest.approx(30, rel=1e-9)
    assert seed["coarse_step_max_lsb"] == pytest.approx(30, rel=1e-9)
    assert seed["fine_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert seed["coarse_dnl_step"] == pytest.approx(0, abs=1e-9)
    assert seed["fine_inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert seed["middle_error"] == pytest.approx(0, abs=1e-12)
    # 3.5 coarse steps and 31.5 fine LSB each side of the quarter
    assert seed["reach"] == pytest.approx(3.5 * 12e-3 + 31.5 * 0.4e-3, rel=1e-9)


def test_factor_of_two_in_the_lsb():
    seed = dac.seed_figures(ideal(lsb=0.8e-3), VDDIO)
    assert seed["fine_lsb"] == pytest.approx(0.8e-3, rel=1e-9)
    assert seed["coarse_step_min_lsb"] == pytest.approx(15, rel=1e-9)
    figures = dac.corner_figures({"nominal": seed}, "nominal", {"a": 1e-3, "b": -1e-3}, 2.0, VDDIO)
    assert figures["fine_lsb_error_pct"] == pytest.approx(100, rel=1e-6)


def test_swapped_sign_fails():
    figures = ideal()
    rising = {name: 2 * QUARTER - value for name, value in figures.items()}
    with pytest.raises(dac.DacError):
        dac.seed_figures(rising, VDDIO)


def test_one_step_backwards_is_a_dnl_of_two():
    steps = np.full(63, 0.4e-3)
    steps[40] = -0.4e-3
    seed = dac.seed_figures(ideal(fine_steps=steps), VDDIO)
    mean = (62 * 0.4e-3 - 0.4e-3) / 63
    assert seed["fine_dnl_lsb"] == pytest.approx(1 + 0.4e-3 / mean, rel=1e-9)


def test_mid_scale_step_known_dnl_and_inl():
    steps = np.full(63, 0.4e-3)
    steps[31] = 0.6e-3
    seed = dac.seed_figures(ideal(fine_steps=steps), VDDIO)
    mean = (62 * 0.4e-3 + 0.6e-3) / 63
    assert seed["fine_lsb"] == pytest.approx(mean, rel=1e-9)
    assert seed["fine_dnl_lsb"] == pytest.approx(0.6e-3 / mean - 1, rel=1e-9)
    # the end-point line misses code 31 by 31 * (mean - 0.4 mV)
    assert seed["fine_inl_lsb"] == pytest.approx(31 * (mean - 0.4e-3) / mean, rel=1e-6)


def test_coarse_step_range_in_fine_lsb():
    steps = np.full(7, 12e-3)
    steps[2] = 13.2e-3
    steps[5] = 11.0e-3
    seed = dac.seed_figures(ideal(coarse_steps=steps), VDDIO)
    assert seed["coarse_step_max_lsb"] == pytest.approx(33, rel=1e-9)
    assert seed["coarse_step_min_lsb"] == pytest.approx(27.5, rel=1e-9)


def test_middle_off_the_quarter_shortens_the_reach():
    figures = {name: value + 1e-3 for name, value in ideal().items()}
    seed = dac.seed_figures(figures, VDDIO)
    assert seed["middle_error"] == pytest.approx(1e-3, rel=1e-6)
    assert seed["reach"] == pytest.approx(54.6e-3 - 1e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["fine_17", "coarse_7", "middle_3_32", "bottom", "top"])
def test_missing_code_fails(name):
    figures = ideal()
    del figures[name]
    with pytest.raises(dac.DacError):
        dac.seed_figures(figures, VDDIO)


@pytest.mark.parametrize("name", ["fine_0", "coarse_3", "top"])
def test_level_that_is_not_a_number_fails(name):
    figures = ideal()
    figures[name] = math.nan
    with pytest.raises(dac.DacError):
        dac.seed_figures(figures, VDDIO)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_over_seeds_in_both_orders(order):
    steps = np.full(63, 0.4e-3)
    steps[15] = 0.5e-3
    coarse = np.full(7, 12e-3)
    coarse[0] = 12.9e-3
    seeds = {"a": dac.seed_figures(ideal(lsb=0.42e-3, coarse_steps=coarse), VDDIO),
             "b": dac.seed_figures(ideal(lsb=0.39e-3, fine_steps=steps), VDDIO)}
    by_seed = {"nominal": dac.seed_figures(ideal(), VDDIO)} | {name: seeds[name] for name in order}
    figures = dac.corner_figures(by_seed, "nominal", {"a": 2e-3, "b": -3e-3}, 2.0, VDDIO)
    assert figures["fine_lsb_mv"] == pytest.approx(0.4, rel=1e-9)
    assert figures["fine_lsb_error_pct"] == pytest.approx(5, rel=1e-6)
    assert figures["coarse_step_max_lsb"] == pytest.approx(12.9 / 0.42, rel=1e-6)
    assert figures["coarse_step_min_lsb"] == pytest.approx(12 / 0.42, rel=1e-6)
    mean_b = (62 * 0.4e-3 + 0.5e-3) / 63
    assert figures["fine_dnl_max_lsb"] == pytest.approx(0.5e-3 / mean_b - 1, rel=1e-6)
    assert figures["untrimmed_worst_mv"] == pytest.approx(3, rel=1e-9)


def test_sigma_is_rms_about_zero():
    assert dac.amplifier_sigma([3e-3, -4e-3]) == pytest.approx(math.sqrt(12.5) * 1e-3, rel=1e-9)
    assert dac.amplifier_sigma([2e-3, 2e-3, 2e-3]) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(dac.DacError):
        dac.amplifier_sigma([1e-3])
    with pytest.raises(dac.DacError):
        dac.amplifier_sigma([1e-3, math.nan])


def test_trim_margin_known_answer():
    margin, comparator = dac.trim_margin(54e-3, 7e-3, 2.0)
    assert comparator == pytest.approx(9.1e-3 / 3 / 2, rel=1e-9)
    total = math.hypot(7e-3, 9.1e-3 / 6)
    assert margin == pytest.approx(54e-3 - 4 * total - 10.6e-3, rel=1e-9)
    assert margin == pytest.approx(14.75e-3, abs=0.01e-3)
    with pytest.raises(dac.DacError):
        dac.trim_margin(54e-3, 7e-3, 0.0)


def test_settle_time_of_an_exponential():
    tau = 2e-9
    time = np.linspace(0, 100e-9, 20001)
    values = np.where(time < 5e-9, 0.0, 1 - np.exp(-(time - 5e-9) / tau))
    assert dac.settle_time(time, values, 5e-9, 1e-3) == pytest.approx(tau * math.log(1000), rel=1e-3)
    assert dac.settle_time(time, -values, 5e-9, 1e-3) == pytest.approx(tau * math.log(1000), rel=1e-3)
    assert dac.settle_time(time, np.ones_like(time), 5e-9, 1e-3) == 0.0


def test_unsettled_or_short_waveform_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(dac.DacError):
        dac.settle_time(time, np.sin(time * 1e10), 1e-9, 1e-6)
    with pytest.raises(dac.DacError):
        dac.settle_time(time, np.zeros_like(time), 20e-9, 1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_range_is_the_shortest_reach_over_seeds(order):
    seeds = {"a": dac.seed_figures({name: value + 2e-3 for name, value in ideal().items()}, VDDIO),
             "b": dac.seed_figures(ideal(lsb=0.41e-3), VDDIO)}
    by_seed = {"nominal": dac.seed_figures(ideal(), VDDIO)} | {name: seeds[name] for name in order}
    figures = dac.corner_figures(by_seed, "nominal", {"a": 2e-3, "b": -2e-3}, 2.0, VDDIO)
    assert figures["trim_range_mv"] == pytest.approx(54.6 - 2, rel=1e-9)
    assert figures["middle_error_mv"] == pytest.approx(0, abs=1e-9)
    total = math.hypot(2, 9.1 / 6)
    assert figures["trim_margin_mv"] == pytest.approx(52.6 - 4 * total - 10.6, rel=1e-9)
