"""Shared steps of the logic bench's cocotb tests: settings, APB, the model loop and the verdict."""

import json
import os
from pathlib import Path

import numpy
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from bowtrim.model import DECISIONS_PER_STEP

SETTINGS_VARIABLE = "BOWTRIM_LOGIC_CASE"
CORE_PERIOD_NS = 2
WINDOW_CYCLES = 1088

# offset_cal takes a tracking step on two agreeing windows
STEP_CYCLES = DECISIONS_PER_STEP * WINDOW_CYCLES

# APB byte addresses of the register block
CONTROL = 0x000
STATUS = 0x004
EVENTS = 0x008
FLAGS = 0x00C
HOLD_CYCLES = 0x010
ALIGN_CYCLES = 0x014
TRAIN_CYCLES = 0x018
BURST_LENGTH = 0x01C
BURST_PERIOD = 0x020
QUIET_TIMEOUT = 0x030
CAL_TIMEOUT = 0x034
CLOCK_TIMEOUT = 0x038
CODES = 0x100

CONTROL_RESTART = 1 << 0
CONTROL_RETRAIN = 1 << 1
CONTROL_BURSTS = 1 << 8
CONTROL_KEEP_CODES = 1 << 10

LINES = ("hold", "prbs", "zero")


def settings():
    path = os.environ.get(SETTINGS_VARIABLE)
    if not path:
        raise RuntimeError(f"{SETTINGS_VARIABLE} names no settings file")
    return json.loads(Path(path).read_text())


# The model is imported where it is used, because scipy costs a simulator without a plant about a
# CPU second to load.

def channel_parameters(fields):
    from bowtrim.model import ChannelParameters

    fields = dict(fields, reference_codes=tuple(fields["reference_codes"]),
                  coarse_bit_v=tuple(fields["coarse_bit_v"]), fine_bit_v=tuple(fields["fine_bit_v"]))
    return ChannelParameters(**fields)


def unpack(word, width, count):
    mask = (1 << width) - 1
    return numpy.array([(word >> (width * index)) & mask for index in range(count)], dtype=numpy.int64)


def verdict(config, passed, reason, **figures):
    """Write the case's result for the bench, then fail the cocotb test if the case failed."""
    Path(config["results"]).write_text(json.dumps({"passed": bool(passed), "reason": reason, **figures}))
    assert passed, reason


async def cycles(dut, count):
    """Let the simulator run count core cycles without a Python step each cycle."""
    await Timer(count * CORE_PERIOD_NS, "ns")


async def apb_write(die, clk, address, data):
    await FallingEdge(clk)
    die.paddr.value = address
    die.pwdata.value = data
    die.pwrite.value = 1
    die.psel.value = 1
    await FallingEdge(clk)
    die.penable.value = 1
    await FallingEdge(clk)
    if die.pslverr.value:
        raise RuntimeError(f"APB write of 0x{address:03x} answered with pslverr")
    die.psel.value = 0
    die.penable.value = 0
    die.pwrite.value = 0


async def apb_read(die, clk, address):
    await FallingEdge(clk)
    die.paddr.value = address
    die.pwrite.value = 0
    die.psel.value = 1
    await FallingEdge(clk)
    die.penable.value = 1
    await RisingEdge(clk)
    await FallingEdge(clk)
    data = die.prdata.value.to_unsigned()
    error = bool(die.pslverr.value)
    die.psel.value = 0
    die.penable.value = 0
    if error:
        raise RuntimeError(f"APB read of 0x{address:03x} answered with pslverr")
    return data


async def configure(die, clk, registers):
    for address, value in registers.items():
        await apb_write(die, clk, int(address), int(value))


class PlantView:
    """One die's plant inputs, read as one word (codes, chop and line code) and decoded only when it changes."""

    def __init__(self, handle, channels):
        self.handle = handle
        self.channels = channels
        self.word = None

    def read(self):
        """True when the word changed since the last read."""
        word = self.handle.value.to_unsigned()
        if word == self.word:
            return False
        self.word = word
        self.coarse = unpack(word, 3, self.channels)
        self.fine = unpack(word >> 3 * self.channels, 6, self.channels)
        rest = word >> 9 * self.channels
        self.chop = rest & 1
        self.line_code = rest >> 1
        return True


