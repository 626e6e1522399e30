"""Model cases driven through the logic"""

import math
import random

import numpy as np
from cocotb.triggers import Timer

from . import host, measure
from .bench import LoopBench, first_rise_s
from .parameters import REFERENCE_HZ, TARGET_HZ

PERIOD = 1 / REFERENCE_HZ
IDLE_PORTS = ("enable", "sclk", "mosi", "clk_div", "ref_in", "done", "up", "down", "mod_bit", "sign", "timeout",
              "therm")
OFF, ACQUIRE, COARSE, PULL_IN, LOCK, HOLDOVER = range(6)
MODE_NAMES = {OFF: "Off", ACQUIRE: "Acquire", COARSE: "Coarse", PULL_IN: "Pull-in", LOCK: "Lock",
              HOLDOVER: "Holdover"}
LOCKED_CYCLES = 256
LEARNING_LIMIT_S = 600e-6
RELOCK_LIMIT_S = 150e-6
# A chain whose loop fails to relock more often than this stops; every restart learns the setpoint again
CHAIN_RESTARTS = 2
WRONG_PPM = 1000.0
RECENTRE_MEAN_CYCLES = 32
RAMP_STEP_S = 1e-6

# Two averages of the setpoint learning (16 readings of 256 bridge bits at clk_div / 16) and one reading,
# so that a whole average lies inside the hold
FRESH_SETPOINT_S = (2 * 16 + 1) * 256 * 16 * PERIOD


# Reset the logic, write the host settings with enable low, start the loop
async def begin(dut, params, job, settings, before_enable=None):
    dut.resetb.value = 0
    for name in IDLE_PORTS:
        if hasattr(dut, name):
            getattr(dut, name).value = 0
    if hasattr(dut, "csb"):
        dut.csb.value = 1
    await Timer(20, unit="ns")
    dut.resetb.value = 1
    await Timer(10, unit="ns")
    await host.apply(dut, settings)
    if before_enable is not None:
        await before_enable()
    bench = LoopBench(dut, params, seed=job.get("seed", 1), bank=settings["stored_bank"],
                      fine=settings["stored_fine"])
    bench.fast = bench.fast and job.get("fast", True)
    if "temp_c" in job:
        bench.oscillator.temp_c = job["temp_c"]
        bench.oscillator.retune(0.0, bench.oscillator.bank, bench.oscillator.fine)
        bench.temperature = lambda time, value=job["temp_c"]: value
    await bench.start()
    dut.enable.value = 1
    return bench


def summary(bench, start=0):
    return {"times": bench.times[start:], "frequencies": bench.frequencies[start:], "banks": bench.banks[start:],
            "fines": bench.fines[start:], "modes": bench.modes[start:], "locked": bench.locked[start:],
            "errors": bench.errors}


def host_settings(params, job):
    return host.settings(params, stored=job.get("stored", True), start_locked=job.get("start_locked", False),
                         bank=job.get("bank"), fine=job.get("fine"), trim_c=job.get("trim_c"))


# Run until a condition holds at a falling edge, or a time limit
async def run_until(bench, condition, limit):
    bench.watch = lambda b: setattr(b, "halt", True) if condition(b) else None
    await bench.run(bench.now + limit)
    bench.watch = None
    return bench.halted


def locked_now(bench):
    return bool(bench.modes) and bench.modes[-1] == LOCK and bench.locked[-1] == 1


