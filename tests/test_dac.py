"""DAC, trip-point and trim-margin figures on synthetic levels and sweeps with known answers."""

import math
from pathlib import Path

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
    assert seed["centre"] == pytest.approx(QUARTER, rel=1e-9)
    # 3.5 coarse steps and 31.5 fine LSB each side of the centre
    assert seed["reach_down"] == pytest.approx(3.5 * 12e-3 + 31.5 * 0.4e-3, rel=1e-9)
    assert seed["reach_up"] == pytest.approx(3.5 * 12e-3 + 31.5 * 0.4e-3, rel=1e-9)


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

def test_centre_off_the_quarter_moves_the_reach():
    figures = {name: value + 1e-3 for name, value in ideal().items()}
    figures["bottom"] += 2e-3
    seed = dac.seed_figures(figures, VDDIO)
    assert seed["middle_error"] == pytest.approx(1e-3, rel=1e-6)
    assert seed["centre"] == pytest.approx(QUARTER + 1e-3, rel=1e-9)
    assert seed["reach_down"] == pytest.approx(54.6e-3, rel=1e-9)
    assert seed["reach_up"] == pytest.approx(56.6e-3, rel=1e-9)


# sweeps

CASES = Path(__file__).parent / "cases"
COLUMNS = ["v(source)", "v(slicep)", "v(slicen)", "v(outp)", "v(outn)"]


def test_sweep_file_known_crossing_and_gain():
    columns = dac.read_sweep(CASES / "dac_sweep_up.dat", COLUMNS)
    levels, difference = dac.one_way(columns["v(source)"], columns["v(slicep)"] - columns["v(slicen)"], rising=True)
    assert dac.crossing(levels, difference) == pytest.approx(0.10003, abs=1e-9)
    assert dac.crossing_slope(levels, difference) == pytest.approx(400, rel=1e-6)
    amplifier = columns["v(outp)"] - columns["v(outn)"]
    assert dac.crossing(levels, amplifier) == pytest.approx(0.1, abs=1e-9)
    assert dac.slope_about(levels, amplifier, 0.1, 0.5e-3) == pytest.approx(2.4, rel=1e-6)


def test_sweep_file_in_the_wrong_direction_fails():
    columns = dac.read_sweep(CASES / "dac_sweep_up.dat", COLUMNS)
    with pytest.raises(dac.DacError):
        dac.one_way(columns["v(source)"], columns["v(slicep)"], rising=False)


def test_garbled_sweep_file_fails():
    with pytest.raises(dac.DacError):
        dac.read_sweep(CASES / "dac_sweep_garbled.dat", COLUMNS)


