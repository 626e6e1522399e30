"""Block fits for the loop model"""

import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import fit_decks  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from spice import Failure, ngspice  # noqa: E402
from waveforms import node_voltage, read_raw  # noqa: E402

from . import phase_noise  # noqa: E402
from .parameters import BRIDGE_DRIVE_HZ, TARGET_HZ, Parameters  # noqa: E402

FINE_MID = 256
FINE_SPAN = 128
BANKS = 64
COARSE_BANKS = (0, 31, 63)
TEMPERATURE_STEP_C = 10.0
DRIVE_DIVIDE = 512

# Fine-code updates from 255: the carry to 256 toggles all nine bits, 257 one, 321 adds 64 codes on one bit
UPDATE_REFERENCE = 255
UPDATE_EVENTS = ((1.0e-9, 256), (2.5e-9, 257), (4.0e-9, 321))
# Stop half a step off the 2 ps grid, because a run that ends on it stopped on a step too small at tt
UPDATE_STOP_S = 6.401e-9
SETTLE_S = 0.9e-9

TDC_WIDTHS_S = (30e-12, 250e-12, -250e-12)
BRIDGE_SWEEP = (0.7, 1.35, 131)
BRIDGE_SLOPE_SPAN = 0.011
MODULATOR_SHIFTS_RAD = (0.0, 0.06, -0.06)
MODULATOR_SETTLE = 2
MODULATOR_CYCLES = 12
NOISE_HARMONICS = 9
NOISE_BASEBAND_HZ = 10e3
START_FRACTION = 0.9
BIAS_TOLERANCE = 0.01
BIAS_STOP_S = 1e-6
# Run past the bias settling long enough for the tank's settled cycles
START_MARGIN_S = 12e-9
# Parallel loss of the 1 nH coil at Q = 12 and 4.8 GHz, whose thermal noise seeds the start
COIL_PARALLEL_OHM = 12 * 2 * math.pi * 4.8e9 * 1e-9
SETTLED_CYCLES = 20
FIRST_CYCLES = 10


def say(text):
    print(f"fits: {text}", file=sys.stderr, flush=True)


def report(name, value):
    """One fitted figure on stdout; the prefix keeps it apart from the loop bench's own figures"""
    print(f"fit_{name} = {value:.6g}", flush=True)


# Tank frequency

def edge_frequency(edges):
    """Frequency from the least-squares slope of edge time against edge number"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 5:
        raise MeasureError(f"{len(edges)} edges, 5 or more needed for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not rise")
    slope = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return 1.0 / slope


def tank_frequency(time, tank, start_s):
    rises = crossings(time, tank, 0.0, "rise")
    return edge_frequency(rises[rises > start_s])


def raw_tank(path):
    vectors = read_raw(path)
    return vectors["time"], node_voltage(vectors, "tank")


# Bank table and fine gain

def bank_table(measured):
    """Frequency at mid fine code for every bank, between measured banks by interpolation of 1/f^2

    Each bank code takes a fixed capacitance off the tank, so 1/f^2 runs nearly straight in the code.
    """
    banks = sorted(measured)
    if len(banks) < 2:
        raise MeasureError("two or more measured banks are needed")
    levels = np.array([measured[bank] for bank in banks])
    if np.any(levels <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the frequency does not rise with every higher bank code")
    inverse = 1.0 / levels ** 2
    table = {}
    for bank in range(BANKS):
        if bank in measured:
            table[bank] = float(measured[bank])
            continue
        if banks[0] <= bank <= banks[-1]:
            value = np.interp(bank, banks, inverse)
        else:
            pair = banks[:2] if bank < banks[0] else banks[-2:]
            slope = (1 / measured[pair[1]] ** 2 - 1 / measured[pair[0]] ** 2) / (pair[1] - pair[0])
            value = 1 / measured[pair[0]] ** 2 + slope * (bank - pair[0])
        table[bank] = float(1.0 / math.sqrt(value))
    return table


def nearest_bank(table, hertz):
    return min(table, key=lambda bank: abs(table[bank] - hertz))


def fine_fit(low_hz, middle_hz, high_hz, span=FINE_SPAN):
    """(gain per code, curvature per code squared) from three codes span apart"""
    gain = (high_hz - low_hz) / (2 * span)
    if gain <= 0:
        raise MeasureError(f"the fine code does not raise the frequency ({gain:.4g} Hz a code)")
    return gain, (high_hz + low_hz - 2 * middle_hz) / (2 * span ** 2)


def fine_gains(table, centre, gain):
    """Fine gain of every bank from the centre bank's, scaled as f^3 for a fixed varactor step"""
    return {bank: gain * (table[bank] / table[centre]) ** 3 for bank in table}


# Code update

