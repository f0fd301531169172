#!/usr/bin/env python3
"""Logic bench: the listed cases in Icarus around the model, and the reset test."""

import argparse
import itertools
import json
import os
import re
import resource
import shutil
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

# One BLAS thread a process, and assertion rewriting only in the testbench's own modules. Both are
# inherited by every simulator the bench starts: cocotb's default rewrites every module imported,
# scipy's included, which costs about 6 CPU seconds at each start.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["COCOTB_REWRITE_ASSERTION_FILES"] = "harness.py link_cases.py cal_cases.py reset_case.py calibration_loop.py"

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
MISSES = ROOT / "tests" / "cases" / "logic_misses.toml"
for path in (str(BENCH), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)

from bowtrim.calibrate import CalibrationError, calibrate, logic_sources  # noqa: E402
from bowtrim.model import ChannelParameters, fine_lsb, trip  # noqa: E402
from bowtrim.seeds import number  # noqa: E402

CHANNELS = 17
WINDOW_US = 1088 * 2e-3
SETTINGS_VARIABLE = "BOWTRIM_LOGIC_CASE"
WORKERS = 2
RESET_STATE_FAULT = 9
KINDS = ("calibration", "timeout", "never_quiet", "noise_gain", "tracking_corner", "tracking_votes",
         "mission_words", "two_dies", "quiet_codes", "kept_codes", "chop_kick")

# sequencer settings for links that only need to come up: a hold just past the search, short
# alignment and training
BRING_UP = {"0x010": 16000, "0x014": 400, "0x018": 512}


class BenchError(RuntimeError):
    pass


# case list

def read_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no case list at {path}")
    try:
        document = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path.name} does not parse: {error}") from error
    cases = document.get("case")
    if not cases:
        raise BenchError(f"{path.name} holds no [[case]]")
    names = set()
    for case in cases:
        name, kind = case.get("name"), case.get("kind")
        if not name or kind not in KINDS:
            raise BenchError(f"{path.name}: a case needs a name and a kind of {', '.join(KINDS)}, got {name!r}, {kind!r}")
        if name in names:
            raise BenchError(f"{path.name}: case {name} is listed twice")
        names.add(name)
    return document.get("defaults", {}), cases


def read_misses(path=MISSES, names=None):
    """Listed misses as {case: reason}; a reason is required and must name a known case."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no list of misses at {path}")
    try:
        misses = tomllib.loads(path.read_text()).get("misses")
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path.name} does not parse: {error}") from error
    if not isinstance(misses, dict):
        raise BenchError(f"{path.name} holds no [misses] table")
    for name, reason in misses.items():
        if not isinstance(reason, str) or len(reason.split()) < 3:
            raise BenchError(f"{path.name}: the miss {name} needs a reason of three words or more")
        if names is not None and name not in names:
            raise BenchError(f"{path.name}: the miss {name} names no case")
    return misses


def channel(defaults, fields):
    """Model channel from a case row: the trip point sits offset_mv above the hold at the reference codes."""
    values = {**defaults, **fields}
    lsb = values["lsb_mv"] * 1e-3
    step = values["coarse_step_lsb"] * lsb
    hold = values["hold_mv"] * 1e-3
    return ChannelParameters(
        hold_v=hold, trip_v=hold + values["offset_mv"] * 1e-3, reference_codes=(4, 16),
        coarse_bit_v=tuple(step * 2 ** bit for bit in range(3)), fine_bit_v=tuple(lsb * 2 ** bit for bit in range(6)),
        path_gain=float(values["path_gain"]), path_swing_v=values["path_swing_mv"] * 1e-3,
        hysteresis_v=values["hysteresis_mv"] * 1e-3, filter_tau_s=values["filter_tau_ns"] * 1e-9,
        comparator_offset_v=values["comparator_offset_mv"] * 1e-3,
        comparator_noise_v=values["comparator_noise_mv"] * 1e-3,
        data_gain=float(values.get("data_gain", 0.0)), data_ripple_v=values.get("data_ripple_mv", 0.0) * 1e-3,
        chop_kick_v=values.get("chop_kick_mv", 0.0) * 1e-3, chop_kick_tau_s=values.get("chop_kick_tau_ns", 0.0) * 1e-9,
        name=str(values.get("name", "")))


def calibration_rows(case):
    """Channel rows of a calibration case, the sweep expanded: the offset runs over span_steps coarse steps."""
    if "channels" in case:
        return [dict(row) for row in case["channels"]]
    sweep = case.get("sweep")
    if not sweep:
        raise BenchError(f"calibration case {case['name']} has neither channels nor a sweep")
    rows = []
    for step_lsb, lsb_mv in itertools.product(sweep["coarse_step_lsb"], sweep["lsb_mv"]):
        span = sweep["span_steps"] * step_lsb * lsb_mv
        for point in range(sweep["points"]):
            offset = -span / 2 + span * point / (sweep["points"] - 1)
            rows.append({"name": f"step{step_lsb:g}_lsb{lsb_mv:g}_{point}", "offset_mv": round(offset, 4),
                         "lsb_mv": lsb_mv, "coarse_step_lsb": step_lsb})
    return rows


# calibration judgement

def residual_lsb(model_channel, coarse, fine):
    """Hold level minus trip point at the codes, in the channel's own fine LSB."""
    return (model_channel.hold_v - trip(model_channel, coarse, fine)) / fine_lsb(model_channel)


