"""Checks of the package channel netlists in ngspice against their stated line values."""

import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))
from bowtrim import spice  # noqa: E402
import generate  # noqa: E402

DATA = ROOT / "channel" / "data_channel.sp"
CLOCK = ROOT / "channel" / "clock_channel.sp"
SCRATCH = ROOT / "build" / "tests" / "channel"

LOSS_DB, LOSS_TOLERANCE_DB = 4.0, 0.2
Z0_TOLERANCE = 0.05
DELAY_TOLERANCE = 0.05
# The netlist's own .ac must match its transient closely. The continuous RLGC line has a sharper
# pulse top than 18 sections can follow, which moves the flat peak by about 5 ps.
LADDER_PEAK_TOLERANCE, LADDER_TIME_TOLERANCE_PS = 0.01, 1.0
RLGC_PEAK_TOLERANCE, RLGC_TIME_TOLERANCE_PS = 0.03, 8.0
FFT_TOP_HZ = 100e9
NEXT_RANGE_PCT = (5.0, 11.0)

# 16 Gb/s single pulse behind 50 ohm, 1 V open-circuit, 12 ps ramps with 62.5 ps between half points
STEP_PS = 0.25
PULSE_PS = [(0, 0), (20, 0), (32, 1), (82.5, 1), (94.5, 0)]
TRAN_PS = 1000
FFT_PS = 4096


FOLDERS = []


def scratch(name):
    SCRATCH.mkdir(parents=True, exist_ok=True)
    FOLDERS.append(Path(tempfile.mkdtemp(prefix=f"{name}-", dir=SCRATCH)))
    return FOLDERS[-1]


def columns(path):
    return np.loadtxt(path, ndmin=2)


def complex_columns(path, count):
    table = columns(path)
    return table[:, 0], [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def data_instance(name, near, far):
    """An instance of channel_data with both neighbours terminated in 50 ohm at each end."""
    return "\n".join([f"X{name} {name}_an {near} {name}_bn {name}_af {far} {name}_bf 0 channel_data",
                      f"R{name}_an {name}_an 0 50", f"R{name}_bn {name}_bn 0 50",
                      f"R{name}_af {name}_af 0 50", f"R{name}_bf {name}_bf 0 50"])


def run_data_ac(netlist, name):
    """Victim S21 and crosstalk into neighbour a, then the input impedance with the far end open and shorted."""
    folder = scratch(name)
    deck = folder / "ac.sp"
    deck.write_text("\n".join([
        "* channel data ac",
        f".include {netlist}",
        "Vs src 0 dc 0 ac 1",
        "Rs src vn 50",
        "Rl vf 0 50",
        data_instance("m", "vn", "vf"),
        "Iopen 0 on dc 0 ac 1",
        "Ropen of 0 1g",
        data_instance("o", "on", "of"),
        "Ishort 0 sn dc 0 ac 1",
        data_instance("s", "sn", "0"),
        ".control",
        "ac lin 481 0.05g 24.05g",
        "wrdata ac.txt v(vf) v(m_an) v(m_af) v(on) v(sn)",
        ".endc",
        ".end"]) + "\n")
    spice.run(deck, folder)
    frequency, (far, next_node, fext_node, open_node, short_node) = complex_columns(folder / "ac.txt", 5)
    return {"frequency": frequency, "s21": 2 * far, "next": 2 * next_node, "fext": 2 * fext_node,
            "z_open": open_node, "z_short": short_node}


def run_clock_ac(netlist, name):
    folder = scratch(name)
    deck = folder / "ac.sp"
    deck.write_text("\n".join([
        "* channel clock ac",
        f".include {netlist}",
        "Vs src 0 dc 0 ac 1",
        "Rs src pn 50",
        "Rpf pf 0 50",
        "Rnn nn 0 50",
        "Rnf nf 0 50",
        "X1 pn nn pf nf 0 channel_clock",
        ".control",
        "ac lin 481 0.05g 24.05g",
        "wrdata ac.txt v(pf) v(nn) v(nf)",
        ".endc",
        ".end"]) + "\n")
    spice.run(deck, folder)
    frequency, (far, next_node, fext_node) = complex_columns(folder / "ac.txt", 3)
    return {"frequency": frequency, "s21": 2 * far, "next": 2 * next_node, "fext": 2 * fext_node}


def pwl(points_ps):
    return " ".join(f"{time * 1e-12:.6g} {level:g}" for time, level in points_ps)


def run_data_tran(netlist, name, drive="victim"):
    """Far-end pulse response of the victim, or the victim's crosstalk with both neighbours pulsed."""
    folder = scratch(name)
    deck = folder / "tran.sp"
    if drive == "victim":
        sources = ["Vv src 0 pwl(" + pwl(PULSE_PS) + ")", "Rsv src vn 50", "Rsa an 0 50", "Rsb bn 0 50"]
    else:
        sources = ["Vagg src 0 pwl(" + pwl(PULSE_PS) + ")", "Rsa src an 50", "Rsb src bn 50", "Rsv vn 0 50"]
    deck.write_text("\n".join([
        "* channel data pulse",
        f".include {netlist}",
        *sources,
        "Rla af 0 50",
        "Rlv vf 0 50",
        "Rlb bf 0 50",
        "X1 an vn bn af vf bf 0 channel_data",
        ".control",
        f"tran {STEP_PS}p {TRAN_PS}p 0 {STEP_PS}p",
        "wrdata tran.txt v(vn) v(vf)",
        ".endc",
        ".end"]) + "\n")
    spice.run(deck, folder)
    table = columns(folder / "tran.txt")
    return {"time": table[:, 0], "near": table[:, 1], "far": table[:, 3]}


def at(frequency, values, target):
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)