def edge_shift(reference, stepped):
    """Each output edge of the stepped run less the same edge of the reference run"""
    reference, stepped = np.asarray(reference, dtype=float), np.asarray(stepped, dtype=float)
    count = min(len(reference), len(stepped))
    if count < 10 or abs(len(reference) - len(stepped)) > 2:
        raise MeasureError(f"edge counts {len(reference)} and {len(stepped)} do not pair")
    return reference[:count], stepped[:count] - reference[:count]


def update_figures(times, shifts, events, reference, fraction_per_code, stop_s, settle_s=SETTLE_S):
    """Disturbance of each update and the delay of the last, a code step, from edge shifts

    Every update moves the edges along -(fractional step) * (t - t_update). What remains once the tank has
    settled is the update's disturbance. After the last update the shift runs along a line, and the instant
    of an ideal step that leaves the same phase lies the code update delay after the update's edge.
    """
    times, shifts = np.asarray(times, dtype=float), np.asarray(shifts, dtype=float)
    before = shifts[times < events[0][0]]
    if len(before) < 2:
        raise MeasureError("too few edges before the first update")
    if np.max(np.abs(before)) > 1e-14:
        raise MeasureError(f"the runs differ by {np.max(np.abs(before)):.3g} s before the first update")
    drift = np.zeros_like(times)
    code, level, disturbances = reference, 0.0, []
    for index, (when, new) in enumerate(events[:-1]):
        drift -= (new - code) * fraction_per_code * np.clip(times - when, 0, None)
        code = new
        held = (times > when + settle_s) & (times < events[index + 1][0])
        if np.count_nonzero(held) < 2:
            raise MeasureError(f"too few edges after the update at {when:.3g} s")
        settled = float(np.mean(shifts[held] - drift[held]))
        disturbances.append(settled - level)
        level = settled
    when = events[-1][0]
    after = (times > when + settle_s) & (times < stop_s)
    if np.count_nonzero(after) < 4:
        raise MeasureError("too few edges after the code step")
    slope, intercept = np.polyfit(times[after], shifts[after] - drift[after], 1)
    if slope >= 0:
        raise MeasureError("the code step did not raise the frequency")
    instant = (level - intercept) / slope
    return {"disturbances_s": disturbances, "delay_s": float(instant - when), "fraction": float(-slope)}


# Start-up

def cycle_peaks(time, tank, rises):
    """Largest |tank| in each cycle between neighbouring rises"""
    time, tank = np.asarray(time, dtype=float), np.abs(np.asarray(tank, dtype=float))
    starts = np.searchsorted(time, rises)
    return np.maximum.reduceat(tank, starts)[:-1]


def bias_settle(time, bias, tolerance=BIAS_TOLERANCE):
    """Time after which the bias stays within tolerance of its last value, which the last fifth must hold"""
    time, bias = np.asarray(time, dtype=float), np.asarray(bias, dtype=float)
    if time.ndim != 1 or time.shape != bias.shape or len(time) < 10:
        raise MeasureError("the bias run needs equal time and current vectors of ten or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(bias))):
        raise MeasureError("the bias run holds a value that is not finite")
    final = bias[-1]
    if not final > 0:
        raise MeasureError(f"the bandgap gives {final:.3g} A, it did not start")
    error = np.abs(bias / final - 1)
    if np.max(error[time >= 0.8 * time[-1]]) > tolerance / 4:
        raise MeasureError("the bias still moves in the last fifth of the run")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        raise MeasureError("the bias is settled from the start, so the run did not start from the off state")
    return float(time[outside[-1] + 1])


def start_figures(time, tank, enable, vdd, fraction=START_FRACTION, settled_cycles=SETTLED_CYCLES,
                  first_cycles=FIRST_CYCLES):
    """Start of the tank after enable, its settled amplitude, and the frequency error of its first cycles

    The tank has settled when the mean amplitude of the last settled_cycles cycles is within 2 % of the
    settled_cycles before them. The start is the rise that ends the first cycle reaching fraction of the settled
    amplitude with no later cycle below it, counted from enable's rise at mid-supply; the first cycles follow it.
    """
    enables = crossings(time, enable, vdd / 2, "rise")
    if len(enables) != 1:
        raise MeasureError(f"enable rises {len(enables)} times")
    rises = crossings(time, tank, 0.0, "rise")
    rises = rises[rises > enables[0]]
    if len(rises) < 2 * settled_cycles + first_cycles + 2:
        raise MeasureError(f"{len(rises)} tank cycles after enable, too few to see a start")
    peaks = cycle_peaks(time, tank, rises)
    settled = float(np.mean(peaks[-settled_cycles:]))
    before = float(np.mean(peaks[-2 * settled_cycles:-settled_cycles]))
    if not settled > 0 or abs(before / settled - 1) > 0.02:
        raise MeasureError(f"the tank amplitude still moves at the end of the run: {before:.4g} V, then "
                           f"{settled:.4g} V")
    below = np.nonzero(peaks < fraction * settled)[0]
    if len(below) == 0:
        raise MeasureError("the tank oscillates at full amplitude from enable on")
    first = below[-1] + 2
    if first + first_cycles >= len(rises) - 2 * settled_cycles:
        raise MeasureError("the tank reaches its amplitude too late to take its first cycles")
    settled_hz = edge_frequency(rises[-settled_cycles - 1:])
    first_hz = edge_frequency(rises[first:first + first_cycles + 1])
    return {"start_s": float(rises[first] - enables[0]), "amplitude_v": settled,
            "first_error": float(first_hz / settled_hz - 1), "settled_hz": float(settled_hz)}


# Converter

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


# Bridge and modulator

def fundamental(time, value, hertz, start_s, stop_s):
    """Complex amplitude of the component at hertz over [start_s, stop_s], v = |a| cos(wt + angle(a))"""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start_s) & (time <= stop_s)
    if np.count_nonzero(inside) < 20 or time[inside][-1] - time[inside][0] < 0.99 / hertz:
        raise MeasureError("less than one cycle to take the fundamental over")
    span_t, span_v = time[inside], value[inside]
    product = span_v * np.exp(-2j * np.pi * hertz * span_t)
    integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(span_t))
    return 2 * integral / (span_t[-1] - span_t[0])


