"""rx_logic trained on the lane plant."""

import os
from pathlib import Path

import cocotb

from boreal.logicrun import load_plant
from boreal.loop import Loop, closed_loop
from boreal.plant import Plant
from harness import Harness, lock_case, record

TOPLEVEL = "rx_logic"
ROOT = Path(__file__).resolve().parents[2]
CLOCK_PERIOD_S = 1e-9
START_PHASES = 8
TIMEOUT_WORDS = 1024
SJ_WORDS = 250
CLOSED_LOOP_HALF_WORDS = 600


def plant_params():
    return load_plant(os.environ.get("LOGIC_PLANT", ROOT / "tests" / "cases" / "plant_tt.json"))


def check_lock(dut, result, label):
    """Locked within the time-out, no checker error over the hold, sampling inside the eye."""
    dut._log.info(f"{label}: locked {result['locked']} in {(result['lock_time_s'] or 0) * 1e9:.0f} ns, "
                  f"data code {result['data_code']} over {result['data_span']}, "
                  f"edge code {result['edge_code']}, PRBS7 errors {result['prbs_errors']}")
    assert not result["harness_errors"], f"harness errors: {result['harness_errors'][:3]}"
    assert result["locked"] and not result["lock_fail"], f"{label}: no lock within {TIMEOUT_WORDS} words"
    assert result["prbs_synchronised"], f"{label}: PRBS7 checker not synchronised in lock"
    assert result["prbs_errors"] == 0, f"{label}: {result['prbs_errors']} PRBS7 errors after lock"
    early, late = result["eye_s"]
    outside = [delay for delay in result["sample_delays_s"] if not early <= delay <= late]
    dut._log.info(f"{label}: eye open from {early * 1e12:.0f} to {late * 1e12:.0f} ps after launch, "
                  f"data sampled from {min(result['sample_delays_s']) * 1e12:.0f} "
                  f"to {max(result['sample_delays_s']) * 1e12:.0f} ps")
    assert not outside, f"{label}: {len(outside)} of the last data samples outside the eye"
    record("logic_word_ns", result["logic_word_ns"], label)


@cocotb.test()
@cocotb.parametrize(phase=list(range(START_PHASES)))
async def lock_from_start_phase(dut, phase):
    params = plant_params()
    start = phase * CLOCK_PERIOD_S / START_PHASES
    result = await lock_case(dut, params, start_phase_s=start, seed=phase + 1, log=dut._log.info)
    check_lock(dut, result, f"start phase {start * 1e12:.0f} ps")


@cocotb.test()
async def sinusoidal_jitter(dut):
    params = plant_params()
    result = await lock_case(dut, params, sj_uipp=1.0, sj_hz=1e6, hold_words=SJ_WORDS, log=dut._log.info)
    check_lock(dut, result, "1 UIpp at 1 MHz")


@cocotb.test()
@cocotb.parametrize(ppm=[300.0, -300.0])
async def frequency_offset(dut, ppm):
    params = plant_params()
    result = await lock_case(dut, params, ppm=ppm, hold_words=SJ_WORDS, log=dut._log.info)
    check_lock(dut, result, f"{ppm:+.0f} ppm")


@cocotb.test()
@cocotb.parametrize(level=[0, 1])
async def training_without_transitions(dut, level):
    params = plant_params()
    result = await lock_case(dut, params, bits=[level], log=dut._log.info)
    status = result["status"]
    start = tuple(result["codes_after_four_words"])
    dut._log.info(f"constant {level}: lock_fail {result['lock_fail']}, locked {result['locked']}, "
                  f"state {status['state']}, codes {start} after four words, {result['final_codes']} at the end")
    assert result["lock_fail"] and not result["locked"], "training without transitions did not end in lock_fail"
    assert status["state"] == "fail" and status["lock_fail"], f"STATUS reads {status}"
    assert (status["data_code"], status["edge_code"]) == tuple(result["final_codes"]), f"STATUS codes {status}"
    assert tuple(result["final_codes"]) == start, f"codes moved from {start} to {result['final_codes']}"

    # The logic leaves reset with d[7] low, so a stream of ones meets one transition as it starts
    if level == 0:
        assert start == (0, 8), f"codes moved to {start} on a stream of zeros"
    assert not result["harness_errors"], f"harness errors: {result['harness_errors'][:3]}"


@cocotb.test()
@cocotb.parametrize(start_phase_ps=[0, 375])
async def closed_loop_against_model(dut, start_phase_ps):
    params = plant_params()
    harness = Harness(dut, skew_s=params["clk125_skew_s"])
    await harness.start()
    await harness.reset()

    # Close the logic around the plant from reset
    plant = Plant(params, start_phase_s=start_phase_ps * 1e-12, seed=3)
    await harness.run_plant(plant, CLOSED_LOOP_HALF_WORDS)
    await harness.words_pass(2)
    first, last = harness.plant_first, harness.plant_first + CLOSED_LOOP_HALF_WORDS - 1
    logic = [(data, edge) for t, data, edge in harness.codes_seen
             if harness.edge_ps(first) < t <= harness.edge_ps(last) + harness.skew_ps]

    # Close the model's loop around a plant with the same seed
    trace = closed_loop(Plant(params, start_phase_s=start_phase_ps * 1e-12, seed=3), Loop(), CLOSED_LOOP_HALF_WORDS)
    model = [(int(data), int(edge)) for data, edge in zip(trace["data_code"], trace["edge_code"])]
    differ = [index for index, (ours, theirs) in enumerate(zip(logic, model)) if ours != theirs]
    dut._log.info(f"start phase {start_phase_ps} ps: {len(logic)} clk125 cycles, {len(differ)} differ from "
                  f"boreal.loop.closed_loop, codes end at {logic[-1]} and {model[-1]}")
    assert len(logic) == len(model) == CLOSED_LOOP_HALF_WORDS // 2, f"{len(logic)} and {len(model)} cycles"
    assert not differ, f"codes differ from the model's closed loop from clk125 cycle {differ[0]}"
    harness.check()