# Start in lock on the preset codes, then step the reference phase earlier by step_s
async def phase_step(dut, params, job):
    settings = host_settings(params, dict(job, start_locked=True))
    if "host_gains" not in job:
        settings = {key: settings[key] for key in ("start_locked", "stored_valid", "stored_setpoint", "stored_bank",
                                                   "stored_fine")}
    # Hold the calibration off, as the transistor runs' wrapper does, so that it does not disturb the step
    settings.update({"calibrate": 0})
    settings.update(job.get("registers", {}))
    bench = await begin(dut, params, job, settings)
    first = 1e-9 + job.get("initial_phase_s", 0.0)
    bench.reference.present(0.0, phase_s=first)
    bench.refresh_reference()
    locked_cycles = job.get("locked_cycles", 0)
    await bench.run(first + (job["settle_cycles"] + locked_cycles) * PERIOD)
    step_time = bench.reference.next_edge(bench.now) + 0.5 * PERIOD
    before = [error for time, error in bench.errors if step_time - 256 * PERIOD < time < step_time]
    result = {"baseline": float(np.mean(before)), "step_s": job["step_s"]}
    if locked_cycles:
        result["locked_phase"] = [error for _, error in bench.errors[-locked_cycles:]]
        result["fine_codes"] = bench.fines[-locked_cycles:]
    bench.reference.step(step_time, -job["step_s"])
    bench.refresh_reference()
    await bench.run(step_time + (job["cycles"] + 8) * PERIOD)
    result["errors"] = [error for time, error in bench.errors if time > step_time][:job["cycles"]]
    return result


# Lock, let the gain calibration trim the loop, record the locked phase, then step the reference phase
async def trimmed_step(dut, params, job):
    rng = random.Random(job.get("seed", 1))
    bench = await begin(dut, params, job, host_settings(params, job))
    bench.reference.present(2e-6, phase_s=2e-6 + rng.random() * PERIOD)
    bench.refresh_reference()
    if not await run_until(bench, locked_now, 100e-6):
        raise RuntimeError("the loop did not lock before the phase step")
    calibrated = await wait_status(bench, "calibrated", job.get("calibration_limit_s", 400e-6))
    await bench.run(bench.now + job["settle_cycles"] * PERIOD)
    locked_cycles = job.get("locked_cycles", 0)
    start = len(bench.errors)
    await bench.run(bench.now + locked_cycles * PERIOD)
    result = {"calibrated": calibrated, "locked_phase": [error for _, error in bench.errors[start:]],
              "fine_codes": bench.fines[-locked_cycles:] if locked_cycles else []}
    step_time = bench.reference.next_edge(bench.now) + 0.5 * PERIOD
    before = [error for time, error in bench.errors if step_time - 256 * PERIOD < time < step_time]
    result.update({"baseline": float(np.mean(before)), "step_s": job["step_s"]})
    bench.reference.step(step_time, -job["step_s"])
    bench.refresh_reference()
    await bench.run(step_time + (job["cycles"] + 8) * PERIOD)
    result["errors"] = [error for time, error in bench.errors if time > step_time][:job["cycles"]]
    result["still_locked"] = locked_now(bench)
    return result


# Wait for a status flag over SPI, polling every 20 us; False when the map has no such field
async def wait_status(bench, name, limit):
    registers = host.registers_module()
    if registers is None or name not in registers.BY_NAME:
        return False
    stop = bench.now + limit
    while bench.now < stop:
        await bench.run(bench.now + 20e-6)
        if await read_register(bench, registers, name):
            return True
    return False


# Enable on stored codes; the reference appears at reference_s (never by default)
async def acquire(dut, params, job):
    settings = host_settings(params, job)
    bench = await begin(dut, params, job, settings)
    if job.get("reference_s", math.inf) < math.inf:
        bench.reference.present(job["reference_s"], offset_ppm=job.get("offset_ppm", 0.0),
                                phase_s=job["reference_s"] + job.get("reference_phase_s", 0.0))
        bench.refresh_reference()
    if job.get("ramp"):
        low, high, start, stop = job["ramp"]
        bench.temperature = lambda time: low + (high - low) * min(max((time - start) / (stop - start), 0.0), 1.0)
    await bench.run(job["duration_s"])
    result = summary(bench)
    result["reference_s"] = job.get("reference_s", math.inf)
    if job.get("loss_after_entry") is not None:
        result.update(await loss_in_mode(bench, job))
    return result