def wrapped(angle):
    return float((angle + np.pi) % (2 * np.pi) - np.pi)


def bridge_fit(hertz, angles, drive_hz=BRIDGE_DRIVE_HZ):
    """(rad per unit fractional frequency at the drive, balance drive frequency) from a phase sweep"""
    hertz, angles = np.asarray(hertz, dtype=float), np.asarray(angles, dtype=float)
    if len(hertz) != len(angles) or len(hertz) < 3 or np.any(np.diff(hertz) <= 0):
        raise MeasureError("the sweep needs three or more rising frequencies, each with a phase")
    fraction = hertz / drive_hz - 1
    near = np.abs(fraction) <= BRIDGE_SLOPE_SPAN
    if np.count_nonzero(near) < 3:
        raise MeasureError("fewer than three points of the sweep lie near the drive frequency")
    slope = float(np.polyfit(fraction[near], angles[near], 1)[0])
    if slope >= 0:
        raise MeasureError(f"the bridge phase rises with frequency ({slope:.3g} rad per unit)")
    falls = np.nonzero((angles[:-1] > 0) & (angles[1:] <= 0))[0]
    if len(falls) != 1:
        raise MeasureError(f"the bridge phase crosses zero {len(falls)} times within the sweep")
    index = falls[0]
    share = angles[index] / (angles[index] - angles[index + 1])
    return slope, float(hertz[index] + share * (hertz[index + 1] - hertz[index]))


def bit_mean(time, bit, clock, vdd, settle, count):
    """Share of ones in count bits sampled half a period after each mod_clk rise, after settle bits"""
    rises = crossings(time, clock, vdd / 2, "rise")
    if len(rises) < settle + count + 1:
        raise MeasureError(f"{len(rises)} modulator clocks, {settle + count + 1} needed")
    period = float(np.median(np.diff(rises)))
    samples = rises[settle:settle + count] + period / 2
    if samples[-1] > time[-1]:
        raise MeasureError("the run ends before the last bit")
    levels = np.interp(samples, time, bit)
    if np.any(np.abs(levels - vdd / 2) < vdd / 4):
        raise MeasureError("a bit sample lies between the logic levels")
    return float(np.mean(levels > vdd / 2))


def charge_steps(time, first, clock, bit, vdd, settle):
    """(bit, change of the first integrator's output) over each modulator clock period after settle"""
    rises = crossings(time, clock, vdd / 2, "rise")
    if len(rises) < settle + 3:
        raise MeasureError(f"{len(rises)} modulator clocks, {settle + 3} needed")
    period = float(np.median(np.diff(rises)))
    steps = []
    for start, end in zip(rises[settle:-1], rises[settle + 1:]):
        level = np.interp(start + period / 2, time, bit)
        if abs(level - vdd / 2) < vdd / 4:
            raise MeasureError("a bit sample lies between the logic levels")
        steps.append((int(level > vdd / 2), float(np.interp(end, time, first) - np.interp(start, time, first))))
    return steps


def balance_mean(steps):
    """Long-run share of ones, at which the first integrator's charge balances

    Each period adds a0 with the bit low and a1 with it high, so the mean settles where
    (1 - m) a0 + m a1 = 0. A loop that shows one level only, or whose two steps cannot balance,
    stays at a rail.
    """
    zeros = [change for level, change in steps if level == 0]
    ones = [change for level, change in steps if level == 1]
    if not steps:
        raise MeasureError("no modulator periods")
    if not zeros or not ones:
        return float(bool(ones))
    low, high = float(np.mean(zeros)), float(np.mean(ones))
    if low == high:
        raise MeasureError("the bit does not change the first integrator's step")
    return float(min(1.0, max(0.0, low / (low - high))))