def phases_apart(trace, done_us, index):
    """True where the last search window applied two coarse codes to the channel (one per chopper phase)."""
    start = done_us - WINDOW_US
    seen = set()
    before = None
    for moment, coarse, _ in trace:
        if moment < start:
            before = coarse[index]
        elif moment < done_us:
            seen.add(coarse[index])
    if before is not None:
        seen.add(before)
    return len(seen) > 1


def judge_channel(model_channel, expect, coarse, fine, flagged, apart):
    """(passed, note) for one channel's outcome against its expectation."""
    residual = residual_lsb(model_channel, coarse, fine)
    step_lsb = model_channel.coarse_bit_v[0] / fine_lsb(model_channel)
    tolerance = max(1.0, abs(step_lsb - 30) / 2) if apart else 1.0
    if expect == "flag":
        return flagged, f"{model_channel.name} {'flagged' if flagged else 'not flagged'} at ({coarse}, {fine})"
    passed = not flagged and abs(residual) <= tolerance + 1e-9
    return passed, (f"{model_channel.name} {residual:+.2f} LSB at ({coarse}, {fine})"
                    f"{', phases apart' if apart else ''}{', flagged' if flagged else ''}")


def run_calibrations(defaults, cases, folder, pool):
    """Every calibration case's channels, packed 17 to a run of the calibration runner."""
    slots = []
    for case in cases:
        for row in calibration_rows(case):
            slots.append((case["name"], row.get("expect", defaults.get("expect", "trim")), channel(defaults, row)))
    runs = [slots[start:start + CHANNELS] for start in range(0, len(slots), CHANNELS)]
    seeds = itertools.cycle(["amber", "basalt", "granite", "harbor", "indigo", "juniper"])
    workers = [folder / f"calibration_{index}" for index in range(WORKERS)]
    free = list(workers)
    lock = threading.Lock()

    def one(run, seed):
        with lock:
            place = free.pop()
        try:
            return calibrate([slot[2] for slot in run], place, number(seed), hold_us=40.0)
        finally:
            with lock:
                free.append(place)

    futures = [pool.submit(one, run, next(seeds)) for run in runs]
    outcomes = {case["name"]: {"passed": True, "notes": []} for case in cases}
    for run, future in zip(runs, futures):
        try:
            result = future.result()
            error = None
        except (CalibrationError, RuntimeError, OSError, ValueError) as caught:
            result, error = None, caught
        for index, (name, expect, model_channel) in enumerate(run):
            outcome = outcomes[name]
            if result is None:
                outcome["passed"] = False
                outcome["error"] = f"the calibration run failed: {str(error).splitlines()[0]}"
                continue
            apart = phases_apart(result.trace, result.cal_done_us, index)
            passed, note = judge_channel(model_channel, expect, result.coarse[index], result.fine[index],
                                         result.no_converge[index], apart)
            outcome["passed"] &= passed
            outcome["notes"].append(("" if passed else "MISSED ") + note)
            outcome["cal_done_us"] = max(outcome.get("cal_done_us", 0.0), result.cal_done_us)
    verdicts = {}
    for name, outcome in outcomes.items():
        if "error" in outcome:
            verdicts[name] = (False, outcome["error"])
            continue
        missed = [note for note in outcome["notes"] if note.startswith("MISSED")]
        shown = missed[:3] if missed else outcome["notes"][:2]
        verdicts[name] = (outcome["passed"], f"{len(outcome['notes'])} channels, {len(missed)} missed, "
                          f"cal_done {outcome['cal_done_us']:.1f} us; " + "; ".join(shown))
    return verdicts


