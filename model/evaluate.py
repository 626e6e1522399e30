"""Loop figures from the model"""

import concurrent.futures
import importlib
import json
import math
import os
import pathlib
import resource

import numpy as np

from . import measure, simulate
from .cases import COARSE, LOCK, MODE_NAMES, PULL_IN
from .parameters import REFERENCE_HZ, TARGET_HZ, Parameters

ACQUIRE_TOLERANCE = 0.005
REFERENCE_AT_S = 35e-6
SMALL_STEP_S = 80e-12
STEP_CYCLES = 400
LOCKED_CYCLES = 4096
RESPONSE_CYCLES = 2048
RESTART_OFFSETS_S = (-417e-12, 0.0, 417e-12)
SESSIONS = 4

# Re-centring cases: the rule acts within 32 codes of an end; each case locks 32 codes short of it, out of
# reach of the Pull-in overshoot and the gain calibration's dither, holds 2 codes short while a setpoint is
# learned, then ramps on across it, all inside the part's range
PART_RANGE_C = (-40.0, 125.0)
RECENTRE_MARGIN = 32
RECENTRE_START_CODES = 32
RECENTRE_HOLD_CODES = 2
RECENTRE_RAMP_C_PER_US = 0.2


# Parameters from a JSON file of the same fields
def load_parameters(path):
    data = json.loads(pathlib.Path(path).read_text())
    data = {key: value for key, value in data.items() if not key.startswith("_")}
    for key in ("bank_hz", "fine_hz_per_code"):
        data[key] = {int(code): float(value) for code, value in data[key].items()}
    for key in ("tdc_boundaries_s", "dither_delays_s"):
        if key in data:
            data[key] = tuple(float(value) for value in data[key])
    data["phase_noise_dbc_hz"] = {float(offset): float(value)
                                  for offset, value in data.get("phase_noise_dbc_hz", {}).items()}
    return Parameters(**data)


def _bank_step_codes(params, bank):
    return (params.bank_hz[bank + 1] - params.bank_hz[bank]) / params.fine_hz_per_code[bank]


def _stored_codes(params):
    from .host import codes_for
    return codes_for(params, TARGET_HZ)


# Fine code that puts the DCO on the target in a bank at a temperature
def fine_for(params, bank, temp_c):
    drift = 1 + params.dco_tc_ppm_per_c * 1e-6 * (temp_c - params.temp_c)
    gain, curvature = params.fine_hz_per_code[bank], params.curvature_hz
    error = TARGET_HZ / drift - params.bank_hz[bank]
    offset = error / gain if not curvature else (-gain + math.sqrt(gain ** 2 + 4 * curvature * error)) / (2 * curvature)
    return 256 + offset


# Temperature at which a fine code of a bank puts the DCO on the target
def temperature_for(params, bank, fine):
    offset = fine - 256
    nominal = params.bank_hz[bank] + params.fine_hz_per_code[bank] * offset + params.curvature_hz * offset ** 2
    return params.temp_c + (TARGET_HZ / nominal - 1) / (params.dco_tc_ppm_per_c * 1e-6)


# Start of the re-centring cases: the ramp runs from the trim towards the middle of the part's range, and
# the bank is the one whose start and crossing both lie inside it, starting nearest the trim
def recentre_start(params):
    low, high = PART_RANGE_C
    heat = params.temp_c < 0.5 * (low + high)
    rising = heat == (params.dco_tc_ppm_per_c < 0)
    threshold = 511 - RECENTRE_MARGIN + 0.5 if rising else RECENTRE_MARGIN - 0.5
    toward = 1 if rising else -1
    choices = []
    for bank in sorted(params.bank_hz):
        if bank + toward not in params.bank_hz:
            continue
        start_code = threshold - toward * RECENTRE_START_CODES
        start_c = temperature_for(params, bank, start_code)
        cross_c = temperature_for(params, bank, threshold)
        if low <= min(start_c, cross_c) and max(start_c, cross_c) <= high and (cross_c > start_c) == heat:
            choices.append((abs(start_c - params.temp_c), bank, start_c, cross_c))
    if not choices:
        raise ValueError("no bank re-centres inside the part's range at this corner's fits")
    _, bank, start_c, cross_c = min(choices)
    fine = int(round(fine_for(params, bank, start_c)))
    return {"bank": bank, "fine": fine, "temp_c": round(float(start_c), 2), "trim_c": round(float(start_c), 2),
            "hold_code": int(round(threshold - toward * RECENTRE_HOLD_CODES)),
            "ramp_c_per_us": RECENTRE_RAMP_C_PER_US * (1 if heat else -1), "range_c": PART_RANGE_C,
            "expected_c": round(float(cross_c), 2)}


