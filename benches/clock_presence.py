#!/usr/bin/env python3
"""Clock detector: its input thresholds, nominal and over the named seeds, and present and run across a clock burst."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import measure, mismatch, seeds, spice  # noqa: E402
from clock_hold import HIGH_LEVEL, HOLD_LEVEL, LOW_LEVEL, PAD_EDGE, UI  # noqa: E402

CELLS = ["pad", "termination", "clock_coupling", "rx_amplifier", "clock_detect", "rx_clock_buffer", "clock_fanout"]
KIT_CELLS = ["INVx2_ASAP7_75t_R"]

# threshold ramp on a second detector, at the replica's common mode in the hold
RAMP_SPAN = 0.1              # each way from zero
RAMP_TIME = 40e-9            # per leg, 5 mV/ns

# clock burst after the ramp
CLOCK_START = 100e-9
CLOCK_STOP = 160e-9
STOP = CLOCK_STOP + 1.5e-6

# Each run ends once the output that its last figure reads has fallen below this level.
STOPPED_BELOW = 0.25

# hold common mode, read over the end of the ramp
COMMON_FROM = 80e-9

# The seeded ramp reaches further down than the probe's, because a seed can put the open threshold
# below -100 mV at ss_hot. It runs at the probe's 5 mV/ns.
SEED_TOP = 0.05
SEED_BOTTOM = -0.15
SEED_LEG = 40e-9

# The seed rows are judged only at the sign-off corners that set them (signoff/lane.toml), so the
# seeds run there and at every crossing, and nowhere else unless --seeds asks for them.
SEED_CORNERS = ("ss_hot", "ss_cold")


def pad_points(polarity, vddio):
    """Thevenin source levels behind the 50 ohm line: hold level, a clock burst, hold level again."""
    hold, high, low = 2 * HOLD_LEVEL * vddio, 2 * HIGH_LEVEL * vddio, 2 * LOW_LEVEL * vddio
    points = [(0.0, hold), (CLOCK_START, hold)]
    state = polarity
    time = CLOCK_START
    while time < CLOCK_STOP:
        points.append((time + PAD_EDGE, high if state else low))
        state = not state
        time += UI
        points.append((time, high if not state else low))
    points.append((time + PAD_EDGE, hold))
    return points


def pad_source(name, node, polarity, vddio):
    points = pad_points(polarity, vddio)
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.8e} {v:.6f}" for t, v in points) + ")"


def deck(header, cells, vddio):
    ramp = f"pwl(0 {RAMP_SPAN} {RAMP_TIME:.4e} {-RAMP_SPAN} {2 * RAMP_TIME:.4e} {RAMP_SPAN})"
    lines = ["* clock detector across a clock burst", f".include {header}", f".param cwire={spice.cwire()}",
             f".include {cells}", "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vddio vddio 0 {vddio}", "Vhigh high 0 {vdd}", "",
             "* clock pads behind the 50 ohm line",
             pad_source("Vclock_p", "source_p", True, vddio), pad_source("Vclock_n", "source_n", False, vddio),
             "Rline_p source_p pad_p 50", "Rline_n source_n pad_n 50",
             "Xpad_p pad_p 0 pad", "Xterm_p pad_p 0 termination", "Xpad_n pad_n 0 pad", "Xterm_n pad_n 0 termination", "",
             "* coupling and replica, the trimmed reference at the level that biases inp",
             f"Vref ref 0 {{{spice.REFERENCE_RATIO}*vddio}}",
             "Xcouple pad_p pad_n ref coupled_p coupled_n vddio 0 clock_coupling",
             "Xreplica coupled_p coupled_n clkp clkn vdd 0 rx_amplifier", "",
             "* enable held high by the logic, through a kit inverter",
             "Xenable 0 high 0 enable INVx2_ASAP7_75t_R", "",
             "Xdetect clkp clkn enable present run vdd 0 clock_detect", "",
             "* shared clock buffer and spine on the replica output, the bit's local buffer as its input load",
             "Xbuffer clkp clkn spine_p spine_n vdd 0 rx_clock_buffer",
             "Xspine spine_p spine_n tap_p tap_n run 0 clock_fanout",
             "Ctap_p tap_p 0 {1.4f*cscale}", "Ctap_n tap_n 0 {1.4f*cscale}", "",
             "* threshold ramp, a falling then a rising leg of inp - inn, on a second detector with the run wire's load",
             "Bcommon common 0 v={(v(clkp) + v(clkn)) / 2}", f"Vramp ramp 0 {ramp}",
             "Eramp_p ramp_p common ramp 0 0.5", "Eramp_n ramp_n common ramp 0 -0.5",
             "Xprobe ramp_p ramp_n enable probe_present probe_run vdd 0 clock_detect",
             "Cprobe_run probe_run 0 {62f*cscale}", "",
             # The run stops once present has fallen. ngspice sets a breakpoint at a stop condition's
             # time, so we put that time on the pads' last corner, a breakpoint already, and every step
             # stays as in a whole run. Seventeen digits for the same reason as in the hold bench.
             f".tran 1p {STOP:.4e} 0 10p", ".control", "set wr_singlescale", "set wr_vecnames",
             f"stop when time > {pad_points(True, vddio)[-1][0]:.8e} when v(present) < {STOPPED_BELOW}", "run",
             "set numdgt=17",
             "wrdata presence.dat v(present) v(run) v(xdetect.integrator) v(xdetect.running) v(ramp) v(xprobe.open)"
             " v(xprobe.running) v(probe_run) v(common)",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_deck(header, cells, common):
    """The detector alone with its mismatch, inp - inn falling from SEED_TOP to SEED_BOTTOM and back."""
    ramp = f"pwl(0 {SEED_TOP} {SEED_LEG:.4e} {SEED_BOTTOM} {2 * SEED_LEG:.4e} {SEED_TOP})"
    lines = ["* clock detector with mismatch at the replica's hold common mode", f".include {header}",
             f".param cwire={spice.cwire()}", f".include {cells}", "",
             "* supply, enable tied high", "Vdd vdd 0 {vdd}", "",
             "* inp - inn about the common mode",
             f"Vcommon common 0 {common:.6f}", f"Vramp ramp 0 {ramp}",
             "Eramp_p ramp_p common ramp 0 0.5", "Eramp_n ramp_n common ramp 0 -0.5", "",
             "Xprobe ramp_p ramp_n vdd probe_present probe_run vdd 0 clock_detect",
             "Cprobe_run probe_run 0 {62f*cscale}", "",
             # stops once open has fallen on the rising leg, its time on the ramp's lowest corner as in deck()
             f".tran 1p {2 * SEED_LEG:.4e} 0 10p", ".control", "set wr_singlescale", "set wr_vecnames",
             f"stop when time > {SEED_LEG:.4e} when v(xprobe.open) < {STOPPED_BELOW}", "run",
             "wrdata seed.dat v(ramp) v(xprobe.open) v(probe_run)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def once(times, what):
    if times.size != 1:
        raise measure.MeasurementError(f"{what} {times.size} times, once expected")
    return times[0]


def thresholds(time, ramp, opened, level):
    """inp - inn where open rises on the falling leg and where it falls on the rising leg."""
    rise = once(measure.crossings(time, opened, level, "rise"), "open rose")
    fall = once(measure.crossings(time, opened, level, "fall"), "open fell")
    if fall < rise:
        raise measure.MeasurementError("open fell before it rose, so it did not rest low at the top of the ramp")
    return numpy.interp(rise, time, ramp), numpy.interp(fall, time, ramp)


def seed_spread(folder, header, netlist, common, vdd):
    """Open and close thresholds and the run level after one flip, for each named seed."""
    found = {}
    for name in seeds.NAMES:
        seed_folder = folder / "seeds" / name
        seed_folder.mkdir(parents=True, exist_ok=True)
        (seed_folder / "cells.spice").write_text(mismatch.apply(netlist, name, ["clock_detect"])[0])
        (seed_folder / "seed.sp").write_text(seed_deck(header, seed_folder / "cells.spice", common))
        spice.run(seed_folder / "seed.sp", seed_folder, minutes=5)
        data = measure.read_wrdata(seed_folder / "seed.dat")
        try:
            opening, closing = thresholds(data["time"], data["v(ramp)"], data["v(xprobe.open)"], vdd / 2)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"seed {name}: {error}") from None
        found[name] = (opening, closing, data["v(probe_run)"].max())
    return found


def runs_seeds(corner, forced=False):
    """True where the seeds must run: a corner of the seed rows, a crossing, or on request."""
    return forced or corner in SEED_CORNERS or corner not in spice.corners()


def seed_summary(spread):
    """The seed rows' figures (mV) and the seed with the highest open threshold."""
    if sorted(spread) != sorted(seeds.NAMES):
        raise measure.MeasurementError(f"thresholds for {len(spread)} seeds, all {len(seeds.NAMES)} named seeds expected")
    values = numpy.array([spread[name] for name in spread], dtype=float)
    if values.ndim != 2 or values.shape[1] != 3 or not numpy.all(numpy.isfinite(values)):
        raise measure.MeasurementError("a seed's thresholds are missing or not numbers")
    opens, closes, run_levels = values.T
    figures = {
        "detect_seeds": len(spread),
        "detect_open_threshold_mean_mv": opens.mean() * 1e3,
        "detect_open_threshold_sigma_mv": opens.std(ddof=1) * 1e3,
        "detect_open_threshold_worst_mv": opens.max() * 1e3,
        "detect_open_threshold_lowest_mv": opens.min() * 1e3,
        "detect_close_threshold_worst_mv": closes.max() * 1e3,
        "detect_hysteresis_min_mv": (closes - opens).min() * 1e3,
        "detect_run_single_flip_max_v": run_levels.max(),
    }
    return figures, list(spread)[int(opens.argmax())]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    parser.add_argument("--seeds", action="store_true", help="run the 17 seeds at any corner")
    args = parser.parse_args()

    folder, header, cells = spice.bench_inputs("clock_presence", args.corner, args.folder, spice.block_inputs(CELLS, KIT_CELLS))
    settings = spice.corner(args.corner)
    vdd, vddio = settings["vdd"], settings["params"]["vddio"]
    (folder / "presence.sp").write_text(deck(header, cells, vddio))
    spice.run(folder / "presence.sp", folder, minutes=20)
    data = measure.read_wrdata(folder / "presence.dat")
    time = data["time"]

    # comparator thresholds
    legs = time < 2 * RAMP_TIME
    threshold_open, threshold_close = thresholds(time[legs], data["v(ramp)"][legs], data["v(xprobe.open)"][legs], vdd / 2)
    print(f"threshold_open_mv = {threshold_open * 1e3:.4g}")
    print(f"threshold_close_mv = {threshold_close * 1e3:.4g}")
    print(f"hysteresis_mv = {(threshold_close - threshold_open) * 1e3:.4g}")

    # One flip of open, as from a blip, shares the fast pump once. That must leave running below the
    # level at which run rises while the clock runs.
    print(f"running_single_flip_v = {data['v(xprobe.running)'][legs].max():.4g}")
    print(f"run_single_flip_max_v = {data['v(probe_run)'][legs].max():.4g}")

    # present, its delays and the integrator levels at which the Schmitt trigger switches
    rise = once(measure.crossings(time, data["v(present)"], vdd / 2, "rise"), "present rose")
    fall = once(measure.crossings(time, data["v(present)"], vdd / 2, "fall"), "present fell")
    integrator = data["v(xdetect.integrator)"]
    print(f"present_rise_ns = {(rise - CLOCK_START) * 1e9:.4g}")
    print(f"present_fall_us = {(fall - CLOCK_STOP) * 1e6:.4g}")
    upper, lower = numpy.interp(rise, time, integrator), numpy.interp(fall, time, integrator)
    print(f"schmitt_rise_v = {upper:.4g}")
    print(f"schmitt_fall_v = {lower:.4g}")
    print(f"schmitt_hysteresis_mv = {(upper - lower) * 1e3:.4g}")
    print(f"integrator_peak_v = {integrator.max():.4g}")

    # run
    start = once(measure.crossings(time, data["v(run)"], vdd / 2, "rise"), "run rose")
    stop = once(measure.crossings(time, data["v(run)"], vdd / 2, "fall"), "run fell")
    print(f"run_rise_ns = {(start - CLOCK_START) * 1e9:.4g}")
    print(f"running_at_run_rise_v = {numpy.interp(start, time, data['v(xdetect.running)']):.4g}")
    print(f"run_fall_ns = {(stop - CLOCK_STOP) * 1e9:.4g}")

    # the same thresholds over the named seeds, mismatch on every device of the detector
    common = data["v(common)"][(time > COMMON_FROM) & (time < CLOCK_START)].mean()
    print(f"detect_common_mv = {common * 1e3:.4g}")
    if runs_seeds(args.corner, args.seeds):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spread = seed_spread(folder, header, cells.read_text(), common, vdd)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        for name, (opening, closing, run_level) in spread.items():
            print(f"seed {name}: open {opening * 1e3:.4g} mV, close {closing * 1e3:.4g} mV, "
                  f"hysteresis {(closing - opening) * 1e3:.4g} mV, run after one flip {run_level:.3g} V")
        figures, worst = seed_summary(spread)
        print(f"highest open threshold in seed {worst}")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        print(f"detect_cpu_minutes = {(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60:.3g}")
    else:
        # No seed figure is printed here, so a seed row asked for at this corner finds none and fails.
        print(f"seeds not run at {args.corner}: the seed rows are judged at {', '.join(SEED_CORNERS)}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    main()
