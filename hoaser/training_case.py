"""The cocotb case that train() runs: one bring-up, and a scan if asked."""
import json
import os
from pathlib import Path

import cocotb

from hoaser import harness
from hoaser.training import OPTIONS, PARAMS, RESULT
from model.params import Params


@cocotb.test()
async def training(dut):
    folder = Path(os.environ["HOASER_TRAINING"])
    options = json.loads((folder / OPTIONS).read_text())
    params = Params.load(folder / PARAMS)
    plant = harness.load_plant(options["plant"])(params, seed=options["seed"])
    lane = harness.Lane(dut, plant)
    await lane.start()
    status = await lane.bring_up(options["tap"], options["phase"], options["pattern"])

    steps = []
    if options["scan"] and status["done"]:
        scan = await lane.scan(options["samples"], options["pattern"])
        if scan["lock_failed"]:
            status["cause"].append("scan_lock")
        steps = [list(step) for step in scan["steps"]]

    codes = lane.codes()
    result = {"done": status["done"], "fail": status["fail"], "cause": status["cause"],
              "bringup_us": status["bringup_us"],
              "codes": {name: getattr(codes, name) for name in ("trim0", "trim1", "duty", "tap", "thr1", "phase")},
              "trace": [list(item) for item in lane.record.trace], "scan": steps,
              "strobes": lane.record.strobes}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
