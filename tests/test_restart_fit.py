"""Divider restart readings"""

import numpy as np
import pytest

import restart_fit
from measure import MeasureError

VDD = 1.2
CLOCK = 1 / 2.4e9
DIVIDED = 16 * CLOCK
REFERENCE = 1 / 150e6


def wave(time, changes, start):
    """Logic level with 20 ps ramps centred on each (time, level) change"""
    points_t, points_v, level = [time[0]], [VDD * start], start
    for when, new in sorted(changes):
        points_t += [when - 10e-12, when + 10e-12]
        points_v += [VDD * level, VDD * new]
        level = new
    points_t.append(time[-1])
    points_v.append(VDD * level)
    return np.interp(time, points_t, points_v)


def pulses(rises, width):
    return [(edge, 1) for edge in rises] + [(edge + width, 0) for edge in rises]


def restart_vectors(first_rise=7.47e-9, cleared=False, stop=16.5e-9):
    """A restart 5.87 ns after a reference edge at 1.6 ns, align down 0.43 ns after the first rise"""
    time = np.arange(0.0, stop, 1e-12)
    references = [1.6e-9 + index * REFERENCE for index in range(3)]
    rises = [first_rise, first_rise + DIVIDED]
    vectors = {"time": time,
               "v(clk)": wave(time, pulses(np.arange(0.1e-9, stop, CLOCK), CLOCK / 2), 0),
               "v(ref)": wave(time, pulses(references, REFERENCE / 2), 0),
               "v(out)": wave(time, [(0.9e-9, 0)] + pulses(rises, DIVIDED / 2), 1),
               "v(align)": wave(time, [(first_rise + 0.43e-9, 0)], 1)}
    if cleared:
        up, down = references[2] + 0.3e-9, rises[1] + 0.3e-9
    else:
        up, down = references[1] + 0.3e-9, rises[1] + 0.3e-9
    reset = max(up, down) + 0.3e-9
    vectors["v(up)"] = wave(time, [(up, 1), (reset, 0)], 0)
    vectors["v(down)"] = wave(time, [(down, 1), (reset, 0)], 0)
    return vectors


# One restart

def test_restart_pairs_the_next_reference_edge_when_the_release_comes_first():
    print("first rise 5.87 ns after the reference edge; the next edge opens the pulse, clk_div 5.87 ns late")
    found = restart_fit.restart_edges(restart_vectors(), VDD)
    assert found["delay_s"] == pytest.approx(5.87e-9, abs=1e-12)
    assert found["align_fall_s"] == pytest.approx(0.43e-9, abs=1e-12)
    assert found["next_reference_s"] == pytest.approx(1.6e-9 + REFERENCE - 7.47e-9, abs=1e-12)
    assert found["opened"]
    assert found["first_error_s"] == pytest.approx(7.47e-9 + DIVIDED - 1.6e-9 - REFERENCE, abs=1e-12)
    assert found["clock_phase"] == pytest.approx((1.6e-9 - 0.1e-9) / CLOCK % 1, abs=0.01)


def test_restart_pairs_the_edge_after_when_the_next_one_is_cleared():
    print("the next reference edge is cleared, so clk_div reads 0.80 ns early against the one after")
    found = restart_fit.restart_edges(restart_vectors(cleared=True), VDD)
    assert not found["opened"]
    assert found["first_error_s"] == pytest.approx(7.47e-9 + DIVIDED - 1.6e-9 - 2 * REFERENCE, abs=1e-12)
    assert found["first_error_s"] < 0


def test_restart_needs_every_node_and_the_whole_run():
    vectors = restart_vectors()
    del vectors["v(align)"]
    with pytest.raises(MeasureError):
        restart_fit.restart_edges(vectors, VDD)
    vectors = restart_vectors()
    del vectors["time"]
    with pytest.raises(MeasureError):
        restart_fit.restart_edges(vectors, VDD)
    vectors = restart_vectors()
    vectors["v(out)"][5000] = np.nan
    with pytest.raises(MeasureError):
        restart_fit.restart_edges(vectors, VDD)
    with pytest.raises(MeasureError):
        restart_fit.restart_edges(restart_vectors(stop=14.2e-9), VDD)


def test_restart_refuses_a_pulse_from_an_edge_while_align_was_high():
    vectors = restart_vectors()
    time = vectors["time"]
    vectors["v(ref)"] = wave(time, pulses([1.6e-9, 7.7e-9, 14.3e-9], 1e-9), 0)
    vectors["v(up)"] = wave(time, [(7.95e-9, 1), (14.5e-9, 0)], 0)
    with pytest.raises(MeasureError):
        restart_fit.restart_edges(vectors, VDD)


