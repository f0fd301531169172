#!/usr/bin/env python3
"""DAC bench: reference level at every trim code, nominal and 17 named seeds, and the trim margin."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bowtrim import dac, measure, mismatch, seeds, spice  # noqa: E402

CELLS = ["reference", "coarse_dac", "fine_dac", "rx_amplifier", "aaf"]
SEEDED = ["reference", "coarse_dac", "fine_dac", "rx_amplifier"]
NOMINAL = "nominal"

# codes held while the other DAC sweeps
FINE_DURING_COARSE = 31
COARSE_DURING_FINE = 4

# settling: coarse 3 to 4 (30 LSB, every coarse bit toggles) at STEP_TIME, and the residual at the
# end of the calibration's blanking
STEP_TIME = 5e-9
SETTLE_STOP = 160e-9
SETTLE_LSB = 0.1
BLANKING = 64e-9


def code_lines(coarse, fine):
    """alter lines that put both codes on the code sources."""
    lines = [f"alter vc{bit} = {'$vdd_level' if (coarse >> bit) & 1 else 0}" for bit in range(3)]
    lines += [f"alter vf{bit} = {'$vdd_level' if (fine >> bit) & 1 else 0}" for bit in range(6)]
    return lines


def level_lines(name, coarse, fine):
    return code_lines(coarse, fine) + ["op", f"let {name} = v(ref)", f"print {name}"]


def circuit(header, cells, title, codes):
    return [f"* {title}", f".include {header}", ".param cwire=0.15f", f".include {cells}", "",
            "* supplies", "Vdd vdd 0 {vdd}", "Vddio vddio 0 {vddio}", "",
            "* reference with both DACs", *codes,
            "Xref vddio ref 0 reference",
            "Xcoarse c0 c1 c2 ref vddio 0 coarse_dac",
            "Xfine f0 f1 f2 f3 f4 f5 ref vddio 0 fine_dac", "",
            "* pad held at a quarter of vddio behind line and termination, amplifier and filter",
            "Vpad source 0 {vddio/4}", "Rpad source inp {25*rscale}",
            "Xamp inp ref outp outn vdd 0 rx_amplifier",
            "Xaaf outp outn filtp filtn 0 aaf", ""]


def levels_deck(header, cells, title):
    """Operating points at every code, then the amplifier's offset and gain by a DC sweep."""
    # The levels differ by 0.4 mV on 0.1 V, so the solution must be far tighter than by default.
    codes = [f"Vc{bit} c{bit} 0 dc 0" for bit in range(3)] + [f"Vf{bit} f{bit} 0 dc 0" for bit in range(6)]
    lines = circuit(header, cells, title, codes) + [".option reltol=1e-6 vntol=1e-10", "", ".control", "op"]
    lines += ["let vdd_value = v(vdd)", 'set vdd_level = "$&vdd_value"', "let supply = v(vddio)", "print supply"]
    for code in range(dac.FINE_CODES):
        lines += level_lines(f"fine_{code}", COARSE_DURING_FINE, code)
    for code in range(dac.COARSE_CODES):
        lines += level_lines(f"coarse_{code}", code, FINE_DURING_COARSE)
    for coarse, fine in dac.MIDDLE:
        lines += level_lines(f"middle_{coarse}_{fine}", coarse, fine)
    lines += level_lines("bottom", 0, 0)
    lines += level_lines("top", dac.COARSE_CODES - 1, dac.FINE_CODES - 1)

    # offset: the pad level at which the outputs cross, against the reference
    lines += code_lines(COARSE_DURING_FINE, FINE_DURING_COARSE)
    lines += ["dc vpad 0.02 0.18 0.0002", "let difference = v(outp) - v(outn)",
              "meas dc crossing when difference=0 cross=1", "let offset = crossing - v(ref)[0]", "print offset",
              "let at_low = crossing - 0.005", "let at_high = crossing + 0.005",
              "meas dc below find difference at=$&at_low", "meas dc above find difference at=$&at_high",
              "let gain = (above - below) / 0.01", "print gain", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, cells, title):
    """Transient of the coarse step 3 to 4 with fine 31, through the amplifier into the filter."""
    edge = 20e-12
    codes = []
    for bit in range(3):
        start, end = ["{vdd}" if (code >> bit) & 1 else "0" for code in (3, 4)]
        codes.append(f"Vc{bit} c{bit} 0 pwl(0 {start} {STEP_TIME:.4e} {start} {STEP_TIME + edge:.4e} {end})")
    codes += [f"Vf{bit} f{bit} 0 {{{'vdd' if (FINE_DURING_COARSE >> bit) & 1 else 0}}}" for bit in range(6)]
    lines = circuit(header, cells, title, codes) + [f".tran 20p {SETTLE_STOP:.4e} 0 100p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata settle.dat v(ref) v(filtp) v(filtn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder")
    args = parser.parse_args()

    folder, header, cells = spice.bench_inputs("dac", args.corner, args.folder, spice.block_inputs(CELLS))
    netlist = cells.read_text()

    # one run per seed, every code in it
    by_seed, offsets, gain, vddio = {}, {}, None, None
    for name in [NOMINAL] + seeds.NAMES:
        seeded = netlist if name == NOMINAL else mismatch.apply(netlist, name, SEEDED)[0]
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "cells.spice").write_text(seeded)
        (run_folder / "dac.sp").write_text(levels_deck(header, run_folder / "cells.spice", f"offset DACs, {name}"))
        figures = spice.figures(spice.run(run_folder / "dac.sp", run_folder, minutes=5))
        for needed in ("supply", "offset", "gain"):
            if needed not in figures:
                raise dac.DacError(f"seed {name} printed no {needed}")
        vddio = figures["supply"]
        by_seed[name] = dac.seed_figures(figures, vddio)
        if name == NOMINAL:
            gain = figures["gain"]
        else:
            offsets[name] = figures["offset"]
    result = dac.corner_figures(by_seed, NOMINAL, offsets, gain, vddio)

    # settling of the nominal devices after a 30 LSB code change
    settle_folder = folder / "settle"
    settle_folder.mkdir(parents=True, exist_ok=True)
    (settle_folder / "settle.sp").write_text(settle_deck(header, cells, "offset DAC settling"))
    spice.run(settle_folder / "settle.sp", settle_folder, minutes=5)
    wave = measure.read_wrdata(settle_folder / "settle.dat")
    tolerance = SETTLE_LSB * by_seed[NOMINAL]["fine_lsb"]
    result["reference_settle_ns"] = dac.settle_time(wave["time"], wave["v(ref)"], STEP_TIME, tolerance) * 1e9
    result["filter_settle_ns"] = dac.settle_time(wave["time"], wave["v(filtp)"] - wave["v(filtn)"], STEP_TIME,
                                                 tolerance * gain) * 1e9
    blanking_end = numpy.interp(STEP_TIME + BLANKING, wave["time"], wave["v(filtp)"] - wave["v(filtn)"])
    final = wave["v(filtp)"][-1] - wave["v(filtn)"][-1]
    result["filter_residual_lsb"] = abs(blanking_end - final) / gain / by_seed[NOMINAL]["fine_lsb"]

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("seeds = " + str(len(offsets)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, dac.DacError, mismatch.MismatchError, measure.MeasurementError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
