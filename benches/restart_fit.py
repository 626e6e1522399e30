"""Divider restart fit"""

import numpy as np

import fit_decks
from measure import MeasureError, crossings
from spice import ngspice
from waveforms import node_voltage, read_raw

CLOCK_S = 1 / fit_decks.RESTART_CLOCK_HZ
RESTARTS = 4
FIRST_REFERENCE_S = 1.6e-9
RELEASE_OFFSETS_S = tuple(index * 25e-12 for index in range(25))

# A restart lands on the clock's grid, so every first rise must share one phase of it within this
GRID_TOLERANCE_S = CLOCK_S / 20

# The two decks' edges differ in shape, so a restart's pairing is checked only this far clear of the release
RELEASE_TOLERANCE_S = 25e-12


def run_time(vectors):
    if "time" not in vectors:
        raise MeasureError("the run saved no time vector")
    return vectors["time"]


def first_after(edges, time, what):
    later = edges[edges > time]
    if not len(later):
        raise MeasureError(f"no {what} after {time * 1e9:.3f} ns")
    return float(later[0])


def last_before(edges, time, what):
    earlier = edges[edges <= time]
    if not len(earlier):
        raise MeasureError(f"no {what} before {time * 1e9:.3f} ns")
    return float(earlier[-1])


def restart_edges(vectors, vdd):
    """Edges of one restart: hold, restarting reference edge, first rise, fall of align and first pulse

    The restarting edge is the first reference rise after the hold. The first pulse after align falls
    pairs the reference and clk_div rises behind its first up and first down; its error is t_div - t_ref,
    positive when clk_div is late. opened tells whether the first reference edge after the first rise
    opened it. Times after the first rise are counted from it.
    """
    time = run_time(vectors)
    half = vdd / 2
    rises = {node: crossings(time, node_voltage(vectors, node), half, "rise")
             for node in ("clk", "ref", "out", "up", "down")}
    falls = {node: crossings(time, node_voltage(vectors, node), half, "fall") for node in ("out", "align")}
    hold = first_after(falls["out"], time[0], "falling clk_div edge")
    reference = first_after(rises["ref"], hold, "reference edge after the hold")
    first_rise = first_after(rises["out"], reference, "clk_div rise after the restarting edge")
    next_reference = first_after(rises["ref"], first_rise, "reference edge after the first rise")
    align_fall = first_after(falls["align"], first_rise, "fall of align after the first rise")
    up = first_after(rises["up"], align_fall, "up after align falls")
    down = first_after(rises["down"], align_fall, "down after align falls")
    paired_reference = last_before(rises["ref"], up, "reference edge behind up")
    paired_divided = last_before(rises["out"], down, "clk_div rise behind down")
    if min(paired_reference, paired_divided) < align_fall:
        raise MeasureError("the first pulse comes from an edge that came while align was high")
    clock = last_before(rises["clk"], reference, "2.4 GHz edge before the restarting edge")
    return {"hold_s": hold, "reference_s": reference, "first_rise_s": first_rise, "delay_s": first_rise - reference,
            "clock_phase": (reference - clock) / CLOCK_S, "align_fall_s": align_fall - first_rise,
            "next_reference_s": next_reference - first_rise, "opened": paired_reference == next_reference,
            "first_error_s": paired_divided - paired_reference}


def release_window(vectors, vdd, count):
    """(low, high] of the least offset from the fall of align to a reference edge that still sets up

    Each of count cycles has one fall of align, one reference edge and one rise of align that ends it;
    up above mid-supply 10 ps before that rise marks the edge as taken. Every offset up to the window must
    leave up low and every later one set it.
    """
    time = run_time(vectors)
    half = vdd / 2
    align = node_voltage(vectors, "align")
    falls = crossings(time, align, half, "fall")
    ends = crossings(time, align, half, "rise")
    references = crossings(time, node_voltage(vectors, "ref"), half, "rise")
    if len(falls) != count or len(ends) != count or len(references) != count:
        raise MeasureError(f"{len(falls)} falls and {len(ends)} rises of align and {len(references)} reference "
                           f"edges for {count} cycles")
    if np.any(ends <= references) or np.any(references[1:] <= ends[:-1]):
        raise MeasureError("a reference edge does not lie within its own cycle of align")
    offsets = references - falls
    taken = np.interp(ends - 10e-12, time, node_voltage(vectors, "up")) > half
    order = np.argsort(offsets)
    offsets, taken = offsets[order], taken[order]
    if taken.all() or not taken.any():
        raise MeasureError("the sweep does not reach across the release: every edge was "
                           + ("taken" if taken.all() else "cleared"))
    first = int(np.argmax(taken))
    if not taken[first:].all():
        raise MeasureError("an edge was cleared later after the fall of align than one that was taken")
    return float(offsets[first - 1]), float(offsets[first])


