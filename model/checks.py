"""Self-checks of the logic around the model"""

import random

import numpy as np

from . import host, measure
from .bench import first_rise_s
from .cases import ACQUIRE, COARSE, LOCK, MODE_NAMES, PERIOD, PULL_IN, begin, locked_now, read_register, run_until
from .parameters import TARGET_HZ

CALIBRATION_LIMIT_S = 400e-6
STEP_S = 80e-12


def check(checks, name, passed, detail):
    checks.append((name, bool(passed), detail))


def mode_name(mode):
    return MODE_NAMES.get(mode, str(mode))


# Enable on the stored codes with the reference present, and lock
async def start_locked_loop(dut, params, job, reference_s=0.0, phase_s=None):
    settings = host.settings(job["host_params"])
    settings.update(job.get("overrides", {}))
    bench = await begin(dut, params, job, settings)
    rng = random.Random(job.get("seed", 1))
    phase = reference_s + (rng.random() * PERIOD if phase_s is None else phase_s)
    bench.reference.present(reference_s, phase_s=phase)
    bench.refresh_reference()
    return bench, settings, rng


# Read a status field over SPI while the loop runs, or None where the map has no such field
async def status(bench, name):
    registers = host.registers_module()
    if registers is None or name not in registers.BY_NAME:
        return None
    return await read_register(bench, registers, name)


# Wait for a status flag, polling every 20 us
async def wait_flag(bench, name, limit):
    stop = bench.now + limit
    while bench.now < stop:
        await bench.run(bench.now + 20e-6)
        if await status(bench, name):
            return True
    return False


# Calibrate the part's gains in Lock, then step the reference phase and fit the loop
async def gain_spread(dut, params, job):
    checks = []
    bench, settings, rng = await start_locked_loop(dut, params, job)
    locked = await run_until(bench, locked_now, 100e-6)
    check(checks, "locks", locked, f"mode {mode_name(bench.modes[-1])}")
    result = {"checks": checks}
    if not locked:
        return result
    expect_error = job.get("expect_cal_error", False)
    flag = "cal_error" if expect_error else "calibrated"
    raised = await wait_flag(bench, flag, CALIBRATION_LIMIT_S)
    check(checks, f"{flag} raised", raised, f"within {CALIBRATION_LIMIT_S * 1e6:.0f} us of lock")
    if expect_error:
        registers = host.registers_module()
        for used, written in (("used_p_mant", "gain_p_mant"), ("used_p_shift", "gain_p_shift"),
                              ("used_i_mant", "gain_i_mant"), ("used_i_shift", "gain_i_shift")):
            value = await status(bench, used)
            check(checks, f"{used} kept", value == settings[written], f"read {value}, default {settings[written]}")
        if registers is not None:
            value = await status(bench, "calibrated")
            check(checks, "calibrated low", value == 0, f"read {value}")
        return result

    # Compare the measured bank step and P limit with the part's own
    bank = bench.banks[-1]
    fine_gain = params.fine_hz_per_code[bank]
    expected = {"used_bank_step": (params.bank_hz[bank + 1] - params.bank_hz[bank]) / fine_gain,
                "used_p_limit": host.P_LIMIT_FRACTION * TARGET_HZ / fine_gain}
    for name, value in expected.items():
        read = await status(bench, name)
        check(checks, f"{name} within 10 % of the part's", read is not None and abs(read / value - 1) <= 0.1,
              f"read {read}, part {value:.1f}")

    # Step the reference and fit the trimmed loop
    await bench.run(bench.now + 5e-6)
    step_time = bench.reference.next_edge(bench.now) + 0.5 * PERIOD
    before = [error for time, error in bench.errors if step_time - 256 * PERIOD < time < step_time]
    bench.reference.step(step_time, -STEP_S)
    bench.refresh_reference()
    await bench.run(step_time + 410 * PERIOD)
    errors = np.array([error for time, error in bench.errors if time > step_time][:400]) - np.mean(before)
    try:
        fit = measure.fit_step(errors, STEP_S)
        result["fit"] = fit
        result["bandwidth_hz"], result["peaking_db"] = measure.bandwidth_peaking(fit, 1 / PERIOD)
    except ValueError as error:
        check(checks, "step response fits a loop", False, str(error))
    return result


