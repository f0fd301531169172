"""Measurements and bookkeeping of the logic bench, on inputs with known answers."""

import math
import sys
from pathlib import Path

import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests" / "logic"), str(ROOT)]

import harness  # noqa: E402
import logic  # noqa: E402

DEFAULTS = logic.read_cases()[0]


def nominal(**fields):
    return logic.channel(DEFAULTS, {"name": "test", **fields})


# residual and judgement

def test_residual_has_the_sign_and_size_of_the_code_error():
    # 5 mV needs 12.5 LSB above the reference codes (4, 16): code (4, 28) is half an LSB short
    channel = nominal(offset_mv=5.0)
    assert logic.residual_lsb(channel, 4, 28) == pytest.approx(-0.5)
    assert logic.residual_lsb(channel, 4, 29) == pytest.approx(0.5)
    assert logic.residual_lsb(channel, 5, 0) == pytest.approx(0.5 + 30 - 29)


def test_residual_counts_in_the_channels_own_lsb():
    channel = nominal(offset_mv=5.0, lsb_mv=0.2)
    assert logic.residual_lsb(channel, 4, 40) == pytest.approx(-1.0)


def test_flag_expected_and_trim_tolerance():
    channel = nominal(offset_mv=5.0)
    assert logic.judge_channel(channel, "flag", 7, 63, True, False)[0]
    assert not logic.judge_channel(channel, "flag", 7, 63, False, False)[0]
    assert logic.judge_channel(channel, "trim", 4, 29, False, False)[0]
    assert not logic.judge_channel(channel, "trim", 4, 29, True, False)[0]
    assert not logic.judge_channel(channel, "trim", 4, 31, False, False)[0]


def test_phases_apart_tolerance_follows_the_coarse_step():
    # a step of 33 LSB allows 1.5 LSB where the chopper phases ended on different coarse codes
    wide = nominal(offset_mv=-0.1, coarse_step_lsb=33.0)
    assert logic.residual_lsb(wide, 4, 17) == pytest.approx(1.25)
    assert logic.judge_channel(wide, "trim", 4, 17, False, True)[0]
    assert not logic.judge_channel(wide, "trim", 4, 17, False, False)[0]
    assert not logic.judge_channel(wide, "trim", 4, 18, False, True)[0]
    narrow = nominal(offset_mv=-0.1, coarse_step_lsb=30.0)
    assert not logic.judge_channel(narrow, "trim", 4, 17, False, True)[0]


def test_phases_apart_reads_the_last_window():
    done = 30.0
    one = [(1.0, [0], [47]), (25.0, [3], [32]), (29.0, [3], [40])]
    two = [(1.0, [0], [47]), (28.5, [3], [32]), (29.5, [4], [10]), (29.6, [3], [33])]
    carried = [(20.0, [2], [47]), (29.5, [3], [32])]
    assert not logic.phases_apart(one, done, 0)
    assert logic.phases_apart(two, done, 0)
    assert logic.phases_apart(carried, done, 0)


def test_sweep_spans_two_coarse_steps():
    case = {"name": "sweep", "sweep": {"coarse_step_lsb": [27.0], "lsb_mv": [0.4], "points": 5, "span_steps": 2.0}}
    offsets = [row["offset_mv"] for row in logic.calibration_rows(case)]
    assert offsets[0] == pytest.approx(-10.8) and offsets[-1] == pytest.approx(10.8)
    assert len(offsets) == 5


# loop gain and tracking figures

