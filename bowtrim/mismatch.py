"""Threshold mismatch on the devices of named subcircuits, from a named seed.

Each device gets the BSIM-CMG instance parameter delvtrand, drawn from a normal distribution with
sigma = 30 mV / sqrt(nfin * m). A positive delvtrand lowers the magnitude of the threshold of both
NMOS and PMOS devices (checked in ngspice 45 on nmos_lvt and pmos_lvt: +30 mV moved vth from
0.292 to 0.262 V and from -0.266 to -0.236 V), so it makes the device stronger.

A device's value depends only on the seed, its subcircuit and its own name, so the order of the
netlist does not matter and the same seed gives the same offsets in a signoff netlist and in the
concatenated circuits. The offsets live in the subcircuit definition, so every instance of a
subcircuit shares one set of offsets. A bench that needs independent instances (the data amplifier
and the clock replica, say) must give each its own renamed copy of the subcircuit first.
"""

import math
import re
import zlib

import numpy

from bowtrim import seeds

SIGMA_ONE_FIN = 0.030
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MismatchError(ValueError):
    pass


def sigma(nfin, multiplier=1):
    """Threshold sigma in volts of a device with nfin fins and multiplier m."""
    if nfin < 1 or multiplier < 1:
        raise MismatchError(f"a device needs at least one fin, got nfin={nfin} m={multiplier}")
    return SIGMA_ONE_FIN / math.sqrt(nfin * multiplier)


def _count(body, name, default=None):
    found = re.findall(rf"(?<![\w.]){name}\s*=\s*(\S+)", body, re.I)
    if not found:
        if default is None:
            raise MismatchError(f"device without {name}: {body.strip()}")
        return default
    if len(found) > 1:
        raise MismatchError(f"device with {name} given twice: {body.strip()}")
    match = re.fullmatch(r"(\d+(?:\.\d*)?)(meg|[fpnumkg])?", found[0], re.I)
    if not match:
        raise MismatchError(f"device whose {name} is not a number: {body.strip()}")
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if value != round(value) or value < 1:
        raise MismatchError(f"device whose {name} is not a whole count: {body.strip()}")
    return int(round(value))


def offset(seed_name, subcircuit, device, nfin, multiplier=1):
    """The delvtrand value in volts of one device under one seed."""
    key = zlib.crc32(f"{subcircuit.lower()}/{device.lower()}".encode())
    generator = numpy.random.default_rng([seeds.number(seed_name), key])
    return float(generator.standard_normal()) * sigma(nfin, multiplier)


def apply(text, seed_name, subcircuits):
    """The netlist text with delvtrand on every device line of the named subcircuits.

    Returns (text, offsets), offsets mapping 'subcircuit/device' to its value in volts. Lines outside
    those subcircuits are left exactly as they are. A named subcircuit that is missing, a device line
    without a whole nfin, or a device that already carries delvtrand is an error.
    """
    wanted = {name.lower() for name in subcircuits}
    seeds.number(seed_name)
    lines = text.split("\n")
    offsets, found, current = {}, set(), None

    # a device line may continue on '+' lines, so each device is handled as a group of lines
    index = 0
    while index < len(lines):
        words = lines[index].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower() if len(words) > 1 and words[1].lower() in wanted else None
            if current:
                found.add(current)
            index += 1
            continue
        if keyword == ".ends":
            current = None
            index += 1
            continue
        if current is None or not words or keyword[0] != "n":
            index += 1
            continue

        last = index
        while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
            last += 1
        group = lines[index:last + 1]
        body = " ".join(line.split("$")[0].lstrip("+ ") if number else line.split("$")[0]
                        for number, line in enumerate(group))
        if re.search(r"(?<![\w.])delvtrand\s*=", body, re.I):
            raise MismatchError(f"device already carries delvtrand: {body.strip()}")
        nfin = _count(body, "nfin")
        multiplier = _count(body, "m", default=1)
        device = words[0]
        value = offset(seed_name, current, device, nfin, multiplier)
        offsets[f"{current}/{device.lower()}"] = value

        # the value goes before any trailing '$' comment of the group's last line
        code, dollar, comment = lines[last].partition("$")
        lines[last] = f"{code.rstrip()} delvtrand={value:.6e}" + (f"   {dollar}{comment}" if dollar else "")
        index = last + 1

    missing = wanted - found
    if missing:
        raise MismatchError(f"no subcircuit named {', '.join(sorted(missing))} in the netlist")
    return "\n".join(lines), offsets