# cocotb runs

class Simulator:
    """Icarus builds of the bench's testbenches, one folder for each toplevel and parameter set."""

    def __init__(self, folder):
        self.folder = folder
        self.lock = threading.Lock()
        self.built = {}

    def build(self, toplevel, sources, parameters):
        from cocotb_tools.runner import get_runner

        key = (toplevel, tuple(sorted(parameters.items())))
        with self.lock:
            if key in self.built:
                return self.built[key]
            tag = "_".join([toplevel] + [f"{name}{value}" for name, value in sorted(parameters.items())])
            build_dir = self.folder / "build" / tag
            runner = get_runner("icarus")
            log = self.folder / f"build_{tag}.log"
            try:
                runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir, parameters=parameters,
                             timescale=("1ps", "1ps"), log_file=log)
            except (RuntimeError, SystemExit, OSError) as error:
                raise BenchError(f"{toplevel} did not build: {error}") from error
            self.built[key] = build_dir
            return build_dir

    def run(self, name, toplevel, sources, parameters, module, test, settings):
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner

        build_dir = self.build(toplevel, sources, parameters)
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        results = place / "result.json"
        results_xml = place / "results.xml"
        for stale in (results, results_xml):
            stale.unlink(missing_ok=True)
        settings = dict(settings, results=str(results))
        settings_path = place / "settings.json"
        settings_path.write_text(json.dumps(settings, indent=1))
        runner = get_runner("icarus")
        try:
            runner.test(test_module=module, testcase=test, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog",
                        build_dir=build_dir,
                        test_dir=place, results_xml=str(results_xml), timescale=("1ps", "1ps"),
                        extra_env={SETTINGS_VARIABLE: str(settings_path)}, log_file=place / "sim.log")
        except (RuntimeError, SystemExit, OSError) as error:
            return {"passed": False, "reason": f"the simulation failed: {error}"}
        if not results.is_file():
            return {"passed": False, "reason": f"the simulation ended without a result (log {place / 'sim.log'})"}
        result = json.loads(results.read_text())
        try:
            tests, failed = get_results(results_xml)
        except RuntimeError as error:
            return {"passed": False, "reason": str(error)}
        if tests != 1 or (failed and result.get("passed")):
            return {"passed": False, "reason": f"cocotb counted {tests} tests and {failed} failures"}
        return result


def link_sources():
    return [str(path) for path in logic_sources()] + [str(BENCH / "lane_loopback.sv"), str(BENCH / "link_tb.sv")]


def cal_sources():
    return [str(ROOT / "rtl" / "offset_cal.sv"), str(BENCH / "cal_tb.sv")]


def expand_range(spec):
    step = spec.get("step", 1)
    values = list(range(spec["first"], spec["last"] + 1, step))
    if not values:
        raise BenchError(f"empty range {spec}")
    return values


def registers(table):
    return {str(int(address, 0)): int(value) for address, value in table.items()}


def mission_runs(case):
    settings = [{"divider_phase": phase, "latency_bits": latency, "rx_phase_ps": rx_phase, "model_comparator": 1}
                for phase in case["divider_phases"] for latency in expand_range(case["latencies"])
                for rx_phase in expand_range(case["rx_phases_ps"])]
    size = case.get("dies_per_run", len(settings))
    return [settings[start:start + size] for start in range(0, len(settings), size)]


def mission_summary(results):
    """(passed, reason) over the runs of a mission-words case, a failed run told by its own reason."""
    if not results:
        raise BenchError("a mission-words case ran no simulation")
    failed = [result["reason"] for result in results if not result["passed"]]
    if failed:
        return False, f"{len(failed)} of {len(results)} runs failed: " + "; ".join(failed)
    settings = sum(result["dies"] for result in results)
    fewest = min(result["fewest_words"] for result in results)
    return True, (f"{settings} settings in {len(results)} runs in mission, every word as sent, "
                  f"{fewest} words or more each")


