"""Lane model on cases with known answers, and inputs that must be refused."""

import math

import numpy as np
import pytest

from bowtrim import measure, model, seeds

FINE = tuple(0.4e-3 * 2 ** bit for bit in range(6))
COARSE = (12e-3, 24e-3, 48e-3)


def channel(**changes):
    values = dict(hold_v=0.0876, trip_v=0.0876, reference_codes=(4, 16), coarse_bit_v=COARSE, fine_bit_v=FINE,
                  path_gain=100.0, path_swing_v=0.65, hysteresis_v=0.0, filter_tau_s=8e-9,
                  comparator_offset_v=0.0, comparator_noise_v=0.0, name="test")
    values.update(changes)
    return model.ChannelParameters(**values)


# wander and tracking corners

def test_wander_formula():
    assert model.wander_corner(0.01, 20e9, 31) == pytest.approx(118.2e3, rel=1e-3)
    assert model.wander_corner(0.01, 16e9, 31) == pytest.approx(94.6e3, rel=1e-3)


def test_tracking_corner_formula():
    # K of 0.5 per mV and 0.4 mV a step, one step every two decisions of 1088 cycles of 2 ns:
    # -ln(1 - 0.2) / (2 pi 4.352 us)
    assert model.tracking_corner(500.0, 0.4e-3) == pytest.approx(8.161e3, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.tracking_corner(-500.0, 0.4e-3)


def test_loop_gain_on_white_noise():
    # sigma 5 mV, 1024 independent samples a window: K = (2/pi) sqrt(1024) / 5 mV = 4.07 per mV
    random = np.random.default_rng(seeds.number("ember"))
    offsets = np.repeat(np.linspace(-0.4e-3, 0.4e-3, 17), 600)
    samples = offsets[:, None] + 5e-3 * random.standard_normal((offsets.size, 1024))
    decisions = model.window_decisions(samples > 0)
    assert model.loop_gain(offsets, decisions) == pytest.approx(4.07e3, rel=0.05)


def test_loop_gain_sign_follows_decisions():
    offsets = np.linspace(-1e-3, 1e-3, 41)
    decisions = np.sign(offsets)
    decisions[20] = 1
    assert model.loop_gain(offsets, decisions) > 0
    assert model.loop_gain(offsets, -decisions) < 0


def test_loop_gain_refuses_garbled_input():
    with pytest.raises(model.ModelError):
        model.loop_gain(np.zeros(10), np.ones(10))
    with pytest.raises(model.ModelError):
        model.loop_gain(np.linspace(-1, 1, 10), np.full(10, 3.0))
    with pytest.raises(model.ModelError):
        model.window_decisions(np.ones(5))


# DAC and trip point

def test_trip_follows_codes_downwards():
    test = channel()
    assert model.trip(test, 4, 16) == pytest.approx(0.0876)
    assert model.trip(test, 5, 16) == pytest.approx(0.0876 - 12e-3)
    assert model.trip(test, 4, 17) == pytest.approx(0.0876 - 0.4e-3)
    assert model.trip(test, 3, 16) == pytest.approx(0.0876 + 12e-3)
    assert model.fine_lsb(test) == pytest.approx(0.4e-3)


def test_parameters_refuse_garbled_values():
    with pytest.raises(model.ModelError):
        channel(coarse_bit_v=(12e-3, 24e-3))
    with pytest.raises(model.ModelError):
        channel(trip_v=math.nan)
    with pytest.raises(model.ModelError):
        channel(fine_bit_v=(-0.4e-3,) + FINE[1:])
    with pytest.raises(model.ModelError):
        channel(filter_tau_s=0.0)


# plant

def settle(plant, coarse, fine, chop, line, cycles=60):
    codes = (np.full(plant.count, coarse), np.full(plant.count, fine))
    for _ in range(cycles):
        output = plant.step(*codes, chop, line)
    return output


def test_plant_decides_high_when_pad_lies_above_trip():
    # one LSB above and below the trip point, in both chopper phases
    above, below = channel(hold_v=0.0876 + 0.4e-3), channel(hold_v=0.0876 - 0.4e-3)
    plant = model.CalibrationPlant([above, below], seed=seeds.number("amber"))
    assert settle(plant, 4, 16, 0, "hold").tolist() == [True, False]
    assert settle(plant, 4, 16, 1, "hold").tolist() == [False, True]


def test_higher_code_turns_decision_high():
    plant = model.CalibrationPlant([channel()], seed=seeds.number("amber"))
    assert settle(plant, 4, 15, 0, "hold").tolist() == [False]
    assert settle(plant, 4, 17, 0, "hold").tolist() == [True]
    assert settle(plant, 3, 0, 0, "hold").tolist() == [False]
    assert settle(plant, 5, 0, 0, "hold").tolist() == [True]


def test_comparator_offset_flips_with_chop():
    # a quiet input and 5 mV of offset: high in one phase, low in the other
    plant = model.CalibrationPlant([channel(comparator_offset_v=5e-3, path_gain=1.0)], seed=seeds.number("amber"))
    assert settle(plant, 4, 16, 0, "hold").tolist() == [True]
    assert settle(plant, 4, 16, 1, "hold").tolist() == [True]


def test_hysteresis_keeps_last_side():
    # 0.2 mV above the trip with 1 mV of hysteresis: stays on whichever side it came from
    test = channel(hold_v=0.0876 + 0.2e-3, hysteresis_v=1e-3)
    plant = model.CalibrationPlant([test], seed=seeds.number("amber"))
    assert settle(plant, 4, 16, 0, "zero").tolist() == [False]
    assert settle(plant, 4, 16, 0, "hold").tolist() == [False]
    assert settle(plant, 4, 19, 0, "hold").tolist() == [True]
    assert settle(plant, 4, 16, 0, "hold").tolist() == [True]


def test_filter_time_constant():
    plant = model.CalibrationPlant([channel(path_gain=1.0, hold_v=0.0876 + 0.1)], seed=seeds.number("amber"))
    settle(plant, 4, 16, 0, "hold", cycles=4)
    assert plant.filtered[0] == pytest.approx(0.1 * (1 - math.exp(-8e-9 / 8e-9)), rel=1e-9)


def test_plant_refuses_bad_codes_and_lines():
    plant = model.CalibrationPlant([channel(), channel()], seed=seeds.number("amber"))
    for coarse, fine in (([8, 4], [16, 16]), ([4, 4], [64, 16]), ([-1, 4], [16, 16]), ([4], [16])):
        with pytest.raises(model.ModelError):
            plant.step(np.array(coarse), np.array(fine), 0, "hold")
    with pytest.raises(model.ModelError):
        plant.step(np.array([4, 4]), np.array([16, 16]), 0, "idle")
    with pytest.raises(model.ModelError):
        model.CalibrationPlant([], seed=seeds.number("amber"))


def test_prbs_mean_follows_residual():
    # with PRBS data the filtered level's mean is data_gain times the residual offset
    plant = model.CalibrationPlant([channel(midswing_v=0.0876 + 2e-3, data_gain=1.5),
                                    channel(midswing_v=0.0876 - 2e-3, data_gain=1.5),
                                    channel(data_ripple_v=0.02)], seed=seeds.number("amber"))
    levels = []
    for _ in range(20000):
        plant.step(np.array([4, 4, 4]), np.array([16, 16, 16]), 0, "prbs")
        levels.append(plant.filtered.copy())
    levels = np.array(levels[100:])
    assert levels[:, :2].mean(axis=0) == pytest.approx([3e-3, -3e-3], rel=1e-6)
    assert levels[:, 2].std() == pytest.approx(0.02, rel=0.1)
    assert abs(levels[:, 2].mean()) < 2e-3


def test_plant_loop_gain_positive():
    test = channel(data_gain=1.5, data_ripple_v=0.02, comparator_noise_v=1e-3)
    offsets = np.repeat(np.linspace(-1e-3, 1e-3, 9), 8)
    decisions = model.plant_decisions(test, offsets, 6, seed=seeds.number("basalt"))
    assert model.loop_gain(offsets, decisions) > 0


def test_prbs31_matches_reference_generator():
    assert model.prbs31(3000, 12345).tolist() == measure.prbs(31, 3000, 12345)
    with pytest.raises(model.ModelError):
        model.prbs31(10, 0)


# waveforms

def single_pole_edges(tau, samples_per_ui, length_ui=20):
    step = model.UI / samples_per_ui
    t = step * np.arange(length_ui * samples_per_ui + 1)
    rise = 1 - np.exp(-t / tau)
    return rise, -rise


def test_single_pole_pulse_response():
    tau, samples = 30e-12, 50
    rise, fall = single_pole_edges(tau, samples)
    pulse = model.pulse_response(rise, fall, samples)
    assert pulse.max() == pytest.approx(1 - math.exp(-model.UI / tau), rel=1e-3)
    assert int(np.argmax(pulse)) == samples
    assert pulse[2 * samples] == pytest.approx(math.exp(-model.UI / tau) - math.exp(-2 * model.UI / tau), rel=1e-6)


def test_pattern_wave_superposes_edges():
    tau, samples = 30e-12, 50
    rise, fall = single_pole_edges(tau, samples)
    wave = model.pattern_wave([0, 1, 0, 0, 0], rise, fall, 0.1, samples)
    pulse = model.pulse_response(rise, fall, samples)
    assert wave[samples:] - 0.1 == pytest.approx(pulse[:4 * samples], abs=1e-12)
    assert wave[:samples] == pytest.approx(0.1)
    with pytest.raises(model.ModelError):
        model.pattern_wave([0, 2, 1], rise, fall, 0.0, samples)


def test_one_pole_bandwidth():
    step = 0.1e-12
    wave = model.one_pole(np.concatenate([[0.0], np.ones(20000)]), step, 10e9)
    tau = 1 / (2 * math.pi * 10e9)
    assert np.interp(tau, step * np.arange(wave.size) - step, wave) == pytest.approx(1 - math.exp(-1), abs=5e-3)


def test_transition_levels():
    t = np.linspace(0, 100e-12, 1001)
    wave = np.clip((t - 20e-12) / 50e-12, 0, 1) * 0.2
    low, high, edge = model.transition_levels(t, wave, 0, 100e-12)
    assert (low, high) == pytest.approx((0.0, 0.2))
    assert edge == pytest.approx(30e-12, rel=1e-3)
    low, high, edge = model.transition_levels(t, 0.2 - wave, 0, 100e-12)
    assert (low, high, edge) == pytest.approx((0.2, 0.0, 30e-12), rel=1e-3)


def test_settled_edges_end_on_one_swing():
    rise, fall = np.linspace(0, 0.18, 101), np.linspace(0, -0.17, 101)
    rise, fall = model.settled_edges(rise, fall)
    assert (rise[-1], fall[-1]) == pytest.approx((0.175, -0.175))
    assert (rise[0], fall[0]) == (0, 0)
    wave = model.pattern_wave([0, 1, 0] * 200 + [0] * 200, rise, fall, 0.0, 1)
    assert wave[-1] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.settled_edges(fall, rise)


def test_edge_response_must_be_covered():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(model.ModelError):
        model.edge_response(t, np.sin(t), 0.5e-9, 1e-9, 1e-12)
    with pytest.raises(model.ModelError):
        model.edge_response(t, np.full(100, np.nan), 0.1e-9, 0.1e-9, 1e-12)


def test_amplifier_refuses_pad_outside_transfer():
    with pytest.raises(model.ModelError):
        model.amplifier(np.array([0.0, 0.3]), 1e-12, [0.0, 0.2], [-0.2, 0.2], 20e9)


# eyes

def square_wave(bits, samples, amplitude):
    return np.repeat(np.where(np.asarray(bits) == 1, amplitude, -amplitude), samples)


def test_bathtub_with_noise_only():
    bits = [0, 1] * 20
    samples, step = 125, model.UI / 125
    # Q(7.2) = 3.0e-13 passes 1e-12, Q(6.9) = 2.6e-12 does not
    for amplitude, margin in ((7.2e-3, 1.0), (6.9e-3, 0.0)):
        rates = model.bathtub(square_wave(bits, samples, amplitude), samples, 4 * samples, bits[4:-4], 0.0, 1e-3, step)
        assert model.timing_margin(rates) == margin


def test_bathtub_with_jitter_only():
    # sharp edges at every bit boundary and 1 ps rms jitter: open wherever both edges lie 7.03 sigma away
    bits = [0, 1] * 20
    samples, step = 125, model.UI / 125
    rates = model.bathtub(square_wave(bits, samples, 1.0), samples, 4 * samples, bits[4:-4], 1e-12, 1e-3, step)
    assert model.timing_margin(rates) == pytest.approx((62.5 - 2 * 7.03) / 62.5, abs=0.02)
    rates = model.bathtub(square_wave(bits, samples, 1.0), samples, 4 * samples, bits[4:-4], 2e-12, 1e-3, step)
    assert model.timing_margin(rates) == pytest.approx((62.5 - 4 * 7.03) / 62.5, abs=0.02)


def test_bathtub_refuses_short_wave():
    bits = [0, 1] * 4
    with pytest.raises(model.ModelError):
        model.bathtub(square_wave(bits, 10, 1.0), 10, 0, bits, 1e-12, 1e-3, model.UI / 10)
    with pytest.raises(model.ModelError):
        model.timing_margin([])


# measurements on the block runs

def comparator_run(flip_up, flip_down, cycles=20, span=2e-3):
    """Clock, chopper output and comparator output of a ramp up and down that flips at the given inputs."""
    period, vdd = 2e-9, 0.7
    levels = np.concatenate([np.linspace(-span, span, cycles + 1), np.linspace(span, -span, cycles + 1)[1:]])
    edges = 1e-9 + period * np.arange(len(levels) + 1)
    decisions = [0]
    for index, level in enumerate(levels):
        rising = index <= cycles
        decisions.append(int(level > flip_up) if rising else int(level > flip_down))
    time = np.sort(np.concatenate([edges - 0.5e-9, edges - 0.49e-9, edges, edges + 0.01e-9, [edges[-1] + 1e-9]]))
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + 0.5e-9)] = vdd
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(levels) - 1)
    count = np.searchsorted(edges, time - 0.02e-9, side="right")
    out = np.array(decisions)[np.clip(count, 0, len(decisions) - 1)] * vdd
    chopped = levels[index]
    return {"time": time, "v(clk)": clock, "v(out)": out, "v(chopp)": chopped / 2, "v(chopn)": -chopped / 2}


