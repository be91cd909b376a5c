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


def report(dut, found, test):
    record("reset_unknown_outputs", len(found), test)
    listed = ", ".join(f"{name}[{bit}]" for name, bit in sorted(found))
    dut._log.info(f"reset_unknown_outputs = {len(found)} {listed}")
    assert not found, f"outputs unknown under reset: {listed}"


@cocotb.test()
async def reset_from_power_up(dut):
    # Assert reset at once with every input unknown
    harness = Harness(dut)
    await harness.start(unknown_inputs=True)

    # Look at every output bit for 16 words
    found = await watch_reset(dut, harness)
    report(dut, found, "reset_from_power_up")


@cocotb.test()
async def reset_mid_run(dut):
    # Run with quiet inputs, then assert reset and make every input unknown
    harness = Harness(dut)
    await harness.start()
    await harness.reset()
    await harness.words_pass(8)
    await Timer(2500, "ps")
    dut.rst_n.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    await Timer(1, "ps")

    # Look at every output bit for 16 words
    found = await watch_reset(dut, harness)
    report(dut, found, "reset_mid_run")
