"""Block fit readings"""

import math
import pathlib
import random
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import bridge_fit  # noqa: E402
import converter_fit  # noqa: E402
import dco_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# Tank frequency

def sine(hertz, stop_s, step_s=4e-12, phase=0.3):
    time = np.arange(0, stop_s, step_s)
    return time, np.sin(2 * np.pi * hertz * time + phase)


def test_tank_frequency_of_a_known_sine():
    time, tank = sine(4.8e9, 3.6e-9)
    assert dco_fit.tank_frequency(time, tank, 1.0e-9) == pytest.approx(4.8e9, rel=2e-6)


def test_tank_frequency_counts_rises_only():
    time, tank = sine(4.3e9, 3.6e-9)
    assert dco_fit.tank_frequency(time, np.abs(tank) - 0.5, 0.0) != pytest.approx(4.3e9, rel=0.1)
    assert dco_fit.tank_frequency(time, tank, 0.0) == pytest.approx(4.3e9, rel=2e-6)


def test_tank_frequency_needs_edges():
    time, tank = sine(4.8e9, 1.2e-9)
    with pytest.raises(MeasureError):
        dco_fit.tank_frequency(time, tank, 1.0e-9)
    with pytest.raises(MeasureError):
        dco_fit.tank_frequency(time, np.full_like(time, np.nan), 0.0)


def test_raw_tank_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        dco_fit.raw_tank(path)
    with pytest.raises(OSError):
        dco_fit.raw_tank(tmp_path / "missing.raw")


# Bank table and fine gain

def tank_hz(bank, fine=256):
    inductance, fixed, unit, varactor = 1e-9, 0.80e-12, 5.3e-15, 0.021e-15
    return 1 / (2 * math.pi * math.sqrt(inductance * (fixed + unit * (63 - bank) - varactor * (fine - 256))))


def test_bank_table_of_a_known_tank():
    measured = {bank: tank_hz(bank) for bank in (0, 21, 34, 35, 36, 37, 38, 42, 63)}
    table = dco_fit.bank_table(measured)
    assert len(table) == 64
    assert table[36] == measured[36]
    for bank in (5, 30, 50, 62):
        assert table[bank] == pytest.approx(tank_hz(bank), rel=1e-9)
    assert dco_fit.nearest_bank(table, tank_hz(40) * 1.0001) == 40


def test_bank_table_extrapolates_past_the_measured_banks():
    table = dco_fit.bank_table({bank: tank_hz(bank) for bank in (10, 20, 30)})
    assert table[0] == pytest.approx(tank_hz(0), rel=1e-9)
    assert table[63] == pytest.approx(tank_hz(63), rel=1e-9)


def test_bank_table_refuses_a_bank_that_does_not_raise_the_frequency():
    with pytest.raises(MeasureError):
        dco_fit.bank_table({10: tank_hz(20), 20: tank_hz(10)})
    with pytest.raises(MeasureError):
        dco_fit.bank_table({10: tank_hz(10)})


def test_fine_fit_of_a_known_gain_and_curvature():
    def code(fine):
        return 4.8e9 + 120e3 * (fine - 256) - 3.0 * (fine - 256) ** 2
    gain, curvature = dco_fit.fine_fit(code(128), code(256), code(384))
    assert gain == pytest.approx(120e3, rel=1e-9)
    assert curvature == pytest.approx(-3.0, rel=1e-6)
    with pytest.raises(MeasureError):
        dco_fit.fine_fit(code(384), code(256), code(128))


def test_fine_gains_scale_as_the_cube_of_frequency():
    table = {35: 4.7e9, 36: 4.8e9, 37: 4.9e9}
    gains = dco_fit.fine_gains(table, 36, 120e3)
    assert gains[36] == 120e3
    assert gains[37] == pytest.approx(120e3 * (4.9 / 4.8) ** 3)
    assert gains[35] < gains[36] < gains[37]


# Code update

def edges(hertz, stop_s, shift=lambda time: 0.0):
    nominal = np.arange(0, stop_s, 1 / hertz) + 0.05e-9
    return nominal, nominal + np.array([shift(time) for time in nominal])