def test_comparator_offset_sign():
    from bowtrim import characterise
    # a comparator that flips at +0.7 mV has -0.7 mV of offset at its input, and the other way round
    assert characterise.comparator_offset(comparator_run(0.7e-3, 0.7e-3), 0.7) == pytest.approx(-0.7e-3, abs=0.1e-3)
    assert characterise.comparator_offset(comparator_run(-0.7e-3, -0.7e-3), 0.7) == pytest.approx(0.7e-3, abs=0.1e-3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.comparator_offset(comparator_run(5e-3, 5e-3), 0.7)


def test_bit_weights_follow_direction():
    from bowtrim import characterise
    codes = (4, 16)
    weights = {"coarse_bit_0": 12e-3, "coarse_bit_1": 24e-3, "coarse_bit_2": 48e-3}
    weights |= {f"fine_bit_{bit}": 0.4e-3 * 2 ** bit for bit in range(6)}
    levels = {"reference": 0.087}
    for name, bits, index in characterise.bit_names():
        code = codes[0] if bits == "coarse" else codes[1]
        levels[name] = 0.087 + (weights[name] if (code >> index) & 1 else -weights[name])
    coarse, fine = characterise.bit_weights(levels, codes)
    assert coarse == pytest.approx((12e-3, 24e-3, 48e-3))
    assert fine == pytest.approx(tuple(0.4e-3 * 2 ** bit for bit in range(6)))
    levels["fine_bit_0"] = 0.087 + 0.4e-3
    with pytest.raises(characterise.CharacterisationError):
        characterise.bit_weights(levels, codes)


def test_replica_sweep_known_line():
    from bowtrim import characterise
    levels = np.linspace(-0.05, 0.25, 301)
    output = np.clip(2.3 * (levels - 0.0872), -0.23, 0.23)
    up = {"v(sweep)": levels, "v(copyp)": output / 2, "v(copyn)": -output / 2}
    down = {name: values[::-1] for name, values in up.items()}
    trip, hysteresis, gain, swing = characterise.replica_sweep(up, down)
    assert (trip, hysteresis, gain, swing) == pytest.approx((0.0872, 0.0, 2.3, 0.23), abs=1e-6)
    with pytest.raises(Exception):
        characterise.replica_sweep(down, up)


def test_largest_lsb_in_both_orders():
    from bowtrim import characterise
    assert characterise.largest_entry({"amber": 0.40e-3, "basalt": 0.41e-3}) == "basalt"
    assert characterise.largest_entry({"basalt": 0.41e-3, "amber": 0.40e-3}) == "basalt"
    with pytest.raises(characterise.CharacterisationError):
        characterise.largest_entry({"amber": math.nan, "basalt": 0.41e-3})
    with pytest.raises(characterise.CharacterisationError):
        characterise.largest_entry({})
