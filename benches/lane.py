#!/usr/bin/env python3
"""Lane bench: one data bit and the forwarded clock on transistors, PRBS7 through pads and channel."""

import argparse
import math
import resource
import os
import sys
from pathlib import Path

import numpy


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import ami, aperture, characterise, kitcells, lane, measure, model, seeds, spice  # noqa: E402
from bowtrim.lane import (COMPARED_BITS, HOLD_END, HOLD_START, PREFIX_BITS, SETTLE, TAP, UI, WORD,  # noqa: E402
                          bench_cells, measure_lane, patterns)

# transmit clock phases from the serializer bench, as delays after the word launch
CK2_DELAY = 375e-12
CK4_DELAY = 75e-12
# ck8 sits in the middle of its passing window over the four corners, about 40 ps from the
# final stage's setup edge at ss_hot and from its hold edge at ff_cold
CK8_DELAY = 117e-12
CKF_EXTRA = 0.5 * UI         # forwarded clock launched in quadrature with the data clock
EDGE = 10e-12                # bench source edges before the kit buffers
NEIGHBOUR_EDGE = 15e-12      # 20-80 edges of the aggressor sources, like the driver's

# model runs
CALIBRATION_SEED = "harbor"
TRACKING_SEED = "indigo"
DATA_LANES = 16
JITTER = 1e-12               # random jitter of the statistical eye, rms
INPUT_NOISE = 1e-3           # input-referred noise of the statistical eye, rms
TARGET_RATE = 1e-12
WANDER_PENALTY_DB = 0.01
WANDER_RUN_LENGTH = 31

# The model has no clock path of its own yet, so the model bench takes both slicers' instants at the
# centre of its tap eye. The lane bench holds the model's bathtub about each slicer's measured instant.
EYE_CENTRE = {"fall": 0.0, "rise": 0.0}

# tracking loop gain: copies of the data channel at residual offsets within +-SPAN/K of the trip
TRACKING_OFFSETS = 13
TRACKING_COPIES = 16
TRACKING_WINDOWS = 30
TRACKING_SPAN = 1.5

# DAC code bits and calibration signals held by the bench
CODE_PORTS = " ".join([f"c{bit}" for bit in range(3)] + [f"f{bit}" for bit in range(6)]
                      + [f"cc{bit}" for bit in range(3)] + [f"cf{bit}" for bit in range(6)])


