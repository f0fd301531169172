"""Slicer aperture: the effective sampling instant of each slicer after the falling crossing of its own clock."""

import argparse
import resource
from pathlib import Path

import numpy

from bowtrim import measure, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["clock_coupling", "rx_amplifier", "rx_clock_buffer", "clock_fanout", "local_clock_buffer", "clock_driver", "clock_gate", "slicer",
          "divider", "demux", "aaf"]

PERIOD = 125e-12             # slicer clock, 8 GHz
CM = 0.2                     # spine tap common mode

# The slicers see full-swing complementary data from the data delay's copy of the local clock
# buffer, so the bench drives the same block. Its inputs step 200 mV either side of cm, as the
# spine tap swings, in 10 ps; the sampling instant is read at the slicer input.
LEVEL = 0.2
DATA_EDGE = 10e-12

# forwarded clock at the pads: the 87 mV hold level and 67 mV on each side, behind the line and
# the termination, as in the clock presence bench
PAD_COMMON = 0.0875
PAD_SWING = 0.0665
PAD_OHMS = 25
PAD_EDGE = 30e-12

# schedule
CLOCK_START = 0.2e-9
RUN_START = CLOCK_START + 4 * PERIOD
FIRST_CYCLE = 10             # clock cycles after CLOCK_START before the first sweep slot
TIMING_CYCLES = 10
# The data copy of the local clock buffer opens its gate on its own edges, so the data toggle a
# few times before the first measured step.
WARM_UP_TOGGLES = 6
TIMING_STEP = CLOCK_START + 6.25 * PERIOD   # one data step in the timing run, for the driver's delay

# step sweep, source step time after the predicted clock crossing of each slicer; the step reaches
# the slicer input about 5 ps later
SWEEP_START = -4e-12
SWEEP_STEP = 0.5e-12
SWEEP_POINTS = 41

# The sweep runs in two decks: a coarse pass over the whole range, then the full sweep's own points
# across the coarse flip. Both decks keep each sweep's direction, so the flip follows the same
# previous decision as in the full sweep. A decision within a few tenths of a picosecond of the flip
# can go either way from one deck to the next, so the fine pass reaches DITHER_LIMIT beyond the
# coarse bracket on each side.
COARSE_EVERY = 4
SPARE_POINTS = 3

# A flip that dithers over more than this is not read as one sampling instant.
DITHER_LIMIT = 1.5e-12

# A clock whose crossings wander by more than this after run is not yet steady.
WANDER_LIMIT = 0.5e-12


class ApertureError(measure.MeasurementError):
    """A sweep whose decisions give no single sampling instant."""


SWEEPS = [("fall", "rise"), ("fall", "fall"), ("rise", "rise"), ("rise", "fall")]


def sweep_offsets():
    return SWEEP_START + SWEEP_STEP * numpy.arange(SWEEP_POINTS)


def coarse_offsets():
    return sweep_offsets()[::COARSE_EVERY]


def full_plan():
    """Step offsets of every sweep, by slicer and step direction, over the whole range."""
    return {key: sweep_offsets() for key in SWEEPS}


def coarse_plan():
    return {key: coarse_offsets() for key in SWEEPS}


def checked_sweep(delays, decisions, early):
    """Delays in order and which decisions are early, for a sweep that brackets one flip."""
    delays = numpy.asarray(delays, dtype=float)
    decisions = numpy.asarray(decisions)
    if delays.ndim != 1 or delays.shape != decisions.shape or delays.size < 2:
        raise ApertureError("a sweep needs two decisions or more, one per delay")
    if not numpy.all(numpy.isfinite(delays)):
        raise ApertureError("a sweep's delays must be finite")
    if not numpy.all((decisions == 0) | (decisions == 1)) or early not in (0, 1):
        raise ApertureError("decisions and the early decision must be 0 or 1")

    order = numpy.argsort(delays, kind="stable")
    delays, is_early = delays[order], decisions[order] == early
    if is_early.all() or not is_early.any():
        raise ApertureError(f"the sweep from {delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps never flips")
    if not is_early[0] or is_early[-1]:
        raise ApertureError(f"the sweep from {delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps does not "
                            "bracket the flip: it must start on the early decision and end on the late one")
    return delays, is_early