# Lose the reference a number of cycles after entering a mode, and report the mode entered
async def loss_in_mode(bench, job):
    target, cycles = job["loss_after_entry"]
    entered = [k for k, mode in enumerate(bench.modes) if mode == target]
    if not entered:
        await run_until(bench, lambda b: b.modes[-1] == target, 100e-6)
        entered = [k for k, mode in enumerate(bench.modes) if mode == target]
    if not entered:
        return {"loss_mode": None, "entered_mode": None}
    loss = max(bench.now, bench.times[entered[0]] + cycles * PERIOD)
    await bench.run(loss)
    mode_at_loss = bench.modes[-1]
    bench.reference.lose(bench.now)
    bench.refresh_reference()
    start = len(bench.times)
    await bench.run(bench.now + job.get("after_loss_s", 20e-6))
    after = [mode for mode in bench.modes[start:] if mode != mode_at_loss]
    result = {"loss_mode": mode_at_loss, "entered_mode": after[0] if after else mode_at_loss, "loss_time": loss}
    if job.get("after_loss_s", 0) >= measure.HOLDOVER_WINDOW_S:
        times = np.array(bench.times[start - 1:])
        frequencies = np.array(bench.frequencies[start - 1:])
        result["holdover_ppm"] = measure.holdover_error_ppm(times, frequencies, loss, TARGET_HZ)
        result["holdover_step_pct"] = measure.period_step_pct(times, frequencies, loss - 1e-6, bench.now,
                                                              np.array(bench.delays[start - 1:]))
    return result


# One holdover event: loss, window, return, relock; measures against the frequency locked before the loss
async def holdover_event(bench, params, event, rng):
    locked_hz = float(np.mean(bench.frequencies[-LOCKED_CYCLES:]))
    start_index = len(bench.times)

    # Place the loss a chosen fraction into the cycle, some cycles on
    anchor = bench.reference.next_edge(bench.now + event.get("delay_cycles", 0) * PERIOD)
    loss = anchor + event.get("phase", 0.0) * PERIOD + 1e-12
    if event.get("late_s"):
        bench.reference.delay_edge(anchor, event["late_s"])
    if event.get("runt"):
        bench.reference.runt(anchor + 0.35 * PERIOD)
    if event.get("drift_c"):
        base = bench.oscillator.temp_c
        bench.temperature = lambda time: base + event["drift_c"] * min(max((time - loss) / measure.HOLDOVER_WINDOW_S,
                                                                          0.0), 1.0)
    bench.reference.lose(loss + (event.get("late_s") or 0.0))
    bench.refresh_reference()

    # Return after a dropout, or after the window, possibly off frequency
    back = loss + event.get("return_after_s", measure.HOLDOVER_WINDOW_S + 5e-6)
    bench.divider.restart_offset_s = event.get("restart_offset_s")
    bench.reference.present(back, offset_ppm=event.get("return_offset_ppm", 0.0),
                            phase_s=back + rng.random() * PERIOD)
    bench.refresh_reference()
    second_loss = None
    relock_from = back
    if event.get("second_loss_cycles") is not None:
        await run_until(bench, lambda b: b.modes[-1] == PULL_IN and b.times[-1] > back, 150e-6)
        second_loss = bench.now + event["second_loss_cycles"] * PERIOD
        bench.reference.lose(second_loss)
        restore = second_loss + measure.HOLDOVER_WINDOW_S + 5e-6
        bench.reference.present(restore, phase_s=restore + rng.random() * PERIOD)
        bench.refresh_reference()
        relock_from = restore
    window_end = (second_loss or loss) + measure.HOLDOVER_WINDOW_S
    await bench.run(window_end + PERIOD)

    # Restore a good reference after one outside the holdover band, then relock
    if abs(event.get("return_offset_ppm", 0.0)) >= WRONG_PPM:
        restore = bench.now + 1e-6
        bench.reference.present(restore, phase_s=restore + rng.random() * PERIOD)
        bench.refresh_reference()
        relock_from = restore
    relocked = await run_until(bench, locked_now, RELOCK_LIMIT_S)
    await bench.run(bench.now + 10e-6)
    bench.temperature = None if not event.get("drift_c") else (lambda time, value=bench.oscillator.temp_c: value)

    times = np.array(bench.times[start_index:])
    frequencies = np.array(bench.frequencies[start_index:])
    delays = np.array(bench.delays[start_index:])
    modes = bench.modes[start_index:]
    entered = [mode for mode in modes if mode not in (LOCK,)]
    error = measure.holdover_error_ppm(times, frequencies, loss, locked_hz,
                                       window_s=window_end - loss)
    step = measure.period_step_pct(times, frequencies, loss - 1e-6, bench.now, delays)
    after = times >= relock_from
    relock = (measure.lock_time(times[after], [m for m, keep in zip(modes, after) if keep],
                                [f for f, keep in zip(bench.locked[start_index:], after) if keep], (PULL_IN,))
              if relocked else math.inf)
    outcome = {"holdover_ppm": error, "holdover_step_pct": step, "relocked": relocked, "phase_lock_us": relock * 1e6,
               "entered_mode": entered[0] if entered else LOCK, "locked_hz": locked_hz}
    if math.isinf(relock):
        outcome["lock_bound_us"] = (bench.now - relock_from) * 1e6
    if event.get("keep_trace"):
        outcome["trace"] = {"times": times, "frequencies": frequencies, "banks": bench.banks[start_index:],
                            "fines": bench.fines[start_index:], "modes": modes, "loss": loss}
    return outcome


