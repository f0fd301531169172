"""Fixed-seed offset figures: trip points against the far hold level, DAC bit weights and decision trips."""

import math
import re

import numpy

from bowtrim import dac

COARSE_BITS = 3
FINE_BITS = 6


class OffsetError(ValueError):
    pass


def subcircuit(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise OffsetError(f"the netlist holds {len(starts)} subcircuits named {name}, one expected")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[starts[0]:index + 1])
    raise OffsetError(f"subcircuit {name} has no .ends line")


def renamed_copy(text, name, new_name):
    """A copy of subcircuit name under new_name, for an instance that needs its own mismatch."""
    lines = subcircuit(text, name).split("\n")
    lines[0] = re.sub(rf"(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new_name}", lines[0], flags=re.I)
    lines[-1] = re.sub(rf"(\.ends)(\s+{re.escape(name)}\b)?", rf"\g<1> {new_name}", lines[-1], flags=re.I)
    return "\n".join(lines)


def replace_once(text, old, new):
    count = text.count(old)
    if count != 1:
        raise OffsetError(f"{count} places to replace in a deck, one expected: {old.splitlines()[0]!r}")
    return text.replace(old, new)


def bit_weights(figures, prefix, bits):
    """Reference drop of each DAC bit, bit 0 first, from PREFIX_base and PREFIX_bit_B levels."""
    names = [f"{prefix}_base"] + [f"{prefix}_bit_{bit}" for bit in range(bits)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise OffsetError(f"no level for {', '.join(missing)}")
    values = [float(figures[name]) for name in names]
    if not all(math.isfinite(value) for value in values):
        raise OffsetError(f"a {prefix} level is not a number")
    weights = tuple(dac.DIRECTION * (value - values[0]) for value in values[1:])
    for bit, weight in enumerate(weights):
        if not weight > 0:
            raise OffsetError(f"{prefix} bit {bit} moves the reference the wrong way ({weight * 1e3:+.4f} mV)")
    return weights


def search_trip(low, high, start_low, start_high):
    """Trip point from the last bounds of a binary search, which must have moved off both starts."""
    values = (low, high, start_low, start_high)
    if not all(math.isfinite(value) for value in values):
        raise OffsetError("a search bound is not a number")
    if not start_low < start_high:
        raise OffsetError("the search range is empty")
    if low == start_low or high == start_high:
        raise OffsetError(f"the trip lies at the end of the search range "
                          f"({start_low * 1e3:+.2f} to {start_high * 1e3:+.2f} mV)")
    if not start_low < low <= high < start_high:
        raise OffsetError("the search bounds crossed")
    return (low + high) / 2


def comparator_offset(straight, crossed):
    """The comparator's own offset and the chopper's residual, from the trips in both chop phases.

    Each trip is the filter output's difference at which the decision flips. The crossed phase sees
    its input inverted, so the comparator's own trip changes sign between the phases and the
    chopper's does not. The offset is the level added to the comparator's input, the negative of
    its trip, as the model carries it.
    """
    if not (math.isfinite(straight) and math.isfinite(crossed)):
        raise OffsetError("a comparator trip is not a number")
    return (crossed - straight) / 2, (straight + crossed) / 2


def swing(values):
    """Half the peak-to-peak of a differential signal that must reach both signs."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise OffsetError("the swing needs two or more finite values")
    if not (values.max() > 0 > values.min()):
        raise OffsetError("the differential signal does not reach both signs")
    return float(values.max() - values.min()) / 2


def largest(values):
    """Name and value of the entry with the largest magnitude."""
    if not values:
        raise OffsetError("no values to pick the largest from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise OffsetError(f"the value of {name} is not a number")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def corner_figures(untrimmed, trimmed, slicers, comparators, hysteresis):
    """Printed figures of one corner in mV, and the seed with the largest trimmed offset.

    untrimmed and trimmed map each seed to its trip point minus the far hold level, slicers to the
    trips of both slicers, comparators to the comparator's own offset, and hysteresis to the path's
    hysteresis, all in volts.
    """
    names = set(untrimmed)
    for table, what in ((trimmed, "trimmed offsets"), (slicers, "slicer offsets"),
                        (comparators, "comparator offsets"), (hysteresis, "hysteresis")):
        if set(table) != names:
            raise OffsetError(f"the {what} cover other seeds than the untrimmed offsets: "
                              f"{sorted(set(table) ^ names)}")
    every_slicer = {}
    for name, trips in slicers.items():
        if len(trips) != 2:
            raise OffsetError(f"seed {name} has {len(trips)} slicer offsets, two expected")
        every_slicer |= {f"{name}/{index}": trip for index, trip in enumerate(trips)}
    worst, _ = largest(trimmed)
    figures = {
        "trimmed_offset_mv": abs(largest(trimmed)[1]) * 1e3,
        "untrimmed_offset_mv": abs(largest(untrimmed)[1]) * 1e3,
        "slicer_offset_mv": abs(largest(every_slicer)[1]) * 1e3,
        "comparator_offset_mv": abs(largest(comparators)[1]) * 1e3,
        "path_hysteresis_max_mv": max(hysteresis.values()) * 1e3,
    }
    return figures, worst


def seed_line(name, codes, untrimmed, trimmed, predicted):
    """One seed's codes and offsets as a text line that carries no figure."""
    return (f"seed {name}: coarse {codes[0]} fine {codes[1]}, untrimmed {untrimmed * 1e3:+.3f} mV, "
            f"trimmed {trimmed * 1e3:+.3f} mV, model {predicted * 1e3:+.3f} mV")