def flip_instant(delays, decisions, early):
    """Step delay at which the decisions change from early (step before sampling) to the other value.

    The delays are step crossings after the clock crossing, one per decision. A sweep must start on
    the early decision and end on the other one. Points that disagree are allowed only within
    DITHER_LIMIT of each other, and the instant is then placed by the count of early decisions.
    """
    delays, is_early = checked_sweep(delays, decisions, early)
    first_late = int(numpy.argmin(is_early))
    last_early = int(len(is_early) - 1 - numpy.argmax(is_early[::-1]))
    if last_early < first_late:
        return float((delays[last_early] + delays[first_late]) / 2)

    width = delays[last_early] - delays[first_late]
    if width > DITHER_LIMIT:
        raise ApertureError(f"the decisions flip back and forth over {width * 1e12:.2f} ps, "
                            f"from {delays[first_late] * 1e12:.2f} to {delays[last_early] * 1e12:.2f} ps")
    count = int(numpy.count_nonzero(is_early))
    return float((delays[count - 1] + delays[count]) / 2)


def fine_offsets(delays, decisions, early):
    """Points of the full sweep's grid across the coarse flip, SPARE_POINTS to spare on each side.

    The points run from the last early decision before the first late one to the first late
    decision after the last early one, so a coarse pass that dithers keeps the whole of its
    disagreement in the fine pass, where flip_instant judges it.
    """
    delays, is_early = checked_sweep(delays, decisions, early)
    first_late = int(numpy.argmin(is_early))
    last_early = int(len(is_early) - 1 - numpy.argmax(is_early[::-1]))
    start = delays[first_late - 1] - SPARE_POINTS * SWEEP_STEP
    stop = delays[last_early + 1] + SPARE_POINTS * SWEEP_STEP
    grid = sweep_offsets()
    if start < grid[0] - SWEEP_STEP / 2 or stop > grid[-1] + SWEEP_STEP / 2:
        # a flip near an end of the range gets its spare points from outside it
        grid = SWEEP_START + SWEEP_STEP * numpy.arange(-SPARE_POINTS, SWEEP_POINTS + SPARE_POINTS)
    return grid[(grid > start - SWEEP_STEP / 2) & (grid < stop + SWEEP_STEP / 2)]


def fine_plan(slots, sweeps):
    """Fine points of every sweep from the coarse pass's slots and decisions.

    The points are step offsets at the source, as the slots place them, because the step's arrival
    after the clock crossing is known only once it has been simulated.
    """
    plan = {}
    for name, direction in SWEEPS:
        offsets = [slot["arrival"] - slot["decide"] for slot in slots
                   if slot["slicer"] == name and (slot["after"] > 0) == (direction == "rise")]
        decisions = sweeps[(name, direction)][1]
        if len(offsets) != len(decisions):
            raise ApertureError(f"the {name} slicer's {direction} sweep has {len(offsets)} slots and "
                                f"{len(decisions)} decisions")
        plan[(name, direction)] = fine_offsets(offsets, decisions, early=1 if direction == "rise" else 0)
    return plan


def schedule(timing, plan=None):
    """Decision instants and slot programs of both slicers, in time order.

    plan gives the step offsets of each sweep, by slicer and step direction (the full sweep unless
    given). The rising-step sweep runs from early to late steps and the falling-step sweep from
    late to early, so in both the decisions change from 1 to 0 and the flip follows a decision of
    1. Any offset or memory of the previous decision then moves the two flips in opposite
    directions, and their mean holds neither.
    """
    plan = full_plan() if plan is None else plan
    missing = [key for key in SWEEPS if key not in plan or len(plan[key]) < 2]
    if missing:
        raise ApertureError(f"the plan gives fewer than two points to the sweeps {missing}")

    # One slot a clock period, the fall slicer's sweeps first, so that no data pulse is shorter
    # than the data copy of the local buffer passes cleanly.
    slots = []
    cycle = FIRST_CYCLE
    for name, phase in (("fall", timing["fall_phase"]), ("rise", timing["rise_phase"])):
        for polarity, direction in ((1, "rise"), (-1, "fall")):
            offsets = numpy.sort(numpy.asarray(plan[(name, direction)], dtype=float))
            for offset in offsets if polarity > 0 else offsets[::-1]:
                decide = timing["clock_start"] + phase + cycle * PERIOD
                slots.append({"slicer": name, "decide": decide, "level": -polarity, "after": polarity,
                              "step": decide + offset - timing["driver_delay"], "arrival": decide + offset})
                cycle += 1
    slots.sort(key=lambda slot: slot["decide"])
    return slots


