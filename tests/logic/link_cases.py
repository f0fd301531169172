"""Cocotb cases of the logic bench on link_tb, each configured by the settings file the bench writes."""

import cocotb
from cocotb.triggers import FallingEdge

import harness

POLL_CYCLES = 500


def die_blocks(dut, count):
    return [dut.die[index] for index in range(count)]


async def reset(dut, dies, lanes):
    for die, lane in zip(dies, lanes):
        die.latency_bits.value = lane.get("latency_bits", 0)
        die.divider_phase.value = lane.get("divider_phase", 0)
        die.rx_phase_ps.value = lane.get("rx_phase_ps", 0)
        die.model_comparator.value = int(lane.get("model_comparator", 0))
        die.payload_zero.value = int(lane.get("payload_zero", 0))
        die.configured.value = 1
        die.rst_n.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    for die in dies:
        die.rst_n.value = 1


async def configure_all(dut, dies, registers):
    tasks = [cocotb.start_soon(harness.configure(die, dut.clk, registers)) for die in dies]
    for task in tasks:
        await task


async def wait_all(dut, dies, signal, limit):
    """Poll until every die raises signal; return the cycles waited, or None at the limit."""
    waited = 0
    while waited < limit:
        if all(getattr(die, signal).value == 1 for die in dies):
            return waited
        await harness.cycles(dut, POLL_CYCLES)
        waited += POLL_CYCLES
    return None


@cocotb.test()
async def mission_words(dut):
    """Dies looped to themselves with noise-free comparators, each lane at its own latency and phases."""
    config = harness.settings()
    lanes = config["lanes"]
    dies = die_blocks(dut, len(lanes))
    await reset(dut, dies, lanes)
    await configure_all(dut, dies, config["registers"])

    waited = await wait_all(dut, dies, "link_up", config["cycle_limit"])
    down = [index for index, die in enumerate(dies) if die.link_up.value != 1]
    if waited is None:
        harness.verdict(config, False, f"{len(down)} of {len(dies)} dies not in mission after "
                        f"{config['cycle_limit']} cycles, first {lanes[down[0]]}")
        return

    await harness.cycles(dut, config["mission_cycles"])
    misses = []
    fewest = None
    for lane, die in zip(lanes, dies):
        good, bad = int(die.good_words.value), int(die.bad_words.value)
        fewest = good if fewest is None else min(fewest, good)
        if bad or good < config["mission_words"] or die.link_up.value != 1 or die.fault.value != 0:
            misses.append(f"{lane} good {good} bad {bad} link_up {int(die.link_up.value)} "
                          f"fault {int(die.fault.value)}")
    reason = (f"{len(misses)} of {len(dies)} settings lost mission words, first {misses[0]}" if misses
              else f"{len(dies)} settings in mission, every word as sent, {fewest} words or more each")
    harness.verdict(config, not misses, reason, dies=len(dies), fewest_words=fewest, up_cycles=waited)


async def until_fault(dut, die, limit):
    waited = 0
    while waited < limit and die.fault.value != 1:
        await harness.cycles(dut, 100)
        waited += 100
    return waited if die.fault.value == 1 else None


@cocotb.test()
async def timeout(dut):
    """A receive time-out register shorter than its wait ends in the fault state with the time-out flagged."""
    config = harness.settings()
    die = dut.die[0]
    await reset(dut, [die], [{"model_comparator": 1}])
    await harness.configure(die, dut.clk, config["registers"])
    waited = await until_fault(dut, die, config["cycle_limit"])
    events = await harness.apb_read(die, dut.clk, harness.EVENTS)
    status = await harness.apb_read(die, dut.clk, harness.STATUS)
    rx_state = (status >> 4) & 0xF
    flagged = bool((events >> config["event_bit"]) & 1)
    passed = waited is not None and flagged and rx_state == config["fault_state"] and die.link_up.value == 0
    harness.verdict(config, passed, f"fault after {waited} cycles, time-out event {int(flagged)}, "
                    f"receive state {rx_state}, link_up {int(die.link_up.value)}", fault_cycles=waited)


