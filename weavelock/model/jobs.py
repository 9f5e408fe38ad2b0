"""cocotb test module of the model runner: every run of one job file in one simulator process."""

import json
import os
from pathlib import Path

import cocotb

from . import cosim, search
from .params import Params
from .scenario import Scenario

JOB_VARIABLE = "WEAVELOCK_MODEL_JOB"


@cocotb.test()
async def model_job(dut):
    job = json.loads(Path(os.environ[JOB_VARIABLE]).read_text())
    for run in job["runs"]:
        params = Params.from_dict(run["params"])
        if "search" in run:
            result = await search.run(dut, params, search.SupplySearch.from_dict(run["search"]))
            Path(run["result"]).write_text(json.dumps(result))
            continue
        trace = await cosim.run(dut, params, Scenario.from_dict(run["scenario"]))
        trace.save(run["trace"])
