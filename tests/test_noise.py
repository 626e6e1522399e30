"""Jitter, spur and phase-noise arithmetic"""

import math
import pathlib
import pickle
from types import SimpleNamespace

import numpy as np
import pytest

from measure import MeasureError
from model.noise import NoiseError, dither_residuals_s, dither_variance, jitter_ps, loop_response, spur_dbc
from model.parameters import DIVIDE, REFERENCE_HZ, TARGET_HZ
from phase_noise import Spectrum, combine, fourier_fit, fourier_value, kick_response, read_density

CASES = pathlib.Path(__file__).resolve().parent / "cases"

POLE = 0.96
OMEGA_OUT = 2 * math.pi * TARGET_HZ


def single_pole_step(count=600, pole=POLE):
    return 1 - pole ** np.arange(1, count + 1)


def single_pole_integral(low, high, pole=POLE):
    """Integral of |H|^2 over low..high Hz for H(z) = (1 - a) / (1 - a / z), from its closed form"""
    ratio = (1 + pole) / (1 - pole)

    def primitive(hertz):
        return 2 / (1 - pole ** 2) * math.atan(ratio * math.tan(math.pi * hertz / REFERENCE_HZ))
    return REFERENCE_HZ / (2 * math.pi) * (1 - pole) ** 2 * (primitive(high) - primitive(low))


def quiet(**changes):
    values = dict(corner="tt", tdc_step_s=1e-18, update_phase_step_s=1e-15,
                  phase_noise_dbc_hz={1e3: -250.0, 1e8: -250.0}, tdc_boundaries_s=())
    values.update(changes)
    values.setdefault("dither_delays_s", tuple(level * values["tdc_step_s"] / 4 for level in range(4)))
    return SimpleNamespace(**values)


# Loop shaping

def test_single_pole_response_matches_its_z_transform():
    print("checking H of a single pole against its z-transform")
    frequencies = np.array([1e4, 1e6, 2e7])
    expected = (1 - POLE) / (1 - POLE * np.exp(-2j * np.pi * frequencies / REFERENCE_HZ))
    assert loop_response(single_pole_step(), frequencies) == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_reference_through_single_pole_gives_bandwidth_limited_integral():
    print("integrating the reference floor through a single pole")
    _, rms = jitter_ps(quiet(), single_pole_step(), np.zeros(256))
    floor = 2 * 10 ** (-150 / 10)
    expected = math.sqrt(DIVIDE ** 2 * floor * single_pole_integral(10e3, 50e6)) / OMEGA_OUT * 1e12
    assert rms["reference"] == pytest.approx(expected, rel=2e-3)


def test_dithered_tdc_through_single_pole():
    print("integrating the dithered TDC error through a single pole")
    step = 7e-12
    _, rms = jitter_ps(quiet(tdc_step_s=step), single_pole_step(), np.zeros(256))
    expected = math.sqrt(step ** 2 / 12 / (REFERENCE_HZ / 2) * single_pole_integral(10e3, 50e6)) * 1e12
    assert rms["tdc"] == pytest.approx(expected, rel=2e-3)


def test_dither_residual_through_single_pole():
    print("a 6 ps step with levels 0, 2, 3 and 5 ps leaves 0, 0.5, 0 and 0.5 ps, a variance of 0.0625 ps^2")
    step = 6e-12
    params = quiet(tdc_step_s=step, dither_delays_s=(0.0, 2e-12, 3e-12, 5e-12))
    _, rms = jitter_ps(params, single_pole_step(), np.zeros(256))
    expected = math.sqrt(0.0625e-24 / (REFERENCE_HZ / 2) * single_pole_integral(10e3, 50e6)) * 1e12
    assert rms["dither"] == pytest.approx(expected, rel=2e-3)
    assert jitter_ps(quiet(tdc_step_s=step), single_pole_step(), np.zeros(256))[1]["dither"] == 0


def test_dither_residuals_of_known_levels():
    print("quarter steps leave nothing; the levels reversed leave 0, 3, 0 and -3 ps; half the step leaves a ramp")
    step = 6e-12
    assert dither_residuals_s((0.0, 1.5e-12, 3e-12, 4.5e-12), step) == pytest.approx([0.0] * 4, abs=1e-24)
    assert dither_residuals_s((0.0, 4.5e-12, 3e-12, 1.5e-12), step) == pytest.approx([0.0, 3e-12, 0.0, -3e-12])
    assert dither_variance((0.0, 4.5e-12, 3e-12, 1.5e-12), step) == pytest.approx(4.5e-24)
    assert dither_variance((0.0, 2e-12, 3e-12, 5e-12), step) == pytest.approx(0.0625e-24)
    assert dither_variance((0.0, 0.75e-12, 1.5e-12, 2.25e-12), step) == pytest.approx(
        np.var([0.0, 0.75e-12, 1.5e-12, 2.25e-12]))


