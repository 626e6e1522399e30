"""Loop model physics"""

import dataclasses
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.evaluate import load_parameters  # noqa: E402
from model.physics import Divider, Modulator, Oscillator, PhaseDetector, Reference  # noqa: E402

HAND = ROOT / "tests/cases/model_tt_hand.json"


@pytest.fixture
def params():
    return load_parameters(HAND)


def bit_mean(params, frequency, bits=20000):
    modulator = Modulator(params, seed=7)
    return sum(modulator.bit(frequency, params.temp_c) for _ in range(bits)) / bits


def test_modulator_mean_at_balance_and_off_balance(params):
    print("modulator mean: 0.5 at balance, 0.5 + 0.80 x frac off balance")
    params.modulator_noise_rad_rms = 0.0
    assert bit_mean(params, params.bridge_balance_hz) == pytest.approx(0.5, abs=0.001)
    for fraction in (0.25, -0.25):
        expected = 0.5 + 0.80 * fraction
        assert bit_mean(params, params.bridge_balance_hz * (1 + fraction)) == pytest.approx(expected, abs=0.003)


def test_modulator_mean_follows_its_offset(params):
    print("a modulator offset of 0.2 moves the mean from 0.5 to 0.7")
    params.modulator_noise_rad_rms = 0.0
    params.modulator_offset = 0.7
    assert bit_mean(params, params.bridge_balance_hz) == pytest.approx(0.7, abs=0.002)


def test_modulator_noise_averages_out(params):
    print("input-referred noise leaves the mean where it was")
    params.modulator_noise_rad_rms = 0.01
    assert bit_mean(params, params.bridge_balance_hz * 1.1) == pytest.approx(0.58, abs=0.004)


def test_modulator_rejects_a_garbled_frequency(params):
    modulator = Modulator(params)
    with pytest.raises(TypeError):
        modulator.bit(None, params.temp_c)


def test_converter_word_and_sign(params):
    print("a clock 64 ps late reads +10 codes; 20 ps early reads -3; 1 ns saturates")
    detector = PhaseDetector(params)
    assert detector.reference_edge(0.0) is None
    assert detector.divider_edge(64e-12) == (10, True)
    assert detector.divider_edge(1e-9) is None
    assert detector.reference_edge(1e-9 + 20e-12) == (3, False)
    detector.reference_edge(2e-9)
    assert detector.divider_edge(3e-9) == (params.tdc_range_codes, True)


def test_oscillator_tuning(params):
    print("preset codes give 4.80005 GHz, one fine code 122.5 kHz, 10 degrees -300 ppm")
    oscillator = Oscillator(params, 36, 290)
    assert oscillator.frequency == pytest.approx(4.80005e9, rel=1e-6)
    assert oscillator.tuned(36, 291) - oscillator.tuned(36, 290) == pytest.approx(122.5e3, rel=1e-6)
    oscillator.temp_c = params.temp_c + 10
    assert oscillator.tuned(36, 290) / 4.80005e9 - 1 == pytest.approx(-300e-6, rel=1e-3)


def test_reference_loss_step_and_return():
    print("reference edges: nominal, stepped earlier, lost, back off frequency")
    period = 1 / 150e6
    reference = Reference()
    reference.present(0.0, phase_s=1e-9)
    assert reference.next_edge(0.0) == pytest.approx(1e-9)
    reference.step(10 * period, -100e-12)
    assert reference.next_edge(10 * period + 0.5e-9) == pytest.approx(1e-9 + 10 * period - 100e-12)
    reference.lose(20 * period)
    assert reference.next_edge(20 * period) == math.inf
    reference.present(30 * period, offset_ppm=1000.0, phase_s=30 * period)
    edge = reference.next_edge(30 * period)
    assert reference.next_edge(edge) - edge == pytest.approx(period / 1.001, rel=1e-9)


def test_step_just_before_an_edge_keeps_the_edge():
    print("a phase step 10 ps before an edge moves that edge and loses none")
    period = 1 / 150e6
    reference = Reference()
    reference.present(0.0, phase_s=0.0)
    edge = 5 * period
    reference.step(edge - 10e-12, -80e-12)
    assert reference.next_edge(edge - 200e-12) == pytest.approx(edge - 80e-12)
    assert reference.next_edge(edge) == pytest.approx(edge + period - 80e-12)


def test_restart_follows_the_delayed_output(params):
    print("after 20000 code updates of 0.13 ps a restart still rises within one 2.4 GHz period of the reference")
    oscillator = Oscillator(dataclasses.replace(params, update_phase_step_s=0.13e-12), 36, 290)
    divider = Divider(oscillator, first_rise=1e-9)
    for code in range(20000):
        oscillator.retune(code * 1e-9, 36, 290 + code % 2)
    assert oscillator.delay_s == pytest.approx(20000 * 0.13e-12, rel=1e-9)
    edge = 20000e-9 + 3e-9
    divider.holding = True
    divider.restart(edge)
    assert 0.0 <= divider.next_edge() - edge <= 2 / oscillator.frequency
    divider.restart_offset_s = 417e-12
    divider.holding = True
    divider.restart(edge + 1e-6)
    assert divider.next_edge() - (edge + 1e-6) == pytest.approx(417e-12, abs=1e-15)


