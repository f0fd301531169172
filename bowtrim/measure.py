"""Lane measurements on ngspice waveforms: bits, errors, eye, sampling offset and energy."""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

PRBS_TAPS = {7: (7, 6), 31: (31, 28)}


class MeasurementError(ValueError):
    """A file, waveform or argument that cannot give a valid measurement."""


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and values must be 1-D of equal length, got {t.shape} and {v.shape}")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must hold two points or more and be strictly increasing")
    return t, v


def _inside(t, times, what):
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasurementError(f"{what} from {times.min():.6g} to {times.max():.6g} s lie outside "
                               f"the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return times


def _bit_array(bits, what):
    array = np.asarray(bits)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{what} must be a flat list of 0 and 1")
    return array.astype(np.int8)


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no wrdata file at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header, rows = lines[0], lines[1:]
    if header[0].lower() != "time" or len(set(header)) != len(header):
        raise MeasurementError(f"{path} does not start with a header of distinct names led by time: {header}")

    # rows
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} data rows, two or more are needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(row)} columns, the header {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"time in {path} is not strictly increasing")

    # requested columns
    columns = {name.lower(): index for index, name in enumerate(header)}
    wanted = header[1:] if names is None else list(names)
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} has no column {missing}; it has {header[1:]}")
    result = {"time": table[:, 0].copy()}
    for name in wanted:
        result[name] = table[:, columns[name.lower()]].copy()
    return result


