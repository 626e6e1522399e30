import numpy as np
import pytest

from measure import (MeasureError, bin_widths, code_density, crossings, dco_coverage, frequency, period, tdc_bins,
                     read_table, stays_within, supply_power, widest_bin, word_boundaries)


def sine(hertz, cycles=20, points=64, phase=0.0):
    time = np.arange(cycles * points) / (hertz * points)
    return time, np.sin(2 * np.pi * hertz * time + phase)


# Crossings and periods

def test_frequency_of_sine_is_exact():
    time, value = sine(4.8e9)
    assert frequency(time, value, 0.0) == pytest.approx(4.8e9, rel=1e-6)


def test_rise_and_fall_edges_are_half_a_period_apart():
    time, value = sine(1e9, phase=0.3)
    rise, fall = crossings(time, value, 0.0, "rise"), crossings(time, value, 0.0, "fall")
    assert rise[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 1e9), rel=1e-4)
    assert fall[0] - rise[0] == pytest.approx(0.5e-9, rel=1e-3) or rise[0] - fall[0] == pytest.approx(0.5e-9, rel=1e-3)
    assert fall[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * 1e9), rel=1e-4)


def test_period_of_square_wave_with_duty():
    time = np.linspace(0, 100e-9, 100001)
    value = ((time % 10e-9) < 3e-9).astype(float)
    assert period(time, value, 0.5, "rise") == pytest.approx(10e-9, rel=1e-6)
    assert period(time, value, 0.5, "fall") == pytest.approx(10e-9, rel=1e-6)


def test_period_over_last_cycles_follows_a_change():
    time = np.linspace(0, 40e-9, 400001)
    step = np.where(time < 20e-9, 1e9, 2e9)
    phase = np.cumsum(step) * (time[1] - time[0])
    value = np.sin(2 * np.pi * phase)
    assert period(time, value, 0.0, count=10) == pytest.approx(0.5e-9, rel=1e-4)


def test_period_needs_two_edges():
    with pytest.raises(MeasureError):
        period([0, 1, 2], [0, 0, 0], 0.5)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


# DCO coverage

def bank_table(step=0.0035, fine_range=0.0105, start=4.5e9):
    rows = []
    for bank in range(64):
        low = start * (1 + step) ** bank
        rows += [(bank, 0, low), (bank, 511, low * (1 + fine_range))]
    return rows


def test_dco_coverage_known_answer():
    figures = dco_coverage(bank_table())
    assert figures["fmin_ghz"] == pytest.approx(4.5)
    assert figures["fmax_ghz"] == pytest.approx(4.5 * 1.0035 ** 63 * 1.0105 / 1, rel=1e-9)
    # fine range of 3 steps gives an overlap of two steps
    assert figures["overlap_pct"] == pytest.approx((1.0105 - 1.0035) / 0.0035 * 100, rel=1e-9)


def test_dco_coverage_picks_the_smallest_overlap_in_either_order():
    rows = bank_table()
    for bank in (5, 40):
        worse = [(b, f, h * (1.003 if (b == bank + 1 and f == 0) else 1)) for b, f, h in rows]
        small = dco_coverage(worse)["overlap_pct"]
        assert small < dco_coverage(rows)["overlap_pct"]
        assert dco_coverage(list(reversed(worse)))["overlap_pct"] == pytest.approx(small)


def test_dco_coverage_gap_is_negative():
    rows = [(b, f, h) for b, f, h in bank_table(fine_range=0.002)]
    assert dco_coverage(rows)["overlap_pct"] < 0


def test_dco_coverage_rejects_missing_and_repeated_codes():
    rows = bank_table()
    with pytest.raises(MeasureError):
        dco_coverage(rows[:-1])
    with pytest.raises(MeasureError):
        dco_coverage(rows + [rows[0]])
    with pytest.raises(MeasureError):
        dco_coverage([(b, f, -h if b == 3 else h) for b, f, h in rows])
    with pytest.raises(MeasureError):
        dco_coverage([(b, 1 if f == 0 else f, h) for b, f, h in rows])


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0 4.5e9\n\n0 511 4.55e9\n")
    assert read_table(good, 3) == [[0, 0, 4.5e9], [0, 511, 4.55e9]]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 nan\n")
    with pytest.raises(MeasureError):
        read_table(bad, 3)
    bad.write_text("0 0\n")
    with pytest.raises(MeasureError):
        read_table(bad, 3)
    bad.write_text("")
    with pytest.raises(MeasureError):
        read_table(bad, 3)
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt", 3)


