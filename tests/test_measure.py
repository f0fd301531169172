"""Known-answer tests for the lane measurements."""

from pathlib import Path

import numpy as np
import pytest

from bowtrim.measure import (MeasurementError, align_and_count, crossings, decided_eye, energy_pj_per_bit, eye,
                             find_first_bit, interleave, prbs, read_wrdata, sample, slicer_offset_ui,
                             worse_offset)

CASES = Path(__file__).parent / "cases"


def nrz(levels, start, ui, rise):
    """Piecewise-linear NRZ, bit k flat at levels[k], with edges of width rise centred on the boundaries."""
    t, v = [start - ui], [levels[0]]
    for k, level in enumerate(levels):
        t += [start + k * ui + rise / 2, start + (k + 1) * ui - rise / 2]
        v += [level, level]
    t.append(start + (len(levels) + 1) * ui)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def write(folder, text):
    path = folder / "run.dat"
    path.write_text(text)
    return path


# wrdata reader

def test_reads_ngspice_file():
    data = read_wrdata(CASES / "ramp.dat")
    assert set(data) == {"time", "v(a)", "i(vsrc)"}
    assert len(data["time"]) == 59
    assert data["time"][-1] == pytest.approx(1e-9)
    assert data["v(a)"] == pytest.approx(0.7 * data["time"] / 1e-9, abs=1e-9)
    assert data["i(vsrc)"] == pytest.approx(-data["v(a)"] / 700, abs=1e-12)


def test_reads_requested_names_only():
    data = read_wrdata(CASES / "ramp.dat", names=["i(vsrc)"])
    assert set(data) == {"time", "i(vsrc)"}
    assert data["i(vsrc)"][-1] == pytest.approx(-1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_name_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "ramp.dat", names=["v(a)", "v(b)"])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0.1\n",
    " time v(a)\n 0 0.1\n 1e-12 abc\n",
    " time v(a)\n 0 0.1\n 1e-12 0.2 0.3\n",
    " time v(a)\n 0 0.1\n 1e-12\n",
    " time v(a)\n 0 0.1\n 1e-12 nan\n",
    " time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
    " time v(a)\n 0 0.1\n 0 0.2\n",
    " 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n",
], ids=["empty", "header only", "one row", "text value", "long row", "short row", "nan",
        "time backwards", "time repeated", "no header"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, text))


# PRBS

@pytest.mark.parametrize("seed", [1, 0x55, 0x7F])
def test_prbs7_period_and_ones(seed):
    bits = prbs(7, 3 * 127, seed)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64

    # 127 is prime, so any sequence that is not constant has exactly this period
    assert len(set(bits)) == 2


def test_prbs7_first_bits_by_hand():
    # seed 1 holds b[-1] = 1, and b[n] = b[n-7] xor b[n-6]
    assert prbs(7, 14, 1) == [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]


def test_prbs31_first_bits_by_hand():
    # With seed 1 only b[-1] is set, and b[n] = b[n-31] xor b[n-28] gives ones at
    # n = 27 (b[-1]), 30 (b[-1]), 55 (b[27]) and 61 (b[30]); at 58, b[30] and b[27] cancel.
    bits = prbs(31, 62, 1)
    assert [n for n, bit in enumerate(bits) if bit] == [27, 30, 55, 61]


@pytest.mark.parametrize("order, seed", [(7, 0), (31, 0), (7, 128), (15, 1), (23, 1)])
def test_prbs_rejects_bad_order_or_seed(order, seed):
    with pytest.raises(MeasurementError):
        prbs(order, 10, seed)


# crossings and sampling

def test_crossings_by_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])
    assert crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_crossings_uneven_steps():
    t = np.array([0.0, 1e-12, 5e-12])
    v = np.array([0.7, 0.6, -0.2])
    assert crossings(t, v, 0.35, "fall") == pytest.approx([1e-12 + 4e-12 * 0.25 / 0.8], abs=0)
    assert len(crossings(t, v, 0.35, "rise")) == 0


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_sample_interpolates():
    t = np.array([0.0, 2.0])
    v = np.array([-1.0, 1.0])
    assert sample(t, v, [0.4, 1.6, 0.9, 1.1], 0.0) == [0, 1, 0, 1]
    assert sample(t, v, [0.4, 1.6, 0.9, 1.1], 0.5) == [0, 1, 0, 0]
    assert sample(t, v, [1.49, 1.51], 0.5) == [0, 1]


