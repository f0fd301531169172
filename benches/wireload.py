#!/usr/bin/env python3
"""Lane and offset benches at the normal and at the doubled wire load, and the table of what moved."""

import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import resource
import shlex
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import spice  # noqa: E402

CONFIG = Path("signoff") / "lane.toml"
LOADS = {"normal": "0.15f", "doubled": "0.30f"}
CORNERS = {"lane": ("ss_hot", "ss_cold"), "offset": ("tt", "ss_hot", "ss_cold", "ff_cold")}
SOURCES = ("benches", "bowtrim", "channel", "circuits", "rtl", "signoff")

# figure, bench, unit, name in the table for people
FIGURES = [
    ("eye_height_mv", "lane", "mV", "Eye height at the slicer input"),
    ("eye_width_ui", "lane", "UI", "Eye width at the slicer input"),
    ("tap_eye_height_mv", "lane", "mV", "Eye height at the data delay's tap"),
    ("tap_eye_width_ui", "lane", "UI", "Eye width at the data delay's tap"),
    ("amp_eye_height_mv", "lane", "mV", "Eye height at the amplifier outputs"),
    ("amp_eye_width_ui", "lane", "UI", "Eye width at the amplifier outputs"),
    ("sampling_offset_ui", "lane", "UI", "Sampling offset from the eye centre"),
    ("energy_pj_per_bit", "lane", "pJ/bit", "Lane energy"),
    ("prbs_bits", "lane", "bits", "PRBS7 bits compared"),
    ("prbs_errors", "lane", "bits", "Bit errors"),
    ("trimmed_offset_mv", "offset", "mV", "Largest trimmed offset, 17 seeds"),
    ("untrimmed_offset_mv", "offset", "mV", "Largest untrimmed offset, 17 seeds"),
    ("no_converge_channels", "offset", "channels", "Channels flagged"),
]

COLUMNS = ["figure", "corner", "normal", "doubled", "change", "unit", "run"]
ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured|not measured)\b", re.M)
FINDINGS = re.compile(r"^Findings\n-+\n.*?(?=^\S[^\n]*\n-+\n)", re.M | re.S)
CWIRE_LINE = re.compile(r"^\s*\.param\s+cwire\s*=\s*(\S+)", re.M | re.I)


class WireloadError(RuntimeError):
    pass


@dataclass
class Run:
    """One signoff sim of one bench at one corner and one load, as found in its folder."""
    bench: str
    corner: str
    load: str
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    fault: str = ""
    cpu_minutes: float = None
    meta: dict = field(default_factory=dict)


@dataclass
class Line:
    figure: str
    label: str
    corner: str
    unit: str
    run: str
    values: dict
    limits: list
    verdicts: dict

    @property
    def change(self):
        normal, doubled = self.values["normal"], self.values["doubled"]
        if isinstance(normal, float) and isinstance(doubled, float):
            return doubled - normal
        return None


def number(value):
    return f"{value:.6g}"


# logs

def signoff_rows(text):
    """Status word of every row that signoff sim printed, by row name."""
    return {name: status for name, status in ROW_LINE.findall(text)}


def summary_fault(text, bench, corner):
    """Why signoff sim's summary line of the run is not a list of figures, or '' when it is."""
    found = re.search(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:]*: (.*)$", text, re.M)
    if not found:
        return f"signoff sim printed no summary of {bench} at {corner}"
    if not re.match(r"\w+=", found[1]):
        return found[1].strip()
    return ""


def deck_loads(folder):
    """Every wire load that the decks under folder set, by value."""
    loads = {}
    for deck in sorted(Path(folder).rglob("*.sp")):
        for value in CWIRE_LINE.findall(deck.read_text(errors="replace")):
            loads.setdefault(value, []).append(deck)
    return loads


def unscaled_wires(circuits=ROOT / "circuits"):
    """Every capacitor of the lane's circuits that the doubled load would leave as it is, unless it is
    a device capacitor marked as such (bowtrim/spice.py, wire_faults)."""
    return [f"{path.name}: {fault}" for path in sorted(Path(circuits).glob("*.sp"))
            for fault in spice.wire_faults(path.read_text())]


def read_run(folder, bench, corner, load):
    """A run's figures, signoff's row verdicts and its fault, from its folder."""
    folder = Path(folder)
    run = Run(bench, corner, load)
    info = folder.with_suffix(".json")
    if not info.exists():
        run.fault = f"no record of the run at {info}"
        return run
    run.meta = json.loads(info.read_text())
    log = folder.with_suffix(".log")
    command_log = folder / "spec" / bench / corner / "command.log"
    if not log.exists() or not command_log.exists():
        run.fault = f"missing {log if not log.exists() else command_log}"
        return run

    text = log.read_text(errors="replace")
    run.figures = spice.figures(command_log.read_text(errors="replace"))
    run.rows = signoff_rows(text)
    run.cpu_minutes = run.figures.get("cpu_minutes")

    # the environment reaches the bench only if signoff passes it on, so every deck is checked
    loads = deck_loads(folder / "spec" / bench / corner)
    faults = [summary_fault(text, bench, corner)]
    if set(loads) != {LOADS[load]}:
        faults.append(f"decks set cwire to {sorted(loads) or 'nothing'}, {LOADS[load]} expected")
    if run.meta.get("returncode") not in (0, 1):
        faults.append(f"signoff sim exited with {run.meta.get('returncode')}")
    run.fault = "; ".join(fault for fault in faults if fault)
    return run


# limits

def spec_rows(config=ROOT / CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    table = tomllib.loads(Path(config).read_text())
    included = table.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / path)
    return rows + table.get("spec", [])


def applicable(rows, bench, figure, corner):
    """Rows that hold figure at corner, stretch rows left out."""
    return [row for row in rows if row.get("figure") == f"{bench}.{figure}" and not row.get("stretch")
            and corner in row.get("corners", [corner])]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"{low:g} or more" if low is not None else f"{high:g} or less"


# table

def build_table(runs, rows):
    """Table lines, the problems that fail the target and the rows missed, from runs keyed by (name, load)."""
    lines, problems, misses = [], [], []
    for bench, corners in CORNERS.items():
        for corner in corners:
            name = f"{bench}_{corner}"
            for load in LOADS:
                if (name, load) not in runs:
                    problems.append(f"{name} has no run at the {load} load")
                elif runs[name, load].fault:
                    problems.append(f"{name} at the {load} load: {runs[name, load].fault}")
            pair = [runs[name, load].meta for load in LOADS if (name, load) in runs]
            if len({meta.get("sources") for meta in pair}) > 1:
                problems.append(f"{name} ran on other sources at the normal load than at the doubled load")
            moved = sorted({path for meta in pair for path in meta.get("changed", [])})
            if moved:
                problems.append(f"{name} saw {', '.join(moved)} change while it ran")

    for figure, bench, unit, label in FIGURES:
        for corner in CORNERS[bench]:
            name = f"{bench}_{corner}"
            limits = applicable(rows, bench, figure, corner)
            values, verdicts = {}, {}
            for load in LOADS:
                run = runs.get((name, load))
                if run is None or run.fault:
                    values[load] = "failed run"
                    verdicts[load] = []
                    continue
                if figure not in run.figures:
                    values[load] = "missing"
                    problems.append(f"{figure} missing from {name} at the {load} load")
                else:
                    values[load] = run.figures[figure]
                verdicts[load] = [(row["name"], run.rows.get(row["name"], "not judged")) for row in limits]
                for row_name, status in verdicts[load]:
                    if status == "not judged":
                        problems.append(f"signoff sim printed no verdict of row {row_name} in {name} at the {load} load")
                    elif status == "missed":
                        misses.append(f"{row_name} at {corner} with the {load} load")
            lines.append(Line(figure, label, corner, unit, name, values, limits, verdicts))
    return lines, problems, misses


def csv_rows(lines):
    rows = []
    for line in lines:
        cells = {load: number(value) if isinstance(value, float) else value for load, value in line.values.items()}
        change = "" if line.change is None else f"{line.change:+.4g}"
        rows.append([line.figure, line.corner, cells["normal"], cells["doubled"], change, line.unit, line.run])
    return rows


