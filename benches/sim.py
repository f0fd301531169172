#!/usr/bin/env python3
"""Run a block bench at one corner: python3 benches/sim.py DECK [--corner tt] [--folder DIR]."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bowtrim import kitcells, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--cwire", default="0.15f")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    folder = Path(args.folder or f"build/runs/{deck.stem}/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wrapped = folder / "run.sp"
    kit = kitcells.named_in(deck.read_text())
    if kit:
        (folder / "kitcells.sp").write_text(kitcells.netlist(kit))
    # the deck's own defaults come first, so the corner's parameters win; a .end would cut them off
    body = "\n".join(line for line in deck.read_text().splitlines() if line.strip().lower() != ".end")
    (folder / "deck.sp").write_text(body + "\n")
    wrapped.write_text(f"* {deck.stem} at {args.corner}\n"
                       + (".include kitcells.sp\n" if kit else "") + ".include deck.sp\n" + spice.header(args.corner)
                       + f".param cwire={args.cwire}\n.end\n")
    text = spice.run(wrapped, folder)
    for name, value in spice.figures(text).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
