"""Lane bring-up for the calibration codes"""

import json
import os

import cocotb

from logic_env import CAUSE, STATE_NAME, UNIT_BIAS, UNIT_DC, UNIT_SENSE, WINDOW, Bench, unpack_code

UNIT_NAME = {0: "slice 0", 1: "slice 1", 2: "slice 2", 3: "slice 3", UNIT_SENSE: "dc_sense",
             UNIT_BIAS: "the bias wait", UNIT_DC: "the DC acquisition"}
HOLD_WINDOWS = 8


@cocotb.test()
async def bring_up(dut):
    with open(os.environ["CALIBRATE_PARAMS"]) as handle:
        params = json.load(handle)
    result_path = os.environ["CALIBRATE_RESULT"]
    seed = os.environ.get("CALIBRATE_SEED")
    if seed:
        params["offset_seed"] = int(seed)
        params["noise_seed"] = int(seed) + 1

    bench = Bench(dut, params)
    await bench.start()
    status = await bench.bring_up(bench.lane.p["iavg_ua"], bench.lane.p["oma_uapp"])
    dut._log.info(f"bring-up ended in {STATE_NAME[status['state']]} after {bench.cycle} cycles")

    # Report a failure or a time-out by the unit it names
    result = {"cycles": bench.cycle}
    if status["fail"]:
        cause = "end stop" if status["cause"] == CAUSE["end_stop"] else "time-out"
        result["error"] = f"calibration failed: {cause} in {UNIT_NAME.get(status['unit'], status['unit'])}"
    elif status["timed_out"]:
        result["error"] = "time-out in the DC acquisition"
    else:
        await bench.cycles(HOLD_WINDOWS * WINDOW)
        result["dac"] = await bench.read("dac")
        result["trim"] = [list(unpack_code(await bench.read(f"trim{k}"))) for k in range(4)]
        result["sense"] = list(unpack_code(await bench.read("sense")))
    with open(result_path, "w") as handle:
        json.dump(result, handle)
    assert "error" not in result, result.get("error")