def test_dither_inputs_that_fail():
    print("dither delays missing, short, not finite, not from level 0, not numbers, or a step that is not positive")
    for delays in ((), (0.0, 1e-12, 2e-12), (0.0, 1e-12, math.nan, 3e-12), (1e-12, 2e-12, 3e-12, 4e-12),
                   (0.0, "1p", 2e-12, 3e-12), None):
        with pytest.raises(NoiseError):
            dither_residuals_s(delays, 6e-12)
    for step in (0.0, -6e-12, math.inf, None):
        with pytest.raises(NoiseError):
            dither_variance((0.0, 1.5e-12, 3e-12, 4.5e-12), step)
    with pytest.raises(NoiseError):
        jitter_ps(quiet(dither_delays_s=()), single_pole_step(), np.zeros(256))


def test_dco_is_high_passed_not_low_passed():
    print("integrating a flat DCO noise through 1 - H")
    level = -120.0
    params = quiet(phase_noise_dbc_hz={1e3: level, 1e8: level})
    _, rms = jitter_ps(params, single_pole_step(), np.zeros(256))
    frequencies = np.linspace(10e3, 50e6, 400001)
    omega = 2 * np.pi * frequencies / REFERENCE_HZ
    high_pass = POLE ** 2 * (2 - 2 * np.cos(omega)) / (1 - 2 * POLE * np.cos(omega) + POLE ** 2)
    density = 2 * 10 ** (level / 10) * high_pass
    integral = np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies))
    assert rms["dco"] == pytest.approx(math.sqrt(integral) / OMEGA_OUT * 1e12, rel=2e-3)


def test_white_locked_sequence_integrates_to_its_share_of_the_band():
    print("integrating a white locked phase sequence")
    random = np.random.default_rng(7)
    sequence = 1.3e-12 * random.standard_normal(1 << 16)
    total, rms = jitter_ps(quiet(), single_pole_step(), sequence)
    share = (50e6 - 10e3) / (REFERENCE_HZ / 2)
    assert rms["limit_cycle"] == pytest.approx(math.sqrt(sequence.var() * share) * 1e12, rel=0.01)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in rms.values())), rel=1e-9)


def test_sources_add_as_squares_and_plot(tmp_path):
    print("drawing the sources")
    path = tmp_path / "phase_noise.png"
    total, rms = jitter_ps(quiet(tdc_step_s=7e-12), single_pole_step(), np.zeros(256), plot_path=path)
    assert path.stat().st_size > 10000
    assert rms["tdc"] < total < rms["tdc"] + rms["reference"]


# Spur

def test_spur_of_an_update_every_cycle():
    print("spur of one update disturbance every reference cycle")
    codes = np.tile([290, 291], 64)
    assert spur_dbc(quiet(update_phase_step_s=1e-15), codes) == pytest.approx(20 * math.log10(TARGET_HZ * 1e-15))


def test_spur_falls_6_db_with_half_the_updates_and_ignores_the_sign():
    print("spur with an update every other cycle, either sign")
    every = spur_dbc(quiet(update_phase_step_s=2e-15), np.tile([290, 291], 64))
    half = spur_dbc(quiet(update_phase_step_s=-2e-15), np.tile([290, 290, 291, 291], 32))
    assert every - half == pytest.approx(20 * math.log10(127 / 63), rel=1e-9)


def test_spur_inputs_that_fail():
    print("spur with garbled inputs")
    with pytest.raises(NoiseError):
        spur_dbc(quiet(), np.full(64, 290))
    with pytest.raises(NoiseError):
        spur_dbc(quiet(), [290.5] * 32)
    with pytest.raises(NoiseError):
        spur_dbc(quiet(update_phase_step_s=float("nan")), np.tile([290, 291], 64))
    with pytest.raises(NoiseError):
        spur_dbc(quiet(update_phase_step_s=None), np.tile([290, 291], 64))
    with pytest.raises(NoiseError):
        spur_dbc(quiet(), [290, 291])


# Jitter inputs

def test_jitter_inputs_that_fail():
    print("jitter with missing or garbled inputs")
    step = single_pole_step()
    with pytest.raises(NoiseError):
        jitter_ps(quiet(), step[:40], np.zeros(256))
    with pytest.raises(NoiseError):
        jitter_ps(quiet(), 2 * step, np.zeros(256))
    with pytest.raises(NoiseError):
        jitter_ps(quiet(), step, np.array([0.0, math.nan] * 64))
    with pytest.raises(NoiseError):
        jitter_ps(quiet(phase_noise_dbc_hz={}), step, np.zeros(256))
    with pytest.raises(NoiseError):
        jitter_ps(quiet(phase_noise_dbc_hz={1e5: -100.0, 1e8: -150.0}), step, np.zeros(256))
    with pytest.raises(NoiseError):
        jitter_ps(quiet(tdc_step_s=-7e-12), step, np.zeros(256))
    with pytest.raises(NoiseError):
        jitter_ps(quiet(), step, np.zeros(10))


# Impulse sensitivity and its combination

