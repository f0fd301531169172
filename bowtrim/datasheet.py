"""Datasheet of the lane from the tables of one sign-off run: python -m bowtrim.datasheet [--build DIR]"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Source of each bench's figures. Within a bench the longest matching prefix of the figure wins, so
# the lane's own model and IBIS-AMI figures are tagged model while its transistor figures are not.
SOURCES = {
    "lane": {"": "schematic", "model_": "model", "ami_": "model"},
    "model": {"": "model"},
    "offset": {"": "schematic"},
    "dac": {"": "schematic"},
    "driver": {"": "schematic"},
    "amplifier": {"": "schematic"},
    "clock_hold": {"": "schematic"},
    "clock_presence": {"": "schematic"},
    "logic": {"": "RTL"},
    "flow": {"": "layout"},
}

NETLISTS = {"schematic", "extracted", "configured"}

VERDICTS = {
    "PASS": "every check passed or had nothing to judge",
    "OPEN": "everything that failed is on the pending list, so the run is not signed off and no release is cut",
    "FAIL": "rows or checks failed that are not on the pending list",
    "PARTIAL": "only some of the checks ran",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WIRELOAD_HEADER = ["figure", "corner", "normal", "doubled", "change", "unit", "run"]

# plot file, caption, source, what drew it
PLOTS = [
    ("channel_loss.png", "Channel loss", "model", "the channel generator's coupled ladder"),
    ("eye_tt.png", "Eyes at tt", "schematic", "the lane bench at tt"),
    ("eye_ss_hot.png", "Eyes at ss_hot", "schematic", "the lane bench at ss_hot"),
    ("bathtub_tt.png", "Bathtub at tt", "model", "the model bench at tt"),
    ("bathtub_ss_hot.png", "Bathtub at ss_hot", "model", "the model bench at ss_hot"),
    ("training_trace.png", "Training trace", "RTL",
     "d2d_logic in Icarus around the model, on the offset bench's 17 seeds at tt"),
]
EITHER_PLOT = {"bathtub_tt.png", "bathtub_ss_hot.png"}


class DatasheetError(ValueError):
    pass


@dataclass
class Run:
    build: Path
    finished: str
    commit: str
    commit_note: str


# configuration

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def load_configuration(path):
    """Corners and rows of a sign-off configuration with its includes, each row marked by the file it came from."""
    path = Path(path)
    table = read_toml(path)

    # Includes are paths from the project's root, and the locked limits come in through them.
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = [], []
    for include in includes:
        included = read_toml(path.parent.parent / include)
        corners += included.get("corner", [])
        rows += [dict(spec, origin="specification") for spec in included.get("spec", [])]
    corners += table.get("corner", [])
    rows += [dict(spec, origin="project") for spec in table.get("spec", [])]

    if not corners:
        raise DatasheetError(f"{path} and its includes define no corner")
    names = [row["name"] for row in rows]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise DatasheetError(f"rows defined twice: {', '.join(doubled)}")
    for row in rows:
        row["source"] = source(row)
        row["corners"] = row.get("corners", [corner["name"] for corner in corners])
    return {"name": table.get("name", path.stem), "corners": corners, "rows": rows}


def source(row):
    """Kind of simulation behind a row's figure, from its bench and the table above."""
    bench, dot, figure = row.get("figure", "").partition(".")
    if not dot or not bench or not figure:
        raise DatasheetError(f"row {row['name']} has figure {row.get('figure')!r}, not BENCH.NAME")
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']} comes from bench {bench}, which the datasheet cannot classify "
                             f"as model, schematic, RTL or layout")
    prefixes = [prefix for prefix in SOURCES[bench] if figure.startswith(prefix)]
    return bench, SOURCES[bench][max(prefixes, key=len)]


