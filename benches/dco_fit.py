"""DCO fits: tank frequency, bank table, fine gain, code update and start-up"""

import math

import numpy as np

import fit_decks
from measure import MeasureError, crossings
from spice import Failure, ngspice, say
from waveforms import node_voltage, read_raw

FINE_MID = 256
FINE_SPAN = 128
BANKS = 64
COARSE_BANKS = (0, 31, 63)
TEMPERATURE_STEP_C = 10.0

# Fine-code updates from 255: the carry to 256 toggles all nine bits, 257 one, 321 adds 64 codes on one bit
UPDATE_REFERENCE = 255
UPDATE_EVENTS = ((1.0e-9, 256), (2.5e-9, 257), (4.0e-9, 321))
# Stop half a step off the 2 ps grid, because a run that ends on it stopped on a step too small at tt
UPDATE_STOP_S = 6.401e-9
SETTLE_S = 0.9e-9

START_FRACTION = 0.9
BIAS_TOLERANCE = 0.01
BIAS_STOP_S = 1e-6
# Run past the bias settling long enough for the tank's settled cycles
START_MARGIN_S = 12e-9
# Parallel loss of the 1 nH coil at Q = 12 and 4.8 GHz, whose thermal noise seeds the start
COIL_PARALLEL_OHM = 12 * 2 * math.pi * 4.8e9 * 1e-9
SETTLED_CYCLES = 20
FIRST_CYCLES = 10


# Tank frequency

def edge_frequency(edges):
    """Frequency from the least-squares slope of edge time against edge number"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 5:
        raise MeasureError(f"{len(edges)} edges, 5 or more needed for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not rise")
    slope = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1.0 / slope


def tank_frequency(time, tank, start_s):
    rises = crossings(time, tank, 0.0, "rise")
    return edge_frequency(rises[rises > start_s])


def raw_tank(path):
    vectors = read_raw(path)
    return vectors["time"], node_voltage(vectors, "tank")


# Bank table and fine gain

def bank_table(measured):
    """Frequency at mid fine code for every bank, between measured banks by interpolation of 1/f^2

    Each bank code takes a fixed capacitance off the tank, so 1/f^2 runs nearly straight in the code.
    """
    banks = sorted(measured)
    if len(banks) < 2:
        raise MeasureError("two or more measured banks are needed")
    levels = np.array([measured[bank] for bank in banks])
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the frequency does not rise with every higher bank code")
    inverse = 1.0 / levels ** 2
    table = {}
    for bank in range(BANKS):
        if bank in measured:
            table[bank] = float(measured[bank])
            continue
        if banks[0] <= bank <= banks[-1]:
            value = np.interp(bank, banks, inverse)
        else:
            pair = banks[:2] if bank < banks[0] else banks[-2:]
            slope = (1 / measured[pair[1]] ** 2 - 1 / measured[pair[0]] ** 2) / (pair[1] - pair[0])
            value = 1 / measured[pair[0]] ** 2 + slope * (bank - pair[0])
        table[bank] = float(1.0 / math.sqrt(value))
    return table


def nearest_bank(table, hertz):
    return min(table, key=lambda bank: abs(table[bank] - hertz))


def fine_fit(low_hz, middle_hz, high_hz, span=FINE_SPAN):
    """(gain per code, curvature per code squared) from three codes span apart"""
    gain = (high_hz - low_hz) / (2 * span)
    if gain <= 0:
        raise MeasureError(f"the fine code does not raise the frequency ({gain:.4g} Hz a code)")
    return gain, (high_hz + low_hz - 2 * middle_hz) / (2 * span ** 2)


def fine_gains(table, centre, gain):
    """Fine gain of every bank from the centre bank's, scaled as f^3 for a fixed varactor step"""
    return {bank: gain * (table[bank] / table[centre]) ** 3 for bank in table}


# Code update

def edge_shift(reference, stepped):
    """Each output edge of the stepped run less the same edge of the reference run"""
    reference, stepped = np.asarray(reference, dtype=float), np.asarray(stepped, dtype=float)
    count = min(len(reference), len(stepped))
    if count < 10 or abs(len(reference) - len(stepped)) > 2:
        raise MeasureError(f"edge counts {len(reference)} and {len(stepped)} do not pair")
    return reference[:count], stepped[:count] - reference[:count]


