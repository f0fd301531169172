#!/usr/bin/env python3
"""Eye at the slicer input from a lane run: python3 doc/plot_eye.py build/lane/tt doc/eye_tt.png"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import lane, measure, spice  # noqa: E402


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    corner = folder.name
    data = measure.read_wrdata(folder / "lane.dat")
    time = data["time"]
    victim = measure.prbs(7, 4096, lane.SEED_VICTIM)
    settings = spice.corner(corner)
    figures = lane.measure_lane(data, settings["vdd"], settings["params"]["vddio"], victim,
                                lane.HOLD_END + lane.SETTLE)

    # fold two UI around the eye centre, from the first compared bit on
    slicer_input = (data["v(xlane.xrx.slicep)"] - data["v(xlane.xrx.slicen)"]) * 1e3
    start = figures["t_first"] + (figures["centre_ui"] - 1.0) * lane.UI
    stop = start + lane.COMPARED_BITS * lane.UI
    grid = numpy.arange(start, stop, 0.25e-12)
    values = numpy.interp(grid, time, slicer_input)
    phase = ((grid - start) % (2 * lane.UI)) / lane.UI - 1.0

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    breaks = numpy.where(numpy.diff(phase) < 0)[0] + 1
    for piece_phase, piece_value in zip(numpy.split(phase, breaks), numpy.split(values, breaks)):
        axis.plot(piece_phase, piece_value, color="tab:blue", linewidth=0.4, alpha=0.6)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("time from eye centre (UI)")
    axis.set_ylabel("slicer input, differential (mV)")
    axis.set_title(f"Slicer input eye, {corner}, {figures['prbs_bits']} PRBS7 bits: "
                   f"{figures['eye_height_mv']:.0f} mV, {figures['eye_width_ui']:.2f} UI", fontsize=9)
    axis.text(0.01, 0.01, "made by doc/plot_eye.py from make lane CORNER=" + corner,
              transform=axis.transAxes, fontsize=7, color="grey")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
