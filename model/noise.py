"""Output jitter and reference spur"""

import math

import numpy as np

from .parameters import DITHER_LEVELS, DIVIDE, REFERENCE_HZ, TARGET_HZ
from .physics import lock_step_s

BAND_HZ = (10e3, 50e6)
REFERENCE_FLOOR_DBC_HZ = -150.0     # assumed 150 MHz source, flat over the band
GRID_POINTS = 4000


class NoiseError(ValueError):
    """Inputs that cannot give a jitter or spur figure."""


def _sequence(values, name, shortest):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < shortest:
        raise NoiseError(f"{name} must be a sequence of {shortest} values or more")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be positive and finite, not {value}")
    return value


# Loop transfer

def loop_response(step_response, frequencies):
    """H(f) of output phase to reference phase from the sampled unit-step response"""
    step = _sequence(step_response, "step response", 16)

    # The sum below is H at DC only if the response has settled to one
    if abs(step[-16:].mean() - 1) > 0.05 or np.ptp(step[-16:]) > 0.05:
        raise NoiseError(f"step response has not settled to 1 (last value {step[-1]:.3f})")
    impulse = np.diff(np.concatenate([[0.0], step]))
    delay = np.exp(-2j * np.pi * np.asarray(frequencies, float)[:, None] / REFERENCE_HZ * np.arange(step.size))
    return delay @ impulse


# Sources

def dco_density(phase_noise_dbc_hz, frequencies):
    """Single-sided phase PSD (rad^2/Hz) of the free-running DCO, interpolated in dB over log offset"""
    if not isinstance(phase_noise_dbc_hz, dict) or len(phase_noise_dbc_hz) < 2:
        raise NoiseError("the DCO phase noise is missing")
    offsets = np.array(sorted(phase_noise_dbc_hz), dtype=float)
    levels = np.array([phase_noise_dbc_hz[key] for key in sorted(phase_noise_dbc_hz)], dtype=float)
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(levels))) or offsets[0] <= 0:
        raise NoiseError("the DCO phase noise holds an offset or level that is not finite")
    frequencies = np.asarray(frequencies, float)
    if frequencies.min() < offsets[0] * (1 - 1e-9) or frequencies.max() > offsets[-1] * (1 + 1e-9):
        raise NoiseError(f"the DCO phase noise covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not the band")
    levels_db = np.interp(np.log10(frequencies), np.log10(offsets), levels)
    return 2 * 10 ** (levels_db / 10)


def band_variance(sequence_s):
    """Variance (s^2) of a per-reference-cycle sequence within the band, from its periodogram"""
    values = sequence_s - sequence_s.mean()
    count = values.size
    spectrum = np.abs(np.fft.rfft(values)) ** 2 / count ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    frequencies = np.fft.rfftfreq(count, 1 / REFERENCE_HZ)
    inside = (frequencies >= BAND_HZ[0]) & (frequencies <= BAND_HZ[1])
    return float(spectrum[inside].sum()), frequencies[inside], spectrum[inside] * count / REFERENCE_HZ


def dither_residuals_s(delays_s, step_s):
    """Phase left by each dither level once the decoder adds back k quarter codes: delay[k] - k * step / 4 (s)"""
    step_s = _positive(step_s, "converter step")
    try:
        delays = np.array(delays_s, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"the dither delays {delays_s!r} are not numbers") from None
    if delays.shape != (DITHER_LEVELS,) or not np.all(np.isfinite(delays)):
        raise NoiseError(f"the dither needs {DITHER_LEVELS} finite delays, level 0 first, not {delays_s!r}")
    if delays[0] != 0:
        raise NoiseError(f"the dither delays are relative to level 0, whose delay is {delays[0]!r}")
    return delays - np.arange(DITHER_LEVELS) * step_s / 4


def dither_variance(delays_s, step_s):
    """Variance (s^2) of the residual over levels taken equally often; the mean is a fixed phase the loop takes up"""
    residuals = dither_residuals_s(delays_s, step_s)
    return float(np.mean((residuals - residuals.mean()) ** 2))


def _integrate(frequencies, density):
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequencies)))


