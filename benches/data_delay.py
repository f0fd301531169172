#!/usr/bin/env python3
"""Data delay bench: the receive data path against the receive clock path, at a sixth of a lane run's cost.

The data leave a source of vddio behind 50 ohm with its pad, PRBS7 at 16 Gb/s, and cross the data
channel (neighbours quiet) to the receive pad with its termination. The amplifier, trimmed against
an ideal reference at 0.2175 vddio, drives the data delay, both slicers and the filter, as in
circuits/receiver.sp. An ideal 8 GHz clock in quadrature with the launched bits drives the replica
amplifier (the clock detector's pair as its gate capacitance), the shared clock buffer, the spine and
this bit's local clock buffer, whose ck and ckb drive the slicers, the dividers and the
demultiplexers as in the receiver. Left out are the transmitter, the clock channel and coupling, the
offset trim and the clock detector.

It prints the eyes at the amplifier output, at the data delay's tap and at the slicer input, and
the sampling offset: the crossings of ck against the eye centre at the slicer input, with the
slicer aperture given by --aperture-ps (0 unless given). The data and the clock start from ideal
sources without the transmitter's skew and the clock crosses no channel, so the offset differs from
the lane's by a constant of each corner. With the data delay of commit 2d3d9fc the bench gave
-0.331, -0.431, -0.406 and -0.256 UI at tt, ss_hot, ss_cold and ff_cold against the lane's +0.020,
-0.059, -0.029 and +0.053 UI, so the constants are +0.351, +0.372, +0.377 and +0.309 UI.

  .venv/bin/python benches/data_delay.py --corner ss_hot [--delay FILE]

BOWTRIM_CWIRE sets the wire load as for every bench; --delay runs another data delay netlist.
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import measure, spice  # noqa: E402

UI = 62.5e-12
START = 1.0e-9                # first PRBS bit after the held first one
PREFIX = 24                   # bits before the compared ones
COMPARED = 128
TAIL = 8
SEED = 0b1111111
EDGE = 30e-12                 # 0-100% edges of the sources
CLOCK_SWING = 0.0665          # replica input, either side of the reference, as in the aperture bench
BLOCKS = ["pad", "termination", "rx_amplifier", "data_delay", "clock_driver", "slicer", "aaf",
          "rx_clock_buffer", "clock_fanout", "local_clock_buffer", "clock_gate", "divider", "demux"]

# the lane's sampling offset less this bench's, by corner, with the data delay of commit 2d3d9fc
LANE_LESS_BENCH = {"tt": 0.351, "ss_hot": 0.372, "ss_cold": 0.377, "ff_cold": 0.309}


def deck(corner, cells, bits, stop):
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = START + index * UI
            points += [(time, bits[index - 1]), (time + EDGE, bits[index])]
    data = " ".join(f"{time:.5e} {{{level}*vddio}}" for time, level in points)

    # clock crossings half a UI after each bit boundary, started well ahead of the data
    clock, time, level = [(0.0, 0)], START + UI / 2 - 16 * UI, 1
    while time < stop:
        clock += [(time, 1 - level), (time + EDGE, level)]
        level = 1 - level
        time += UI
    clock_p = " ".join(f"{time:.5e} {{ref{'+' if level else '-'}{CLOCK_SWING}}}" for time, level in clock)
    clock_n = " ".join(f"{time:.5e} {{ref{'-' if level else '+'}{CLOCK_SWING}}}" for time, level in clock)

    return f"""* data delay bench: receive data path against the receive clock path
{spice.header(corner)}.param cwire={spice.cwire()}
.param ref={{{spice.REFERENCE_RATIO}*vddio}}
.include {cells}
* the lane deck's conductance to ground and tolerances, for the same reasons
.option rshunt=1e7 reltol=3e-3 trtol=10 klu

* supplies: the data delay on its own rail, for its current
Vdd vdd 0 {{vdd}}
Vdd_delay vdd_delay 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vref ref 0 {{ref}}

* data behind 50 ohm and the channel, neighbours quiet
Vdata source 0 pwl({data})
Rdata source near 50
Xpad_near near 0 pad
Rquiet_a near_a 0 50
Rquiet_b near_b 0 50
Xpad_far_a far_a 0 pad
Xterm_far_a far_a 0 termination
Xpad_far_b far_b 0 pad
Xterm_far_b far_b 0 termination
Xchannel near_a near near_b far_a pad far_b 0 channel_data
Xpad pad 0 pad
Xterm pad 0 termination

* data path
Xamp pad ref outp outn vdd 0 rx_amplifier
Xdelay outp outn slicep slicen vdd_delay 0 data_delay
Xslice_fall slicep slicen ck qf qfb vdd 0 slicer
Xslice_rise slicep slicen ckb qr qrb vdd 0 slicer
Xaaf slicep slicen filtp filtn 0 aaf

