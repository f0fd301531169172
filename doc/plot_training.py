#!/usr/bin/env python3
"""Training trace of the 17 channels: python3 doc/plot_training.py RUN/calibration/calibration_results.json doc/training_trace.png [title]"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import seeds  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    results = json.loads(Path(sys.argv[1]).read_text())
    trace = results["trace"]
    if not trace:
        raise SystemExit(f"{sys.argv[1]} holds no code changes")
    done = results["cal_done_us"]

    # the final codes, the two chopper phases combined, from cal_done on
    times = [moment for moment, _, _ in trace] + [done, done + 1.0]
    channels = len(trace[0][1])
    names = seeds.NAMES if channels == len(seeds.NAMES) else [str(channel) for channel in range(channels)]

    figure, (coarse_axes, fine_axes) = plt.subplots(2, 1, figsize=(7.5, 5.2), sharex=True,
                                                    gridspec_kw={"height_ratios": [1, 2]})
    for channel in range(channels):
        coarse = [codes[channel] for _, codes, _ in trace] + [results["coarse"][channel]] * 2
        fine = [codes[channel] for _, _, codes in trace] + [results["fine"][channel]] * 2
        coarse_axes.step(times, coarse, where="post", linewidth=0.8)
        fine_axes.step(times, fine, where="post", linewidth=0.8, label=names[channel])

    coarse_axes.set_ylabel("coarse code")
    coarse_axes.set_ylim(-0.5, 7.5)
    fine_axes.set_ylabel("fine code")
    fine_axes.set_ylim(-1, 64)
    fine_axes.set_xlabel("time after reset (us)")
    fine_axes.axvline(done, color="black", linewidth=0.6, linestyle="--")
    fine_axes.legend(ncol=6, fontsize=6, loc="lower right")
    coarse_axes.set_title(sys.argv[3] if len(sys.argv) == 4 else "offset search of 17 channels")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=110)


if __name__ == "__main__":
    main()