def run_cocotb_case(case, defaults, simulator):
    """(passed, reason) of one cocotb case."""
    kind = case["kind"]
    name = case["name"]
    link = link_sources()
    if kind == "mission_words":
        results = [simulator.run(f"{name}_{index}", "link_tb", link, {"LANES": 1, "DIES": len(lanes), "LOOPED": 1},
                                 "link_cases", "mission_words",
                                 {"lanes": lanes, "registers": registers(case.get("registers", BRING_UP)),
                                  "cycle_limit": 24000, "mission_cycles": 600, "mission_words": 200})
                   for index, lanes in enumerate(mission_runs(case))]
        return mission_summary(results)
    if kind in ("timeout", "never_quiet"):
        result = simulator.run(name, "link_tb", link, {"LANES": 1, "DIES": 1, "LOOPED": 1}, "link_cases", kind,
                               {"registers": registers(case["registers"]), "event_bit": case["event_bit"],
                                "fault_state": RESET_STATE_FAULT, "cycle_limit": 40000})
        return bool(result["passed"]), result["reason"]
    if kind == "noise_gain":
        result = simulator.run(name, "cal_tb", cal_sources(), {"CHANNELS": case["channels"]}, "cal_cases", "noise_gain",
                               {key: case[key] for key in ("windows", "step_uv", "noise_uv", "expected_per_mv",
                                                           "tolerance")}
                               | {"seed": number(case["seed"])})
        return bool(result["passed"]), result["reason"]
    if kind == "tracking_corner":
        rows = [{"name": f"tracking_{index}", **case["tracking"]} for index in range(CHANNELS)]
        channels = [channel(defaults, row) for row in rows]
        result = simulator.run(name, "cal_tb", cal_sources(), {"CHANNELS": CHANNELS}, "cal_cases", "tracking_corner_case",
                               {"channels": [model_fields(item) for item in channels], "seed": number(case["seed"]),
                                "windows": case["windows"], "lsb_mv": case["lsb_corners_mv"],
                                "corner_limit_khz": case["corner_limit_khz"]})
        return bool(result["passed"]), result["reason"]
    if kind == "tracking_votes":
        result = simulator.run(name, "cal_tb", cal_sources(), {"CHANNELS": len(case["channels"])}, "cal_cases",
                               "tracking_votes",
                               {"channels": case["channels"], "tail_cycles": case["tail_cycles"],
                                "gap_cycles": case["gap_cycles"]})
        return bool(result["passed"]), result["reason"]
    if kind == "chop_kick":
        rows = [{**case["kick"], **case["tracking"], **row} for row in case["channels"]]
        channels = [channel(defaults, row) for row in rows]
        result = simulator.run(name, "cal_tb", cal_sources(), {"CHANNELS": len(channels)}, "cal_cases",
                               "chop_kick_case",
                               {"channels": [model_fields(item) for item in channels], "seed": number(case["seed"]),
                                "tracking_windows": case["tracking_windows"],
                                "unblanked_changes": case["unblanked_changes"]})
        return bool(result["passed"]), result["reason"]
    if kind == "two_dies":
        rows = case["channels"]
        pair = [[model_fields(channel(defaults, row)) for row in rows[start:start + 2]] for start in (0, 2)]
        result = simulator.run(name, "link_tb", link, {"LANES": 1, "DIES": 6, "LOOPED": 0}, "link_cases", "two_dies",
                               {"channels": pair, "seeds": [number(case["seed"]), number(case["seed"]) + 1],
                                "registers": registers({"0x014": 400, "0x018": 512}),
                                "reset_apart_cycles": round(case["reset_apart_us"] / 2e-3),
                                "window_sample": case["window_sample"], "window_index": case["window_index"],
                                "cycle_limit": 60000})
        return bool(result["passed"]), result["reason"]
    if kind == "quiet_codes":
        channels = [replace(channel(defaults, row), midswing_v=(defaults["hold_mv"] + case["mission_offset_mv"]) * 1e-3)
                    for row in case["channels"]]
        table = registers(case["registers"])
        result = simulator.run(name, "link_tb", link, {"LANES": 1, "DIES": 1, "LOOPED": 1}, "link_cases", "quiet_codes",
                               {"channels": [model_fields(item) for item in channels], "seed": number(case["seed"]),
                                "registers": table, "bursts": case["bursts"],
                                "burst_period_cycles": table[str(0x020)], "cycle_limit": 30000})
        return bool(result["passed"]), result["reason"]
    if kind == "kept_codes":
        result = simulator.run(name, "link_tb", link, {"LANES": 1, "DIES": 1, "LOOPED": 1}, "link_cases", "kept_codes",
                               {"registers": registers(case["registers"]),
                                "restart_registers": registers(case["restart_registers"]),
                                "model_target": case["model_target"], "cycle_limit": 24000, "mission_cycles": 600,
                                "mission_words": 200})
        return bool(result["passed"]), result["reason"]
    raise BenchError(f"case {name} has kind {kind}, which no runner serves")