* clock path, the clock detector's input pair kept as its gate capacitance
Vclock_p clock_p 0 pwl({clock_p})
Vclock_n clock_n 0 pwl({clock_n})
Xreplica clock_p clock_n clkp clkn vdd 0 rx_amplifier
Cdetect_p clkp 0 {{0.28f*cscale}}
Cdetect_n clkn 0 {{0.35f*cscale}}
Xbuffer clkp clkn spine_p spine_n vdd 0 rx_clock_buffer
Xspine spine_p spine_n tap_p tap_n run 0 clock_fanout
Vrun run 0 pwl(0 0 0.3n 0 0.32n {{vdd}})
Xlocal tap_p tap_n run ck ckb vdd 0 local_clock_buffer
Xdiv4 ck ckb ck4 ck4b vdd 0 divider
Xdiv2 ck4 ck4b ck2 ck2b vdd 0 divider
Xdemux_fall qf ck ckb ck ckb ck4 ck4b ck2 ck2b q0 q2 q4 q6 vdd 0 demux
Xdemux_rise qr high 0 ck ckb ck4 ck4b ck2 ck2b q1 q3 q5 q7 vdd 0 demux

.tran 1p {stop:.4e} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata data_delay.dat v(outp) v(outn) v(xdelay.tap_p) v(xdelay.tap_n) v(slicep) v(slicen) v(ck) v(clkp) v(clkn) v(tap_p) v(tap_n) i(vdd_delay)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--folder")
    parser.add_argument("--delay", help="a data delay netlist other than circuits/data_delay.sp")
    parser.add_argument("--aperture-ps", type=float, default=0.0)
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "data_delay" / f"{args.corner}_{spice.cwire()}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(args.delay).resolve() if block == "data_delay" and args.delay else ROOT / "circuits" / f"{block}.sp"
               for block in BLOCKS]
    cells = folder / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sources) + (ROOT / "channel" / "data_channel.sp").read_text())
    bits = measure.prbs(7, PREFIX + COMPARED + TAIL, SEED)
    stop = START + len(bits) * UI
    (folder / "data_delay.sp").write_text(deck(args.corner, cells, bits, stop))
    spice.run(folder / "data_delay.sp", folder, minutes=20)

    data = measure.read_wrdata(folder / "data_delay.dat")
    time = data["time"]
    vdd = spice.corner(args.corner)["vdd"]
    compared = bits[PREFIX:PREFIX + COMPARED]
    launch = START + PREFIX * UI
    slicer = data["v(slicep)"] - data["v(slicen)"]
    t_first = measure.find_first_bit(time, slicer, compared, UI, launch, launch + 0.5e-9, 1e-12)
    eye = measure.eye(time, slicer, t_first, UI, compared, 0.5e-12)
    upstream = {}
    for name, (plus, minus) in {"amp": ("v(outp)", "v(outn)"), "tap": ("v(xdelay.tap_p)", "v(xdelay.tap_n)")}.items():
        signal = data[plus] - data[minus]
        start = measure.find_first_bit(time, signal, compared, UI, launch, t_first, 1e-12)
        upstream[name] = (start, measure.eye(time, signal, start, UI, compared, 0.5e-12))

    edges = measure.crossings(time, data["v(ck)"], vdd / 2, "both") + args.aperture_ps * 1e-12
    window = edges[(edges > t_first) & (edges < t_first + COMPARED * UI)]
    offset, spread = measure.sampling_offset_ui(window, t_first, UI, eye["centre_ui"])

    # clock path from the replica output to the spine tap, on the crossings of both differences
    replica = measure.crossings(time, data["v(clkp)"] - data["v(clkn)"], 0.0, "both")
    replica = replica[(replica > launch) & (replica < launch + 3e-9)]
    spine = measure.crossings(time, data["v(tap_p)"] - data["v(tap_n)"], 0.0, "both")
    clock_delay = numpy.median([spine[spine > edge][0] - edge for edge in replica])

    inside = (time > launch) & (time < launch + COMPARED * UI)
    figures = {"eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width_ui"],
               "tap_eye_height_mv": upstream["tap"][1]["height"] * 1e3, "tap_eye_width_ui": upstream["tap"][1]["width_ui"],
               "amp_eye_height_mv": upstream["amp"][1]["height"] * 1e3, "amp_eye_width_ui": upstream["amp"][1]["width_ui"],
               "sampling_offset_ui": offset, "sampling_spread_ui": spread,
               "lane_sampling_offset_ui": offset + LANE_LESS_BENCH.get(args.corner, numpy.nan),
               "amp_to_tap_ps": (upstream["tap"][0] - upstream["amp"][0]) * 1e12,
               "amp_to_slicer_ps": (t_first - upstream["amp"][0]) * 1e12,
               "replica_to_spine_tap_ps": clock_delay * 1e12,
               "delay_current_ma": -float(numpy.mean(data["i(vdd_delay)"][inside])) * 1e3}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    main()