# Release sweep

def sweep_vectors(offsets, taken_after=0.3375e-9, cycle=2.2e-9):
    time = np.arange(0.0, len(offsets) * cycle, 1e-12)
    align, reference, up = [], [], []
    for index, offset in enumerate(offsets):
        fall = 0.25e-9 + index * cycle
        align += [(fall, 0), (fall + 1.2e-9, 1)]
        reference += [(fall + offset, 1), (fall + offset + 0.4e-9, 0)]
        if offset > taken_after:
            up += [(fall + offset + 0.3e-9, 1), (fall + 1.4e-9, 0)]
    return {"time": time, "v(align)": wave(time, align, 1), "v(ref)": wave(time, reference, 0),
            "v(up)": wave(time, up, 0)}


def test_release_window_of_a_known_sweep_in_both_orders():
    print("edges later than 337.5 ps after align falls are taken: the window is 325 to 350 ps")
    offsets = [index * 25e-12 for index in range(25)]
    for order in (offsets, offsets[::-1]):
        low, high = restart_fit.release_window(sweep_vectors(order), VDD, len(order))
        assert low == pytest.approx(325e-12, abs=1e-12)
        assert high == pytest.approx(350e-12, abs=1e-12)


def test_release_window_refuses_a_sweep_that_misses_or_wanders():
    offsets = [index * 25e-12 for index in range(10)]
    with pytest.raises(MeasureError):
        restart_fit.release_window(sweep_vectors(offsets), VDD, len(offsets))
    offsets = [index * 25e-12 for index in range(25)]
    vectors = sweep_vectors(offsets)
    time = vectors["time"]
    vectors["v(up)"] += wave(time, [(0.25e-9 + 5 * 2.2e-9 + 0.5e-9, 1), (0.25e-9 + 5 * 2.2e-9 + 1.4e-9, 0)], 0)
    with pytest.raises(MeasureError):
        restart_fit.release_window(vectors, VDD, len(offsets))
    with pytest.raises(MeasureError):
        restart_fit.release_window(sweep_vectors(offsets), VDD, len(offsets) + 1)


# Fit

def restarts(fixed=5.7e-9, waits=(0.05, 0.30, 0.55, 0.80), grid=0.123e-9, align=0.43e-9, opened=None):
    found = []
    for index, wait in enumerate(waits):
        delay = fixed + wait * CLOCK
        first_rise = grid + (17 + index) * CLOCK
        next_reference = REFERENCE - delay
        found.append({"delay_s": delay, "first_rise_s": first_rise, "align_fall_s": align,
                      "next_reference_s": next_reference,
                      "opened": next_reference > 0.75e-9 if opened is None else opened})
    return found


def test_fit_of_known_delays_in_both_orders():
    print("waits of 0.05 to 0.80 clock periods bound the fixed delay to -0.20 to +0.05 periods of 5.7 ns")
    found = restarts()
    for order in (found, found[::-1]):
        fit = restart_fit.restart_fit(order, (0.31e-9, 0.33e-9))
        assert fit["fixed_s"] == pytest.approx(5.7e-9 - 0.075 * CLOCK, abs=1e-15)
        assert fit["bound_s"] == pytest.approx(0.125 * CLOCK, abs=1e-15)
        assert fit["release_s"] == pytest.approx(0.43e-9 + 0.32e-9, abs=1e-15)
        assert fit["release_bound_s"] == pytest.approx(0.01e-9, abs=1e-15)
    assert sorted(fit["waits_s"]) == pytest.approx([(wait + 0.075) * CLOCK for wait in (0.05, 0.30, 0.55, 0.80)])


def test_fit_refuses_restarts_that_no_fixed_delay_explains():
    window = (0.31e-9, 0.33e-9)
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(restarts(waits=(0.05, 1.10)), window)
    off_grid = restarts()
    off_grid[2]["first_rise_s"] += 0.3 * CLOCK
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(off_grid, window)
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(restarts()[:1], window)
    missing = restarts()
    del missing[1]["align_fall_s"]
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(missing, window)
    garbled = restarts()
    garbled[0]["delay_s"] = float("nan")
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(garbled, window)
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(restarts(), (0.33e-9, 0.31e-9))


def test_fit_refuses_a_pairing_that_the_release_does_not_explain():
    window = (0.31e-9, 0.33e-9)
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(restarts(opened=False), window)
    with pytest.raises(MeasureError):
        restart_fit.restart_fit(restarts(opened=True), window)