def test_white_noise_through_a_cosine_sensitivity_reproduces_the_hand_case():
    print("combining a cosine sensitivity with white noise")
    points, offsets = 16, np.array([1e5, 1e6])
    slope, density = 2e12, 1e-22                          # rad/C, A^2/Hz
    phase = 2 * np.pi * np.arange(points) / points
    low = np.full((points, offsets.size), density)
    high = np.full((points, 5), density)
    result = combine(slope * np.cos(phase), low, high, offsets)

    # Gamma_rms^2 / q_max^2 = slope^2 / 2, and L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2)
    expected = 10 * np.log10(slope ** 2 / 2 * density / (2 * (2 * np.pi * offsets) ** 2))
    assert result == pytest.approx(expected, abs=1e-9)


def test_mean_sensitivity_converts_the_noise_at_the_offset():
    print("combining a constant sensitivity with noise at the offset only")
    points, offsets = 16, np.array([1e4, 1e6])
    low = np.array([[1e-20, 1e-22]] * points)
    result = combine(np.full(points, 3e11), low, np.zeros((points, 5)), offsets)
    expected = 10 * np.log10(3e11 ** 2 * low[0] / (2 * (2 * np.pi * offsets) ** 2))
    assert result == pytest.approx(expected, abs=1e-9)


def test_combination_inputs_that_fail():
    print("combining garbled inputs")
    with pytest.raises(MeasureError):
        combine(np.ones(16), np.ones((16, 3)), np.ones((16, 5)), [1e4, 1e5])
    with pytest.raises(MeasureError):
        combine(np.ones(8), np.ones((8, 2)), np.ones((8, 5)), [1e4, 1e5])
    with pytest.raises(MeasureError):
        combine(np.ones(16), -np.ones((16, 2)), np.ones((16, 5)), [1e4, 1e5])
    with pytest.raises(MeasureError):
        combine(np.full(16, np.nan), np.ones((16, 2)), np.ones((16, 5)), [1e4, 1e5])


def kicked_sine(kick_times, shifts, hertz=4.8e9, points_per_cycle=200):
    stop = max(kick_times) + 6 / hertz
    time = np.arange(0, stop, 1 / (hertz * points_per_cycle))
    phase = np.zeros_like(time)
    for when, shift in zip(kick_times, shifts):
        phase += np.where(time >= when, shift, 0.0)
    return (time, np.sin(2 * np.pi * hertz * time)), (time, np.sin(2 * np.pi * hertz * time + phase))


def test_kick_response_recovers_a_known_sensitivity_with_its_sign():
    print("recovering a known impulse sensitivity from phase steps")
    period = 1 / 4.8e9
    charge = 20e-15
    kicks = 1e-9 + np.arange(24) * (4 + 1 / 24) * period
    position = 2 * np.pi * ((kicks / period) % 1.0)
    sensitivity = 1e12 * (0.2 + np.cos(position) - 0.5 * np.sin(2 * position))
    reference, kicked = kicked_sine(kicks, sensitivity * charge)
    phase, shift, found_period = kick_response(reference, kicked, kicks, charge)
    assert found_period == pytest.approx(period, rel=1e-6)
    assert phase == pytest.approx(position, abs=1e-6)
    assert shift == pytest.approx(sensitivity, rel=1e-3, abs=1e9)
    coefficients = fourier_fit(phase, shift, 4)
    assert coefficients[:5] == pytest.approx([0.2e12, 1e12, 0, 0, -0.5e12], abs=2e9)
    assert fourier_value(coefficients, [0.0])[0] == pytest.approx(1.2e12, rel=1e-2)


def test_kick_response_fails_on_a_slip_or_too_few_kicks():
    print("kick response with a cycle slip and with one kick")
    period = 1 / 4.8e9
    kicks = 1e-9 + np.arange(8) * 4.1 * period
    reference, kicked = kicked_sine(kicks, [2.0] * 8)
    with pytest.raises(MeasureError):
        kick_response(reference, kicked, kicks, 1e-15)
    with pytest.raises(MeasureError):
        kick_response(reference, reference, kicks[:1], 1e-15)
    with pytest.raises(MeasureError):
        fourier_fit([0.0, 1.0], [1.0, 2.0], 4)


# Noise results

def test_cut_noise_output_fails():
    print("reading a noise output cut short")
    with pytest.raises(MeasureError):
        read_density(CASES / "noise_truncated.raw")
    with pytest.raises(OSError):
        read_density(CASES / "noise_missing.raw")


def test_spectrum_travels_as_a_plain_dict():
    print("pickling the phase noise result")
    spectrum = Spectrum({1e6: -120.0, 1e7: -140.0}, ["noise_kicked"], {"kicks": 24})
    copy = pickle.loads(pickle.dumps(spectrum))
    assert type(copy) is dict and copy == {1e6: -120.0, 1e7: -140.0}
    assert "noise_kicked" in spectrum.source and "estimate" in spectrum.source
