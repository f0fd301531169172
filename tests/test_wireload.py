"""Wire-load table from run folders written out of logged figures with known answers."""

import csv
import importlib.util
import json
import re
from pathlib import Path

import pytest

from bowtrim import spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "wireload.py"
spec = importlib.util.spec_from_file_location("wireload", BENCH)
wireload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wireload)

CASES = Path(__file__).resolve().parent / "cases" / "wireload"
CASE_CORNER = {"lane": "ss_hot", "offset": "tt"}


def write_run(out, bench, corner, load, case_load=None, edit=None, deck_load=None, sources="same", changed=()):
    """A run folder as signoff sim leaves it, from the case logs of case_load moved to corner."""
    case_load = case_load or load
    folder = out / load / f"{bench}_{corner}"
    place = folder / "spec" / bench / corner
    place.mkdir(parents=True)
    pattern = re.compile(rf"\b{CASE_CORNER[bench]}\b")
    command = (CASES / f"{bench}_{case_load}.log").read_text()
    sim = pattern.sub(corner, (CASES / f"{bench}_sim_{case_load}.log").read_text())
    if edit:
        command, sim = edit(command, sim)
    (place / "command.log").write_text(command)
    (place / "bench.sp").write_text(f"* bench\n.param cwire={deck_load or wireload.LOADS[load]}\n.end\n")
    folder.with_suffix(".log").write_text(sim)
    folder.with_suffix(".json").write_text(json.dumps({"returncode": 1, "sources": sources, "changed": list(changed)}))
    return folder


def sweep(out, swap=False, changes=None):
    """Every run of the sweep; changes maps (bench, corner, load) to write_run's keywords."""
    runs = {}
    for bench, corners in wireload.CORNERS.items():
        for corner in corners:
            for load in wireload.LOADS:
                case_load = {"normal": "doubled", "doubled": "normal"}[load] if swap else load
                options = (changes or {}).get((bench, corner, load), {})
                folder = write_run(out, bench, corner, load, case_load, **options)
                runs[f"{bench}_{corner}", load] = wireload.read_run(folder, bench, corner, load)
    return runs


def table(runs):
    return wireload.build_table(runs, wireload.spec_rows())


def line_of(lines, figure, corner):
    return next(line for line in lines if line.figure == figure and line.corner == corner)


def drop(name):
    return lambda command, sim: (re.sub(rf"^{name} = .*\n", "", command, flags=re.M), sim)


# known answers

def test_change_is_doubled_minus_normal(tmp_path):
    lines, problems, _ = table(sweep(tmp_path))
    assert problems == []
    amp = line_of(lines, "amp_eye_height_mv", "ss_hot")
    assert amp.values == {"normal": 165.925, "doubled": 150.0}
    assert amp.change == pytest.approx(-15.925)
    trimmed = line_of(lines, "trimmed_offset_mv", "ff_cold")
    assert trimmed.change == pytest.approx(9.5 - 0.871518)

    rows = wireload.csv_rows(lines)
    assert ["amp_eye_height_mv", "ss_hot", "165.925", "150", "-15.93", "mV", "lane_ss_hot"] in rows
    assert ["trimmed_offset_mv", "tt", "0.871518", "9.5", "+8.628", "mV", "offset_tt"] in rows
    assert len(rows) == 10 * 2 + 3 * 4


def test_swapped_loads_flip_the_change_and_the_misses(tmp_path):
    lines, _, misses = table(sweep(tmp_path, swap=True))
    assert line_of(lines, "amp_eye_height_mv", "ss_cold").change == pytest.approx(15.925)
    assert "prbs_errors at ss_cold with the normal load" in misses
    assert not any("doubled" in miss for miss in misses)