def update_shift(per_code, disturbances, delay, events=dco_fit.UPDATE_EVENTS, reference=dco_fit.UPDATE_REFERENCE):
    """Edge shift of a run through the updates: drift of each code, a settled disturbance, the last step delayed"""
    def shift(time):
        total, code = 0.0, reference
        for index, (when, new) in enumerate(events):
            if time <= when:
                break
            instant = when + (delay if index == len(events) - 1 else 0.0)
            total -= (new - code) * per_code * max(0.0, time - instant)
            if index < len(disturbances):
                total += disturbances[index]
            code = new
        return total
    return shift


def test_update_figures_of_known_edge_sequences():
    per_code, disturbances, delay = 25e-6, [1.2e-12, 0.02e-12], 0.3e-9
    reference, stepped = edges(4.8e9, dco_fit.UPDATE_STOP_S, update_shift(per_code, disturbances, delay))
    times, shifts = dco_fit.edge_shift(reference, stepped)
    found = dco_fit.update_figures(times, shifts, dco_fit.UPDATE_EVENTS, dco_fit.UPDATE_REFERENCE, per_code, dco_fit.UPDATE_STOP_S)
    assert found["disturbances_s"] == pytest.approx(disturbances, abs=1e-16)
    assert found["delay_s"] == pytest.approx(delay, rel=1e-3)
    assert found["fraction"] == pytest.approx(64 * per_code, rel=1e-3)

    # a step down shows a falling frequency
    times, shifts = dco_fit.edge_shift(stepped, reference)
    with pytest.raises(MeasureError):
        dco_fit.update_figures(times, shifts, dco_fit.UPDATE_EVENTS, dco_fit.UPDATE_REFERENCE, per_code, dco_fit.UPDATE_STOP_S)


def test_update_figures_refuse_runs_that_differ_before_the_update():
    reference, _ = edges(4.8e9, dco_fit.UPDATE_STOP_S)
    times, shifts = dco_fit.edge_shift(reference, reference + 1e-12)
    with pytest.raises(MeasureError):
        dco_fit.update_figures(times, shifts, dco_fit.UPDATE_EVENTS, dco_fit.UPDATE_REFERENCE, 25e-6, dco_fit.UPDATE_STOP_S)


def test_edge_shift_refuses_unpaired_runs():
    reference, _ = edges(4.8e9, 5e-9)
    with pytest.raises(MeasureError):
        dco_fit.edge_shift(reference, reference[:-5])


# Converter

def conversion_vectors(pairs, vdd=1.2, slot=5e-9, step=1e-12):
    """Waveforms of conversions (width, count, positive): edges, done and the thermometer outputs"""
    time = np.arange(0, slot * len(pairs), step)
    vectors = {"time": time, "v(ref)": np.zeros_like(time), "v(div)": np.zeros_like(time),
               "v(done)": np.zeros_like(time), "v(sign)": np.zeros_like(time)}
    vectors |= {f"v(therm{bit})": np.zeros_like(time) for bit in range(64)}
    for index, (width, count, positive) in enumerate(pairs):
        start = index * slot + 1e-9
        inside = (time >= index * slot) & (time < (index + 1) * slot)
        vectors["v(ref)"][inside & (time >= start + max(0, -width)) & (time < start + 2e-9)] = vdd
        vectors["v(div)"][inside & (time >= start + max(0, width)) & (time < start + 2e-9)] = vdd
        held = inside & (time >= start + 2.5e-9)
        vectors["v(done)"][held & (time < start + 3.5e-9)] = vdd
        vectors["v(sign)"][held] = vdd if positive else 0
        for bit in range(count):
            vectors[f"v(therm{bit})"][held] = vdd
    return vectors


