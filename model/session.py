"""Simulator session of the model's jobs"""

import os
import pickle
import traceback

import cocotb

from . import cases, checks

KINDS = {**cases.KINDS, **checks.KINDS}


@cocotb.test()
async def run_jobs(dut):
    with open(os.environ["AVERT_MODEL_JOBS"], "rb") as handle:
        work = pickle.load(handle)
    results = []
    for job in work["jobs"]:
        dut._log.info("model case %s", job["name"])
        try:
            result = await KINDS[job["kind"]](dut, job.get("params", work["params"]), job)
        except Exception:
            result = {"name": job["name"], "error": traceback.format_exc()}
        result["name"] = job["name"]
        results.append(result)
    with open(os.environ["AVERT_MODEL_RESULTS"], "wb") as handle:
        pickle.dump(results, handle)