# Cases of acquisition and phase lock
def loop_jobs(params):
    bank, fine = _stored_codes(params)
    step = _bank_step_codes(params, bank)
    duration = REFERENCE_AT_S + 25e-6
    jobs = [{"kind": "trimmed_step", "name": "bandwidth_step", "settle_cycles": 400, "step_s": SMALL_STEP_S,
             "cycles": STEP_CYCLES, "locked_cycles": LOCKED_CYCLES, "seed": 3}]
    # Step the reference phase by an eighth of a reference period and of a 2.4 GHz period, because an eighth
    # of the reference period alone is two 2.4 GHz periods, and every restart would then meet one phase
    for seed in range(8):
        jobs.append({"kind": "acquire", "name": f"stored_phase{seed}", "seed": 10 + seed, "trim": True,
                     "reference_s": REFERENCE_AT_S,
                     "reference_phase_s": seed / 8 * (1 / REFERENCE_HZ + 2 / TARGET_HZ), "duration_s": duration})
    jobs += [
        {"kind": "acquire", "name": "bank_one_up", "bank": bank + 1, "fine": fine, "trim": True,
         "reference_s": REFERENCE_AT_S, "duration_s": duration},
        {"kind": "acquire", "name": "bank_one_down", "bank": bank - 1, "fine": fine, "trim": True,
         "reference_s": REFERENCE_AT_S, "duration_s": duration},
        {"kind": "acquire", "name": "bank_edge", "bank": bank, "fine": int(round(fine + 0.6 * step)), "trim": True,
         "reference_s": REFERENCE_AT_S, "duration_s": duration},
        {"kind": "acquire", "name": "fine_low_end_cold", "bank": bank + 2, "fine": max(0, int(round(fine - 2 * step))),
         "temp_c": params.temp_c - 50, "reference_s": REFERENCE_AT_S, "duration_s": duration},
        {"kind": "acquire", "name": "fine_high_end_hot", "bank": bank - 1, "fine": min(511, int(round(fine + step))),
         "temp_c": params.temp_c + 50, "reference_s": REFERENCE_AT_S, "duration_s": duration},
        {"kind": "acquire", "name": "reference_at_enable", "reference_s": 0.0, "duration_s": 30e-6},
        {"kind": "acquire", "name": "new_part", "stored": False, "reference_s": 0.0, "duration_s": 60e-6},
        {"kind": "acquire", "name": "loss_in_coarse", "stored": False, "reference_s": 0.0, "duration_s": 2e-6,
         "loss_after_entry": (COARSE, 200)},
        {"kind": "acquire", "name": "loss_in_pull_in", "reference_s": REFERENCE_AT_S, "duration_s": REFERENCE_AT_S,
         "loss_after_entry": (PULL_IN, 40), "after_loss_s": 205e-6},
        {"kind": "acquire", "name": "temperature_ramp", "temp_c": -40.0, "reference_s": REFERENCE_AT_S,
         "duration_s": 380e-6, "ramp": (-40.0, 125.0, 60e-6, 360e-6)},
    ]
    return jobs


# Row that an acquisition case's lock time feeds. phase_lock_us holds the specification's condition alone:
# stored setpoint loaded, no reference at enable, at the trim's temperature, then the reference qualified.
def lock_row(job):
    if job.get("loss_after_entry"):
        return None
    if job.get("trim"):
        return "phase_lock_us"
    if not job.get("stored", True):
        return "new_part_lock_us"
    if job.get("ramp"):
        return "ramp_lock_us"
    return "off_trim_lock_us"


# Holdover events after one learned setpoint
def holdover_jobs(params):
    first = [{"name": f"loss_phase{k}", "phase": k / 8, "delay_cycles": 3 * k + 1} for k in range(8)]
    first += [{"name": "late_last_edge", "late_s": 376e-12}, {"name": "runt", "runt": True}]
    first += [{"name": f"return_{offset:g}ppm", "return_after_s": 50e-6, "return_offset_ppm": offset}
              for offset in (200.0, 3000.0, 10000.0, 30000.0)]
    first += [{"name": "drift_10c", "drift_c": 10.0}]
    second = [{"name": f"dropout_{dropout * 1e6:g}us_{offset * 1e12:+.0f}ps", "return_after_s": dropout,
               "restart_offset_s": offset}
              for dropout in (10e-6, 50e-6, 150e-6) for offset in RESTART_OFFSETS_S]
    second += [{"name": "second_loss_in_pull_in", "return_after_s": 30e-6, "second_loss_cycles": 20}]
    jobs = [{"kind": "holdover_chain", "name": "holdover_chain", "seed": 5, "events": first},
            {"kind": "holdover_chain", "name": "dropout_chain", "seed": 6, "events": second}]
    try:
        start = recentre_start(params)
    except ValueError as error:
        start = {"error": str(error)}
    # The re-centring chains start in Lock on their codes, so that the first Pull-in's slew cannot move the
    # bank before the ramp; their relocks after the loss still go through the divider restart
    for cycles in (1, 6, 11, 16):
        jobs.append(dict(start, kind="holdover_chain", name=f"recentre_{cycles}", seed=20 + cycles,
                         recenter_cycles=cycles, start_locked=True))
    return jobs


