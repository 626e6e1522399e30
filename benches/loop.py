"""Avert closed-loop bench"""

import argparse
from concurrent.futures import ThreadPoolExecutor
import pathlib
import sys

import numpy as np

# the loop model is a package at the project root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from loop_decks import CONFIGURATION, DIVIDE, LOCK_OFFSET, TARGET_HZ
from loop_measures import step_error_pct
from loop_runs import (bias_start, closest, fit, fll_run, lock_point, logic_power, presets, reference_delay,
                       settling_run, ten_cycle_run, whole_run)
from measure import MeasureError, stays_within
from spice import Failure, Setting, say

LOCK_CODES = 4
LOCK_CYCLES = 64
# Phase step at the detector's inputs from the lock point, the reference ahead of clk_div
STEP_S = 100e-12

# Length of the settling run, 104 reference cycles: the step settles within about 40 cycles at slow, and
# the lock window of 64 cycles follows
SETTLING_S = 0.7e-6

# The model's phase step runs on the transistor runs' gains and limits
PHASE_STEP_REGISTERS = {name: CONFIGURATION[name] for name in
                        ("gain_p_mant", "gain_p_shift", "gain_i_mant", "gain_i_shift", "p_limit", "bank_step_fine")}


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}", flush=True)
    say(f"{name} {value:.6g} {unit}".rstrip())


def cpu_times(setting):
    for name, (cpu, points) in setting.cpu.items():
        if name in setting.reused:
            say(f"CPU {name}: none, the stored run of {setting.reused[name]} was reused")
        elif points:
            say(f"CPU {name}: {cpu:.1f} s for {points} points, {cpu / points * 1e3:.3f} ms per point")


def from_lock(words):
    return [word - LOCK_OFFSET for word in words]


