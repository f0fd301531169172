#!/usr/bin/env python3
"""Writes the package channel netlists, coupled RLGC ladders with skin and dielectric loss."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parent.parent
SPEED_OF_LIGHT = 299792458.0

# line, per metre unless named otherwise
Z0_OHM = 50.0
LENGTH_MM = 12.0
EPSILON_EFFECTIVE = 3.3
R_DC = 1200.0
R_SKIN_1GHZ = 1272.0  # sqrt(f) asymptote at 1 GHz, set for 4.0 dB at 8 GHz on the data victim
TAN_DELTA = 0.008
COUPLING = 0.08

# Z0, delay and the coupling ratios are set at 8 GHz. The conductor's internal inductance adds
# about 30% to the external inductance there and more below, so the line is not 50 ohm at 1 GHz.
MATCH_HZ = 8e9

# ladder, with the fewest sections that stay within the tolerance of the continuous line
SECTIONS = 18
TOLERANCE_DB = 0.35
TOLERANCE_DEGREES = 9.0
TOP_HZ = 24e9
SKIN_POLES_HZ = (0.8e9, 4e9, 20e9, 100e9)
DIELECTRIC_CORNERS_HZ = (0.5e9, 5e9, 50e9)
FIT_BAND_HZ = (0.05e9, 40e9)

DATA_LINES = ("a", "v", "b")
CLOCK_LINES = ("p", "n")


def delay_per_metre():
    return math.sqrt(EPSILON_EFFECTIVE) / SPEED_OF_LIGHT


def skin_target(frequency):
    """Internal impedance of the conductor, flat at DC and rising like sqrt(f) above the corner."""
    corner = 1e9 * (R_DC / R_SKIN_1GHZ) ** 2 / 2
    return R_DC * np.sqrt(1 + 1j * np.asarray(frequency) / corner)


def fit_skin():
    """Resistances of parallel R-L cells in series with R_DC that follow skin_target."""
    frequency = np.geomspace(*FIT_BAND_HZ, 200)
    s = 2j * np.pi * frequency
    poles = 2 * np.pi * np.array(SKIN_POLES_HZ)
    basis = s[:, None] / (s[:, None] + poles[None, :])
    weight = 1 / np.abs(skin_target(frequency))
    residual = (skin_target(frequency) - R_DC) * weight
    matrix = basis * weight[:, None]
    resistance, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([residual.real, residual.imag]))
    keep = resistance > 0
    return resistance[keep], resistance[keep] / poles[keep]


def fit_dielectric(capacitance):
    """Series R-C branches whose conductance follows omega*C*tan(delta)."""
    frequency = np.geomspace(*FIT_BAND_HZ, 200)
    omega = 2 * np.pi * frequency
    tau = 1 / (2 * np.pi * np.array(DIELECTRIC_CORNERS_HZ))
    conductance = omega[:, None] ** 2 * tau[None, :] / (1 + (omega[:, None] * tau[None, :]) ** 2)
    target = omega * capacitance * TAN_DELTA
    branch_capacitance, _ = nnls(conductance / target[:, None], np.ones_like(target))
    keep = branch_capacitance > 0
    return branch_capacitance[keep], tau[keep] / branch_capacitance[keep]


class Line:
    """Per-metre element values of one conductor, with Z0 and delay set at MATCH_HZ."""

    def __init__(self):
        omega = 2 * np.pi * MATCH_HZ
        self.inductance_total = Z0_OHM * delay_per_metre()
        self.capacitance = delay_per_metre() / Z0_OHM
        self.skin_resistance, self.skin_inductance = fit_skin()
        self.inductance = self.inductance_total - self.series_impedance(MATCH_HZ, external=False).imag / omega
        self.branch_capacitance, self.branch_resistance = fit_dielectric(self.capacitance)
        self.capacitance_high = self.capacitance - self.dielectric_admittance(MATCH_HZ).imag / omega
        self.mutual_inductance = COUPLING * self.inductance_total
        self.mutual_capacitance = COUPLING * self.capacitance

    def series_impedance(self, frequency, external=True):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[..., None]
        cells = self.skin_resistance * s * self.skin_inductance / (self.skin_resistance + s * self.skin_inductance)
        impedance = R_DC + cells.sum(axis=-1)
        return impedance + s[..., 0] * self.inductance if external else impedance

    def dielectric_admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[..., None]
        branches = s * self.branch_capacitance / (1 + s * self.branch_resistance * self.branch_capacitance)
        return branches.sum(axis=-1)

    def shunt_admittance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return s * self.capacitance_high + self.dielectric_admittance(frequency)


def number(value):
    return f"{value:.6g}"


def ladder(name, lines, ports, length_mm=LENGTH_MM, sections=SECTIONS):
    """Netlist text of a coupled ladder of pi sections, one conductor per entry of lines."""
    line = Line()
    step = length_mm * 1e-3 / sections
    # K couples the external inductors only, so it is raised to give M as 8% of the whole L at 8 GHz
    coupling_k = line.mutual_inductance / line.inductance
    pairs = list(zip(lines[:-1], lines[1:]))
    neighbours = {conductor: sum(conductor in pair for pair in pairs) for conductor in lines}

    def node(conductor, index):
        if index == 0:
            return f"{conductor}_near"
        if index == sections:
            return f"{conductor}_far"
        return f"{conductor}{index}"

    text = [f"* Generated by channel/generate.py, do not edit: {length_mm:g} mm coupled stripline, {sections} sections",
            f"* R_dc {R_DC * 1e-3:g} ohm/mm, R_skin {R_SKIN_1GHZ * 1e-3:g} ohm/mm times sqrt(f/GHz), "
            f"L {line.inductance_total * 1e9:.4g} pH/mm and C {line.capacitance * 1e12:.4g} fF/mm at 8 GHz, "
            f"tan delta {TAN_DELTA:g}, eps_eff {EPSILON_EFFECTIVE:g}, coupling {COUPLING:g}",
            "* Package elements are ideal and take no rscale or cscale, because the on-die spread does not apply.",
            f".subckt {name} {' '.join(ports)}"]

    for index in range(1, sections + 1):
        text.append(f"\n* section {index}")
        for conductor in lines:
            left, right = node(conductor, index - 1), node(conductor, index)
            chain = [left, f"{conductor}{index}_r", f"{conductor}{index}_l"]
            chain += [f"{conductor}{index}_s{cell}" for cell in range(1, len(line.skin_resistance))] + [right]
            text.append(f"R{conductor}{index} {chain[0]} {chain[1]} {number(R_DC * step)}")
            text.append(f"L{conductor}{index} {chain[1]} {chain[2]} {number(line.inductance * step)}")
            for cell, (resistance, inductance) in enumerate(zip(line.skin_resistance, line.skin_inductance)):
                text.append(f"Rs{conductor}{index}_{cell} {chain[cell + 2]} {chain[cell + 3]} {number(resistance * step)}")
                text.append(f"Ls{conductor}{index}_{cell} {chain[cell + 2]} {chain[cell + 3]} {number(inductance * step)}")
        for first, second in pairs:
            text.append(f"K{first}{second}{index} L{first}{index} L{second}{index} {number(coupling_k)}")

    for index in range(sections + 1):
        share = 0.5 if index in (0, sections) else 1.0
        text.append(f"\n* shunt {index}")
        for conductor in lines:
            here = node(conductor, index)
            ground = line.capacitance_high - neighbours[conductor] * line.mutual_capacitance
            text.append(f"C{conductor}{index} {here} ref {number(ground * step * share)}")
            for branch, (capacitance, resistance) in enumerate(zip(line.branch_capacitance, line.branch_resistance)):
                middle = f"{conductor}{index}_d{branch}"
                text.append(f"Rd{conductor}{index}_{branch} {here} {middle} {number(resistance / (step * share))}")
                text.append(f"Cd{conductor}{index}_{branch} {middle} ref {number(capacitance * step * share)}")
        for first, second in pairs:
            text.append(f"Cm{first}{second}{index} {node(first, index)} {node(second, index)} "
                        f"{number(line.mutual_capacitance * step * share)}")

    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def data_channel(**options):
    return ladder("channel_data", DATA_LINES,
                  ["a_near", "v_near", "b_near", "a_far", "v_far", "b_far", "ref"], **options)


def clock_channel(**options):
    return ladder("channel_clock", CLOCK_LINES, ["p_near", "n_near", "p_far", "n_far", "ref"], **options)


def rlgc_s21(frequency, length_mm=LENGTH_MM, reference=Z0_OHM):
    """S21 of one uncoupled line from the ladder's own per-metre values, in the continuous limit."""
    line = Line()
    frequency = np.asarray(frequency, dtype=float)
    series = line.series_impedance(frequency)
    shunt = line.shunt_admittance(frequency)
    band = skrf.Frequency.from_f(frequency, unit="hz")
    media = skrf.media.DefinedGammaZ0(band, z0_port=reference, z0=np.sqrt(series / shunt),
                                      gamma=np.sqrt(series * shunt))
    return media.line(length_mm * 1e-3, unit="m").s[:, 1, 0]