@pytest.mark.parametrize("times", [[-0.1], [2.1], [1.0, 2.0001]])
def test_sample_outside_fails(times):
    with pytest.raises(MeasurementError):
        sample([0.0, 2.0], [-1.0, 1.0], times, 0.0)


# alignment and error count

SENT = prbs(7, 254, 1)


def counted(result):
    return {name: result[name] for name in ("bits", "errors", "shift")}


def test_aligned_stream_has_no_errors():
    result = align_and_count(SENT, SENT[10:160], 20)
    assert counted(result) == {"bits": 130, "errors": 0, "shift": 10}
    assert result["tied"] == []


def test_one_flip_is_one_error():
    received = SENT[10:160]
    received[75] ^= 1
    assert counted(align_and_count(SENT, received, 20)) == {"bits": 130, "errors": 1, "shift": 10}


def test_flip_in_prefix_is_not_counted():
    received = SENT[10:160]
    received[5] ^= 1
    assert counted(align_and_count(SENT, received, 20)) == {"bits": 130, "errors": 0, "shift": 10}


def flipped(bits, positions):
    bits = list(bits)
    for position in positions:
        bits[position] ^= 1
    return bits


@pytest.mark.parametrize("positions, errors", [([20, 149], 2), ([3, 40, 41, 90], 3)])
def test_every_flip_after_prefix_counts(positions, errors):
    received = flipped(SENT[10:160], positions)
    assert counted(align_and_count(SENT, received, 20)) == {"bits": 130, "errors": errors, "shift": 10}


@pytest.mark.parametrize("first, second, shift", [
    ([3, 17, 25], [8], 60),
    ([8], [3, 17, 25], 0),
])
def test_best_shift_in_either_order(first, second, shift):
    # two mismatches apart on the prefix, so the prefix alone decides
    base = SENT[:60]
    sent = flipped(base, first) + flipped(base, second)
    result = align_and_count(sent, base, 30)
    assert counted(result) == {"bits": 30, "errors": 0, "shift": shift}
    assert result["tied"] == []


@pytest.mark.parametrize("first, second, shift, errors", [
    ([3, 40, 50], [8], 60, 0),
    ([8], [3, 40, 50], 0, 0),
    ([3, 17, 40, 50], [8, 45], 60, 1),
    ([8, 45], [3, 17, 40, 50], 0, 1),
])
def test_prefix_tie_broken_on_the_stream_in_either_order(first, second, shift, errors):
    # within one mismatch on the prefix, two or more apart over the whole stream
    base = SENT[:60]
    sent = flipped(base, first) + flipped(base, second)
    result = align_and_count(sent, base, 30)
    assert counted(result) == {"bits": 30, "errors": errors, "shift": shift}
    assert [candidate["shift"] for candidate in result["tied"]] == [60 - shift]


def test_tie_on_the_stream_fails():
    base = SENT[:60]
    for first, second in (([8], [17]), ([8], [17, 45]), ([8, 45], [17])):
        with pytest.raises(MeasurementError):
            align_and_count(flipped(base, first) + flipped(base, second), base, 30)


def start_up_stream():
    """Sent bits whose first 44 repeat 1100, then PRBS7, and the stream received from bit 20 with its
    first two bits wrong, as after a start-up."""
    sent = [1, 1, 0, 0] * 11 + prbs(7, 200, 0x55)
    received = flipped(sent[20:180], [0, 1])
    return sent, received


def test_tied_prefix_with_start_up_errors_aligns_right():
    sent, received = start_up_stream()

    # On a 16-bit prefix every shift of 0 to 28 in steps of 4 sees the same two mismatches, so the
    # first of them, 0, is not the right one.
    result = align_and_count(sent, received, 16)
    assert counted(result) == {"bits": 144, "errors": 0, "shift": 20}
    assert result["prefix_mismatches"] == 2 and result["stream_mismatches"] == 2
    tied = {candidate["shift"]: candidate for candidate in result["tied"]}
    assert sorted(tied) == [0, 4, 8, 12, 16, 24, 28]
    assert all(candidate["prefix_mismatches"] == 2 for candidate in tied.values())
    assert all(candidate["stream_mismatches"] > 20 for candidate in tied.values())