# tables of the run

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def read_values(path, configuration):
    """Figures of values.csv by (row, corner), checked against the rows, corners and units configured."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values table at {path}; run signoff first")
    rows = {row["name"]: row for row in configuration["rows"]}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")

    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {line_number}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        name, corner, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{where}: row {name} is not in the configuration")
        row = rows[name]
        if corner not in row["corners"]:
            raise DatasheetError(f"{where}: row {name} is not judged at {corner!r}")
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{where}: unit {unit!r}, the configuration gives {row.get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")

        # A layout figure tagged schematic would be a false claim, so the table above must change first.
        if netlist == "extracted" and row["source"][1] != "layout":
            raise DatasheetError(f"{where}: row {name} was simulated on an extracted layout, but bench "
                                 f"{row['source'][0]} is classed {row['source'][1]}")
        if (name, corner) in values:
            raise DatasheetError(f"{where}: a second value of {name} at {corner}")
        values[name, corner] = number(text, where)
    return values


def split_table_line(line):
    cells = line.strip()
    if not (cells.startswith("|") and cells.endswith("|")):
        return None
    return [cell.strip() for cell in cells[1:-1].split("|")]


def read_statuses(path, configuration):
    """signoff's status of every row from table.md, whose rows follow the configuration's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no row table at {path}; run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not start with the header | {' | '.join(TABLE_HEADER)} |")

    table = []
    for index, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: table line {index} is not a row of {len(TABLE_HEADER)} cells")
        table.append(cells)
    rows = configuration["rows"]
    if len(table) != len(rows):
        raise DatasheetError(f"{path} has {len(table)} rows and the configuration {len(rows)}")

    statuses = {}
    for cells, row in zip(table, rows):
        label = row.get("about", row["name"])
        if cells[0] != label:
            raise DatasheetError(f"{path}: row {cells[0]!r} stands where the configuration has {label!r}")
        if not cells[-1]:
            raise DatasheetError(f"{path}: row {label!r} has no status")
        statuses[row["name"]] = cells[-1]
    return statuses


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report at {path}; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no report")
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path} has verdict {report['verdict']!r}, none that signoff gives")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path} has no spec check")
    return report


def read_pending(path):
    """(key, reason) of every open item; a key with no reason is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    items = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, *reason = text.split(None, 1)
        if not reason:
            raise DatasheetError(f"{path}, line {index}: item {key} gives no reason")
        items.append((key, reason[0]))
    return items


def read_wireload(path):
    """Rows of the wire-load table, or None when it has not been written yet."""
    path = Path(path)
    if not path.exists():
        return None
    with path.open(newline="") as handle:
        lines = [fields for fields in csv.reader(handle) if fields]
    if not lines or lines[0] != WIRELOAD_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(WIRELOAD_HEADER)}")
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(WIRELOAD_HEADER):
            raise DatasheetError(f"{path}, line {index}: {len(fields)} fields, {len(WIRELOAD_HEADER)} expected")
        if not all(fields[position].strip() for position in (0, 1, 2, 3, 6)):
            raise DatasheetError(f"{path}, line {index}: an empty figure, corner, value or run")
    if len(lines) < 2:
        raise DatasheetError(f"{path} holds a header and no rows")
    return lines[1:]


# run identity

def git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed in {folder}: {result.stderr.strip()}")
    return result.stdout.strip()


def identify_run(build, report):
    """When the run finished and which commit it was on, saying where each came from."""
    build = Path(build)
    stamp = datetime.datetime.fromtimestamp((build / "report.json").stat().st_mtime, datetime.timezone.utc)
    finished = f"{stamp:%Y-%m-%d %H:%M} UTC (the time of report.json, which holds no date)"
    if report.get("commit"):
        return Run(build, finished, str(report["commit"])[:7], "named by report.json")

    # The report names no commit, so we take HEAD of the work tree that holds the run folder.
    commit = git(build, "rev-parse", "--short=7", "HEAD")
    note = "HEAD of the run folder's work tree at generation, since report.json names no commit"
    if git(build, "status", "--porcelain", "--untracked-files=no"):
        note += ", which has uncommitted changes"
    return Run(build, finished, commit, note)


def changed_inputs(report, root):
    """Files that signoff hashed for the run and that differ in the project now."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def plot_commit(root, name):
    try:
        return git(root, "log", "-1", "--format=%h", "--", f"doc/{name}") or None
    except DatasheetError:
        return None


# rendering

