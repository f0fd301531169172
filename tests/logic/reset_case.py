"""Reset test: every output bit of d2d_logic must be known in reset and after its release."""

import cocotb
from cocotb.triggers import FallingEdge

import harness

RESET_CYCLES = 10
RUN_CYCLES = 20


def unknown_bits(block, ports):
    """Output bits that read X or Z, as (port, bit) pairs."""
    found = set()
    for port in ports:
        text = str(getattr(block, port).value)
        for position, level in enumerate(reversed(text)):
            if level.lower() in "xzuw-":
                found.add((port, position))
    return found


@cocotb.test()
async def reset_outputs(dut):
    config = harness.settings()
    ports = config["ports"]
    die = dut.die[0]
    block = die.logic_die
    die.configured.value = 1
    die.rst_n.value = 0
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    found = unknown_bits(block, ports)
    die.rst_n.value = 1
    for _ in range(RUN_CYCLES):
        await FallingEdge(dut.clk)
    found |= unknown_bits(block, ports)
    width = sum(len(getattr(block, port).value) for port in ports)
    named = sorted({port for port, _ in found})
    reason = (f"{len(found)} of {width} output bits of {len(ports)} ports unknown"
              + (f" ({', '.join(named)})" if named else ""))
    harness.verdict(config, not found, reason, unknown_bits=len(found), output_bits=width)