def loss_db(result, frequency=8e9):
    return -20 * np.log10(abs(at(result["frequency"], result["s21"], frequency)))


def phase_delay_ps(result, frequency=8e9):
    phase = np.unwrap(np.angle(result["s21"]))
    return -np.interp(frequency, result["frequency"], phase) / (2 * np.pi * frequency) * 1e12


def impedance_ohm(result, frequency=8e9):
    z_open = at(result["frequency"], result["z_open"], frequency)
    z_short = at(result["frequency"], result["z_short"], frequency)
    return abs(np.sqrt(z_open * z_short))


def fft_bins():
    count = int(FFT_PS / STEP_PS)
    return count, np.fft.rfftfreq(count, STEP_PS * 1e-12)


def run_fft_ac(netlist, name):
    """Victim S21 of the netlist on the FFT bins up to FFT_TOP_HZ, with 1 Hz standing in for DC."""
    folder = scratch(name)
    deck = folder / "ac.sp"
    _, frequency = fft_bins()
    spacing = frequency[1]
    points = int(FFT_TOP_HZ / spacing)
    deck.write_text("\n".join([
        "* channel data ac on fft bins",
        f".include {netlist}",
        "Vs src 0 dc 0 ac 1",
        "Rs src vn 50",
        "Rl vf 0 50",
        data_instance("m", "vn", "vf"),
        ".control",
        "ac lin 1 1 1",
        "wrdata dc.txt v(vf)",
        f"ac lin {points} {spacing:.9g} {points * spacing:.9g}",
        "wrdata ac.txt v(vf)",
        ".endc",
        ".end"]) + "\n")
    spice.run(deck, folder)
    s21 = np.zeros(len(frequency), complex)
    s21[0] = 2 * complex_columns(folder / "dc.txt", 1)[1][0][0]
    s21[1:points + 1] = 2 * complex_columns(folder / "ac.txt", 1)[1][0]
    return s21


def pulse_reference(s21):
    """Far-end pulse from the sampled source times S21/2, through the FFT."""
    count, _ = fft_bins()
    time_ps = np.arange(count) * STEP_PS
    source = np.interp(time_ps, *zip(*PULSE_PS), right=0.0)
    return time_ps, np.fft.irfft(np.fft.rfft(source) * s21 / 2, count)