def test_conversions_read_width_and_signed_word():
    print("three conversions read +5, +39 and -38, done 2.5 ns after the later edge")
    vectors = conversion_vectors([(30e-12, 5, True), (250e-12, 39, True), (-250e-12, 38, False)])
    found = converter_fit.conversions(vectors, 3, 1.2)
    assert [item.word for item in found] == [5, 39, -38]
    assert [item.positive for item in found] == [True, True, False]
    assert [item.width for item in found] == pytest.approx([30e-12, 250e-12, -250e-12], abs=2e-12)
    assert [item.latency for item in found] == pytest.approx([2.47e-9, 2.25e-9, 2.25e-9], abs=2e-12)


def test_conversions_fail_when_a_read_comes_after_the_next_pair():
    print("a done that rises 50 ps before the next pair, or before its own pair, fails")
    vectors = conversion_vectors([(30e-12, 5, True), (250e-12, 39, True)])
    time = vectors["time"]
    late = vectors | {"v(done)": np.where(((time >= 5.95e-9) & (time < 6.2e-9)) | ((time >= 8.5e-9) & (time < 9.5e-9)), 1.2, 0.0)}
    with pytest.raises(MeasureError):
        converter_fit.conversions(late, 2, 1.2)
    early = vectors | {"v(done)": np.where((time >= 0.5e-9) & (time < 0.6e-9), 1.2, vectors["v(done)"])}
    with pytest.raises(MeasureError):
        converter_fit.conversions(early, 2, 1.2)


def test_conversions_fail_when_done_never_rises():
    vectors = conversion_vectors([(30e-12, 5, True), (250e-12, 39, True)])
    vectors["v(done)"][:] = 0
    with pytest.raises(MeasureError):
        converter_fit.conversions(vectors, 2, 1.2)
    vectors = conversion_vectors([(30e-12, 5, True)])
    del vectors["v(therm7)"]
    with pytest.raises(MeasureError):
        converter_fit.conversions(vectors, 1, 1.2)


def test_conversions_fail_when_the_run_ends_before_a_read():
    vectors = conversion_vectors([(30e-12, 5, True), (250e-12, 39, True)])
    end = np.searchsorted(vectors["time"], 8.55e-9)
    vectors = {name: values[:end] for name, values in vectors.items()}
    with pytest.raises(MeasureError):
        converter_fit.conversions(vectors, 2, 1.2)


def test_clock_to_output_of_known_edges():
    time = np.arange(0, 2e-9, 1e-12)
    vectors = {"time": time, "v(register_clock)": np.where(time > 0.5e-9, 1.2, 0.0),
               "v(register_q)": np.where(time > 0.7e-9, 1.2, 0.0)}
    assert converter_fit.clock_to_output(vectors, 1.2) == pytest.approx(0.2e-9, abs=1e-12)
    swapped = {"time": time, "v(register_clock)": vectors["v(register_q)"], "v(register_q)": vectors["v(register_clock)"]}
    with pytest.raises(MeasureError):
        converter_fit.clock_to_output(swapped, 1.2)


def test_tdc_fit_of_a_known_step_and_offset():
    step, offset = 6.4e-12, 2.0e-12
    widths = [30e-12, 250e-12, -250e-12, -30e-12]
    found = [converter_fit.Conversion(width, int(round((width + offset) / step)), width > 0, 3e-9) for width in widths]
    fitted_step, fitted_offset = converter_fit.tdc_fit(found)
    assert fitted_step == pytest.approx(step, rel=0.02)
    assert fitted_offset == pytest.approx(offset, abs=step / 2)
    assert converter_fit.sign_steps(found)["positive"] == pytest.approx(step, rel=0.03)
    assert converter_fit.sign_steps(found)["across"] == pytest.approx(step, rel=0.03)


def test_tdc_fit_refuses_a_wrong_sign_or_one_sign():
    with pytest.raises(MeasureError):
        converter_fit.tdc_fit([(30e-12, 5), (250e-12, 39), (-250e-12, 39)])
    with pytest.raises(MeasureError):
        converter_fit.tdc_fit([(30e-12, 5), (250e-12, 39)])


