"""Calibration of d2d_logic around the model plant, run under cocotb by bowtrim.calibrate."""

import json
import os
from pathlib import Path

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from bowtrim.calibrate import CORE_PERIOD_US, SETTINGS_VARIABLE
from bowtrim.model import CalibrationPlant, ChannelParameters

CORE_PERIOD_NS = round(CORE_PERIOD_US * 1e3)
RESET_CYCLES = 4


def read_settings():
    path = os.environ.get(SETTINGS_VARIABLE)
    if not path:
        raise RuntimeError(f"{SETTINGS_VARIABLE} names no settings file")
    settings = json.loads(Path(path).read_text())
    channels = []
    for fields in settings["channels"]:
        fields = dict(fields, reference_codes=tuple(fields["reference_codes"]),
                      coarse_bit_v=tuple(fields["coarse_bit_v"]), fine_bit_v=tuple(fields["fine_bit_v"]))
        channels.append(ChannelParameters(**fields))
    return settings, channels


def unpack(word, width, count):
    mask = (1 << width) - 1
    return numpy.array([(word >> (width * channel)) & mask for channel in range(count)], dtype=numpy.int64)


async def apb_read(dut, address):
    dut.paddr.value = address
    dut.pwrite.value = 0
    dut.psel.value = 1
    await FallingEdge(dut.clk)
    dut.penable.value = 1
    while True:
        await RisingEdge(dut.clk)
        if dut.pready.value:
            break
    data = dut.prdata.value.to_unsigned()
    error = bool(dut.pslverr.value)
    await FallingEdge(dut.clk)
    dut.psel.value = 0
    dut.penable.value = 0
    if error:
        raise RuntimeError(f"APB read of 0x{address:03x} answered with pslverr")
    return data


@cocotb.test()
async def calibration(dut):
    settings, channels = read_settings()
    count = len(channels)
    plant = CalibrationPlant(channels, settings["seed"])
    weights = 1 << numpy.arange(count, dtype=numpy.int64)

    # inputs at rest
    # The far transmitter holds mid-level with its forwarded clock stopped, so rx_clk stays still.
    # This die's transmitter only holds mid-level too, so tx_clk is left still as well.
    dut.rst_n.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "tx_clk", "rx_clk", "rx_data",
                 "clock_present", "comparator", "tx_payload"):
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.clk, CORE_PERIOD_NS, unit="ns", impl="gpi").start())
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    release_ns = get_sim_time("ns")

    # closed loop, one plant step a core cycle
    # Codes and chop are read at the falling edge, half a cycle after the logic changed them, and
    # the comparator is driven there for the next rising edge to sample. Times are those of the
    # rising edge that changed them.
    codes = None
    trace = []
    done_ns = None
    for _ in range(settings["cycle_limit"]):
        await FallingEdge(dut.clk)
        words = (dut.coarse.value.to_unsigned(), dut.fine.value.to_unsigned())
        if words != codes:
            codes = words
            coarse = unpack(words[0], 3, count)
            fine = unpack(words[1], 6, count)
            moment_us = (get_sim_time("ns") - CORE_PERIOD_NS / 2 - release_ns) / 1e3
            trace.append((moment_us, coarse.tolist(), fine.tolist()))
        outputs = plant.step(coarse, fine, int(dut.chop.value), "hold")
        dut.comparator.value = int(outputs @ weights)
        if dut.cal_done.value:
            done_ns = get_sim_time("ns") - CORE_PERIOD_NS / 2
            break
    assert done_ns is not None, f"no cal_done within {settings['cycle_limit']} core cycles of the reset's release"

    # flags
    flags = await apb_read(dut, settings["flags_address"])
    results = {
        "coarse": coarse.tolist(),
        "fine": fine.tolist(),
        "no_converge": [bool((flags >> channel) & 1) for channel in range(count)],
        "cal_done_us": (done_ns - release_ns) / 1e3,
        "trace": trace,
    }
    Path(settings["results"]).write_text(json.dumps(results))
