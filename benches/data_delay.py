#!/usr/bin/env python3
"""Data delay bench: the receiver behind both channels, driven by ideal 50 ohm sources in place of the
transmitter, for the eyes at the amplifier output, at the data delay's tap and at the slicer input,
and the sampling offset, at a tenth of a lane run's cost.

The receiver (circuits/receiver.sp) runs whole, so the data delay sees the amplifier, both slicers
and the filter, and ck comes through the replica amplifier, the shared clock buffer, the spine and
the local clock buffer with every load of the lane. The transmitter is left out: the data leave a
source of vddio behind 50 ohm with the pad, as the lane's neighbours do, and the forwarded clock
leaves a complementary pair in quadrature with them. The data launch and the clock launch therefore
carry none of the transmitter's skew, so the sampling offset here differs from the lane's by a
constant of each corner; compare designs at one corner, or add the lane's own difference.

  .venv/bin/python benches/data_delay.py --corner ss_hot [--codes 4,17,4,20]

BOWTRIM_CWIRE sets the wire load as for every bench. The codes are the lane's (data coarse, fine,
clock coarse, fine) from `benches/lane.py --model`; without them the bench runs that first.
"""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import aperture, kitcells, measure, spice  # noqa: E402
from bowtrim.lane import SLICER_INPUT, TAP, AMPLIFIER_OUTPUT, UI, bench_cells, differential, upstream_eye  # noqa: E402

EDGE = 25e-12                 # 0-100% edges of the sources, the lane's neighbours' edges
CLOCK_START = 0.3e-9          # forwarded clock leaves its hold level here
DATA_START = 1.0e-9           # first PRBS bit after the held first bit
FIRST_COMPARED = 24           # bits after DATA_START before the compared ones
COMPARED = 128
TAIL_BITS = 12                # bits after the compared ones, the receive latency and margin
SEED = 0b1111111

CODE_PORTS = (["c0", "c1", "c2"] + [f"f{bit}" for bit in range(6)] + ["cc0", "cc1", "cc2"]
              + [f"cf{bit}" for bit in range(6)])


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.5e} {value}" for time, value in points) + ")"


