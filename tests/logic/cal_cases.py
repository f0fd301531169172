"""Cocotb cases of the logic bench on offset_cal alone (cal_tb)."""

import cocotb
import numpy
from cocotb.triggers import FallingEdge, Timer

import harness

SEARCH_WINDOWS = 14


async def start_search(dut, channels):
    await Timer(10, "ns")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0


def all_done(dut):
    return dut.done.value.to_unsigned() == (1 << int(dut.CHANNELS.value)) - 1


async def searched(dut, channels, config):
    """Run the search to its end; False, with the case's verdict given, if it did not finish."""
    await start_search(dut, channels)
    await harness.cycles(dut, SEARCH_WINDOWS * harness.WINDOW_CYCLES + 8)
    if not all_done(dut):
        harness.verdict(config, False, "the search did not finish in 14 windows")
        return False
    await FallingEdge(dut.clk)
    return True


@cocotb.test()
async def noise_gain(dut):
    """K of the tracking steps on white noise, from each window pair's move against a residual of known sign."""
    config = harness.settings()
    channels = int(dut.CHANNELS.value)
    windows = config["windows"]
    if windows % harness.DECISIONS_PER_STEP:
        harness.verdict(config, False, f"{windows} windows do not make whole pairs")
        return
    dut.noise_source.value = 1
    dut.step_uv.value = config["step_uv"]
    dut.noise_uv.value = config["noise_uv"]
    dut.seed_base.value = config["seed"]
    if not await searched(dut, channels, config):
        return
    dut.track.value = 1
    await harness.cycles(dut, windows * harness.WINDOW_CYCLES + 4)
    dut.track.value = 0

    agree = sum(int(dut.channel[k].agree.value) for k in range(channels))
    disagree = sum(int(dut.channel[k].disagree.value) for k in range(channels))
    pairs = windows // harness.DECISIONS_PER_STEP * channels
    try:
        gain = harness.gain_from_moves(agree, disagree, pairs, config["step_uv"] / 1e3)
    except ValueError as error:
        harness.verdict(config, False, f"{agree} agreeing and {disagree} other moves in {pairs} pairs: {error}")
        return
    expected = config["expected_per_mv"]
    error = gain / expected - 1
    passed = abs(error) <= config["tolerance"]
    harness.verdict(config, passed,
                    f"K {gain:.3f} per mV against {expected:.3f} ({100 * error:+.1f}%), "
                    f"{pairs} window pairs, {agree} moves agreed, {disagree} not, {pairs - agree - disagree} held",
                    gain_per_mv=gain, expected_per_mv=expected, pairs=pairs)