# Converter bins

def test_widest_bin_known_answer():
    bounds = np.arange(10) * 7e-12
    bounds[5:] += 3e-12
    width, index = widest_bin(bounds)
    assert width == pytest.approx(10e-12)
    assert index == 4


def test_widest_bin_in_either_order_of_values():
    first = [0, 9, 16, 23, 30]
    last = [0, 7, 14, 21, 30]
    assert widest_bin(first) == (9, 0)
    assert widest_bin(last) == (9, 3)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        bin_widths([0, 7, 6, 14])
    with pytest.raises(MeasureError):
        bin_widths([0])
    with pytest.raises(MeasureError):
        bin_widths([0, np.nan, 14])


def test_code_density_of_uniform_sweep():
    # codes of a uniform ramp through bins 0..9, with bin 4 twice as wide
    edges = np.cumsum([0, 1, 1, 1, 1, 2, 1, 1, 1, 1, 1])
    ramp = np.linspace(0, edges[-1], 11001, endpoint=False)
    codes = np.searchsorted(edges, ramp, side="right") - 1
    density = code_density(codes, 0, 9)
    assert np.argmax(density) == 3
    assert density[3] / density[0] == pytest.approx(2.0, rel=0.01)
    with pytest.raises(MeasureError):
        code_density(np.array([0.5, 1.0]), 0, 9)
    with pytest.raises(MeasureError):
        code_density(np.array([0, 9]), 0, 9)


# Lock decision

def test_lock_needs_every_word_of_the_window_inside():
    settled = [20, 10, 6] + [3, -4, 0, 2] * 16
    assert stays_within(settled, 4, 64) == 1
    assert stays_within(settled[:-1] + [5], 4, 64) == 0
    assert stays_within(settled[:-1] + [-5], 4, 64) == 0
    assert stays_within([5] + [0] * 64, 4, 64) == 1


def test_lock_needs_a_full_window():
    with pytest.raises(MeasureError):
        stays_within([0] * 63, 4, 64)


# Power

def test_supply_power_sign_and_sum():
    # ngspice reports a source's current flowing into its + node, negative when it delivers
    assert supply_power({"vcc": -0.02, "vdd": -0.005}, {"vcc": 2.5, "vdd": 1.2}) == pytest.approx(0.056)
    assert supply_power({"vdd": 0.001}, {"vdd": 1.2}) == pytest.approx(-0.0012)
    with pytest.raises(MeasureError):
        supply_power({"vcc": -0.02}, {"vdd": 1.2})
    with pytest.raises(MeasureError):
        supply_power({"vcc": float("nan")}, {"vcc": 2.5})


# Converter bins from conversions, boundaries and taps

def taps_for(steps):
    """Tap rows whose predicted boundaries rise by the given steps"""
    rows, boundary = [], 0.0
    for stage in range(64):
        rows.append((stage, 100e-12 + boundary + stage * 30e-12, stage * 30e-12 + 100e-12))
        if stage < 63:
            boundary += steps[stage]
    return rows


# boundaries -2 to +4 of a converter with a 13 ps zero bin set off towards positive widths
KNOWN = [(-2, -19e-12), (-1, -12e-12), (0, -4e-12), (1, 9e-12), (2, 16e-12), (3, 24e-12), (4, 31e-12)]


def converter(width, bounds=KNOWN):
    """Word of the known converter at a width inside its boundaries"""
    return max(word for word, boundary in bounds if width >= boundary) if width >= bounds[0][1] else bounds[0][0] - 1


def test_boundaries_of_a_known_converter_in_either_order():
    widths = np.arange(-21.5e-12, 33e-12, 1e-12)
    rows = [(width, converter(width)) for width in widths]
    for order in (rows, list(reversed(rows))):
        print(f"{len(order)} conversions 1 ps apart")
        found = word_boundaries(order)
        assert sorted(found) == [-2, -1, 0, 1, 2, 3, 4]
        for word, boundary in KNOWN:
            assert found[word][0] == pytest.approx(boundary, abs=0.5e-12)
            assert found[word][1] < boundary <= found[word][2]


def test_two_boundaries_in_one_bracket_share_it():
    found = word_boundaries([(0.0, 0), (3e-12, 2), (6e-12, 3)])
    assert found[1] == found[2] == (1.5e-12, 0.0, 3e-12)
    assert found[3][0] == pytest.approx(4.5e-12)