def test_converter_range_from_the_netlist():
    ports = " ".join(f"therm{bit}" for bit in reversed(range(64)))
    assert converter_fit.converter_range(f".subckt vernier_tdc up down {ports} sign done vdd gnd\n.ends\n") == 64
    with pytest.raises(MeasureError):
        converter_fit.converter_range(".subckt pfd ref div clear up down vdd gnd\n.ends\n")



# Converter boundaries: words -3 to +15 of a converter with a 15 ps zero bin, a narrow bin beside a
# wide one in both orders on both sides, and steps of 6 ps beyond
SYNTHETIC_FIRST = -3
SYNTHETIC_S = tuple(value * 1e-12 for value in (
    -25.0, -17.5, -13.0, -7.0, 8.0, 11.5, 19.0, 24.3, 31.0, 36.4, 43.0, 48.6, 55.0, 60.2, 67.0, 72.5, 79.0, 85.1, 91.0))
SYNTHETIC_SIGN_S = -1.0e-12
SYNTHETIC_WORDS = range(SYNTHETIC_FIRST, SYNTHETIC_FIRST + len(SYNTHETIC_S))


def synthetic(width):
    """Conversion of the synthetic converter"""
    low, high = SYNTHETIC_S[0], SYNTHETIC_S[-1]
    if width < low:
        word = SYNTHETIC_FIRST - math.ceil((low - width) / 6e-12)
    elif width >= high:
        word = SYNTHETIC_FIRST + len(SYNTHETIC_S) - 1 + math.floor((width - high) / 6e-12)
    else:
        word = SYNTHETIC_FIRST - 1 + int(np.searchsorted(SYNTHETIC_S, width, side="right"))
    return converter_fit.Conversion(width, word, word > 0 or (word == 0 and width > SYNTHETIC_SIGN_S), 3e-9)


def sweep(low, high, step):
    return [synthetic(width) for width in np.arange(low, high, step)]


def test_boundary_table_of_a_known_converter():
    print("a 0.25 ps sweep finds every boundary within 0.25 ps, the zero bin 15 ps wide")
    pairs = [(item.width, item.word) for item in sweep(-31e-12, 96e-12, 0.25e-12)]
    table = converter_fit.boundary_table(pairs, SYNTHETIC_WORDS)
    assert table["first_word"] == SYNTHETIC_FIRST
    assert table["boundaries_s"] == pytest.approx(SYNTHETIC_S, abs=0.13e-12)
    for (below, above), boundary in zip(table["brackets_s"], SYNTHETIC_S):
        assert below < boundary <= above and above - below < 0.26e-12
    zero = table["boundaries_s"][1 - SYNTHETIC_FIRST] - table["boundaries_s"][-SYNTHETIC_FIRST]
    assert zero == pytest.approx(15e-12, abs=0.26e-12)


def test_boundary_table_takes_conversions_in_any_order():
    print("the same table from the sweep shuffled and reversed; narrow-wide and wide-narrow bins kept")
    pairs = [(item.width, item.word) for item in sweep(-31e-12, 96e-12, 0.5e-12)]
    table = converter_fit.boundary_table(pairs, SYNTHETIC_WORDS)
    shuffled = list(pairs)
    random.Random(4).shuffle(shuffled)
    assert converter_fit.boundary_table(shuffled, SYNTHETIC_WORDS) == table
    assert converter_fit.boundary_table(pairs[::-1], SYNTHETIC_WORDS) == table
    bins = np.diff(table["boundaries_s"])
    assert bins[0] > 1.5 * bins[1] and bins[1] < bins[2] and 2 * bins[4] < bins[5]


def test_boundary_table_refuses_garbled_conversions():
    print("swapped words, one sign only, a missed code, no conversions, a bad pair, a 1 ps crossing: each fails")
    pairs = [(item.width, item.word) for item in sweep(-31e-12, 96e-12, 0.5e-12)]
    swapped = list(pairs)
    swapped[60], swapped[100] = (swapped[60][0], swapped[100][1]), (swapped[100][0], swapped[60][1])
    missed = [(width, word) for width, word in pairs if word != -2]
    for garbled in (swapped, [pair for pair in pairs if pair[0] > 0], missed, [], pairs + [(12e-12, 1.5)],
                    pairs + [(float("nan"), 3)], pairs + [(12e-12, 2, True)], pairs + [(12e-12, None)],
                    pairs + [(12e-12, 5)], pairs + [(9e-12, 0)]):
        with pytest.raises(MeasureError):
            converter_fit.boundary_table(garbled, SYNTHETIC_WORDS)


