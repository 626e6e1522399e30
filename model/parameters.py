"""Loop model parameters"""

from dataclasses import dataclass, field

REFERENCE_HZ = 150e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
BRIDGE_DRIVE_HZ = REFERENCE_HZ / 16

# Reset value of the logic's lock_offset register: Lock holds the word this many codes above zero
LOCK_OFFSET_CODES = 10
DITHER_LEVELS = 4


# Every field is measured by the block fits of benches/model_fits.py at one corner, in SI units
@dataclass
class Parameters:
    corner: str
    temp_c: float

    # DCO: f(bank, fine) = bank_hz[bank] + fine_hz_per_code[bank] * (fine - 256) + curvature_hz * (fine - 256)**2
    bank_hz: dict          # bank code -> frequency at fine code 256
    fine_hz_per_code: dict  # bank code -> fine gain near mid-range
    curvature_hz: float
    dco_tc_ppm_per_c: float  # fractional frequency drift per degree, from runs at two temperatures
    code_update_s: float    # code change to tank frequency change, clk_div edge to settled

    # TDC: word = round((t_div - t_ref + offset_s) / step_s), positive when clk_div is late, saturating at +-range_codes
    tdc_step_s: float
    tdc_offset_s: float
    tdc_range_codes: int

    # Bridge and modulator: mean of the bit = modulator_offset + modulator_gain * bridge phase (rad),
    # bridge phase = bridge_rad_per_frac * (f_dco / f_balance - 1) seen at the drive frequency
    bridge_balance_hz: float      # DCO frequency at which the bridge is balanced (drive = f_dco / 512)
    bridge_rad_per_frac: float
    modulator_gain_per_rad: float
    modulator_offset: float
    modulator_noise_rad_rms: float  # input-referred per bit, an estimate from .noise (not a transient)

    # Tank disturbance of one code update, integrated phase step of the output (s)
    update_phase_step_s: float

    # DCO phase noise at tt (estimate from .noise and the impulse sensitivity): offset Hz -> dBc/Hz
    phase_noise_dbc_hz: dict = field(default_factory=dict)

    # Each figure's source run, printed with the model's results
    sources: dict = field(default_factory=dict)

    # Measured TDC: the signed word steps from k - 1 to k at t_div - t_ref = tdc_boundaries_s[k - tdc_first_word],
    # a zero count reads positive above tdc_sign_boundary_s, and beyond the table the steps are tdc_step_s.
    # An empty table leaves the uniform converter above.
    tdc_boundaries_s: tuple = ()
    tdc_first_word: int = 0
    tdc_sign_boundary_s: float = 0.0

    # Drift of the bridge balance per degree, and the DCO's start: enable to the tank at 90 % of its amplitude
    bridge_tc_ppm_per_c: float = 0.0
    dco_start_s: float = 0.0

    # Divider restart: the first clk_div rise is the first 2.4 GHz edge of the output at least restart_delay_s
    # after the restarting reference edge, and the PFD stays clear for clear_release_s after the rise that
    # drops align
    restart_delay_s: float = 0.0
    clear_release_s: float = 0.0

    # Output edge shift of the fine-code carry from 255 to 256, all nine bits toggling (s)
    update_carry_step_s: float = 0.0

    # Reference dither: delay of the reference at the PFD for each dither_level, level 0 first and each
    # relative to level 0 (s). The decoder adds level k back as k quarter codes. Empty when not fitted,
    # which allows level 0 only.
    dither_delays_s: tuple = ()