@cocotb.test()
async def tracking_corner_case(dut):
    """K on the model's PRBS line through offset_cal's tracking steps, and the loop corner from it."""
    from bowtrim.model import loop_gain, tracking_corner, trip

    config = harness.settings()
    channels = int(dut.CHANNELS.value)
    parameters = [harness.channel_parameters(fields) for fields in config["channels"]]
    if len(parameters) != channels:
        harness.verdict(config, False, f"{len(parameters)} channels given for a {channels}-channel build")
        return
    if config["windows"] % harness.DECISIONS_PER_STEP:
        harness.verdict(config, False, f"{config['windows']} windows do not make whole pairs")
        return
    plant = harness.plant_for(config["channels"], config["seed"])
    weights = 1 << numpy.arange(channels, dtype=numpy.int64)
    dut.noise_source.value = 0
    await start_search(dut, channels)

    view = harness.PlantView(dut.plant_view, channels)
    written = [0]

    def step(line):
        """One plant step on the codes of this cycle; True when the codes or chop changed."""
        changed = view.read()
        outputs = int(plant.step(view.coarse, view.fine, view.chop, line) @ weights)
        if outputs != written[0]:
            written[0] = outputs
            dut.comparator_test.value = outputs
        return changed

    for _ in range((SEARCH_WINDOWS + 1) * harness.WINDOW_CYCLES):
        await FallingEdge(dut.clk)
        step("hold")
        if all_done(dut):
            break
    else:
        harness.verdict(config, False, "the search did not finish on the plant")
        return

    # tracking on data, one move or none a window pair, read from the code
    dut.track.value = 1
    offsets, decisions, moves = [], [], [[] for _ in range(channels)]
    # A view's arrays are replaced on a change and never written, so they are kept without a copy.
    step("prbs")
    pair_coarse, pair_fine = view.coarse, view.fine
    previous = view.fine
    for cycle in range(1, config["windows"] * harness.WINDOW_CYCLES + 3):
        await FallingEdge(dut.clk)
        if step("prbs"):
            for index in numpy.flatnonzero(view.fine != previous):
                moves[index].append(cycle)
            previous = view.fine
        if cycle % harness.STEP_CYCLES == 2 and cycle > 2:
            for index, channel in enumerate(parameters):
                offsets.append(1e3 * (channel.mission_v - trip(channel, pair_coarse[index], pair_fine[index])))
                decisions.append(int(numpy.sign(pair_fine[index] - view.fine[index])))
            pair_coarse, pair_fine = view.coarse, view.fine
    dut.track.value = 0

    try:
        period_cycles, whole = harness.decision_period(moves)
    except ValueError as error:
        harness.verdict(config, False, f"no step period: {error}")
        return
    period_s = period_cycles * harness.CORE_PERIOD_NS * 1e-9
    gain_per_mv = loop_gain(offsets, decisions)
    try:
        corners = {f"{lsb_mv:.2f}": tracking_corner(gain_per_mv * 1e3, lsb_mv * 1e-3, period_s) / 1e3
                   for lsb_mv in config["lsb_mv"]}
    except ValueError as error:
        harness.verdict(config, False, f"K {gain_per_mv:.3f} per mV gives no corner: {error}",
                        gain_per_mv=gain_per_mv, period_cycles=period_cycles)
        return
    _, worst = harness.worst_corner(corners)
    passed = whole and period_cycles == harness.STEP_CYCLES and worst <= config["corner_limit_khz"]
    harness.verdict(config, passed,
                    f"K {gain_per_mv:.3f} per mV from {len(decisions)} window pairs, steps every "
                    f"{period_cycles} cycles{'' if whole else ' (moves off that grid)'}, sampled-loop corner "
                    + ", ".join(f"{value:.1f} kHz at {lsb} mV" for lsb, value in corners.items()),
                    gain_per_mv=gain_per_mv, period_cycles=period_cycles, corner_khz=corners)


@cocotb.test()
async def tracking_votes(dut):
    """Scripted window votes through the comparators in tracking, burst by burst, against the code's known moves."""
    config = harness.settings()
    channels = int(dut.CHANNELS.value)
    rows = config["channels"]
    if len(rows) != channels:
        harness.verdict(config, False, f"{len(rows)} channels given for a {channels}-channel build")
        return
    try:
        votes = [harness.vote_bursts(row["votes"]) for row in rows]
    except ValueError as error:
        harness.verdict(config, False, str(error))
        return
    lengths = {tuple(len(burst) for burst in bursts) for bursts in votes}
    if len(lengths) != 1:
        harness.verdict(config, False, "every channel needs the same number of windows in each burst")
        return
    expected = [(row["move"], row["steps"]) for row in rows]

    # each known answer must tell the rule apart from single votes and sliding pairs, and from
    # pairs that run on across bursts and thrown windows
    for row, bursts, answer in zip(rows, votes, expected):
        others = {harness.vote_moves(bursts, "single"), harness.vote_moves(bursts, "sliding"),
                  harness.vote_moves(bursts, "sliding", False, False)}
        if len(bursts) > 1 or "x" in "".join(bursts):
            others.add(harness.vote_moves(bursts, "pairs", False, False))
        if "x" in "".join(bursts):
            others.add(harness.vote_moves(bursts, "pairs", True, False))
        if answer in others:
            harness.verdict(config, False, f"{row['name']}: the answer {answer} does not tell the rules apart")
            return

    # a clean search onto the middle code
    dut.noise_source.value = 1
    dut.step_uv.value = 300
    dut.noise_uv.value = 0
    if not await searched(dut, channels, config):
        return
    dut.noise_source.value = 0
    start = harness.unpack(dut.fine.value.to_unsigned(), 6, channels)
    last = start
    steps = numpy.zeros(channels, dtype=numpy.int64)
    timer = dut.channel[0].cal.cycle
    second = harness.BLANK + harness.HALF

    def watch():
        nonlocal last
        fine = harness.unpack(dut.fine.value.to_unsigned(), 6, channels)
        steps[:] += fine != last
        last = fine

    for burst, windows in enumerate(next(iter(lengths))):
        dut.track.value = 1
        window = -1
        written = None
        # whole windows, then part of one that the burst's end throws away
        for _ in range(windows * harness.WINDOW_CYCLES + config["tail_cycles"]):
            cycle = int(timer.value)
            window += cycle == 0
            slots = [bursts[burst][window] if window < windows else "u" for bursts in votes]
            value = (sum(harness.vote_comparator(vote, cycle >= second) << k for k, vote in enumerate(slots)),
                     sum(int(vote != "x") << k for k, vote in enumerate(slots)))
            if value != written:
                written = value
                dut.comparator_test.value, dut.track_valid_test.value = value
            await FallingEdge(dut.clk)
            watch()
        dut.track.value = 0
        dut.track_valid_test.value = (1 << channels) - 1
        written = None
        for _ in range(config["gap_cycles"]):
            await FallingEdge(dut.clk)
            watch()

    end = harness.unpack(dut.fine.value.to_unsigned(), 6, channels)
    found = [(int(b - a), int(n)) for a, b, n in zip(start, end, steps)]
    missed = [f"{row['name']} {answer} not {result}" for row, answer, result in zip(rows, expected, found)
              if answer != result]
    notes = ", ".join(f"{row['name']} {'|'.join(row['votes'])} moved {move:+d} in {count} steps"
                      for row, (move, count) in zip(rows, found))
    harness.verdict(config, not missed, notes + (f"; missed: {'; '.join(missed)}" if missed else ""),
                    found=found)


