"""Offset bench figures on synthetic netlists, levels and trips with known answers."""

import math

import pytest

from bowtrim import offset, spice

NETLIST = """* two blocks
.subckt slicer inp inn ck q qb vdd vss
Npin1 xa inp tail vdd pmos_slvt l=20n nfin=16 m=5
Npin2 xb inn tail vdd pmos_slvt l=20n nfin=16 m=5
.ends slicer
.subckt aaf inp inn outp outn vss
Rp inp outp 40k
.ends aaf
"""


# renamed copies

def test_renamed_copy_renames_only_the_definition():
    copy = offset.renamed_copy(NETLIST, "slicer", "slicer_fall")
    lines = copy.split("\n")
    assert lines[0] == ".subckt slicer_fall inp inn ck q qb vdd vss"
    assert lines[-1] == ".ends slicer_fall"
    assert lines[1:3] == NETLIST.split("\n")[2:4]
    assert "aaf" not in copy


def test_renamed_copy_of_a_bare_ends():
    text = ".subckt slicer a b\nN1 a b b b nmos_lvt nfin=1\n.ends\n"
    assert offset.renamed_copy(text, "slicer", "slicer_rise").split("\n")[-1] == ".ends slicer_rise"


def test_missing_or_doubled_subcircuit_fails():
    with pytest.raises(offset.OffsetError):
        offset.subcircuit(NETLIST, "chopper")
    with pytest.raises(offset.OffsetError):
        offset.subcircuit(NETLIST + NETLIST, "slicer")
    with pytest.raises(offset.OffsetError):
        offset.subcircuit(".subckt slicer a b\nN1 a b b b nmos_lvt nfin=1\n.subckt aaf c\n.ends aaf\n", "slicer")


def test_a_name_that_only_starts_alike_is_not_taken():
    with pytest.raises(offset.OffsetError):
        offset.subcircuit(NETLIST.replace(".subckt slicer ", ".subckt slicer_copy "), "slicer")


def test_replace_once():
    assert offset.replace_once("a b c", "b", "x") == "a x c"
    with pytest.raises(offset.OffsetError):
        offset.replace_once("a b c", "d", "x")
    with pytest.raises(offset.OffsetError):
        offset.replace_once("a b b", "b", "x")


# DAC bits

def levels(lsb=0.4e-3, coarse_step=12e-3, base=0.1):
    figures = {"fine_base": base, "coarse_base": base}
    figures |= {f"fine_bit_{bit}": base - lsb * 2 ** bit for bit in range(6)}
    figures |= {f"coarse_bit_{bit}": base - coarse_step * 2 ** bit for bit in range(3)}
    return figures


def test_bit_weights():
    fine = offset.bit_weights(levels(), "fine", 6)
    coarse = offset.bit_weights(levels(), "coarse", 3)
    assert fine == pytest.approx([0.4e-3 * 2 ** bit for bit in range(6)], rel=1e-9)
    assert coarse == pytest.approx([12e-3, 24e-3, 48e-3], rel=1e-9)


def test_a_bit_that_raises_the_reference_fails():
    figures = levels()
    figures["fine_bit_3"] = figures["fine_base"] + 3.2e-3
    with pytest.raises(offset.OffsetError, match="bit 3"):
        offset.bit_weights(figures, "fine", 6)


def test_missing_or_garbled_bit_level_fails():
    figures = levels()
    del figures["coarse_bit_2"]
    with pytest.raises(offset.OffsetError):
        offset.bit_weights(figures, "coarse", 3)
    figures = levels()
    figures["coarse_base"] = math.nan
    with pytest.raises(offset.OffsetError):
        offset.bit_weights(figures, "coarse", 3)


# decision trips

def test_search_trip_is_the_middle_of_the_last_bounds():
    assert offset.search_trip(1.0e-3, 1.1e-3, -24e-3, 24e-3) == pytest.approx(1.05e-3)
    assert offset.search_trip(-6.2e-3, -6.1e-3, -24e-3, 24e-3) == pytest.approx(-6.15e-3)


def test_search_at_an_end_of_its_range_fails():
    with pytest.raises(offset.OffsetError):
        offset.search_trip(23.9e-3, 24e-3, -24e-3, 24e-3)
    with pytest.raises(offset.OffsetError):
        offset.search_trip(-24e-3, -23.9e-3, -24e-3, 24e-3)


def test_crossed_or_garbled_bounds_fail():
    with pytest.raises(offset.OffsetError):
        offset.search_trip(2e-3, 1e-3, -24e-3, 24e-3)
    with pytest.raises(offset.OffsetError):
        offset.search_trip(math.nan, 1e-3, -24e-3, 24e-3)


def test_comparator_offset_and_chopper_residual():
    # A comparator that trips at +3 mV sees the crossed phase trip at -3 mV, and a chopper
    # residual of +1 mV moves both up.
    own, residual = offset.comparator_offset(4e-3, -2e-3)
    assert own == pytest.approx(-3e-3)
    assert residual == pytest.approx(1e-3)
    own, residual = offset.comparator_offset(-2e-3, 4e-3)
    assert own == pytest.approx(3e-3)
    assert residual == pytest.approx(1e-3)
    with pytest.raises(offset.OffsetError):
        offset.comparator_offset(math.inf, 0.0)


