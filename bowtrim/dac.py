"""Offset DAC, trim range and receive-path trip point figures."""

import math

import numpy

FINE_CODES = 64
COARSE_CODES = 8
FINE_LSB = 0.4e-3
COARSE_STEP_LSB = 30

# A higher code lowers the reference, and the path's trip point with it.
DIRECTION = -1

# codes around mid-scale: coarse 3.5 and fine 31.5 lie between them
MIDDLE = [(3, 31), (3, 32), (4, 31), (4, 32)]

# The calibration comparator's offset is 9.1 mV (3 sigma) at its own input (comparator bench). It
# reaches the pad divided by the gain of the whole path in the hold.
COMPARATOR_3SIGMA = 9.1e-3
TRIM_SIGMAS = 4

# A downward trip above the upward one by more than this means the two directions were mixed up.
HYSTERESIS_TOLERANCE = 0.05e-3


class DacError(ValueError):
    pass


def levels(figures, prefix, count):
    """Reference levels at codes 0 to count-1, from figures named PREFIX_CODE."""
    values = []
    for code in range(count):
        name = f"{prefix}_{code}"
        if name not in figures:
            raise DacError(f"no level for {prefix} code {code}")
        values.append(float(figures[name]))
    values = numpy.array(values)
    if not numpy.all(numpy.isfinite(values)):
        raise DacError(f"a {prefix} level is not a number")
    return values


def mean_step(values):
    """End-point step in volts, positive when the DAC moves the way that DIRECTION states."""
    step = DIRECTION * (values[-1] - values[0]) / (len(values) - 1)
    if not step > 0:
        raise DacError(f"the DAC moves the reference the wrong way (mean step {step * 1e3:+.4f} mV)")
    return step


def steps(values):
    return DIRECTION * numpy.diff(values)


def dnl(values):
    """Largest |step / mean step - 1| over the codes."""
    return float(numpy.max(numpy.abs(steps(values) / mean_step(values) - 1)))


def inl(values):
    """Largest distance from the end-point line, in mean steps."""
    line = values[0] + DIRECTION * mean_step(values) * numpy.arange(len(values))
    return float(numpy.max(numpy.abs(values - line)) / mean_step(values))


def seed_figures(figures, vddio):
    """Figures of one seed's DACs from its reference levels.

    figures holds fine_0..fine_63 (coarse code 4), coarse_0..coarse_7 (fine code 31), the four
    codes around mid-scale as middle_C_F, and both ends of the range as bottom (all codes 0) and
    top (all codes 1). The centre of the trim range is the mean of the middle levels, and the reach
    is how far the codes move the reference from there, down (towards top) and up.
    """
    fine = levels(figures, "fine", FINE_CODES)
    coarse = levels(figures, "coarse", COARSE_CODES)
    lsb = mean_step(fine)
    middle = []
    for coarse_code, fine_code in MIDDLE:
        name = f"middle_{coarse_code}_{fine_code}"
        if name not in figures:
            raise DacError(f"no level for coarse {coarse_code} and fine {fine_code}")
        middle.append(float(figures[name]))
    for name in ("bottom", "top"):
        if name not in figures or not math.isfinite(figures[name]):
            raise DacError(f"no level for the {name} of the range")

    centre = float(numpy.mean(middle))
    coarse_steps = steps(coarse) / lsb
    return {"fine_lsb": lsb, "coarse_step_min_lsb": float(coarse_steps.min()),
            "coarse_step_max_lsb": float(coarse_steps.max()),
            "fine_dnl_lsb": dnl(fine), "coarse_dnl_step": dnl(coarse),
            "fine_inl_lsb": inl(fine), "coarse_inl_step": inl(coarse),
            "centre": centre, "middle_error": centre - vddio / 4,
            "reach_down": DIRECTION * (figures["top"] - centre),
            "reach_up": DIRECTION * (centre - figures["bottom"])}