def modulator_fit(phases, means):
    """(gain per rad, offset) of mean = offset + gain * phase

    A mean at a rail says nothing of the slope, so the line runs through the means off the rails where
    two remain, and through all of them where the modulator sits at the rails throughout.
    """
    phases, means = np.asarray(phases, dtype=float), np.asarray(means, dtype=float)
    if len(phases) < 2 or len(phases) != len(means) or np.ptp(phases) <= 0:
        raise MeasureError("two or more distinct input phases, each with a mean, are needed")
    if np.any((means < 0) | (means > 1)):
        raise MeasureError(f"a mean lies outside 0 to 1: {means}")
    inside = (means > 0) & (means < 1)
    if np.count_nonzero(inside) >= 2 and np.ptp(phases[inside]) > 0:
        phases, means = phases[inside], means[inside]
    gain, offset = np.polyfit(phases, means, 1)
    return float(gain), float(offset)


def device_densities(vectors):
    """Output noise density of each device, its parts left out"""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        head = name.rsplit(".", 1)[0]
        tail = name[len(head) + 1:]
        parts = [head + "." + tail[:index] for index, letter in enumerate(tail) if letter == "_"]
        if not any(part in known for part in parts):
            totals[name.split(".", 1)[1]] = np.asarray(vectors[name])
    if not totals:
        raise MeasureError("the noise run holds no device densities")
    return totals


def before_chopper(device):
    """The bridge and the modulator's input resistors and chopper switches"""
    return not device.startswith("xmodulator.") or re.match(r"xmodulator\.x(ria|rib|rha|rhb|sa|sb|sc|sd)\.", device)


def noise_estimate(drive_densities, drive_gains, base_densities, base_gain, amplitude, hertz=BRIDGE_DRIVE_HZ):
    """Input-referred modulator noise in rad rms a bit, an estimate

    The sources ahead of the chopper are referred to the bridge output at each harmonic of the drive
    and folded to baseband by the square-wave demodulation, odd harmonics weighted 1/n^2. The sources
    behind it are referred at baseband against the demodulated signal, 2/pi of the amplitude a rad.
    The density is then taken as white over half the bit rate.
    """
    drive_gains = np.asarray(drive_gains, dtype=float)
    if amplitude <= 0 or np.any(drive_gains <= 0) or base_gain <= 0:
        raise MeasureError("the amplitude and gains must be positive")
    ahead = sum(density ** 2 for device, density in drive_densities.items() if before_chopper(device))
    behind = sum(density[0] ** 2 for device, density in base_densities.items() if not before_chopper(device))
    folded = 0.0
    for index in range(0, len(drive_gains), 2):
        harmonic = index + 1
        folded += 2 * ahead[index] / drive_gains[index] ** 2 / harmonic ** 2
    density = folded / amplitude ** 2 + (np.pi / 2) ** 2 * behind / base_gain ** 2 / amplitude ** 2
    return math.sqrt(density * hertz / 2), math.sqrt(folded), math.sqrt(behind) / base_gain


