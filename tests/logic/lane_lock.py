"""Lock run for the lane."""

import json
import os

import cocotb

from boreal.logicrun import load_plant
from harness import lock_case

HOLD_WORDS = 128


@cocotb.test()
async def lane_lock(dut):
    params = load_plant(os.environ["LOGIC_PLANT"])
    seed = int(os.environ.get("LOGIC_SEED", "1"))
    start_phase = float(os.environ.get("LOGIC_START_PHASE", "0"))
    result = await lock_case(dut, params, start_phase_s=start_phase, seed=seed, hold_words=HOLD_WORDS,
                             log=dut._log.info)
    assert not result["harness_errors"], f"harness errors: {result['harness_errors'][:3]}"
    keep = {name: result[name] for name in
            ("locked", "lock_fail", "lock_time_s", "data_code", "edge_code", "logic_word_ns", "prbs_errors")}
    keep["data_span"] = list(result["data_span"])
    with open(os.environ["LOGIC_RESULT"], "w") as out:
        json.dump(keep, out, indent=1)
    dut._log.info(f"lane lock: {keep}")