def update_figures(times, shifts, events, reference, fraction_per_code, stop_s, settle_s=SETTLE_S):
    """Disturbance of each update and the delay of the last, a code step, from edge shifts

    Every update moves the edges along -(fractional step) * (t - t_update). What remains once the tank has
    settled is the update's disturbance. After the last update the shift runs along a line, and the instant
    of an ideal step that leaves the same phase lies the code update delay after the update's edge.
    """
    times, shifts = np.asarray(times, dtype=float), np.asarray(shifts, dtype=float)
    before = shifts[times < events[0][0]]
    if len(before) < 2:
        raise MeasureError("too few edges before the first update")
    if np.max(np.abs(before)) > 1e-14:
        raise MeasureError(f"the runs differ by {np.max(np.abs(before)):.3g} s before the first update")
    drift = np.zeros_like(times)
    code, level, disturbances = reference, 0.0, []
    for index, (when, new) in enumerate(events[:-1]):
        drift -= (new - code) * fraction_per_code * np.clip(times - when, 0, None)
        code = new
        held = (times > when + settle_s) & (times < events[index + 1][0])
        if np.count_nonzero(held) < 2:
            raise MeasureError(f"too few edges after the update at {when:.3g} s")
        settled = float(np.mean(shifts[held] - drift[held]))
        disturbances.append(settled - level)
        level = settled
    when = events[-1][0]
    after = (times > when + settle_s) & (times < stop_s)
    if np.count_nonzero(after) < 4:
        raise MeasureError("too few edges after the code step")
    slope, intercept = np.polyfit(times[after], shifts[after] - drift[after], 1)
    if slope >= 0:
        raise MeasureError("the code step did not raise the frequency")
    instant = (level - intercept) / slope
    return {"disturbances_s": disturbances, "delay_s": float(instant - when), "fraction": float(-slope)}


# Start-up

def cycle_peaks(time, tank, rises):
    """Largest |tank| in each cycle between neighbouring rises"""
    time, tank = np.asarray(time, dtype=float), np.abs(np.asarray(tank, dtype=float))
    starts = np.searchsorted(time, rises)
    return np.maximum.reduceat(tank, starts)[:-1]


def bias_settle(time, bias, tolerance=BIAS_TOLERANCE):
    """Time after which the bias stays within tolerance of its last value, which the last fifth must hold"""
    time, bias = np.asarray(time, dtype=float), np.asarray(bias, dtype=float)
    if time.ndim != 1 or time.shape != bias.shape or len(time) < 10:
        raise MeasureError("the bias run needs equal time and current vectors of ten or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(bias))):
        raise MeasureError("the bias run holds a value that is not finite")
    final = bias[-1]
    if not final > 0:
        raise MeasureError(f"the bandgap gives {final:.3g} A, it did not start")
    error = np.abs(bias / final - 1)
    if np.max(error[time >= 0.8 * time[-1]]) > tolerance / 4:
        raise MeasureError("the bias still moves in the last fifth of the run")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        raise MeasureError("the bias is settled from the start, so the run did not start from the off state")
    return float(time[outside[-1] + 1])


def start_figures(time, tank, enable, vdd, fraction=START_FRACTION, settled_cycles=SETTLED_CYCLES,
                  first_cycles=FIRST_CYCLES):
    """Start of the tank after enable, its settled amplitude, and the frequency error of its first cycles

    The tank has settled when the mean amplitude of the last settled_cycles cycles is within 2 % of the
    settled_cycles before them. The start is the rise that ends the first cycle reaching fraction of the settled
    amplitude with no later cycle below it, counted from enable's rise at mid-supply; the first cycles follow it.
    """
    enables = crossings(time, enable, vdd / 2, "rise")
    if len(enables) != 1:
        raise MeasureError(f"enable rises {len(enables)} times")
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises > enables[0]]
    if len(rises) < 2 * settled_cycles + first_cycles + 2:
        raise MeasureError(f"{len(rises)} tank cycles after enable, too few to see a start")
    peaks = cycle_peaks(time, tank, rises)
    settled = float(np.mean(peaks[-settled_cycles:]))
    before = float(np.mean(peaks[-2 * settled_cycles:-settled_cycles]))
    if not settled > 0 or abs(before / settled - 1) > 0.02:
        raise MeasureError(f"the tank amplitude still moves at the end of the run: {before:.4g} V, then "
                           f"{settled:.4g} V")
    below = np.nonzero(peaks < fraction * settled)[0]
    if len(below) == 0:
        raise MeasureError("the tank oscillates at full amplitude from enable on")
    first = below[-1] + 2
    if first + first_cycles >= len(rises) - 2 * settled_cycles:
        raise MeasureError("the tank reaches its amplitude too late to take its first cycles")
    settled_hz = edge_frequency(rises[-settled_cycles - 1:])
    first_hz = edge_frequency(rises[first:first + first_cycles + 1])
    return {"start_s": float(rises[first] - enables[0]), "amplitude_v": settled,
            "first_error": float(first_hz / settled_hz - 1), "settled_hz": float(settled_hz)}


