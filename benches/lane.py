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

from bowtrim import ami, aperture, characterise, kitcells, measure, model, seeds, spice  # noqa: E402
from bowtrim.lane import (COMPARED_BITS, HOLD_END, HOLD_START, PREFIX_BITS, SETTLE, UI, WORD, bench_cells,  # noqa: E402
                          measure_lane, patterns)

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


def statistical_eye(corner, wave, step, t_first, compared, folder, name):
    """Bathtub at the amplifier output with JITTER and INPUT_NOISE, its plot, and the opening at TARGET_RATE."""
    rates = model.bathtub(wave, characterise.EYE_SAMPLES_PER_UI, round(t_first / step), compared, JITTER,
                          INPUT_NOISE * corner.amplifier_gain, step)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4))
    phases = numpy.arange(len(rates)) * step / UI
    axes.semilogy(phases, numpy.maximum(rates, 1e-30))
    axes.axhline(TARGET_RATE, color="grey", linestyle="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(f"bathtub at the amplifier output, {name} (model)")
    figure.tight_layout()
    figure.savefig(folder / "bathtub.png", dpi=120)
    pyplot.close(figure)
    numpy.savetxt(folder / "bathtub.dat", numpy.column_stack([phases, rates]), header="phase_ui error_rate")
    return model.timing_margin(rates, TARGET_RATE)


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
        "tracking_corner_khz": model.tracking_corner(gain, corner.lsb_largest_v) * 1e-3,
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
    figures["timing_margin_ui"] = statistical_eye(corner, wave, step, t_first, compared, folder, args.corner)

    print(f"model seeds: calibration {CALIBRATION_SEED}, tracking {TRACKING_SEED}; largest fine LSB from "
          f"{corner.lsb_largest_name}")
    print(f"codes from the logic on the model: data coarse {codes[0][0]} fine {codes[0][1]}, "
          f"clock replica coarse {codes[1][0]} fine {codes[1][1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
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
    _, _, _, _, eye = model_eye(corner, codes[0], victim, neighbour_a, neighbour_b, first)
    figures["model_amp_eye_height_mv"] = eye["height"] * 1e3
    figures["model_eye_error_pct"] = 100 * abs(eye["height"] * 1e3 / figures["amp_eye_height_mv"] - 1)
    ami_height = ami.lane_eye(corner, victim, neighbour_a, neighbour_b, first, folder / "ami")
    figures["ami_eye_height_mv"] = ami_height * 1e3
    figures["ami_eye_error_pct"] = 100 * abs(ami_height * 1e3 / figures["amp_eye_height_mv"] - 1)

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
                 "model_amp_eye_height_mv", "model_eye_error_pct", "ami_eye_height_mv", "ami_eye_error_pct"):
        if figures[name] is None:
            print(f"{name} not printed: the eye at the slicer input is closed, so it has no centre", file=sys.stderr)
        else:
            print(f"{name} = {figures[name]:.6g}")
    print_cpu()


def print_cpu():
    """CPU time of the bench and every simulation it waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    seconds = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_minutes = {seconds / 60:.3g}")


if __name__ == "__main__":
    main()
