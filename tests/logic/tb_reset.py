"""Reset test with unknown inputs."""

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from harness import INPUTS, OUTPUTS, Harness, record

TOPLEVEL = "rx_logic"
WATCHED_WORDS = 16


def unknown_outputs(dut):
    """(port, bit) of every output bit that reads neither 0 nor 1."""
    found = set()
    for name, width in OUTPUTS.items():
        handle = getattr(dut, name)
        text = str(handle.value)
        if len(text) != width:
            raise AssertionError(f"{name} has {len(text)} bits, expected {width}")
        for position, bit in enumerate(reversed(text)):
            if bit not in "01":
                found.add((name, position))
    return found


async def watch_reset(dut, harness):
    """Union of unknown output bits over every clock edge of WATCHED_WORDS words."""
    found = set()
    await ReadOnly()
    found |= unknown_outputs(dut)
    for _ in range(2 * WATCHED_WORDS):
        await RisingEdge(dut.clk250)
        await ReadOnly()
        found |= unknown_outputs(dut)
        await Timer(harness.skew_ps + 1, "ps")
        await ReadOnly()
        found |= unknown_outputs(dut)
    return found


@cocotb.test()
async def reset_with_unknown_inputs(dut):
    # Assert reset at power-up with every input unknown
    harness = Harness(dut)
    await harness.start(unknown_inputs=True)
    found = await watch_reset(dut, harness)
    dut._log.info(f"power-up: {len(found)} output bits unknown under reset")

    # Run with quiet inputs, then assert reset mid-run and make every input unknown
    await Timer(1, "ps")
    for name in INPUTS:
        getattr(dut, name).value = 0
    await harness.reset()
    await harness.words_pass(8)
    await Timer(2500, "ps")
    dut.rst_n.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    await Timer(1, "ps")
    mid_run = await watch_reset(dut, harness)
    dut._log.info(f"mid-run: {len(mid_run)} output bits unknown under reset")

    # Count every output bit found unknown in either
    found |= mid_run
    record("reset_unknown_outputs", len(found), "reset_with_unknown_inputs")
    listed = ", ".join(f"{name}[{bit}]" for name, bit in sorted(found))
    dut._log.info(f"reset_unknown_outputs = {len(found)} {listed}")
    assert not found, f"outputs unknown under reset: {listed}"