# Simulated time of a job, to share the jobs out between sessions
def simulated_s(job):
    if job["kind"] == "holdover_chain":
        return 600e-6 + 235e-6 * len(job.get("events", ())) + (1.4e-3 if job.get("recenter_cycles") else 0.0)
    if job["kind"] == "trimmed_step":
        return 190e-6
    return job.get("duration_s", 0.0) + job.get("after_loss_s", 0.0)


# Share the jobs out, longest first, each to the session with the least simulated time so far; a job's
# result does not depend on its session or place
def _sessions(params, count=SESSIONS):
    jobs = loop_jobs(params) + holdover_jobs(params)
    loads = [0.0] * count
    shares = [[] for _ in range(count)]
    for index in sorted(range(len(jobs)), key=lambda k: -simulated_s(jobs[k])):
        session = loads.index(min(loads))
        loads[session] += simulated_s(jobs[index])
        shares[session].append(index)
    return {f"model_cases{session}": [jobs[k] for k in sorted(share)] for session, share in enumerate(shares) if share}


# Run the sessions side by side
def simulate_all(params, folder, sessions):
    simulate.build(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(sessions)) as pool:
        futures = {name: pool.submit(simulate.run, folder, params, jobs, name, False)
                   for name, jobs in sessions.items()}
        results = {}
        for name, future in futures.items():
            for result in future.result():
                results[result["name"]] = result
    return results


def _acquire_figures(result, trim):
    times, frequencies = np.array(result["times"]), np.array(result["frequencies"])
    figures = {}
    if trim:
        inside = times <= min(result["reference_s"], times[-1])
        figures["acquire_us"] = measure.settle_time(times[inside], frequencies[inside], TARGET_HZ,
                                                    ACQUIRE_TOLERANCE) * 1e6
    if result["reference_s"] < math.inf:
        figures["phase_lock_us"] = measure.lock_time(times, result["modes"], result["locked"],
                                                     (COARSE, PULL_IN)) * 1e6
        if math.isinf(figures["phase_lock_us"]):
            figures["lock_bound_us"] = measure.lock_bound(times, result["modes"], (COARSE, PULL_IN)) * 1e6
    return figures