def test_boundary_table_takes_a_crossing_within_the_read_noise():
    print("0 read at 8.8 ps and +1 at 8.5 ps: the boundary of +1 is 8.65 ps, its bracket 0.3 ps")
    pairs = [(item.width, item.word) for item in sweep(-31e-12, 96e-12, 0.5e-12)] + [(8.8e-12, 0)]
    table = converter_fit.boundary_table(pairs, SYNTHETIC_WORDS)
    assert table["boundaries_s"][1 - SYNTHETIC_FIRST] == pytest.approx(8.65e-12, abs=1e-15)
    assert table["brackets_s"][1 - SYNTHETIC_FIRST] == pytest.approx((8.5e-12, 8.8e-12), abs=1e-15)
    assert converter_fit.widest_bracket(table)[0] == pytest.approx(0.5e-12, abs=1e-15)


def test_sign_bracket_of_a_known_sign_decision():
    print("the sign turns at -1 ps inside the zero bin; read back in the other order it fails")
    found = sweep(-31e-12, 96e-12, 0.25e-12)
    below, above = converter_fit.sign_bracket(found)
    assert below < SYNTHETIC_SIGN_S <= above and above - below < 0.26e-12
    table = converter_fit.boundary_table([(item.width, item.word) for item in found], SYNTHETIC_WORDS)
    assert converter_fit.sign_boundary((below, above), table) == pytest.approx(SYNTHETIC_SIGN_S, abs=0.13e-12)
    assert converter_fit.sign_boundary((-9e-12, -6.5e-12), table) == pytest.approx(SYNTHETIC_S[3], abs=0.13e-12)
    flipped = [item._replace(positive=not item.positive) if item.word == 0 else item for item in found]
    one_sign = [item for item in found if item.width > 0]
    contrary = found + [converter_fit.Conversion(30e-12, 4, False, 3e-9)]
    for garbled in (flipped, one_sign, contrary):
        with pytest.raises(MeasureError):
            converter_fit.sign_bracket(garbled)


def test_next_widths_split_brackets_to_their_aims():
    print("one pass left: a 6 ps bracket of a far boundary takes one width, of the zero bin's edge and of Lock's five")
    found = [synthetic(width) for width in (-10e-12, -4e-12, 2e-12, 14e-12, 20e-12, 26e-12, 32e-12, 38e-12, 44e-12,
                                            50e-12, 56e-12, 62e-12, 68e-12, 74e-12, 80e-12, 86e-12, 92e-12)]
    widths = converter_fit.next_widths(found, 6e-12, 1)
    assert [width for width in widths if 20e-12 < width < 26e-12] == pytest.approx([23e-12])
    assert len([width for width in widths if -10e-12 < width < -4e-12]) == 5
    assert len([width for width in widths if 62e-12 < width < 68e-12]) == 5
    assert len([width for width in widths if 80e-12 < width < 86e-12]) == 1
    assert min(widths) > -10e-12 and max(widths) < 92e-12
    with pytest.raises(MeasureError):
        converter_fit.next_widths(found, 6e-12, 0)


def test_next_widths_split_a_bracket_that_hides_a_word():
    print("+1 at 11.5 ps and +3 at 15.3 ps hide the 3 ps bin of +2: two passes left split it in two, one in four")
    edges = [value * 1e-12 for value in (-7.0, 8.0, 12.0, 15.0, 19.0, 25.0)]

    def conversion(width):
        word = int(np.searchsorted(edges, width, side="right")) - 1
        return converter_fit.Conversion(width, word, word > 0 or (word == 0 and width > -1e-12), 3e-9)
    found = [conversion(value * 1e-12) for value in (-10.0, -4.0, 2.0, 9.0, 11.5, 15.3, 20.0, 24.0, 28.0)]
    assert [item.word for item in found[4:6]] == [1, 3]
    words = range(0, 6)
    assert [width for width in converter_fit.next_widths(found, 6e-12, 2, words) if 11.5e-12 < width < 15.3e-12] == \
        pytest.approx([13.4e-12], abs=1e-16)
    assert len([width for width in converter_fit.next_widths(found, 6e-12, 1, words)
                if 11.5e-12 < width < 15.3e-12]) == 3
    assert {"+2", "+3"} <= set(converter_fit.unmet(found, words))


def test_coarse_widths_span_the_table_at_the_spacing():
    print("a 6 ps step and 1 ps offset: widths 4 ps apart or less from -10 ps to 92 ps")
    widths = converter_fit.coarse_widths(6e-12, 1e-12)
    assert widths[0] == pytest.approx(-10e-12) and widths[-1] == pytest.approx(92e-12)
    assert max(np.diff(widths)) <= converter_fit.COARSE_SPACING_S + 1e-18
    assert len(widths) == math.ceil(102 / 4) + 1


def test_boundary_search_on_a_known_converter():
    print("coarse sweep from a 6.3 ps step and two refining passes: every boundary within its aim")
    def run(name, widths):
        return [synthetic(width) for width in widths]
    found, counts = converter_fit.boundary_search(run, 6.3e-12, 0.5e-12)
    assert converter_fit.unmet(found) == []
    table = converter_fit.boundary_table([(item.width, item.word) for item in found])
    assert table["first_word"] == 0 and len(table["boundaries_s"]) == 16
    known = SYNTHETIC_S[-SYNTHETIC_FIRST:]
    for word, (below, above), boundary in zip(converter_fit.BOUNDARY_WORDS, table["brackets_s"], known):
        assert below < boundary <= above
        assert above - below <= converter_fit.aim(word) + 1e-15
    near = [above - below for word, (below, above) in zip(converter_fit.BOUNDARY_WORDS, table["brackets_s"])
            if word in (0, 1, 9, 10, 11)]
    assert len(near) == 5 and max(near) <= 1e-12 + 1e-15
    below, above = converter_fit.sign_bracket(found)
    assert below < SYNTHETIC_SIGN_S <= above and above - below <= converter_fit.SIGN_BRACKET_S
    print(f"passes of {counts} conversions")
    assert len(counts) == converter_fit.REFINE_PASSES + 1 and sum(counts) <= 45


def test_boundary_search_fails_when_its_passes_end_short():
    print("from a 1 ps step guess the passes never reach the top boundaries, which fails")
    def run(name, widths):
        return [synthetic(width) for width in widths]
    with pytest.raises(MeasureError):
        converter_fit.boundary_search(run, 1e-12, 0.5e-12)


def test_landing_error_of_a_lead_that_is_too_long():
    print("30, 250 and -250 ps read 9.7, 9.6 and 9.6 ps wide of the mark: the lead is 9.63 ps too long")
    asked = (30e-12, 250e-12, -250e-12)
    found = [converter_fit.Conversion(width + error, 1, width > 0, 3e-9)
             for width, error in zip(asked, (9.7e-12, 9.6e-12, 9.6e-12))]
    assert converter_fit.landing_error(found, asked) == pytest.approx(9.6333e-12, abs=1e-16)
    early = [item._replace(width=item.width - 2 * 9.65e-12) for item in found]
    assert converter_fit.landing_error(early, asked) == pytest.approx(-9.6667e-12, abs=1e-16)
    swapped = [found[0], found[2], found[1]]
    for garbled, widths in ((swapped, asked), (found[:2], asked), ([], ()),
                            ([found[0]._replace(width=math.nan)] + found[1:], asked)):
        with pytest.raises(MeasureError):
            converter_fit.landing_error(garbled, widths)


def test_slowest_done_in_either_order():
    print("the slowest done is 4.1 ns whichever conversion it is")
    found = [converter_fit.Conversion(30e-12, 4, True, latency) for latency in (3.9e-9, 4.1e-9, 4.0e-9)]
    assert converter_fit.slowest_done(found) == pytest.approx(4.1e-9)
    assert converter_fit.slowest_done(found[::-1]) == pytest.approx(4.1e-9)
    with pytest.raises(MeasureError):
        converter_fit.slowest_done([])


def test_widest_bracket_in_either_order():
    print("the widest bracket is 1.5 ps at word +1, read forwards or backwards")
    table = {"first_word": -1, "boundaries_s": (-5e-12, 1e-12, 8e-12),
             "brackets_s": ((-5.5e-12, -4.5e-12), (0.25e-12, 1.75e-12), (7.5e-12, 8.5e-12))}
    assert converter_fit.widest_bracket(table) == (pytest.approx(1.5e-12), 0)
    backwards = {"first_word": -1, "boundaries_s": (-5e-12, 1e-12, 8e-12),
                 "brackets_s": ((-5.75e-12, -4.25e-12), (0.5e-12, 1.5e-12), (7.6e-12, 8.4e-12))}
    assert converter_fit.widest_bracket(backwards) == (pytest.approx(1.5e-12), -1)


def bridge_law(hertz, balance):
    ratio = np.asarray(hertz) / balance
    return np.arctan((1 / ratio - ratio) / 3)


def test_bridge_fit_of_the_bridge_law():
    hertz = np.linspace(0.7, 1.35, 131) * 9.375e6
    slope, balance = bridge_fit.bridge_fit(hertz, bridge_law(hertz, 8.8e6))
    assert balance == pytest.approx(8.8e6, rel=1e-4)
    assert slope == pytest.approx(-2 / 3, rel=0.02)
    with pytest.raises(MeasureError):
        bridge_fit.bridge_fit(hertz, -bridge_law(hertz, 8.8e6))
    with pytest.raises(MeasureError):
        bridge_fit.bridge_fit(hertz, bridge_law(hertz, 20e6))


def modulator_waves(levels, low=-0.056, high=0.064, vdd=1.2, period=1 / 9.375e6, points=64):
    """Clock, bit and first-integrator waveforms of a known bit sequence"""
    time = np.arange(-0.25 * period, (len(levels) + 1.5) * period, period / points)
    phase = (time / period) % 1
    clock = np.where(phase < 0.5, vdd, 0.0)
    cycle = np.maximum(np.floor(time / period).astype(int), 0)
    bit = np.array([vdd * levels[min(index, len(levels) - 1)] for index in cycle])
    first = np.zeros_like(time)
    state = 0.0
    for index in range(len(levels) + 2):
        inside = cycle == index
        step = high if levels[min(index, len(levels) - 1)] else low
        first[inside] = state + step * phase[inside]
        state += step
    first[time < 0] = 0.0
    return time, first, clock, bit


def test_balance_mean_of_a_known_bitstream():
    levels = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1]
    time, first, clock, bit = modulator_waves(levels)
    steps = bridge_fit.charge_steps(time, first, clock, bit, 1.2, 0)[:len(levels)]
    assert [level for level, _ in steps] == levels
    assert bridge_fit.balance_mean(steps) == pytest.approx(0.056 / 0.120, rel=0.01)
    assert bridge_fit.balance_mean([(1 - level, change) for level, change in steps]) != pytest.approx(0.056 / 0.120, rel=0.05)
    assert bridge_fit.bit_mean(time, bit, clock, 1.2, 0, 8) == pytest.approx(np.mean(levels[:8]))


def test_balance_mean_at_a_rail_and_with_no_periods():
    assert bridge_fit.balance_mean([(1, 0.06), (1, 0.05)]) == 1.0
    assert bridge_fit.balance_mean([(0, -0.06), (0, -0.05)]) == 0.0
    assert bridge_fit.balance_mean([(0, 0.02), (1, 0.06)]) == 0.0
    with pytest.raises(MeasureError):
        bridge_fit.balance_mean([])