def warm_up(level):
    """Source points that toggle the data a few times after the clock starts and end on level."""
    points = [(0.0, level)]
    for index in range(WARM_UP_TOGGLES):
        when = CLOCK_START + (index + 1) * PERIOD / 2
        points += [(when - DATA_EDGE / 2, level), (when + DATA_EDGE / 2, -level)]
        level = -level
    return points


def data_points(slots):
    """PWL of the differential input in units of LEVEL: a ramp at each slot boundary and each step."""
    level = slots[0]["level"]
    points = warm_up(level)
    for previous, slot in zip([None] + slots[:-1], slots):
        if previous is not None and slot["level"] != level:
            boundary = (previous["decide"] + slot["decide"]) / 2 - (slot["arrival"] - slot["step"])
            points += [(boundary - DATA_EDGE / 2, level), (boundary + DATA_EDGE / 2, slot["level"])]
            level = slot["level"]
        points += [(slot["step"] - DATA_EDGE / 2, level), (slot["step"] + DATA_EDGE / 2, slot["after"])]
        level = slot["after"]
    for (first, _), (second, _) in zip(points[:-1], points[1:]):
        if second <= first:
            raise ApertureError("the sweep's steps overlap the slot boundaries; narrow the sweep")
    return points


def pwl(name, node, points, sign):
    text = " ".join(f"{time:.5e} {{cm{'+' if sign * level >= 0 else '-'}{abs(level) * LEVEL:.4g}}}"
                    for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def pad_clock(name, node, sign, stop):
    points = [(0.0, PAD_COMMON), (CLOCK_START, PAD_COMMON)]
    time, state = CLOCK_START, sign
    while time < stop:
        level = PAD_COMMON + state * PAD_SWING
        points += [(time + PAD_EDGE, level), (time + PERIOD / 2, level)]
        time += PERIOD / 2
        state = -state
    return f"{name} {node} 0 pwl(" + " ".join(f"{when:.5e} {level:.4f}" for when, level in points) + ")"


def deck(header, cells, stop, slots, cm):
    lines = ["* slicer aperture behind the local clock buffer", f".include {header}", f".param cwire={spice.cwire()}",
             f".param cm={cm}", f".include {cells}",
             # the same conductance to ground as the lane deck, which needs it at the 0 C corners
             ".option rshunt=1e7",
             # Trapezoidal integration stopped this deck at a data breakpoint at ss_hot (time step too
             # small) on the widened data delay. Gear runs it and moves the aperture by 0.19 ps at tt
             # and 0.46 ps at ss_cold.
             ".option method=gear", "",
             "* supplies", "Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", ""]

    # Both pads start at the hold level, as in the lane, to leave no step on the coupling capacitors.
    lines += ["* forwarded clock at the pads", pad_clock("Vclock_p", "source_p", 1, stop),
              pad_clock("Vclock_n", "source_n", -1, stop),
              f"Rsource_p source_p pad_p {PAD_OHMS}", f"Rsource_n source_n pad_n {PAD_OHMS}",
              "Cpad_p pad_p 0 {150f*cscale}", "Cpad_n pad_n 0 {150f*cscale}", ""]

    # The clock detector's input pair (8 and 10 fins) is kept as its gate capacitance.
    lines += ["* replica amplifier, shared clock buffer, spine and this bit's local buffer",
              "Vddio vddio 0 {vddio}", f"Vref ref 0 {{{spice.REFERENCE_RATIO}*vddio}}",
              "Xcouple pad_p pad_n ref coupled_p coupled_n vddio 0 clock_coupling",
              "Xreplica coupled_p coupled_n clkp clkn vdd 0 rx_amplifier",
              "Cdetect_p clkp 0 {0.28f*cscale}", "Cdetect_n clkn 0 {0.35f*cscale}",
              "Xbuffer clkp clkn spine_p spine_n vdd 0 rx_clock_buffer",
              "Xspine spine_p spine_n tap_p tap_n run 0 clock_fanout",
              f"Vrun run 0 pwl(0 0 {RUN_START:.4e} 0 {RUN_START + 20e-12:.4e} {{vdd}})",
              "Xlocal tap_p tap_n run ck ckb vdd 0 local_clock_buffer", ""]

    points = data_points(slots) if slots else warm_up(1) + [(TIMING_STEP - DATA_EDGE / 2, 1),
                                                            (TIMING_STEP + DATA_EDGE / 2, -1)]
    # the data delay's driver copy with its gate loads, and the offset filter on the slicer input
    lines += ["* data through a copy of the local clock driver, as in the data delay",
              pwl("Vinp", "src_p", points, 1), pwl("Vinn", "src_n", points, -1),
              "Xdata src_p src_n high 0 slicen slicep data_a data_b vdd 0 clock_driver",
              "Cgate_a data_a 0 {0.28f*cscale}", "Cgate_b data_b 0 {0.28f*cscale}",
              "Xaaf slicep slicen filtp filtn 0 aaf", ""]

    # the receiver's ck and ckb loads behind the local buffer
    lines += ["* slicers, dividers and demultiplexers as in the receiver",
              "Xslice_fall slicep slicen ck qf qfb vdd 0 slicer",
              "Xslice_rise slicep slicen ckb qr qrb vdd 0 slicer",
              "Xdiv4 ck ckb ck4 ck4b vdd 0 divider", "Xdiv2 ck4 ck4b ck2 ck2b vdd 0 divider",
              "Xdemux_fall qf ck ckb ck ckb ck4 ck4b ck2 ck2b q0 q2 q4 q6 vdd 0 demux",
              "Xdemux_rise qr high 0 ck ckb ck4 ck4b ck2 ck2b q1 q3 q5 q7 vdd 0 demux", ""]

    lines += [f".tran 0.5p {stop:.4e} 0 2p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              # a stalled step can repeat a time stamp at the default precision
              "set numdgt=17",
              "wrdata aperture.dat v(ck) v(ckb) v(slicep) v(slicen) v(qf) v(qr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_time(time, values, vdd, edge):
    """Mean 20-80% time of the clock's edges in one direction."""
    low = measure.crossings(time, values, 0.2 * vdd, edge)
    high = measure.crossings(time, values, 0.8 * vdd, edge)
    first, second = (low, high) if edge == "rise" else (high, low)
    spans = [second[second > start][0] - start for start in first if numpy.any(second > start)]
    spans = [span for span in spans if span < PERIOD / 2]
    if not spans:
        raise ApertureError(f"no {edge} edge of the clock from 20 to 80%")
    return float(numpy.mean(spans))


# Each slicer decides on the falling crossing of its own clock: Xslice_fall on ck, Xslice_rise on
# ckb, which falls as ck rises.
CLOCKS = {"fall": "v(ck)", "rise": "v(ckb)"}


def clock_timing(data, vdd):
    """Phase of each slicer's clock crossing within the period, checked for a steady clock, and its edges."""
    time = data["time"]
    settled = RUN_START + 3 * PERIOD
    result = {"clock_start": CLOCK_START}
    for name, probe in CLOCKS.items():
        crossings = measure.crossings(time, data[probe], vdd / 2, "fall")
        crossings = crossings[crossings > settled]
        what = probe[2:-1]
        if crossings.size < 2:
            raise ApertureError(f"{what} makes {crossings.size} falling crossings after run, a running clock expected")
        phase = crossings - CLOCK_START - PERIOD * numpy.round((crossings - CLOCK_START) / PERIOD)
        if numpy.ptp(phase) > WANDER_LIMIT:
            raise ApertureError(f"{what} falling crossings wander by {numpy.ptp(phase) * 1e12:.2f} ps")
        result[f"{name}_phase"] = float(numpy.mean(phase))
        result[f"{name}_clock_edge_s"] = edge_time(time, data[probe], vdd, "fall")

    # the data driver's delay, from the source step to the crossing at the slicer input
    steps = measure.crossings(time, data["v(slicep)"] - data["v(slicen)"], 0.0, "fall")
    steps = steps[steps > TIMING_STEP]
    if steps.size == 0:
        raise ApertureError("the timing run's data step never reached the slicer input")
    result["driver_delay"] = float(steps[0] - TIMING_STEP)
    return result


def nearest(crossings, when, what):
    if crossings.size == 0:
        raise ApertureError(f"no {what}")
    index = int(numpy.argmin(numpy.abs(crossings - when)))
    if abs(crossings[index] - when) > PERIOD / 4:
        raise ApertureError(f"no {what} within a quarter period of {when * 1e12:.1f} ps")
    return float(crossings[index])


def read_sweeps(data, vdd, slots):
    """Step delays after each slicer's own clock crossing and the decisions of every slot.

    The result is keyed by slicer and step direction.
    """
    time = data["time"]
    differential = data["v(slicep)"] - data["v(slicen)"]
    clocks = {name: measure.crossings(time, data[probe], vdd / 2, "fall") for name, probe in CLOCKS.items()}
    outputs = {"fall": data["v(qf)"], "rise": data["v(qr)"]}
    steps = {"rise": measure.crossings(time, differential, 0.0, "rise"),
             "fall": measure.crossings(time, differential, 0.0, "fall")}
    sweeps = {}
    for slot in slots:
        decision = int(numpy.interp(slot["decide"] + PERIOD - 15e-12, time, outputs[slot["slicer"]]) > vdd / 2)
        clock = nearest(clocks[slot["slicer"]], slot["decide"],
                        f"{CLOCKS[slot['slicer']][2:-1]} crossing for the {slot['slicer']} slicer")
        direction = "rise" if slot["after"] > 0 else "fall"
        step = nearest(steps[direction], slot["arrival"], "step crossing at the slicer input")
        key = (slot["slicer"], direction)
        sweeps.setdefault(key, ([], []))
        sweeps[key][0].append(step - clock)
        sweeps[key][1].append(decision)
    return sweeps


def figures(sweeps, timing):
    """Sampling instant of each slicer after the falling crossing of its own clock.

    The split is half the distance between the rising- and falling-step flips, the time that offset
    and memory of the previous decision move each of them.
    """
    missing = [key for key in SWEEPS if key not in sweeps]
    if missing:
        raise ApertureError(f"no decisions for the sweeps {missing}")
    result = dict(timing)
    for name in ("fall", "rise"):
        rising = flip_instant(*sweeps[(name, "rise")], early=1)
        falling = flip_instant(*sweeps[(name, "fall")], early=0)
        result[f"{name}_s"] = (rising + falling) / 2
        result[f"{name}_split_s"] = (rising - falling) / 2
    return result


def run_sweep(header, cells, folder, vdd, cm, timing, plan):
    """One sweep deck in folder with the plan's points; its slots and its sweeps as read_sweeps gives them."""
    folder.mkdir(parents=True, exist_ok=True)
    slots = schedule(timing, plan)
    stop = max(slot["decide"] for slot in slots) + PERIOD
    (folder / "aperture.sp").write_text(deck(header, cells, stop, slots, cm))
    spice.run(folder / "aperture.sp", folder, minutes=20)
    return slots, read_sweeps(measure.read_wrdata(folder / "aperture.dat"), vdd, slots)


def slicer_aperture(header, cells, folder, vdd, cm=CM, full=False):
    """Run the timing and sweep decks in folder and return the aperture figures, in seconds.

    fall_s and rise_s are the sampling instants of Xslice_fall after the falling crossing of ck and
    of Xslice_rise after the falling crossing of ckb. The sweep runs coarse and then fine, or over
    every point of the range in one deck when full is set.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = Path(header).resolve(), Path(cells).resolve()

    # clock timing with the data held
    (folder / "timing").mkdir(exist_ok=True)
    timing_stop = CLOCK_START + TIMING_CYCLES * PERIOD
    (folder / "timing" / "aperture.sp").write_text(deck(header, cells, timing_stop, [], cm))
    spice.run(folder / "timing" / "aperture.sp", folder / "timing", minutes=10)
    timing = clock_timing(measure.read_wrdata(folder / "timing" / "aperture.dat"), vdd)

    # step sweeps
    if full:
        return figures(run_sweep(header, cells, folder / "full", vdd, cm, timing, full_plan())[1], timing)
    coarse = run_sweep(header, cells, folder / "coarse", vdd, cm, timing, coarse_plan())
    return figures(run_sweep(header, cells, folder / "fine", vdd, cm, timing, fine_plan(*coarse))[1], timing)


def own_inputs(folder, corner):
    """Header and block netlist for a run outside the lane bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    cells = folder / "cells.spice"
    cells.write_text("\n".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in BLOCKS))
    return header, cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--cm", type=float, default=CM)
    parser.add_argument("--full", action="store_true", help="sweep every point of the range in one deck")
    args = parser.parse_args()

    folder = Path(args.folder or ROOT / "build" / "aperture" / args.corner).resolve()
    header, cells = own_inputs(folder, args.corner)
    result = slicer_aperture(header, cells, folder, spice.corner(args.corner)["vdd"], cm=args.cm, full=args.full)
    for name, value in result.items():
        if name.endswith("_s"):
            print(f"{name[:-2]}_ps = {value * 1e12:.4g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_minutes = {sum(item.ru_utime + item.ru_stime for item in usage) / 60:.3g}")


if __name__ == "__main__":
    main()