@cocotb.test()
async def never_quiet(dut):
    """A forwarded clock that never stops: the receiver waits for quiet, times out and never searches."""
    config = harness.settings()
    die = dut.die[0]
    die.present_override.value = 1
    die.present_forced.value = 1
    await reset(dut, [die], [{"model_comparator": 1}])
    await harness.configure(die, dut.clk, config["registers"])
    waited = await until_fault(dut, die, config["cycle_limit"])
    events = await harness.apb_read(die, dut.clk, harness.EVENTS)
    searched = []
    for channel in range(int(dut.LANES.value) + 1):
        word = await harness.apb_read(die, dut.clk, harness.CODES + 4 * channel)
        if (word >> 16) & 0b11:
            searched.append(channel)
    flagged = bool((events >> config["event_bit"]) & 1)
    passed = waited is not None and flagged and not searched and die.cal_done.value == 0
    harness.verdict(config, passed, f"fault after {waited} cycles, quiet time-out event {int(flagged)}, "
                    f"channels busy or done {searched}, cal_done {int(die.cal_done.value)}", fault_cycles=waited)


@cocotb.test()
async def two_dies(dut):
    """Pairs of dies on the model: resets together (the reference), 8.2 us apart, and one die reset mid-window."""
    config = harness.settings()
    lanes = int(dut.LANES.value)
    channels = lanes + 1
    dies = die_blocks(dut, 6)
    plants = [harness.plant_for(config["channels"][index % 2], config["seeds"][index % 2]) for index in range(6)]
    loop = harness.ModelLoop(dut, dies, plants, channels)
    for die in dies:
        die.configured.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
    late = dies[3]
    for index, die in enumerate(dies):
        if die is not late:
            die.rst_n.value = 1
    tasks = [cocotb.start_soon(harness.configure(die, dut.clk, config["registers"])) for index, die in enumerate(dies)
             if die is not late]

    # the late die's reset, then the mid-window reset of die 5
    apart = config["reset_apart_cycles"]
    chop_falls = 0
    chop_before = 0
    since_fall = None
    reset_at = None
    for cycle in range(config["cycle_limit"]):
        await FallingEdge(dut.clk)
        loop.step()
        if cycle == apart:
            late.rst_n.value = 1
            tasks.append(cocotb.start_soon(harness.configure(late, dut.clk, config["registers"])))
        chop = int(dies[5].chop.value)
        if chop_before and not chop:
            chop_falls += 1
            since_fall = 0
        elif since_fall is not None:
            since_fall += 1
        chop_before = chop
        if reset_at is None and chop_falls == config["window_index"] and since_fall == config["window_sample"]:
            dies[5].rst_n.value = 0
            reset_at = cycle
        if reset_at is not None and cycle == reset_at + 4:
            dies[5].rst_n.value = 1
            tasks.append(cocotb.start_soon(harness.configure(dies[5], dut.clk, config["registers"])))
        if reset_at is not None and cycle > reset_at + 8 and all(die.cal_done.value == 1 for die in dies):
            break
    for task in tasks:
        await task
    waited = await wait_all(dut, dies, "link_up", config["cycle_limit"])

    codes = [(harness.unpack(die.coarse.value.to_unsigned(), 3, channels),
              harness.unpack(die.fine.value.to_unsigned(), 6, channels)) for die in dies]
    notes = []
    passed = reset_at is not None
    if reset_at is None:
        notes.append("die 5 never reached the window sample for its reset")
    for index in range(2, 6):
        die = dies[index]
        reference = codes[index % 2]
        coarse_same = bool((codes[index][0] == reference[0]).all())
        fine_apart = int(abs(codes[index][1] - reference[1]).max())
        up = die.link_up.value == 1
        flagged = die.fault.value == 1
        good = (up and coarse_same and fine_apart <= 1) or flagged
        passed = passed and good
        notes.append(f"die {index} {'up' if up else 'down'}{' flagged' if flagged else ''}, "
                     f"coarse {'as' if coarse_same else 'unlike'} reference, fine within {fine_apart}")
    reference_up = all(die.link_up.value == 1 for die in dies[:2])
    passed = passed and reference_up
    notes.insert(0, f"reference pair {'up' if reference_up else 'not up'}")
    harness.verdict(config, passed, "; ".join(notes), up_cycles=waited, reset_cycle=reset_at)