def test_restart_rises_on_the_output_grid_after_the_fixed_delay(params):
    print("a restart 5.7 ns long rises on the next 2.4 GHz edge of clk_div's own grid, within 417 ps more")
    params = dataclasses.replace(params, restart_delay_s=5.7e-9)
    clock = 2 / Oscillator(params, 36, 290).frequency
    for shift in (0.0, 0.3 * clock, 0.6 * clock):
        oscillator = Oscillator(params, 36, 290)
        divider = Divider(oscillator, first_rise=1e-9)
        grid = divider.next_edge()
        edge = 100e-9 + shift
        divider.holding = True
        divider.restart(edge)
        rise = divider.next_edge()
        assert 5.7e-9 <= rise - edge < 5.7e-9 + clock
        assert rise - edge == pytest.approx(5.7e-9 + (grid - edge - 5.7e-9) % clock, abs=1e-15)


def test_time_out_rises_on_the_output_grid(params):
    print("a restart with no reference edge rises on the first 2.4 GHz edge after the timer, with no fixed delay")
    params = dataclasses.replace(params, restart_delay_s=5.7e-9)
    oscillator = Oscillator(params, 36, 290)
    divider = Divider(oscillator, first_rise=1e-9)
    clock = 2 / oscillator.frequency
    grid = divider.next_edge()
    divider.holding = True
    divider.time_out(50e-9)
    rise = divider.next_edge()
    assert 0.0 <= rise - 50e-9 < clock
    assert (rise - grid) / clock == pytest.approx(round((rise - grid) / clock), abs=1e-6)



class Handle:
    """A port as the bench sees it: a value to write, and the simulator's bits behind it to read"""

    def __init__(self, value=0):
        self.value = value
        self._handle = self

    def get_signal_val_binstr(self):
        return format(int(self.value), "b")


class AlignLogic:
    """Ports of the logic with only the sequencer's align: high from a chosen rise to the fourth rise after"""

    def __init__(self, first):
        for name in ("clk_div", "ref_in", "therm", "sign", "done", "up", "down", "mod_bit", "timeout",
                     "bank", "fine", "align", "mod_clk", "mode", "locked", "dither_level"):
            setattr(self, name, Handle())
        self.bank.value, self.fine.value = 36, 290
        self.first = first
        self.rises = 0
        self.count = 0

    def rise(self):
        self.rises += 1
        if self.rises == self.first:
            self.align.value, self.count = 1, 0
        elif self.align.value:
            self.count += 1
            if self.count == 4:
                self.align.value = 0


def restart_in_bench(params, offset_s=None, stop=300e-9):
    """Edges of a LoopBench around one restart; returns the reference edge, the rises and the first error"""
    from model.bench import LoopBench

    logic = AlignLogic(first=20)
    bench = LoopBench(logic, params)
    bench.reference.present(0.0, phase_s=0.5e-9)
    bench.next_reference = bench.reference.next_edge(0.0)
    bench.divider.restart_offset_s = offset_s
    while True:
        time = min(bench.divider.next_edge(), bench.next_reference)
        if time > stop:
            break
        if time == bench.next_reference:
            bench.reference_edge(time)
        elif not bench.divider.high:
            bench.rising_edge(time)
            logic.rise()
        else:
            bench.falling_edge(time)
    rises = bench.rise_times
    held = rises[19] + 16 / bench.oscillator.frequency
    restarting = bench.reference.next_edge(held)
    after = [rise for rise in rises if rise > restarting]
    released = after[3] + params.clear_release_s
    errors = [lateness for when, lateness in bench.errors if when > released]
    return restarting, after, errors[0]


@pytest.mark.parametrize("release_s, opened", [(0.3e-9, True), (1.2e-9, False)])
def test_first_error_after_a_restart_pairs_as_the_release_allows(params, release_s, opened):
    print(f"a 5.7 ns restart with the PFD clear {release_s * 1e9:.1f} ns past align's fall pairs "
          f"the {'fourth' if opened else 'fifth'} reference edge with the fifth rise")
    params = dataclasses.replace(params, restart_delay_s=5.7e-9, clear_release_s=release_s)
    period = 1 / 150e6
    restarting, rises, error = restart_in_bench(params)
    clock = 64 / params.bank_hz[36]
    assert 5.7e-9 <= rises[0] - restarting < 5.7e-9 + 1.01 * clock
    paired = restarting + (4 if opened else 5) * period
    assert error == pytest.approx(rises[4] - paired, abs=1e-15)
    assert (error > 5e-9) if opened else (-1e-9 < error < 0)


@pytest.mark.parametrize("release_s, opened", [(0.3e-9, False), (0.05e-9, True)])
def test_early_set_error_needs_the_clear_to_outlast_it(params, release_s, opened):
    print(f"a restart set 100 ps early reads -100 ps only if the PFD stays clear past the next reference edge "
          f"(release {release_s * 1e12:.0f} ps)")
    params = dataclasses.replace(params, clear_release_s=release_s)
    period = 1 / 150e6
    restarting, rises, error = restart_in_bench(params, offset_s=-100e-12)
    assert error == pytest.approx(rises[4] - restarting - (4 if opened else 5) * period, abs=1e-15)
    if opened:
        assert error > 6e-9
    else:
        assert error == pytest.approx(-100e-12, abs=1e-12)
