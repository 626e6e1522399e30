"""Converter fit: conversions of the PFD and vernier TDC at set widths"""

import re

import numpy as np

import fit_decks
from measure import MeasureError, crossings
from spice import ngspice
from waveforms import node_voltage, read_raw

TDC_WIDTHS_S = (30e-12, 250e-12, -250e-12)


def conversions(vectors, count, vdd):
    """(t(div) - t(ref), signed count) of each conversion, read 100 ps after done rises"""
    half = vdd / 2
    time = vectors["time"]
    references = crossings(time, node_voltage(vectors, "ref"), half, "rise")
    divided = crossings(time, node_voltage(vectors, "div"), half, "rise")
    dones = crossings(time, node_voltage(vectors, "done"), half, "rise")
    if min(len(references), len(divided), len(dones)) < count:
        raise MeasureError(f"{len(references)} reference, {len(divided)} divided and {len(dones)} done edges "
                           f"for {count} conversions")
    found = []
    for index in range(count):
        when = dones[index] + 100e-12
        if when > time[-1]:
            raise MeasureError(f"the run ends before conversion {index} can be read")
        ones = sum(int(np.interp(when, time, node_voltage(vectors, f"therm{bit}")) > half) for bit in range(64))
        positive = np.interp(when, time, node_voltage(vectors, "sign")) > half
        found.append((float(divided[index] - references[index]), ones if positive else -ones))
    return found


def tdc_fit(found):
    """(step, offset) of word = round((t_div - t_ref + offset) / step), least squares over the conversions"""
    widths = np.array([width for width, _ in found])
    words = np.array([word for _, word in found], dtype=float)
    if np.count_nonzero(widths > 0) < 2 or np.count_nonzero(widths < 0) < 1:
        raise MeasureError("two positive conversions and a negative one are needed")
    if np.any(np.sign(words) != np.sign(widths)):
        raise MeasureError(f"a conversion came out with the wrong sign: {found}")
    step, offset = np.linalg.lstsq(np.column_stack([words, -np.ones_like(words)]), widths, rcond=None)[0]
    if step <= 0:
        raise MeasureError(f"the converter step {step:.3g} s is not positive")
    return float(step), float(offset)


def sign_steps(found):
    """Step from the two positive conversions, and across zero from the widest of each sign"""
    positive = sorted((width, word) for width, word in found if width > 0)
    negative = min((width, word) for width, word in found if width < 0)
    if positive[-1][1] == positive[0][1]:
        raise MeasureError("the positive conversions gave one count")
    return {"positive": (positive[-1][0] - positive[0][0]) / (positive[-1][1] - positive[0][1]),
            "across": (positive[-1][0] - negative[0]) / (positive[-1][1] - negative[1])}


def converter_range(netlist):
    """Thermometer outputs of the converter in the netlist, one code each per sign"""
    match = re.search(r"(?im)^\.subckt\s+vernier_tdc\s+(.*)$", netlist)
    if not match:
        raise MeasureError("the netlist has no vernier_tdc")
    return len(re.findall(r"\btherm\d+\b", match[1]))


def clock_to_output(vectors, vdd):
    """Delay of the code register flop from its clock's rise to its output's, both at mid-supply"""
    clock = crossings(vectors["time"], node_voltage(vectors, "register_clock"), vdd / 2, "rise")
    output = crossings(vectors["time"], node_voltage(vectors, "register_q"), vdd / 2, "rise")
    if len(clock) != 1 or len(output) != 1 or output[0] <= clock[0]:
        raise MeasureError(f"the code register flop gave {len(clock)} clock and {len(output)} output rises")
    return float(output[0] - clock[0])



def converter_run(setting):
    deck, file = fit_decks.converter(setting, "fit_tdc", TDC_WIDTHS_S)
    ngspice(setting, "fit_tdc", deck)
    vectors = read_raw(setting.folder / file)
    found = conversions(vectors, len(TDC_WIDTHS_S), setting.vdd)
    step, offset = tdc_fit(found)
    return {"found": found, "step_s": step, "offset_s": offset, "steps": sign_steps(found),
            "register_s": clock_to_output(vectors, setting.vdd)}
