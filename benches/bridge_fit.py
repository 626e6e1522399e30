"""Bridge and modulator fits: phase transfer, modulator gain and offset, input noise"""

import math
import re

import numpy as np

import fit_decks
from measure import MeasureError, crossings
from model.parameters import BRIDGE_DRIVE_HZ
from spice import ngspice, say
from waveforms import node_voltage, read_raw

BRIDGE_SWEEP = (0.7, 1.35, 131)
BRIDGE_SLOPE_SPAN = 0.011
DRIVE_DIVIDE = 512
MODULATOR_SHIFTS_RAD = (0.0, 0.06, -0.06)
MODULATOR_SETTLE = 2
MODULATOR_CYCLES = 12
NOISE_HARMONICS = 9
NOISE_BASEBAND_HZ = 10e3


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
