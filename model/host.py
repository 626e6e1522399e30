"""Host settings of the logic"""

import importlib
import math

from cocotb.triggers import Timer

from .parameters import REFERENCE_HZ, TARGET_HZ

SETPOINT_SCALE = 32768       # reading per unit mean of the bit
BANDWIDTH_HZ = 1.0e6
NATURAL_HZ = 0.32e6
DAMPING = 1.2
P_LIMIT_FRACTION = 5e-4      # 0.05 % per update
FLL_ACQUIRE_SHARE = 1 / 3    # share of a reading's error corrected per window
FLL_HOLDOVER_SHARE = 1 / 12


# Mantissa of 16 to 31 and shift for a gain
def mantissa_shift(gain):
    shift = 0
    while gain * 2 ** shift < 15.5 and shift < 15:
        shift += 1
    mantissa = int(round(gain * 2 ** shift))
    if mantissa > 31:
        shift -= 1
        mantissa = int(round(gain * 2 ** shift))
    return max(1, min(31, mantissa)), shift


# Bank code of the bank closest to a frequency at mid fine code
def nearest_bank(params, frequency):
    return min(params.bank_hz, key=lambda bank: abs(params.bank_hz[bank] - frequency))


# Codes that put the DCO on a frequency
def codes_for(params, frequency, temp_c=None):
    bank = nearest_bank(params, frequency)
    drift = 1 + params.dco_tc_ppm_per_c * 1e-6 * ((params.temp_c if temp_c is None else temp_c) - params.temp_c)
    fine = 256 + (frequency / drift - params.bank_hz[bank]) / params.fine_hz_per_code[bank]
    return bank, int(round(min(max(fine, 0), 511)))


# Mean of the modulator bit at a DCO frequency and temperature, without noise
def bit_mean(params, frequency, temp_c=None):
    drift = 1 + params.bridge_tc_ppm_per_c * 1e-6 * ((params.temp_c if temp_c is None else temp_c) - params.temp_c)
    phase = params.bridge_rad_per_frac * (frequency / (params.bridge_balance_hz * drift) - 1)
    return params.modulator_offset + params.modulator_gain_per_rad * phase


# Register values of a host that knows the corner's nominal gains
def settings(params, stored=True, start_locked=False, bank=None, fine=None, setpoint_hz=TARGET_HZ,
             tdc_gain=1.0, dco_gain=1.0, trim_c=None):
    preset_bank, preset_fine = codes_for(params, TARGET_HZ)
    bank = preset_bank if bank is None else bank
    fine = preset_fine if fine is None else fine
    fine_gain = params.fine_hz_per_code[preset_bank] * dco_gain
    period = 1 / REFERENCE_HZ
    detector = period * fine_gain / TARGET_HZ / (params.tdc_step_s / tdc_gain)
    omega = 2 * math.pi * NATURAL_HZ * period
    p_mant, p_shift = mantissa_shift(2 * DAMPING * omega / detector)
    i_mant, i_shift = mantissa_shift(omega ** 2 / detector)
    counts_per_code = 0.80 * SETPOINT_SCALE * fine_gain / TARGET_HZ
    fll_acquire = mantissa_shift(FLL_ACQUIRE_SHARE / counts_per_code)
    fll_holdover = mantissa_shift(FLL_HOLDOVER_SHARE / counts_per_code)
    bank_step = params.bank_hz[preset_bank + 1] - params.bank_hz[preset_bank]
    return {
        "start_locked": int(start_locked),
        "stored_valid": int(stored),
        "calibrate": 1,
        "stored_setpoint": int(round(SETPOINT_SCALE * bit_mean(params, setpoint_hz, trim_c))),
        "stored_bank": bank,
        "stored_fine": fine,
        "gain_p_mant": p_mant, "gain_p_shift": p_shift,
        "gain_i_mant": i_mant, "gain_i_shift": i_shift,
        "fll_mant": fll_acquire[0], "fll_shift": fll_acquire[1],
        "fll_acquire_mant": fll_acquire[0], "fll_acquire_shift": fll_acquire[1],
        "fll_holdover_mant": fll_holdover[0], "fll_holdover_shift": fll_holdover[1],
        "p_limit": int(round(P_LIMIT_FRACTION * TARGET_HZ / fine_gain)),
        "bank_step_fine": int(round(bank_step / fine_gain)),
        "bank_half_step": int(round(0.5 * SETPOINT_SCALE * 0.80 * bank_step / TARGET_HZ)),
    }


def registers_module():
    try:
        return importlib.import_module("model.registers")
    except ImportError:
        return None


# Write every setting with enable low, over SPI where the logic has it, one word an address
async def apply(dut, values):
    registers = registers_module()
    if registers is not None and hasattr(dut, "sclk"):
        words = {}
        for name, value in values.items():
            field = registers.BY_NAME.get(name)
            if field is None or not field.writable:
                continue
            word = words.get(field.address, registers.reset_word(field.address))
            words[field.address] = (word & ~field.mask) | (value << field.lsb)
        for address, word in sorted(words.items()):
            await registers.write_word(dut, address, word)
        return
    for name, value in values.items():
        if hasattr(dut, name):
            getattr(dut, name).value = value
    await Timer(1, unit="ns")
