"""Power replay of recorded port activity"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("power", ROOT / "logic" / "power.py")
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)

PORTS = power.read_ports(ROOT / "logic" / "cosim_ports.txt")
INPUTS = [p for p in PORTS if p[0] == "in" and p[1] != "spare"]


def make_vcd(tmp_path, changes, timescale="1ns", scope="avert_logic", vector_ports=(), skip=(),
             pattern="{name}[{bit}]", only=None, file_name="run.vcd"):
    """VCD with every input as single-bit variables, except the listed vector ports."""
    codes = {}
    lines = [f"$timescale {timescale} $end"]
    if scope:
        lines += ["$scope module bench $end", f"$scope module {scope} $end"]
    for _, name, width, _ in INPUTS:
        if name in skip or (only is not None and name not in only):
            continue
        if name in vector_ports:
            code = f"v{len(codes)}"
            codes[name] = code
            lines.append(f"$var wire {width} {code} {name} [{width - 1}:0] $end")
            continue
        for bit in range(width):
            reference = name if width == 1 and "[" in pattern else pattern.format(name=name, bit=bit)
            code = f"c{len(codes)}"
            codes[reference] = code
            lines.append(f"$var wire 1 {code} {reference} $end")
    if scope:
        lines += ["$upscope $end", "$upscope $end"]
    lines.append("$enddefinitions $end")
    for time, reference, value in changes:
        if reference not in codes:
            continue
        lines.append(f"#{time}")
        code = codes[reference]
        lines.append(f"b{value} {code}" if code.startswith("v") else f"{value}{code}")
    path = tmp_path / file_name
    path.write_text("\n".join(lines) + "\n")
    return path


def stimulus_lines(tmp_path, vcd, scope="avert_logic", pattern="{name}[{bit}]"):
    out = tmp_path / "stimulus.txt"
    vcds = vcd if isinstance(vcd, list) else [vcd]
    result = power.write_stimulus(PORTS, vcds, scope, out, pattern)
    return result, [line.split() for line in out.read_text().splitlines()]


def lsb(name):
    return next(p[3] for p in INPUTS if p[1] == name)


def test_single_bit_changes_in_order(tmp_path):
    vcd = make_vcd(tmp_path, [(10, "clk_div", 1), (10, "therm[3]", 1), (13, "clk_div", 0), (20, "resetb", 1)])
    (width, count, span, unknown), lines = stimulus_lines(tmp_path, vcd)
    assert (width, count, span, unknown) == (192, 3, 10000, 0)
    assert [int(delay) for delay, _ in lines] == [0, 3000, 7000]
    values = [int(vector, 16) for _, vector in lines]
    assert values[0] == (1 << lsb("clk_div")) | (1 << (lsb("therm") + 3))
    assert values[1] == 1 << (lsb("therm") + 3)
    assert values[2] == (1 << (lsb("therm") + 3)) | (1 << lsb("resetb"))


def test_vector_variable(tmp_path):
    vcd = make_vcd(tmp_path, [(0, "stored_bank", "100001"), (2, "stored_bank", "10")], vector_ports=("stored_bank",))
    _, lines = stimulus_lines(tmp_path, vcd)
    values = [int(vector, 16) >> lsb("stored_bank") & 0x3F for _, vector in lines]
    assert values == [0b100001, 0b000010]


def test_timescale_in_picoseconds(tmp_path):
    vcd = make_vcd(tmp_path, [(0, "up", 1), (2500, "up", 0)], timescale="1ps")
    (_, _, span, _), lines = stimulus_lines(tmp_path, vcd)
    assert span == 2500 and lines[1][0] == "2500"


def test_unknown_values_hold(tmp_path):
    vcd = make_vcd(tmp_path, [(0, "sign", 1), (5, "sign", "x"), (5, "up", 1)])
    (_, _, _, unknown), lines = stimulus_lines(tmp_path, vcd)
    assert unknown == 1
    assert int(lines[-1][1], 16) >> lsb("sign") & 1 == 1


def test_eprvcd_names_split_over_two_files(tmp_path):
    names = "d_{name}_{bit}"
    first = make_vcd(tmp_path, [(0, "d_clk_div_0", 1), (4, "d_clk_div_0", 0)], timescale="1 fs", scope="",
                     pattern=names, only=("clk_div", "ref_in", "therm"), file_name="a.vcd")
    others = [p[1] for p in INPUTS if p[1] not in ("clk_div", "ref_in", "therm")]
    second = make_vcd(tmp_path, [(2000, "d_up_0", 1)], timescale="1 fs", scope="", pattern=names,
                      only=others, file_name="b.vcd")
    (_, count, span, _), lines = stimulus_lines(tmp_path, [first, second], scope="", pattern=names)
    assert (count, span) == (3, 2)
    assert int(lines[-1][1], 16) == 1 << lsb("up")


def test_port_recorded_twice_fails(tmp_path):
    first = make_vcd(tmp_path, [(0, "clk_div", 1)], file_name="a.vcd")
    second = make_vcd(tmp_path, [(0, "clk_div", 1)], only=("clk_div",), file_name="b.vcd")
    with pytest.raises(power.ReplayError, match="twice"):
        stimulus_lines(tmp_path, [first, second])


def test_missing_port_fails(tmp_path):
    vcd = make_vcd(tmp_path, [(0, "clk_div", 1)], skip=("timeout",))
    with pytest.raises(power.ReplayError, match="timeout"):
        stimulus_lines(tmp_path, vcd)


def test_wrong_scope_fails(tmp_path):
    vcd = make_vcd(tmp_path, [(0, "clk_div", 1)], scope="other")
    with pytest.raises(power.ReplayError, match="scope"):
        stimulus_lines(tmp_path, vcd)


def test_garbled_header_fails(tmp_path):
    vcd = make_vcd(tmp_path, [(0, "clk_div", 1)])
    vcd.write_text(vcd.read_text().replace("$timescale 1ns $end", "$timescale fast $end"))
    with pytest.raises(power.ReplayError, match="timescale"):
        stimulus_lines(tmp_path, vcd)


def test_power_report_total():
    report = "Total                3.6e-03 5.7e-05 1.0e-06 3.666061e-03 100.0%\n"
    assert power.total_power(report) == pytest.approx(3.666061e-3)
    with pytest.raises(power.ReplayError):
        power.total_power("no table here\n")


def test_preset_words_from_the_vector():
    values = {"start_locked": 1, "stored_valid": 1, "stored_bank": 36, "stored_fine": 290, "p_limit": 47,
              "fll_mant": 16, "fll_shift": 5, "bank_half_step": 46}
    vector = sum(value << lsb(name) for name, value in values.items())
    words = power.preset_words(PORTS, vector)

    # Check the reference dither at its reset value and calibrate held off
    assert words[0x00] == 0b1011
    assert words[0x02] == (36 << 9) | 290
    assert words[0x05] == (5 << 8) | 16
    assert words[0x07] == 47
    assert words[0x09] == 46
    assert words[0x06] == (7 << 8) | 16


def test_preset_words_keep_the_fields_apart():
    vector = (1 << lsb("stored_bank")) | (1 << lsb("stored_fine"))
    words = power.preset_words(PORTS, vector)
    assert words[0x02] == (1 << 9) | 1
    assert words[0x00] == 0b1000