def write_csv(lines, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(csv_rows(lines))


def cell(line, load):
    value = line.values[load]
    text = number(value) if isinstance(value, float) else value
    marks = [f"{name} {status}" for name, status in line.verdicts[load] if status != "met"]
    return text + (f" ({', '.join(marks)})" if marks else "")


def wrap(text):
    """A paragraph in lines of 104 characters at most, never broken inside a literal."""
    kept = re.sub(r"``.*?``", lambda literal: literal[0].replace(" ", "\0"), text)
    return textwrap.fill(kept, 104).replace("\0", " ")


def uncommitted(record):
    return f" with changes not yet committed in {', '.join(record['dirty'])}" if record["dirty"] else ""


def list_table(header, body, indent="   "):
    text = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + body:
        text.append(f"{indent}* - {row[0]}")
        text += [f"{indent}  - {entry}" for entry in row[1:]]
    return "\n".join(text)


def rst_text(lines, problems, misses, runs, record, findings=""):
    body = []
    for line in lines:
        change = "" if line.change is None else f"{line.change:+.4g}"
        limit = ", ".join(f"{limit_text(row)} ({row['name']})" for row in line.limits) or "none"
        body.append([f"{line.label} ({line.unit})", line.corner, cell(line, "normal"), cell(line, "doubled"),
                     change, limit])
    table = list_table(["Figure", "Corner", "0.15 fF", "0.30 fF", "Change", "Limit"], body)

    run_body = []
    for (name, load), run in runs.items():
        cpu = "" if run.cpu_minutes is None else f"{run.cpu_minutes:.3g}"
        run_body.append([name, f"{load} ({LOADS[load]})", cpu, run.fault or "complete",
                         f"``build/wireload/{load}/{name}``"])
    run_table = list_table(["Run", "Load", "CPU minutes", "Outcome", "Folder"], run_body)

    if problems:
        outcome = ("The sweep is not complete, and the table marks what is missing. These runs failed or "
                   "could not be compared:\n\n" + "\n".join(f"- {problem}" for problem in problems))
        if misses:
            outcome += "\n\nThese rows were missed: " + "; ".join(misses) + "."
    elif misses:
        outcome = "Every figure was measured, and these rows were missed: " + "; ".join(misses) + "."
    else:
        outcome = ("Every figure was measured, and every row of the specification and of the project "
                   "that applies at these corners was met at both loads.")
    total = sum(run.cpu_minutes or 0 for run in runs.values())
    started = (f"The runs started on {record['date']} on commit {record['commit']}{uncommitted(record)}, "
               f"with the command ``{record['command']}``.")
    cpu = (f" The runs kept took {total:.3g} CPU minutes in all, as the benches print them, and a run "
           "that stopped early printed none.")
    for again in record.get("reruns", []):
        started += (f" {' and '.join(again['runs'])} ran again on {again['date']} on commit {again['commit']}"
                    f"{uncommitted(again)}, with ``{again['command']}``.")

    return f"""Wire load
=========

Every net in the lane's circuits carries a capacitor of cwire × cscale to ground in the block that
drives it, with cwire at 0.15 fF. The longer wires, the clock spine with the local buffers' stubs,
its run wire and the data delay's copy of the spine, scale with wirefactor, cwire over 0.15 fF, so
the one setting doubles every wire of the lane; a capacitor that is no wire (a pad, a filter,
coupling, decoupling, degeneration, a gate load copied as a capacitor) is marked device, and the
target fails on any capacitor that is neither. Nothing analog is drawn on ASAP7, so there are no
extracted parasitics to check that estimate against. Instead we double every wire load and see how
the lane's margins move. The benches read the load from the environment variable BOWTRIM_CWIRE, and the block
simulations behind the model read it too, so the model's parameters and the trim codes that the logic
finds on it follow the doubled load.

``make wireload`` runs the lane bench at ss_hot and ss_cold and the offset bench at all four corners,
each through ``signoff sim`` once at 0.15 fF and once at 0.30 fF. The two runs of a bench and corner
start together from the same sources, and ``JOBS`` (2) sets how many runs go at once. The target
writes this page and ``doc/wireload.csv``. A figure missing from a run's log fails the target, and the
table still carries the rest. The verdicts are signoff's own on the rows that apply at each corner,
and a row missed at either load is marked in the table.

Results
-------

{wrap(outcome) if not problems else outcome}

{table}

The change is the figure at 0.30 fF minus the figure at 0.15 fF. All figures are schematic.

{findings}Runs
----

{wrap(started + cpu)}

{run_table}
"""


# runs

def source_digests():
    """Digest of every source file as it is on disk, tracked or not, by path."""
    names = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "--", *SOURCES],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    return {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest() for name in sorted(set(names))
            if (ROOT / name).is_file()}


def fingerprint(digests):
    return hashlib.sha256(json.dumps(digests, sort_keys=True).encode()).hexdigest()[:16]