def test_missed_rows_are_recorded_at_their_own_corners(tmp_path):
    lines, problems, misses = table(sweep(tmp_path))
    assert problems == []
    assert sorted(misses) == sorted(
        [f"{row} at {corner} with the doubled load" for row in ("prbs_errors", "tap_eye_width")
         for corner in ("ss_hot", "ss_cold")]
        + [f"offset_trimmed at {corner} with the doubled load" for corner in ("tt", "ss_hot", "ss_cold", "ff_cold")])

    # prbs_errors_tt and energy hold at tt alone, so their verdicts at the slow corners are left out
    errors = line_of(lines, "prbs_errors", "ss_hot")
    assert [name for name, _ in errors.verdicts["doubled"]] == ["prbs_errors"]
    assert wireload.cell(errors, "doubled") == "1 (prbs_errors missed)"
    assert wireload.cell(errors, "normal") == "0"
    assert line_of(lines, "energy_pj_per_bit", "ss_hot").limits == []


def test_files_carry_the_table(tmp_path):
    runs = sweep(tmp_path)
    lines, problems, misses = table(runs)
    wireload.write_csv(lines, tmp_path / "wireload.csv")
    with open(tmp_path / "wireload.csv") as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["figure", "corner", "normal", "doubled", "change", "unit", "run"]
    assert rows[1] == ["eye_height_mv", "ss_hot", "1293.89", "1250", "-43.89", "mV", "lane_ss_hot"]

    record = {"date": "2026-01-01", "commit": "abc1234", "dirty": [], "command": "make wireload JOBS=2"}
    text = wireload.rst_text(lines, problems, misses, runs, record)
    assert text.startswith("Wire load\n=========\n")
    assert "prbs_errors at ss_hot with the doubled load" in text
    assert "on commit abc1234, with the command" in text
    assert "``make wireload JOBS=2``" in text


# missing or garbled input

def test_missing_figure_fails_and_is_marked(tmp_path):
    runs = sweep(tmp_path, changes={("lane", "ss_cold", "doubled"): {"edit": drop("tap_eye_height_mv")}})
    lines, problems, _ = table(runs)
    assert problems == ["tap_eye_height_mv missing from lane_ss_cold at the doubled load"]
    assert line_of(lines, "tap_eye_height_mv", "ss_cold").values["doubled"] == "missing"
    assert line_of(lines, "tap_eye_height_mv", "ss_cold").change is None
    assert ["tap_eye_height_mv", "ss_cold", "255.103", "missing", "", "mV",
            "lane_ss_cold"] in wireload.csv_rows(lines)


def test_garbled_figure_counts_as_missing(tmp_path):
    def garble(command, sim):
        return command.replace("amp_eye_width_ui = 0.784", "amp_eye_width_ui = nan"), sim

    lines, problems, _ = table(sweep(tmp_path, changes={("lane", "ss_hot", "normal"): {"edit": garble}}))
    assert problems == ["amp_eye_width_ui missing from lane_ss_hot at the normal load"]
    assert line_of(lines, "amp_eye_width_ui", "ss_hot").values["normal"] == "missing"


def test_deck_at_the_wrong_load_fails_the_run(tmp_path):
    runs = sweep(tmp_path, changes={("offset", "ss_hot", "doubled"): {"deck_load": "0.15f"}})
    lines, problems, _ = table(runs)
    assert problems == ["offset_ss_hot at the doubled load: decks set cwire to ['0.15f'], 0.30f expected"]
    assert line_of(lines, "trimmed_offset_mv", "ss_hot").values["doubled"] == "failed run"


def test_failed_bench_fails_the_run(tmp_path):
    def crash(command, sim):
        summary = "lane ss_hot: the command of bench lane printed: Error on line 12; see lane_ss_hot/command.log"
        return command, re.sub(r"^lane ss_hot: .*$", summary, sim, flags=re.M)

    lines, problems, _ = table(sweep(tmp_path, changes={("lane", "ss_hot", "normal"): {"edit": crash}}))
    assert problems == ["lane_ss_hot at the normal load: the command of bench lane printed: Error on line 12; "
                        "see lane_ss_hot/command.log"]
    assert line_of(lines, "eye_width_ui", "ss_hot").values["normal"] == "failed run"


def test_missing_verdict_fails(tmp_path):
    def unjudged(command, sim):
        return command, re.sub(r"^row eye_width,.*\n", "", sim, flags=re.M)

    _, problems, _ = table(sweep(tmp_path, changes={("lane", "ss_cold", "normal"): {"edit": unjudged}}))
    assert problems == ["signoff sim printed no verdict of row eye_width in lane_ss_cold at the normal load"]