def data_points(bits):
    """Source levels in units of vddio: the first bit held, then one bit a UI from DATA_START."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = DATA_START + index * UI
            points += [(time, bits[index - 1]), (time + EDGE, bits[index])]
    return points


def clock_points(sign, stop):
    """A complementary clock in quadrature with the data, from mid-level at CLOCK_START."""
    points = [(0.0, 0.5), (CLOCK_START, 0.5)]
    time, state = DATA_START + UI / 2, 1 if sign > 0 else 0
    while time > CLOCK_START + 2 * UI:
        time -= 2 * UI
    points += [(time - EDGE / 2, 0.5)]
    while time < stop:
        points += [(time + EDGE / 2, state), (time + UI - EDGE / 2, state)]
        state = 1 - state
        time += UI
    return points


def scaled(points):
    return [(time, f"{{{level}*vddio}}") for time, level in points]


def deck(header, cells, bits, codes, stop):
    lines = ["* data delay bench: receiver behind both channels", f".include {header}",
             f".param cwire={spice.cwire()}", f".include {cells}",
             # the lane deck's conductance to ground and tolerances, for the same reasons
             ".option rshunt=1e7", ".option reltol=3e-3 trtol=10 klu",
             f".include {ROOT}/circuits/receiver.sp", f".include {ROOT}/channel/data_channel.sp",
             f".include {ROOT}/channel/clock_channel.sp", "",
             "* supplies", "Vdd_rx vdd_rx 0 {vdd}", "Vddio_rx vddio_rx 0 {vddio}",
             "Vdd_fc vdd_fc 0 {vdd}", "Vddio_fc vddio_fc 0 {vddio}", "Vbench vbench 0 {vdd}", ""]

    lines += ["* data and quiet neighbours behind 50 ohm and their pads",
              pwl("Vdata", "src_d", scaled(data_points(bits))), "Rdata src_d tx_pad 50", "Xpad_tx tx_pad 0 pad",
              "Rna near_a 0 50", "Xpad_near_a near_a 0 pad", "Rnb near_b 0 50", "Xpad_near_b near_b 0 pad",
              "Xpad_far_a far_a 0 pad", "Xterm_far_a far_a 0 termination",
              "Xpad_far_b far_b 0 pad", "Xterm_far_b far_b 0 termination",
              "Xch_data near_a tx_pad near_b far_a rx_pad far_b 0 channel_data", ""]

    lines += ["* forwarded clock in quadrature with the data",
              pwl("Vclock_p", "src_cp", scaled(clock_points(1, stop))), "Rclock_p src_cp tx_padp 50",
              pwl("Vclock_n", "src_cn", scaled(clock_points(-1, stop))), "Rclock_n src_cn tx_padn 50",
              "Xpad_txp tx_padp 0 pad", "Xpad_txn tx_padn 0 pad",
              "Xch_clock tx_padp tx_padn rx_padp rx_padn 0 channel_clock", ""]

    (coarse, fine), (clock_coarse, clock_fine) = codes
    levels = [(coarse >> bit) & 1 for bit in range(3)] + [(fine >> bit) & 1 for bit in range(6)]
    levels += [(clock_coarse >> bit) & 1 for bit in range(3)] + [(clock_fine >> bit) & 1 for bit in range(6)]
    lines += ["* trim codes of the lane at this corner"]
    lines += [f"V{port} {port} 0 {{{'vdd' if level else 0}}}" for port, level in zip(CODE_PORTS, levels)]
    lines += ["Vchop chop 0 0", "Vclk_cal clk_cal 0 0", ""]

    lines += ["* receiver", "Xrx rx_pad rx_padp rx_padn " + " ".join(CODE_PORTS)
              + " chop clk_cal cmp cmp_fc vdd_rx clock_present q0 q1 q2 q3 q4 q5 q6 q7 rck2 rck2b"
              " vdd_rx vddio_rx vdd_fc vddio_fc 0 receiver", ""]

    probes = ["v(xrx.outp)", "v(xrx.outn)", "v(xrx.ck)", "v(xrx.slicep)", "v(xrx.slicen)",
              "v(xrx.xdelay.tap_p)", "v(xrx.xdelay.tap_n)", "v(xrx.tap_p)", "v(xrx.tap_n)",
              "v(xrx.clkp)", "v(xrx.clkn)", "i(vdd_rx)"]
    lines += [f".tran 1p {stop:.4e} 0 3p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata data_delay.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_names(data):
    """The lane bench's probe names, for its measurement functions, from this bench's."""
    return {name.replace("(xrx.", "(xlane.xrx."): values for name, values in data.items()}


def model_codes(corner, folder):
    """Codes of the logic on the model at this corner, from benches/lane.py --model."""
    log = folder / "model.log"
    if not log.exists():
        text = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--model", "--corner", corner,
                               "--folder", str(folder / "model_run")], capture_output=True, text=True,
                              check=True).stdout
        log.write_text(text)
    found = re.search(r"data coarse (\d+) fine (\d+), clock replica coarse (\d+) fine (\d+)", log.read_text())
    return int(found[1]), int(found[2]), int(found[3]), int(found[4])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--folder")
    parser.add_argument("--codes", help="data coarse, fine, clock coarse, fine, such as 4,17,4,20")
    parser.add_argument("--aperture-ps", type=float, help="the slicer aperture at this corner, measured if left out")
    args = parser.parse_args()

    load = spice.cwire()
    folder = Path(args.folder or ROOT / "build" / "data_delay" / f"{args.corner}_{load}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = spice.corner(args.corner)
    vdd = settings["vdd"]

    header = folder / "header.spice"
    header.write_text(spice.header(args.corner))
    cells = folder / "cells.spice"
    names = bench_cells("lane")
    blocks = [name for name in names if (ROOT / "circuits" / f"{name}.sp").is_file()]
    cells.write_text("\n".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in blocks) + "\n"
                     + kitcells.netlist([name for name in names if name not in blocks]))

    codes = [int(code) for code in args.codes.split(",")] if args.codes else model_codes(args.corner, folder)
    codes = ((codes[0], codes[1]), (codes[2], codes[3]))
    if args.aperture_ps is None:
        aperture_s = aperture.slicer_aperture(header, cells, folder / "aperture", vdd)["aperture_s"]
    else:
        aperture_s = args.aperture_ps * 1e-12

    bits = measure.prbs(7, FIRST_COMPARED + COMPARED + TAIL_BITS + 1, SEED)
    stop = DATA_START + (FIRST_COMPARED + COMPARED + TAIL_BITS) * UI
    (folder / "data_delay.sp").write_text(deck(header, cells, bits, codes, stop))
    spice.run(folder / "data_delay.sp", folder, minutes=40)
    data = lane_names(measure.read_wrdata(folder / "data_delay.dat"))
    time = data["time"]

    # eye at the slicer input over the compared bits, within the receive latency of their launch
    compared = bits[FIRST_COMPARED:FIRST_COMPARED + COMPARED]
    launch = DATA_START + FIRST_COMPARED * UI
    slicer = differential(data, SLICER_INPUT)
    t_first = measure.find_first_bit(time, slicer, compared, UI, launch, launch + 0.6e-9, 1e-12)
    eye = measure.eye(time, slicer, t_first, UI, compared, 0.5e-12)
    t_tap, tap = upstream_eye(data, TAP, compared, t_first)
    t_amp, amp = upstream_eye(data, AMPLIFIER_OUTPUT, compared, t_first)

    clock_edges = measure.crossings(time, data["v(xlane.xrx.ck)"], vdd / 2, "both") + aperture_s
    window = clock_edges[(clock_edges > t_first) & (clock_edges < t_first + COMPARED * UI)]
    offset, spread = (measure.sampling_offset_ui(window, t_first, UI, eye["centre_ui"]) if eye["width_ui"] > 0
                      else (float("nan"), float("nan")))

    # delays of the clock path, replica output to spine tap and to ck, on the rising crossings
    def lag(first, second, level_first, level_second):
        one = measure.crossings(time, first, level_first, "rise")
        two = measure.crossings(time, second, level_second, "rise")
        one = one[(one > launch) & (one < launch + 3e-9)]
        return float(numpy_median([two[two > edge][0] - edge for edge in one if (two > edge).any()]))

    clock = data["v(xlane.xrx.clkp)"] - data["v(xlane.xrx.clkn)"]
    spine_tap = data["v(xlane.xrx.tap_p)"] - data["v(xlane.xrx.tap_n)"]
    figures = {"codes": ",".join(str(code) for pair in codes for code in pair), "cwire": load,
               "aperture_ps": aperture_s * 1e12,
               "eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width_ui"],
               "tap_eye_height_mv": tap["height"] * 1e3, "tap_eye_width_ui": tap["width_ui"],
               "amp_eye_height_mv": amp["height"] * 1e3, "amp_eye_width_ui": amp["width_ui"],
               "sampling_offset_ui": offset, "sampling_spread_ui": spread,
               "data_to_tap_ps": (t_tap - t_amp) * 1e12, "data_to_slicer_ps": (t_first - t_amp) * 1e12,
               "clock_to_spine_tap_ps": lag(clock, spine_tap, 0.0, 0.0) * 1e12,
               "clock_to_ck_ps": lag(clock, data["v(xlane.xrx.ck)"], 0.0, vdd / 2) * 1e12}
    inside = (time > launch) & (time < launch + COMPARED * UI)
    figures["rx_vdd_ma"] = -float(numpy_mean(data["i(vdd_rx)"][inside])) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name}: {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.3g}")


def numpy_median(values):
    import numpy
    return numpy.median(values) if len(values) else float("nan")


def numpy_mean(values):
    import numpy
    return numpy.mean(values)


if __name__ == "__main__":
    main()
