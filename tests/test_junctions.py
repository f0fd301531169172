"""Every device in circuits/ carries the junction rule, and the rule has the stated values."""

from pathlib import Path

import pytest

from bowtrim import junctions

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
GOOD = ("Np1 out in vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} "
        "psej={sd_perimeter(4)} pdej={sd_perimeter(4)}   $ reason")


def test_every_device_in_circuits_has_its_junctions():
    assert junctions.check_folder(CIRCUITS) == []


def test_circuits_hold_devices():
    assert sum(line.startswith("N") for path in CIRCUITS.glob("*.sp")
               for line in path.read_text().splitlines()) > 300


def test_rule_values_for_four_fins():
    # 4 x 27 nm x 34 nm of area and 4 x 27 nm + 2 x 34 nm of perimeter
    assert junctions.area(4) == pytest.approx(3.672e-15, rel=1e-9, abs=0)
    assert junctions.perimeter(4) == pytest.approx(176e-9, rel=1e-9, abs=0)
    assert junctions.perimeter(1) == pytest.approx(95e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.sp")), ids=lambda path: path.name)
def test_each_file_states_the_rule_with_these_values(path):
    lines = [line for line in path.read_text().splitlines() if line.startswith(".func sd_")]
    if not any(line.startswith("N") for line in path.read_text().splitlines()):
        return
    assert lines, f"{path.name} has devices but no junction rule"
    for line in lines:
        name, value = junctions.evaluate_rule(line, 4)
        expected = {"sd_area": 3.672e-15, "sd_perimeter": 176e-9}[name]
        assert value == pytest.approx(expected, rel=1e-9, abs=0), f"{path.name}: {line}"


def test_missing_junction_is_reported():
    bare = "Nn1 out in vss vss nmos_lvt l=20n nfin=2"
    assert len(junctions.device_problems(bare)) == 4
    assert junctions.device_problems(GOOD) == []


def test_wrong_fin_count_in_junction_is_reported():
    wrong = GOOD.replace("psej={sd_perimeter(4)}", "psej={sd_perimeter(2)}")
    problems = junctions.device_problems(wrong)
    assert len(problems) == 1 and "psej" in problems[0]


def test_wrong_rule_value_is_caught():
    _, doubled = junctions.evaluate_rule(".func sd_area(fins) {fins*54n*34n}", 4)
    assert doubled != pytest.approx(junctions.area(4), rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        junctions.evaluate_rule(".func sd_area(fins) {fins*27q*34n}", 4)


def test_subcircuit_without_rule_is_reported():
    text = ".subckt block a vss\n" + GOOD + "\n.ends block\n"
    assert len(junctions.rule_problems(text)) == 2
    text = ".subckt block a vss\n" + "\n".join(junctions.RULE_LINES) + "\n" + GOOD + "\n.ends block\n"
    assert junctions.rule_problems(text) == []