def read_sweep(path, names):
    """Named columns of a sweep or transient written by wrdata with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise DacError(f"no sweep at {path}: {error}") from None
    if len(lines) < 3:
        raise DacError(f"{path} holds {max(len(lines) - 1, 0)} sweep points, two or more are needed")
    header, rows = [word.lower() for word in lines[0]], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise DacError(f"{path} has a row whose length differs from its header")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise DacError(f"{path} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise DacError(f"{path} holds a value that is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise DacError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def one_way(levels, values, rising):
    """levels and values, after a check that the levels move strictly up (rising) or down."""
    levels, values = numpy.asarray(levels, dtype=float), numpy.asarray(values, dtype=float)
    step = numpy.diff(levels)
    if len(levels) < 2 or not numpy.all(step > 0 if rising else step < 0):
        raise DacError(f"the sweep does not move strictly {'up' if rising else 'down'}")
    return levels, values


def split_triangle(levels, values):
    """Rising and falling halves of a triangle, split at its highest level and checked to move one way."""
    levels, values = numpy.asarray(levels, dtype=float), numpy.asarray(values, dtype=float)
    if len(levels) != len(values) or len(levels) < 3:
        raise DacError("a triangle needs three or more points with one value each")
    apex = int(numpy.argmax(levels))
    if apex == 0 or apex == len(levels) - 1:
        raise DacError("the triangle does not rise and fall")
    upward = one_way(levels[:apex + 1], values[:apex + 1], rising=True)
    downward = one_way(levels[apex:], values[apex:], rising=False)
    return (*upward, *downward)


def _crossing_index(levels, values):
    """Index of the first sweep point after which values change sign, in sweep order."""
    levels, values = numpy.asarray(levels, dtype=float), numpy.asarray(values, dtype=float)
    if len(levels) != len(values) or len(levels) < 2:
        raise DacError("a sweep needs two or more points with one value each")
    change = numpy.nonzero(numpy.sign(values[:-1]) * numpy.sign(values[1:]) <= 0)[0]
    change = [index for index in change if values[index] != 0 or values[index + 1] != 0]
    if not change:
        raise DacError(f"no crossing between {levels[0] * 1e3:.2f} and {levels[-1] * 1e3:.2f} mV")
    index = change[0]
    if (values[index + 1] - values[index]) * (levels[index + 1] - levels[index]) <= 0:
        raise DacError(f"the output falls as the input rises at {levels[index] * 1e3:.3f} mV")
    return levels, values, index


def crossing(levels, values):
    """Level at which values first cross zero in sweep order, rising with the level."""
    levels, values, index = _crossing_index(levels, values)
    v0, v1 = values[index], values[index + 1]
    return float(levels[index] + v0 / (v0 - v1) * (levels[index + 1] - levels[index]))


def crossing_slope(levels, values):
    """Slope of values between the two sweep points either side of the first crossing."""
    levels, values, index = _crossing_index(levels, values)
    return float((values[index + 1] - values[index]) / (levels[index + 1] - levels[index]))


def slope_about(levels, values, centre, half_width):
    """Slope of values from centre - half_width to centre + half_width, interpolated."""
    levels, values = numpy.asarray(levels, dtype=float), numpy.asarray(values, dtype=float)
    order = numpy.argsort(levels)
    levels, values = levels[order], values[order]
    if centre - half_width < levels[0] or centre + half_width > levels[-1]:
        raise DacError(f"the sweep does not reach {half_width * 1e3:g} mV either side of {centre * 1e3:.3f} mV")
    low, high = numpy.interp([centre - half_width, centre + half_width], levels, values)
    return float((high - low) / (2 * half_width))


def trip_point(upward, downward):
    """Trip point (the mean of both sweeps' crossings) and hysteresis (upward minus downward)."""
    if not (math.isfinite(upward) and math.isfinite(downward)):
        raise DacError("a trip point is not a number")
    hysteresis = upward - downward
    if hysteresis < -HYSTERESIS_TOLERANCE:
        raise DacError(f"the downward trip lies {-hysteresis * 1e3:.3f} mV above the upward one")
    return (upward + downward) / 2, hysteresis


def path_sigma(trips, nominal_trip):
    """Rms of the seeds' trip points about the nominal devices' trip point."""
    values = numpy.array(list(trips), dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)) or not math.isfinite(nominal_trip):
        raise DacError("the path sigma needs two or more finite trip points and a nominal one")
    return float(numpy.sqrt(numpy.mean((values - nominal_trip) ** 2)))