def test_swing():
    assert offset.swing([-0.69, 0.0, 0.71]) == pytest.approx(0.70)
    with pytest.raises(offset.OffsetError):
        offset.swing([0.1, 0.7])
    with pytest.raises(offset.OffsetError):
        offset.swing([-0.7, math.nan, 0.7])


# largest magnitude and the corner's figures

def test_largest_takes_a_negative_over_a_smaller_positive_in_both_orders():
    assert offset.largest({"amber": 3e-3, "basalt": -5e-3}) == ("basalt", -5e-3)
    assert offset.largest({"basalt": -5e-3, "amber": 3e-3}) == ("basalt", -5e-3)
    assert offset.largest({"amber": 5e-3, "basalt": -3e-3}) == ("amber", 5e-3)
    assert offset.largest({"basalt": -3e-3, "amber": 5e-3}) == ("amber", 5e-3)


def test_largest_of_nothing_or_of_a_garbled_value_fails():
    with pytest.raises(offset.OffsetError):
        offset.largest({})
    with pytest.raises(offset.OffsetError):
        offset.largest({"amber": 1e-3, "basalt": math.nan})


def corner(trimmed):
    untrimmed = {"amber": 12e-3, "basalt": -20e-3}
    slicers = {"amber": (1e-3, -7e-3), "basalt": (2e-3, 3e-3)}
    comparators = {"amber": -4e-3, "basalt": 2e-3}
    hysteresis = {"amber": 0.1e-3, "basalt": 0.3e-3}
    return offset.corner_figures(untrimmed, trimmed, slicers, comparators, hysteresis)


def test_corner_figures():
    figures, worst = corner({"amber": 0.5e-3, "basalt": -6e-3})
    assert worst == "basalt"
    assert figures["trimmed_offset_mv"] == pytest.approx(6.0)
    assert figures["untrimmed_offset_mv"] == pytest.approx(20.0)
    assert figures["slicer_offset_mv"] == pytest.approx(7.0)
    assert figures["comparator_offset_mv"] == pytest.approx(4.0)
    assert figures["path_hysteresis_max_mv"] == pytest.approx(0.3)


def test_corner_worst_in_both_orders():
    figures, worst = corner({"amber": -6e-3, "basalt": 0.5e-3})
    assert (worst, figures["trimmed_offset_mv"]) == ("amber", pytest.approx(6.0))
    figures, worst = corner({"basalt": 0.5e-3, "amber": -6e-3})
    assert (worst, figures["trimmed_offset_mv"]) == ("amber", pytest.approx(6.0))


def test_corner_with_a_missing_seed_fails():
    with pytest.raises(offset.OffsetError):
        corner({"amber": 0.5e-3})
    with pytest.raises(offset.OffsetError):
        offset.corner_figures({"amber": 1e-3}, {"amber": 1e-3}, {"amber": (1e-3,)}, {"amber": 1e-3},
                              {"amber": 0.0})


def test_seed_line_carries_no_figure():
    line = offset.seed_line("lumen", (5, 21), -20.25e-3, 0.125e-3, -0.0625e-3)
    assert line == "seed lumen: coarse 5 fine 21, untrimmed -20.250 mV, trimmed +0.125 mV, model -0.062 mV"
    assert spice.figures(line) == {}


# the bench's path decks, built from the DAC bench's

def bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "offset.py"
    spec = importlib.util.spec_from_file_location("offset_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_path_deck_moves_the_codes_and_loads_the_seed_slicers():
    module = bench()
    deck = module.dac_bench.triangle_deck("header.spice", "cells.spice", "path", 0.09, 1e-9)
    moved = module.path_deck(deck, (5, 37))
    # coarse 5 is bits 0 and 2, fine 37 is bits 0, 2 and 5
    for line in ("Vc0 c0 0 dc {vdd}", "Vc1 c1 0 dc {0}", "Vc2 c2 0 dc {vdd}", "Vf0 f0 0 dc {vdd}",
                 "Vf1 f1 0 dc {0}", "Vf2 f2 0 dc {vdd}", "Vf3 f3 0 dc {0}", "Vf4 f4 0 dc {0}", "Vf5 f5 0 dc {vdd}"):
        assert line in moved.split("\n")
    assert "vdd 0 slicer_fall\n" in moved and "vdd 0 slicer_rise\n" in moved
    assert "vdd 0 slicer\n" not in moved


def test_path_deck_of_an_unexpected_deck_fails():
    module = bench()
    deck = module.dac_bench.triangle_deck("header.spice", "cells.spice", "path", 0.09, 1e-9)
    with pytest.raises(offset.OffsetError):
        module.path_deck(module.path_deck(deck, (5, 37)), (4, 16))