def rlgc_reference(length_mm=generate.LENGTH_MM):
    _, frequency = fft_bins()
    frequency[0] = 1.0
    return pulse_reference(generate.rlgc_s21(frequency, length_mm=length_mm))


def peak(time_ps, waveform):
    index = int(np.argmax(waveform))
    return waveform[index], time_ps[index]


@pytest.fixture(scope="module")
def data_ac():
    return run_data_ac(DATA, "data-ac")


@pytest.fixture(scope="module")
def clock_ac():
    return run_clock_ac(CLOCK, "clock-ac")


@pytest.fixture(scope="module")
def data_pulse():
    return run_data_tran(DATA, "data-pulse")


# netlists

def test_netlists_match_generator():
    for path, text in ((DATA, generate.data_channel()), (CLOCK, generate.clock_channel())):
        print(f"{path.stem}_lines = {len(text.splitlines())}")
        assert path.read_text().splitlines()[0].startswith("* Generated by channel/generate.py")
        assert path.read_text() == text, f"{path.name} differs from the generator, rerun channel/generate.py"


def test_sections_are_fewest_within_tolerance():
    for sections in (generate.SECTIONS - 1, generate.SECTIONS):
        magnitude, phase = generate.ladder_error(sections)
        print(f"sections_{sections}_error_db = {magnitude:.3f}  sections_{sections}_error_deg = {phase:.2f}")
    assert max(generate.ladder_error(generate.SECTIONS)[0] / generate.TOLERANCE_DB,
               generate.ladder_error(generate.SECTIONS)[1] / generate.TOLERANCE_DEGREES) <= 1
    assert max(generate.ladder_error(generate.SECTIONS - 1)[0] / generate.TOLERANCE_DB,
               generate.ladder_error(generate.SECTIONS - 1)[1] / generate.TOLERANCE_DEGREES) > 1


# line figures

def test_loss_at_8ghz(data_ac, clock_ac):
    data, clock = loss_db(data_ac), loss_db(clock_ac)
    print(f"data_loss_8g_db = {data:.3f}  clock_loss_8g_db = {clock:.3f}")
    assert abs(data - LOSS_DB) <= LOSS_TOLERANCE_DB
    assert abs(clock - LOSS_DB) <= LOSS_TOLERANCE_DB


def test_impedance_open_short(data_ac):
    z0 = impedance_ohm(data_ac)
    print(f"z0_8g_ohm = {z0:.2f}")
    assert abs(z0 / generate.Z0_OHM - 1) <= Z0_TOLERANCE


def test_delay(data_ac):
    stated = generate.delay_per_metre() * generate.LENGTH_MM * 1e-3 * 1e12
    measured = phase_delay_ps(data_ac)
    print(f"delay_8g_ps = {measured:.2f}  stated_delay_ps = {stated:.2f}")
    assert abs(measured / stated - 1) <= DELAY_TOLERANCE


def test_pulse_against_fft(data_pulse):
    height, when = peak(data_pulse["time"] * 1e12, data_pulse["far"])
    ladder_height, ladder_when = peak(*pulse_reference(run_fft_ac(DATA, "data-fft")))
    rlgc_height, rlgc_when = peak(*rlgc_reference())
    print(f"pulse_peak_mv = {height * 1e3:.2f}  pulse_peak_ps = {when:.2f}")
    print(f"ladder_fft_peak_mv = {ladder_height * 1e3:.2f}  ladder_fft_peak_ps = {ladder_when:.2f}")
    print(f"rlgc_fft_peak_mv = {rlgc_height * 1e3:.2f}  rlgc_fft_peak_ps = {rlgc_when:.2f}")
    assert abs(height / ladder_height - 1) <= LADDER_PEAK_TOLERANCE
    assert abs(when - ladder_when) <= LADDER_TIME_TOLERANCE_PS
    assert abs(height / rlgc_height - 1) <= RLGC_PEAK_TOLERANCE
    assert abs(when - rlgc_when) <= RLGC_TIME_TOLERANCE_PS