def test_missing_run_and_other_sources_fail(tmp_path):
    runs = sweep(tmp_path, changes={("offset", "tt", "doubled"): {"sources": "other"}})
    del runs["offset_ff_cold", "normal"]
    _, problems, _ = table(runs)
    assert problems == ["offset_tt ran on other sources at the normal load than at the doubled load",
                        "offset_ff_cold has no run at the normal load"]


def test_sources_that_change_during_a_run_fail(tmp_path):
    runs = sweep(tmp_path, changes={("lane", "ss_hot", "normal"): {"changed": ["benches/lane.py"]},
                                    ("lane", "ss_hot", "doubled"): {"changed": ["benches/lane.py"]}})
    _, problems, _ = table(runs)
    assert problems == ["lane_ss_hot saw benches/lane.py change while it ran"]


def test_findings_are_kept_only_with_their_runs(tmp_path):
    runs = sweep(tmp_path)
    lines, problems, misses = table(runs)
    record = {"date": "2026-01-01", "commit": "abc1234", "dirty": [], "command": "make wireload JOBS=2"}
    findings = "Findings\n--------\n\nThe pad carried wrong bits.\n\n"
    text = wireload.rst_text(lines, problems, misses, runs, record, findings)
    assert wireload.FINDINGS.search(text)[0] == findings
    assert text.index("Findings") < text.index("Runs\n----")
    assert wireload.FINDINGS.search(wireload.rst_text(lines, problems, misses, runs, record)) is None


# limits and the wire load itself

def test_rows_apply_at_their_own_corners():
    rows = wireload.spec_rows()
    assert [row["name"] for row in wireload.applicable(rows, "lane", "eye_height_mv", "ss_cold")] == ["eye_height"]
    assert wireload.applicable(rows, "lane", "eye_height_mv", "tt") == []
    assert [row["name"] for row in wireload.applicable(rows, "lane", "energy_pj_per_bit", "tt")] == ["energy"]
    assert wireload.applicable(rows, "lane", "amp_eye_height_mv", "ss_hot") == []
    sampling = wireload.applicable(rows, "lane", "sampling_offset_ui", "ss_hot")
    assert [wireload.limit_text(row) for row in sampling] == ["-0.1 to 0.1"]


def test_cwire_reads_the_environment(monkeypatch):
    monkeypatch.delenv("BOWTRIM_CWIRE", raising=False)
    assert spice.cwire() == "0.15f"
    monkeypatch.setenv("BOWTRIM_CWIRE", "0.30f")
    assert spice.cwire() == "0.30f"
    monkeypatch.setenv("BOWTRIM_CWIRE", "3e-16")
    assert spice.cwire() == "3e-16"


@pytest.mark.parametrize("text", ["", "abc", "0.3", "2p", "-0.1f", "0.3 f", "0.30f;"])
def test_cwire_refuses_what_is_no_wire_load(monkeypatch, text):
    monkeypatch.setenv("BOWTRIM_CWIRE", text)
    with pytest.raises(ValueError):
        spice.cwire()


def test_every_wire_of_the_lane_doubles():
    assert wireload.unscaled_wires() == []


def test_a_wire_left_at_its_normal_load_is_found(tmp_path):
    (tmp_path / "spine.sp").write_text(".subckt spine a vss\n.param wirefactor={cwire/0.15f}\n"
                                       "Cspine a vss {6.25f*wirefactor*cscale}\n"
                                       "Crun a vss {60f*cscale}   $ 0.15 fF/um\n"
                                       "Cpad a vss {150f*cscale}   $ device: pad\n.ends spine\n")
    assert wireload.unscaled_wires(tmp_path) == ["spine.sp: Crun ({60f*cscale}): neither a wire factor nor a device mark"]


def test_doubled_load_doubles_the_wire_factor():
    normal, doubled = (spice.CAPACITANCE.fullmatch(value) for value in wireload.LOADS.values())
    assert float(doubled[1]) == pytest.approx(2 * float(normal[1]))
    assert spice.WIRE_FACTOR == "{cwire/0.15f}" and wireload.LOADS["normal"] == spice.WIRE_LOAD