def test_stream_that_stays_tied_fails():
    # a second copy of the sent stream, one bit apart, ties shifts 20 and 180 on the whole stream
    sent, received = start_up_stream()
    copy = sent[20:180]
    sent = sent[:180] + flipped(copy, [100])
    with pytest.raises(MeasurementError, match="within one mismatch"):
        align_and_count(sent, received, 16)

    # two bits apart, the first copy wins
    sent = sent[:180] + flipped(copy, [100, 120])
    result = align_and_count(sent, received, 16)
    assert result["shift"] == 20
    assert {candidate["shift"]: candidate["stream_mismatches"] for candidate in result["tied"]}[180] == 4


def test_alignment_fails_on_short_input():
    with pytest.raises(MeasurementError):
        align_and_count(SENT, SENT[:20], 20)
    with pytest.raises(MeasurementError):
        align_and_count(SENT[:150], SENT[100:150] + SENT[:10], 20)
    with pytest.raises(MeasurementError):
        align_and_count(SENT, [0, 1, 2] + SENT[:40], 20)


# deserialiser order

def test_interleave_by_hand():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]]
    order = [7, 6, 5, 4, 3, 2, 1, 0]
    assert interleave(words, order) == [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0]
    assert interleave(words, [1, 0, 2, 3, 4, 5, 6, 7]) == [0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0]


def test_interleave_rebuilds_stream():
    serial = SENT[:64]
    order = [0, 4, 2, 6, 1, 5, 3, 7]
    words = []
    for start in range(0, 64, 8):
        word = [0] * 8
        for slot, output in enumerate(order):
            word[output] = serial[start + slot]
        words.append(word)
    assert interleave(words, order) == serial


def test_interleave_rejects_bad_words():
    with pytest.raises(MeasurementError):
        interleave([[0] * 7], range(8))
    with pytest.raises(MeasurementError):
        interleave([[0] * 8], [0, 1, 2, 3, 4, 5, 6, 6])


# eye

PATTERN = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]


def test_eye_of_uneven_levels():
    # Ones at 0.4 V and zeros at -0.2 V with 0.4 UI edges cross 0 V one fifteenth of a UI
    # before a rising boundary and after a falling one, so the open phases run from 0.07 to 0.93.
    levels = [0.4 if bit else -0.2 for bit in PATTERN]
    t, v = nrz(levels, 0.0, 1.0, 0.4)
    result = eye(t, v, 0.0, 1.0, PATTERN, 0.01)
    assert result["height"] == pytest.approx(0.6)
    assert result["width_ui"] == pytest.approx(0.87)
    assert result["centre_ui"] == pytest.approx(0.5)

    # at 0.3 V the ones are the late ones, 0.1333 UI in from each boundary
    result = eye(t, v, 0.0, 1.0, PATTERN, 0.01, threshold=0.3)
    assert result["width_ui"] == pytest.approx(0.73)


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_height_takes_weakest_one_and_zero(reverse):
    bits = [1, 0, 1, 0, 1, 0]
    levels = [0.4, -0.2, 0.3, -0.2, 0.4, -0.1]
    if reverse:
        bits, levels = bits[::-1], levels[::-1]
    t, v = nrz(levels, 0.0, 1.0, 0.1)
    assert eye(t, v, 0.0, 1.0, bits, 0.05)["height"] == pytest.approx(0.4)


def test_eye_centre_wraps_round_the_ui():
    # Each bit dips through 0 V between 0.46 and 0.74 UI, so its open run wraps from
    # 0.75 UI through the next boundary to 0.45 UI, centred on 0.10 UI.
    bits = [1, 0, 0, 1, 0, 1]
    t, v = [-0.5], [0.3]
    for k, bit in enumerate(bits):
        level = 0.3 if bit else -0.3
        t += [k - 0.01, k + 0.40, k + 0.52, k + 0.68, k + 0.80, k + 0.98]
        v += [level, level, -level, -level, level, level]
    t.append(len(bits) + 0.5)
    v.append(v[-1])
    result = eye(np.array(t), np.array(v), 0.0, 1.0, bits, 0.05)
    assert result["width_ui"] == pytest.approx(0.75)
    assert result["centre_ui"] == pytest.approx(0.10)