def restart_fit(restarts, window, clock_s=CLOCK_S):
    """Fixed part of the restart delay, and the PFD's release after the rise that drops align

    The delay is fixed + wait with the wait in [0, clock_s), so every delay bounds the fixed part to
    (delay - clock_s, delay]; the fit is the middle of the interval that all of them leave, and its
    half-width the bound. The first rises must share one phase of the clock's grid. The release is the
    fall of align after the first rise plus the middle of the sweep's window, and every restart whose next
    reference edge came clear of that window must have paired it as the release says.
    """
    if len(restarts) < 2:
        raise MeasureError(f"{len(restarts)} restarts, two or more needed")
    try:
        delays = np.array([restart["delay_s"] for restart in restarts], dtype=float)
        rises = np.array([restart["first_rise_s"] for restart in restarts], dtype=float)
        aligns = np.array([restart["align_fall_s"] for restart in restarts], dtype=float)
        nexts = np.array([restart["next_reference_s"] for restart in restarts], dtype=float)
        opened = np.array([bool(restart["opened"]) for restart in restarts])
        low, high = (float(value) for value in window)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"a restart or the release window lacks a time: {error!r}") from None
    if not all(np.all(np.isfinite(values)) for values in (delays, rises, aligns, nexts, [low, high])):
        raise MeasureError("a restart or the release window holds a time that is not finite")
    if np.any(delays <= 0) or np.any(aligns <= 0) or np.any(nexts <= 0) or not low < high:
        raise MeasureError("a first rise, a fall of align or a reference edge comes before the edge it follows")

    # fixed part of the delay
    shortest, longest = float(np.min(delays)), float(np.max(delays))
    if longest - clock_s >= shortest:
        raise MeasureError(f"the delays span {(longest - shortest) * 1e12:.0f} ps, a clock period or more")
    phases = np.angle(np.exp(2j * np.pi * rises / clock_s))
    spread = np.abs(np.angle(np.exp(1j * (phases - phases[0])))) * clock_s / (2 * np.pi)
    if np.max(spread) > GRID_TOLERANCE_S:
        raise MeasureError(f"the first rises lie {np.max(spread) * 1e12:.1f} ps apart on the clock's grid")
    fixed = (longest - clock_s + shortest) / 2

    # release after the rise
    if np.ptp(aligns) > GRID_TOLERANCE_S:
        raise MeasureError(f"the fall of align after the first rise spreads {np.ptp(aligns) * 1e12:.1f} ps")
    align = float(np.mean(aligns))
    release = align + (low + high) / 2
    for restart, after, taken in zip(restarts, nexts, opened):
        if (after > align + high + RELEASE_TOLERANCE_S and not taken) or \
                (after <= align + low - RELEASE_TOLERANCE_S and taken):
            raise MeasureError(f"the reference edge {after * 1e12:.0f} ps after the first rise was "
                               f"{'cleared' if not taken else 'taken'} against a release at {release * 1e12:.0f} ps")
    return {"fixed_s": fixed, "bound_s": (shortest - longest + clock_s) / 2,
            "waits_s": [float(delay - fixed) for delay in delays], "release_s": release,
            "release_bound_s": (high - low) / 2, "align_fall_s": align}


def restart_run(setting):
    deck, file = fit_decks.clear_release(setting, "fit_release", RELEASE_OFFSETS_S)
    ngspice(setting, "fit_release", deck)
    window = release_window(read_raw(setting.folder / file), setting.vdd, len(RELEASE_OFFSETS_S))
    references = [FIRST_REFERENCE_S + index * CLOCK_S / RESTARTS for index in range(RESTARTS)]
    deck, files = fit_decks.restart(setting, "fit_restart", references)
    ngspice(setting, "fit_restart", deck)
    restarts = [restart_edges(read_raw(setting.folder / file), setting.vdd) for file in files]
    return {"restarts": restarts, "window_s": window, **restart_fit(restarts, window)}
