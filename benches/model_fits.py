"""Block fits at one corner, handed to the loop model as a plain parameter set"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import bridge_fit
import converter_fit
import dco_fit
import dither_fit
import phase_noise
import restart_fit
from model.parameters import TARGET_HZ, Parameters
from model.physics import lock_step_s
from waveforms import read_raw

def say(text):
    print(f"fits: {text}", file=sys.stderr, flush=True)


def report(name, value):
    """One fitted figure on stdout; the prefix keeps it apart from the loop bench's own figures"""
    print(f"fit_{name} = {value:.6g}", flush=True)


# Corner fit

def reference_lead(setting, dither_job):
    """Delay of the reference_dither cell at level 0, ref_in to ref, from the dither fit's run"""
    dither_job.result()
    readings, _ = dither_fit.edge_readings(read_raw(setting.folder / "fit_dither.raw"), setting.vdd)
    return float(np.mean([delay for level, delay in readings if level == 0]))


def measure(setting, phase_noise_at_tt=True, start_up=True, restart=True):
    """Parameters of the loop model at the setting's corner, every figure from this corner's runs

    Without start_up the start-up run, several minutes of CPU, is left out, and the parameters start the DCO
    at enable with no source for dco_start_s. Without restart the divider restart runs are left out, and the
    model restarts the divider with no delay and no release after align.
    """
    sources = {}
    # Step the temperature inward from the corner, so the second run stays within -40 to 125 C
    temperature_step = dco_fit.TEMPERATURE_STEP_C if setting.temp + dco_fit.TEMPERATURE_STEP_C <= 125 else -dco_fit.TEMPERATURE_STEP_C
    temperature = setting.temp + temperature_step
    with ThreadPoolExecutor(2) as pool:
        # A failed run drops the runs still queued, so the fault shows without waiting for them
        try:
            # start the dither and coarse DCO runs, then the converter run, which leads its reference by the
            # dither cell's delay
            say(f"fitting the blocks at {setting.corner}, {setting.temp:g} C")
            dither_job = pool.submit(dither_fit.dither_run, setting)
            coarse_job = pool.submit(dco_fit.dco_run, setting, "fit_dco_coarse", [(bank, dco_fit.FINE_MID) for bank in dco_fit.COARSE_BANKS],
                                     2.202e-9, 0.8e-9)
            converter_job = pool.submit(lambda: converter_fit.converter_run(setting, reference_lead(setting, dither_job)))

            # centre the DCO runs on the bank nearest the target
            coarse = {bank: hertz for (bank, _), hertz in coarse_job.result().items()}
            centre = dco_fit.nearest_bank(dco_fit.bank_table(coarse), TARGET_HZ)
            near = [bank for bank in range(centre - 1, centre + 2) if 0 <= bank < dco_fit.BANKS]
            say(f"coarse banks {', '.join(f'{bank}: {hertz / 1e9:.4f} GHz' for bank, hertz in coarse.items())}; "
                f"centre bank {centre}")

            # The start-up run, the longest, takes the first free worker; the other runs queue on the second
            start_job = pool.submit(dco_fit.start_run, setting, centre) if start_up else None
            bridge_job = pool.submit(bridge_fit.bridge_run, setting, "fit_bridge")
            modulator_job = pool.submit(bridge_fit.modulator_run, setting)
            noise_job = pool.submit(bridge_fit.noise_run, setting)
            warm_bridge_job = pool.submit(bridge_fit.bridge_run, setting, "fit_bridge_temperature", temperature)
            banks_job = pool.submit(dco_fit.dco_run, setting, "fit_dco_banks", [(bank, dco_fit.FINE_MID) for bank in near],
                                    3.202e-9, 0.8e-9)
            fine_job = pool.submit(dco_fit.dco_run, setting, "fit_dco_fine",
                                   [(centre, dco_fit.FINE_MID - dco_fit.FINE_SPAN), (centre, dco_fit.FINE_MID + dco_fit.FINE_SPAN)], 3.202e-9, 0.8e-9)
            temperature_job = pool.submit(dco_fit.dco_run, setting, "fit_dco_temperature", [(centre, dco_fit.FINE_MID)],
                                          3.202e-9, 0.8e-9, temperature)
            update_job = pool.submit(dco_fit.update_run, setting, centre)
            restart_job = pool.submit(restart_fit.restart_run, setting) if restart else None
            phase_noise_job = pool.submit(phase_noise.measure, setting, (centre, dco_fit.FINE_MID)) \
                if phase_noise_at_tt and setting.corner == "tt" else None

            # collect every run
            near_hz = {bank: hertz for (bank, _), hertz in banks_job.result().items()}
            fine_hz = fine_job.result()
            warm_hz = temperature_job.result()[centre, dco_fit.FINE_MID]
            update_shifts = update_job.result()
            restarted = restart_job.result() if restart_job else None
            dither_delays = tuple(float(delay) for delay in dither_job.result())
            start = start_job.result() if start_job else None
            converter = converter_job.result()
            bridge = bridge_job.result()
            warm_bridge = warm_bridge_job.result()
            modulator = modulator_job.result()
            noise_states = noise_job.result()
            phase_noise_dbc_hz = phase_noise_job.result() if phase_noise_job else {}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # fit the DCO
    register_s = converter["register_s"]
    table = dco_fit.bank_table(coarse | near_hz)
    middle = near_hz[centre]
    gain, curvature = dco_fit.fine_fit(fine_hz[centre, dco_fit.FINE_MID - dco_fit.FINE_SPAN], middle, fine_hz[centre, dco_fit.FINE_MID + dco_fit.FINE_SPAN])
    tc = (warm_hz / middle - 1) / temperature_step * 1e6
    update = dco_fit.update_figures(*update_shifts, dco_fit.UPDATE_REFERENCE, gain / middle, dco_fit.UPDATE_STOP_S)
    measured = ", ".join(str(bank) for bank in sorted(coarse | near_hz))
    sources["bank_hz"] = (f"fit_dco_coarse and fit_dco_banks: banks {measured} at fine {dco_fit.FINE_MID} on the dco bench's "
                          "hook-up, trap at 4 ps; other banks by interpolation of 1/f^2")
    sources["fine_hz_per_code"] = (f"fit_dco_fine: bank {centre} at fine {dco_fit.FINE_MID - dco_fit.FINE_SPAN} and "
                                   f"{dco_fit.FINE_MID + dco_fit.FINE_SPAN}; other banks scaled as f^3")
    sources["curvature_hz"] = f"fit_dco_fine and fit_dco_banks: bank {centre} at three fine codes"
    sources["dco_tc_ppm_per_c"] = (f"fit_dco_temperature (.temp {temperature:g} in the deck) against fit_dco_banks "
                                   f"at {setting.temp:g} C, bank {centre} fine {dco_fit.FINE_MID}")
    sources["code_update_s"] = ("fit_tdc, clk_div to the output of a kit sg13g2_dfrbp_1, and fit_update, a code "
                                "edge through sg13g2_buf_1 to the equivalent step of the tank frequency, fine 257 to "
                                "321; the logic's clock tree is not in it")
    sources["update_phase_step_s"] = ("fit_update: output edge shift of the one-bit update, fine 256 to 257, "
                                      "against a run that holds 255, less the code's own drift (positive: edges later)")
    sources["update_carry_step_s"] = "fit_update: as the one-bit update, for the carry from 255 to 256, all nine bits"
    report("dco_centre_bank_code", centre)
    for bank in sorted(coarse | near_hz):
        report(f"dco_bank_{bank}_ghz", table[bank] / 1e9)
    report("fine_gain_khz", gain / 1e3)
    report("fine_gain_ppm", gain / middle * 1e6)
    report("dco_curvature_hz", curvature)
    report("dco_tc_ppm_per_c", tc)
    report("register_clock_to_output_ps", register_s * 1e12)
    report("code_update_ps", (register_s + update["delay_s"]) * 1e12)
    report("update_carry_step_fs", update["disturbances_s"][0] * 1e15)
    report("update_phase_step_fs", update["disturbances_s"][1] * 1e15)
    report("update_step_fine_gain_khz", update["fraction"] * middle / 64 / 1e3)

    # fit the start-up
    if start:
        sources["dco_start_s"] = (f"fit_startup: the bandgap enabled from its off state through sg13g2_buf_1, "
                                  f"biasing the core at bank {centre} fine {dco_fit.FINE_MID} with its coil, divider, "
                                  f"converter and buffer, the tank seeded with the coil's thermal noise; enable to "
                                  f"the first tank rise after a cycle at {dco_fit.START_FRACTION:.0%} of the settled amplitude")
        report("bias_settled_ns", start["bias_settled_s"] * 1e9)
        report("bias_dco_ua", start["bias_a"] * 1e6)
        report("dco_start_ns", start["start_s"] * 1e9)
        report("dco_start_amplitude_v", start["amplitude_v"])
        report("dco_start_error_ppm", start["first_error"] * 1e6)

    # fit the converter
    tdc_range = converter_fit.converter_range(setting.cells)
    widths = ", ".join(f"{width * 1e12:+.0f}" for width in converter_fit.TDC_WIDTHS_S)
    tdc_table = converter["table"]
    boundaries, first = tdc_table["boundaries_s"], tdc_table["first_word"]
    last = first + len(boundaries) - 1
    if phase_noise_dbc_hz:
        sources["phase_noise_dbc_hz"] = phase_noise_dbc_hz.source
    sources["tdc_step_s"] = (f"fit_tdc: least squares over conversions of about {widths} ps at the PFD inputs, as "
                             f"transistors, the reference through the dither cell at level 0")
    sources["tdc_offset_s"] = ("fit_tdc, as the step; word = round((t_div - t_ref + offset) / step), positive when "
                               "clk_div is late")
    sources["tdc_range_codes"] = "the converter's thermometer outputs in the netlist"
    sources["tdc_boundaries_s"] = (f"fit_tdc_pass0 to fit_tdc_pass{len(converter['counts']) - 1}: "
                                   f"{sum(converter['counts'])} conversions of the PFD and converter as transistors, "
                                   f"nominal; each boundary of words {first:+d} to {last:+d} the middle of the widths "
                                   f"read on either side, within {converter_fit.FAR_BRACKET_S * 1e12:g} ps "
                                   f"({converter_fit.NEAR_BRACKET_S * 1e12:g} ps for words "
                                   f"{', '.join(f'{word:+d}' for word in converter_fit.NEAR_WORDS)}); "
                                   "steps of tdc_step_s beyond")
    sources["tdc_sign_boundary_s"] = ("fit_tdc passes: middle of the widest width read negative and the narrowest "
                                      f"read positive, within {converter_fit.NEAR_BRACKET_S * 1e12:g} ps")
    for width, word, *_ in converter["found"]:
        say(f"conversion of {width * 1e12:+.1f} ps: word {word:+d}")
    for word, boundary, (below, above) in zip(range(first, last + 1), boundaries, tdc_table["brackets_s"]):
        say(f"boundary of word {word:+d}: {boundary * 1e12:+.2f} ps, read {below * 1e12:+.2f} and {above * 1e12:+.2f} ps")
    say(f"sign boundary {converter['sign_s'] * 1e12:+.2f} ps, read {converter['sign_bracket_s'][0] * 1e12:+.2f} and "
        f"{converter['sign_bracket_s'][1] * 1e12:+.2f} ps")
    widest, widest_word = converter_fit.widest_bracket(tdc_table)
    report("tdc_step_ps", converter["step_s"] * 1e12)
    report("tdc_step_positive_ps", converter["steps"]["positive"] * 1e12)
    report("tdc_step_across_ps", converter["steps"]["across"] * 1e12)
    report("tdc_offset_ps", converter["offset_s"] * 1e12)
    report("tdc_range_codes", tdc_range)
    report("tdc_zero_bin_ps", (boundaries[1 - first] - boundaries[-first]) * 1e12)
    report("tdc_first_negative_ps", boundaries[-first] * 1e12)
    report("tdc_first_positive_ps", boundaries[1 - first] * 1e12)
    report("tdc_sign_boundary_ps", converter["sign_s"] * 1e12)
    report("tdc_table_step_ps", (boundaries[-1] - boundaries[1 - first]) / (last - 1) * 1e12)
    report("tdc_widest_bracket_ps", widest * 1e12)
    report("tdc_widest_bracket_word", widest_word)
    report("tdc_conversions", sum(converter["counts"]))
    report("tdc_done_ns", converter["latency_s"] * 1e9)
    report("tdc_reference_lead_ps", converter["lead_s"] * 1e12)
    report("tdc_cpu_s", sum(seconds for name, (seconds, _) in setting.cpu.items() if name.startswith("fit_tdc")))
    report("tdc_search_cpu_s", sum(seconds for name, (seconds, _) in setting.cpu.items()
                                   if name.startswith("fit_tdc_pass")))

    # fit the bridge and modulator
    sources["bridge_rad_per_frac"] = ("fit_bridge: .ac from the bridge drivers' outputs to the bridge outputs, "
                                      "loaded by the held modulator, slope within 1.1 % of 9.375 MHz")
    sources["bridge_balance_hz"] = "fit_bridge: zero of the .ac phase between 0.7 and 1.35 of 9.375 MHz, times 512"
    sources["bridge_tc_ppm_per_c"] = (f"fit_bridge_temperature (.temp {temperature:g} in the deck) against fit_bridge "
                                      f"at {setting.temp:g} C")
    bridge_tc = (warm_bridge["balance_hz"] / bridge["balance_hz"] - 1) / temperature_step * 1e6
    sources["modulator_gain_per_rad"] = (f"fit_modulator: charge balance of the first integrator over "
                                         f"{bridge_fit.MODULATOR_CYCLES} periods after {bridge_fit.MODULATOR_SETTLE}, at "
                                         f"{len(bridge_fit.MODULATOR_SHIFTS_RAD)} drive delays against the demodulator clocks")
    sources["modulator_offset"] = "fit_modulator, as the gain; the mean at zero bridge phase"
    sources["modulator_noise_rad_rms"] = ("fit_noise: estimate from .noise in each chopper state, sources ahead of "
                                          "the chopper folded from the odd drive harmonics, those behind at 10 kHz")
    estimates = [bridge_fit.noise_estimate(drive, gains, base, base_gain, modulator["amplitude"])
                 for drive, gains, base, base_gain in noise_states]
    noise_rad = float(np.sqrt(np.mean([estimate[0] ** 2 for estimate in estimates])))
    for phase, mean, counted in zip(modulator["phases"], modulator["means"], modulator["counted"]):
        say(f"modulator input {phase * 1e3:.1f} mrad: mean {mean:.4f} from the charge balance, "
            f"{counted:.3f} of the {bridge_fit.MODULATOR_CYCLES} bits counted")
    report("bridge_rad_per_frac", bridge["slope"])
    report("bridge_phase_mrad", bridge["phase"] * 1e3)
    report("bridge_phase_transient_mrad", modulator["phases"][0] * 1e3)
    report("bridge_balance_ghz", bridge["balance_hz"] * bridge_fit.DRIVE_DIVIDE / 1e9)
    report("bridge_tc_ppm_per_c", bridge_tc)
    report("bridge_amplitude_v", modulator["amplitude"])
    report("modulator_gain_per_rad", modulator["gain"])
    report("modulator_offset_mean", modulator["offset"])
    report("modulator_mean_per_frac", modulator["gain"] * bridge["slope"])
    for state, estimate in enumerate(estimates):
        report(f"noise_ahead_{state}_nv_rthz", estimate[1] * 1e9)
        report(f"noise_behind_{state}_nv_rthz", estimate[2] * 1e9)
    report("modulator_noise_estimate_urad", noise_rad * 1e6)

    # fit the divider restart
    if restarted:
        sources["restart_delay_s"] = (f"fit_restart: {len(restarted['restarts'])} restarts of the TSPC divider on the "
                                      f"divider bench's hook-up at reference phases across a 2.4 GHz period; the "
                                      f"middle of the fixed delays that fit every restart, within "
                                      f"{restarted['bound_s'] * 1e12:.0f} ps")
        sources["clear_release_s"] = ("fit_restart, the fall of align after the first rise from a kit sg13g2_dfrbp_1 "
                                      "on the logic's clock root through sg13g2_buf_1, and fit_release, the least "
                                      "offset from that fall to a reference edge that the PFD takes; the logic's "
                                      "clock tree is not in it")
        for restart, wait in zip(restarted["restarts"], restarted["waits_s"]):
            paired = "the next reference edge" if restart["opened"] else "the one after"
            say(f"restart at 2.4 GHz phase {restart['clock_phase']:.2f}: first rise {restart['delay_s'] * 1e9:.3f} ns "
                f"after the reference edge (wait {wait * 1e12:.0f} ps), align down {restart['align_fall_s'] * 1e12:.0f} ps "
                f"after it; the first pulse pairs {paired}, clk_div {restart['first_error_s'] * 1e9:+.3f} ns")
        errors = [restart["first_error_s"] for restart in restarted["restarts"]]
        report("restart_delay_ns", restarted["fixed_s"] * 1e9)
        report("restart_delay_bound_ps", restarted["bound_s"] * 1e12)
        report("restart_shortest_ns", min(restart["delay_s"] for restart in restarted["restarts"]) * 1e9)
        report("restart_longest_ns", max(restart["delay_s"] for restart in restarted["restarts"]) * 1e9)
        report("restart_align_fall_ps", restarted["align_fall_s"] * 1e12)
        report("restart_clear_release_ps", restarted["release_s"] * 1e12)
        report("restart_first_error_low_ns", min(errors) * 1e9)
        report("restart_first_error_high_ns", max(errors) * 1e9)

    # fit the reference dither
    sources["dither_delays_s"] = (f"fit_dither: the reference_dither cell driven through 6 um of poly and a kit "
                                  f"buffer into the PFD's ref input and its wire, levels in the order "
                                  f"{' '.join(str(level) for level in dither_fit.FIT_ORDER)}; the delay from ref_in "
                                  f"to ref at each level less level 0's")
    for level, delay in enumerate(dither_delays):
        if level:
            report(f"dither_level{level}_ps", delay * 1e12)
    report("dither_cpu_s", sum(seconds for name, (seconds, _) in setting.cpu.items() if name.startswith("fit_dither")))

    # total the fits' CPU
    cpu = sum(seconds for name, (seconds, _) in setting.cpu.items() if name.startswith("fit_"))
    report("cpu_s", cpu)
    params = Parameters(
        corner=setting.corner, temp_c=setting.temp,
        bank_hz=table, fine_hz_per_code=dco_fit.fine_gains(table, centre, gain), curvature_hz=curvature,
        dco_tc_ppm_per_c=tc, code_update_s=register_s + update["delay_s"],
        tdc_step_s=converter["step_s"], tdc_offset_s=converter["offset_s"], tdc_range_codes=tdc_range,
        tdc_boundaries_s=boundaries, tdc_first_word=first, tdc_sign_boundary_s=converter["sign_s"],
        bridge_balance_hz=bridge["balance_hz"] * bridge_fit.DRIVE_DIVIDE, bridge_rad_per_frac=bridge["slope"],
        modulator_gain_per_rad=modulator["gain"], modulator_offset=modulator["offset"],
        modulator_noise_rad_rms=noise_rad, update_phase_step_s=update["disturbances_s"][1],
        update_carry_step_s=update["disturbances_s"][0], bridge_tc_ppm_per_c=bridge_tc,
        dco_start_s=start["start_s"] if start else 0.0,
        restart_delay_s=restarted["fixed_s"] if restarted else 0.0,
        clear_release_s=restarted["release_s"] if restarted else 0.0, dither_delays_s=dither_delays,
        phase_noise_dbc_hz=dict(phase_noise_dbc_hz), sources=sources)
    lock_step = lock_step_s(params)
    report("tdc_lock_step_ps", lock_step * 1e12)
    for level, delay in enumerate(dither_delays):
        if level:
            report(f"dither_residual{level}_ps", (delay - level * lock_step / 4) * 1e12)
    return params