def pwl_bits(name, node, bits, start, period, high, edge):
    """A PWL source holding each bit for one period, with linear edges."""
    points = [(0.0, high if bits[0] else 0.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = start + index * period
            points += [(time, high if bits[index - 1] else 0.0), (time + edge, high if bits[index] else 0.0)]
    text = " ".join(f"{time:.4e} {value}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def clock(name, node, period, delay, edge):
    """An inverted clock source, so that the kit inverter after it rises at delay."""
    return f"{name} {node} 0 pulse({{vdd}} 0 {delay:.4e} {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})"


def deck(header, cells, words, victim_bits, neighbour_a, neighbour_b, stop, codes):
    lines = ["* bowtrim lane, PRBS7 at 16 Gb/s", f".include {header}", f".param cwire={spice.cwire()}",
             f".include {cells}"]
    # The operating point finds no solution at the 0 C corners unless every node sees a small
    # conductance to ground (1 Gohm was not enough). 10 Mohm adds about 0.07 uA a node and shifts
    # the highest-impedance nodes (the filter and the clock buffer's self-bias) by under 1%.
    lines += [".option rshunt=1e7"]

    # A step of up to 3 ps with reltol 3e-3 and trtol 10, on the KLU solver, takes 44% of the CPU
    # time of a 1 ps cap at the default tolerances and solver. Against that run at tt the eye height
    # came out 1.6 mV (0.12%) lower, the eye width the same, the sampling offset 0.004 UI earlier and
    # the energy 0.06% higher. KLU takes the same time points as the default solver and moves no
    # figure.
    lines += [".option reltol=3e-3 trtol=10 klu"]

    lines += [f".include {ROOT}/circuits/transmitter.sp", f".include {ROOT}/circuits/receiver.sp",
              f".include {ROOT}/circuits/lane.sp",
              f".include {ROOT}/channel/data_channel.sp", f".include {ROOT}/channel/clock_channel.sp", ""]

    lines += ["* supplies, each rail on its own source for the energy count",
              "Vdd_tx vdd_tx 0 {vdd}", "Vddio_tx vddio_tx 0 {vddio}",
              "Vdd_rx vdd_rx 0 {vdd}", "Vddio_rx vddio_rx 0 {vddio}",
              "Vdd_fc vdd_fc 0 {vdd}", "Vddio_fc vddio_fc 0 {vddio}",
              "Vbench vbench 0 {vdd}", ""]

    # Bench drivers are kit inverters fed with inverted patterns. The kit's buffers and flip-flops
    # carry 10 uohm extracted resistors that stall ngspice's Newton loop when they drive a latch.
    lines.append("* word bits through kit inverters")
    for bit in range(8):
        column = [word[bit] for word in words]
        lines.append(pwl_bits(f"Vd{bit}", f"src_d{bit}", [1 - value for value in column], 0.0, WORD, "{vdd}", EDGE))
        lines.append(f"Xbd{bit} 0 vbench src_d{bit} d{bit} INVx2_ASAP7_75t_R")

    lines += ["", "* transmit clocks and the forwarded clock, started after the hold"]
    lines += [clock("Vck2", "src_ck2", 4 * UI * 2, CK2_DELAY, EDGE), "Xbck2 0 vbench src_ck2 ck2 INVx4_ASAP7_75t_R",
              clock("Vck4", "src_ck4", 4 * UI, CK4_DELAY, EDGE), "Xbck4 0 vbench src_ck4 ck4 INVx4_ASAP7_75t_R",
              clock("Vck8", "src_ck8", 2 * UI, CK8_DELAY, EDGE), "Xbck8 0 vbench src_ck8 ck8 INVx4_ASAP7_75t_R"]
    first_clock = HOLD_END + CK8_DELAY + CKF_EXTRA
    lines += [clock("Vckf", "src_ckf", 2 * UI, first_clock, EDGE), "Xbckf 0 vbench src_ckf ckf INVx4_ASAP7_75t_R"]

    # In the hold the data path rests at its trip point, where the slicer that evaluates has no DC
    # solution that Newton's method finds reliably. The data driver therefore holds its first bit
    # for a moment before it joins the hold, so the operating point is taken with every decision
    # made. The forwarded clock's drivers hold from the start.
    lines += ["", "* first data bit, mid-level hold, then mission"]
    lines.append(f"Vmid src_mid 0 pwl(0 {{vdd}} {HOLD_START:.4e} {{vdd}} {HOLD_START + EDGE:.4e} 0"
                 f" {HOLD_END:.4e} 0 {HOLD_END + EDGE:.4e} {{vdd}})")
    lines.append("Xbmid 0 vbench src_mid mid INVx2_ASAP7_75t_R")
    lines.append(f"Vmid_clock src_mid_clock 0 pwl(0 0 {HOLD_END:.4e} 0 {HOLD_END + EDGE:.4e} {{vdd}})")
    lines.append("Xbmid_clock 0 vbench src_mid_clock mid_clock INVx2_ASAP7_75t_R")

    lines += ["", "* trim codes found by the logic on the model, data channel then clock replica"]
    (coarse, fine), (clock_coarse, clock_fine) = codes
    levels = [(coarse >> bit) & 1 for bit in range(3)] + [(fine >> bit) & 1 for bit in range(6)]
    levels += [(clock_coarse >> bit) & 1 for bit in range(3)] + [(clock_fine >> bit) & 1 for bit in range(6)]
    for port, level in zip(CODE_PORTS.split(), levels):
        lines.append(f"V{port} {port} 0 {{{'vdd' if level else 0}}}")
    lines += ["Vchop chop 0 0", clock("Vclk_cal", "src_clk_cal", 2e-9, 0.3e-9, EDGE),
              "Xbclk_cal 0 vbench src_clk_cal clk_cal INVx2_ASAP7_75t_R"]

    lines += ["", "* lane"]
    lines.append("Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 ck8 ckf mid mid_clock near_a near_b far_a far_b"
                 f" {CODE_PORTS} chop clk_cal cmp cmp_fc vdd_rx clock_present q0 q1 q2 q3 q4 q5 q6 q7 rck2 rck2b"
                 " vdd_tx vddio_tx vdd_rx vddio_rx vdd_fc vddio_fc 0 lane")

    lines += ["", "* neighbours, 0.4 V behind 50 ohm, and their far ends"]
    for name, bits in (("a", neighbour_a), ("b", neighbour_b)):
        lines.append(pwl_bits(f"Vn{name}", f"src_{name}", bits, HOLD_END, UI, 0.4, NEIGHBOUR_EDGE / 0.6))
        lines += [f"Rn{name} src_{name} near_{name} 50", f"Xpad_near_{name} near_{name} 0 pad",
                  f"Xpad_far_{name} far_{name} 0 pad", f"Xterm_far_{name} far_{name} 0 termination"]

    lines += ["", "* received word into kit flip-flops"]
    lines += [f"Xff{bit} 0 vbench rck2 q{bit} ffqn{bit} DFFHQNx1_ASAP7_75t_R" for bit in range(8)]

    probes = ["v(xlane.rx_pad)", "v(xlane.xrx.outp)", "v(xlane.xrx.outn)", "v(xlane.xrx.ck)", "v(rck2)",
              "v(xlane.xrx.slicep)", "v(xlane.xrx.slicen)", "v(xlane.xrx.xdelay.tap_p)",
              "v(xlane.xrx.xdelay.tap_n)", "v(xlane.xrx.ckb)", "v(clock_present)",
              *[f"v(ffqn{bit})" for bit in range(8)],
              "i(vdd_tx)", "i(vddio_tx)", "i(vdd_rx)", "i(vddio_rx)", "i(vdd_fc)", "i(vddio_fc)"]
    lines += ["", f".tran 1p {stop:.4e} 0 3p", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata lane.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def own_inputs(folder, corner):
    """Header and cell netlist for a run outside signoff, made as signoff makes them."""
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    cells = folder / "cells.spice"
    names = bench_cells("lane")
    blocks = [name for name in names if (ROOT / "circuits" / f"{name}.sp").is_file()]
    kit = [name for name in names if name not in blocks]
    cells.write_text("\n".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in blocks)
                     + "\n" + kitcells.netlist(kit))
    return header, cells


def tracking_gain(channel):
    """K of the data channel from the plant on PRBS31 data, in decisions per volt."""
    # first guess from the filtered ripple, with the window's samples correlated over the filter
    alpha = model.filter_alpha(channel.filter_tau_s)
    independent = 2 * model.COUNTED * alpha / (2 - alpha)
    guess = (2 / math.pi) * math.sqrt(independent) / (channel.data_ripple_v / channel.data_gain)
    offsets = numpy.repeat(numpy.linspace(-TRACKING_SPAN / guess, TRACKING_SPAN / guess, TRACKING_OFFSETS),
                           TRACKING_COPIES)
    decisions = model.plant_decisions(channel, offsets, TRACKING_WINDOWS, seeds.number(TRACKING_SEED))
    return model.loop_gain(offsets, decisions)


def model_eye(corner, codes, victim, neighbour_a, neighbour_b, first):
    """Eye at the model's amplifier output over the compared bits, measured as the lane measures its own."""
    wave, step = characterise.amplifier_wave(corner, victim, neighbour_a, neighbour_b, round(HOLD_END / UI), codes)
    time = step * numpy.arange(len(wave))
    compared = victim[first:first + COMPARED_BITS]
    pulse = model.pulse_response(corner.edges["victim_rise"], corner.edges["victim_fall"],
                                 characterise.EYE_SAMPLES_PER_UI)
    latency = int(numpy.argmax(pulse)) * step - UI / 2
    earliest = first * UI + latency - UI
    t_first = measure.find_first_bit(time, wave, compared, UI, earliest, earliest + 2 * UI, step)
    eye = measure.eye(time, wave, t_first, UI, compared, step)
    return wave, step, t_first, compared, eye


def tap_threshold(corner):
    """Tap level at the path's trip point, and the gain from pad to tap there.

    The trim codes move the pad against the reference, so the decision at every code sits at the tap
    level that the pad at trip_v gives at the reference codes.
    """
    amplifier = float(numpy.interp(corner.data.trip_v, corner.transfer_in, corner.transfer_out))
    low, high = numpy.interp([corner.data.trip_v - 2e-3, corner.data.trip_v + 2e-3], corner.transfer_in,
                             corner.transfer_out)
    return float(corner.tap.level(amplifier)), float((high - low) / 4e-3 * corner.tap.gain(amplifier))


def model_tap(corner, wave, step, t_amplifier, compared, threshold):
    """The model's tap for an amplifier wave, its first compared bit and its eye about the threshold."""
    tap = model.tap_wave(corner.tap, wave, step)
    time = step * numpy.arange(len(tap))
    t_first = measure.find_first_bit(time, tap, compared, UI, t_amplifier, t_amplifier + 1.5 * UI, step, threshold)
    return tap, t_first, measure.eye(time, tap, t_first, UI, compared, step, threshold)


def tap_bathtub(wave, step, t_first, compared, threshold, noise, centre_ui, offsets):
    """Bathtub at the tap and the margin about each slicer's instant, the eye centre plus its offset."""
    rates = model.bathtub(wave, characterise.EYE_SAMPLES_PER_UI, round(t_first / step), compared, JITTER, noise, step,
                          threshold)
    instants = {name: centre_ui + offset for name, offset in offsets.items()}
    margin, worst, sides = model.instant_margin(rates, instants, TARGET_RATE)
    return rates, instants, margin, worst, sides


def statistical_eye(curves, folder, name):
    """Plot and table of bathtubs at the tap, each with its slicers' instants marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4))
    columns, header = [], ["phase_ui"]
    for (label, rates, instants), colour in zip(curves, ("C0", "C1")):
        phases = numpy.arange(len(rates)) / len(rates)
        axes.semilogy(phases, numpy.maximum(rates, 1e-30), color=colour, label=label)
        for instant in instants.values():
            axes.axvline(instant % 1.0, color=colour, linestyle=":")
        columns.append(rates)
        header.append(label.replace(" ", "_"))
    axes.axhline(TARGET_RATE, color="grey", linestyle="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"bathtub at the data delay's tap, {name}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "bathtub.png", dpi=120)
    pyplot.close(figure)
    numpy.savetxt(folder / "bathtub.dat", numpy.column_stack([phases, *columns]), header=" ".join(header))


def margin_lines(prefix, instants, sides):
    return [f"{prefix}_{name}_{side}_ui = {value:.4g}" for name in instants
            for side, value in zip(("early", "late"), sides[name])]


def measured_offsets(figures):
    """Each slicer's sampling offset as the lane measured it, and where it came from."""
    names = {"fall": "sampling_offset_fall_ui", "rise": "sampling_offset_rise_ui"}
    if all(figures.get(key) is not None for key in names.values()):
        return {name: figures[key] for name, key in names.items()}, "each slicer's own"
    if figures.get("sampling_offset_ui") is None:
        raise measure.MeasurementError("the lane printed no sampling offset, so the tap has no sampling instant")
    return {name: figures["sampling_offset_ui"] for name in names}, "the mean of both slicers for each"


def tap_comparison(corner, data, figures, amplifier, compared, threshold, noise, folder, name):
    """The model's and the transistors' bathtubs at the tap about the lane's measured instants.

    amplifier holds the model's amplifier wave over the lane's compared bits, its step and its first
    bit. Each tap's instants are its own eye centre plus each slicer's offset from the eye centre at
    the slicer input, which lies one local driver behind the tap.
    """
    wave, step, t_amplifier = amplifier
    offsets, source = measured_offsets(figures)
    tap, t_tap, tap_eye = model_tap(corner, wave, step, t_amplifier, compared, threshold)
    rates, instants, margin, worst, sides = tap_bathtub(tap, step, t_tap, compared, threshold, noise,
                                                        tap_eye["centre_ui"], offsets)

    # transistor tap on the model's grid, its first bit found again about the threshold
    time = data["time"]
    samples = characterise.EYE_SAMPLES_PER_UI
    grid = figures["t_first_tap"] + step * numpy.arange(-3 * samples, (len(compared) + 3) * samples)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise measure.MeasurementError("the lane's waveforms do not cover the compared bits at the tap")
    transistor = numpy.interp(grid, time, lane.differential(data, TAP))
    grid = grid - grid[0]
    t_transistor = measure.find_first_bit(grid, transistor, compared, UI, 2.5 * UI, 3.5 * UI, step, threshold)
    transistor_eye = measure.eye(grid, transistor, t_transistor, UI, compared, step, threshold)
    found = tap_bathtub(transistor, step, t_transistor, compared, threshold, noise, transistor_eye["centre_ui"],
                        offsets)
    transistor_rates, transistor_instants, transistor_margin, transistor_worst, transistor_sides = found

    statistical_eye([("model", rates, instants), ("transistors", transistor_rates, transistor_instants)], folder,
                    f"{name} (model and transistors)")
    comparison = {"model_tap_eye_height_mv": tap_eye["height"] * 1e3, "model_tap_eye_width_ui": tap_eye["width_ui"],
                  "model_tap_opening_ui": model.timing_margin(rates, TARGET_RATE),
                  "tap_opening_ui": model.timing_margin(transistor_rates, TARGET_RATE),
                  "model_tap_timing_margin_ui": margin, "tap_timing_margin_ui": transistor_margin,
                  "tap_margin_difference_ui": margin - transistor_margin}
    lines = [f"tap margins about the measured instants ({source}), twice the shorter side; worst slicer "
             f"{worst} on the model and {transistor_worst} on the transistors"]
    lines += margin_lines("model_tap", instants, sides) + margin_lines("tap", transistor_instants, transistor_sides)
    return comparison, lines


def run_model(header, cells, folder, vdd):
    """Block simulations, the logic's codes on the model and the model's figures."""
    from bowtrim.calibrate import calibrate

    corner = characterise.run_corner(header, cells, folder / "model", vdd)
    channels = [corner.data] * DATA_LANES + [corner.replica]
    result = calibrate(channels, folder / "calibration", seeds.number(CALIBRATION_SEED))
    codes = ((result.coarse[0], result.fine[0]), (result.coarse[DATA_LANES], result.fine[DATA_LANES]))

    gain = tracking_gain(corner.data)
    figures = dict(corner.figures)
    figures.update({
        "no_converge_channels": sum(bool(flag) for flag in result.no_converge),
        "data_coarse": codes[0][0], "data_fine": codes[0][1], "clock_coarse": codes[1][0], "clock_fine": codes[1][1],
        "data_trip_at_codes_mv": model.trip(corner.data, *codes[0]) * 1e3,
        "data_residual_mv": (corner.data.hold_v - model.trip(corner.data, *codes[0])) * 1e3,
        "clock_residual_mv": (corner.replica.hold_v - model.trip(corner.replica, *codes[1])) * 1e3,
        "tracking_gain_per_mv": gain * 1e-3,
        "cal_done_us": result.cal_done_us,
        "tracking_step_gain": gain * corner.lsb_largest_v,
        "tracking_corner_khz": model.tracking_corner(gain, corner.lsb_largest_v) * 1e-3,
        "tracking_corner_single_khz": model.tracking_corner(
            gain, corner.lsb_largest_v, model.DECISION_CYCLES * model.CORE_PERIOD) * 1e-3,
        "wander_20g_khz": model.wander_corner(WANDER_PENALTY_DB, 20e9, WANDER_RUN_LENGTH) * 1e-3,
        "wander_16g_khz": model.wander_corner(WANDER_PENALTY_DB, 1 / UI, WANDER_RUN_LENGTH) * 1e-3,
    })
    spread = [set(result.coarse[:DATA_LANES]), set(result.fine[:DATA_LANES])]
    if len(spread[0]) > 1 or len(spread[1]) > 1:
        print(f"data channel codes differ over the copies: coarse {sorted(spread[0])}, fine {sorted(spread[1])}")
    return corner, codes, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--model", action="store_true",
                        help="stop after the block simulations, the model and the logic on the model")
    args = parser.parse_args()

    folder, header, cells = spice.bench_inputs("model" if args.model else "lane", args.corner, args.folder,
                                               own_inputs)
    settings = spice.corner(args.corner)

    # model with its parameters from this corner's blocks, and the codes the logic finds on it
    corner, codes, figures = run_model(header, cells, folder, settings["vdd"])
    victim, words, neighbour_a, neighbour_b, stop = patterns()
    first = round((HOLD_END + SETTLE) / UI) + PREFIX_BITS
    wave, step, t_first, compared, eye = model_eye(corner, codes[0], victim, neighbour_a, neighbour_b, first)
    figures["model_amp_eye_height_mv"] = eye["height"] * 1e3
    figures["model_amp_eye_width_ui"] = eye["width_ui"]

    # model's bathtub at the tap about each slicer's instant, trimmed threshold and input noise at the tap
    threshold, tap_gain = tap_threshold(corner)
    noise = INPUT_NOISE * tap_gain
    offsets = EYE_CENTRE
    tap, t_tap, tap_eye = model_tap(corner, wave, step, t_first, compared, threshold)
    rates, instants, margin, worst, sides = tap_bathtub(tap, step, t_tap, compared, threshold, noise,
                                                        tap_eye["centre_ui"], offsets)
    statistical_eye([("model", rates, instants)], folder, f"{args.corner} (model)")
    figures.update({"model_tap_eye_height_mv": tap_eye["height"] * 1e3, "model_tap_eye_width_ui": tap_eye["width_ui"],
                    "model_tap_threshold_mv": threshold * 1e3, "model_tap_gain": tap_gain,
                    "model_tap_opening_ui": model.timing_margin(rates, TARGET_RATE), "timing_margin_ui": margin})

    print(f"model seeds: calibration {CALIBRATION_SEED}, tracking {TRACKING_SEED}; largest fine LSB from "
          f"{corner.lsb_largest_name}")
    print(f"codes from the logic on the model: data coarse {codes[0][0]} fine {codes[0][1]}, "
          f"clock replica coarse {codes[1][0]} fine {codes[1][1]}")
    print("timing margin at the tap about the model's tap eye centre for both slicers, twice the shorter side; "
          "the model has no sampling instants of its own yet, and the lane bench prints the margin about each "
          "slicer's measured instant")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(margin_lines("model_tap", instants, sides)))
    if args.model:
        print_cpu()
        return

    # each slicer's aperture at this corner, added to its own clock's crossings
    slicer = aperture.slicer_aperture(header, cells, folder / "aperture", settings["vdd"])
    apertures = {name: slicer[f"{name}_s"] for name in ("fall", "rise")}

    (folder / "lane.sp").write_text(deck(header, cells, words, victim, neighbour_a, neighbour_b, stop, codes))
    spice.run(folder / "lane.sp", folder, minutes=35)
    data = measure.read_wrdata(folder / "lane.dat")
    figures = measure_lane(data, settings["vdd"], settings["params"]["vddio"], victim, HOLD_END + SETTLE,
                           apertures)

    # the model's eye over the same compared bits as the transistor eye at the amplifier output
    first = figures["shift"] + PREFIX_BITS
    wave, step, t_first, compared, eye = model_eye(corner, codes[0], victim, neighbour_a, neighbour_b, first)
    figures["model_amp_eye_height_mv"] = eye["height"] * 1e3
    figures["model_eye_error_pct"] = 100 * abs(eye["height"] * 1e3 / figures["amp_eye_height_mv"] - 1)
    ami_height = ami.lane_eye(corner, victim, neighbour_a, neighbour_b, first, folder / "ami")
    figures["ami_eye_height_mv"] = ami_height * 1e3
    figures["ami_eye_error_pct"] = 100 * abs(ami_height * 1e3 / figures["amp_eye_height_mv"] - 1)

    # bathtubs at the tap, the model's and the transistors', about the measured instants
    comparison, lines = tap_comparison(corner, data, figures, (wave, step, t_first), compared, threshold, noise,
                                       folder, args.corner)
    figures.update(comparison)

    print(f"prbs_bits = {figures['prbs_bits']}")
    for name in ("fall", "rise"):
        print(f"slicer_aperture_{name}_ps = {apertures[name] * 1e12:.4g}")
    print(figures["alignment"])
    if figures["sampling_slicer"]:
        edge = {"fall": "falling", "rise": "rising"}[figures["sampling_slicer"]]
        print(f"sampling offset held by the slicer on the {edge} edge of ck")
    for name in ("alignment_tied_shifts", "prbs_errors", "unsettled_reads", "eye_height_mv", "eye_width_ui",
                 "tap_eye_height_mv", "tap_eye_width_ui", "amp_eye_height_mv", "amp_eye_width_ui",
                 "energy_pj_per_bit", "sampling_offset_fall_ui", "sampling_offset_rise_ui", "sampling_spread_fall_ui",
                 "sampling_spread_rise_ui", "sampling_offset_ui", "sampling_spread_ui", "hold_error_mv",
                 "model_amp_eye_height_mv", "model_eye_error_pct", "ami_eye_height_mv", "ami_eye_error_pct",
                 "model_tap_eye_height_mv", "model_tap_eye_width_ui", "model_tap_opening_ui", "tap_opening_ui",
                 "model_tap_timing_margin_ui", "tap_timing_margin_ui",
                 "tap_margin_difference_ui"):
        if figures[name] is None:
            print(f"{name} not printed: the eye at the slicer input is closed, so it has no centre", file=sys.stderr)
        else:
            print(f"{name} = {figures[name]:.6g}")
    print("\n".join(lines))
    print_cpu()


def print_cpu():
    """CPU time of the bench and every simulation it waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    seconds = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_minutes = {seconds / 60:.3g}")


if __name__ == "__main__":
    main()