@cocotb.test()
async def chop_kick_case(dut):
    """The search and tracking on a plant whose chopper kicks the filter, against a twin without the kick."""
    from dataclasses import replace

    from bowtrim.model import CalibrationPlant, fine_lsb, trip

    config = harness.settings()
    channels = int(dut.CHANNELS.value)
    parameters = [harness.channel_parameters(fields) for fields in config["channels"]]
    if len(parameters) != channels:
        harness.verdict(config, False, f"{len(parameters)} channels given for a {channels}-channel build")
        return
    if not all(channel.chop_kick_v for channel in parameters):
        harness.verdict(config, False, "every channel of a chop-kick case needs a kick")
        return
    kicked = CalibrationPlant(parameters, config["seed"])
    plain = CalibrationPlant([replace(channel, chop_kick_v=0.0) for channel in parameters], config["seed"])
    weights = 1 << numpy.arange(channels, dtype=numpy.int64)
    view = harness.PlantView(dut.plant_view, channels)
    timer = dut.channel[0].cal.cycle
    running = dut.channel[0].cal.running
    tally = harness.KickTally(channels)
    written = [0]

    def step(line, tracking):
        view.read()
        outputs = kicked.step(view.coarse, view.fine, view.chop, line)
        twin = plain.step(view.coarse, view.fine, view.chop, line)
        value = int(outputs @ weights)
        if value != written[0]:
            written[0] = value
            dut.comparator_test.value = value
        if running.value:
            tally.add(int(timer.value), outputs, twin, tracking)

    dut.noise_source.value = 0
    await start_search(dut, channels)
    for _ in range((SEARCH_WINDOWS + 1) * harness.WINDOW_CYCLES):
        await FallingEdge(dut.clk)
        step("hold", False)
        if all_done(dut):
            break
    else:
        harness.verdict(config, False, "the search did not finish on the plant")
        return
    view.read()
    residuals = [(channel.hold_v - trip(channel, view.coarse[index], view.fine[index])) / fine_lsb(channel)
                 for index, channel in enumerate(parameters)]
    search = (tally.turned_blanked, tally.turned_counted, tally.changed_counted, tally.changed_unblanked)

    # tracking on data, whole windows
    dut.track.value = 1
    for _ in range(config["tracking_windows"] * harness.WINDOW_CYCLES):
        await FallingEdge(dut.clk)
        step("prbs", True)
    dut.track.value = 0

    worst = max(residuals, key=abs)
    trimmed = abs(worst) <= 1.0 + 1e-9
    unblanked_needed = config["unblanked_changes"]
    passed = trimmed and tally.changed_counted == 0 and tally.changed_unblanked >= unblanked_needed
    harness.verdict(config, passed,
                    f"{channels} channels, worst {worst:+.2f} LSB after the search; the kick turned "
                    f"{tally.turned_blanked} blanked and {tally.turned_counted} counted decisions "
                    f"({search[0]} and {search[1]} in the search) and changed {tally.changed_counted} of "
                    f"{tally.decisions} votes, and {tally.changed_unblanked} ({search[3]} in the search) had "
                    f"no cycle been blanked",
                    worst_lsb=worst, turned_blanked=tally.turned_blanked, turned_counted=tally.turned_counted,
                    changed_counted=tally.changed_counted, changed_unblanked=tally.changed_unblanked,
                    decisions=tally.decisions)
