#!/usr/bin/env python3
"""Logic bench around the loop model"""

import copy
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import load_parameters, simulate  # noqa: E402
from model.cases import ACQUIRE, COARSE, HOLDOVER, LOCK, PULL_IN  # noqa: E402

PARAMETERS = ROOT / "tests/cases/model_tt_hand.json"
SPREAD = (-0.4, 0.4)
TRIMMED_TOLERANCE = 0.15
UNREACHABLE_DCO_GAIN = 0.2


# The part's gains spread, the host's defaults nominal
def spread(params, tdc, dco):
    part = copy.deepcopy(params)
    part.tdc_step_s = params.tdc_step_s / (1 + tdc)
    part.fine_hz_per_code = {bank: gain * (1 + dco) for bank, gain in params.fine_hz_per_code.items()}
    return part


def jobs(params):
    work = [{"kind": "gain_spread", "name": "gain_nominal", "params": params, "host_params": params, "seed": 1}]
    for tdc in SPREAD:
        for dco in SPREAD:
            work.append({"kind": "gain_spread", "name": f"gain_tdc{tdc:+.0%}_dco{dco:+.0%}",
                         "params": spread(params, tdc, dco), "host_params": params, "seed": 2})
    work.append({"kind": "gain_spread", "name": "calibration_fails", "params": spread(params, 0.0, UNREACHABLE_DCO_GAIN - 1),
                 "host_params": params, "expect_cal_error": True, "seed": 3})
    work += [
        {"kind": "spi_setpoint", "name": "setpoint_over_spi"},
        {"kind": "glitching_reference", "name": "glitching_reference"},
        {"kind": "zero_offset", "name": "zero_phase_offset", "host_params": params},
        {"kind": "loss_in_mode", "name": "loss_in_lock", "loss_mode": LOCK, "expected_mode": HOLDOVER,
         "cycles": 100, "relock": True},
        {"kind": "loss_in_mode", "name": "loss_in_pull_in", "loss_mode": PULL_IN, "expected_mode": ACQUIRE,
         "reference_s": 35e-6, "cycles": 20},
        {"kind": "loss_in_mode", "name": "loss_in_pull_in_after_holdover", "loss_mode": PULL_IN,
         "expected_mode": HOLDOVER, "after_holdover": True, "cycles": 20},
        {"kind": "loss_in_mode", "name": "loss_in_coarse", "loss_mode": COARSE, "expected_mode": ACQUIRE,
         "stored": False, "cycles": 100},
    ]
    return work


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))
    params = load_parameters(PARAMETERS)
    print(f"logic bench: {len(jobs(params))} cases around the model at tt, in {folder}", flush=True)
    work = jobs(params)
    results = {result["name"]: result for result in simulate.run(folder, params, work, "logic")}
    missing = [job["name"] for job in work if job["name"] not in results]
    if missing:
        print("cases without a result: " + ", ".join(missing))
        return 1

    # Collect the checks of every case
    failures = 0
    broken = []
    for name, result in results.items():
        if result.get("error"):
            print(f"FAIL  {name}: could not run ({result['error'].strip().splitlines()[-1]})")
            failures += 1
            broken.append(name)
            continue
        for check, passed, detail in result["checks"]:
            print(f"{'pass' if passed else 'FAIL'}  {name}: {check} ({detail})")
            failures += not passed

    # Compare each trimmed loop with the nominal one
    nominal = results["gain_nominal"].get("fit")
    for name, result in results.items():
        if not name.startswith("gain_tdc"):
            continue
        fit = result.get("fit")
        if nominal is None or fit is None:
            print(f"FAIL  {name}: trimmed loop gain (no fitted step response)")
            failures += 1
            continue
        for key in ("alpha", "beta"):
            ratio = fit[key] / nominal[key]
            passed = abs(ratio - 1) <= TRIMMED_TOLERANCE
            print(f"{'pass' if passed else 'FAIL'}  {name}: trimmed {key} {ratio:.3f} of nominal")
            failures += not passed
    for name in ("gain_nominal",) + tuple(name for name in results if name.startswith("gain_tdc")):
        if "bandwidth_hz" in results[name]:
            print(f"{name}: bandwidth {results[name]['bandwidth_hz'] / 1e6:.3f} MHz, "
                  f"peaking {results[name]['peaking_db']:.2f} dB")
    print(f"failures = {failures}", flush=True)

    # Reset test in Icarus
    print("running make -C logic reset", flush=True)
    run = subprocess.run(["make", "-C", str(ROOT / "logic"), "reset"], capture_output=True, text=True)
    print(run.stdout[-3000:], run.stderr[-3000:])
    found = re.findall(r"unknown_outputs\s*=\s*(\d+)", run.stdout)
    if run.returncode != 0 or not found:
        print("the reset test did not run to a count of unknown outputs")
        return 1
    print(f"unknown_outputs = {found[-1]}")
    if broken:
        print("cases that could not run: " + ", ".join(broken))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
