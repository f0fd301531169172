"""Trim codes of every channel, found by the logic in Icarus around the model plant."""

import json
import os
import shutil
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
FILE_LIST = ROOT / "rtl" / "files.f"
TOPLEVEL = "d2d_logic"
CHANNELS = 17
CORE_PERIOD_US = 2e-3
SETTINGS_VARIABLE = "BOWTRIM_CALIBRATION"

# APB byte address of FLAGS (no_converge per channel)
FLAGS_ADDRESS = 0x00C


class CalibrationError(RuntimeError):
    pass


# cocotb rewrites the asserts of every module the loop imports, scipy included, and numpy starts
# a BLAS thread pool; both cost seconds a call, so the rewrite is kept to the loop's own module.
QUIET_STARTUP = {"COCOTB_REWRITE_ASSERTION_FILES": "calibration_loop.py", "OPENBLAS_NUM_THREADS": "1"}

@dataclass
class CalibrationResult:
    coarse: list[int]
    fine: list[int]
    no_converge: list[bool]
    cal_done_us: float            # from the release of reset to cal_done, including the 1 us of quiet clock
    trace: list                   # (time_us, [coarse], [fine]) at every code change


def logic_sources(file_list=FILE_LIST):
    """Source files named in a file list, one a line, relative to the project root."""
    file_list = Path(file_list)
    if not file_list.is_file():
        raise CalibrationError(f"no file list at {file_list}")
    sources = []
    for line in file_list.read_text().splitlines():
        line = line.split("//")[0].strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith(("+", "-")):
            raise CalibrationError(f"{file_list.name} holds an option the runner does not pass: {line}")
        path = ROOT / line
        if not path.is_file():
            raise CalibrationError(f"{file_list.name} names {line}, which does not exist")
        sources.append(path)
    if not sources:
        raise CalibrationError(f"{file_list.name} names no source")
    return sources


def log_tail(path, lines=30):
    path = Path(path)
    if not path.is_file():
        return f"(no log at {path})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def calibrate(channels, folder, seed, hold_us=48.0):
    """Run the logic's search on the plant while the far transmitter holds, and return the codes.

    Fewer than 17 channels are padded with copies of the last one. The simulator is built once in
    folder, and the run stops with an error when cal_done has not come by hold_us after reset.
    """
    channels = list(channels)
    if not 0 < len(channels) <= CHANNELS:
        raise CalibrationError(f"the logic calibrates 1 to {CHANNELS} channels, got {len(channels)}")
    if not hold_us > 0:
        raise CalibrationError(f"the hold must last a positive time, got {hold_us} us")
    asked = len(channels)
    channels += [channels[-1]] * (CHANNELS - asked)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CalibrationError(f"{tool} is not on the PATH")
    if SETTINGS_VARIABLE in os.environ:
        raise CalibrationError(f"{SETTINGS_VARIABLE} is set in the environment and would override the run's own")

    # settings for the cocotb process
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings_path = folder / "calibration_settings.json"
    results_path = folder / "calibration_results.json"
    results_xml = folder / "calibration_results.xml"
    for stale in (results_path, results_xml):
        stale.unlink(missing_ok=True)
    settings = {
        "channels": [asdict(channel) for channel in channels],
        "seed": int(seed),
        "cycle_limit": round(hold_us / CORE_PERIOD_US),
        "flags_address": FLAGS_ADDRESS,
        "results": str(results_path),
    }
    settings_path.write_text(json.dumps(settings, indent=1))

    # build once, then run
    # The runner hands sys.path to the simulator's Python, which must import bowtrim from the root.
    # It also rebuilds only for newer sources, so a changed file list forces the build.
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    sources = logic_sources()
    build_dir = folder / "sim"
    source_record = build_dir / "sources.txt"
    listed = "\n".join(str(source) for source in sources)
    rebuild = not source_record.is_file() or source_record.read_text() != listed
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=rebuild,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise CalibrationError(f"the logic did not build: {error}\n{log_tail(folder / 'build.log')}") from error
    source_record.write_text(listed)
    try:
        runner.test(test_module="bowtrim.calibration_loop", hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                    test_dir=folder, results_xml=str(results_xml), timescale=("1ns", "1ps"),
                    extra_env={SETTINGS_VARIABLE: str(settings_path), **QUIET_STARTUP}, log_file=folder / "calibration.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise CalibrationError(f"the calibration run failed: {error}\n{log_tail(folder / 'calibration.log')}") \
            from error
    try:
        tests, failed = get_results(results_xml)
    except RuntimeError as error:
        raise CalibrationError(f"{error}\n{log_tail(folder / 'calibration.log')}") from error
    if tests != 1 or failed:
        raise CalibrationError(f"the calibration run failed\n{log_tail(folder / 'calibration.log')}")
    if not results_path.is_file():
        raise CalibrationError(f"the calibration run wrote no results to {results_path}")

    # results of the channels asked for
    results = json.loads(results_path.read_text())
    for name in ("coarse", "fine", "no_converge"):
        if len(results[name]) != CHANNELS:
            raise CalibrationError(f"the run returned {len(results[name])} {name} values, not {CHANNELS}")
    trace = [(moment, coarse[:asked], fine[:asked]) for moment, coarse, fine in results["trace"]]
    return CalibrationResult(coarse=results["coarse"][:asked], fine=results["fine"][:asked],
                             no_converge=results["no_converge"][:asked],
                             cal_done_us=float(results["cal_done_us"]), trace=trace)