def _fmt(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


ROWS = ("holdover_ppm", "holdover_step_pct", "holdover_drift_ppm", "acquire_us", "phase_lock_us", "phase_relock_us",
        "new_part_lock_us", "ramp_lock_us", "off_trim_lock_us", "bandwidth_mhz", "peaking_db", "spur_dbc", "jitter_ps")


# Rows that a case feeds, so that a case that could not run fails them
def rows_of(job):
    if job["kind"] == "trimmed_step":
        return ("bandwidth_mhz", "peaking_db", "spur_dbc", "jitter_ps")
    if job["kind"] == "holdover_chain":
        return ("holdover_ppm", "holdover_step_pct", "phase_relock_us") + (
            ("holdover_drift_ppm",) if any(event.get("drift_c") for event in job.get("events", [])) else ())
    if job.get("loss_after_entry"):
        return ("holdover_ppm", "holdover_step_pct")
    return ("acquire_us", "phase_lock_us") if job.get("trim") else (lock_row(job),)


def _acquire_case(job, result):
    figures = {}
    if job["name"] == "temperature_ramp":
        modes = result["modes"]
        first_lock = next((k for k, mode in enumerate(modes) if mode == LOCK), None)
        kept = first_lock is not None and all(mode == LOCK for mode in modes[first_lock:])
        figures["kept_lock"] = int(kept)
        figures["banks"] = f"{min(result['banks'])}..{max(result['banks'])}"
        figures["phase_lock_us"] = (measure.lock_time(result["times"], modes, result["locked"], (PULL_IN,)) * 1e6
                                    if kept else math.inf)
        if math.isinf(figures["phase_lock_us"]):
            figures["lock_bound_us"] = measure.lock_bound(result["times"], modes, (PULL_IN,)) * 1e6
    elif job.get("loss_after_entry"):
        figures["loss_mode"] = MODE_NAMES.get(result["loss_mode"], "none")
        figures["entered_mode"] = MODE_NAMES.get(result["entered_mode"], "none")
        for key in ("holdover_ppm", "holdover_step_pct"):
            if key in result:
                figures[key] = result[key]
    else:
        figures = _acquire_figures(result, job.get("trim"))
    return figures


def _noise_figures(params, step, fit, folder, lines):
    figures = {"spur_dbc": math.nan}
    if params.phase_noise_dbc_hz:
        figures["jitter_ps"] = math.nan
    try:
        noise = importlib.import_module("model.noise")
    except ImportError as error:
        lines.append(f"noise estimate not run: {error}")
        return figures
    try:
        figures["spur_dbc"] = float(noise.spur_dbc(params, list(step["fine_codes"])))
        codes = np.array(step["fine_codes"])
        lines.append(f"spur: the fine code changed in {np.count_nonzero(np.diff(codes)) / (codes.size - 1):.1%} of "
                     f"{codes.size} locked cycles, with the dither on")
    except ValueError as error:
        lines.append(f"spur not estimated: {error}")
    if params.phase_noise_dbc_hz:
        locked_phase = np.array(step["locked_phase"])
        response = 1 - measure.loop_step(fit["alpha"], fit["beta"], fit["proportional_delay"],
                                         fit["integral_delay"], RESPONSE_CYCLES)
        try:
            jitter, detail = noise.jitter_ps(params, response, locked_phase - locked_phase.mean(),
                                             plot_path=pathlib.Path(folder) / "jitter.png")
            figures["jitter_ps"] = float(jitter)
            lines.append("jitter estimate (from simulated sensitivities and device noise): "
                         + ", ".join(f"{key} {_fmt(value)}" for key, value in detail.items()))
        except ValueError as error:
            lines.append(f"jitter not estimated: {error}")
    return figures


# Figures of every case and the worst of each row
def figures_from(params, results, folder, jobs=None):
    jobs = jobs or loop_jobs(params) + holdover_jobs(params)
    lines, per_case, broken = [], {}, set()
    result = {}
    lock_cases = {row: {} for row in ("phase_lock_us", "phase_relock_us", "new_part_lock_us", "ramp_lock_us",
                                      "off_trim_lock_us")}

    for job in jobs:
        name = job["name"]
        outcome = results.get(name)
        if outcome is None or outcome.get("error"):
            reason = "did not run" if outcome is None else outcome["error"].strip().splitlines()[-1]
            lines.append(f"{name}: could not run ({reason})")
            broken.update(rows_of(job))
            continue

        # Loop dynamics and the locked phase
        if job["kind"] == "trimmed_step":
            errors = np.array(outcome["errors"]) - outcome["baseline"]
            try:
                fit = measure.fit_step(errors, outcome["step_s"])
                bandwidth, peaking = measure.bandwidth_peaking(fit, REFERENCE_HZ)
            except ValueError as error:
                lines.append(f"{name}: no loop response ({error})")
                broken.update(rows_of(job))
                continue
            per_case[name] = {"calibrated": int(outcome["calibrated"]),
                              "still_locked": int(outcome["still_locked"]),
                              "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
                              "fit_rms_pct": fit["rms_error"] * 100, "alpha": fit["alpha"], "beta": fit["beta"],
                              "delays": (fit["proportional_delay"], fit["integral_delay"])}
            result.update({"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking})
            result.update(_noise_figures(params, outcome, fit, folder, lines))
            if not outcome["calibrated"]:
                lines.append(f"the gain calibration did not finish: bandwidth {bandwidth / 1e6:.4g} MHz and peaking "
                             f"{peaking:.3g} dB on the host's gains do not count")
                broken.update(("bandwidth_mhz", "peaking_db"))

        # Holdover events
        elif job["kind"] == "holdover_chain":
            for event, figures in outcome["events"].items():
                figures = dict(figures)
                figures["entered_mode"] = MODE_NAMES.get(figures["entered_mode"], str(figures["entered_mode"]))
                per_case[event] = figures
                lock_cases["phase_relock_us"][event] = figures
            if outcome.get("restarts"):
                lines.append(f"{name}: {outcome['restarts']} events ended without relock, and the chain began again")
            if outcome.get("not_run"):
                lines.append(f"{name}: one more event ended without relock, so the chain stopped, and "
                             f"{', '.join(outcome['not_run'])} did not run; its rows have no figure")
                broken.update(rows_of(job))
            if not outcome.get("learned"):
                lines.append(f"{name}: no setpoint was learned in Lock, so its holdover figures do not count")
                broken.update(rows_of(job))

        # Acquisition and phase lock
        else:
            per_case[name] = _acquire_case(job, outcome)
            if lock_row(job):
                lock_cases[lock_row(job)][name] = per_case[name]

    # Worst of each row
    holdover_cases = {name: value for name, value in per_case.items() if name != "drift_10c"}
    worst = {"holdover_ppm": (holdover_cases, "holdover_ppm"), "holdover_step_pct": (per_case, "holdover_step_pct"),
             "acquire_us": (per_case, "acquire_us")}
    worst.update({row: (cases_in, "phase_lock_us") for row, cases_in in lock_cases.items()})
    bounds = {}
    for row, (cases_in, key) in worst.items():
        try:
            value, case = measure.worst(cases_in, key)
            result[row] = value
            lines.append(f"worst {row}: {_fmt(value)} in {case}")
        except ValueError as error:
            lines.append(f"{row}: {error}")
            broken.add(row)
            continue

        # A lock row with a case that never locked takes the longest such case's length, a lower bound
        if key == "phase_lock_us" and math.isinf(value):
            unlocked = {name: figures for name, figures in cases_in.items() if math.isinf(figures.get(key, 0.0))}
            try:
                bound, case = measure.worst(unlocked, "lock_bound_us")
            except ValueError as error:
                lines.append(f"{row}: a case did not lock and {error}")
                broken.add(row)
                continue
            result[row] = bound
            bounds[row] = (f"{row} {_fmt(bound)} is a lower bound, because {case} did not lock in its "
                           f"{_fmt(bound)} us ({len(unlocked)} of {len(cases_in)} cases did not lock)")
            lines.append(bounds[row])
    if "drift_10c" in per_case:
        result["holdover_drift_ppm"] = per_case["drift_10c"]["holdover_ppm"]

    # Count acquisition only from a measured start-up, because the stored codes start within 0.5 %
    if "dco_start_s" not in params.sources:
        lines.append("acquire_us: the start-up of the bandgap and the DCO after enable is not measured, so the "
                     "acquisition time has no figure")
        broken.add("acquire_us")
    for row in ROWS:
        if row == "jitter_ps" and not params.phase_noise_dbc_hz:
            continue
        if row in broken or row not in result:
            if row in result:
                lines.append(f"{row}: {_fmt(result[row])} does not count")
            result[row] = math.nan

    result["cases"] = [f"{name}: " + ", ".join(f"{key} {_fmt(value)}" for key, value in figures.items())
                       for name, figures in per_case.items()] + lines
    result["bounds"] = {row: line for row, line in bounds.items() if row not in broken}
    return result


class Figures(dict):
    """The model's figures by row; the case lines, the lower bounds and the simulators' CPU time ride along
    as attributes"""

    cases: list
    bounds: dict
    cpu_s: float


def evaluate(params: Parameters, folder: pathlib.Path) -> dict:
    folder = pathlib.Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # Take fewer sessions where AVERT_MODEL_SESSIONS asks, on a machine shared with other runs
    count = int(os.environ.get("AVERT_MODEL_SESSIONS", SESSIONS))
    results = simulate_all(params, folder, _sessions(params, count))
    values = figures_from(params, results, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = Figures((key, value) for key, value in values.items() if key not in ("cases", "bounds"))
    figures.cases = values["cases"]
    figures.bounds = values["bounds"]
    figures.cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (folder / "model_cases.txt").write_text("\n".join(figures.cases) + "\n")
    return figures


# Phase error of clk_div against the reference (s, positive when the clock is late), one value per
# reference cycle from the first comparison after the reference steps earlier by step_s. The loop starts
# in Lock on the preset codes with calibration off and the register block's reset gains, dither and offset;
# registers overrides any field by its name in the register map, to match a transistor run's settings.
def phase_step(params, folder, step_s=100e-12, cycles=120, registers=None):
    job = {"kind": "phase_step", "name": "phase_step", "settle_cycles": 400, "step_s": step_s, "cycles": cycles,
           "registers": dict(registers or {})}
    folder = pathlib.Path(folder)
    simulate.build(folder)
    result = simulate.run(folder, params, [job], "model_phase_step", False)[0]
    if result.get("error"):
        raise RuntimeError(f"the phase step could not run: {result['error'].strip().splitlines()[-1]}")
    return np.array(result["errors"])
