import numpy as np
import pytest

from loop_measures import (step_from_lock, clock_frequency, cycle_counts, edge_at_code, fine_preset, first_step, frequency_settling,
                           nearest_code, path_delay, phase_errors, read_codes, readings, step_error_pct, tuning_table,
                           words_per_cycle)
from measure import MeasureError

PERIOD = 1 / 150e6


def bus_changes(name, width, steps):
    """{node: [(time, level)]} of a bus that takes each (time, value) of steps"""
    return {f"{name}{bit}": [(when, (value >> bit) & 1) for when, value in steps] for bit in range(width)}


def test_phase_error_is_positive_for_a_late_clock():
    reference = np.arange(4) * PERIOD + 2e-9
    clock = reference + np.array([100e-12, 40e-12, -5e-12, 0.0])
    edges, errors = phase_errors(reference, clock)
    assert edges == pytest.approx(clock)
    assert errors == pytest.approx([100e-12, 40e-12, -5e-12, 0.0], abs=1e-18)
    # reference and clock swapped give the opposite sign
    _, swapped = phase_errors(clock, reference)
    assert swapped[0] == pytest.approx(-100e-12)


def test_phase_error_takes_the_nearest_reference_edge():
    reference = np.array([0.0, PERIOD, 2 * PERIOD])
    _, errors = phase_errors(reference, np.array([PERIOD - 30e-12, 2 * PERIOD + 20e-12]))
    assert errors == pytest.approx([-30e-12, 20e-12], abs=1e-18)


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        phase_errors([], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        phase_errors([1e-9], [1e-9])


def test_first_step_is_the_late_clock_against_the_first_reference_edge():
    reference = 2e-9 + np.arange(3) * PERIOD
    # a power-up edge long before the reference, then the clock 100 ps late
    clock = np.array([0.53e-9, 2.1e-9, 2.1e-9 + PERIOD])
    assert first_step(reference, clock, PERIOD) == pytest.approx(100e-12, abs=1e-18)
    assert first_step(clock[1:], reference, PERIOD) == pytest.approx(-100e-12, abs=1e-18)
    assert first_step(reference, np.array([1.93e-9, 1.93e-9 + PERIOD]), PERIOD) == pytest.approx(-70e-12, abs=1e-18)


def test_first_step_takes_the_nearest_clock_edge_in_either_order():
    reference = np.array([2e-9, 2e-9 + PERIOD])
    assert first_step(reference, [2e-9 - 30e-12, 2e-9 + 50e-12], PERIOD) == pytest.approx(-30e-12, abs=1e-18)
    assert first_step(reference, [2e-9 - 50e-12, 2e-9 + 30e-12], PERIOD) == pytest.approx(30e-12, abs=1e-18)


def test_first_step_rejects_missing_or_garbled_edges():
    with pytest.raises(MeasureError):
        first_step([], [2e-9], PERIOD)
    with pytest.raises(MeasureError):
        first_step([2e-9], [], PERIOD)
    with pytest.raises(MeasureError):
        first_step([2e-9], [np.nan], PERIOD)
    with pytest.raises(MeasureError):
        first_step([2e-9 + PERIOD, 2e-9], [2.1e-9], PERIOD)
    # the only clock edge more than half a cycle away
    with pytest.raises(MeasureError):
        first_step([2e-9], [2e-9 + 0.6 * PERIOD], PERIOD)


def test_path_delay_from_the_source_edge():
    # a power-up edge before the source's edge is not the one it drives
    assert path_delay(2e-9, [0.53e-9, 2.0828e-9, 2.0828e-9 + PERIOD], PERIOD) == pytest.approx(82.8e-12, abs=1e-18)
    assert path_delay(2e-9, [2.0414e-9], PERIOD) == pytest.approx(41.4e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        path_delay(2e-9, [0.53e-9, 1.9e-9], PERIOD)
    with pytest.raises(MeasureError):
        path_delay(2e-9, [2e-9 + 0.6 * PERIOD], PERIOD)
    with pytest.raises(MeasureError):
        path_delay(2e-9, [np.inf], PERIOD)
    with pytest.raises(MeasureError):
        path_delay(2e-9, [], PERIOD)


def test_edge_at_code_on_the_line_through_two_runs():
    # 64 codes apart, the faster run's edge 10 ps earlier
    assert edge_at_code(291, 252, 6.6106e-9, 316, 6.6006e-9) == pytest.approx(6.6106e-9 - 39 / 64 * 10e-12, abs=1e-18)
    assert edge_at_code(291, 316, 6.6006e-9, 252, 6.6106e-9) == pytest.approx(6.6106e-9 - 39 / 64 * 10e-12, abs=1e-18)
    assert edge_at_code(316, 252, 6.6106e-9, 316, 6.6006e-9) == pytest.approx(6.6006e-9, abs=1e-18)
    with pytest.raises(MeasureError):
        edge_at_code(291, 252, 6.6106e-9, 252, 6.6006e-9)
    with pytest.raises(MeasureError):
        edge_at_code(291, 252, np.nan, 316, 6.6006e-9)


def test_words_and_fine_codes_per_cycle():
    edges = np.array([10e-9, 20e-9, 30e-9])
    changes = bus_changes("w", 8, [(0.0, 0), (12e-9, 0xFB), (22e-9, 3)])
    changes |= bus_changes("f", 9, [(0.0, 290), (13e-9, 300)])
    words, fines = words_per_cycle(changes, edges, [f"w{bit}" for bit in range(8)], [f"f{bit}" for bit in range(9)], 5e-9)
    # one word per cycle, none for the last edge; 0xFB is -5 as a signed byte
    assert words == [-5, 3]
    assert fines == [300, 300]


def test_words_before_any_value_fail():
    changes = bus_changes("w", 2, [(5e-9, 1)])
    with pytest.raises(MeasureError):
        words_per_cycle(changes, np.array([0.0, 10e-9]), ["w0", "w1"], ["w0", "w1"], 1e-9)


def test_cycle_counts():
    rises = np.arange(0, 96) * PERIOD / 32 + 1e-12
    edges = np.array([0.0, PERIOD, 2 * PERIOD, 3 * PERIOD])
    assert cycle_counts(rises, edges) == [32, 32, 32]
    assert cycle_counts(np.delete(rises, 40), edges) == [32, 31, 32]


def test_read_codes():
    text = "code_36_0 = 4.7e9\ncode_36_511 = 4.9e+09\n"
    assert read_codes(text, [(36, 0), (36, 511)]) == {(36, 0): 4.7e9, (36, 511): 4.9e9}
    with pytest.raises(MeasureError):
        read_codes(text.replace("4.7e9", "nan"), [(36, 0)])
    with pytest.raises(MeasureError):
        read_codes(text, [(37, 0)])
    with pytest.raises(MeasureError):
        read_codes("code_36_0 = -1\n", [(36, 0)])


def test_tuning_table_extends_by_the_mean_bank_step():
    low = {10: 4.0e9, 12: 4.0e9 * 1.01 ** 2}
    high = {10: 4.2e9, 12: 4.2e9 * 1.01 ** 2}
    table = tuning_table(low, high)
    assert table[10] == (4.0e9, 4.2e9)
    assert table[11][0] == pytest.approx(4.0e9 * 1.01)
    assert table[14][0] == pytest.approx(4.0e9 * 1.01 ** 4)
    assert table[14][1] == pytest.approx(4.0e9 * 1.01 ** 4 * 1.05)
    assert table[8][0] == pytest.approx(4.0e9 / 1.01 ** 2)
    with pytest.raises(MeasureError):
        tuning_table({10: 4e9}, {11: 4.2e9})


def test_nearest_code_prefers_mid_range_in_either_order():
    table = {1: (4.70e9, 4.90e9), 2: (4.75e9, 4.95e9)}
    # 4.8 GHz is fine 256 of bank 1 (mid-range) and fine 128 of bank 2
    assert nearest_code(table, 4.8e9, [1, 2], 511) == (1, 256)
    table = {1: (4.75e9, 4.95e9), 2: (4.70e9, 4.90e9)}
    assert nearest_code(table, 4.8e9, [1, 2], 511) == (2, 256)
    assert nearest_code(table, 4.8e9, [2, 1], 511) == (2, 256)
    with pytest.raises(MeasureError):
        nearest_code(table, 5.0e9, [1, 2], 511)


def test_fine_preset():
    preset, hertz, gain = fine_preset(250, 4.799e9, 314, 4.799e9 + 64 * 125e3, 4.8e9, 511)
    assert gain == pytest.approx(125e3)
    assert preset == 258
    assert hertz == pytest.approx(4.799e9 + 8 * 125e3)
    with pytest.raises(MeasureError):
        fine_preset(250, 4.81e9, 314, 4.80e9, 4.8e9, 511)
    with pytest.raises(MeasureError):
        fine_preset(250, 4.70e9, 314, 4.70e9 + 64 * 125e3, 4.8e9, 511)


def test_readings_on_the_strobe():
    changes = bus_changes("r", 4, [(0.0, 0), (5e-9, 9), (15e-9, 6)])
    changes["valid"] = [(0.0, 0), (6e-9, 1), (7e-9, 0), (16e-9, 1)]
    assert readings(changes, "valid", [f"r{bit}" for bit in range(4)]) == [(6e-9, 9), (16e-9, 6)]


def test_clock_frequency_of_a_divided_clock():
    rises = [0.0, 6.0e-9, 12.5e-9]
    changes = {"clock": [(when, level) for rise in rises for when, level in ((rise, 1), (rise + 3e-9, 0))]}
    found = clock_frequency(changes, "clock", 32)
    assert [when for when, _ in found] == pytest.approx([6.0e-9, 12.5e-9])
    assert [hertz for _, hertz in found] == pytest.approx([32 / 6.0e-9, 32 / 6.5e-9])


def test_frequency_settling():
    times = np.arange(80) * 1e-6
    errors = [(when, -0.015 * np.exp(-when / 10e-6)) for when in times]
    settle, final = frequency_settling(errors, 0.005, 9.5e-6, 5e-6)
    # -1.5 % decays into 0.5 % after 11 us, so the last reading outside is at 10 us
    assert settle == pytest.approx(10e-6)
    assert final == pytest.approx(np.mean([error for when, error in errors if when > 69.5e-6]))
    assert final < 0


def test_frequency_settling_fails_when_still_outside():
    # -1.5 % with a 40 us time constant is still outside 0.5 % at the end, 39 us
    errors = [(when, -0.015 * np.exp(-when / 40e-6)) for when in np.arange(40) * 1e-6]
    with pytest.raises(MeasureError):
        frequency_settling(errors, 0.005, 10e-6, 5e-6)
    with pytest.raises(MeasureError):
        frequency_settling([(0.0, 0.0)], 0.005, 10e-6, 5e-6)


def test_step_error_is_the_rms_share_of_the_step():
    measured = np.array([100e-12, 50e-12, 20e-12, 0.0])
    assert step_error_pct(measured, measured, 100e-12) == 0.0
    assert step_error_pct(measured, measured - 10e-12, 100e-12) == pytest.approx(10.0)
    assert step_error_pct(measured, measured + np.array([0, 20e-12, 0, 0]), 100e-12) == pytest.approx(10.0)
    assert step_error_pct(measured, measured + 20e-12, 100e-12) == pytest.approx(20.0)


def test_step_error_rejects_mismatched_or_bad_input():
    with pytest.raises(MeasureError):
        step_error_pct([1e-12, 2e-12], [1e-12], 100e-12)
    with pytest.raises(MeasureError):
        step_error_pct([1e-12, np.nan], [1e-12, 2e-12], 100e-12)
    with pytest.raises(MeasureError):
        step_error_pct([], [], 100e-12)
    with pytest.raises(MeasureError):
        step_error_pct([1e-12], [1e-12], 0.0)


def test_step_from_lock_known():
    # clk_div 157.2 ps behind the reference at level 0, lock point 57.2 ps: a 100 ps step
    assert step_from_lock(157.2e-12, 57.2e-12, 0, 6e-12) == pytest.approx(100e-12)
    # level 2 delays the reference by half a step, which the decoder adds back
    assert step_from_lock(154.2e-12, 57.2e-12, 2, 6e-12) == pytest.approx(100e-12)
    assert step_from_lock(57.2e-12, 157.2e-12, 3, 6e-12) == pytest.approx(-95.5e-12)


@pytest.mark.parametrize("level", [-1, 4, 1.5, True, None])
def test_step_from_lock_bad_level(level):
    with pytest.raises(MeasureError):
        step_from_lock(157e-12, 57e-12, level, 6e-12)


def test_step_from_lock_bad_inputs():
    with pytest.raises(MeasureError):
        step_from_lock(157e-12, 57e-12, 1, 0.0)
    with pytest.raises(MeasureError):
        step_from_lock(float("nan"), 57e-12, 1, 6e-12)