def echoed(text, label):
    """{index: value} of the deck's 'label index value' lines"""
    found = {}
    for index, value in re.findall(rf"(?m)^{label} (\d+) (\S+)\s*$", text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise MeasureError(f"{label} {index} has no value: {value}") from None
        if not math.isfinite(found[int(index)]):
            raise MeasureError(f"{label} {index} is not finite")
    if not found:
        raise MeasureError(f"no {label} lines in the log")
    if sorted(found) != list(range(len(found))):
        raise MeasureError(f"{label} lines are missing between 0 and {max(found)}")
    return [found[index] for index in range(len(found))]


# Runs

def dco_run(setting, name, codes, stop_s, start_s, temperature=None):
    deck, files = fit_decks.dco_codes(setting, name, codes, stop_s, temperature)
    ngspice(setting, name, deck)
    return {code: tank_frequency(*raw_tank(setting.folder / file), start_s) for code, file in files.items()}


def start_run(setting, bank):
    """DCO start after enable, in a run that stops once the bandgap alone has settled

    The bandgap alone runs first, a few seconds of CPU, so that the start-up run with the tank, which costs
    2 to 3 s of CPU a nanosecond, ends soon after the bias settles at every corner. The run stops 1 ps off the
    grid of whole nanoseconds, because a run that ended on a noise sample stopped on a too-small step.
    """
    deck, file = fit_decks.bias_ramp(setting, "fit_bias", BIAS_STOP_S)
    ngspice(setting, "fit_bias", deck)
    bias = read_raw(setting.folder / file)
    settled_s = bias_settle(bias["time"], bias["i(vsense)"])
    enable_s = crossings(bias["time"], node_voltage(bias, "bandgap_enable"), setting.vdd / 2, "rise")[0]

    # start the tank from the coil's thermal noise
    density = math.sqrt(4 * 1.380649e-23 * (setting.temp + 273.15) / COIL_PARALLEL_OHM)
    stop_s = math.ceil((settled_s + START_MARGIN_S) * 1e9) * 1e-9 + 1e-12
    for seed in (1, 2):
        deck, file = fit_decks.start_up(setting, "fit_startup", bank, FINE_MID, stop_s, density, seed)
        try:
            ngspice(setting, "fit_startup", deck)
            break
        except Failure as error:
            if seed == 2 or "Timestep too small" not in str(error):
                raise
            say(f"the start-up run stopped on a too-small step; running it again with another noise seed ({error})")
    vectors = read_raw(setting.folder / file)
    figures = start_figures(vectors["time"], node_voltage(vectors, "tank"), node_voltage(vectors, "bandgap_enable"),
                            setting.vdd)
    return figures | {"bias_settled_s": settled_s - enable_s, "bias_a": float(bias["i(vsense)"][-1])}


def clock_to_output(vectors, vdd):
    """Delay of the code register flop from its clock's rise to its output's, both at mid-supply"""
    clock = crossings(vectors["time"], node_voltage(vectors, "register_clock"), vdd / 2, "rise")
    output = crossings(vectors["time"], node_voltage(vectors, "register_q"), vdd / 2, "rise")
    if len(clock) != 1 or len(output) != 1 or output[0] <= clock[0]:
        raise MeasureError(f"the code register flop gave {len(clock)} clock and {len(output)} output rises")
    return float(output[0] - clock[0])


def update_run(setting, bank):
    """Edge shifts of the update schedule and the schedule that ran

    At 4 ps a step, a code edge at some tank phases stopped the step control in the core at fast, where
    the same updates 100 ps later ran through. The runs take 2 ps steps, and a run that still stops on a
    too-small step is tried once more with every update 100 ps later.
    """
    for delay in (0.0, 0.1e-9):
        events = tuple((when + delay, code) for when, code in UPDATE_EVENTS)
        deck, files = fit_decks.code_step(setting, "fit_update", bank, UPDATE_REFERENCE, events, UPDATE_STOP_S)
        try:
            ngspice(setting, "fit_update", deck)
        except Failure as error:
            if delay or "Timestep too small" not in str(error):
                raise
            say(f"the code-update run stopped on a too-small step; running it again 100 ps later ({error})")
            continue
        rises = [crossings(*raw_tank(setting.folder / files[value]), 0.0, "rise") for value in (0, 1)]
        return (*edge_shift(*rises), events)


def converter_run(setting):
    deck, file = fit_decks.converter(setting, "fit_tdc", TDC_WIDTHS_S)
    ngspice(setting, "fit_tdc", deck)
    vectors = read_raw(setting.folder / file)
    found = conversions(vectors, len(TDC_WIDTHS_S), setting.vdd)
    step, offset = tdc_fit(found)
    return {"found": found, "step_s": step, "offset_s": offset, "steps": sign_steps(found),
            "register_s": clock_to_output(vectors, setting.vdd)}


def bridge_run(setting, name, temperature=None):
    low, high, points = BRIDGE_SWEEP
    deck = fit_decks.bridge_transfer(setting, low * BRIDGE_DRIVE_HZ, high * BRIDGE_DRIVE_HZ, points, temperature)
    text = ngspice(setting, name, deck)
    hertz, angles = echoed(text, "bridge_hertz"), echoed(text, "bridge_angle")
    slope, balance = bridge_fit(hertz, angles)
    return {"slope": slope, "balance_hz": balance, "phase": float(np.interp(BRIDGE_DRIVE_HZ, hertz, angles))}


def modulator_run(setting):
    """Modulator means with the drive shifted against the demodulator clocks

    Each input phase is the bridge output's phase against phase0, which does not move, put back on the
    bridge drivers' scale with the unshifted run's phase0 against its drivers.
    """
    period = 1 / BRIDGE_DRIVE_HZ
    delays = [(-shift / (2 * np.pi) * period) % period for shift in MODULATOR_SHIFTS_RAD]
    cycles = MODULATOR_SETTLE + MODULATOR_CYCLES + 1
    deck, files = fit_decks.modulator(setting, "fit_modulator", delays, cycles)
    ngspice(setting, "fit_modulator", deck)
    angles, means, counted, amplitudes = [], [], [], []
    for delay in delays:
        # take the phases of the bridge output, phase0 and the bridge drivers
        vectors = read_raw(setting.folder / files[delay])
        time = vectors["time"]
        window = (MODULATOR_SETTLE * period, (cycles - 1) * period)
        difference = node_voltage(vectors, "out_p") - node_voltage(vectors, "out_n")
        drivers = node_voltage(vectors, "xbridge.drv_p") - node_voltage(vectors, "xbridge.drv_n")
        output = fundamental(time, difference, BRIDGE_DRIVE_HZ, *window)
        clock = fundamental(time, node_voltage(vectors, "phase0"), BRIDGE_DRIVE_HZ, *window)
        drive = fundamental(time, drivers, BRIDGE_DRIVE_HZ, *window)
        angles.append((np.angle(output) - np.angle(clock), np.angle(clock) - np.angle(drive)))
        amplitudes.append(abs(output))

        # balance the first integrator's charge
        first = node_voltage(vectors, "xmodulator.o1_a") - node_voltage(vectors, "xmodulator.o1_b")
        steps = charge_steps(time, first, node_voltage(vectors, "mod_clk"), node_voltage(vectors, "bit"), setting.vdd,
                             MODULATOR_SETTLE)
        means.append(balance_mean(steps))
        if means[-1] in (0.0, 1.0):
            say(f"the modulator sits at a rail with the drive {delay * 1e9:.2f} ns late: every bit is {int(means[-1])}")
        counted.append(float(np.mean([level for level, _ in steps])))

    # put every phase on the drivers' scale
    phases = [wrapped(against + angles[0][1]) for against, _ in angles]
    gain, offset = modulator_fit(phases, means)
    return {"phases": phases, "means": means, "counted": counted, "gain": gain, "offset": offset,
            "amplitude": float(np.mean(amplitudes))}


def noise_run(setting):
    deck, files = fit_decks.modulator_noise(setting, "fit_noise", NOISE_HARMONICS, NOISE_BASEBAND_HZ)
    text = ngspice(setting, "fit_noise", deck)
    states = []
    for state in (0, 1):
        drive = device_densities(read_raw(setting.folder / files[state][0]))
        base = device_densities(read_raw(setting.folder / files[state][1]))
        gains = echoed(text, f"gain_drive_{state}")
        base_gain = echoed(text, f"gain_base_{state}")[0]
        if len(gains) != NOISE_HARMONICS:
            raise MeasureError(f"{len(gains)} gains for {NOISE_HARMONICS} harmonics")
        states.append((drive, gains, base, base_gain))
    return states


# Corner fit

def measure(setting, phase_noise_at_tt=True, start_up=True):
    """Parameters of the loop model at the setting's corner, every figure from this corner's runs

    Without start_up the start-up run, several minutes of CPU, is left out, and the parameters start the DCO
    at enable with no source for dco_start_s.
    """
    sources = {}
    # Step the temperature inward from the corner, so the second run stays within -40 to 125 C
    temperature_step = TEMPERATURE_STEP_C if setting.temp + TEMPERATURE_STEP_C <= 125 else -TEMPERATURE_STEP_C
    temperature = setting.temp + temperature_step
    with ThreadPoolExecutor(2) as pool:
        # A failed run drops the runs still queued, so the fault shows without waiting for them
        try:
            # start the coarse DCO run beside the converter run
            say(f"fitting the blocks at {setting.corner}, {setting.temp:g} C")
            coarse_job = pool.submit(dco_run, setting, "fit_dco_coarse", [(bank, FINE_MID) for bank in COARSE_BANKS],
                                     2.202e-9, 0.8e-9)
            converter_job = pool.submit(converter_run, setting)

            # centre the DCO runs on the bank nearest the target
            coarse = {bank: hertz for (bank, _), hertz in coarse_job.result().items()}
            centre = nearest_bank(bank_table(coarse), TARGET_HZ)
            near = [bank for bank in range(centre - 1, centre + 2) if 0 <= bank < BANKS]
            say(f"coarse banks {', '.join(f'{bank}: {hertz / 1e9:.4f} GHz' for bank, hertz in coarse.items())}; "
                f"centre bank {centre}")

            # The start-up run, the longest, takes the first free worker; the other runs queue on the second
            start_job = pool.submit(start_run, setting, centre) if start_up else None
            bridge_job = pool.submit(bridge_run, setting, "fit_bridge")
            modulator_job = pool.submit(modulator_run, setting)
            noise_job = pool.submit(noise_run, setting)
            warm_bridge_job = pool.submit(bridge_run, setting, "fit_bridge_temperature", temperature)
            banks_job = pool.submit(dco_run, setting, "fit_dco_banks", [(bank, FINE_MID) for bank in near],
                                    3.202e-9, 0.8e-9)
            fine_job = pool.submit(dco_run, setting, "fit_dco_fine",
                                   [(centre, FINE_MID - FINE_SPAN), (centre, FINE_MID + FINE_SPAN)], 3.202e-9, 0.8e-9)
            temperature_job = pool.submit(dco_run, setting, "fit_dco_temperature", [(centre, FINE_MID)],
                                          3.202e-9, 0.8e-9, temperature)
            update_job = pool.submit(update_run, setting, centre)
            phase_noise_job = pool.submit(phase_noise.measure, setting, (centre, FINE_MID)) \
                if phase_noise_at_tt and setting.corner == "tt" else None

            # collect every run
            near_hz = {bank: hertz for (bank, _), hertz in banks_job.result().items()}
            fine_hz = fine_job.result()
            warm_hz = temperature_job.result()[centre, FINE_MID]
            update_shifts = update_job.result()
            start = start_job.result() if start_job else None
            converter = converter_job.result()
            bridge = bridge_job.result()
            warm_bridge = warm_bridge_job.result()
            modulator = modulator_job.result()
            noise_states = noise_job.result()
            phase_noise_dbc_hz = phase_noise_job.result() if phase_noise_job else {}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # fit the DCO
    register_s = converter["register_s"]
    table = bank_table(coarse | near_hz)
    middle = near_hz[centre]
    gain, curvature = fine_fit(fine_hz[centre, FINE_MID - FINE_SPAN], middle, fine_hz[centre, FINE_MID + FINE_SPAN])
    tc = (warm_hz / middle - 1) / temperature_step * 1e6
    update = update_figures(*update_shifts, UPDATE_REFERENCE, gain / middle, UPDATE_STOP_S)
    measured = ", ".join(str(bank) for bank in sorted(coarse | near_hz))
    sources["bank_hz"] = (f"fit_dco_coarse and fit_dco_banks: banks {measured} at fine {FINE_MID} on the dco bench's "
                          "hook-up, trap at 4 ps; other banks by interpolation of 1/f^2")
    sources["fine_hz_per_code"] = (f"fit_dco_fine: bank {centre} at fine {FINE_MID - FINE_SPAN} and "
                                   f"{FINE_MID + FINE_SPAN}; other banks scaled as f^3")
    sources["curvature_hz"] = f"fit_dco_fine and fit_dco_banks: bank {centre} at three fine codes"
    sources["dco_tc_ppm_per_c"] = (f"fit_dco_temperature (.temp {temperature:g} in the deck) against fit_dco_banks "
                                   f"at {setting.temp:g} C, bank {centre} fine {FINE_MID}")
    sources["code_update_s"] = ("fit_tdc, clk_div to the output of a kit sg13g2_dfrbp_1, and fit_update, a code "
                                "edge through sg13g2_buf_1 to the equivalent step of the tank frequency, fine 257 to "
                                "321; the logic's clock tree is not in it")
    sources["update_phase_step_s"] = ("fit_update: output edge shift of the one-bit update, fine 256 to 257, "
                                      "against a run that holds 255, less the code's own drift (positive: edges later)")
    sources["update_carry_step_s"] = "fit_update: as the one-bit update, for the carry from 255 to 256, all nine bits"
    report("dco_centre_bank_code", centre)
    for bank in sorted(coarse | near_hz):
        report(f"dco_bank_{bank}_ghz", table[bank] / 1e9)
    report("fine_gain_khz", gain / 1e3)
    report("fine_gain_ppm", gain / middle * 1e6)
    report("dco_curvature_hz", curvature)
    report("dco_tc_ppm_per_c", tc)
    report("register_clock_to_output_ps", register_s * 1e12)
    report("code_update_ps", (register_s + update["delay_s"]) * 1e12)
    report("update_carry_step_fs", update["disturbances_s"][0] * 1e15)
    report("update_phase_step_fs", update["disturbances_s"][1] * 1e15)
    report("update_step_fine_gain_khz", update["fraction"] * middle / 64 / 1e3)

    # fit the start-up
    if start:
        sources["dco_start_s"] = (f"fit_startup: the bandgap enabled from its off state through sg13g2_buf_1, "
                                  f"biasing the core at bank {centre} fine {FINE_MID} with its coil, divider, "
                                  f"converter and buffer, the tank seeded with the coil's thermal noise; enable to "
                                  f"the first tank rise after a cycle at {START_FRACTION:.0%} of the settled amplitude")
        report("bias_settled_ns", start["bias_settled_s"] * 1e9)
        report("bias_dco_ua", start["bias_a"] * 1e6)
        report("dco_start_ns", start["start_s"] * 1e9)
        report("dco_start_amplitude_v", start["amplitude_v"])
        report("dco_start_error_ppm", start["first_error"] * 1e6)

    # fit the converter
    tdc_range = converter_range(setting.cells)
    widths = ", ".join(f"{width * 1e12:+.0f}" for width in TDC_WIDTHS_S)
    if phase_noise_dbc_hz:
        sources["phase_noise_dbc_hz"] = phase_noise_dbc_hz.source
    sources["tdc_step_s"] = f"fit_tdc: least squares over conversions of {widths} ps at the PFD inputs, as transistors"
    sources["tdc_offset_s"] = ("fit_tdc, as the step; word = round((t_div - t_ref + offset) / step), positive when "
                               "clk_div is late")
    sources["tdc_range_codes"] = "the converter's thermometer outputs in the netlist"
    for width, word in converter["found"]:
        say(f"conversion of {width * 1e12:+.1f} ps: word {word:+d}")
    report("tdc_step_ps", converter["step_s"] * 1e12)
    report("tdc_step_positive_ps", converter["steps"]["positive"] * 1e12)
    report("tdc_step_across_ps", converter["steps"]["across"] * 1e12)
    report("tdc_offset_ps", converter["offset_s"] * 1e12)
    report("tdc_range_codes", tdc_range)

    # fit the bridge and modulator
    sources["bridge_rad_per_frac"] = ("fit_bridge: .ac from the bridge drivers' outputs to the bridge outputs, "
                                      "loaded by the held modulator, slope within 1.1 % of 9.375 MHz")
    sources["bridge_balance_hz"] = "fit_bridge: zero of the .ac phase between 0.7 and 1.35 of 9.375 MHz, times 512"
    sources["bridge_tc_ppm_per_c"] = (f"fit_bridge_temperature (.temp {temperature:g} in the deck) against fit_bridge "
                                      f"at {setting.temp:g} C")
    bridge_tc = (warm_bridge["balance_hz"] / bridge["balance_hz"] - 1) / temperature_step * 1e6
    sources["modulator_gain_per_rad"] = (f"fit_modulator: charge balance of the first integrator over "
                                         f"{MODULATOR_CYCLES} periods after {MODULATOR_SETTLE}, at "
                                         f"{len(MODULATOR_SHIFTS_RAD)} drive delays against the demodulator clocks")
    sources["modulator_offset"] = "fit_modulator, as the gain; the mean at zero bridge phase"
    sources["modulator_noise_rad_rms"] = ("fit_noise: estimate from .noise in each chopper state, sources ahead of "
                                          "the chopper folded from the odd drive harmonics, those behind at 10 kHz")
    estimates = [noise_estimate(drive, gains, base, base_gain, modulator["amplitude"])
                 for drive, gains, base, base_gain in noise_states]
    noise_rad = float(np.sqrt(np.mean([estimate[0] ** 2 for estimate in estimates])))
    for phase, mean, counted in zip(modulator["phases"], modulator["means"], modulator["counted"]):
        say(f"modulator input {phase * 1e3:.1f} mrad: mean {mean:.4f} from the charge balance, "
            f"{counted:.3f} of the {MODULATOR_CYCLES} bits counted")
    report("bridge_rad_per_frac", bridge["slope"])
    report("bridge_phase_mrad", bridge["phase"] * 1e3)
    report("bridge_phase_transient_mrad", modulator["phases"][0] * 1e3)
    report("bridge_balance_ghz", bridge["balance_hz"] * DRIVE_DIVIDE / 1e9)
    report("bridge_tc_ppm_per_c", bridge_tc)
    report("bridge_amplitude_v", modulator["amplitude"])
    report("modulator_gain_per_rad", modulator["gain"])
    report("modulator_offset_mean", modulator["offset"])
    report("modulator_mean_per_frac", modulator["gain"] * bridge["slope"])
    for state, estimate in enumerate(estimates):
        report(f"noise_ahead_{state}_nv_rthz", estimate[1] * 1e9)
        report(f"noise_behind_{state}_nv_rthz", estimate[2] * 1e9)
    report("modulator_noise_estimate_urad", noise_rad * 1e6)

    # total the fits' CPU
    cpu = sum(seconds for name, (seconds, _) in setting.cpu.items() if name.startswith("fit_"))
    report("cpu_s", cpu)
    return Parameters(
        corner=setting.corner, temp_c=setting.temp,
        bank_hz=table, fine_hz_per_code=fine_gains(table, centre, gain), curvature_hz=curvature,
        dco_tc_ppm_per_c=tc, code_update_s=register_s + update["delay_s"],
        tdc_step_s=converter["step_s"], tdc_offset_s=converter["offset_s"], tdc_range_codes=tdc_range,
        bridge_balance_hz=bridge["balance_hz"] * DRIVE_DIVIDE, bridge_rad_per_frac=bridge["slope"],
        modulator_gain_per_rad=modulator["gain"], modulator_offset=modulator["offset"],
        modulator_noise_rad_rms=noise_rad, update_phase_step_s=update["disturbances_s"][1],
        update_carry_step_s=update["disturbances_s"][0], bridge_tc_ppm_per_c=bridge_tc,
        dco_start_s=start["start_s"] if start else 0.0,
        phase_noise_dbc_hz=dict(phase_noise_dbc_hz), sources=sources)
