"""Corner headers and a checked ngspice runner for the project's own block benches."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
CROSSINGS = ROOT / "bowtrim" / "crossings.toml"

# ngspice prints these when a run is worthless; ASAP7 aborts still exit 0
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


# The trimmed reference between its middle codes, as a share of vddio (circuits/reference.sp). Benches
# that stand a source in for the reference hold it here.
REFERENCE_RATIO = 0.2175


class SimulationError(RuntimeError):
    pass


WIRE_LOAD = "0.15f"
CAPACITANCE = re.compile(r"(\d+\.?\d*|\.\d+)(?:e([-+]?\d+))?([fpn]?)f?", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def cwire():
    """Wire load of every net, from BOWTRIM_CWIRE as ngspice reads it (0.15f unless set)."""
    text = os.environ.get("BOWTRIM_CWIRE", WIRE_LOAD).strip()
    match = CAPACITANCE.fullmatch(text)
    if not match:
        raise ValueError(f"BOWTRIM_CWIRE={text!r} is not a capacitance such as 0.30f")

    # A bare number is in farads to ngspice, so 0.3 would hang 0.3 F on every net.
    farads = float(match[1]) * 10 ** int(match[2] or 0) * SCALE[match[3].lower()]
    if not 0 <= farads < 1e-12:
        raise ValueError(f"BOWTRIM_CWIRE={text!r} is {farads:.3g} F, outside 0 to 1 pF")
    return text


# A wire capacitor longer than a net's own stub (the clock spine, its run wire, the local buffers'
# stubs and the data delay's copy of them) scales with wirefactor, set in its subcircuit as
# cwire over the normal load, so that BOWTRIM_CWIRE alone doubles every wire of the lane. A device
# capacitor (a pad, a filter, coupling, decoupling, degeneration, a pump, a gate load copied as a
# capacitor) carries a comment that starts with "device:" and no wire factor.
WIRE_FACTOR = "{cwire/0.15f}"
WIRE_TERM = re.compile(r"\b(cwire|wirefactor)\b", re.I)
WIRE_FACTOR_LINE = re.compile(r"^\s*\.param\s+wirefactor\s*=\s*(\S+)", re.I | re.M)


def capacitors(text):
    """(name, value, comment) of every capacitor element line of a netlist."""
    found = []
    for line in text.splitlines():
        if not re.match(r"^[cC]\w*\s", line):
            continue
        code, _, comment = line.partition("$")
        fields = code.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor line with no value: {line!r}")
        found.append((fields[0], " ".join(fields[3:]), comment.strip()))
    return found


def capacitor_kind(value, comment):
    """'wire', 'device', or why a capacitor is neither or both."""
    wire = bool(WIRE_TERM.search(value))
    device = comment.lower().startswith("device:")
    if wire and device:
        return "both a wire factor and a device mark"
    if wire:
        return "wire"
    if device:
        return "device"
    return "neither a wire factor nor a device mark"


def wire_faults(text):
    """Every capacitor of a netlist that is not cleanly a wire or a device capacitor, and any
    wirefactor that is not cwire's."""
    found = capacitors(text)
    problems = [f"{name} ({value}): {kind}" for name, value, comment in found
                if (kind := capacitor_kind(value, comment)) not in ("wire", "device")]
    settings = WIRE_FACTOR_LINE.findall(text)
    if any("wirefactor" in value.lower() for _, value, _ in found) and not settings:
        problems.append("wirefactor used but not set")
    problems += [f"wirefactor set to {value}, not {WIRE_FACTOR}" for value in settings if value != WIRE_FACTOR]
    return problems


def corners():
    """The locked corners, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def crossings():
    """Crossings of the specification's ranges that the locked corners leave out, by name."""
    table = tomllib.loads(CROSSINGS.read_text())
    return {corner["name"]: corner for corner in table["crossing"]}


def corner(name):
    """A locked corner or a crossing."""
    found = corners() | crossings()
    if name not in found:
        raise KeyError(f"no corner or crossing named {name}")
    return found[name]


def header(corner_name, pdk_root=None):
    """Models, temperature and corner parameters, as signoff writes them for a command bench."""
    settings = corner(corner_name)
    root = pdk_root or os.environ["PDK_ROOT"]
    lines = [f".include {root}/asap7/models/ngspice/7nm_{settings['process'].upper()}.pm",
             ".option seed=1",
             f".temp {settings['temp']}",
             f".param vdd={settings['vdd']}"]
    params = dict(settings.get("params", {}))
    params.setdefault("vddio_far", params.get("vddio"))
    lines += [f".param {name}={value}" for name, value in params.items() if value is not None]
    return "\n".join(lines) + "\n"


def spiceinit(folder, pdk_root=None):
    root = pdk_root or os.environ["PDK_ROOT"]
    text = "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {root}/asap7/models/osdi/bsimcmg.osdi",
                      f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck_path, folder, minutes=30):
    """Run one deck in batch mode in its own folder; return the log text, or raise on any fatal line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {deck_path}") from error
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    bad = [line for line in text.splitlines() if FATAL.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {done.returncode}): "
                              f"{bad[:2]}; log in {folder / 'ngspice.log'}")
    return text


def figures(text):
    """Every 'name = number' line of a log, the last value of each name winning."""
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def bench_inputs(bench, corner, folder, own_inputs):
    """Run folder, corner header and cell netlist of a command bench.

    Under signoff they are the ones it hands over; outside it the bench makes its own, in folder or
    in build/BENCH/CORNER.
    """
    if os.environ.get("SIGNOFF_DIR"):
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    folder = Path(folder or ROOT / "build" / bench / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = own_inputs(folder, corner)
    return folder, header, cells


def block_inputs(blocks, kit_cells=()):
    """An own_inputs for bench_inputs: the corner header and the named blocks' netlists, kit cells last."""
    from bowtrim import kitcells

    def own_inputs(folder, corner):
        header_path = folder / "header.spice"
        header_path.write_text(header(corner))
        cells = folder / "cells.spice"
        text = "\n".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in blocks) + "\n"
        if kit_cells:
            text += kitcells.netlist(list(kit_cells))
        cells.write_text(text)
        return header_path, cells
    return own_inputs
