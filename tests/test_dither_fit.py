"""Reference dither readings"""

import re
import types

import numpy as np
import pytest

import dither_fit
import fit_decks
from measure import MeasureError
from waveforms import read_raw

VDD = 1.2
PERIOD = 3.5e-9
FIRST = 1e-9
BASE_DELAY = 70e-12
RAMP = 40e-12


def ramp_wave(time, rises, falls, delay=0.0):
    """Logic level with linear ramps of RAMP starting delay after each listed edge"""
    points_t, points_v = [time[0]], [0.0]
    for when, level in sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls]):
        start = when + delay
        points_t += [start, start + RAMP]
        points_v += [VDD * (1 - level), VDD * level]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def dither_vectors(order, delays, bump=None):
    """ref_in with one rise a period, ref behind it by BASE_DELAY plus the level's delay, bits set a
    half period ahead; bump adds a 0.1 V step back on ref's rise in that cycle"""
    time = np.arange(0.0, FIRST + len(order) * PERIOD, 0.5e-12)
    rises = [FIRST + index * PERIOD for index in range(len(order))]
    falls = [edge + PERIOD / 2 for edge in rises]
    ref = np.zeros_like(time)
    for index, (edge, level) in enumerate(zip(rises, order)):
        window = (time >= edge - PERIOD / 4) & (time < edge + 3 * PERIOD / 4)
        ref[window] = ramp_wave(time, [edge], [falls[index]], BASE_DELAY + delays[level])[window]
    if bump is not None:
        start = rises[bump] + BASE_DELAY + delays[order[bump]] + RAMP / 2
        dip = (time > start) & (time < start + 10e-12)
        ref[dip] -= 0.5 * VDD
    bits = []
    for bit in (0, 1):
        changes = [(edge - PERIOD / 2, (level >> bit) & 1) for edge, level in zip(rises, order)]
        wave = np.zeros_like(time)
        for when, level in changes:
            wave[time >= when] = VDD * level
        bits.append(wave)
    return {"time": time, "v(ref_in)": ramp_wave(time, rises, falls), "v(ref)": ref,
            "v(dither0)": bits[0], "v(dither1)": bits[1]}


KNOWN = (0.0, 1.5e-12, 3.0e-12, 4.5e-12)


def test_level_delays_known():
    readings, falls = dither_fit.edge_readings(dither_vectors(dither_fit.FIT_ORDER, KNOWN), VDD)
    print("readings", [(level, round(delay * 1e12, 3)) for level, delay in readings])
    assert [level for level, _ in readings] == list(dither_fit.FIT_ORDER)
    assert len(falls) == len(dither_fit.FIT_ORDER)
    assert dither_fit.level_delays(readings) == pytest.approx(KNOWN, abs=0.02e-12)


def test_level_delays_bit_order():
    # bit 1 weighs twice bit 0: delays that differ only by level tell 1 from 2
    delays = (0.0, 1.0e-12, 4.0e-12, 5.0e-12)
    readings, _ = dither_fit.edge_readings(dither_vectors((0, 1, 2, 3), delays), VDD)
    found = dither_fit.level_delays(readings)
    assert found[1] == pytest.approx(1.0e-12, abs=0.02e-12)
    assert found[2] == pytest.approx(4.0e-12, abs=0.02e-12)


def test_spacing_picks_smallest_in_every_place():
    assert dither_fit.spacing((0.0, 1e-12, 3e-12, 4.5e-12)) == pytest.approx(1e-12)
    assert dither_fit.spacing((0.0, 2e-12, 3e-12, 4.5e-12)) == pytest.approx(1e-12)
    assert dither_fit.spacing((0.0, 1.5e-12, 3e-12, 3.6e-12)) == pytest.approx(0.6e-12)


def test_spacing_negative_out_of_order():
    assert dither_fit.spacing((0.0, 3e-12, 1.5e-12, 4.5e-12)) == pytest.approx(-1.5e-12)
    with pytest.raises(MeasureError):
        dither_fit.spacing((0.0, 1e-12, 2e-12))


def test_repeat_spread_picks_widest():
    readings = [(0, 70e-12), (0, 70.1e-12), (1, 71e-12), (1, 71.4e-12)]
    assert dither_fit.repeat_spread(readings) == pytest.approx(0.4e-12)
    assert dither_fit.repeat_spread(readings[::-1]) == pytest.approx(0.4e-12)


def test_spread_level_fails():
    readings = [(0, 70e-12), (0, 71e-12), (1, 72e-12), (2, 73e-12), (3, 74e-12)]
    with pytest.raises(MeasureError, match="level 0 spread"):
        dither_fit.level_delays(readings)


def test_missing_level_fails():
    readings, _ = dither_fit.edge_readings(dither_vectors((0, 1, 2, 1, 0), KNOWN), VDD)
    with pytest.raises(MeasureError, match="level 3"):
        dither_fit.level_delays(readings)


def test_bump_on_edge_fails():
    with pytest.raises(MeasureError, match="monotonic"):
        dither_fit.edge_readings(dither_vectors((0, 1, 2, 3), KNOWN, bump=2), VDD)


def test_missing_edge_fails():
    vectors = dither_vectors((0, 1, 2, 3), KNOWN)
    vectors["v(ref)"] = np.where(vectors["time"] > FIRST + 2.5 * PERIOD, 0.0, vectors["v(ref)"])
    with pytest.raises(MeasureError):
        dither_fit.edge_readings(vectors, VDD)


def test_missing_node_fails():
    vectors = dither_vectors((0, 1, 2, 3), KNOWN)
    del vectors["v(dither1)"]
    with pytest.raises(MeasureError, match="dither1"):
        dither_fit.edge_readings(vectors, VDD)
    with pytest.raises(MeasureError, match="time"):
        dither_fit.edge_readings({"v(ref)": vectors["v(ref)"]}, VDD)


def test_garbled_raw_fails():
    # the file is the reference_dither bench's raw file at tt cut after 3000 bytes
    with pytest.raises(ValueError):
        read_raw("tests/cases/dither_truncated.raw")


def test_deck_bits_follow_levels():
    setting = types.SimpleNamespace(cells=".subckt sg13g2_dfrbp_1 a\n.ends\n.subckt sg13g2_a21oi_1 a\n.ends\n")
    deck, file = fit_decks.dither(setting, "fit_dither", (0, 1, 2, 3), 1)
    assert file == "fit_dither.raw"
    sources = dict(re.findall(r"(?m)^Vdither(\d) \S+ 0 pwl\((.*)\)$", deck))
    changes = {bit: re.findall(r"(\S+) \{vdd\*(\d)\} (\S+) \{vdd\*(\d)\}", sources[str(bit)].split(" ", 2)[2])
               for bit in (0, 1)}
    assert sources["0"].startswith("0 {vdd*0}") and sources["1"].startswith("0 {vdd*0}")
    # bit 0 rises before level 1, falls before 2 and rises before 3; bit 1 rises once, before level 2
    assert [int(new) for *_, new in changes[0]] == [1, 0, 1]
    assert [float(start) * 1e9 for start, *_ in changes[0]] == pytest.approx([2.75, 6.25, 9.75])
    assert [int(new) for *_, new in changes[1]] == [1]
    assert [float(start) * 1e9 for start, *_ in changes[1]] == pytest.approx([6.25])
    assert "Xdither ref_in dither1 dither0 ref vdd 0 reference_dither" in deck


def test_post_without_run_fails(tmp_path, monkeypatch):
    import dither_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert dither_post.main() == 1
