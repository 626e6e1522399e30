import numpy as np
import pytest

from measure import MeasureError
from waveforms import bus_at, level_at, node_voltage, read_raw, read_vcd


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5) * 0.3, -np.arange(5)])
    write_raw(tmp_path / "a.raw", ["time", "v(out)", "i(vdd)"], table)
    vectors = read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["time"], table[:, 0])
    assert np.allclose(node_voltage(vectors, "OUT"), table[:, 1])
    assert np.allclose(vectors["i(vdd)"], table[:, 2])
    with pytest.raises(MeasureError):
        node_voltage(vectors, "absent")


def test_short_or_wrong_raw_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5) * 0.3])
    write_raw(tmp_path / "short.raw", ["time", "v(out)"], table, points=9)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "text.raw")


VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! q $end
$var wire 1 " w0 $end
$var wire 1 # w1 $end
$enddefinitions $end
$dumpvars
0!
1"
1#
$end
#1000
1!
0"
#3000000
0!
"""


def test_vcd_levels_and_bus(tmp_path):
    (tmp_path / "a.vcd").write_text(VCD)
    changes = read_vcd(tmp_path / "a.vcd")
    assert [level for _, level in changes["q"]] == [0, 1, 0]
    assert [time for time, _ in changes["q"]] == pytest.approx([0.0, 1e-12, 3e-9])
    assert level_at(changes["q"], 2e-9) == 1
    assert level_at(changes["q"], 1e-12) == 0
    assert bus_at(changes, ["w0", "w1"], 0.5e-12) == 3
    assert bus_at(changes, ["w0", "w1"], 2e-12) == 2
    assert bus_at(changes, ["w0", "w1"], 2e-12, signed=True) == -2
    with pytest.raises(MeasureError):
        level_at(changes["q"], 0.0)


def test_garbled_vcd_fails(tmp_path):
    (tmp_path / "b.vcd").write_text(VCD.replace("1 fs", "one fs"))
    with pytest.raises(MeasureError):
        read_vcd(tmp_path / "b.vcd")
    (tmp_path / "c.vcd").write_text(VCD.replace("#1000", "#1000\nb101 !"))
    with pytest.raises(MeasureError):
        read_vcd(tmp_path / "c.vcd")