@cocotb.test()
async def quiet_codes(dut):
    """Mission on the model with idle zero payload, then live payload: codes move only inside bursts."""
    config = harness.settings()
    channels = int(dut.LANES.value) + 1
    die = dut.die[0]
    plant = harness.plant_for(config["channels"], config["seed"])
    loop = harness.ModelLoop(dut, [die], [plant], channels)
    await reset(dut, [die], [{"payload_zero": 1}])
    await harness.configure(die, dut.clk, config["registers"])
    up = await loop.until(lambda: die.link_up.value == 1, config["cycle_limit"])
    if up is None:
        harness.verdict(config, False, f"not in mission after {config['cycle_limit']} cycles")
        return
    period = config["burst_period_cycles"]
    await loop.run(config["bursts"] * period)
    zero_moves = (int(die.code_moves.value), int(die.moves_outside.value))
    die.payload_zero.value = 0
    await loop.run(config["bursts"] * period)
    moves, outside = int(die.code_moves.value), int(die.moves_outside.value)
    lines = sorted(loop.lines_seen[0])
    passed = outside == 0 and moves > 0 and "zero" in lines and die.link_up.value == 1
    harness.verdict(config, passed, f"{moves} code moves in all, {zero_moves[0]} of them while the payload was "
                    f"zero, {outside} outside a burst; lines seen {', '.join(lines)}",
                    code_moves=moves, moves_outside=outside)


@cocotb.test()
async def kept_codes(dut):
    """A restart with CONTROL.keep_codes comes up again on the codes of the first search, without a search."""
    config = harness.settings()
    channels = int(dut.LANES.value) + 1
    die = dut.die[0]
    die.model_target.value = config["model_target"]
    await reset(dut, [die], [{"model_comparator": 1}])
    await harness.configure(die, dut.clk, config["registers"])
    if await wait_all(dut, [die], "link_up", config["cycle_limit"]) is None:
        harness.verdict(config, False, f"the first bring-up not in mission after {config['cycle_limit']} cycles")
        return
    searched = int(die.searches.value)
    found = (int(die.coarse.value), int(die.fine.value))

    # restart on the kept codes, with a hold that no longer covers a search
    await harness.configure(die, dut.clk, config["restart_registers"])
    await harness.apb_write(die, dut.clk, harness.CONTROL,
                            harness.CONTROL_RESTART | harness.CONTROL_KEEP_CODES | harness.CONTROL_BURSTS)
    control = await harness.apb_read(die, dut.clk, harness.CONTROL)
    dropped = die.link_up.value == 0
    good_before = int(die.good_words.value)
    waited = await wait_all(dut, [die], "link_up", config["cycle_limit"])
    if waited is not None:
        await harness.cycles(dut, config["mission_cycles"])
    status = await harness.apb_read(die, dut.clk, harness.STATUS)
    kept = (int(die.coarse.value), int(die.fine.value))
    coarse = harness.unpack(kept[0], 3, channels)
    fine = harness.unpack(kept[1], 6, channels)
    good = int(die.good_words.value) - good_before
    bad = int(die.bad_words.value)

    checks = {
        "CONTROL reads keep_codes back": bool(control & harness.CONTROL_KEEP_CODES),
        "one search, before the restart": searched == 1 and int(die.searches.value) == 1,
        "link dropped on the restart": dropped,
        "link up again": waited is not None and die.link_up.value == 1 and die.fault.value == 0,
        "codes as found": kept == found,
        "codes away from reset": bool(((coarse != 4) | (fine != 16)).all()),
        "cal_done held": bool((status >> 8) & 1),
        "mission words as sent": bad == 0 and good >= config["mission_words"],
    }
    missed = [name for name, passed in checks.items() if not passed]
    codes = ", ".join(f"({c}, {f})" for c, f in zip(coarse.tolist(), fine.tolist()))
    reason = (f"{int(die.searches.value)} searches, codes {codes} kept through the restart, up again after "
              f"{waited} cycles, {good} words as sent, {bad} not"
              + (f"; missed: {', '.join(missed)}" if missed else ""))
    harness.verdict(config, not missed, reason, up_cycles=waited, searches=int(die.searches.value))