def model_fields(model_channel):
    fields = dict(vars(model_channel))
    fields["reference_codes"] = list(fields["reference_codes"])
    fields["coarse_bit_v"] = list(fields["coarse_bit_v"])
    fields["fine_bit_v"] = list(fields["fine_bit_v"])
    return fields


# reset test

OUTPUT_PATTERN = re.compile(r"^\s*output\s+logic\s*(\[[^\]]*\])?\s*([\w\s,]+?)\s*,?\s*(//.*)?$")


def output_ports(source):
    """Output port names of d2d_logic, read from its header."""
    text = Path(source).read_text()
    start = text.find("module d2d_logic")
    end = text.find(");", start)
    if start < 0 or end < 0:
        raise BenchError(f"no d2d_logic header in {source}")
    header = text[start:end]
    names = []
    for line in header.splitlines():
        match = OUTPUT_PATTERN.match(line)
        if match:
            names += [name.strip() for name in match.group(2).split(",") if name.strip()]
    if not names:
        raise BenchError(f"no output port found in {source}")
    return names


def run_reset_test(simulator):
    ports = output_ports(ROOT / "rtl" / "d2d_logic.sv")
    result = simulator.run("reset_test", "link_tb", link_sources(), {"LANES": 16, "DIES": 1, "LOOPED": 1},
                           "reset_case", "reset_outputs", {"ports": ports})
    if "unknown_bits" not in result:
        raise BenchError(f"the reset test gave no count: {result.get('reason')}")
    return result


# summary

def summarise(verdicts, misses):
    """(cases, failures, lines): a listed miss that fails is not a failure, one that passes is reported."""
    failures = 0
    lines = []
    for name, (passed, reason) in verdicts.items():
        if passed:
            state = "pass, listed as a miss so its row can go" if name in misses else "pass"
        elif name in misses:
            state = f"listed miss ({misses[name]})"
        else:
            state = "FAIL"
            failures += 1
        lines.append(f"case {name}: {state}. {reason}")
    return len(verdicts), failures, lines


def exit_status(failures, unknown_bits, strict):
    """0 when signoff judges the printed figures, 1 in a strict run that failed a case or saw an unknown output."""
    return 1 if strict and (failures > 0 or unknown_bits > 0) else 0


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="run only these cases (the summary then counts only them)")
    parser.add_argument("--strict", action="store_true",
                        help="exit with 1 when a case fails or a reset output is unknown, not only print the figures")
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve() / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    defaults, cases = read_cases()
    misses = read_misses(names={case["name"] for case in cases})
    if arguments.only:
        unknown = set(arguments.only) - {case["name"] for case in cases}
        if unknown:
            raise BenchError(f"no case named {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case["name"] in arguments.only]
    simulator = Simulator(folder)
    verdicts = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        calibration = [case for case in cases if case["kind"] == "calibration"]
        others = [case for case in cases if case["kind"] != "calibration"]
        futures = {case["name"]: pool.submit(run_cocotb_case, case, defaults, simulator) for case in others}
        reset_future = pool.submit(run_reset_test, simulator)
        found = run_calibrations(defaults, calibration, folder, pool) if calibration else {}
        for case in cases:
            name = case["name"]
            if name in found:
                verdicts[name] = found[name]
                continue
            try:
                verdicts[name] = futures[name].result()
            except (BenchError, RuntimeError, OSError, KeyError, ValueError) as error:
                verdicts[name] = (False, f"the case did not run: {error}")
        reset = reset_future.result()

    count, failures, lines = summarise(verdicts, misses)
    for line in lines:
        print(line)
    print(f"reset test: {reset['reason']}")
    print(f"cases = {count}")
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {reset['unknown_bits']}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return exit_status(failures, reset["unknown_bits"], arguments.strict)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
