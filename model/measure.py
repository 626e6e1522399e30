"""Loop measurements"""

import math

import numpy as np

HOLDOVER_WINDOW_S = 200e-6
GRID_POINTS = 4096


def _sequence(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < minimum:
        raise ValueError(f"{name} needs at least {minimum} samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


# Phase error of the linear loop after a unit reference step: y[k+1] = y[k] - alpha e[k-dp] - beta S[k-di]
def loop_step(alpha, beta, proportional_delay, integral_delay, cycles):
    output = 0.0
    error = np.zeros(cycles)
    total = np.zeros(cycles)
    for k in range(cycles):
        error[k] = output + 1.0
        total[k] = (total[k - 1] if k else 0.0) + error[k]
        p = error[k - proportional_delay] if k >= proportional_delay else 0.0
        i = total[k - integral_delay] if k >= integral_delay else 0.0
        output = output - alpha * p - beta * i
    return error


def _refine(error, alpha, beta, proportional_delay, integral_delay, iterations=12):
    cycles = len(error)
    values = np.array([alpha, beta])
    for _ in range(iterations):
        model = loop_step(values[0], values[1], proportional_delay, integral_delay, cycles)
        residual = error - model
        jacobian = np.empty((cycles, 2))
        for column in range(2):
            delta = np.zeros(2)
            delta[column] = 1e-6 * max(abs(values[column]), 1e-6)
            shifted = loop_step(*(values + delta), proportional_delay, integral_delay, cycles)
            jacobian[:, column] = (shifted - model) / delta[column]
        change, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        values = values + change
        if np.all(np.abs(change) <= 1e-9 + 1e-7 * np.abs(values)):
            break
    model = loop_step(values[0], values[1], proportional_delay, integral_delay, cycles)
    return values, float(np.sum((error - model) ** 2))


# Fit alpha, beta and the two delays to the measured phase error after a step (error[0] is the step)
def fit_step(errors, step):
    errors = _sequence(errors, "errors", minimum=24)
    if not math.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and not zero")
    error = errors / step
    total = np.cumsum(error)
    best = None
    for proportional_delay in range(0, 8):
        for integral_delay in range(proportional_delay, proportional_delay + 3):
            rows = range(integral_delay, len(error) - 1)
            matrix = np.array([[error[k - proportional_delay], total[k - integral_delay]] for k in rows])
            target = np.array([error[k + 1] - error[k] for k in rows])
            try:
                start, *_ = np.linalg.lstsq(-matrix, target, rcond=None)
                with np.errstate(over="ignore", invalid="ignore"):
                    values, residual = _refine(error, start[0], start[1], proportional_delay, integral_delay)
            except np.linalg.LinAlgError:
                continue
            if not math.isfinite(residual):
                continue
            if best is None or residual < best[0]:
                best = (residual, values[0], values[1], proportional_delay, integral_delay)
    if best is None or not (best[1] > 0 and best[2] > 0):
        raise ValueError("the error sequence is not the step response of a stable loop")
    residual, alpha, beta, proportional_delay, integral_delay = best
    return {"alpha": float(alpha), "beta": float(beta), "proportional_delay": proportional_delay,
            "integral_delay": integral_delay, "rms_error": math.sqrt(residual / len(error))}


# Closed-loop response H(f) of the fitted loop, output phase over reference phase
def closed_loop(fit, rate_hz, frequencies):
    z = np.exp(2j * np.pi * np.asarray(frequencies) / rate_hz)
    integrator = z / (z - 1)
    drive = fit["alpha"] * z ** -fit["proportional_delay"] + fit["beta"] * integrator * z ** -fit["integral_delay"]
    open_loop = drive / (z - 1)
    return open_loop / (1 + open_loop)


# -3 dB bandwidth and peaking of a closed loop
def bandwidth_peaking(fit, rate_hz):
    frequencies = np.linspace(rate_hz / 2 / GRID_POINTS, rate_hz / 2, GRID_POINTS)
    gain_db = 20 * np.log10(np.abs(closed_loop(fit, rate_hz, frequencies)))
    below = np.nonzero(gain_db < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point below half the rate")
    k = below[0]
    slope = (gain_db[k] - gain_db[k - 1]) / (frequencies[k] - frequencies[k - 1])
    bandwidth = frequencies[k - 1] + (-3.0 - gain_db[k - 1]) / slope
    return float(bandwidth), float(max(0.0, gain_db.max()))


# Largest frequency error against the locked frequency in a window after the loss
def holdover_error_ppm(times, frequencies, loss_time, locked_hz, window_s=HOLDOVER_WINDOW_S):
    times = _sequence(times, "times")
    frequencies = _sequence(frequencies, "frequencies")
    if len(times) != len(frequencies):
        raise ValueError("times and frequencies differ in length")
    if not locked_hz > 0:
        raise ValueError("the locked frequency must be positive")
    inside = (times >= loss_time) & (times <= loss_time + window_s)
    if times[-1] < loss_time + window_s or not inside.any():
        raise ValueError("the run ends before the holdover window does")
    return float(np.max(np.abs(frequencies[inside] / locked_hz - 1)) * 1e6)


# Largest change between neighbouring output periods between two times, in percent
def period_step_pct(times, frequencies, start, stop, delays=None):
    times = _sequence(times, "times")
    frequencies = _sequence(frequencies, "frequencies")
    if len(times) != len(frequencies):
        raise ValueError("times and frequencies differ in length")
    periods = 1 / frequencies
    change = np.abs(np.diff(periods)) / periods[:-1]
    if delays is not None:
        delays = _sequence(delays, "delays")
        change = change + np.abs(np.diff(delays)) * frequencies[1:]
    inside = (times[1:] >= start) & (times[1:] <= stop)
    if not inside.any():
        raise ValueError("no period change lies in the window")
    return float(np.max(change[inside]) * 100)


# Time after which the frequency stays within a tolerance of the target
def settle_time(times, frequencies, target_hz, tolerance, start=0.0):
    times = _sequence(times, "times")
    frequencies = _sequence(frequencies, "frequencies")
    if len(times) != len(frequencies):
        raise ValueError("times and frequencies differ in length")
    outside = np.abs(frequencies / target_hz - 1) > tolerance
    if outside[-1]:
        return math.inf
    if not outside.any():
        return float(times[0] - start)
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - start)


# Time from the first entry to one mode until the lock flag rises
def lock_time(times, modes, locked, entry_modes):
    times = _sequence(times, "times")
    if not (len(times) == len(modes) == len(locked)):
        raise ValueError("times, modes and lock flags differ in length")
    entered = [k for k, mode in enumerate(modes) if mode in entry_modes]
    if not entered:
        return math.inf
    first = entered[0]
    for k in range(first, len(times)):
        if locked[k]:
            return float(times[k] - times[first])
    return math.inf


# Time from the first entry to one mode, or from the first record without one, to the last record: the
# least that a lock time not seen in the record can be
def lock_bound(times, modes, entry_modes):
    times = _sequence(times, "times")
    if len(times) != len(modes):
        raise ValueError("times and modes differ in length")
    entered = [k for k, mode in enumerate(modes) if mode in entry_modes]
    return float(times[-1] - times[entered[0] if entered else 0])


# Worst of a figure over cases, with its case
def worst(results, key, largest=True):
    values = [(result[key], name) for name, result in results.items() if key in result]
    if not values:
        raise ValueError(f"no case gave {key}")
    if any(not isinstance(value, (int, float)) or math.isnan(value) for value, _ in values):
        raise ValueError(f"a case gave no number for {key}")
    return max(values) if largest else min(values)
