"""Loop model converter on a measured table"""

import dataclasses
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.evaluate import load_parameters  # noqa: E402
from model.physics import PhaseDetector, lock_step_s  # noqa: E402

PS = 1e-12

# Words -2 to +3: a 7 ps bin before a 6 ps one, the 15 ps zero bin, a 4 ps bin before a 7 ps one
TABLE = tuple(value * PS for value in (-20.0, -13.0, -7.0, 8.0, 12.0, 19.0))


@pytest.fixture
def params():
    hand = load_parameters(ROOT / "tests/cases/model_tt_hand.json")
    return dataclasses.replace(hand, tdc_boundaries_s=TABLE, tdc_first_word=-2, tdc_sign_boundary_s=-0.5 * PS,
                               tdc_step_s=6 * PS, tdc_offset_s=3 * PS, tdc_range_codes=64)


def words(params, lateness_ps):
    detector = PhaseDetector(params)
    return [detector.convert(value * PS) for value in lateness_ps]


def test_bins_of_unequal_widths_in_both_orders(params):
    print("-16 ps reads -2, -10 ps -1, 9 ps +1, 13 ps +2; each boundary belongs to the word above it")
    assert words(params, [-16, -12.9, -10, -7.01, 8.0, 9, 11.99, 13]) == [
        (2, False), (1, False), (1, False), (1, False), (1, True), (1, True), (1, True), (2, True)]
    detector = PhaseDetector(params)
    assert detector.convert(TABLE[1]) == (1, False) and detector.convert(TABLE[2]) == (0, False)


def test_zero_bin_and_its_sign(params):
    print("the zero bin runs from -7 to +8 ps; its sign turns at -0.5 ps, not at zero or at the offset")
    assert words(params, [-6.9, -0.6, -0.4, 0.0, 2.9, 7.9]) == [
        (0, False), (0, False), (0, True), (0, True), (0, True), (0, True)]


def test_steps_beyond_the_table(params):
    print("beyond the table the bins are 6 ps: -25.9 ps reads -3, -32.5 ps -5, 25.1 ps +4, 31.5 ps +5")
    assert words(params, [-20.1, -25.9, -26.1, -32.5]) == [(3, False), (3, False), (4, False), (5, False)]
    assert words(params, [18.9, 24.9, 25.1, 31.5]) == [(2, True), (3, True), (4, True), (5, True)]


def test_saturation_at_the_range(params):
    print("word 64 starts 61 steps past the last boundary, 385 ps; 1 ns either way saturates")
    assert words(params, [384.9, 385.1, 1000, -1000]) == [(63, True), (64, True), (64, True), (64, False)]


def test_no_table_keeps_the_uniform_converter(params):
    print("with no table, 64 ps late and a 6 ps step with 3 ps offset read +11")
    uniform = dataclasses.replace(params, tdc_boundaries_s=())
    assert words(uniform, [64, -20, 1]) == [(11, True), (3, False), (1, True)]


def test_garbled_tables_fail_at_construction(params):
    print("unsorted, repeated, short, too long, a sign outside the zero bin, no step: each refused")
    unsorted = TABLE[:2] + (TABLE[3], TABLE[2]) + TABLE[4:]
    repeated = TABLE[:3] + (TABLE[2],) + TABLE[4:]
    for changes in ({"tdc_boundaries_s": unsorted}, {"tdc_boundaries_s": repeated},
                    {"tdc_boundaries_s": TABLE[:3]}, {"tdc_first_word": 1}, {"tdc_first_word": -70},
                    {"tdc_boundaries_s": TABLE + (float("nan"),)}, {"tdc_sign_boundary_s": -8 * PS},
                    {"tdc_step_s": 0.0}):
        with pytest.raises(ValueError):
            PhaseDetector(dataclasses.replace(params, **changes))


def test_dither_delays_the_reference_and_lowers_the_word(params):
    print("9 ps reads +1; level 3 delays the reference 4.8 ps to read 0; 13 ps at level 1 reads +1, at 0 +2")
    dithered = dataclasses.replace(params, dither_delays_s=(0.0, 1.6 * PS, 3.2 * PS, 4.8 * PS))
    detector = PhaseDetector(dithered)
    assert detector.convert(9 * PS, detector.delay_of(3)) == (0, True)
    assert detector.convert(13 * PS, detector.delay_of(1)) == (1, True)
    assert detector.convert(13 * PS, detector.delay_of(0)) == (2, True)
    print("a pulse opened by clk_div 13 ps after the reference at level 2 reads +1 and records 13 ps")
    detector.reference_edge(1e-9, level=2)
    assert detector.divider_edge(1e-9 + 13 * PS) == (1, True)
    assert detector.last_lateness == pytest.approx(13 * PS)


def test_dither_levels_without_delays_fail(params):
    print("level 0 needs no delays; level 1 without delays, level 4, or three delays fail")
    undithered = dataclasses.replace(params, dither_delays_s=())
    assert PhaseDetector(undithered).delay_of(0) == 0.0
    with pytest.raises(ValueError):
        PhaseDetector(undithered).delay_of(1)
    dithered = dataclasses.replace(params, dither_delays_s=(0.0, 1.6 * PS, 3.2 * PS, 4.8 * PS))
    with pytest.raises(ValueError):
        PhaseDetector(dithered).delay_of(4)
    for delays in ((0.0, 1.6 * PS, 3.2 * PS), (1.0 * PS, 1.6 * PS, 3.2 * PS, 4.8 * PS),
                   (0.0, float("nan"), 3.2 * PS, 4.8 * PS)):
        with pytest.raises(ValueError):
            PhaseDetector(dataclasses.replace(params, dither_delays_s=delays))


def test_lock_step_is_the_width_of_the_bins_around_the_offset(params):
    print("bins +9 and +10 of 5 ps and 7 ps give 6 ps; a swapped pair too; no table gives tdc_step_s")
    for bins in ((5.0, 7.0), (7.0, 5.0)):
        edges = [-6.0 * PS] + [(8.0 + 6.0 * k) * PS for k in range(9)]
        edges += [edges[-1] + bins[0] * PS]
        edges += [edges[-1] + bins[1] * PS, edges[-1] + (bins[1] + 6.0) * PS]
        measured = dataclasses.replace(params, tdc_boundaries_s=tuple(edges), tdc_first_word=0,
                                       tdc_sign_boundary_s=0.0)
        assert lock_step_s(measured) == pytest.approx(6 * PS)
        assert lock_step_s(measured, offset=9) == pytest.approx((6 + bins[0]) / 2 * PS)
    assert lock_step_s(dataclasses.replace(params, tdc_boundaries_s=())) == pytest.approx(6 * PS)


def test_lock_offset_is_the_register_reset():
    print("the model's lock offset is the reset value of lock_offset, 10 codes")
    from model.parameters import LOCK_OFFSET_CODES
    from model.registers import BY_NAME
    assert LOCK_OFFSET_CODES == BY_NAME["lock_offset"].reset == 10