def amplifier_sigma(offsets):
    """Rms of the seeds' untrimmed offsets about zero, since the nominal amplifier has none."""
    values = numpy.array(list(offsets), dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise DacError("the offset sigma needs two or more finite offsets")
    return float(numpy.sqrt(numpy.mean(values ** 2)))


def worst(values):
    """Name and value of the entry with the largest magnitude."""
    if not values:
        raise DacError("no values to pick the worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def trim_margin(reach_down, reach_up, sigma, offset, hold_error):
    """Margin of the trim on each side, and the smaller one.

    The codes must move every die's trip point within TRIM_SIGMAS of the nominal one onto the far
    hold level. The nominal trip point lies offset above the centre of the range and the hold level
    hold_error above it, so the trip must move down by offset - hold_error, plus the spread.
    """
    if not all(math.isfinite(value) for value in (reach_down, reach_up, sigma, offset, hold_error)):
        raise DacError("a term of the trim margin is not a number")
    if not (reach_down > 0 and reach_up > 0):
        raise DacError(f"the trim does not reach both ways ({reach_down * 1e3:.2f} and {reach_up * 1e3:.2f} mV)")
    down = reach_down - (TRIM_SIGMAS * sigma + offset - hold_error)
    up = reach_up - (TRIM_SIGMAS * sigma + hold_error - offset)
    return min(down, up), down, up


def comparator_sigma(path_gain):
    """The calibration comparator's sigma referred to the pad through the path."""
    if not path_gain > 0:
        raise DacError(f"path gain {path_gain} is not positive")
    return COMPARATOR_3SIGMA / 3 / path_gain


def corner_figures(by_seed, nominal, paths, amplifier, far_hold):
    """Printed figures of one corner, voltages in mV.

    by_seed maps each seed name (and the nominal's name) to its seed_figures. paths maps the same
    names to the path's trip point at the centre codes, its hysteresis, and, for the nominal, the
    path gain near the trip. amplifier maps each seed name to the amplifier's own input-referred
    offset, plus the nominal amplifier's gain under the name gain. far_hold is the pad level of the
    far transmitter's hold.
    """
    if nominal not in by_seed or nominal not in paths:
        raise DacError("no figures for the nominal devices")
    missing = set(by_seed) ^ set(paths)
    if missing:
        raise DacError(f"DAC levels and path trip points cover different seeds: {sorted(missing)}")
    every = list(by_seed.values())
    centre = by_seed[nominal]["centre"]
    nominal_trip = paths[nominal]["trip"]
    seeds = {name: path for name, path in paths.items() if name != nominal}
    deviations = [path["trip"] - nominal_trip for path in seeds.values()]
    sigma = path_sigma([path["trip"] for path in seeds.values()], nominal_trip)
    comparator = comparator_sigma(paths[nominal]["gain"])
    total = math.hypot(sigma, comparator)
    offset = nominal_trip - centre
    hold_error = far_hold - centre
    reach_down = min(seed["reach_down"] for seed in every)
    reach_up = min(seed["reach_up"] for seed in every)
    margin, margin_down, margin_up = trim_margin(reach_down, reach_up, total, offset, hold_error)
    worst_name, worst_offset = worst({name: path["trip"] - by_seed[name]["centre"] for name, path in seeds.items()})
    offsets = {name: value for name, value in amplifier.items() if name not in (nominal, "gain")}
    amplifier_worst = worst(offsets)[1]
    figures = {
        "fine_lsb_mv": by_seed[nominal]["fine_lsb"] * 1e3,
        "fine_lsb_error_pct": max(abs(seed["fine_lsb"] / FINE_LSB - 1) for seed in every) * 100,
        "coarse_step_min_lsb": min(seed["coarse_step_min_lsb"] for seed in every),
        "coarse_step_max_lsb": max(seed["coarse_step_max_lsb"] for seed in every),
        "fine_dnl_max_lsb": max(seed["fine_dnl_lsb"] for seed in every),
        "coarse_dnl_max_step": max(seed["coarse_dnl_step"] for seed in every),
        "dnl_max_lsb": max(max(seed["fine_dnl_lsb"], seed["coarse_dnl_step"]) for seed in every),
        "inl_max_lsb": max(max(seed["fine_inl_lsb"], seed["coarse_inl_step"]) for seed in every),
        "middle_error_mv": by_seed[nominal]["middle_error"] * 1e3,
        "amplifier_gain": amplifier["gain"],
        "amplifier_sigma_mv": amplifier_sigma(offsets.values()) * 1e3,
        "amplifier_worst_mv": amplifier_worst * 1e3,
        "path_gain": paths[nominal]["gain"],
        "path_nominal_offset_mv": offset * 1e3,
        "path_mean_mv": float(numpy.mean(deviations)) * 1e3,
        "path_sigma_mv": sigma * 1e3,
        "path_worst_mv": worst_offset * 1e3,
        "path_hysteresis_max_mv": max(path["hysteresis"] for path in paths.values()) * 1e3,
        "comparator_sigma_mv": comparator * 1e3,
        "far_hold_mv": far_hold * 1e3,
        "hold_error_mv": hold_error * 1e3,
        "trim_range_mv": min(reach_down, reach_up) * 1e3,
        "trim_reach_down_mv": reach_down * 1e3,
        "trim_reach_up_mv": reach_up * 1e3,
        "trim_margin_down_mv": margin_down * 1e3,
        "trim_margin_up_mv": margin_up * 1e3,
        "trim_margin_mv": margin * 1e3,
    }
    return figures, worst_name


def settle_time(time, values, start, tolerance):
    """Time after start at which values last leave final +- tolerance (0 if they never do).

    The final value is the last sample, so the waveform must stay inside the band for the last
    quarter of the time after start at least, or it counts as not settled.
    """
    time, values = numpy.asarray(time), numpy.asarray(values)
    if len(time) < 2 or time[-1] <= start:
        raise DacError("the waveform ends before the code change")
    final = values[-1]
    outside = numpy.nonzero((time >= start) & (numpy.abs(values - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[-1] - time[last] < (time[-1] - start) / 4:
        raise DacError("the waveform has not settled by its end")

    # interpolate the crossing back into the band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = abs(values[last] - final), abs(values[last + 1] - final)
    crossing = t0 + (v0 - tolerance) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    return float(crossing - start)
