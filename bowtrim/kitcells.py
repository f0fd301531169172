"""Kit standard cells for plain ngspice decks, with N devices for the OSDI models."""

import os
import re
from pathlib import Path

KIT_CELL = re.compile(r"\b(\w+_ASAP7_75t_[RLS]L?)\b", re.I)


def _subcircuits(path):
    blocks, name, lines = {}, None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name.lower()] = lines
                name = None
    return blocks


def _for_ngspice(line):
    # MOS cards become OSDI instances: N prefix, no W (the fin count sets it)
    if line[:1] and line[:1] in "Mm":
        line = "N" + line
        line = re.sub(r"\s+W=\S+", "", line)
    return line


def netlist(names, pdk_root=None):
    """The text of the named kit cells and every subcircuit under them."""
    root = pdk_root or os.environ["PDK_ROOT"]
    found = {}
    for flavour in ("R", "L", "SL"):
        found |= {key: value for key, value in _subcircuits(f"{root}/asap7/netlist/asap7sc7p5t_28_{flavour}.sp").items()
                  if key not in found}
    out, done = [], set()

    def add(name):
        key = name.lower()
        if key in done:
            return
        if key not in found:
            raise KeyError(f"no kit cell {name}")
        done.add(key)
        for line in found[key]:
            words = line.split()
            if words and words[0][:1] in "Xx" and words[-1].lower() in found:
                add(words[-1])
            if words and words[0].lower().startswith("+") and words[-1].lower() in found:
                add(words[-1])
        out.extend(_for_ngspice(line) for line in found[key] if not line.startswith("*"))

    for name in names:
        add(name)
    return "\n".join(out) + "\n"


def named_in(text):
    return sorted({match.upper().replace("_ASAP7_75T_", "_ASAP7_75t_") for match in KIT_CELL.findall(text)})