# DCO runs

def dco_run(setting, name, codes, stop_s, start_s, temperature=None):
    deck, files = fit_decks.dco_codes(setting, name, codes, stop_s, temperature)
    ngspice(setting, name, deck)
    return {code: tank_frequency(*raw_tank(setting.folder / file), start_s) for code, file in files.items()}


def start_run(setting, bank):
    """DCO start after enable, in a run that stops once the bandgap alone has settled

    The bandgap alone runs first, a few seconds of CPU, so that the start-up run with the tank, which costs
    2 to 3 s of CPU a nanosecond, ends soon after the bias settles at every corner. The run stops 1 ps off the
    grid of whole nanoseconds, because a run that ended on a noise sample stopped on a too-small step.
    """
    deck, file = fit_decks.bias_ramp(setting, "fit_bias", BIAS_STOP_S)
    ngspice(setting, "fit_bias", deck)
    bias = read_raw(setting.folder / file)
    settled_s = bias_settle(bias["time"], bias["i(vsense)"])
    enable_s = crossings(bias["time"], node_voltage(bias, "bandgap_enable"), setting.vdd / 2, "rise")[0]

    # start the tank from the coil's thermal noise
    density = math.sqrt(4 * 1.380649e-23 * (setting.temp + 273.15) / COIL_PARALLEL_OHM)
    stop_s = math.ceil((settled_s + START_MARGIN_S) * 1e9) * 1e-9 + 1e-12
    for seed in (1, 2):
        deck, file = fit_decks.start_up(setting, "fit_startup", bank, FINE_MID, stop_s, density, seed)
        try:
            ngspice(setting, "fit_startup", deck)
            break
        except Failure as error:
            if seed == 2 or "Timestep too small" not in str(error):
                raise
            say(f"the start-up run stopped on a too-small step; running it again with another noise seed ({error})")
    vectors = read_raw(setting.folder / file)
    figures = start_figures(vectors["time"], node_voltage(vectors, "tank"), node_voltage(vectors, "bandgap_enable"),
                            setting.vdd)
    return figures | {"bias_settled_s": settled_s - enable_s, "bias_a": float(bias["i(vsense)"][-1])}


def update_run(setting, bank):
    """Edge shifts of the update schedule and the schedule that ran

    At 4 ps a step, a code edge at some tank phases stopped the step control in the core at fast, where
    the same updates 100 ps later ran through. The runs take 2 ps steps, and a run that still stops on a
    too-small step is tried once more with every update 100 ps later.
    """
    for delay in (0.0, 0.1e-9):
        events = tuple((when + delay, code) for when, code in UPDATE_EVENTS)
        deck, files = fit_decks.code_step(setting, "fit_update", bank, UPDATE_REFERENCE, events, UPDATE_STOP_S)
        try:
            ngspice(setting, "fit_update", deck)
        except Failure as error:
            if delay or "Timestep too small" not in str(error):
                raise
            say(f"the code-update run stopped on a too-small step; running it again 100 ps later ({error})")
            continue
        rises = [crossings(*raw_tank(setting.folder / files[value]), 0.0, "rise") for value in (0, 1)]
        return (*edge_shift(*rises), events)