def ladder_s21(frequency, length_mm=LENGTH_MM, sections=SECTIONS, reference=Z0_OHM):
    """S21 of one uncoupled line built from the lumped pi sections."""
    line = Line()
    step = length_mm * 1e-3 / sections
    series = line.series_impedance(frequency) * step
    shunt = line.shunt_admittance(frequency) * step
    half = np.stack([np.ones_like(shunt), np.zeros_like(shunt), shunt / 2, np.ones_like(shunt)], -1).reshape(-1, 2, 2)
    arm = np.stack([np.ones_like(series), series, np.zeros_like(series), np.ones_like(series)], -1).reshape(-1, 2, 2)
    section = half @ arm @ half
    chain = np.linalg.matrix_power(section, sections)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def ladder_error(sections, top_hz=TOP_HZ):
    """Largest magnitude (dB) and phase (degrees) error of the ladder against the RLGC line up to top_hz."""
    frequency = np.linspace(0.1e9, top_hz, 240)
    lumped, exact = ladder_s21(frequency, sections=sections), rlgc_s21(frequency)
    magnitude = np.max(np.abs(20 * np.log10(np.abs(lumped / exact))))
    phase = np.max(np.abs(np.degrees(np.angle(lumped / exact))))
    return magnitude, phase


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", action="store_true", help="print the fit and ladder accuracy")
    args = parser.parse_args()

    (ROOT / "channel" / "data_channel.sp").write_text(data_channel())
    (ROOT / "channel" / "clock_channel.sp").write_text(clock_channel())

    if args.report:
        line = Line()
        loss = -20 * np.log10(np.abs(rlgc_s21([MATCH_HZ])[0]))
        print(f"loss_8g_db = {loss:.4f}")
        print(f"l_external_ph_per_mm = {line.inductance * 1e9:.4f}")
        print(f"c_high_ff_per_mm = {line.capacitance_high * 1e12:.4f}")
        print(f"delay_ps = {delay_per_metre() * LENGTH_MM * 1e-3 * 1e12:.3f}")
        for sections in (SECTIONS - 1, SECTIONS, SECTIONS + 1):
            magnitude, phase = ladder_error(sections)
            print(f"sections_{sections}_error_db = {magnitude:.4f}  sections_{sections}_error_deg = {phase:.3f}")
        for frequency in (0.1e9, 1e9, 4e9, 8e9, 16e9, 24e9):
            fitted = line.series_impedance(frequency, external=False)
            target = skin_target(frequency)
            conductance = line.dielectric_admittance(frequency).real
            print(f"f_{frequency / 1e9:g}g skin_fit_error = {abs(fitted / target - 1):.4f} "
                  f"g_fit_error = {conductance / (2 * np.pi * frequency * line.capacitance * TAN_DELTA) - 1:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