def test_closed_eye():
    levels = [0.4 if bit else -0.2 for bit in PATTERN]
    t, v = nrz(levels, 0.0, 1.0, 0.4)
    inverted = [1 - bit for bit in PATTERN]
    result = eye(t, v, 0.0, 1.0, inverted, 0.01)
    assert result["height"] < -0.5
    assert result["width_ui"] == 0
    assert np.isnan(result["centre_ui"])


def test_eye_fails_on_bad_input():
    t, v = nrz([0.4, -0.2, 0.4], 0.0, 1.0, 0.2)
    with pytest.raises(MeasurementError):
        eye(t, v, 0.0, 1.0, [1, 1, 1], 0.1)
    with pytest.raises(MeasurementError):
        eye(t, v, 0.0, 1.0, [0, 0, 0], 0.1)
    with pytest.raises(MeasurementError):
        eye(t, v, -1.5, 1.0, [1, 0, 1], 0.1)
    with pytest.raises(MeasurementError):
        eye(t, v, 0.0, 1.0, [1, 0, 1, 0, 1], 0.1)


# first bit

@pytest.mark.parametrize("earliest, latest", [(3.0, 4.5), (1.5, 3.0), (1.0, 5.0)])
def test_first_bit_found_from_either_side(earliest, latest):
    lead, tail = [1, 0, 1], [1, 0, 0, 1, 1, 0, 1]
    levels = [0.4 if bit else -0.2 for bit in lead + PATTERN + tail]
    t, v = nrz(levels, 0.0, 1.0, 0.4)
    assert find_first_bit(t, v, PATTERN, 1.0, earliest, latest, 0.05) == pytest.approx(3.0)


def test_first_bit_in_picoseconds():
    ui = 62.5e-12
    levels = [0.05 if bit else -0.05 for bit in [0, 1] + PATTERN + [1, 0]]
    t, v = nrz(levels, 0.0, ui, 20e-12)
    found = find_first_bit(t, v, PATTERN, ui, 60e-12, 190e-12, 0.5e-12)
    assert found == pytest.approx(2 * ui, abs=0.25e-12)


# energy

def test_energy_of_constant_current():
    t = np.linspace(0.0, 20e-9, 11)
    supply = np.full_like(t, -1e-3)
    assert energy_pj_per_bit(t, [(0.7, supply, 1.0)], 5e-9, 15e-9, 16e9) == pytest.approx(0.04375)
    assert energy_pj_per_bit(t, [(0.7, supply, 1 / 16)], 5e-9, 15e-9, 16e9) == pytest.approx(0.04375 / 16)
    assert energy_pj_per_bit(t, [(0.7, -supply, 1.0)], 5e-9, 15e-9, 16e9) == pytest.approx(-0.04375)


def test_energy_sums_weighted_rails():
    t = np.linspace(0.0, 20e-9, 11)
    rails = [(0.7, np.full_like(t, -1e-3), 1.0), (0.4, np.full_like(t, -2e-3), 1 / 16)]
    assert energy_pj_per_bit(t, rails, 5e-9, 15e-9, 16e9) == pytest.approx(0.04375 + 0.05 / 16)


def test_energy_window_ends_are_interpolated():
    # 1 V with a current ramping to -2 mA over 10 ns delivers 5 pJ from 2.5 to 7.5 ns, over 80 bits
    t = np.array([0.0, 10e-9])
    current = np.array([0.0, -2e-3])
    assert energy_pj_per_bit(t, [(1.0, current, 1.0)], 2.5e-9, 7.5e-9, 16e9) == pytest.approx(0.0625)


def test_energy_ignores_current_outside_window():
    t = 1e-9 * np.arange(21)
    current = np.full_like(t, -5e-3)
    current[5:16] = -1e-3
    assert energy_pj_per_bit(t, [(0.7, current, 1.0)], t[5], t[15], 16e9) == pytest.approx(0.04375)


def test_energy_from_ngspice_file():
    # 0.7 V ramp into 700 ohm over 1 ns gives 0.7^2/700 * 1 ns / 3 over 16 bits
    data = read_wrdata(CASES / "ramp.dat")
    energy = energy_pj_per_bit(data["time"], [(data["v(a)"], data["i(vsrc)"], 1.0)], 0.0, 1e-9, 16e9)
    assert energy == pytest.approx(0.49 / 700 * 1e-9 / 3 / 16 * 1e12, rel=0.01)

    # from 0.25 to 0.75 ns the same ramp gives (0.75^3 - 0.25^3) of that over 8 bits
    energy = energy_pj_per_bit(data["time"], [(data["v(a)"], data["i(vsrc)"], 1.0)], 0.25e-9, 0.75e-9, 16e9)
    assert energy == pytest.approx(0.49 / 700 * 1e-9 / 3 * (0.75 ** 3 - 0.25 ** 3) / 8 * 1e12, rel=0.01)