def test_crosstalk(data_ac, clock_ac):
    aggressors = run_data_tran(DATA, "data-xtalk", drive="neighbours")
    incident = 0.5  # 1 V behind 50 ohm into the 50 ohm line
    near = np.max(np.abs(aggressors["near"])) / incident * 100
    far = np.max(np.abs(aggressors["far"])) / incident * 100
    print(f"next_two_neighbours_pct = {near:.2f}  fext_two_neighbours_pct = {far:.2f}")
    for name, result in (("data", data_ac), ("clock", clock_ac)):
        for kind in ("next", "fext"):
            level = 20 * np.log10(abs(at(result["frequency"], result[kind], 8e9)))
            print(f"{name}_{kind}_8g_db = {level:.1f}")
    assert NEXT_RANGE_PCT[0] <= near <= NEXT_RANGE_PCT[1]
    assert far < near


# faults that must be caught

def test_missing_netlist_fails():
    with pytest.raises(spice.SimulationError) as error:
        run_data_ac(SCRATCH / "no_such_channel.sp", "missing")
    print(f"missing: {str(error.value)[:160]}")


@pytest.mark.parametrize("garble", ["truncate", "ports", "value"])
def test_garbled_netlist_fails(garble):
    folder = scratch(f"garbled-{garble}")
    lines = DATA.read_text().splitlines()
    if garble == "truncate":
        lines = lines[: len(lines) // 2]
    elif garble == "ports":
        lines = [line.replace(" ref", "") if line.startswith(".subckt") else line for line in lines]
    else:
        lines = [line.rsplit(" ", 1)[0] if line.startswith("Rv1 ") else line for line in lines]
    path = folder / "data_channel.sp"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError) as error:
        run_data_ac(path, f"garbled-{garble}-run")
    print(f"{garble}: {str(error.value)[:160]}")


def test_double_length_is_caught():
    folder = scratch("double-length")
    path = folder / "data_channel.sp"
    path.write_text(generate.data_channel(length_mm=2 * generate.LENGTH_MM))
    result = run_data_ac(path, "double-length-run")
    stated = generate.delay_per_metre() * generate.LENGTH_MM * 1e-3 * 1e12
    print(f"double_length_loss_db = {loss_db(result):.2f}  double_length_delay_ps = {phase_delay_ps(result):.1f}")
    assert abs(loss_db(result) - LOSS_DB) > LOSS_TOLERANCE_DB
    assert abs(phase_delay_ps(result) / stated - 1) > DELAY_TOLERANCE


def test_double_resistance_is_caught():
    folder = scratch("double-resistance")
    path = folder / "data_channel.sp"
    doubled = [re.sub(r"^(Rs?[abv]\d+\S* \S+ \S+ )(\S+)$", lambda match: match[1] + f"{2 * float(match[2]):.6g}", line)
               for line in DATA.read_text().splitlines()]
    path.write_text("\n".join(doubled) + "\n")
    result = run_data_ac(path, "double-resistance-run")
    print(f"double_resistance_loss_db = {loss_db(result):.2f}")
    assert abs(loss_db(result) - LOSS_DB) > LOSS_TOLERANCE_DB


def test_pulse_check_catches_double_length(data_pulse):
    height, when = peak(data_pulse["time"] * 1e12, data_pulse["far"])
    expected_height, expected_when = peak(*rlgc_reference(length_mm=2 * generate.LENGTH_MM))
    print(f"double_length_fft_peak_mv = {expected_height * 1e3:.2f}  double_length_fft_peak_ps = {expected_when:.2f}")
    assert abs(height / expected_height - 1) > RLGC_PEAK_TOLERANCE
    assert abs(when - expected_when) > RLGC_TIME_TOLERANCE_PS


def teardown_module():
    for folder in FOLDERS:
        shutil.rmtree(folder, ignore_errors=True)
