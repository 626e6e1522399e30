"""Loop model measurements"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402

RATE = 150e6
OMEGA = 2 * math.pi * 0.32e6 / RATE
DAMPING = 1.2


# Continuous type-II loop: -3 dB point and peaking of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
def continuous_loop(natural_hz, damping):
    frequencies = np.linspace(1e3, 20e6, 200000)
    s = 2j * np.pi * frequencies
    wn = 2 * np.pi * natural_hz
    gain = np.abs((2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2))
    return frequencies[np.nonzero(gain < 10 ** (-3 / 20))[0][0]], 20 * np.log10(gain.max())


def known_errors(alpha, beta, delay=0, step=80e-12, cycles=600):
    return step * measure.loop_step(alpha, beta, delay, delay, cycles)


def test_fit_recovers_a_known_loop():
    print("fitting a loop with known gains and a 3-cycle delay")
    fit = measure.fit_step(known_errors(0.03, 2e-4, delay=3), 80e-12)
    assert fit["alpha"] == pytest.approx(0.03, rel=1e-3)
    assert fit["beta"] == pytest.approx(2e-4, rel=1e-3)
    assert fit["proportional_delay"] == 3


def test_bandwidth_and_peaking_of_a_second_order_loop():
    print("bandwidth and peaking against the continuous second-order loop")
    fit = measure.fit_step(known_errors(2 * DAMPING * OMEGA, OMEGA ** 2), 80e-12)
    bandwidth, peaking = measure.bandwidth_peaking(fit, RATE)
    expected_bandwidth, expected_peaking = continuous_loop(0.32e6, DAMPING)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)


def test_doubled_gain_moves_the_bandwidth():
    print("a loop with twice the gain must not measure like the nominal one")
    nominal = measure.bandwidth_peaking(measure.fit_step(known_errors(0.03, 2e-4), 80e-12), RATE)[0]
    doubled = measure.bandwidth_peaking(measure.fit_step(known_errors(0.06, 4e-4), 80e-12), RATE)[0]
    assert doubled > 1.6 * nominal


def test_step_of_the_wrong_sign_is_not_a_loop():
    print("an error sequence read with the wrong step sign gives no stable loop")
    with pytest.raises(ValueError):
        measure.fit_step(known_errors(0.03, 2e-4), -80e-12)


def test_fit_rejects_missing_or_garbled_input():
    print("short, empty and non-finite error sequences fail")
    with pytest.raises(ValueError):
        measure.fit_step([], 80e-12)
    with pytest.raises(ValueError):
        measure.fit_step(known_errors(0.03, 2e-4)[:10], 80e-12)
    garbled = known_errors(0.03, 2e-4)
    garbled[40] = np.nan
    with pytest.raises(ValueError):
        measure.fit_step(garbled, 80e-12)
    with pytest.raises(ValueError):
        measure.fit_step(known_errors(0.03, 2e-4), 0.0)


def holdover_sequence(first_ppm, second_ppm):
    times = np.arange(0, 300e-6, 1e-6)
    frequencies = np.full(len(times), 4.8e9)
    frequencies[120] *= 1 + first_ppm * 1e-6
    frequencies[180] *= 1 + second_ppm * 1e-6
    frequencies[290] *= 1 + 5000e-6
    return times, frequencies


def test_holdover_error_picks_the_worst_in_both_orders():
    print("holdover error: worst of -900 and +600 ppm, either order, outside the window ignored")
    for first, second in ((600.0, -900.0), (-900.0, 600.0)):
        times, frequencies = holdover_sequence(first, second)
        assert measure.holdover_error_ppm(times, frequencies, 50e-6, 4.8e9) == pytest.approx(900, rel=1e-6)


def test_holdover_error_against_the_locked_frequency():
    print("holdover error is taken against the locked frequency, not the target")
    times, frequencies = holdover_sequence(0.0, 0.0)
    assert measure.holdover_error_ppm(times, frequencies, 50e-6, 4.8e9 * (1 + 400e-6)) == pytest.approx(400, rel=1e-3)


def test_holdover_error_rejects_bad_input():
    print("a run shorter than the window, unequal lengths and NaN fail")
    times, frequencies = holdover_sequence(0.0, 0.0)
    with pytest.raises(ValueError):
        measure.holdover_error_ppm(times, frequencies, 150e-6, 4.8e9)
    with pytest.raises(ValueError):
        measure.holdover_error_ppm(times[:-1], frequencies, 50e-6, 4.8e9)
    frequencies[10] = np.nan
    with pytest.raises(ValueError):
        measure.holdover_error_ppm(times, frequencies, 50e-6, 4.8e9)


def test_period_step_in_both_orders():
    print("period step: 0.1 % and 0.25 % steps, largest picked either way round")
    for steps in ((0.001, 0.0025), (0.0025, 0.001)):
        times = np.arange(100) * 1e-8
        frequencies = np.full(100, 4.8e9)
        frequencies[30:] *= 1 + steps[0]
        frequencies[60:] *= 1 + steps[1]
        change = measure.period_step_pct(times, frequencies, 0.0, 1.0)
        assert change == pytest.approx(100 * max(steps) / (1 + max(steps)), rel=1e-3)


def test_period_step_counts_the_tank_phase_step():
    print("a 1 ps phase step of the tank changes one 208 ps period by about 0.48 %")
    times = np.arange(10) * 1e-8
    frequencies = np.full(10, 4.8e9)
    delays = np.zeros(10)
    delays[5:] = 1e-12
    assert measure.period_step_pct(times, frequencies, 0.0, 1.0, delays) == pytest.approx(0.48, rel=1e-3)


def test_period_step_rejects_an_empty_window():
    with pytest.raises(ValueError):
        measure.period_step_pct(np.arange(10) * 1e-8, np.full(10, 4.8e9), 1.0, 2.0)


def test_settle_and_lock_times():
    print("settle time within 0.5 % and lock time from qualification")
    times = np.arange(100) * 1e-6
    frequencies = np.full(100, 4.8e9 * 1.02)
    frequencies[40:] = 4.8e9 * 1.004
    frequencies[70:] = 4.8e9 * 0.999
    assert measure.settle_time(times, frequencies, 4.8e9, 0.005) == pytest.approx(40e-6)
    assert measure.settle_time(times, frequencies, 4.8e9, 0.002) == pytest.approx(70e-6)
    frequencies[-1] = 4.8e9 * 1.01
    assert measure.settle_time(times, frequencies, 4.8e9, 0.005) == math.inf
    modes = [1] * 30 + [3] * 20 + [4] * 50
    locked = [0] * 45 + [1] * 55
    assert measure.lock_time(times, modes, locked, (3,)) == pytest.approx(15e-6)
    assert measure.lock_time(times, [1] * 100, locked, (3,)) == math.inf
    with pytest.raises(ValueError):
        measure.lock_time(times, modes[:-1], locked, (3,))


def test_lock_bound_runs_from_the_entry_to_the_end():
    print("a lock not seen is at least the record from the first Pull-in to its end")
    times = np.arange(100) * 1e-6
    modes = [1] * 30 + [3] * 70
    assert measure.lock_bound(times, modes, (3,)) == pytest.approx(69e-6)
    assert measure.lock_bound(times, [1] * 100, (3,)) == pytest.approx(99e-6)
    with pytest.raises(ValueError):
        measure.lock_bound(times, modes[:-1], (3,))
    with pytest.raises(ValueError):
        measure.lock_bound(times[:1], modes[:1], (3,))
    garbled = times.copy()
    garbled[50] = np.nan
    with pytest.raises(ValueError):
        measure.lock_bound(garbled, modes, (3,))


def test_worst_in_both_orders_and_bad_input():
    print("worst of cases either way round; a missing or NaN figure fails")
    assert measure.worst({"a": {"x": 1.0}, "b": {"x": 3.0}}, "x") == (3.0, "b")
    assert measure.worst({"b": {"x": 3.0}, "a": {"x": 1.0}}, "x") == (3.0, "b")
    assert measure.worst({"a": {"x": 1.0}, "b": {"x": 3.0}}, "x", largest=False) == (1.0, "a")
    with pytest.raises(ValueError):
        measure.worst({"a": {"y": 1.0}}, "x")
    with pytest.raises(ValueError):
        measure.worst({"a": {"x": math.nan}, "b": {"x": 1.0}}, "x")
