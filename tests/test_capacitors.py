"""Every capacitor of the lane is a wire capacitor, which make wireload's doubled cwire doubles, or a
device capacitor named as such, so that no wire is left at its normal load in the doubled run.

The convention (bowtrim/spice.py): a wire capacitor's value holds cwire, or wirefactor (cwire over
its normal 0.15 fF, set once in the subcircuit as .param wirefactor={cwire/0.15f}); a device
capacitor (a pad, a filter, coupling, decoupling, degeneration, a pump, a gate load copied as a
capacitor) carries a comment that starts with "device:" and no wire factor. A capacitor with both
or neither fails.
"""

from pathlib import Path

import pytest

from bowtrim import spice

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


@pytest.mark.parametrize("path", sorted(CIRCUITS.glob("*.sp")), ids=lambda path: path.name)
def test_every_capacitor_is_wire_or_device(path):
    assert spice.wire_faults(path.read_text()) == []


def test_the_lane_has_both_kinds():
    kinds = [spice.capacitor_kind(value, comment) for path in CIRCUITS.glob("*.sp")
             for _, value, comment in spice.capacitors(path.read_text())]
    assert kinds.count("wire") > 100 and kinds.count("device") > 10


def test_spine_and_its_copy_scale_with_the_wire():
    for block in ("clock_fanout", "data_delay"):
        found = spice.capacitors((CIRCUITS / f"{block}.sp").read_text())
        assert any("wirefactor" in value for _, value, _ in found), block


# known answers of the check itself

def test_unclassified_capacitor_fails():
    text = "Cspine a b {6.25f*cscale}   $ 25 um of spine\n"
    assert spice.wire_faults(text) == ["Cspine ({6.25f*cscale}): neither a wire factor nor a device mark"]


def test_device_with_wire_factor_fails():
    text = ".param wirefactor={cwire/0.15f}\nCpad a b {150f*wirefactor*cscale}   $ device: pad\n"
    assert spice.wire_faults(text) == ["Cpad ({150f*wirefactor*cscale}): both a wire factor and a device mark"]


def test_wire_and_device_pass():
    text = (".param wirefactor={cwire/0.15f}\nCspine a b {6.25f*wirefactor*cscale}   $ 25 um of spine\n"
            "Cw_a a vss {cwire*cscale}\ncgate a vss {0.28f*cscale}   $ device: gate load\n")
    assert spice.wire_faults(text) == []
    assert [name for name, _, _ in spice.capacitors(text)] == ["Cspine", "Cw_a", "cgate"]


def test_factor_must_be_cwires():
    text = ".param wirefactor=2\nCspine a b {6.25f*wirefactor*cscale}\n"
    assert spice.wire_faults(text) == ["wirefactor set to 2, not {cwire/0.15f}"]
    assert spice.wire_faults("Cspine a b {6.25f*wirefactor*cscale}\n") == ["wirefactor used but not set"]
