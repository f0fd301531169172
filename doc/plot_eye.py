#!/usr/bin/env python3
"""Eyes of a lane run: python3 doc/plot_eye.py build/lane/tt doc/eye_tt.png [corner]"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import lane, measure, spice  # noqa: E402

# node, its probes, the key of its first bit and the prefix of its figures
NODES = [("amplifier output", lane.AMPLIFIER_OUTPUT, "t_first_amp", "amp_eye"),
         ("data delay tap", lane.TAP, "t_first_tap", "tap_eye"),
         ("slicer input", lane.SLICER_INPUT, "t_first", "eye")]


def fold(axis, time, values, start, stop):
    """Two UI of values per trace, from start on."""
    grid = numpy.arange(start, stop, 0.25e-12)
    folded = numpy.interp(grid, time, values)
    phase = ((grid - start) % (2 * lane.UI)) / lane.UI - 1.0
    breaks = numpy.where(numpy.diff(phase) < 0)[0] + 1
    for piece_phase, piece_value in zip(numpy.split(phase, breaks), numpy.split(folded, breaks)):
        axis.plot(piece_phase, piece_value, color="tab:blue", linewidth=0.4, alpha=0.6)


def run_apertures(folder):
    """Each slicer's aperture as the run printed it, from its command.log."""
    log = folder / "command.log"
    if not log.is_file():
        sys.exit(f"{log} is missing, so the run's slicer apertures are unknown")
    printed = spice.figures(log.read_text())
    names = {"fall": "slicer_aperture_fall_ps", "rise": "slicer_aperture_rise_ps"}
    if any(name not in printed for name in names.values()):
        sys.exit(f"{log} gives no slicer_aperture_fall_ps and slicer_aperture_rise_ps")
    return {edge: printed[name] * 1e-12 for edge, name in names.items()}


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    corner = sys.argv[3] if len(sys.argv) > 3 else folder.name
    data = measure.read_wrdata(folder / "lane.dat")
    time = data["time"]
    victim = measure.prbs(7, 4096, lane.SEED_VICTIM)
    settings = spice.corner(corner)
    apertures = run_apertures(folder)
    figures = lane.measure_lane(data, settings["vdd"], settings["params"]["vddio"], victim,
                                lane.HOLD_END + lane.SETTLE, apertures)

    # each node folded about its own eye centre, from its first compared bit on
    figure, axes = plt.subplots(1, len(NODES), figsize=(10.0, 3.6), dpi=80)
    compared = victim[figures["shift"] + lane.PREFIX_BITS:][:lane.COMPARED_BITS]
    for axis, (title, pair, first_key, prefix) in zip(axes, NODES):
        signal = lane.differential(data, pair) * 1e3
        t_first = figures[first_key]
        centre = measure.eye(time, signal, t_first, lane.UI, compared, 0.5e-12)["centre_ui"]
        start = t_first + (centre - 1.0) * lane.UI
        fold(axis, time, signal, start, start + lane.COMPARED_BITS * lane.UI)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.set_xlabel("time from eye centre (UI)")
        axis.set_title(f"{title}: {figures[prefix + '_height_mv']:.0f} mV, "
                       f"{figures[prefix + '_width_ui']:.2f} UI", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential (mV)")
    figure.suptitle(f"Lane eyes at {corner}, {figures['prbs_bits']} PRBS7 bits", fontsize=10)
    figure.text(0.01, 0.01, "made by doc/plot_eye.py from the lane bench's waveforms at " + corner, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    main()