class ModelLoop:
    """Each die's comparators from its own plant, one step a core cycle, on the line its far die drives."""

    def __init__(self, dut, dies, plants, channels):
        self.dut = dut
        self.plants = plants
        self.weights = 1 << numpy.arange(channels, dtype=numpy.int64)
        self.views = [PlantView(die.plant_view, channels) for die in dies]
        self.comparators = [die.comparator_test for die in dies]
        self.outputs = [0] * len(dies)
        self.lines_seen = [set() for _ in dies]

    async def run(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)
            self.step()

    def step(self):
        # comparator_test starts at zero, so only a changed output is written
        for index, (view, plant) in enumerate(zip(self.views, self.plants)):
            if plant is None:
                continue
            if view.read():
                self.lines_seen[index].add(LINES[view.line_code])
            outputs = int(plant.step(view.coarse, view.fine, view.chop, LINES[view.line_code]) @ self.weights)
            if outputs != self.outputs[index]:
                self.outputs[index] = outputs
                self.comparators[index].value = outputs

    async def until(self, condition, limit):
        """Step until condition() holds, at most limit cycles; return the cycles taken or None."""
        for count in range(limit):
            await FallingEdge(self.dut.clk)
            self.step()
            if condition():
                return count + 1
        return None


def plant_for(channel_fields, seed):
    from bowtrim.model import CalibrationPlant

    return CalibrationPlant([channel_parameters(fields) for fields in channel_fields], seed)


def gain_from_moves(agree, disagree, steps, step_mv):
    """K per mV from tracking moves at a residual of +-step_mv: a move that agreed with the residual's
    sign counts +1, one against it -1, a step time (a pair of windows) without a move 0."""
    from bowtrim.model import loop_gain

    if steps <= 0 or agree < 0 or disagree < 0 or agree + disagree > steps or step_mv <= 0:
        raise ValueError(f"K needs {steps} step times to hold {agree} agreeing and {disagree} other moves")
    signs = numpy.zeros(steps)
    signs[:agree] = 1
    signs[agree:agree + disagree] = -1
    offsets = numpy.concatenate([numpy.full(steps, step_mv), numpy.full(steps, -step_mv)])
    return loop_gain(offsets, numpy.concatenate([signs, -signs]))