# Write the setpoint and codes with enable low, read them back, then acquire without a reference
async def spi_setpoint(dut, params, job):
    checks = []
    settings = host.settings(params)
    registers = host.registers_module()

    async def read_back():
        for name in ("stored_setpoint", "stored_bank", "stored_fine", "stored_valid"):
            value = await registers.spi_read(dut, name) if registers is not None else None
            check(checks, f"{name} read back", value == settings[name], f"read {value}, wrote {settings[name]}")

    bench = await begin(dut, params, job, settings, before_enable=read_back)
    await bench.run(30e-6)
    error = abs(bench.frequencies[-1] / TARGET_HZ - 1)
    check(checks, "within 0.5 % at 30 us", error <= 0.005, f"{error * 1e6:.0f} ppm")
    check(checks, "stays in Acquire", set(bench.modes[10:]) == {ACQUIRE}, f"modes {sorted(set(bench.modes))}")
    return {"checks": checks}


# Reference with glitches in about one cycle of three: it must not qualify
async def glitching_reference(dut, params, job):
    checks = []
    settings = host.settings(params)
    bench = await begin(dut, params, job, settings)
    rng = random.Random(job.get("seed", 3))
    bench.reference.present(0.0, phase_s=rng.random() * PERIOD)
    for cycle in range(int(40e-6 / PERIOD)):
        if rng.random() < 0.3:
            bench.reference.runt((cycle + rng.uniform(0.2, 0.8)) * PERIOD)
    bench.refresh_reference()
    await bench.run(40e-6)
    check(checks, "never qualified", not any(mode in (COARSE, PULL_IN, LOCK) for mode in bench.modes),
          f"modes {sorted(set(bench.modes))}")
    error = abs(bench.frequencies[-1] / TARGET_HZ - 1)
    check(checks, "holds the frequency", error <= 0.005, f"{error * 1e6:.0f} ppm")
    return {"checks": checks}


# Reference edges exactly on the clk_div edges: qualifies and locks
async def zero_offset(dut, params, job):
    checks = []
    bench, _, _ = await start_locked_loop(dut, params, job, reference_s=0.0, phase_s=first_rise_s(params))
    locked = await run_until(bench, locked_now, 80e-6)
    check(checks, "locks at zero phase offset", locked, f"mode {mode_name(bench.modes[-1])}")
    return {"checks": checks}


# Lose the reference in one mode and check the mode entered; from Lock, also relock
async def loss_in_mode(dut, params, job):
    checks = []
    target, expected = job["loss_mode"], job["expected_mode"]
    settings = host.settings(params, stored=job.get("stored", True))
    bench = await begin(dut, params, job, settings)
    rng = random.Random(job.get("seed", 4))
    start = job.get("reference_s", 0.0)
    bench.reference.present(start, phase_s=start + rng.random() * PERIOD)
    bench.refresh_reference()

    # Reach the mode, through a first holdover where asked
    if job.get("after_holdover"):
        if not await run_until(bench, locked_now, 100e-6):
            check(checks, "locks before the first loss", False, f"mode {mode_name(bench.modes[-1])}")
            return {"checks": checks}
        bench.reference.lose(bench.now)
        back = bench.now + 20e-6
        bench.reference.present(back, phase_s=back + rng.random() * PERIOD)
        bench.refresh_reference()
        await bench.run(back)
    reached = await run_until(bench, lambda b: b.modes[-1] == target, 150e-6)
    check(checks, f"reaches {mode_name(target)}", reached, f"mode {mode_name(bench.modes[-1])}")
    if not reached:
        return {"checks": checks}
    await bench.run(bench.now + job.get("cycles", 10) * PERIOD)
    loss = bench.now
    bench.reference.lose(loss)
    bench.refresh_reference()
    mark = len(bench.modes)
    await bench.run(loss + 20e-6)
    entered = [mode for mode in bench.modes[mark:] if mode != target]
    check(checks, f"loss in {mode_name(target)} enters {mode_name(expected)}", entered[:1] == [expected],
          f"entered {[mode_name(mode) for mode in dict.fromkeys(entered)]}")

    # Relock after the holdover, hitless
    if job.get("relock"):
        back = bench.now + 10e-6
        bench.reference.present(back, phase_s=back + rng.random() * PERIOD)
        bench.refresh_reference()
        await bench.run(back)
        relocked = await run_until(bench, locked_now, 150e-6)
        check(checks, "relocks", relocked, f"mode {mode_name(bench.modes[-1])}")
        step = measure.period_step_pct(np.array(bench.times), np.array(bench.frequencies), loss - 1e-6,
                                       bench.now, np.array(bench.delays))
        check(checks, "period step within 0.2 %", step <= 0.2, f"{step:.3f} %")
    return {"checks": checks}


KINDS = {"gain_spread": gain_spread, "spi_setpoint": spi_setpoint, "glitching_reference": glitching_reference,
         "zero_offset": zero_offset, "loss_in_mode": loss_in_mode}