# Lock and learn the setpoint
async def learn(dut, params, job, rng):
    settings = host_settings(params, job)
    bench = await begin(dut, params, job, settings)
    if job.get("start_locked"):
        # Start in Lock with the reference on the divider's first rise, as the transistor runs start
        bench.reference.present(0.0, phase_s=first_rise_s(params))
    else:
        start = 2e-6
        bench.reference.present(start, phase_s=start + rng.random() * PERIOD)
    bench.refresh_reference()
    if not await run_until(bench, locked_now, 100e-6):
        raise RuntimeError("the loop did not lock before the holdover cases")
    learned_at = await wait_learned(bench, job.get("learning_limit_s", LEARNING_LIMIT_S))
    await bench.run(bench.now + 10e-6)
    return bench, learned_at


# Lock, learn the setpoint, then run a list of holdover events one after another. A loop that does not
# relock is started again and learns again, so that one failure leaves the later events their measure.
# After CHAIN_RESTARTS restarts a further failure ends the chain, and the events left are listed as not run.
async def holdover_chain(dut, params, job):
    if job.get("error"):
        raise RuntimeError(job["error"])
    rng = random.Random(job.get("seed", 1))
    bench, learned_at = await learn(dut, params, job, rng)
    locked_start = len(bench.errors)
    await bench.run(bench.now + job.get("locked_cycles", 0) * PERIOD)
    result = {"learned_s": learned_at, "learned": learned_at is not None, "events": {}, "restarts": 0, "not_run": [],
              "locked_phase": [error for _, error in bench.errors[locked_start:]],
              "fine_codes": bench.fines[-job.get("locked_cycles", 0):] if job.get("locked_cycles") else []}
    free_cycles = cycles = 0
    if job.get("recenter_cycles") is not None:
        result["events"][job["name"]] = await recenter_event(bench, params, job, rng)
    events = job.get("events", [])
    for index, event in enumerate(events):
        dut._log.info("holdover event %s", event["name"])
        outcome = await holdover_event(bench, params, event, rng)
        result["events"][event["name"]] = outcome
        if not outcome["relocked"] and event is not events[-1]:
            if result["restarts"] == CHAIN_RESTARTS:
                result["not_run"] = [later["name"] for later in events[index + 1:]]
                break
            free_cycles, cycles = free_cycles + bench.free_cycles, cycles + len(bench.times)
            bench, learned_at = await learn(dut, params, job, rng)
            result["restarts"] += 1
            result["learned"] = result["learned"] and learned_at is not None
    result["free_cycles"] = free_cycles + bench.free_cycles
    result["cycles"] = cycles + len(bench.times)
    return result


