#!/usr/bin/env python3
"""Plots the data channel's insertion loss and crosstalk from an ngspice .ac run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bowtrim import spice  # noqa: E402

DECK = """* data channel loss and crosstalk
.include {netlist}
Vs src 0 dc 0 ac 1
Rs src vn 50
Rvf vf 0 50
Ran an 0 50
Raf af 0 50
Rbn bn 0 50
Rbf bf 0 50
X1 an vn bn af vf bf 0 channel_data
.control
ac lin 480 0.05g 24g
wrdata ac.txt v(vf) v(an) v(af)
.endc
.end
"""


def measure(netlist, folder):
    """Victim S21 and the NEXT and FEXT into one neighbour, each in dB against frequency in GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.sp").write_text(DECK.format(netlist=netlist))
    spice.run(folder / "ac.sp", folder)
    table = np.loadtxt(folder / "ac.txt", ndmin=2)
    traces = [2 * (table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]) for index in range(3)]
    return table[:, 0] / 1e9, [20 * np.log10(np.abs(trace)) for trace in traces]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "channel" / "data_channel.sp"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "runs" / "channel" / "plot"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "channel_loss.png"))
    args = parser.parse_args()

    frequency, (s21, next_db, fext_db) = measure(args.netlist, Path(args.folder))
    loss_8g = np.interp(8.0, frequency, s21)

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.plot(frequency, s21, label="insertion loss (victim)")
    axis.plot(frequency, next_db, label="NEXT, one neighbour")
    axis.plot(frequency, fext_db, label="FEXT, one neighbour")
    axis.plot([8.0], [loss_8g], "o", color="black")
    axis.annotate(f"{-loss_8g:.2f} dB at 8 GHz", (8.0, loss_8g), textcoords="offset points", xytext=(6, -16))
    axis.set_xlim(0, 24)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 50 ohm ports")
    axis.set_title("12 mm package stripline, ngspice .ac of channel_data")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"loss_8g_db = {-loss_8g:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