@pytest.mark.parametrize("t_from, t_to", [(-1e-9, 5e-9), (5e-9, 21e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_energy_fails_on_bad_window(t_from, t_to):
    t = np.linspace(0.0, 20e-9, 11)
    with pytest.raises(MeasurementError):
        energy_pj_per_bit(t, [(0.7, np.full_like(t, -1e-3), 1.0)], t_from, t_to, 16e9)


# each slicer's eye and sampling offset

def nrz_late_into_even(bits, late, rise):
    """NRZ whose edges into an even bit come late when the two bits before it are equal."""
    t, v = [-1.0], [0.3 if bits[0] else -0.3]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        boundary = k + (late if k % 2 == 0 and k >= 2 and bits[k - 1] == bits[k - 2] else 0.0)
        t += [boundary - rise / 2, boundary + rise / 2]
        v += [v[-1], 0.3 if bits[k] else -0.3]
    t.append(len(bits) + 1.0)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_eye_of_the_bits_one_slicer_decides():
    # Late edges into the even bits cross 0 V at 0.2 UI, so their eye runs from 0.2 to 1 UI about
    # 0.6 UI, while the odd bits stay open over the whole UI about 0.5 UI.
    bits = prbs(7, 64, 0x5A)
    t, v = nrz_late_into_even(bits, 0.2, 0.1)
    even = decided_eye(t, v, 0.0, 1.0, bits, 0.01, list(range(0, 64, 2)))
    odd = decided_eye(t, v, 0.0, 1.0, bits, 0.01, list(range(1, 64, 2)))
    assert even["centre_ui"] == pytest.approx(0.6, abs=0.01)
    assert even["width_ui"] == pytest.approx(0.80, abs=0.02)
    assert odd["centre_ui"] == pytest.approx(0.5, abs=0.01)
    assert odd["width_ui"] == pytest.approx(1.0, abs=0.02)
    assert eye(t, v, 0.0, 1.0, bits, 0.01)["centre_ui"] == pytest.approx(0.6, abs=0.01)


def test_an_eye_longer_than_the_ui_is_not_cut():
    # Every edge into an even bit 0.25 UI late: the even bits are open from 0.25 to 1 UI and the
    # odd ones from 0 to 1.25 UI of their own slots.
    bits = [0, 1] * 8 + [1, 1, 0, 0] * 4
    t, v = [-1.0], [-0.3]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = k + (0.25 if k % 2 == 0 else 0.0)
            t += [boundary - 0.02, boundary + 0.02]
            v += [v[-1], 0.3 if bits[k] else -0.3]
    t, v = np.array(t + [len(bits) + 2.0]), np.array(v + [v[-1]])
    even = decided_eye(t, v, 0.0, 1.0, bits, 0.01, list(range(0, len(bits), 2)))
    odd = decided_eye(t, v, 0.0, 1.0, bits, 0.01, list(range(1, len(bits), 2)))
    assert even["centre_ui"] == pytest.approx(0.625, abs=0.01)
    assert even["width_ui"] == pytest.approx(0.75, abs=0.02)
    assert odd["centre_ui"] == pytest.approx(0.625, abs=0.01)
    assert odd["width_ui"] == pytest.approx(1.25, abs=0.02)


def test_decided_eye_closed():
    bits = prbs(7, 64, 0x5A)
    t, v = nrz_late_into_even(bits, 0.2, 0.1)
    result = decided_eye(t, v, 0.0, 1.0, [1 - bit for bit in bits], 0.01, list(range(0, 64, 2)))
    assert result["width_ui"] == 0 and np.isnan(result["centre_ui"])


@pytest.mark.parametrize("decided", [[], [0, 0, 2], [0, 2, 64], [-1, 1], [0.0, 2.0], [[0, 2]], [0, 1]])
def test_decided_eye_refuses_bad_decided_bits(decided):
    bits = prbs(7, 64, 0x5A)
    t, v = nrz_late_into_even(bits, 0.2, 0.1)
    if decided == [0, 1]:
        bits = [1, 1] + list(bits[2:])
    with pytest.raises(MeasurementError):
        decided_eye(t, v, 0.0, 1.0, bits, 0.01, decided)


EVEN = np.arange(0, 16, 2)
ODD = np.arange(1, 16, 2)


def instants(decided, offset, t_first=3.0, centre=0.55, wobble=0.0):
    """One sampling instant a decided bit, offset from its centre, the odd ones moved by wobble."""
    offsets = offset + wobble * (np.arange(len(decided)) % 2)
    return t_first + decided + centre + offsets


@pytest.mark.parametrize("decided", [EVEN, ODD])
@pytest.mark.parametrize("offset", [-0.09, -0.027, 0.061])
def test_slicer_offset_of_known_instants(decided, offset):
    mean, spread = slicer_offset_ui(instants(decided, offset, wobble=0.04), 3.0, 1.0, 0.55, decided)
    assert mean == pytest.approx(offset + 0.02, abs=1e-9)
    assert spread == pytest.approx(0.04, abs=1e-9)


def test_slicer_offset_in_seconds():
    ui = 62.5e-12
    times = (instants(EVEN, -0.09) - 3.0) * ui + 1e-9
    mean, spread = slicer_offset_ui(times, 1e-9, ui, 0.55, EVEN)
    assert mean == pytest.approx(-0.09, abs=1e-6)
    assert spread == pytest.approx(0.0, abs=1e-6)


def test_instants_outside_the_decided_bits_are_left_out():
    times = np.concatenate([[3.0 - 2 + 0.55], instants(EVEN, -0.05), [3.0 + 16 + 0.55, 3.0 + 40.5]])
    assert slicer_offset_ui(times, 3.0, 1.0, 0.55, EVEN)[0] == pytest.approx(-0.05)


def test_swapped_edge_is_caught():
    # the other slicer's instants lie a UI away, on bits this slicer does not decide
    with pytest.raises(MeasurementError, match="swapped"):
        slicer_offset_ui(instants(ODD, -0.09), 3.0, 1.0, 0.55, EVEN)
    with pytest.raises(MeasurementError, match="swapped"):
        slicer_offset_ui(instants(EVEN, 0.0), 3.0, 1.0, 0.55, ODD)


def test_a_missing_or_doubled_instant_fails():
    times = instants(EVEN, -0.05)
    with pytest.raises(MeasurementError, match="no sampling instant"):
        slicer_offset_ui(np.delete(times, 3), 3.0, 1.0, 0.55, EVEN)
    with pytest.raises(MeasurementError, match="more than one"):
        slicer_offset_ui(np.append(times, times[3] + 0.1), 3.0, 1.0, 0.55, EVEN)


@pytest.mark.parametrize("times, centre", [([], 0.55), ([np.nan], 0.55), (None, np.nan), (None, 1.6),
                                           (None, -0.6)])
def test_slicer_offset_fails_on_garbled_input(times, centre):
    times = instants(EVEN, -0.05) if times is None else times
    with pytest.raises(MeasurementError):
        slicer_offset_ui(times, 3.0, 1.0, centre, EVEN)


def test_slicer_offset_fails_on_garbled_bits():
    with pytest.raises(MeasurementError):
        slicer_offset_ui(instants(EVEN, -0.05), 3.0, 1.0, 0.55, EVEN.astype(float))
    with pytest.raises(MeasurementError):
        slicer_offset_ui(instants(EVEN, -0.05), 3.0, 1.0, 0.55, [])


@pytest.mark.parametrize("fall, rise, name, value", [(-0.090, -0.027, "fall", -0.090),
                                                     (-0.027, -0.090, "rise", -0.090),
                                                     (0.050, -0.080, "rise", -0.080),
                                                     (0.080, -0.050, "fall", 0.080),
                                                     (-0.040, 0.070, "rise", 0.070)])
def test_worse_offset_in_either_order_keeps_its_sign(fall, rise, name, value):
    assert worse_offset({"fall": fall, "rise": rise}) == (name, value)


@pytest.mark.parametrize("offsets", [{}, {"fall": None, "rise": 0.01}, {"fall": -0.02, "rise": np.nan}])
def test_worse_offset_fails_on_a_missing_value(offsets):
    with pytest.raises(MeasurementError):
        worse_offset(offsets)