def jitter_ps(params, step_response, locked_phase_s, plot_path=None):
    """Integrated random jitter at the output, 10 kHz to 50 MHz, an estimate: (total ps, {source: ps})

    step_response: output phase per reference cycle after a unit reference phase step, from the model run.
    locked_phase_s: output phase error per reference cycle in steady lock from the model run with both
    quantizers and the dither, at the DCO's clk_div, not at the dithered converter input.
    """
    frequencies = np.geomspace(*BAND_HZ, GRID_POINTS)
    response = loop_response(step_response, frequencies)
    try:
        step_s = _positive(lock_step_s(params), "converter step of Lock's bins")
    except ValueError as error:
        raise NoiseError(str(error)) from None
    if not params.dither_delays_s:
        raise NoiseError("the dither delays are missing")
    dither_s2 = dither_variance(params.dither_delays_s, step_s)
    locked = _sequence(locked_phase_s, "locked phase", 64)
    to_radians = (2 * np.pi * TARGET_HZ) ** 2

    # shape each source's output phase PSD, rad^2/Hz
    free_running = dco_density(params.phase_noise_dbc_hz, frequencies)
    densities = {
        "dco": free_running * np.abs(1 - response) ** 2,
        # subtractive dither leaves a white error of step^2/12 a sample
        "tdc": to_radians * step_s ** 2 / (6 * REFERENCE_HZ) * np.abs(response) ** 2,
        # each level's delay less the quarter codes added back, a white error at the converter's input
        "dither": to_radians * 2 * dither_s2 / REFERENCE_HZ * np.abs(response) ** 2,
        "reference": DIVIDE ** 2 * 2 * 10 ** (REFERENCE_FLOOR_DBC_HZ / 10) * np.abs(response) ** 2,
    }
    rms = {name: math.sqrt(_integrate(frequencies, density)) / (2 * np.pi * TARGET_HZ) * 1e12
           for name, density in densities.items()}

    # The model's locked run already holds the TDC's and the fine code's quantization and the dither's
    # residual, so those appear twice: once as white noise through H and once in this pattern. The sum is
    # the safe side.
    variance, cycle_frequencies, cycle_density = band_variance(locked)
    rms["limit_cycle"] = math.sqrt(variance) * 1e12
    total = math.sqrt(sum(value ** 2 for value in rms.values()))

    if plot_path is not None:
        draw(plot_path, frequencies, free_running, densities, cycle_frequencies, cycle_density * to_radians,
             rms, total, params.corner)
    return total, rms


def draw(path, frequencies, free_running, densities, cycle_frequencies, cycle_density, rms, total, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.semilogx(frequencies, 10 * np.log10(free_running / 2), color="0.6", linestyle="--",
                  label="DCO free-running")
    names = {"dco": "DCO through 1 - H", "tdc": "TDC as white quantization, through H",
             "dither": "dither residual, through H", "reference": "reference through H"}
    for name, density in densities.items():
        axes.semilogx(frequencies, 10 * np.log10(np.maximum(density, 1e-30) / 2),
                      label=f"{names[name]}: {rms[name]:.3f} ps")

    # average the periodogram over bands of a tenth of a decade
    edges = np.geomspace(*BAND_HZ, 38)
    band = np.digitize(cycle_frequencies, edges)
    centres, means = [], []
    for index in np.unique(band):
        chosen = band == index
        centres.append(np.exp(np.log(cycle_frequencies[chosen]).mean()))
        means.append(cycle_density[chosen].mean())
    if centres:
        axes.semilogx(centres, 10 * np.log10(np.maximum(means, 1e-30) / 2), "o-", markersize=3,
                      label=f"locked output phase of the model run: {rms['limit_cycle']:.3f} ps")
    axes.set_xlim(*BAND_HZ)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 4.8 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {corner}, an estimate: {total:.3f} ps rms, 10 kHz to 50 MHz",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Reference spur

def spur_dbc(params, fine_codes):
    """Reference spur at 150 MHz offset, dBc, from the fine code per reference cycle in lock"""
    codes = _sequence(fine_codes, "fine codes", 16)
    if np.any(codes != np.round(codes)):
        raise NoiseError("fine codes must be whole numbers")
    try:
        step_s = float(params.update_phase_step_s)
    except (TypeError, ValueError):
        raise NoiseError("the update phase step is not a number") from None
    if not math.isfinite(step_s):
        raise NoiseError("the update phase step is not finite")
    mean_step_s = step_s * np.count_nonzero(np.diff(codes)) / (codes.size - 1)
    if mean_step_s == 0:
        raise NoiseError("no code update and no update disturbance in the run: the spur has no figure")

    # Loop removes the mean step, leaving a sawtooth of it at 150 MHz: spur = 20 log10(f_out * mean_step_s)
    return 20 * math.log10(TARGET_HZ * abs(mean_step_s))
