"""Avert closed-loop measurements"""

import math
import re

import numpy as np

from measure import MeasureError, crossings
from waveforms import bus_at, node_voltage, read_vcd


def edges(vectors, node, level):
    return crossings(vectors["time"], node_voltage(vectors, node), level, "rise")


def tank_rises(vectors):
    tank = node_voltage(vectors, "tank_p") - node_voltage(vectors, "tank_n")
    return crossings(vectors["time"], tank, 0.0, "rise")


def read_record(folder, files):
    changes = {}
    for file in files:
        changes.update(read_vcd(folder / file))
    return changes


def phase_errors(reference_edges, clock_edges):
    """Each divided-clock edge and its time against the nearest reference edge (positive: clock late)"""
    reference_edges = np.asarray(reference_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(reference_edges) == 0 or len(clock_edges) < 2:
        raise MeasureError("the run shows no reference or divided-clock edges")
    nearest = reference_edges[np.abs(reference_edges[None, :] - clock_edges[:, None]).argmin(axis=1)]
    return clock_edges, clock_edges - nearest


def edge_times(edges, name):
    """Edge times as a rising 1-D array, with at least one edge"""
    times = np.asarray(edges, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise MeasureError(f"the run shows no {name} edges")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"a {name} edge time is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"the {name} edges are not in time order")
    return times


def first_step(reference_edges, clock_edges, period_s):
    """The first reference edge against the divided-clock edge nearest it (positive: clock late)"""
    reference = edge_times(reference_edges, "reference")
    clock = edge_times(clock_edges, "divided-clock")
    step = clock[np.abs(clock - reference[0]).argmin()] - reference[0]
    if not abs(step) < period_s / 2:
        raise MeasureError(f"no divided-clock edge within half a cycle of the first reference edge at "
                           f"{reference[0] * 1e9:.3f} ns")
    return float(step)


def step_from_lock(seen_s, lock_s, level, converter_step_s, levels=4):
    """Step of a comparison from the lock point: t(clk_div) - t(ref) at the detector less the lock point, plus
    the comparison's dither level in quarters of the converter step, as the decoder adds it back"""
    if isinstance(level, bool) or not isinstance(level, (int, np.integer)) or not 0 <= level < levels:
        raise MeasureError(f"dither level {level!r} is not one of 0 to {levels - 1}")
    if not converter_step_s > 0:
        raise MeasureError(f"the converter step {converter_step_s!r} is not positive")
    if not (math.isfinite(seen_s) and math.isfinite(lock_s)):
        raise MeasureError("a step or the lock point is not finite")
    return float(seen_s - lock_s + level * converter_step_s / levels)


def path_delay(source_s, edges, period_s):
    """Delay from a source's edge to the first edge at or after it"""
    times = edge_times(edges, "output")
    later = times[times >= source_s]
    if len(later) == 0 or not later[0] - source_s < period_s / 2:
        raise MeasureError(f"no output edge within half a cycle after the source's edge at {source_s * 1e9:.3f} ns")
    return float(later[0] - source_s)


def edge_at_code(code, first_code, first_edge_s, second_code, second_edge_s):
    """Edge time at a fine code, on the straight line through two runs' edges"""
    if first_code == second_code:
        raise MeasureError(f"two runs at the same fine code {first_code} give no slope")
    if not (math.isfinite(first_edge_s) and math.isfinite(second_edge_s)):
        raise MeasureError("an edge time is not finite")
    slope = (second_edge_s - first_edge_s) / (second_code - first_code)
    return first_edge_s + slope * (code - first_code)


def words_per_cycle(changes, clock_edges, word_bus, fine_bus, delay_s):
    """The captured TDC word and the fine code a delay after each clock edge but the last"""
    words, fines = [], []
    for edge in clock_edges[:-1]:
        when = edge + delay_s
        words.append(bus_at(changes, word_bus, when, signed=True))
        fines.append(bus_at(changes, fine_bus, when))
    return words, fines


def cycle_counts(rises, clock_edges):
    """Tank rising edges between each pair of divided-clock edges"""
    rises = np.asarray(rises, dtype=float)
    return [int(np.sum((rises >= start) & (rises < end))) for start, end in zip(clock_edges[:-1], clock_edges[1:])]


def read_codes(text, codes):
    """Frequency of each (bank, fine) from the lines code_BANK_FINE = VALUE of a DCO deck's log"""
    found = {}
    for bank, fine in codes:
        match = re.search(rf"(?m)^code_{bank}_{fine} = (\S+)", text)
        try:
            value = float(match[1]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the DCO did not oscillate at bank {bank} fine {fine}")
        found[bank, fine] = value
    return found


def tuning_table(low, high, banks=64):
    """Fitted tuning table: measured banks at both fine ends, others from the mean bank step"""
    ordered = sorted(low)
    if not ordered or set(high) != set(low):
        raise MeasureError("the tuning table needs both fine ends of the same measured banks")
    ratio = (low[ordered[-1]] / low[ordered[0]]) ** (1 / max(1, ordered[-1] - ordered[0]))
    span = np.mean([high[bank] / low[bank] for bank in ordered])
    table = {}
    for bank in range(banks):
        if bank in low:
            table[bank] = (low[bank], high[bank])
        else:
            nearest = min(ordered, key=lambda known: abs(known - bank))
            estimate = low[nearest] * ratio ** (bank - nearest)
            table[bank] = (estimate, estimate * span)
    return table


def nearest_code(table, hertz, banks, fine_top):
    """(bank, fine) closest to the frequency, preferring fine codes near mid-range"""
    best = None
    for bank in banks:
        low, high = table[bank]
        fine = int(round((hertz - low) / (high - low) * fine_top))
        if 0 <= fine <= fine_top:
            score = abs(fine - fine_top / 2)
            if best is None or score < best[0]:
                best = (score, bank, fine)
    if best is None:
        raise MeasureError(f"no measured bank reaches {hertz / 1e9:.4f} GHz")
    return best[1], best[2]


def fine_preset(low_fine, low_hz, high_fine, high_hz, hertz, fine_top):
    """Fine code, its frequency and the fine gain from two runs either side of the wanted frequency"""
    gain = (high_hz - low_hz) / (high_fine - low_fine)
    if not gain > 0:
        raise MeasureError(f"the fine code does not raise the frequency ({gain:.4g} Hz per code)")
    preset = int(round(low_fine + (hertz - low_hz) / gain))
    if not 0 <= preset <= fine_top:
        raise MeasureError(f"the preset fine code {preset} is out of range")
    return preset, low_hz + gain * (preset - low_fine), gain


def readings(changes, strobe, bus):
    """Each value of the bus, taken as the strobe rises"""
    return [(when, bus_at(changes, bus, when + 1e-12)) for when, level in changes[strobe] if level == 1]


def clock_frequency(changes, node, divide):
    """(time, frequency before the divider) over each period of a divided clock"""
    rises = [when for when, level in changes[node] if level == 1]
    return [(end, divide / (end - start)) for start, end in zip(rises[:-1], rises[1:])]


def frequency_settling(errors, band, final_s, margin_s):
    """Last time outside the band, and the mean error over the final stretch

    errors is [(time, fractional error)]. A run whose last excursion outside the band lies within margin_s of
    its end has not settled and gives no figure.
    """
    if len(errors) < 2:
        raise MeasureError("fewer than two frequency readings")
    end = errors[-1][0]
    outside = [when for when, error in errors if abs(error) > band]
    if outside and outside[-1] >= end - margin_s:
        raise MeasureError(f"the frequency had not come within {band * 100:g} % by the end of the run "
                           f"({errors[-1][1] * 100:.2f} %)")
    final = [error for when, error in errors if when > end - final_s]
    return (outside[-1] if outside else 0.0), float(np.mean(final))


def step_error_pct(measured_s, predicted_s, step_s):
    """Rms difference of two phase-error sequences over the step, as a share of the step"""
    measured = np.asarray(measured_s, dtype=float)
    predicted = np.asarray(predicted_s, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or len(measured) == 0:
        raise MeasureError(f"phase errors of {measured.shape} and {predicted.shape} cycles cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasureError("a phase error is not finite")
    if not step_s > 0:
        raise MeasureError("the step must be positive")
    return float(np.sqrt(np.mean((measured - predicted) ** 2)) / step_s * 100)