def prbs(order, count, seed):
    """First count bits of PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) from a Fibonacci LFSR."""
    if order not in PRBS_TAPS:
        raise MeasurementError(f"PRBS order {order} is not supported, only 7 and 31")
    if not 0 < seed < 2 ** order:
        raise MeasurementError(f"PRBS{order} seed must lie in 1 to 2^{order} - 1, got {seed}")
    if count < 0:
        raise MeasurementError(f"bit count must not be negative, got {count}")

    # The register holds the last `order` bits with the newest in bit 0, and each new bit is
    # b[n-7] xor b[n-6] for PRBS7 (b[n-31] xor b[n-28] for PRBS31).
    first, second = PRBS_TAPS[order]
    mask = 2 ** order - 1
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated between points."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"edge must be rise, fall or both, got {edge!r}")
    t, v = _trace(t, v)

    above = v >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    chosen = {"rise": rise, "fall": fall, "both": rise | fall}[edge]

    # interpolate each crossing
    index = np.nonzero(chosen)[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def sample(t, v, times, threshold):
    """Bits decided at the given times, 1 where the interpolated v is above threshold."""
    t, v = _trace(t, v)
    times = _inside(t, times, "sample times")
    return [int(value > threshold) for value in np.interp(times, t, v)]


def align_and_count(sent, received, prefix):
    """Align received bits to sent bits on the prefix, then count errors on every later bit.

    Every shift that covers the received stream and lies within one mismatch of the best on the
    prefix is a candidate, and the one with fewest mismatches over every received bit wins; a second
    within one mismatch of it there too is an error. The others come back in tied, each with its
    shift and its mismatches on the prefix and on the stream.
    """
    sent = _bit_array(sent, "sent bits")
    received = _bit_array(received, "received bits")
    if prefix < 1 or len(received) < prefix + 1:
        raise MeasurementError(f"{len(received)} bits received, a prefix of {prefix} (at least 1) "
                               f"and one bit to count are needed")
    if len(sent) < prefix:
        raise MeasurementError(f"{len(sent)} bits sent, fewer than the prefix of {prefix}")

    # prefix mismatches of every shift
    windows = np.lib.stride_tricks.sliding_window_view(sent, prefix)
    on_prefix = np.count_nonzero(windows != received[:prefix], axis=1)
    best = on_prefix.min()
    covering = len(sent) - len(received) + 1
    if covering < 1 or on_prefix[:covering].min() > best:
        shift = int(np.argmin(on_prefix))
        raise MeasurementError(f"{len(sent)} bits sent cannot cover {len(received)} at shift {shift}")

    # candidates judged on the whole stream; a shift that compares the stream with the same sent
    # bits as an earlier one, a period of the pattern later, is the same alignment
    candidates, seen = [], set()
    for shift in np.nonzero(on_prefix[:covering] <= best + 1)[0]:
        against = sent[shift:shift + len(received)]
        if against.tobytes() in seen:
            continue
        seen.add(against.tobytes())
        on_stream = np.count_nonzero(received != against)
        candidates.append({"shift": int(shift), "prefix_mismatches": int(on_prefix[shift]),
                           "stream_mismatches": int(on_stream)})
    candidates.sort(key=lambda candidate: (candidate["stream_mismatches"], candidate["shift"]))
    chosen, tied = candidates[0], candidates[1:]
    if tied and tied[0]["stream_mismatches"] <= chosen["stream_mismatches"] + 1:
        raise MeasurementError(f"shifts {chosen['shift']} and {tied[0]['shift']} lie within one mismatch "
                               f"on the whole stream ({chosen['stream_mismatches']} and "
                               f"{tied[0]['stream_mismatches']}), so the alignment is ambiguous")

    shift = chosen["shift"]
    compared = received[prefix:]
    errors = np.count_nonzero(compared != sent[shift + prefix:shift + len(received)])
    return {"bits": len(compared), "errors": int(errors), "shift": shift,
            "prefix_mismatches": chosen["prefix_mismatches"],
            "stream_mismatches": chosen["stream_mismatches"], "tied": tied}


def interleave(words, order):
    """Serial bit stream rebuilt from parallel words, taking each word's outputs in the given order."""
    order = list(order)
    if sorted(order) != list(range(len(order))):
        raise MeasurementError(f"order must be a permutation of 0 to {len(order) - 1}, got {order}")
    serial = []
    for number, word in enumerate(words):
        if len(word) != len(order):
            raise MeasurementError(f"word {number} has {len(word)} bits, the order {len(order)}")
        serial += [int(word[index]) for index in order]
    _bit_array(serial, "word bits")
    return serial


def _eye_phases(t, v, t_first, ui, bits, step, threshold):
    t, v = _trace(t, v)
    bits = _bit_array(bits, "bits")
    if ui <= 0 or step <= 0:
        raise MeasurementError(f"ui and step must be positive, got {ui} and {step}")
    if not bits.any() or bits.all():
        raise MeasurementError("the bits need both ones and zeros to form an eye")

    # The small allowance keeps a ui that is a whole number of steps from gaining a phase by rounding.
    phases = step * np.arange(math.ceil(ui / step - 1e-9))

    # every phase of every bit
    times = t_first + ui * np.arange(len(bits))[None, :] + phases[:, None]
    values = np.interp(_inside(t, times, "eye sample times"), t, v)

    lowest_one = values[:, bits == 1].min(axis=1)
    highest_zero = values[:, bits == 0].max(axis=1)
    opening = lowest_one - highest_zero
    is_open = (lowest_one > threshold) & (highest_zero < threshold)
    return phases, opening, is_open


def _widest_run_centre(is_open):
    count = len(is_open)

    # walk the circle from a closed phase
    start = int(np.argmin(is_open)) + 1
    best_length, best_centre, length = 0, None, 0
    for offset in range(count + 1):
        index = (start + offset) % count
        if offset < count and is_open[index]:
            length += 1
            continue
        if length > best_length:
            best_length = length
            best_centre = (index - (length + 1) / 2) % count
        length = 0
    return best_centre


def eye(t, v, t_first, ui, bits, step, threshold=0.0):
    """Eye height, width and centre over every bit, with bit k in [t_first + k*ui, t_first + (k+1)*ui)."""
    phases, opening, is_open = _eye_phases(t, v, t_first, ui, bits, step, threshold)

    # An eye open at every phase has no run to centre, so we take its highest phase instead.
    if is_open.all():
        centre = int(np.argmax(opening))
    elif is_open.any():
        centre = _widest_run_centre(is_open)
    else:
        centre = math.nan

    return {"height": float(opening.max()),
            "width_ui": float(np.count_nonzero(is_open) / len(phases)),
            "centre_ui": float(centre * step / ui)}


def decided_eye(t, v, t_first, ui, bits, step, decided, threshold=0.0):
    """Eye width and centre of the decided bits alone, such as those one slicer decides.

    Bit k starts at t_first + k*ui as in eye, but its phases run from half a UI before to half a
    UI after its slot, because the bits of one slicer can stay open longer than the UI window of
    the whole eye. The centre is the middle of the longest open run, in UI after the slot start
    (-0.5 to 1.5), or NaN if the eye is closed.
    """
    t, v = _trace(t, v)
    bits = _bit_array(bits, "bits")
    decided = np.asarray(decided)
    if ui <= 0 or step <= 0:
        raise MeasurementError(f"ui and step must be positive, got {ui} and {step}")
    if decided.ndim != 1 or decided.size == 0 or not np.issubdtype(decided.dtype, np.integer):
        raise MeasurementError("decided must be a flat, non-empty list of bit indices")
    if decided.min() < 0 or decided.max() >= len(bits) or len(np.unique(decided)) != decided.size:
        raise MeasurementError(f"decided must hold distinct bit indices from 0 to {len(bits) - 1}")
    chosen = bits[decided]
    if not chosen.any() or chosen.all():
        raise MeasurementError("the decided bits need both ones and zeros to form an eye")

    phases = step * np.arange(math.ceil(2 * ui / step - 1e-9)) - ui / 2
    times = t_first + ui * decided[None, :] + phases[:, None]
    values = np.interp(_inside(t, times, "eye sample times"), t, v)
    is_open = (values[:, chosen == 1].min(axis=1) > threshold) & (values[:, chosen == 0].max(axis=1) < threshold)

    # longest open run; the phases span two UI, so no run wraps
    best_start, best_length, start = 0, 0, None
    for index, value in enumerate(np.append(is_open, False)):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    if best_length == 0:
        return {"width_ui": 0.0, "centre_ui": math.nan}
    centre = phases[best_start] + (best_length - 1) * step / 2
    return {"width_ui": float(best_length * step / ui), "centre_ui": float(centre / ui)}


def find_first_bit(t, v, bits, ui, earliest, latest, step, threshold=0.0):
    """The t_first in [earliest, latest] that gives the largest eye height."""
    if latest < earliest:
        raise MeasurementError(f"latest {latest} lies before earliest {earliest}")
    candidates = earliest + step * np.arange(math.floor((latest - earliest) / step + 1e-9) + 1)
    results = [eye(t, v, t_first, ui, bits, step, threshold) for t_first in candidates]
    heights = np.array([result["height"] for result in results])

    # Every t_first that keeps the best phase inside its UI sees the same samples, and their heights
    # differ only by rounding. We break the tie by the widest eye, then by the centre nearest
    # mid-UI, to keep the UI boundaries out of the eye.
    tied = np.nonzero(heights >= heights.max() - 1e-9)[0]

    def preference(index):
        result = results[index]
        centre = result["centre_ui"]
        distance = abs(centre - 0.5) if not math.isnan(centre) else 1.0
        return (-result["width_ui"], distance, index)

    return float(candidates[min(tied, key=preference)])


def energy_pj_per_bit(t, rails, t_from, t_to, bit_rate):
    """Weighted energy that the rails deliver over the window, per bit, in pJ."""
    t = np.asarray(t, dtype=float)
    if not rails:
        raise MeasurementError("no rails to sum")
    if not t_from < t_to:
        raise MeasurementError(f"empty window from {t_from} to {t_to}")
    if t.ndim != 1 or len(t) < 2 or t_from < t[0] or t_to > t[-1]:
        raise MeasurementError(f"window {t_from} to {t_to} s lies outside the waveform")

    # window grid with exact ends
    inner = (t > t_from) & (t < t_to)
    grid = np.concatenate(([t_from], t[inner], [t_to]))

    # weighted rails
    energy = 0.0
    for volts, current, weight in rails:
        _, current = _trace(t, current)
        volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
        power = np.interp(grid, t, volts) * -np.interp(grid, t, current)
        energy += weight * trapezoid(power, grid)

    bits = bit_rate * (t_to - t_from)
    return energy / bits * 1e12


def slicer_offset_ui(instants, t_first, ui, centre_ui, decided):
    """Mean offset and spread, in UI, of one slicer's sampling instants from the centres of the bits it decides.

    Bit k is centred at t_first + (k + centre_ui) * ui and decided lists the bits of the slicer.
    Every decided bit must have exactly one instant nearer its centre than any other bit's, and no
    instant may lie nearest a bit that the slicer does not decide, because the slicer would then
    be sampling its neighbour's bits (a swapped clock edge).
    """
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    decided = np.asarray(decided)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasurementError("a slicer's offset needs finite sampling instants")
    if ui <= 0 or not math.isfinite(centre_ui) or not -0.5 <= centre_ui < 1.5:
        raise MeasurementError(f"a slicer's offset needs a positive ui and an eye centre from -0.5 to 1.5 UI, "
                               f"got {centre_ui}")
    if decided.ndim != 1 or decided.size == 0 or not np.issubdtype(decided.dtype, np.integer):
        raise MeasurementError("decided must be a flat, non-empty list of bit indices")

    # nearest bit of every instant inside the decided bits' span
    position = (instants - t_first) / ui - centre_ui
    nearest = np.round(position).astype(int)
    inside = (nearest >= decided.min()) & (nearest <= decided.max())
    position, nearest = position[inside], nearest[inside]
    stray = sorted(set(nearest.tolist()) - set(decided.tolist()))
    if stray:
        raise MeasurementError(f"{len(stray)} sampling instants lie nearest bits that the slicer does not decide "
                               f"(first bit {stray[0]}), so its clock edge or its bits are swapped")
    counts = np.bincount(nearest - decided.min(), minlength=decided.max() - decided.min() + 1)[decided - decided.min()]
    if np.any(counts != 1):
        raise MeasurementError(f"{np.count_nonzero(counts == 0)} decided bits have no sampling instant and "
                               f"{np.count_nonzero(counts > 1)} have more than one")

    offsets = position - nearest
    return float(offsets.mean()), float(offsets.max() - offsets.min())


def worse_offset(offsets):
    """Name and value of the offset with the larger magnitude, its sign kept; the first on a tie."""
    if not offsets:
        raise MeasurementError("no offsets to compare")
    for name, value in offsets.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"the {name} offset is {value}, not a number")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, offsets[name]
