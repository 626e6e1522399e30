"""Converter bin figures"""

import pytest

import tdc_post

STEP = 7e-12


def write_case(folder, steps, bounds=((0, 3e-12),), first=3e-12):
    """Write tdc_taps.txt for bins of the given widths and tdc_bounds.txt from (stage, boundary) rows"""
    boundary = first
    rows = []
    for stage in range(len(steps) + 1):
        stop = 100e-12 + stage * 50e-12
        rows.append(f"{stage} {stop + boundary:.6e} {stop:.6e}")
        if stage < len(steps):
            boundary += steps[stage]
    (folder / "tdc_taps.txt").write_text("\n".join(rows) + "\n")
    (folder / "tdc_bounds.txt").write_text("".join(f"{stage} {value:.6e}\n" for stage, value in bounds))


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    capsys.readouterr()
    code = tdc_post.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return code, printed


def test_uniform_line_gives_its_step_in_picoseconds(tmp_path, monkeypatch, capsys):
    print("uniform 7 ps line")
    write_case(tmp_path, [STEP] * 63)
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["step_ps"] == pytest.approx(7.0, abs=1e-3)
    assert printed["bins_measured"] == 0


def test_widest_bin_is_picked_in_either_order(tmp_path, monkeypatch, capsys):
    for wide, wider in ((10, 50), (50, 10)):
        print(f"bins {wide} (9 ps) and {wider} (11 ps)")
        steps = [STEP] * 63
        steps[wide] = 9e-12
        steps[wider] = 11e-12
        write_case(tmp_path, steps)
        code, printed = figures(tmp_path, monkeypatch, capsys)
        assert code == 0
        assert printed["step_ps"] == pytest.approx(11.0, abs=1e-3)
        assert printed["widest_bin"] == wider


def test_measured_boundaries_replace_the_prediction(tmp_path, monkeypatch, capsys):
    print("bins 0 to 4 measured, bin 2 measured 10 ps wide")
    measured = [0.0, 7e-12, 14e-12, 24e-12, 31e-12, 38e-12]
    write_case(tmp_path, [STEP] * 63, bounds=list(enumerate(measured)))
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["step_ps"] == pytest.approx(10.0, abs=1e-3)
    assert printed["widest_bin"] == 2
    assert printed["bins_measured"] == 5
    assert printed["widest_measured"] == 1


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    print("no taps file")
    write_case(tmp_path, [STEP] * 63)
    (tmp_path / "tdc_taps.txt").unlink()
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("no bounds file")
    write_case(tmp_path, [STEP] * 63)
    (tmp_path / "tdc_bounds.txt").unlink()
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed


def test_garbled_taps_fail(tmp_path, monkeypatch, capsys):
    print("a tap row with a word in place of a time")
    write_case(tmp_path, [STEP] * 63)
    taps = tmp_path / "tdc_taps.txt"
    lines = taps.read_text().splitlines()
    lines[20] = "20 nan-ish 1e-10"
    taps.write_text("\n".join(lines) + "\n")
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("a tap row with two values")
    lines[20] = "20 1e-10"
    taps.write_text("\n".join(lines) + "\n")
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed


def test_missing_stage_and_missing_code_fail(tmp_path, monkeypatch, capsys):
    print("the last stage's tap row cut off")
    write_case(tmp_path, [STEP] * 62)
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed

    print("a bin of no width")
    steps = [STEP] * 63
    steps[30] = 0.0
    write_case(tmp_path, steps)
    code, printed = figures(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed
