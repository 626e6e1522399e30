"""Converter bin figures"""

import numpy as np
import pytest

import tdc_post

STEP = 7e-12


def write_case(folder, steps, boundaries, spacing=1e-12):
    """Write tdc_taps.txt for bins of the given widths, and tdc_conversions.txt of a converter with the
    given (word, boundary) rows, swept from 2 ps below the lowest boundary to 2 ps above the highest"""
    boundary = 3e-12
    rows = []
    for stage in range(len(steps) + 1):
        stop = 100e-12 + stage * 50e-12
        rows.append(f"{stage} {stop + boundary:.6e} {stop:.6e}")
        if stage < len(steps):
            boundary += steps[stage]
    (folder / "tdc_taps.txt").write_text("\n".join(rows) + "\n")
    edges = sorted(boundaries)
    lines = []
    for width in np.arange(edges[0][1] - 2e-12, edges[-1][1] + 2e-12, spacing):
        word = max([edges[0][0] - 1] + [word for word, edge in edges if width >= edge])
        lines.append(f"{width:.6e} {word}")
    (folder / "tdc_conversions.txt").write_text("\n".join(lines) + "\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    code = tdc_post.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return code, printed


def edges(zero=12.5e-12, wide=None):
    """Boundaries -2 to +15: a zero bin of `zero` from -4.5 ps, bins of 7 ps, and bin (word, width) if given"""
    rows = [(-2, -18.5e-12), (-1, -11.5e-12), (0, -4.5e-12)]
    boundary = -4.5e-12 + zero
    for word in range(1, 16):
        rows.append((word, boundary))
        boundary += wide[1] if wide and wide[0] == word else STEP
    return rows


EDGES = edges()


def test_zero_bin_is_the_widest_of_an_even_line(tmp_path, monkeypatch, capsys):
    print("7 ps line, 12.5 ps zero bin")
    write_case(tmp_path, [STEP] * 63, EDGES)
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["zero_bin_ps"] == pytest.approx(12.5, abs=0.6)
    assert printed["step_ps"] == pytest.approx(printed["zero_bin_ps"])
    assert printed["widest_bin"] == 0 and printed["widest_measured"] == 1
    assert printed["bins_measured"] == 17
    assert printed["lowest_measured_bin"] == -2 and printed["highest_measured_bin"] == 14
    assert printed["zero_edge_bracket_ps"] == pytest.approx(1.0) and printed["bracket_ps"] == pytest.approx(1.0)
    assert tdc_post.main() == 0


def test_wide_predicted_bin_is_named_in_either_order(tmp_path, monkeypatch, capsys):
    for wide, wider in ((10, 50), (50, 10)):
        print(f"bins {wide} (13 ps) and {wider} (16 ps)")
        steps = [STEP] * 63
        steps[wide - 1] = 13e-12
        steps[wider - 1] = 16e-12
        write_case(tmp_path, steps, EDGES)
        code, printed = figures(tmp_path, monkeypatch, capsys)
        assert code == 0
        assert printed["step_ps"] == pytest.approx(16.0, abs=1e-3)
        assert abs(printed["widest_bin"]) == wider
        assert printed["widest_measured"] == 0
        assert printed["zero_bin_ps"] == pytest.approx(12.5, abs=0.6)


def test_measured_bin_wider_than_the_zero_bin(tmp_path, monkeypatch, capsys):
    print("bin +2 measured 14 ps wide")
    write_case(tmp_path, [STEP] * 63, edges(wide=(2, 14e-12)))
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["step_ps"] == pytest.approx(14.0, abs=0.6)
    assert printed["widest_bin"] == 2 and printed["widest_measured"] == 1


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    for name in ("tdc_taps.txt", "tdc_conversions.txt"):
        print(f"no {name}")
        write_case(tmp_path, [STEP] * 63, EDGES)
        (tmp_path / name).unlink()
        code, printed = figures(tmp_path, monkeypatch, capsys)
        assert code != 0 and not printed


def test_garbled_files_fail(tmp_path, monkeypatch, capsys):
    print("a tap row with a word in place of a time")
    write_case(tmp_path, [STEP] * 63, EDGES)
    taps = tmp_path / "tdc_taps.txt"
    lines = taps.read_text().splitlines()
    lines[20] = "20 nan-ish 1e-10"
    taps.write_text("\n".join(lines) + "\n")
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("a conversion row with one value")
    write_case(tmp_path, [STEP] * 63, EDGES)
    conversions = tmp_path / "tdc_conversions.txt"
    conversions.write_text(conversions.read_text() + "1e-12\n")
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("an empty conversions file")
    conversions.write_text("")
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed


def test_sweep_that_misses_lock_bins_fails(tmp_path, monkeypatch, capsys):
    print("positive widths only")
    write_case(tmp_path, [STEP] * 63, EDGES[3:])
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("a sweep that stops at bin +10")
    write_case(tmp_path, [STEP] * 63, EDGES[:-4])
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed


def test_falling_word_and_missing_code_fail(tmp_path, monkeypatch, capsys):
    print("a conversion that reads one word low")
    write_case(tmp_path, [STEP] * 63, EDGES)
    conversions = tmp_path / "tdc_conversions.txt"
    lines = conversions.read_text().splitlines()
    width, word = lines[20].split()
    lines[20] = f"{width} {int(word) - 1}"
    conversions.write_text("\n".join(lines) + "\n")
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("a predicted bin of no width")
    steps = [STEP] * 63
    steps[30] = 0.0
    write_case(tmp_path, steps, EDGES)
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed
