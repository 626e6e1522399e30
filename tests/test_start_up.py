"""Start-up readings"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import dco_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

HERTZ = 4.8e9
ENABLE_S = 1e-9
GROW_S = 10e-9
DELAY_S = 20e-9


def growing(stop_s, fast_share=0.0, fast_until_s=0.0, step_s=5e-12):
    """Enable at 1 ns, then a tank of 0.8 V that starts 20 ns later and grows with a 10 ns time constant"""
    time = np.arange(0, stop_s, step_s)
    enable = np.clip((time - ENABLE_S) / 100e-12 + 0.5, 0, 1) * 1.2
    envelope = 0.8 * np.clip(1 - np.exp(-(time - ENABLE_S - DELAY_S) / GROW_S), 1e-4, None)
    # run fast_share faster until fast_until_s
    cycles = HERTZ * time + fast_share * HERTZ * np.minimum(time, fast_until_s)
    return time, envelope * np.sin(2 * np.pi * cycles), enable


def test_start_of_a_known_envelope():
    print("reading the start of a tank that reaches 90 % 43.0 ns after enable")
    time, tank, enable = growing(120e-9)
    found = dco_fit.start_figures(time, tank, enable, 1.2)
    reached = DELAY_S + GROW_S * math.log(10)
    # The start is the rise after the first cycle at 90 %, so within two periods after the envelope crosses
    assert reached < found["start_s"] < reached + 2 / HERTZ
    assert found["amplitude_v"] == pytest.approx(0.8, rel=2e-3)
    assert abs(found["first_error"]) < 1e-4
    assert found["settled_hz"] == pytest.approx(HERTZ, rel=1e-5)


def test_start_takes_the_fraction_asked():
    time, tank, enable = growing(120e-9)
    found = dco_fit.start_figures(time, tank, enable, 1.2, fraction=0.5)
    reached = DELAY_S + GROW_S * math.log(2)
    assert reached < found["start_s"] < reached + 2 / HERTZ


def test_first_cycles_fast_give_a_positive_error():
    print("reading a tank that runs 0.4 % fast for 20 cycles after its start")
    time, tank, enable = growing(120e-9, fast_share=4e-3, fast_until_s=ENABLE_S + 48e-9)
    found = dco_fit.start_figures(time, tank, enable, 1.2)
    assert found["first_error"] == pytest.approx(4e-3, rel=0.05)


def test_first_cycles_slow_give_a_negative_error():
    time, tank, enable = growing(120e-9, fast_share=-2e-3, fast_until_s=ENABLE_S + 48e-9)
    assert dco_fit.start_figures(time, tank, enable, 1.2)["first_error"] == pytest.approx(-2e-3, rel=0.05)


def test_start_fails_while_the_amplitude_still_grows():
    time, tank, enable = growing(50e-9)
    with pytest.raises(MeasureError, match="still moves"):
        dco_fit.start_figures(time, tank, enable, 1.2)


def test_start_fails_without_an_enable_edge():
    time, tank, enable = growing(120e-9)
    with pytest.raises(MeasureError, match="enable rises 0 times"):
        dco_fit.start_figures(time, tank, np.zeros_like(enable), 1.2)


def test_start_fails_on_a_tank_running_at_enable():
    time, tank, enable = growing(120e-9)
    steady = 0.8 * np.sin(2 * np.pi * HERTZ * time)
    with pytest.raises(MeasureError, match="full amplitude"):
        dco_fit.start_figures(time, steady, enable, 1.2)


def test_start_fails_on_a_still_tank():
    time, _, enable = growing(120e-9)
    with pytest.raises(MeasureError, match="too few"):
        dco_fit.start_figures(time, np.zeros_like(time), enable, 1.2)


def test_start_fails_on_a_garbled_waveform():
    time, tank, enable = growing(120e-9)
    tank[1000] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        dco_fit.start_figures(time, tank, enable, 1.2)


# Bias settling

def ramp(stop_s, final_a=200e-6):
    time = np.arange(0, stop_s, 0.2e-9)
    return time, final_a * np.clip(1 - np.exp(-(time - 50e-9) / 20e-9), 0, None)


def test_bias_settle_of_a_known_ramp():
    print("a bias that starts at 50 ns with a 20 ns time constant is within 1 % at 142.1 ns")
    time, bias = ramp(1e-6)
    assert dco_fit.bias_settle(time, bias) == pytest.approx(50e-9 + 20e-9 * math.log(100), abs=0.3e-9)
    assert dco_fit.bias_settle(time, bias, tolerance=0.005) == pytest.approx(50e-9 + 20e-9 * math.log(200), abs=0.3e-9)
    assert dco_fit.bias_settle(time, bias, tolerance=0.05) == pytest.approx(50e-9 + 20e-9 * math.log(20), abs=0.3e-9)


def test_bias_settle_fails_on_a_run_too_short():
    time, bias = ramp(200e-9)
    with pytest.raises(MeasureError, match="still moves"):
        dco_fit.bias_settle(time, bias)


def test_bias_settle_fails_on_a_bandgap_that_stays_off():
    time, bias = ramp(1e-6, final_a=0.0)
    with pytest.raises(MeasureError, match="did not start"):
        dco_fit.bias_settle(time, bias)


def test_bias_settle_fails_on_a_bias_on_from_the_start():
    time = np.arange(0, 1e-6, 0.2e-9)
    with pytest.raises(MeasureError, match="off state"):
        dco_fit.bias_settle(time, np.full_like(time, 200e-6))


def test_bias_settle_fails_on_a_garbled_run():
    time, bias = ramp(1e-6)
    bias[20] = math.inf
    with pytest.raises(MeasureError, match="not finite"):
        dco_fit.bias_settle(time, bias)
    with pytest.raises(MeasureError, match="equal"):
        dco_fit.bias_settle(time, bias[:-1])


# Oscillator held until its start

def test_oscillator_runs_from_its_start():
    from model.evaluate import load_parameters
    from model.physics import Divider, Oscillator

    print("a tank that starts 150 ns after enable gives its first clk_div rise 1 ns after that")
    params = load_parameters(pathlib.Path(__file__).resolve().parent / "cases/model_tt_hand.json")
    params.dco_start_s = 150e-9
    oscillator = Oscillator(params, 36, 256)
    oscillator.advance(100e-9)
    assert oscillator.phase == 0.0
    oscillator.advance(160e-9)
    assert oscillator.phase == pytest.approx(10e-9 * oscillator.frequency, rel=1e-12)

    later = Oscillator(params, 36, 256)
    divider = Divider(later, first_rise=151e-9)
    assert divider.next_edge() == pytest.approx(151e-9, abs=1e-15)
    assert later.reach(32.0) == pytest.approx(150e-9 + 32 / later.frequency, abs=1e-15)

