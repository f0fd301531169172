"""The junction rule that every device line in circuits/ carries, and its check.

Each source and drain is a strip of merged epitaxy one fin pitch wide per fin and one gate spacing
long (ASAP7 PDK Design Rule Manual, section 3.3 FIN design rules, FIN.S.1, and section 3.4 GATE
design rules, GATE.S.1 and GATE.S.2). Its perimeter counts the three edges away from the gate,
because the edge under the gate is the channel, not a junction sidewall. BSIM-CMG then applies its
default CJS and CJSWS, since the kit's cards set none.
"""

import re
from pathlib import Path

FIN_PITCH = 27e-9
GATE_SPACE = 34e-9

RULE_LINES = [".func sd_area(fins) {fins*27n*34n}", ".func sd_perimeter(fins) {fins*27n+68n}"]
JUNCTION = {"asej": "sd_area", "adej": "sd_area", "psej": "sd_perimeter", "pdej": "sd_perimeter"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def area(fins):
    return fins * FIN_PITCH * GATE_SPACE


def perimeter(fins):
    return fins * FIN_PITCH + 2 * GATE_SPACE


def _number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate_rule(line, fins):
    """Value of a '.func name(fins) {expression}' line for a fin count; only * and + occur."""
    match = re.fullmatch(r"\.func\s+(\w+)\(fins\)\s+\{(.+)\}", line.strip())
    if not match:
        raise ValueError(f"not a junction rule line: {line}")
    total = 0.0
    for term in match.group(2).split("+"):
        product = 1.0
        for factor in term.split("*"):
            product *= fins if factor.strip() == "fins" else _number(factor.strip())
        total += product
    return match.group(1), total


def device_problems(text, source="netlist"):
    """Every device line without the four junction parameters, or with a fin count other than its own."""
    problems = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("N", "n"):
            continue
        body = line.split("$")[0]
        fins = re.search(r"\bnfin=(\d+)\b", body)
        if not fins:
            problems.append(f"{source}:{number}: device without nfin")
            continue
        for name, function in JUNCTION.items():
            found = re.search(rf"\b{name}=\{{{function}\((\d+)\)\}}", body, re.I)
            if not found:
                problems.append(f"{source}:{number}: {name} missing or not {function}(nfin)")
            elif found.group(1) != fins.group(1):
                problems.append(f"{source}:{number}: {name} takes {found.group(1)} fins, the device has {fins.group(1)}")
    return problems


def rule_problems(text, source="netlist"):
    """Every subcircuit with devices must define the rule exactly as stated."""
    problems = []
    for block in re.findall(r"^\.subckt\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        name = block.split()[1]
        has_devices = any(line[:1] in ("N", "n") for line in block.splitlines())
        if not has_devices:
            continue
        for rule in RULE_LINES:
            if rule not in block.splitlines():
                problems.append(f"{source}: {name} lacks '{rule}'")
    return problems


def check_folder(folder):
    problems = []
    for path in sorted(Path(folder).glob("*.sp")):
        text = path.read_text()
        problems += device_problems(text, path.name) + rule_problems(text, path.name)
    return problems