# Wait for a learned setpoint, read over SPI; None when none was learned in the limit
async def wait_learned(bench, limit):
    registers = host.registers_module()
    stop = bench.now + limit
    while bench.now < stop:
        await bench.run(min(stop, bench.now + 50e-6))
        if registers is not None and "learned_valid" in registers.BY_NAME:
            if await read_register(bench, registers, "learned_valid"):
                return bench.now
    return None


# SPI read beside the running loop
async def read_register(bench, registers, name):
    import cocotb

    task = cocotb.start_soon(registers.spi_read(bench.dut, name))
    while not task.done():
        await bench.run(bench.now + 0.2e-6)
    return task.result()


# Ramp the part's temperature in Lock to a few codes short of the re-centring threshold, hold it there until
# a setpoint is learned wholly at that temperature, then ramp on until the bank re-centres and lose the
# reference some cycles later. The hold keeps the fast ramp's bridge drift out of the learned setpoint,
# as a part drifting at a real rate would.
async def recenter_event(bench, params, job, rng):
    start_bank = bench.banks[-1]
    if start_bank != job["bank"]:
        raise RuntimeError(f"the bank re-centred before the ramp, from {job['bank']} to {start_bank}")
    low, high = job["range_c"]
    toward = 1 if job["hold_code"] > 256 else -1
    limit = (high - low) / abs(job["ramp_c_per_us"]) * 1e-6

    def state():
        return (f"bank {bench.banks[-1]}, fine {bench.fines[-1]}, mode {MODE_NAMES.get(bench.modes[-1])}, "
                f"{bench.oscillator.temp_c:.1f} C")

    # Ramp to the hold code, checking between steps so that the clock may run by itself
    near = (lambda b: b.banks[-1] != start_bank
            or toward * (np.mean(b.fines[-RECENTRE_MEAN_CYCLES:]) - job["hold_code"]) >= 0)
    if not await ramp_until(bench, job, near, limit, step=RAMP_STEP_S) or bench.banks[-1] != start_bank:
        raise RuntimeError(f"the fine code did not reach {job['hold_code']} in the bank it locked in: {state()}")
    hold_c = bench.oscillator.temp_c

    # Hold for two whole averages of the setpoint learning
    await bench.run(bench.now + FRESH_SETPOINT_S)
    if bench.banks[-1] != start_bank:
        raise RuntimeError(f"the bank re-centred while the temperature was held: {state()}")

    # Ramp on, edge by edge, until the bank re-centres
    if not await ramp_until(bench, job, lambda b: b.banks[-1] != start_bank, limit):
        raise RuntimeError(f"the bank did not re-centre in Lock: {state()}")
    index = len(bench.banks) - 1
    recentre_time = bench.times[index]
    hold = bench.oscillator.temp_c
    bench.temperature = lambda time, value=hold: value
    delay = max(0, job["recenter_cycles"] - (len(bench.times) - 1 - index))
    event = {"name": job["name"], "delay_cycles": delay, "keep_trace": job.get("keep_trace", False)}
    result = await holdover_event(bench, params, event, rng)
    result.update({"recentre_time": recentre_time, "recentre_c": hold, "hold_c": hold_c,
                   "recentre_bank": bench.banks[index]})
    return result


# Ramp the temperature, clipped to the part's range, until a condition holds at a falling edge, or at the
# end of a step; the temperature then stays
async def ramp_until(bench, job, condition, limit, step=None):
    low, high = job["range_c"]
    base, begin, rate = bench.oscillator.temp_c, bench.now, job["ramp_c_per_us"]
    bench.temperature = lambda time: min(max(base + rate * (time - begin) * 1e6, low), high)
    if step is None:
        reached = await run_until(bench, condition, limit)
    else:
        reached = condition(bench)
        while not reached and bench.now < begin + limit:
            await bench.run(bench.now + step)
            reached = condition(bench)
    hold = bench.oscillator.temp_c
    bench.temperature = lambda time, value=hold: value
    return reached


KINDS = {"phase_step": phase_step, "trimmed_step": trimmed_step, "acquire": acquire,
         "holdover_chain": holdover_chain}