def plot(settling, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(settling["time"] * 1e6, settling["error_s"] * 1e12, ".-", markersize=2)
    axes[0].set_ylabel("clk_div - ref (ps)")
    axes[0].grid(True)
    axes[1].step(settling["time"] * 1e6, settling["words"], where="post")
    axes[1].axhspan(LOCK_OFFSET - LOCK_CODES, LOCK_OFFSET + LOCK_CODES, color="green", alpha=0.15)
    axes[1].set_ylabel("TDC word (codes)")
    axes[1].set_xlabel("time (us)")
    axes[1].grid(True)
    step_ps = (settling["error_s"][0] - settling["lock_s"]) * 1e12
    figure.suptitle(f"Settling run at {corner}: reference edge {step_ps:.0f} ps early from lock; behavioural DCO and "
                    "dividers,\ntransistor dither cell, PFD and TDC, logic under d_cosim", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def run_model(setting):
    """Block fits at the corner, then the loop model's figures"""
    import model
    import model_fits

    say("model: fitting the blocks")
    params = model_fits.measure(setting)
    cpu_times(setting)
    say("model: evaluating the loop")
    figures = model.evaluate(params, setting.folder)
    if not figures:
        raise Failure("the model gave no figures")
    for line in figures.cases:
        say(f"model: {line}")

    # A lock row whose case never locked prints that case's length, a lower bound, so that the row fails on
    # its figure. A row whose cases did not meet their conditions prints no figure, so signoff fails that row
    # alone and still judges the others, as a planted fault needs.
    measured = True
    for name, value in figures.items():
        if name in figures.bounds:
            say(f"model: {figures.bounds[name]}")
        if np.isfinite(float(value)):
            report(name, float(value))
        else:
            say(f"model: {name} has no figure ({value}); see the case lines above")
            measured = False
    return measured


def model_fits(setting):
    import model_fits

    # skip the DCO's phase noise, start-up and divider restart, which only the model bench's cases need
    say("agreement: fitting the blocks")
    return model_fits.measure(setting, phase_noise_at_tt=False, start_up=False, restart=False)


def agreement(params, setting, settling):
    """The model's phase error per cycle after the step against the settling run's, on this corner's fits"""
    import model

    # The model takes the step that the run's PFD saw from the lock point, its first phase error less the lock
    # point, since the two kit buffers of the clock and reference paths do not delay their edges equally
    cycles = len(settling["error_s"])
    step = float(settling["error_s"][0] - settling["lock_s"])
    predicted = np.asarray(model.phase_step(params, setting.folder, step_s=step, cycles=cycles,
                                            registers=PHASE_STEP_REGISTERS), dtype=float)
    say(f"model phase errors (ps) {np.round(predicted * 1e12, 1).tolist()}")
    return step_error_pct(settling["error_s"], predicted, step)


def report_settling(setting, settling):
    say(f"settling words {settling['words']}")
    say(f"settling phase errors (ps) {np.round(settling['error_s'] * 1e12, 1).tolist()}")
    settled = stays_within(from_lock(settling["words"]), LOCK_CODES, LOCK_CYCLES)
    report("settling_cycles", len(settling["words"]))
    report("settling_lock_point_ps", settling["lock_s"] * 1e12, "ps")
    report("settling_first_error_ps", settling["error_s"][0] * 1e12, "ps")
    report("settling_last_error_ps", settling["error_s"][-1] * 1e12, "ps")
    report("settling_worst_word_late", max(abs(word) for word in from_lock(settling["words"][-LOCK_CYCLES:])), "codes")
    report("settling_locked", int(settled))
    plot(settling, setting.folder / "lock_transient.png", setting.corner)
    return settled


def report_ten_cycles(ten, chip_fine):
    say(f"ten-cycle counts {ten['counts']}, words {ten['words']}, dither levels {ten['levels']}, "
        f"fine codes {ten['fines']}")
    counted = int(len(ten["counts"]) >= 10 and all(count == DIVIDE for count in ten["counts"]))
    moved = ten["fines"][-1] - chip_fine
    # The first words after reset are zero while the logic's capture pipeline fills; every word after
    # that must show the clock later than at lock (above the lock offset), and the fine code must have risen
    converted = [word for word in ten["words"] if word != 0]
    sign_right = int(bool(converted) and all(word > LOCK_OFFSET for word in converted) and moved > 0)
    report("ten_cycle_count_ok", counted)
    if ten["step_s"] is None:
        say(f"ten-cycle step: no figure, {ten['step_error']}")
    else:
        report("ten_cycle_step_ps", ten["step_s"] * 1e12, "ps")
        report("ten_cycle_first_level", ten["first_level"])
    report("ten_cycle_first_word", converted[0] if converted else 0, "codes")
    report("ten_cycle_fine_move", moved, "codes")
    report("ten_cycle_sign_ok", sign_right)
    return counted and sign_right


def aim_delay(job):
    """The reference path's delays, or none where its run failed, so that the transistor runs still go on"""
    try:
        delay = job.result()
    except (Failure, MeasureError) as error:
        say(f"reference path: no delay ({error}); the reference is aimed from its source's edge")
        return {"ref_s": 0.0, "detector_s": 0.0, "cell_s": 0.0}
    report("reference_delay_ps", delay["ref_s"] * 1e12, "ps")
    report("dither_cell_delay_ps", delay["cell_s"] * 1e12, "ps")
    return delay


def report_lock(lock):
    report("lock_point_ps", lock["lock_s"] * 1e12, "ps")
    report("converter_step_ps", lock["step_s"] * 1e12, "ps")
    return lock


def report_presets(bank, chip_fine, free_hz, gain):
    report("preset_bank", bank)
    report("preset_fine", chip_fine)
    report("preset_ghz", free_hz / 1e9, "GHz")
    report("fine_gain_khz", gain / 1e3, "kHz per code")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--model", action="store_true", help="fit the blocks and run the loop model only")
    mode.add_argument("--fll", action="store_true", help="run the transistor FLL only")
    mode.add_argument("--whole", action="store_true", help="run the whole transistor loop for 1.5 us instead")
    arguments = parser.parse_args()
    try:
        setting = Setting()
        if arguments.model:
            run_model(setting)
            return 0

        if arguments.fll:
            table, banks = fit(setting)
            fll = fll_run(setting, table, *closest(table, TARGET_HZ * 0.985, banks))
            report("fll_start_error_pct", fll["start"] * 100, "%")
            report("fll_error_ppm", fll["error"] * 1e6, "ppm")
            report("fll_settle_us", fll["settle_s"] * 1e6, "us")
            cpu_times(setting)
            return 0

        if arguments.whole:
            table, banks = fit(setting)
            bank, fine = closest(table, TARGET_HZ, banks)
            with ThreadPoolExecutor(2) as pool:
                delay_job = pool.submit(reference_delay, setting)
                lock_job = pool.submit(lock_point, setting)
                bias = bias_start(setting)
                chip_fine, free_hz, gain, clock_edge = presets(setting, bank, fine, bias)
                delay = aim_delay(delay_job)
                lock = report_lock(lock_job.result())
            report_presets(bank, chip_fine, free_hz, gain)
            whole = whole_run(setting, bank, chip_fine, bias, clock_edge, delay["detector_s"], lock, STEP_S, 1.5e-6)
            say(f"whole-loop words {whole['words']}")
            report("locked", stays_within(from_lock(whole["words"]), LOCK_CODES, LOCK_CYCLES))
            cpu_times(setting)
            return 0

        with ThreadPoolExecutor(3) as pool:
            # time the reference path and find the lock point beside the DCO fit, since the settling run
            # is aimed by both
            delay_job = pool.submit(reference_delay, setting)
            lock_job = pool.submit(lock_point, setting)

            # fit the DCO on the dco bench's hookup
            table, banks = fit(setting)
            bank, fine = closest(table, TARGET_HZ, banks)
            say(f"fitted preset bank {bank} fine {fine}")
            delay = aim_delay(delay_job)
            lock = report_lock(lock_job.result())

            # start the settling run, the longest, beside the chip runs
            settling_job = pool.submit(settling_run, setting, table, bank, fine, STEP_S, SETTLING_S, lock, delay)

            # preset from free-running runs of the chip deck, with the bias settled
            bias = bias_start(setting)
            chip_fine, free_hz, gain, clock_edge = presets(setting, bank, fine, bias)
            report_presets(bank, chip_fine, free_hz, gain)

            # Start the model's block fits only now. The agreement needs them after the settling run, and
            # beside the free-running runs they would slow the presets that the ten-cycle run waits for
            fits_job = pool.submit(model_fits, setting)

            # run ten reference cycles on transistors alone
            ten = ten_cycle_run(setting, bank, chip_fine, bias, clock_edge, delay["detector_s"], lock, STEP_S)
            settling = settling_job.result()

        # judge lock
        settled = report_settling(setting, settling)
        right = report_ten_cycles(ten, chip_fine)
        report("locked", int(settled and right))

        # add the logic's power with the run's own activity
        analog_w = ten["power_w"]
        logic_w = logic_power(setting, ten["vcd"])
        report("analog_power_mw", analog_w * 1e3, "mW")
        report("logic_power_mw", logic_w * 1e3, "mW")
        report("power_mw", (analog_w + logic_w) * 1e3, "mW")

        # report the smallest stress margin
        margin, path, pair, volts = ten["stress"][0]
        say(f"smallest stress margin: {path} {pair} reaches {volts:.3f} V")
        report("stress_devices", ten["devices"])
        report("stress_margin_v", margin, "V")
        cpu_times(setting)

        # compare the model with the settling run; a model that cannot run leaves the agreement row
        # without a figure, and the transistor figures above still stand
        try:
            report("model_error_pct", agreement(fits_job.result(), setting, settling), "%")
        except Exception as error:
            say(f"agreement: no figure, the model stage failed: {error!r}")
    except (Failure, MeasureError) as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
