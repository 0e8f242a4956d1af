"""Training runs for the model and lane benches."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# Put the project root and this folder first, ahead of a benches folder whose model.py would hide the model package
for path in (str(ROOT), str(HERE)):
    if path in sys.path:
        sys.path.remove(path)
    sys.path.insert(0, path)

from logic_bus import (CONTROL, CONTROL_PRBS_ENABLE, CONTROL_TRAIN, CTLE_ERRORS, CTLE_ZERO, STATUS, TRAIN_HALTED, TRAIN_LOCKED, TRIM_DCOC, TRIM_FRONT,  # noqa: E402
                         TRIM_SLICER0, TRIM_SLICER1, code_errors, flags, read, reset, write)
from model import lane as lane_model  # noqa: E402

# Longest training with every time-out at its reset value, with room to spare
RUN_LIMIT_US = 1500.0


@cocotb.test()
async def training(dut):
    """Whole training once per seed"""
    request = json.loads(Path(os.environ["TRAINING_REQUEST"]).read_text())
    parameters = lane_model.load_parameters(request["parameters"])
    results_path = Path(request["results"])
    results = []
    for seed in request["seeds"]:
        lane = lane_model.Lane(dut, parameters, power_dbm=request["power_dbm"],
                               breakdown=request["breakdown"], seed=seed)
        await reset(dut)
        for address, value in request["registers"]:
            await write(dut, address, value)
        lane.start()
        # Start with the checker on, so that the CTLE step counts errors
        await write(dut, CONTROL, (await read(dut, CONTROL)) | CONTROL_PRBS_ENABLE)
        await write(dut, CONTROL, (await read(dut, CONTROL)) | CONTROL_TRAIN)
        start = lane.now()

        # Run to LOCKED or HALTED
        finished = False
        while lane.now() - start < RUN_LIMIT_US * 1e-6:
            await Timer(1, "us")
            if int(dut.logic_top.train.state.value) in (TRAIN_LOCKED, TRAIN_HALTED):
                finished = True
                break

        raw = await read(dut, STATUS)
        status = flags(raw)
        trims = {}
        for name, address, bits in (("dcoc", TRIM_DCOC, 6), ("front", TRIM_FRONT, 7),
                                    ("slicer0", TRIM_SLICER0, 6), ("slicer1", TRIM_SLICER1, 6)):
            trims[name] = lane_model.signed(await read(dut, address), bits)
        search_us = None
        if lane.search_start_s is not None and lane.search_end_s is not None:
            search_us = (lane.search_end_s - lane.search_start_s) * 1e6
        lane.stop()
        results.append({
            "seed": seed,
            "finished": finished,
            "stop_code": status["bias_code"],
            "search_time_us": search_us,
            "trims": trims,
            "ctle_code": await read(dut, CTLE_ZERO),
            "ctle_errors": code_errors(await read(dut, CTLE_ERRORS)),
            "flags": {name: status[name] for name in ("locked", "no_limit", "timeout_dcoc", "timeout_front",
                                                      "timeout_slicer0", "timeout_slicer1", "timeout_search",
                                                      "timeout_ctle", "ctle_unmeasured", "search_wait")},
            "train_state": status["train_state"],
            "states": [((time - start) * 1e6, state) for time, state in lane.state_times if time >= start],
            "trace": [((time - start) * 1e6, code, reading) for time, code, reading in lane.readings
                      if time >= start],
        })
        dut._log.info(f"training seed {seed}: finished {finished}, stop code {status['bias_code']}, "
                      f"search {search_us if search_us is None else round(search_us, 1)} us, trims {trims}, "
                      f"CTLE code {results[-1]['ctle_code']} errors {results[-1]['ctle_errors']}, "
                      f"state {status['train_state']}")

        # Write after every seed, so a crash leaves the seeds that ran
        results_path.write_text(json.dumps({"parameters": parameters["path"], "seeds": results}))