def git_record(command):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    dirty = sorted(line[3:] for line in status.splitlines() if line.strip())
    return {"commit": commit, "dirty": dirty, "command": command,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}


def simulate(bench, corner, load, out, sources):
    """signoff sim of one bench at one corner with the load in the environment; writes log and record."""
    folder = out / load / f"{bench}_{corner}"
    folder.parent.mkdir(parents=True, exist_ok=True)
    argv = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    record = {"argv": argv, "cwire": LOADS[load], "sources": sources,
              "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    print(f"start {bench} at {corner}, {load} load", flush=True)
    with open(folder.with_suffix(".log"), "w") as log:
        done = subprocess.run(argv, cwd=ROOT, env=dict(os.environ, BOWTRIM_CWIRE=LOADS[load]), stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    record |= {"returncode": done.returncode,
               "finished": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    print(f"done {bench} at {corner}, {load} load, exit {done.returncode}", flush=True)
    return folder, record


def simulate_pair(bench, corner, out):
    """Both loads of one bench and corner at once, from the same sources."""
    before = source_digests()
    with ThreadPoolExecutor(len(LOADS)) as pool:
        done = list(pool.map(lambda load: simulate(bench, corner, load, out, fingerprint(before)), LOADS))
    after = source_digests()
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    for folder, record in done:
        folder.with_suffix(".json").write_text(json.dumps(record | {"changed": changed}, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)))
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wireload")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "wireload.csv")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc" / "wireload.rst")
    parser.add_argument("--only", help="run these again, such as lane_ss_cold,offset_tt, and keep the others")
    parser.add_argument("--table-only", action="store_true", help="rebuild the table from the runs already made")
    args = parser.parse_args()
    out = args.out.resolve()

    # both loads must be capacitances before anything runs
    for value in LOADS.values():
        os.environ["BOWTRIM_CWIRE"] = value
        spice.cwire()
    os.environ.pop("BOWTRIM_CWIRE")

    record_path = out / "record.json"
    pairs = [(bench, corner) for bench, corners in CORNERS.items() for corner in corners]
    if args.only:
        chosen = args.only.split(",")
        if unknown := set(chosen) - {f"{bench}_{corner}" for bench, corner in pairs}:
            raise WireloadError(f"no run named {', '.join(sorted(unknown))}")
        pairs = [(bench, corner) for bench, corner in pairs if f"{bench}_{corner}" in chosen]
    if not args.table_only:
        command = f"make wireload JOBS={args.jobs}" if os.environ.get("MAKELEVEL") else shlex.join(
            [".venv/bin/python", "benches/wireload.py", *sys.argv[1:]])
        out.mkdir(parents=True, exist_ok=True)
        if args.only:
            if not record_path.exists():
                raise WireloadError(f"no sweep in {out} to run {args.only} again in")
            record = json.loads(record_path.read_text())
            record.setdefault("reruns", []).append(git_record(command) | {"runs": chosen})
        else:
            record = git_record(command)
        record_path.write_text(json.dumps(record, indent=1) + "\n")

        # A normal and a doubled run go together and start from the same sources, since other work
        # may change the tree between them.
        with ThreadPoolExecutor(max(1, args.jobs // len(LOADS))) as pool:
            list(pool.map(lambda pair: simulate_pair(*pair, out), pairs))
    if not record_path.exists():
        raise WireloadError(f"no record of a sweep in {out}")

    runs = {(f"{bench}_{corner}", load): read_run(out / load / f"{bench}_{corner}", bench, corner, load)
            for bench, corners in CORNERS.items() for corner in corners for load in LOADS}
    lines, problems, misses = build_table(runs, spec_rows())
    problems += [f"a wire that the doubled load leaves as it is: {fault}" for fault in unscaled_wires()]
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    write_csv(lines, args.csv)
    # findings written on these runs stay with them, and a new run drops them
    findings = ""
    if args.table_only and args.rst.exists():
        found = FINDINGS.search(args.rst.read_text())
        findings = found[0] if found else ""
    args.rst.write_text(rst_text(lines, problems, misses, runs, json.loads(record_path.read_text()), findings))

    for miss in misses:
        print(f"row missed: {miss}")
    for problem in problems:
        print(f"wireload failed: {problem}", file=sys.stderr)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.3g}")
    print(f"wrote {args.csv} and {args.rst}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
