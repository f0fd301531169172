"""Seeded threshold mismatch on device lines."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from bowtrim import mismatch, seeds

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

NETLIST = """* two blocks and a top level
.subckt first a b vdd vss
.func sd_area(fins) {fins*27n*34n}
Np1 a b vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)}   $ four fins
Nn1 a b vss vss nmos_lvt l=20n nfin=2 m=8
R1 a b {1k*rscale}
Cw_a a vss {cwire*cscale}
.ends first
.SUBCKT second a vss
Nn2 a a vss vss nmos_lvt l=20n
+ nfin=9   $ the count on a continuation line
.ends second
Ntop x y 0 0 nmos_lvt l=20n nfin=1
"""


def values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# sigma

@pytest.mark.parametrize("nfin, multiplier, expected", [(1, 1, 30e-3), (4, 1, 15e-3), (9, 1, 10e-3),
                                                        (2, 8, 7.5e-3), (16, 4, 3.75e-3), (384, 1, 1.5309e-3)])
def test_sigma_known_answers(nfin, multiplier, expected):
    assert mismatch.sigma(nfin, multiplier) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("nfin, multiplier", [(0, 1), (4, 0)])
def test_sigma_needs_a_fin(nfin, multiplier):
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma(nfin, multiplier)


def test_drawn_values_have_the_stated_sigma():
    # 400 devices of mixed sizes, normalised by their own sigma: unit spread, no bias
    fins = [1, 2, 3, 4, 6, 8, 14, 35, 80, 200] * 40
    lines = [".subckt many a vss"] + [f"N{index} a a vss vss nmos_lvt l=20n nfin={count}"
                                      for index, count in enumerate(fins)] + [".ends many"]
    text, offsets = mismatch.apply("\n".join(lines), "amber", ["many"])
    normal = np.array([offsets[f"many/n{index}"] / mismatch.sigma(count) for index, count in enumerate(fins)])
    assert normal.std() == pytest.approx(1.0, abs=0.12)
    assert abs(normal.mean()) < 0.2
    assert values(text) == pytest.approx([offsets[f"many/n{index}"] for index in range(len(fins))], rel=1e-5)


def test_multiplier_counts_as_fins():
    # the same device name draws the same normal value, so m=8 of 2 fins must equal 16 fins
    assert mismatch.offset("cedar", "block", "N1", 2, 8) == pytest.approx(mismatch.offset("cedar", "block", "N1", 16))
    assert mismatch.offset("cedar", "block", "N1", 4) == pytest.approx(2 * mismatch.offset("cedar", "block", "N1", 16))


# lines

def test_every_device_of_the_named_blocks_gets_one_value_and_nothing_else_changes():
    text, offsets = mismatch.apply(NETLIST, "basalt", ["first", "second"])
    before, after = NETLIST.split("\n"), text.split("\n")
    assert len(before) == len(after)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert [before[index].split()[0] for index in changed] == ["Np1", "Nn1", "+"]
    assert sorted(offsets) == ["first/nn1", "first/np1", "second/nn2"]
    for index in changed:
        assert after[index].count("delvtrand=") == 1
    assert "delvtrand" not in after[before.index("Ntop x y 0 0 nmos_lvt l=20n nfin=1")]


def test_value_goes_before_the_comment():
    text, offsets = mismatch.apply(NETLIST, "basalt", ["first"])
    line = next(line for line in text.split("\n") if line.startswith("Np1"))
    code, comment = line.split("$")
    assert re.search(r"delvtrand=\S+\s*$", code)
    assert comment.strip() == "four fins"
    assert float(re.search(r"delvtrand=(\S+)", code).group(1)) == pytest.approx(offsets["first/np1"], rel=1e-5)


def test_values_follow_the_sizes():
    _, offsets = mismatch.apply(NETLIST, "ember", ["first", "second"])
    assert offsets["first/np1"] == pytest.approx(mismatch.offset("ember", "first", "Np1", 4))
    assert offsets["first/nn1"] == pytest.approx(mismatch.offset("ember", "first", "Nn1", 16))
    assert offsets["second/nn2"] == pytest.approx(mismatch.offset("ember", "second", "Nn2", 9))


def test_seeds_differ_and_repeat():
    first, _ = mismatch.apply(NETLIST, "fjord", ["first"])
    again, _ = mismatch.apply(NETLIST, "fjord", ["first"])
    other, _ = mismatch.apply(NETLIST, "granite", ["first"])
    assert first == again
    assert values(first) != values(other)


def test_order_of_the_netlist_does_not_matter():
    swapped = NETLIST.replace(
        "Np1 a b vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)}   $ four fins\nNn1 a b vss vss nmos_lvt l=20n nfin=2 m=8",
        "Nn1 a b vss vss nmos_lvt l=20n nfin=2 m=8\nNp1 a b vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)}   $ four fins")
    assert swapped != NETLIST
    assert mismatch.apply(swapped, "harbor", ["first"])[1] == mismatch.apply(NETLIST, "harbor", ["first"])[1]


def test_circuits_of_the_trim_path():
    text = "\n".join((CIRCUITS / f"{name}.sp").read_text() for name in ("reference", "coarse_dac", "fine_dac",
                                                                          "rx_amplifier"))
    seeded, offsets = mismatch.apply(text, "indigo", ["reference", "coarse_dac", "fine_dac", "rx_amplifier"])
    devices = [line for line in text.split("\n") if line.startswith("N")]
    assert len(offsets) == len(devices) == seeded.count("delvtrand=")


# faults

@pytest.mark.parametrize("line", [
    "Nbad a b vss vss nmos_lvt l=20n",
    "Nbad a b vss vss nmos_lvt l=20n nfin={2*k}",
    "Nbad a b vss vss nmos_lvt l=20n nfin=2.5",
    "Nbad a b vss vss nmos_lvt l=20n nfin=2 nfin=3",
    "Nbad a b vss vss nmos_lvt l=20n nfin=2 m=x",
    "Nbad a b vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01",
], ids=["no nfin", "expression", "fraction", "twice", "garbled m", "already seeded"])
def test_garbled_device_line_fails(line):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(f".subckt block a b vss\n{line}\n.ends block\n", "juniper", ["block"])


def test_garbled_line_outside_the_named_blocks_is_left_alone():
    text = ".subckt other a vss\nNbad a a vss vss nmos_lvt l=20n\n.ends other\n" + NETLIST
    assert "Nbad a a vss vss nmos_lvt l=20n" in mismatch.apply(text, "kestrel", ["first"])[0]


def test_missing_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, "lumen", ["first", "third"])


def test_unknown_seed_fails():
    with pytest.raises(KeyError):
        mismatch.apply(NETLIST, "no-such-seed", ["first"])


# seeds

def test_seventeen_named_seeds():
    assert len(seeds.NAMES) == 17
    assert len(set(seeds.SEEDS.values())) == 17
    assert all(re.fullmatch(r"[a-z]+", name) for name in seeds.NAMES)
    assert seeds.number("amber") == seeds.SEEDS["amber"]
    assert not math.isnan(mismatch.offset("quartz", "block", "N1", 1))