def pair_gain(step_mv, sigma_mv, samples=1024):
    """K per mV that gain_from_moves finds on white noise of sigma_mv at +-step_mv, when a step needs
    two agreeing window votes: a pair moves the code with p^2 - q^2 on average, where p and q are the
    chances that one window votes with and against the residual (a tie is neither)."""
    from scipy import special, stats

    if step_mv <= 0 or sigma_mv <= 0 or samples < 2:
        raise ValueError("the pair gain needs a positive step, noise and sample count")
    share = stats.norm.cdf(step_mv / sigma_mv)
    agree = stats.binom.sf(samples // 2, samples, share)
    against = stats.binom.cdf(samples // 2 - 1, samples, share)
    mean = agree ** 2 - against ** 2
    return 2 * float(special.erfinv(mean)) / (numpy.sqrt(numpy.pi) * step_mv)


# scripted window votes: u up, d down, t tie, x a window thrown away (track_valid low)
VOTES = "udtx"
VOTE_SIGN = {"u": 1, "d": -1, "t": 0}


def vote_bursts(bursts):
    """Check a channel's votes, one string per burst, and return them as a list."""
    def readable(burst):
        return isinstance(burst, str) and burst and set(burst) <= set(VOTES)

    if isinstance(bursts, str) or not bursts or not all(map(readable, bursts)):
        raise ValueError(f"votes must be non-empty strings of {VOTES}, got {bursts!r}")
    return list(bursts)


def vote_moves(bursts, rule, burst_restart=True, thrown_restart=True):
    """(net move, steps) of the fine code under a tracking rule: "single" steps on every vote,
    "sliding" on a vote that agrees with the one before, "pairs" on two agreeing votes of
    non-overlapping pairs. Pairing or the run starts afresh at each burst and after a thrown window
    when the flags say so."""
    if rule not in ("single", "sliding", "pairs"):
        raise ValueError(f"no tracking rule {rule!r}")
    moves = []
    held = None
    for burst in vote_bursts(bursts):
        if burst_restart:
            held = None
        for vote in burst:
            if vote == "x":
                if thrown_restart:
                    held = None
                continue
            sign = VOTE_SIGN[vote]
            if rule == "single":
                if sign:
                    moves.append(sign)
            elif rule == "sliding":
                if sign and held == sign:
                    moves.append(sign)
                held = sign
            elif held is None:
                held = sign
            else:
                if sign and held == sign:
                    moves.append(sign)
                held = None
    return sum(moves), len(moves)


def vote_comparator(vote, second_phase):
    """Comparator level that makes a tracking window vote as asked. The second chopper phase counts
    the inverted comparator, so a steady level ties. A thrown window would vote up if it counted."""
    if vote == "u":
        return int(second_phase)
    if vote == "d":
        return int(not second_phase)
    if vote == "t":
        return 1
    if vote == "x":
        return int(second_phase)
    raise ValueError(f"no vote {vote!r}")


def decision_period(moves):
    """Shortest spacing of one channel's code moves, in cycles, and whether every spacing is a whole
    number of it; moves holds each channel's move cycles."""
    spacings = [numpy.diff(numpy.asarray(times)) for times in moves if len(times) > 1]
    if not spacings:
        raise ValueError("no channel moved twice")
    spacings = numpy.concatenate(spacings)
    if (spacings <= 0).any():
        raise ValueError("move cycles must rise")
    period = int(spacings.min())
    return period, bool(numpy.all(spacings % period == 0))


def worst_corner(corners_khz):
    """The highest tracking corner and the LSB it belongs to."""
    if not corners_khz:
        raise ValueError("no corner to judge")
    lsb = max(corners_khz, key=corners_khz.get)
    return lsb, corners_khz[lsb]


# chop kick

BLANK = 32
HALF = 512


def window_slot(cycle, blank=BLANK, half=HALF):
    """(phase, counted) of one value of offset_cal's window timer: the chopper phase, and whether the
    logic counts the sample taken at it."""
    second = blank + half
    if not 0 <= cycle < 2 * second:
        raise ValueError(f"window timer {cycle} lies outside 0 to {2 * second - 1}")
    phase = int(cycle >= second)
    return phase, cycle - phase * second >= blank


class KickTally:
    """Decisions of a plant with the chop kick against its twin without, on the same codes and noise.

    The search decides each chopper phase on its own (more than half its samples), tracking decides
    on the window (above, below or at half). Each decision is taken twice, on the samples the logic
    counts and on every sample of the phase or window, as if nothing were blanked.
    """

    def __init__(self, channels, blank=BLANK, half=HALF):
        self.blank, self.half = blank, half
        self.channels = channels
        self.turned_blanked = 0
        self.turned_counted = 0
        self.decisions = 0
        self.changed_counted = 0
        self.changed_unblanked = 0
        self.clear()

    def clear(self):
        self.ones = {key: numpy.zeros(self.channels, dtype=numpy.int64)
                     for key in ("kicked_counted", "plain_counted", "kicked_all", "plain_all")}
        self.samples_counted = 0
        self.samples_all = 0

    def add(self, cycle, kicked, plain, tracking):
        """One sample of both plants (comparator outputs as the plant gives them) at a window timer value."""
        phase, counted = window_slot(cycle, self.blank, self.half)
        kicked = numpy.asarray(kicked, dtype=bool) ^ bool(phase)
        plain = numpy.asarray(plain, dtype=bool) ^ bool(phase)
        turned = int(numpy.count_nonzero(kicked != plain))
        if counted:
            self.turned_counted += turned
            self.ones["kicked_counted"] += kicked
            self.ones["plain_counted"] += plain
            self.samples_counted += 1
        else:
            self.turned_blanked += turned
        self.ones["kicked_all"] += kicked
        self.ones["plain_all"] += plain
        self.samples_all += 1

        second = self.blank + self.half
        if cycle == 2 * second - 1 or (cycle == second - 1 and not tracking):
            self.decide(tracking)

    def decide(self, tracking):
        def vote(ones, samples):
            margin = 2 * ones - samples
            return numpy.sign(margin) if tracking else margin > 0

        counted = [vote(self.ones[key], self.samples_counted) for key in ("kicked_counted", "plain_counted")]
        every = [vote(self.ones[key], self.samples_all) for key in ("kicked_all", "plain_all")]
        self.changed_counted += int(numpy.count_nonzero(counted[0] != counted[1]))
        self.changed_unblanked += int(numpy.count_nonzero(every[0] != every[1]))
        self.decisions += self.channels
        self.clear()