def test_modulator_fit_of_a_known_line_in_either_order():
    phases = [0.0, 0.1, -0.1]
    means = [0.47 - 1.28 * phase for phase in phases]
    assert bridge_fit.modulator_fit(phases, means) == pytest.approx((-1.28, 0.47))
    assert bridge_fit.modulator_fit(phases[::-1], means[::-1]) == pytest.approx((-1.28, 0.47))
    with pytest.raises(MeasureError):
        bridge_fit.modulator_fit([0.1, 0.1], [0.4, 0.5])

    # a rail is left out while two means stay off the rails, and kept when none do
    assert bridge_fit.modulator_fit([0.0, 0.1, -0.4], [0.47, 0.342, 1.0]) == pytest.approx((-1.28, 0.47))
    assert bridge_fit.modulator_fit([0.0, 0.1, -0.1], [1.0, 1.0, 0.0])[0] > 0
    with pytest.raises(MeasureError):
        bridge_fit.modulator_fit([0.0, 0.1], [0.4, 1.5])


def test_device_densities_keep_totals_only():
    vectors = {"frequency": np.array([1.0]), "onoise_spectrum": np.array([5.0]), "inoise_spectrum": np.array([1.0]),
               "onoise_n.xbridge.xrsp1.nr1": np.array([3.0]), "onoise_n.xbridge.xrsp1.nr1_body": np.array([2.0]),
               "onoise_n.xmodulator.xm1a.nsg13_lv_pmos": np.array([4.0]),
               "onoise_n.xmodulator.xm1a.nsg13_lv_pmos_flicker": np.array([1.0])}
    assert set(bridge_fit.device_densities(vectors)) == {"xbridge.xrsp1.nr1", "xmodulator.xm1a.nsg13_lv_pmos"}
    with pytest.raises(MeasureError):
        bridge_fit.device_densities({"onoise_spectrum": np.array([5.0])})


def test_noise_estimate_folds_the_odd_harmonics():
    density, gain, amplitude, hertz = 30e-9, 0.1, 0.5, 9.375e6
    ahead = {"xbridge.xrsp1.nr1": np.full(9, density * gain)}
    behind = {"xmodulator.xm1a.nsg13_lv_pmos": np.array([0.0])}
    per_bit, _, _ = bridge_fit.noise_estimate(ahead, [gain] * 9, behind, 1.0, amplitude, hertz)
    folded = 2 * density ** 2 * sum(1 / harmonic ** 2 for harmonic in (1, 3, 5, 7, 9)) / amplitude ** 2
    assert per_bit == pytest.approx(math.sqrt(folded * hertz / 2), rel=1e-9)

    # devices behind the chopper count at baseband only
    behind = {"xmodulator.xm1a.nsg13_lv_pmos": np.array([density * 2.0])}
    ahead = {"xbridge.xrsp1.nr1": np.zeros(9)}
    per_bit, _, _ = bridge_fit.noise_estimate(ahead, [gain] * 9, behind, 2.0, amplitude, hertz)
    assert per_bit == pytest.approx(math.sqrt((math.pi / 2) ** 2 * density ** 2 / amplitude ** 2 * hertz / 2), rel=1e-9)
    with pytest.raises(MeasureError):
        bridge_fit.noise_estimate(ahead, [gain] * 9, behind, 2.0, 0.0, hertz)


def test_echoed_reads_a_bridge_log():
    text = (CASES / "fits_bridge.log").read_text()
    hertz, angles = bridge_fit.echoed(text, "bridge_hertz"), bridge_fit.echoed(text, "bridge_angle")
    slope, balance = bridge_fit.bridge_fit(hertz, angles)
    assert -0.8 < slope < -0.55
    assert 8.0e6 < balance < 11.0e6


def test_echoed_fails_on_a_garbled_or_missing_log():
    with pytest.raises(MeasureError):
        bridge_fit.echoed((CASES / "fits_garbled.log").read_text(), "bridge_angle")
    with pytest.raises(MeasureError):
        bridge_fit.echoed("", "bridge_hertz")
