"""Cold start of revel_ctrl around the loop model, for every N, written to a JSON file."""
import json
import os

import cocotb

from revel import model
import cases


@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start(dut):
    params = model.load_parameters(os.environ["COLD_START_PARAMS"])
    ratios = [int(n) for n in os.environ["COLD_START_N"].split(",")]
    results = {}
    for n in ratios:
        plant, released = await cases.start(dut, params, n=n)
        ready_at = await cases.wait_until(dut, cases.high(dut.ready), 3 * cases.COLD_START_LIMIT_US)
        results[n] = None if ready_at is None else ready_at - released
        dut._log.info(f"N = {n}: ready {'never' if ready_at is None else f'after {results[n]:.3f} us'}")
        plant.task.cancel()
    with open(os.environ["COLD_START_OUT"], "w") as out:
        json.dump(results, out)
