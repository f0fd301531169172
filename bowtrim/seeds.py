"""Named seeds of the mismatch benches.

Benches and documents print the names; the numbers only seed numpy's generator.
"""

SEEDS = {
    "amber": 3511,
    "basalt": 7207,
    "cedar": 1289,
    "delta": 9043,
    "ember": 4421,
    "fjord": 6133,
    "granite": 2857,
    "harbor": 8329,
    "indigo": 5171,
    "juniper": 3989,
    "kestrel": 7681,
    "lumen": 1597,
    "meadow": 6947,
    "nickel": 2243,
    "orchid": 8861,
    "pebble": 4733,
    "quartz": 9677,
}

NAMES = list(SEEDS)


def number(name):
    """The integer behind a seed name; an unknown name is an error."""
    if name not in SEEDS:
        raise KeyError(f"no seed named {name!r}; the names are {', '.join(NAMES)}")
    return SEEDS[name]
