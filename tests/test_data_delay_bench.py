"""Data delay bench deck: the data change on the bit boundaries and the clock crosses half a UI after."""

import importlib.util
import re
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "data_delay.py"
spec = importlib.util.spec_from_file_location("data_delay_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UI = bench.UI


def points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    pairs = re.findall(r"([-+\d.e]+) \{([^}]*)\}", line[line.index("pwl(") + 4:])
    return [(float(time), level) for time, level in pairs]


@pytest.fixture
def deck(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.delenv("BOWTRIM_CWIRE", raising=False)
    bits = [1, 1, 0, 1, 0, 0, 1]
    return bits, bench.deck("ss_hot", Path("cells.spice"), bits, bench.START + len(bits) * UI)


def test_data_change_on_the_bit_boundaries(deck):
    bits, text = deck
    data = points(text, "Vdata")
    assert data[0] == (0.0, "1*vddio")
    starts = [time for time, _ in data[1::2]]
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    assert starts == pytest.approx([bench.START + index * UI for index in changes], abs=1e-15)
    assert [level for _, level in data[2::2]] == [f"{bits[index]}*vddio" for index in changes]


def test_clock_crosses_half_a_ui_after_the_bits(deck):
    _, text = deck
    clock_p, clock_n = points(text, "Vclock_p"), points(text, "Vclock_n")
    middles = [time + bench.EDGE / 2 for time, _ in clock_p[1::2]]
    phases = [((middle - bench.START) / UI) % 1 for middle in middles]
    assert phases == pytest.approx([0.5 + bench.EDGE / 2 / UI] * len(phases), abs=1e-9)
    # the two sides are complementary at every point
    assert [level.replace("+", "?").replace("-", "+").replace("?", "-") for _, level in clock_p] == \
        [level for _, level in clock_n]


def test_deck_sets_the_wire_load_and_the_delay_rail(deck):
    _, text = deck
    assert ".param cwire=0.15f" in text
    assert "Xdelay outp outn slicep slicen vdd_delay 0 data_delay" in text
    assert "i(vdd_delay)" in text