def figure(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{figure(low)} to {figure(high)}"
    if low is not None:
        return f"at least {figure(low)}"
    if high is not None:
        return f"at most {figure(high)}"
    return "none"


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    return "\n".join(lines)


def row_cells(row, configuration, values, statuses, items):
    """Cells of one row: description, limit, unit, a figure at each corner, source and result."""
    has_limit = "min" in row or "max" in row
    marks = ("met", "missed") if row.get("stretch") else ("pass", "fail")
    status = statuses[row["name"]]
    corners = []
    for corner in configuration["corners"]:
        key = (row["name"], corner["name"])
        if key not in values:
            corners.append("")
            continue
        value = values[key]
        inside = within(row, value)
        if status.startswith("met") and not inside:
            raise DatasheetError(f"signoff's table gives row {row['name']} as {status!r}, but its value "
                                 f"{value} at {corner['name']} lies outside {limit(row)}")
        corners.append(figure(value) + (f" {marks[0] if inside else marks[1]}" if has_limit else ""))

    item = items.get(row["name"], {})
    result = re.sub(r"\s*\(stretch\)$", "", status).split(" on the ")[0]
    if item.get("pending"):
        result += ", pending"
    if row.get("out_of_reach"):
        result += f", out of reach after {len(row['out_of_reach'])} recorded attempts"
    bench, kind = row["source"]
    about = row.get("about", "")
    return ([row["name"], about[:1].upper() + about[1:], limit(row), row.get("unit", "")]
            + corners + [f"{kind} ({bench})", result])


def render(configuration, values, statuses, report, pending, wireload, run, changed, plots):
    """The datasheet as Markdown. plots maps a plot's file name to its link and the commit that last changed it."""
    corner_names = [corner["name"] for corner in configuration["corners"]]
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    header = ["Row", "Figure", "Limit", "Unit"] + corner_names + ["Source", "Result"]
    rows = configuration["rows"]

    def rows_of(choose):
        chosen = [row_cells(row, configuration, values, statuses, items) for row in rows if choose(row)]
        return table(header, chosen) if chosen else "The configuration has no such row."

    checks = []
    for name, check in report["checks"].items():
        if check.get("status") != "n/a":
            passed = sum(item.get("status") == "pass" for item in check.get("items", []))
            checks.append([name, check.get("status", ""), f"{passed} of {len(check.get('items', []))}"])

    out = [
        f"Generated by `python -m bowtrim.datasheet` from the sign-off run in {run.build}, finished {run.finished}, "
        f"on commit {run.commit} ({run.commit_note}).",
        "",
        "# bowtrim lane datasheet",
        "",
        DESCRIPTION.strip(),
        "",
        table(["Supply", "Nominal", "Use"], SUPPLIES),
        "",
        "Every row is judged at the corners below. Resistors and capacitors are ideal and follow the corner's "
        "scale, and every net carries 0.15 fF of wire load.",
        "",
        table(["Corner", "Process", "vdd (V)", "vddio (V)", "Temperature (C)", "R and C scale"],
              [[corner["name"], corner.get("process", ""), figure(corner.get("vdd", math.nan)),
                figure(corner.get("params", {}).get("vddio", math.nan)), figure(corner.get("temp", math.nan)),
                figure(corner.get("params", {}).get("rscale", math.nan))] for corner in configuration["corners"]]),
        "",
        "## Sign-off run",
        "",
        f"signoff gave the verdict SIGNOFF {report['verdict']} on this run: {VERDICTS[report['verdict']]}. "
        f"Every figure below comes from it, and each bench left its decks and logs in its own folder "
        f"(spec/BENCH/CORNER under {run.build}).",
        "",
        table(["Check", "Status", "Items passed"], checks),
        "",
    ]
    if report.get("not_run"):
        out += [f"signoff did not run: {', '.join(str(entry) for entry in report['not_run'])}.", ""]
    inputs = len(report.get("inputs", {}))
    if not inputs:
        out += ["signoff hashed no input file for this run, so we cannot tell whether the project has "
                "changed since.", ""]
    elif changed:
        out += [f"{len(changed)} of the {inputs} files that signoff hashed for this run differ in the project "
                f"at generation, so their rows may be out of date: {', '.join(changed)}.", ""]
    else:
        out += [f"The {inputs} files that signoff hashed for this run (circuits, decks and fault patches) "
                f"match the project at generation.", ""]

    out += [
        "Each figure is tagged with its source: model (the model bench and the model figures of the lane bench), "
        "schematic (transistor benches with no layout), RTL (the logic bench) or layout (the flow bench's routed "
        "logic). The bench is named beside it. Note that the lane compares a short run, so its error count proves "
        "no low error rate, and ngspice's devices make no noise in transient.",
        "",
        "## Specification rows",
        "",
        "These rows are the specification's and gate the release. A mark after each figure says whether it "
        "lies within the limit at that corner, and the result is signoff's.",
        "",
        rows_of(lambda row: row["origin"] == "specification" and not row.get("stretch")),
        "",
        "## Project rows",
        "",
        "The project holds its blocks and its decision node to these rows of its own. They gate the run "
        "like the specification's.",
        "",
        rows_of(lambda row: row["origin"] == "project" and not row.get("stretch")),
        "",
        "## Stretch goals",
        "",
        "Stretch rows are printed and gate nothing.",
        "",
        rows_of(lambda row: row.get("stretch") and ("min" in row or "max" in row)),
        "",
        "## Reported figures",
        "",
        "These rows carry no limit and are printed for reference.",
        "",
        rows_of(lambda row: row.get("stretch") and "min" not in row and "max" not in row),
        "",
        "## Wire load",
        "",
    ]
    if wireload is None:
        out += ["The wire-load table (doc/wireload.csv) is missing, so this datasheet carries no figure with "
                "doubled wire load.", ""]
    else:
        out += ["`make wireload` doubles every wire load (0.30 fF) and reruns the benches. The figures are "
                "schematic, and each names its own run.", "",
                table(["Figure", "Corner", "Normal load", "Doubled load", "Change", "Unit", "Source", "Run"],
                      [fields[:6] + ["schematic (wireload)", fields[6]] for fields in wireload]), ""]

    out += ["## Plots", "",
            "The plots are the ones committed under doc/, not redrawn from this run. Each names the commit "
            "that last changed it.", ""]
    missing = []
    for name, caption, kind, maker in PLOTS:
        if plots.get(name) is None:
            if name not in EITHER_PLOT or not any(plots.get(other) for other in EITHER_PLOT):
                missing.append(name)
            continue
        link, commit = plots[name]
        where = f"committed in {commit}" if commit else "not committed yet"
        out += [f"![{caption}]({link})", "", f"{caption}: {kind}, from {maker}, {where}.", ""]
    if missing:
        out += [f"Missing from doc/: {', '.join(missing)}.", ""]

    out += open_items(configuration, values, report, pending)
    out += faults(report)
    return "\n".join(out).rstrip() + "\n"


def open_items(configuration, values, report, pending):
    out = ["## Open items", ""]
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    unmet = []
    for row in configuration["rows"]:
        item = items.get(row["name"])
        if item is None or item.get("status") == "pass":
            continue
        measured = [f"{figure(values[row['name'], corner])} at {corner}"
                    for corner in row["corners"] if (row["name"], corner) in values]
        unit = f" {row['unit']}" if row.get("unit") else ""
        unmet.append([row["name"], limit(row) + unit, ", ".join(measured) or "not measured", state(item)])

    # checks other than the rows, such as the lock or a fault that was not caught
    for name, check in report["checks"].items():
        if name == "spec":
            continue
        for item in check.get("items", []):
            if item.get("status") not in ("pass", "n/a"):
                unmet.append([f"{name}: {item['name']}", "", item.get("text", ""), state(item)])

    if unmet:
        out += [f"{len(unmet)} items are not met in this run.", "",
                table(["Item", "Limit", "Figures", "State"], unmet), ""]
    else:
        out += ["Every judged row and check is met in this run.", ""]

    own = [(key, reason) for key, reason in pending if ":" not in key]
    if own:
        out += ["The project's own open items stand on its pending list: targets of the plan and its reviews "
                "that the design still misses, and any part not built yet.", "", table(["Item", "Reason"], own), ""]
    return out


def state(item):
    if item.get("pending"):
        return f"pending: {item['pending']}"
    return "unmet and not on the pending list"


def faults(report):
    check = report["checks"].get("faults", {})
    if not check.get("items"):
        return ["## Planted faults", "", "This run judged no planted fault.", ""]
    return ["## Planted faults", "",
            "Each planted fault is a patch on a copy of the project, and the run must catch it.", "",
            table(["Fault", "Status", "Caught by"],
                  [[item["name"], item.get("status", ""), item.get("text", "")] for item in check["items"]]), ""]


DESCRIPTION = """
bowtrim is one 16 Gb/s single-ended die-to-die data lane for chiplets on an organic package, built as
hard IP on the ASAP7 predictive FinFET kit. The transmitter takes an 8-bit word at 2 GHz, serialises it
through latched 2:1 stages and drives the pad from the 0.4 V rail through a 50 ohm source-series-terminated
NMOS-over-NMOS stage. An 8 GHz half-rate clock is forwarded beside the data in quadrature. The receiver
terminates the line to ground in 50 ohm, amplifies it against a reference near a quarter of vddio, and
decides at half rate on the forwarded clock, which reaches the slicers through a replica amplifier and a
buffer chain that the data path copies. Two 1:4 demultiplexers hand 8 bits back at 2 GHz.

The receive amplifier's offset is trimmed in mixed signal. A filter and a chopped comparator sense the
slicer input, and the logic (d2d_logic) integrates the decisions and sets a 3-bit coarse and a 6-bit fine
current DAC into the reference. The logic runs on a 500 MHz core clock with an APB register block and
covers 16 data lanes and the clock replica. It brings the link up (hold, calibration, word alignment, PRBS
training) and keeps the trim tracking during retraining bursts.

| Transmitter port | Direction | Use |
|---|---|---|
| d0 to d7 | in | transmit word at 2 GHz, bit 0 leaves first; the bits change together at the word launch |
| ck2, ck4, ck8 | in | serializer clocks at 2, 4 and 8 GHz, rising 375, 75 and 117 ps after the word launch (passing windows in the README, Interface) |
| ckf | in | 8 GHz clock that launches the forwarded clock, rising 31.25 ps after ck8 |
| mid, mid_clock | in | hold the data line and the clock pair at mid-level for calibration |
| pad_d, pad_cp, pad_cn | out | data pad and forwarded-clock pad pair |

| Receiver port | Direction | Use |
|---|---|---|
| pad_d, pad_cp, pad_cn | in | data pad and forwarded-clock pad pair, 50 ohm to ground |
| q0 to q7 | out | received word at 2 GHz in time order, with an arbitrary word boundary |
| ck2, ck2b | out | receive word clock, the word is read on the rising edge of ck2 |
| c0 to c2, f0 to f5 | in | coarse and fine trim codes of the data amplifier |
| cc0 to cc2, cf0 to cf5 | in | coarse and fine trim codes of the clock replica |
| chop, clk_cal | in | chopper control and the 500 MHz comparator clock |
| cmp, cmp_fc | out | calibration comparators of the data channel and the clock replica |
| clock_enable, clock_present | in, out | receive clock path enable and forwarded-clock detector |
"""

SUPPLIES = [
    ["vdd", "0.70 V, 5% either way", "core"],
    ["vddio", "0.40 V, 5% either way", "line driver and receive reference"],
    ["vdd_fc, vddio_fc", "as vdd and vddio", "forwarded-clock path, counted at one sixteenth in the lane energy"],
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lane datasheet from a sign-off run's tables.")
    parser.add_argument("--config", default="signoff/lane.toml", help="sign-off configuration (default %(default)s)")
    parser.add_argument("--build", help="run folder (default build/signoff/NAME of the configuration)")
    parser.add_argument("--output", default="doc/datasheet.md", help="datasheet to write (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        configuration = load_configuration(arguments.config)
        root = Path(arguments.config).parent.parent
        build = Path(arguments.build or root / "build" / "signoff" / configuration["name"])
        values = read_values(build / "spec" / "values.csv", configuration)
        statuses = read_statuses(build / "spec" / "table.md", configuration)
        report = read_report(build / "report.json")
        pending = read_pending(root / "signoff" / "pending")
        wireload = read_wireload(root / "doc" / "wireload.csv")
        run = identify_run(build, report)

        output = Path(arguments.output)
        plots = {}
        for name, *_ in PLOTS:
            path = root / "doc" / name
            if path.is_file():
                plots[name] = (Path(os.path.relpath(path, output.parent)).as_posix(), plot_commit(root, name))
        text = render(configuration, values, statuses, report, pending, wireload, run,
                      changed_inputs(report, root), plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(text.splitlines()[0])
    print(f"wrote {output}")
    if wireload is None:
        print("datasheet: doc/wireload.csv is missing, and the datasheet says so")
    return 0


if __name__ == "__main__":
    sys.exit(main())
