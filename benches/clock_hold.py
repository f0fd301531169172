#!/usr/bin/env python3
"""Receive clock path in the mid-level hold with noise and blips on the clock pads, across a clock burst."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import measure, seeds, spice  # noqa: E402

UI = 62.5e-12
CELLS = ["pad", "termination", "reference", "coarse_dac", "fine_dac", "clock_coupling", "rx_amplifier", "aaf",
         "chopper", "cal_comparator", "data_delay", "slicer", "clock_detect", "rx_clock_buffer", "clock_fanout",
         "local_clock_buffer", "clock_driver", "clock_gate", "divider", "demux"]

# pad noise
# Each pad gets its own generator. Points of 1 mV rms every 5 ps, joined linearly, give 3.2 nV/sqrt(Hz)
# up to about 64 GHz, where the interpolation is 3 dB down (0.82 mV rms between the points). The
# 150 fF pad behind 25 ohm cuts it at 42 GHz, and the detector sees 1.5 mV rms at tt, differential.
SEED_NOISE_P = "amber"
SEED_NOISE_N = "basalt"
NOISE_RMS = 1e-3
NOISE_STEP = 5e-12

# schedule
SETTLE = 0.3e-9
ENABLE_RISE = 1.0e-9         # the logic enables the clock long before it starts
BLIP_WIDTH = 50e-12          # ten noise points, with 5 ps edges
BLIP_SIZE = 10e-3            # down on pad_p and up on pad_n, the direction that opens the detector
FIRST_BLIP = 2.5e-9
CLOCK_START = 4.0e-9         # the transmitter leaves the hold, its first clock edge follows
FIRST_EDGE = CLOCK_START + 119e-12
CLOCK_STOP = 8.0e-9          # back to the hold level
PARK_SETTLE = 0.5e-9         # after run falls, for the gate to park ck and ckb
SECOND_BLIP = 14.0e-9
STOP = 15.5e-9
PAD_EDGE = 30e-12

# pad levels, as the transmitter's driver and the channel deliver them at tt, scaled with vddio
HOLD_LEVEL = 87.5e-3 / 0.4
LOW_LEVEL = 20e-3 / 0.4
HIGH_LEVEL = 153e-3 / 0.4
DATA_OFFSET = -20e-3         # the data pad's distance from the hold level, below it

# receiver codes, the lane's static codes on both trim channels (within 0.2 mV of zero trim)
COARSE_CODE = 4
FINE_CODE = 16

# a pulse shorter than this share of the half period counts as a runt
RUNT = 0.7

CLOCKS = (("ck", "v(xrx.ck)", 2 * UI), ("ckb", "v(xrx.ckb)", 2 * UI),
          ("ck4", "v(xrx.ck4)", 4 * UI), ("ck2", "v(ck2)", 8 * UI))


def hold_points(start, stop, rng, level, blip_time, blip_step):
    """Hold level with seeded noise on the noise grid from start to stop, and one blip."""
    times = start + NOISE_STEP * numpy.arange(int(round((stop - start) / NOISE_STEP)))
    values = level + rng.normal(0.0, NOISE_RMS, times.size)
    first = int(round((blip_time - start) / NOISE_STEP))
    values[first:first + int(round(BLIP_WIDTH / NOISE_STEP))] += blip_step
    return list(zip(times, values))


def toggles():
    """Times at which the pads toggle, the last one before the clock stops."""
    return FIRST_EDGE + UI * numpy.arange(int(numpy.ceil((CLOCK_STOP - FIRST_EDGE) / UI)))


def pad_wave(seed_name, blip_sign, polarity, vddio):
    """Pad level against time: noisy hold, clock burst, noisy hold."""
    rng = numpy.random.default_rng(seeds.number(seed_name))
    hold, high, low = HOLD_LEVEL * vddio, HIGH_LEVEL * vddio, LOW_LEVEL * vddio
    points = hold_points(0.0, CLOCK_START, rng, hold, FIRST_BLIP, blip_sign * BLIP_SIZE)

    # clock, its first state then a toggle every UI, then back to the hold level one UI later
    state = polarity
    points.append((CLOCK_START + PAD_EDGE, high if state else low))
    for time in toggles():
        points.append((time, high if state else low))
        state = not state
        points.append((time + PAD_EDGE, high if state else low))
    resume = toggles()[-1] + UI
    points.append((resume, high if state else low))
    points += hold_points(resume + PAD_EDGE, STOP, rng, hold, SECOND_BLIP, blip_sign * BLIP_SIZE)
    return points


def pad_source(name, node, points):
    """Thevenin source behind the 50 ohm line, at twice the pad level that the termination halves."""
    text = " ".join(f"{time:.5e} {2 * value:.6f}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def pulse_widths(time, wave, level, start, stop):
    """Widths of the complete pulses between start and stop."""
    edges = measure.crossings(time, wave, level, "both")
    return numpy.diff(edges[(edges > start) & (edges < stop)])


def count_runts(widths, period):
    return int(numpy.count_nonzero(widths < RUNT * period / 2))


def deck(header, cells, vddio):
    codes = [(COARSE_CODE >> bit) & 1 for bit in range(3)] + [(FINE_CODE >> bit) & 1 for bit in range(6)]
    code_nodes = " ".join("high" if level else "0" for level in codes + codes)
    lines = ["* receive clock path in the hold, across a clock burst", f".include {header}",
             f".param cwire={spice.cwire()}", f".include {cells}", f".include {ROOT}/circuits/receiver.sp"]

    # Left alone, the operating point of the resting receiver fails at one corner or another. It
    # converges without stepping at every corner with 10 Mohm on every node, as in the lane deck,
    # with the data pad 20 mV off the hold level, so that the data path rests decided, and with an
    # ideal enable source in place of a kit inverter. None of them reaches the clock path. 10 Mohm
    # moves the detector's 200 kohm bleed by 2% and the edges of ck by 0.02 ps at tt. The pad sits
    # below the hold level: with the data delay's limiting stage, 20 mV above it left KLU without
    # an operating point at ff_cold, while 20 mV below converges at ss_hot and ff_cold.
    lines += [".option rshunt=1e7", ".option klu"]
    lines += ["", "* supplies", "Vdd vdd 0 {vdd}", "Vddio vddio 0 {vddio}", "Vdd_fc vdd_fc 0 {vdd}",
              "Vddio_fc vddio_fc 0 {vddio}", "Vhigh high 0 {vdd}"]
    lines += ["", "* clock pads behind the 50 ohm line",
              pad_source("Vclock_p", "clock_source_p", pad_wave(SEED_NOISE_P, -1, True, vddio)),
              pad_source("Vclock_n", "clock_source_n", pad_wave(SEED_NOISE_N, +1, False, vddio)),
              "Rline_p clock_source_p pad_p 50", "Rline_n clock_source_n pad_n 50"]
    lines += ["", "* data pad just below the hold level",
              f"Vdata data_source 0 {2 * (HOLD_LEVEL * vddio + DATA_OFFSET):.6f}", "Rline_d data_source pad_d 50"]
    lines += ["", "* clock enable from the logic",
              f"Venable enable 0 pwl(0 0 {ENABLE_RISE:.4e} 0 {ENABLE_RISE + 20e-12:.4e} {{vdd}})"]
    lines += ["", f"* receiver, coarse {COARSE_CODE} and fine {FINE_CODE} on both channels, calibration idle",
              f"Xrx pad_d pad_p pad_n {code_nodes} 0 0",
              "+ cmp cmp_fc enable present q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck2b vdd vddio vdd_fc vddio_fc 0 receiver"]
    probes = [probe for _, probe, _ in CLOCKS] + ["v(present)", "v(xrx.run)", "v(xrx.clkp)", "v(xrx.clkn)",
                                                  "v(xrx.xdetect.open)", "v(xrx.xlocal.enable)", "v(xrx.xlocal.mid_a)"]
    # At a few noise points ngspice cuts its step to zeptoseconds and recovers. Seventeen digits keep
    # those rows apart in time, where the default ten would write equal times.
    lines += ["", f".tran 0.5p {STOP:.4e} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "set numdgt=17", "wrdata hold.dat " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_after(times, moment, what):
    later = times[times > moment]
    if later.size == 0:
        raise measure.MeasurementError(f"{what} after {moment * 1e9:.4g} ns")
    return later[0]


def enable_setup(time, enable, mid_a, level, start):
    """Time from the local enable's first rise after start to the next rise of mid_a.

    It is negative, the time since mid_a rose, when the enable rises while mid_a is high.
    """
    rise = first_after(measure.crossings(time, enable, level, "rise"), start, "the local enable never rises")
    mid_rises = measure.crossings(time, mid_a, level, "rise")
    mid_falls = measure.crossings(time, mid_a, level, "fall")
    last_rise = mid_rises[mid_rises < rise].max(initial=-1.0)
    last_fall = mid_falls[mid_falls < rise].max(initial=-1.0)
    if last_rise > last_fall:
        return last_rise - rise
    return first_after(mid_rises, rise, "mid_a never rises after the enable") - rise


def transitions(time, wave, level, start, stop):
    window = (time >= start) & (time <= stop)
    return measure.crossings(time[window], wave[window], level, "both").size


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    args = parser.parse_args()

    folder, header, cells = spice.bench_inputs("clock_hold", args.corner, args.folder, spice.block_inputs(CELLS))
    settings = spice.corner(args.corner)
    vdd, vddio = settings["vdd"], settings["params"]["vddio"]
    (folder / "hold.sp").write_text(deck(header, cells, vddio))
    spice.run(folder / "hold.sp", folder, minutes=20)
    data = measure.read_wrdata(folder / "hold.dat")
    time = data["time"]
    if time[-1] < STOP * 0.999:
        raise measure.MeasurementError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {STOP * 1e9:.4g} ns")

    # run, and the first and last edges of ck
    run = data["v(xrx.run)"]
    run_rise = first_after(measure.crossings(time, run, vdd / 2, "rise"), CLOCK_START, "run never rises")
    run_fall = first_after(measure.crossings(time, run, vdd / 2, "fall"), CLOCK_STOP, "run never falls")
    ck_edges = measure.crossings(time, data["v(xrx.ck)"], vdd / 2, "both")
    release = first_after(ck_edges, CLOCK_START, "ck never toggles")
    last_edge = first_after(ck_edges, toggles()[-1], "ck misses the last pad toggle")
    parked = run_fall + PARK_SETTLE
    if parked > SECOND_BLIP:
        raise measure.MeasurementError(f"run falls {(run_fall - CLOCK_STOP) * 1e9:.3g} ns after the stop, "
                                       f"so the second blip comes before the clocks are parked")

    # the hold after reset, up to the clock start, and the parked hold after the stop
    for name, probe, _ in CLOCKS:
        wave = data[probe]
        print(f"{name}_transitions_hold = {transitions(time, wave, vdd / 2, SETTLE, CLOCK_START)}")
        print(f"{name}_transitions_parked = {transitions(time, wave, vdd / 2, parked, STOP)}")
    holds = ((time > SETTLE) & (time < CLOCK_START)) | (time > parked)
    for name in ("ck", "ckb"):
        wave = data[f"v(xrx.{name})"][holds]
        print(f"{name}_hold_excursion_mv = {numpy.minimum(wave, vdd - wave).max() * 1e3:.4g}")
    difference = (data["v(xrx.clkp)"] - data["v(xrx.clkn)"])[holds]
    print(f"detector_input_min_mv = {difference.min() * 1e3:.4g}")
    print(f"open_hold_max_v = {data['v(xrx.xdetect.open)'][holds].max():.4g}")
    print(f"run_hold_max_v = {run[holds].max():.4g}")
    print(f"present_hold_max_v = {data['v(present)'][holds].max():.4g}")

    # start: run, the release of ck, and the local enable against the next rise of mid_a
    setup = enable_setup(time, data["v(xrx.xlocal.enable)"], data["v(xrx.xlocal.mid_a)"], vdd / 2, CLOCK_START)
    print(f"run_rise_ns = {(run_rise - CLOCK_START) * 1e9:.4g}")
    print(f"release_after_first_edge_ps = {(release - FIRST_EDGE) * 1e12:.4g}")
    print(f"enable_setup_ps = {setup * 1e12:.4g}")

    # stop: run, and what the clocks do until the gate has parked them, after the pads' step back to
    # the hold level and the dividers' answer to it, all within three UI of the last ck edge
    print(f"run_fall_ns = {(run_fall - CLOCK_STOP) * 1e9:.4g}")
    for name, probe, _ in CLOCKS:
        print(f"{name}_transitions_stopping = {transitions(time, data[probe], vdd / 2, last_edge + 3 * UI, parked)}")

    # every pulse from the clock start to the parked hold
    for name, probe, period in CLOCKS:
        widths = pulse_widths(time, data[probe], vdd / 2, CLOCK_START, last_edge + UI / 2)
        if widths.size < 3:
            raise measure.MeasurementError(f"{name} makes {widths.size} pulses after the clock starts")
        print(f"{name}_shortest_pulse_ps = {widths.min() * 1e12:.4g}")
        print(f"{name}_runts = {count_runts(widths, period)}")
    for name, probe, period in CLOCKS[2:]:
        rises = measure.crossings(time, data[probe], vdd / 2, "rise")
        rises = rises[(rises > release) & (rises < last_edge)]
        if rises.size < 2:
            raise measure.MeasurementError(f"{name} rises {rises.size} times while the clock runs")
        print(f"{name}_first_period_ps = {(rises[1] - rises[0]) * 1e12:.4g}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    main()