def test_missing_sweep_file_column_or_rows_fail(tmp_path):
    with pytest.raises(dac.DacError):
        dac.read_sweep(tmp_path / "none.dat", COLUMNS)
    with pytest.raises(dac.DacError):
        dac.read_sweep(CASES / "dac_sweep_up.dat", COLUMNS + ["v(filtp)"])
    lines = (CASES / "dac_sweep_up.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(dac.DacError):
        dac.read_sweep(tmp_path / "short.dat", COLUMNS)
    (tmp_path / "cut.dat").write_text("\n".join(lines[:10] + [lines[10][:40]] + lines[11:]) + "\n")
    with pytest.raises(dac.DacError):
        dac.read_sweep(tmp_path / "cut.dat", COLUMNS)


def step(levels, trip, high=0.7):
    return np.where(levels < trip, -high, high)


def test_crossing_on_a_downward_sweep():
    levels = np.linspace(0.11, 0.09, 401)
    values = 300 * (levels - 0.0987)
    assert dac.crossing(levels, values) == pytest.approx(0.0987, abs=1e-9)
    assert dac.crossing_slope(levels, values) == pytest.approx(300, rel=1e-6)


def test_first_crossing_in_sweep_order_gives_the_hysteresis():
    up = np.linspace(0.09, 0.11, 401)
    down = up[::-1]
    upward = dac.crossing(up, step(up, 0.1012))
    downward = dac.crossing(down, step(down, 0.1000))
    assert upward == pytest.approx(0.1012, abs=0.05e-3)
    assert downward == pytest.approx(0.1000, abs=0.05e-3)
    trip, hysteresis = dac.trip_point(upward, downward)
    assert trip == pytest.approx((upward + downward) / 2, rel=1e-12)
    assert hysteresis == pytest.approx(upward - downward, rel=1e-12)
    assert hysteresis == pytest.approx(1.2e-3, abs=0.06e-3)


def test_sweeps_swapped_fail():
    with pytest.raises(dac.DacError):
        dac.trip_point(0.1000, 0.1012)
    assert dac.trip_point(0.1000, 0.10002)[1] == pytest.approx(-0.02e-3, rel=1e-6)


def test_sweep_without_crossing_fails():
    levels = np.linspace(0.09, 0.11, 41)
    with pytest.raises(dac.DacError):
        dac.crossing(levels, np.full(41, 0.7))
    with pytest.raises(dac.DacError):
        dac.crossing_slope(levels, np.full(41, -0.7))
    with pytest.raises(dac.DacError):
        dac.crossing(levels[:1], np.array([0.0]))


def test_output_falling_with_the_pad_fails():
    levels = np.linspace(0.09, 0.11, 41)
    with pytest.raises(dac.DacError):
        dac.crossing(levels, -300 * (levels - 0.1))
    with pytest.raises(dac.DacError):
        dac.crossing(levels[::-1], 300 * (levels[::-1] - 0.1)[::-1])


def test_slope_outside_the_sweep_fails():
    levels = np.linspace(0.09, 0.11, 41)
    with pytest.raises(dac.DacError):
        dac.slope_about(levels, levels, 0.1095, 1e-3)


# trim margin

def test_margin_known_answer_with_the_hold_below_the_centre():
    margin, down, up = dac.trim_margin(50e-3, 54e-3, 10e-3, 3e-3, -12e-3)
    # down: 40 + 3 + 12 = 55 mV needed, up: 40 + (-12) - 3 = 25 mV
    assert down == pytest.approx(-5e-3, abs=1e-12)
    assert up == pytest.approx(29e-3, abs=1e-12)
    assert margin == pytest.approx(-5e-3, abs=1e-12)


def test_margin_with_the_hold_above_the_centre():
    margin, down, up = dac.trim_margin(50e-3, 54e-3, 10e-3, 3e-3, 12e-3)
    assert down == pytest.approx(19e-3, abs=1e-12)
    assert up == pytest.approx(5e-3, abs=1e-12)
    assert margin == pytest.approx(5e-3, abs=1e-12)


def test_margin_counts_four_sigma():
    assert dac.trim_margin(50e-3, 50e-3, 5e-3, 0, 0)[0] == pytest.approx(30e-3, abs=1e-12)
    assert dac.trim_margin(50e-3, 50e-3, 10e-3, 0, 0)[0] == pytest.approx(10e-3, abs=1e-12)


def test_margin_without_a_reach_or_with_a_gap_fails():
    with pytest.raises(dac.DacError):
        dac.trim_margin(-1e-3, 50e-3, 5e-3, 0, 0)
    with pytest.raises(dac.DacError):
        dac.trim_margin(50e-3, 50e-3, math.nan, 0, 0)
    with pytest.raises(dac.DacError):
        dac.comparator_sigma(0.0)


def test_path_sigma_is_rms_about_the_nominal():
    assert dac.path_sigma([0.103, 0.096], 0.1) == pytest.approx(math.sqrt(12.5) * 1e-3, rel=1e-9)
    assert dac.path_sigma([0.102, 0.102, 0.102], 0.1) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(dac.DacError):
        dac.path_sigma([0.1], 0.1)
    with pytest.raises(dac.DacError):
        dac.path_sigma([0.1, math.nan], 0.1)


def test_amplifier_sigma_is_rms_about_zero():
    assert dac.amplifier_sigma([3e-3, -4e-3]) == pytest.approx(math.sqrt(12.5) * 1e-3, rel=1e-9)
    with pytest.raises(dac.DacError):
        dac.amplifier_sigma([1e-3])


# corner figures

def corner(order, far_hold=QUARTER - 12e-3):
    shifted = {name: value + 2e-3 for name, value in ideal().items()}
    by_seed = {"nominal": dac.seed_figures(ideal(), VDDIO)}
    seeds = {"a": dac.seed_figures(shifted, VDDIO), "b": dac.seed_figures(ideal(lsb=0.42e-3), VDDIO)}
    paths = {"nominal": {"trip": QUARTER + 1e-3, "hysteresis": 0.6e-3, "gain": 100.0}}
    seed_paths = {"a": {"trip": QUARTER + 9e-3, "hysteresis": 2.6e-3},
                  "b": {"trip": QUARTER - 5e-3, "hysteresis": 0.1e-3}}
    amplifier = {"gain": 2.4}
    seed_amplifier = {"a": 3e-3, "b": -4e-3}
    for name in order:
        by_seed[name], paths[name], amplifier[name] = seeds[name], seed_paths[name], seed_amplifier[name]
    return dac.corner_figures(by_seed, "nominal", paths, amplifier, far_hold)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_corner_figures_in_both_orders(order):
    figures, worst = corner(order)
    assert worst == "a"
    # seed a's centre is 2 mV high, so its offset is 9 - 2 mV
    assert figures["path_worst_mv"] == pytest.approx(7, rel=1e-9)
    assert figures["path_nominal_offset_mv"] == pytest.approx(1, rel=1e-9)
    assert figures["path_sigma_mv"] == pytest.approx(math.sqrt((8 ** 2 + 6 ** 2) / 2), rel=1e-9)
    assert figures["path_mean_mv"] == pytest.approx(1, rel=1e-9)
    assert figures["path_hysteresis_max_mv"] == pytest.approx(2.6, rel=1e-9)
    assert figures["far_hold_mv"] == pytest.approx(88, rel=1e-9)
    assert figures["hold_error_mv"] == pytest.approx(-12, rel=1e-9)
    assert figures["amplifier_worst_mv"] == pytest.approx(-4, rel=1e-9)
    assert figures["fine_lsb_error_pct"] == pytest.approx(5, rel=1e-6)

    # shortest reach: seed a's range is 2 mV higher about a centre 2 mV higher, seed b's 5% wider
    assert figures["trim_reach_down_mv"] == pytest.approx(54.6, rel=1e-9)
    assert figures["trim_range_mv"] == pytest.approx(54.6, rel=1e-9)
    comparator = 9.1 / 3 / 100
    assert figures["comparator_sigma_mv"] == pytest.approx(comparator, rel=1e-9)
    total = math.hypot(figures["path_sigma_mv"], comparator)
    assert figures["trim_margin_down_mv"] == pytest.approx(54.6 - (4 * total + 1 + 12), rel=1e-9)
    assert figures["trim_margin_up_mv"] == pytest.approx(54.6 - (4 * total - 12 - 1), rel=1e-9)
    assert figures["trim_margin_mv"] == pytest.approx(figures["trim_margin_down_mv"], rel=1e-12)


def test_hold_above_the_centre_moves_the_margin_to_the_other_side():
    figures, _ = corner(("a", "b"), far_hold=QUARTER + 12e-3)
    total = math.hypot(figures["path_sigma_mv"], 9.1 / 3 / 100)
    assert figures["trim_margin_mv"] == pytest.approx(54.6 - (4 * total + 12 - 1), rel=1e-9)


def test_corner_figures_without_a_seed_path_or_nominal_fail():
    by_seed = {"nominal": dac.seed_figures(ideal(), VDDIO), "a": dac.seed_figures(ideal(), VDDIO)}
    paths = {"nominal": {"trip": QUARTER, "hysteresis": 0.0, "gain": 100.0}}
    with pytest.raises(dac.DacError):
        dac.corner_figures(by_seed, "nominal", paths, {"gain": 2.0, "a": 1e-3}, QUARTER)
    with pytest.raises(dac.DacError):
        dac.corner_figures({"a": by_seed["a"]}, "nominal", paths, {"gain": 2.0, "a": 1e-3}, QUARTER)


def test_worst_in_both_orders():
    assert dac.worst({"a": 3e-3, "b": -4e-3}) == ("b", -4e-3)
    assert dac.worst({"b": -4e-3, "a": 3e-3}) == ("b", -4e-3)
    assert dac.worst({"a": 5e-3, "b": -4e-3}) == ("a", 5e-3)
    with pytest.raises(dac.DacError):
        dac.worst({})


def test_triangle_splits_at_its_apex():
    levels = np.concatenate([np.linspace(0.096, 0.103, 141), np.linspace(0.103, 0.096, 141)[1:]])
    values = np.where(np.arange(len(levels)) < 141, 400 * (levels - 0.1008), 400 * (levels - 0.0995))
    up_levels, up_values, down_levels, down_values = dac.split_triangle(levels, values)
    assert up_levels[-1] == down_levels[0] == pytest.approx(0.103)
    upward, downward = dac.crossing(up_levels, up_values), dac.crossing(down_levels, down_values)
    assert upward == pytest.approx(0.1008, abs=1e-9)
    assert downward == pytest.approx(0.0995, abs=1e-9)
    assert dac.trip_point(upward, downward)[1] == pytest.approx(1.3e-3, abs=1e-9)


def test_ramp_that_does_not_turn_back_or_stalls_fails():
    levels = np.linspace(0.096, 0.103, 141)
    with pytest.raises(dac.DacError):
        dac.split_triangle(levels, levels)
    stalled = np.concatenate([levels, [0.103], levels[::-1]])
    with pytest.raises(dac.DacError):
        dac.split_triangle(stalled, stalled)