def test_boundaries_reject_falling_words_and_bad_rows():
    print("word falls as the width rises")
    with pytest.raises(MeasureError):
        word_boundaries([(0.0, 0), (2e-12, 1), (4e-12, 0), (6e-12, 1)])
    print("one conversion, one word, an empty list, a fractional word, a width that is not finite")
    for rows in ([(0.0, 0)], [(0.0, 1), (5e-12, 1)], [], [(0.0, 0), (2e-12, 1.5)], [(float("nan"), 0), (2e-12, 1)]):
        with pytest.raises(MeasureError):
            word_boundaries(rows)
    print("two words at one width")
    with pytest.raises(MeasureError):
        word_boundaries([(1e-12, 0), (1e-12, 1)])


def test_zero_bin_and_unequal_bins_are_measured():
    bins = tdc_bins(taps_for([7e-12] * 63), KNOWN)
    print({word: round(width * 1e12, 3) for word, (width, measured) in bins.items() if measured})
    assert bins[0] == (pytest.approx(13e-12), True)
    assert bins[-1] == (pytest.approx(8e-12), True)
    assert bins[1] == (pytest.approx(7e-12), True)
    assert bins[2] == (pytest.approx(8e-12), True)
    assert bins[-2] == (pytest.approx(7e-12), True)
    assert bins[4] == (pytest.approx(7e-12), False)
    assert bins[-3] == (pytest.approx(7e-12), False)
    assert sum(measured for _, measured in bins.values()) == 6
    assert len(bins) == 127


def test_swapped_sign_moves_the_wide_bin():
    mirrored = sorted((1 - word, -boundary) for word, boundary in KNOWN)
    bins = tdc_bins(taps_for([7e-12] * 63), mirrored)
    assert bins[0][0] == pytest.approx(13e-12)
    assert bins[1][0] == pytest.approx(8e-12) and bins[-1][0] == pytest.approx(7e-12)
    assert bins[-2][0] == pytest.approx(8e-12) and bins[2][0] == pytest.approx(7e-12)


def test_widest_bin_is_found_in_either_order():
    for wide, wider in ((10, 50), (50, 10)):
        steps = [7e-12] * 63
        steps[wide - 1] = 15e-12
        steps[wider - 1] = 17e-12
        bins = tdc_bins(taps_for(steps), KNOWN)
        widest = max(bins, key=lambda word: bins[word][0])
        print(f"bins {wide} (15 ps) and {wider} (17 ps): widest {widest:+d}")
        assert abs(widest) == wider
        assert bins[widest] == (pytest.approx(17e-12), False)
        assert bins[-wide][0] == pytest.approx(15e-12)
    for narrow, wide in ((-1, 1), (1, -1)):
        bounds = dict(KNOWN)
        bounds[narrow + (narrow > 0)] += 2e-12 if narrow > 0 else -2e-12
        bins = tdc_bins(taps_for([7e-12] * 63), sorted(bounds.items()))
        print(f"measured bin {narrow:+d} 2 ps wider")
        assert bins[narrow][0] > bins[wide][0]


def test_bins_reject_a_gap_falling_boundaries_and_missing_input():
    taps = taps_for([7e-12] * 63)
    print("a gap at word +2")
    with pytest.raises(MeasureError):
        tdc_bins(taps, [row for row in KNOWN if row[0] != 2])
    print("boundaries +2 and +3 swapped")
    swapped = dict(KNOWN)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasureError):
        tdc_bins(taps, sorted(swapped.items()))
    print("no boundaries, no zero bin edge, a word twice, a word beyond the lines")
    for bounds in ([], KNOWN[3:], KNOWN + [(2, 17e-12)], KNOWN + [(65, 1e-9)]):
        with pytest.raises(MeasureError):
            tdc_bins(taps, bounds)
    print("a tap row missing, a stage twice, a predicted bin of no width")
    with pytest.raises(MeasureError):
        tdc_bins(taps[:-1], KNOWN)
    with pytest.raises(MeasureError):
        tdc_bins(taps + [(3, 0.0, 0.0)], KNOWN)
    steps = [7e-12] * 63
    steps[30] = -1e-12
    with pytest.raises(MeasureError):
        tdc_bins(taps_for(steps), KNOWN)
