"""Offset DAC and trim-range figures from the reference voltage at every code.

Both DACs sink or source current into the amplifier's reference, so a step of the reference is a
step of the input-referred offset. A higher code lowers the reference (DIRECTION = -1), which the
slicers see as a higher pad.
"""

import math

import numpy

FINE_CODES = 64
COARSE_CODES = 8
FINE_LSB = 0.4e-3
COARSE_STEP_LSB = 30
DIRECTION = -1

# codes around mid-scale: coarse 3.5 and fine 31.5 lie between them
MIDDLE = [(3, 31), (3, 32), (4, 31), (4, 32)]

# Trim budget terms that come from other benches. The hold level sits 10.6 mV below the reference at
# ss_hot through the channel (lane bench), the worst of the four corners, and the calibration
# comparator's offset is 9.1 mV (3 sigma) at its own input (comparator bench).
HOLD_ERROR = 10.6e-3
COMPARATOR_3SIGMA = 9.1e-3
TRIM_SIGMAS = 4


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
    top (all codes 1).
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

    quarter = vddio / 4
    reach = min(DIRECTION * (figures["top"] - quarter), DIRECTION * (quarter - figures["bottom"]))
    coarse_steps = steps(coarse) / lsb
    return {"fine_lsb": lsb, "coarse_step_min_lsb": float(coarse_steps.min()),
            "coarse_step_max_lsb": float(coarse_steps.max()),
            "fine_dnl_lsb": dnl(fine), "coarse_dnl_step": dnl(coarse),
            "fine_inl_lsb": inl(fine), "coarse_inl_step": inl(coarse),
            "middle_error": float(numpy.mean(middle)) - quarter, "reach": reach}


def amplifier_sigma(offsets):
    """Rms of the seeds' untrimmed offsets about zero, since the nominal amplifier has none."""
    values = numpy.array(list(offsets), dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise DacError("the offset sigma needs two or more finite offsets")
    return float(numpy.sqrt(numpy.mean(values ** 2)))


def trim_margin(reach, amplifier_sigma_value, gain):
    """Trim reach left after four sigma of amplifier and comparator offset and the hold error."""
    if not gain > 0:
        raise DacError(f"amplifier gain {gain} is not positive")
    comparator = COMPARATOR_3SIGMA / 3 / gain
    total = math.hypot(amplifier_sigma_value, comparator)
    return reach - (TRIM_SIGMAS * total + HOLD_ERROR), comparator


def corner_figures(by_seed, nominal, offsets, gain, vddio):
    """Printed figures of one corner.

    by_seed maps each seed name (and the nominal's name) to its seed_figures, offsets maps each
    seed name to its untrimmed input-referred offset in volts, and gain is the nominal amplifier's.
    Voltages come out in mV.
    """
    if nominal not in by_seed:
        raise DacError("no figures for the nominal devices")
    every = list(by_seed.values())
    sigma = amplifier_sigma(offsets.values())
    reach = min(seed["reach"] for seed in every)
    margin, comparator = trim_margin(reach, sigma, gain)
    return {
        "fine_lsb_mv": by_seed[nominal]["fine_lsb"] * 1e3,
        "fine_lsb_error_pct": max(abs(seed["fine_lsb"] / FINE_LSB - 1) for seed in every) * 100,
        "coarse_step_min_lsb": min(seed["coarse_step_min_lsb"] for seed in every),
        "coarse_step_max_lsb": max(seed["coarse_step_max_lsb"] for seed in every),
        "fine_dnl_max_lsb": max(seed["fine_dnl_lsb"] for seed in every),
        "coarse_dnl_max_step": max(seed["coarse_dnl_step"] for seed in every),
        "dnl_max_lsb": max(max(seed["fine_dnl_lsb"], seed["coarse_dnl_step"]) for seed in every),
        "inl_max_lsb": max(max(seed["fine_inl_lsb"], seed["coarse_inl_step"]) for seed in every),
        "middle_error_mv": by_seed[nominal]["middle_error"] * 1e3,
        "amplifier_gain": gain,
        "untrimmed_sigma_mv": sigma * 1e3,
        "untrimmed_worst_mv": max(abs(value) for value in offsets.values()) * 1e3,
        "comparator_sigma_mv": comparator * 1e3,
        "trim_range_mv": reach * 1e3,
        "trim_margin_mv": margin * 1e3,
    }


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