def expected_decision(step_mv, sigma_mv, samples=1024):
    share = stats.norm.cdf(step_mv / sigma_mv)
    above = stats.binom.sf(samples // 2, samples, share)
    below = stats.binom.cdf(samples // 2 - 1, samples, share)
    return above, below


@pytest.mark.parametrize("sigma_mv", [5.0, 10.0])
def test_gain_from_moves_matches_the_white_noise_formula(sigma_mv):
    decisions = 200000
    above, below = expected_decision(0.3 * sigma_mv / 5.0, sigma_mv)
    gain = harness.gain_from_moves(round(above * decisions), round(below * decisions), decisions, 0.3 * sigma_mv / 5.0)
    assert gain == pytest.approx(2 / math.pi * math.sqrt(1024) / sigma_mv, rel=0.01)


def test_gain_from_moves_sign_and_garble():
    assert harness.gain_from_moves(100, 900, 1000, 0.3) < 0
    with pytest.raises(ValueError):
        harness.gain_from_moves(900, 200, 1000, 0.3)
    with pytest.raises(ValueError):
        harness.gain_from_moves(10, 5, 0, 0.3)


def test_pair_gain_of_the_white_noise_case():
    # p^2 - q^2 at +-0.3 mV on 5 mV of noise, against p - q of a single window
    assert harness.pair_gain(0.3, 5.0) == pytest.approx(4.002, abs=0.002)
    case = {case["name"]: case for case in logic.read_cases()[1]}["white_noise_gain"]
    assert case["expected_per_mv"] == pytest.approx(harness.pair_gain(case["step_uv"] / 1e3, case["noise_uv"] / 1e3),
                                                    abs=0.001)
    # a small residual leaves the window's tie chance, C(1024, 512) / 2^1024 = 0.0249, as the only loss
    assert harness.pair_gain(0.005, 5.0) == pytest.approx((1 - 0.02493) * 2 / math.pi * 32 / 5.0, rel=2e-3)
    assert harness.pair_gain(0.3, 10.0) == pytest.approx(harness.pair_gain(0.15, 5.0) / 2, rel=1e-9)
    for bad in ((0.0, 5.0), (0.3, 0.0), (-0.3, 5.0)):
        with pytest.raises(ValueError):
            harness.pair_gain(*bad)


def test_gain_from_moves_of_pairs_matches_the_pair_gain():
    pairs = 200000
    above, below = expected_decision(0.3, 5.0)
    gain = harness.gain_from_moves(round(above ** 2 * pairs), round(below ** 2 * pairs), pairs, 0.3)
    assert gain == pytest.approx(harness.pair_gain(0.3, 5.0), rel=0.01)
    # single windows counted as pairs hold more moves than pairs
    with pytest.raises(ValueError):
        harness.gain_from_moves(round(above * 2 * pairs), round(below * 2 * pairs), pairs, 0.3)


def window_count(vote):
    """offset_cal's tracking count over one window driven for the vote."""
    first = sum(harness.vote_comparator(vote, False) for _ in range(harness.HALF))
    second = sum(1 - harness.vote_comparator(vote, True) for _ in range(harness.HALF))
    return first + second


def test_vote_comparator_makes_the_vote():
    assert window_count("u") == 0 and window_count("d") == 1024 and window_count("t") == 512
    assert window_count("x") == window_count("u")
    with pytest.raises(ValueError):
        harness.vote_comparator("q", False)


def test_vote_moves_of_the_three_rules():
    assert harness.vote_moves(["uuduu"], "single") == (3, 5)
    assert harness.vote_moves(["uuduu"], "sliding") == (2, 2)
    assert harness.vote_moves(["uuduu"], "pairs") == (1, 1)
    assert harness.vote_moves(["ddudd"], "pairs") == (-1, 1)
    assert harness.vote_moves(["tuutu"], "pairs") == (0, 0)
    assert harness.vote_moves(["tuutu"], "sliding") == (1, 1)
    # the third vote of a burst never pairs with the next burst, nor a vote across a thrown window
    assert harness.vote_moves(["uuu", "uuu"], "pairs") == (2, 2)
    assert harness.vote_moves(["uuu", "uuu"], "pairs", False, False) == (3, 3)
    assert harness.vote_moves(["uxu"], "pairs") == (0, 0)
    assert harness.vote_moves(["uxu"], "pairs", True, False) == (1, 1)
    for garbled in ([], [""], ["uqu"], "uu"):
        with pytest.raises(ValueError):
            harness.vote_moves(garbled, "pairs")
    with pytest.raises(ValueError):
        harness.vote_moves(["uu"], "majority")


def test_vote_cases_tell_the_rules_apart():
    cases = [case for case in logic.read_cases()[1] if case["kind"] == "tracking_votes"]
    assert {case["name"] for case in cases} == {"tracking_pairs", "tracking_pair_restart"}
    for case in cases:
        for row in case["channels"]:
            answer = (row["move"], row["steps"])
            assert answer == harness.vote_moves(row["votes"], "pairs")
            assert answer != harness.vote_moves(row["votes"], "single")
            assert answer != harness.vote_moves(row["votes"], "sliding")
            if len(row["votes"]) > 1:
                assert answer != harness.vote_moves(row["votes"], "pairs", False, False)


def test_decision_period_finds_the_window():
    period, whole = harness.decision_period([[1088, 2176, 5440], [3264, 4352]])
    assert (period, whole) == (1088, True)
    period, whole = harness.decision_period([[2176, 4352, 8704], [6528, 8704]])
    assert (period, whole) == (harness.STEP_CYCLES, True)
    period, whole = harness.decision_period([[1088, 2176, 2700]])
    assert not whole
    with pytest.raises(ValueError):
        harness.decision_period([[10], []])


def test_worst_corner_in_either_order():
    assert harness.worst_corner({"0.36": 14.0, "0.44": 17.1}) == ("0.44", 17.1)
    assert harness.worst_corner({"0.44": 17.1, "0.36": 14.0}) == ("0.44", 17.1)
    with pytest.raises(ValueError):
        harness.worst_corner({})


# case lists and summary

def test_case_list_reads_and_refuses_garble(tmp_path):
    defaults, cases = logic.read_cases()
    assert len(cases) >= 8 and "lsb_mv" in defaults
    with pytest.raises(logic.BenchError):
        logic.read_cases(CASES / "logic_cases_garbled.toml")
    with pytest.raises(logic.BenchError):
        logic.read_cases(tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[[case]\nname = ")
    with pytest.raises(logic.BenchError):
        logic.read_cases(broken)


def test_misses_need_a_reason_and_a_case():
    names = {case["name"] for case in logic.read_cases()[1]}
    assert isinstance(logic.read_misses(names=names), dict)
    with pytest.raises(logic.BenchError):
        logic.read_misses(CASES / "logic_misses_short.toml", names=names)


def test_summary_counts_listed_misses_apart():
    verdicts = {"a": (True, "ok"), "b": (False, "off"), "c": (False, "off"), "d": (True, "ok")}
    count, failures, lines = logic.summarise(verdicts, {"c": "known to miss here", "d": "known to miss here"})
    assert (count, failures) == (4, 1)
    assert "FAIL" in lines[1] and "listed miss" in lines[2] and "row can go" in lines[3]


def test_output_ports_of_the_top():
    ports = logic.output_ports(ROOT / "rtl" / "d2d_logic.sv")
    assert {"tx_data", "coarse", "fine", "fault", "rx_payload"} <= set(ports)
    assert "clk" not in ports and "rx_data" not in ports
    with pytest.raises(logic.BenchError):
        logic.output_ports(CASES / "logic_cases_garbled.toml")


# strict runs and kept codes

def test_strict_run_fails_on_a_failure_or_an_unknown_output():
    assert logic.exit_status(1, 0, strict=True) == 1
    assert logic.exit_status(0, 3, strict=True) == 1
    assert logic.exit_status(0, 0, strict=True) == 0
    assert logic.exit_status(2, 3, strict=False) == 0


def keeps_codes(case):
    control = logic.registers(case.get("registers", {})).get("0", 0)
    return bool(control & harness.CONTROL_KEEP_CODES)


def test_only_the_link_sweeps_skip_the_search():
    cases = {case["name"]: case for case in logic.read_cases()[1]}
    skipping = {name for name, case in cases.items() if keeps_codes(case)}
    assert skipping == {"divider_phase_latency", "word_clock_phase"}
    for name in ("staggered_resets", "codes_outside_bursts", "kept_codes"):
        assert not keeps_codes(cases[name])
    assert all(case["kind"] == "mission_words" for case in map(cases.get, skipping))


def test_keep_codes_bit_is_the_registers_own():
    bit = harness.CONTROL_KEEP_CODES.bit_length() - 1
    assert harness.CONTROL_KEEP_CODES == 1 << bit
    assert f"keep_codes <= pwdata[{bit}];" in (ROOT / "rtl" / "registers.sv").read_text()
    assert "keep_codes" in (ROOT / "doc" / "registers.rst").read_text()


def test_mission_summary_takes_the_fewest_words_and_every_failure():
    low = {"passed": True, "reason": "up", "dies": 8, "fewest_words": 671}
    high = {"passed": True, "reason": "up", "dies": 8, "fewest_words": 677}
    for results in ([low, high], [high, low]):
        passed, reason = logic.mission_summary(results)
        assert passed and "16 settings in 2 runs" in reason and "671 words" in reason
    lost = {"passed": False, "reason": "1 of 8 settings lost mission words"}
    for results in ([lost, high], [high, lost]):
        passed, reason = logic.mission_summary(results)
        assert not passed and reason.startswith("1 of 2 runs failed") and "lost mission words" in reason
    with pytest.raises(logic.BenchError):
        logic.mission_summary([])


# chop kick tally

def test_window_slot_follows_the_blanking():
    assert harness.window_slot(0) == (0, False) and harness.window_slot(31) == (0, False)
    assert harness.window_slot(32) == (0, True) and harness.window_slot(543) == (0, True)
    assert harness.window_slot(544) == (1, False) and harness.window_slot(575) == (1, False)
    assert harness.window_slot(576) == (1, True) and harness.window_slot(1087) == (1, True)
    for cycle in (-1, 1088):
        with pytest.raises(ValueError):
            harness.window_slot(cycle)


def feed(tally, phase_cycles, kicked, plain, tracking):
    for cycle, one, other in zip(phase_cycles, kicked, plain):
        tally.add(cycle, [one], [other], tracking)


def test_tally_counts_a_kick_that_only_blanking_hides():
    # phases of 2 blanked and 4 counted cycles: the kick turns both blanked samples of phase 0
    tally = harness.KickTally(1, blank=2, half=4)
    plain = [False, False, True, True, False, False]
    feed(tally, range(6), [True, True] + plain[2:], plain, False)
    assert (tally.turned_blanked, tally.turned_counted) == (2, 0)
    assert (tally.decisions, tally.changed_counted, tally.changed_unblanked) == (1, 0, 1)

    # phase 1 counts the inverted output, so raw ones there are zeros to the vote
    feed(tally, range(6, 12), [False] * 6, [True] * 6, False)
    assert (tally.turned_blanked, tally.turned_counted) == (4, 4)
    assert (tally.decisions, tally.changed_counted, tally.changed_unblanked) == (2, 1, 2)


def test_tally_in_tracking_decides_on_the_window():
    tally = harness.KickTally(1, blank=2, half=4)
    first = [True, True, True, True, False, False]
    feed(tally, range(6), first, first, True)
    assert tally.decisions == 0
    # both windows tie on their counted samples, and with every sample the kick turns 7 of 12 into a tie
    feed(tally, range(6, 12), [True, True, True, True, False, False], [True, False, True, True, False, False], True)
    assert (tally.decisions, tally.turned_blanked, tally.changed_counted, tally.changed_unblanked) == (1, 1, 0, 1)


def test_tally_inverts_the_second_phase():
    tally = harness.KickTally(1, blank=2, half=4)
    feed(tally, range(6), [True] * 6, [True] * 6, True)
    feed(tally, range(6, 12), [True] * 6, [True, True, True, True, False, False], True)
    assert (tally.changed_counted, tally.changed_unblanked) == (1, 1)
