import numpy as np
import pytest

from devices import flatten, margins, nodes_of, read_subcircuits
from measure import MeasureError

NETLIST = """
* two inverters and a pair
.subckt inner a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ; pull-down
xp y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends
.subckt outer in out vdd vss vcc
x1 in mid vdd vss inner
x2 mid out vdd vss inner
xq vcc mid tail vss npn13G2 nx=1
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = flatten([("xtop", ["in", "out", "vdd", "0", "vcc"], "outer")], read_subcircuits(NETLIST))
    found = {path: (kind, terminals) for path, kind, terminals in devices}
    assert found["xtop.x1.xn"] == ("sg13_lv_nmos", {"d": "xtop.mid", "g": "in", "s": "0", "b": "0"})
    assert found["xtop.x2.xp"] == ("sg13_lv_pmos", {"d": "out", "g": "xtop.mid", "s": "vdd", "b": "vdd"})
    assert found["xtop.xq"] == ("npn13g2", {"c": "vcc", "b": "xtop.mid", "e": "xtop.tail", "bn": "0"})
    assert nodes_of(devices) == ["in", "out", "vcc", "vdd", "xtop.mid", "xtop.tail"]


def test_wrong_port_count_fails():
    with pytest.raises(MeasureError):
        flatten([("xtop", ["in", "out"], "outer")], read_subcircuits(NETLIST))
    with pytest.raises(MeasureError):
        read_subcircuits(".subckt a x\nxn x x x x sg13_lv_nmos\n")


def waveforms(peak_gate, peak_collector):
    time = np.linspace(0, 1, 101)
    swing = np.sin(2 * np.pi * time)
    return {
        "in": 0.6 + (peak_gate - 0.6) * swing, "out": 0.6 - 0.6 * swing, "vdd": np.full(101, 1.2),
        "vcc": 2.5 + (peak_collector - 2.5) * swing, "xtop.mid": 0.6 + 0.6 * swing, "xtop.tail": np.full(101, 0.95),
    }


def test_margin_is_the_smallest_over_devices_and_pairs():
    devices = flatten([("xtop", ["in", "out", "vdd", "0", "vcc"], "outer")], read_subcircuits(NETLIST))
    worst = margins(devices, waveforms(1.3, 2.5))[0]
    # collector at 2.5 V against an emitter at 0.95 V leaves 0.05 V of the 1.6 V card limit
    assert worst[0] == pytest.approx(0.05)
    assert (worst[1], worst[2]) == ("xtop.xq", "vce")
    # raising the gate past the card limit makes the MOS the worst, with a negative margin
    worst = margins(devices, waveforms(1.7, 2.4))[0]
    assert worst[1] == "xtop.x1.xn" and worst[2] in ("vgs", "vgb")  # source and bulk share ground
    assert worst[0] == pytest.approx(1.6 - 1.7, abs=1e-9)


def test_margins_in_either_order_of_devices():
    devices = flatten([("xtop", ["in", "out", "vdd", "0", "vcc"], "outer")], read_subcircuits(NETLIST))
    voltages = waveforms(1.3, 2.5)
    assert margins(devices, voltages)[0] == margins(list(reversed(devices)), voltages)[0]


def test_missing_or_bad_waveform_fails():
    devices = flatten([("xtop", ["in", "out", "vdd", "0", "vcc"], "outer")], read_subcircuits(NETLIST))
    voltages = waveforms(1.3, 2.5)
    del voltages["xtop.tail"]
    with pytest.raises(MeasureError):
        margins(devices, voltages)
    voltages = waveforms(1.3, 2.5)
    voltages["in"][3] = np.nan
    with pytest.raises(MeasureError):
        margins(devices, voltages)
    with pytest.raises(MeasureError):
        margins([], voltages)
