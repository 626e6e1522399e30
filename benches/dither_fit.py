"""Reference dither fit"""

import numpy as np

import fit_decks
from measure import MeasureError, crossings
from spice import ngspice
from waveforms import node_voltage, read_raw

LEVELS = 4

# Every edge of ref must cross each tenth of the supply once, so a bump or a step back on an edge fails
THRESHOLDS = tuple(share / 10 for share in range(1, 10))

# An edge of ref belongs to the edge of ref_in before it when it comes within this
PAIR_WINDOW_S = 0.5e-9

# Edges of one level read within this of one another; more means the level depends on the one before
REPEAT_TOLERANCE_S = 0.3e-12

# Levels of the fit deck, each after a lower and a higher one
FIT_ORDER = (0, 1, 2, 3, 2, 0, 3, 1, 0)
FIT_EDGES = 1


# Reading the edges

def clean_edges(time, wave, vdd, what):
    """(rises, falls) at mid-supply of a wave whose every edge crosses each tenth of the supply exactly once"""
    found = {}
    for share in THRESHOLDS:
        found[share] = (crossings(time, wave, share * vdd, "rise"), crossings(time, wave, share * vdd, "fall"))
    counts = {(len(rises), len(falls)) for rises, falls in found.values()}
    if len(counts) != 1:
        raise MeasureError(f"{what} crosses the tenths of the supply unequally often, so an edge is not monotonic")
    rises = np.array([found[share][0] for share in THRESHOLDS])
    falls = np.array([found[share][1] for share in THRESHOLDS])
    if rises.shape[1] and np.any(np.diff(rises, axis=0) <= 0):
        raise MeasureError(f"a rising edge of {what} reaches a higher level before a lower one")
    if falls.shape[1] and np.any(np.diff(falls, axis=0) >= 0):
        raise MeasureError(f"a falling edge of {what} reaches a lower level before a higher one")
    return found[0.5]


def paired(inputs, outputs, what):
    """Delay of each output edge after its input edge; every input edge needs exactly one within PAIR_WINDOW_S"""
    delays = []
    for edge in inputs:
        later = outputs[(outputs > edge) & (outputs < edge + PAIR_WINDOW_S)]
        if len(later) != 1:
            raise MeasureError(f"{len(later)} {what} edges of ref within {PAIR_WINDOW_S * 1e12:.0f} ps "
                               f"of ref_in at {edge * 1e9:.3f} ns")
        delays.append(float(later[0] - edge))
    if len(outputs) != len(inputs):
        raise MeasureError(f"ref has {len(outputs)} {what} edges for {len(inputs)} of ref_in")
    return delays


def edge_readings(vectors, vdd):
    """(level, rise delay) of each reference cycle, the level read from the bits at ref_in's rise, and the
    delays of the falling edges, which the detector does not use"""
    if "time" not in vectors:
        raise MeasureError("the run saved no time vector")
    time = vectors["time"]
    input_rises, input_falls = clean_edges(time, node_voltage(vectors, "ref_in"), vdd, "ref_in")
    output_rises, output_falls = clean_edges(time, node_voltage(vectors, "ref"), vdd, "ref")
    if not len(input_rises):
        raise MeasureError("ref_in has no rising edge")
    rises = paired(input_rises, output_rises, "rising")
    falls = paired(input_falls, output_falls, "falling")
    readings = []
    for edge, delay in zip(input_rises, rises):
        bits = [int(np.interp(edge, time, node_voltage(vectors, f"dither{bit}")) > vdd / 2) for bit in (0, 1)]
        readings.append((bits[0] + 2 * bits[1], delay))
    return readings, falls


# Levels

def level_delays(readings):
    """Mean delay of each level less level 0's, level 0 first, from (level, rise delay) readings"""
    delays = []
    for level in range(LEVELS):
        values = [delay for read, delay in readings if read == level]
        if not values:
            raise MeasureError(f"no rising edge at level {level}")
        if not all(np.isfinite(values)):
            raise MeasureError(f"a delay at level {level} is not finite")
        if max(values) - min(values) > REPEAT_TOLERANCE_S:
            raise MeasureError(f"the edges of level {level} spread {(max(values) - min(values)) * 1e12:.2f} ps")
        delays.append(float(np.mean(values)))
    return tuple(delay - delays[0] for delay in delays)


def spacing(delays):
    """Smallest step from a level to the next, negative where a level comes out earlier than the one below"""
    if len(delays) != LEVELS:
        raise MeasureError(f"{len(delays)} delays for {LEVELS} levels")
    return float(min(np.diff(delays)))


def repeat_spread(readings):
    """Widest spread of the rising delays within one level"""
    spreads = []
    for level in range(LEVELS):
        values = [delay for read, delay in readings if read == level]
        if values:
            spreads.append(max(values) - min(values))
    if not spreads:
        raise MeasureError("no readings")
    return float(max(spreads))


# Run

def dither_run(setting):
    """Delays of the four levels at the setting's corner, in seconds, level 0 first and relative to it"""
    deck, file = fit_decks.dither(setting, "fit_dither", FIT_ORDER, FIT_EDGES)
    ngspice(setting, "fit_dither", deck)
    readings, _ = edge_readings(read_raw(setting.folder / file), setting.vdd)
    delays = level_delays(readings)
    if spacing(delays) <= 0:
        raise MeasureError(f"the levels do not rise in order: {[round(delay * 1e12, 2) for delay in delays]} ps")
    return delays
