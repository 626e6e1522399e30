"""DCO phase noise estimate"""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import noise_decks as decks
from measure import MeasureError, crossings
from spice import Failure, kit_cells, ngspice, say
from waveforms import read_raw

from model.parameters import TARGET_HZ

# Locked codes at tt from the loop's presets
CODES = (36, 290)

PERIOD_S = 1 / TARGET_HZ
STEP_S = PERIOD_S / 200
SETTLE_S = 2.5e-9
KICKS = 20
KICK_SPACING = 4 + 1 / KICKS        # periods, so the kicks walk once through the cycle
KICK_CHARGE_C = 20e-15
KICK_WIDTH_S = 4e-12
FIT_ORDER = 4

BIAS_POINTS = 32
HARMONICS = 7
OFFSETS = (1e3, 1e8, 10)             # lowest, highest, points a decade

# Nodes that a source or the coil's inductor already ties down. Holding them as well would close a loop of
# voltage-defined branches at DC, which makes the operating point singular.
SOURCE_NODE = re.compile(r"^(0|vcc|vdd|vcc_dco|vdd_dco|\w+_source|xcoil\.half_[pn])$")


class Spectrum(dict):
    """Offset (Hz) -> L (dBc/Hz), with the runs it came from and the figures along the way"""

    def __init__(self, values, runs, details):
        super().__init__(values)
        self.runs = list(runs)
        self.details = dict(details)

    # Travel as a plain dict, so the model's session can read it without the benches
    def __reduce__(self):
        return dict, (dict(self),)

    @property
    def source(self):
        return "estimate from .noise and the impulse sensitivity, schematic, runs " + ", ".join(self.runs)


# Impulse sensitivity

def fourier_fit(phase, value, order):
    """Least-squares coefficients [a0, a1, b1, a2, b2, ...] of a periodic function of phase (rad)"""
    phase, value = np.asarray(phase, float), np.asarray(value, float)
    if phase.shape != value.shape or phase.size < 2 * order + 1 or not np.all(np.isfinite(value)):
        raise MeasureError(f"{phase.size} points cannot fix {2 * order + 1} Fourier coefficients")
    columns = [np.ones_like(phase)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, float)
    total = np.full_like(phase, coefficients[0])
    for harmonic in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * harmonic - 1] * np.cos(harmonic * phase) + coefficients[2 * harmonic] * np.sin(harmonic * phase)
    return total


def kick_response(reference, kicked, kick_times, charge_c):
    """Phase of each kick in the cycle (rad from the rising zero crossing) and the phase shift per charge (rad/C)

    reference and kicked are (time, differential tank voltage). The shift of kick k is the mean phase
    difference of both runs' zero crossings over the last period before kick k+1, less the same before kick k.
    """
    kick_times = np.sort(np.asarray(kick_times, float))
    if kick_times.size < 2 or charge_c <= 0:
        raise MeasureError("kick response needs two kicks or more and a positive charge")
    reference_rise = crossings(*reference, 0.0, "rise")
    edges = {}
    for name, (time, value) in (("reference", reference), ("kicked", kicked)):
        edges[name] = crossings(time, value, 0.0, "both")
    count = min(edges["reference"].size, edges["kicked"].size)
    first, second = edges["reference"][:count], edges["kicked"][:count]

    # take the period from the run without kicks
    inside = reference_rise[(reference_rise > kick_times[0] - 2 * np.diff(kick_times).max()) & (reference_rise < kick_times[-1])]
    if inside.size < 3:
        raise MeasureError("too few reference cycles across the kicks")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    if np.any(np.abs(second - first) > period / 4):
        raise MeasureError("the kicked run slipped a quarter period from the reference: kick too large")
    difference = 2 * np.pi * (first - second) / period

    # average the settled phase before each kick and after the last
    spacing = np.diff(kick_times).mean()
    ends = np.concatenate([kick_times, [kick_times[-1] + spacing]])
    settled = []
    for end in ends:
        window = (first > end - period - KICK_WIDTH_S) & (first < end - KICK_WIDTH_S)
        if window.sum() < 2:
            raise MeasureError(f"no crossings of both runs in the period before {end:.4e} s")
        settled.append(difference[window].mean())
    shift = np.diff(settled) / charge_c

    # place each kick in the cycle
    before = np.searchsorted(reference_rise, kick_times) - 1
    if np.any(before < 0):
        raise MeasureError("a kick lies before the first rising crossing")
    phase = 2 * np.pi * ((kick_times - reference_rise[before]) / period % 1.0)
    return phase, shift, period


# Combination (Hajimiri and Lee, with the bias points' noise as the cyclostationary modulation)

def combine(sensitivity, low_density, high_density, offsets):
    """L(offset) in dBc/Hz

    sensitivity: phase shift per charge (rad/C) at K bias points spread evenly over the cycle.
    low_density: (K, offsets) tank-referred current noise (A^2/Hz, single-sided) at each offset.
    high_density: (K, harmonics) the same at 1, 2, ... times the carrier.
    The noise near n times the carrier reaches the phase through the n-th Fourier coefficient of
    sensitivity * sqrt(density), and the noise at the offset itself through the mean.
    """
    sensitivity = np.asarray(sensitivity, float)
    low_density, high_density = np.asarray(low_density, float), np.asarray(high_density, float)
    offsets = np.asarray(offsets, float)
    points = sensitivity.size
    if low_density.shape != (points, offsets.size) or high_density.ndim != 2 or high_density.shape[0] != points:
        raise MeasureError("noise densities do not match the bias points and offsets")
    if 2 * high_density.shape[1] >= points:
        raise MeasureError(f"{points} bias points cannot resolve {high_density.shape[1]} harmonics")
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(low_density)) and np.all(np.isfinite(high_density))):
        raise MeasureError("sensitivity or noise density is not finite")
    if np.any(low_density < 0) or np.any(high_density < 0) or np.any(offsets <= 0):
        raise MeasureError("negative noise density or offset")

    # convert the noise at the offset through the mean
    near_dc = np.abs(np.mean(sensitivity[:, None] * np.sqrt(low_density), axis=0)) ** 2

    # convert the noise near each harmonic
    phase = 2 * np.pi * np.arange(points) / points
    near_carrier = 0.0
    for harmonic in range(1, high_density.shape[1] + 1):
        weighted = sensitivity * np.sqrt(high_density[:, harmonic - 1])
        coefficient = np.mean(weighted * np.exp(-1j * harmonic * phase))
        near_carrier += 2 * abs(coefficient) ** 2
    ratio = (near_dc + near_carrier) / (2 * (2 * np.pi * offsets) ** 2)
    return 10 * np.log10(ratio)


# Runs

def read_density(path):
    vectors = read_raw(path)
    if "frequency" not in vectors or "inoise_spectrum" not in vectors:
        raise Failure(f"{path}: no input-referred noise")
    density = vectors["inoise_spectrum"] ** 2
    if not np.all(np.isfinite(density)):
        raise Failure(f"{path}: noise density is not finite")
    return vectors["frequency"], density


def measure(setting, codes=CODES):
    """DCO L(f) at tt, an estimate: dict offset Hz -> dBc/Hz, with .runs, .source and .details

    codes: (bank, fine) at which the DCO runs, near 4.8 GHz.
    """
    if setting.corner != "tt":
        raise Failure(f"the phase noise estimate is made at tt only, not at {setting.corner}")
    bank, fine = codes
    folder = setting.folder
    cells = kit_cells(setting, ["sg13g2_inv_2"])
    runs = []

    # list the nodes
    ngspice(setting, "noise_nodes", decks.nodes_deck(bank, fine, "noise_nodes.raw") + "\n" + cells)
    runs.append("noise_nodes")
    names = [name[2:-1] for name in read_raw(folder / "noise_nodes.raw") if name.startswith("v(") and "#" not in name]
    held = [name for name in names if not SOURCE_NODE.match(name)]
    if "tank_p" not in held or "tank_n" not in held:
        raise Failure("the fixture has no tank nodes")

    # run with and without kicks side by side
    kicks = [SETTLE_S + PERIOD_S + index * KICK_SPACING * PERIOD_S for index in range(KICKS)]
    stop = kicks[-1] + (KICK_SPACING + 0.5) * PERIOD_S
    start = SETTLE_S - 2 * PERIOD_S
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ngspice, setting, "noise_reference", decks.transient_deck(
                    bank, fine, [], 0, KICK_WIDTH_S, STEP_S, stop, start, held, "noise_reference.raw") + "\n" + cells),
                pool.submit(ngspice, setting, "noise_kicked", decks.transient_deck(
                    bank, fine, kicks, KICK_CHARGE_C, KICK_WIDTH_S, STEP_S, stop, start, ["tank_p", "tank_n"],
                    "noise_kicked.raw") + "\n" + cells)]
        for job in jobs:
            job.result()
    runs += ["noise_reference", "noise_kicked"]
    reference = read_raw(folder / "noise_reference.raw")
    kicked = read_raw(folder / "noise_kicked.raw")
    tank = {}
    for name, vectors in (("reference", reference), ("kicked", kicked)):
        tank[name] = (vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"])

    # fit the impulse sensitivity
    phase, shift, period = kick_response(tank["reference"], tank["kicked"], kicks, KICK_CHARGE_C)
    coefficients = fourier_fit(phase, shift, FIT_ORDER)
    residual = float(np.sqrt(np.mean((fourier_value(coefficients, phase) - shift) ** 2)))
    say(f"impulse sensitivity: {KICKS} kicks, rms {np.sqrt(np.mean(shift ** 2)):.4e} rad/C, "
        f"fit residual {residual:.3e} rad/C, period {period * 1e12:.3f} ps")

    # freeze the last whole cycle of the run without kicks
    rises = crossings(*tank["reference"], 0.0, "rise")
    origin = rises[-2]
    bias_phase = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = origin + bias_phase / (2 * np.pi) * period
    snapshots = [[float(np.interp(instant, reference["time"], reference[f"v({name})"])) for name in held]
                 for instant in instants]
    sensitivity = fourier_value(coefficients, bias_phase)

    # run .noise at the frozen points, two decks side by side
    halves = [list(range(0, BIAS_POINTS, 2)), list(range(1, BIAS_POINTS, 2))]
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(ngspice, setting, f"noise_bias_{part}", decks.noise_deck(
                    bank, fine, held, [snapshots[index] for index in half], OFFSETS, 1 / period, HARMONICS,
                    f"noise_bias_{part}") + "\n" + cells)
                for part, half in enumerate(halves)]
        for job in jobs:
            job.result()
    runs += ["noise_bias_0", "noise_bias_1"]
    low_density, high_density = [None] * BIAS_POINTS, [None] * BIAS_POINTS
    for part, half in enumerate(halves):
        for position, index in enumerate(half):
            offsets, low_density[index] = read_density(folder / f"noise_bias_{part}_{position}_low.raw")
            _, high_density[index] = read_density(folder / f"noise_bias_{part}_{position}_high.raw")
    if any(density.shape != low_density[0].shape for density in low_density):
        raise Failure("the bias points' noise sweeps differ in length")

    # combine both
    spectrum = combine(sensitivity, np.array(low_density), np.array(high_density), offsets)
    details = {
        "carrier_hz": float(1 / period),
        "kicks": KICKS,
        "kick_charge_c": KICK_CHARGE_C,
        "sensitivity_rms_rad_per_c": float(np.sqrt(np.mean(sensitivity ** 2))),
        "sensitivity_mean_rad_per_c": float(coefficients[0]),
        "fit_residual_rad_per_c": residual,
        "bias_points": BIAS_POINTS,
        "harmonics": HARMONICS,
        "cpu_s": sum(setting.cpu[name][0] for name in runs),
        "sensitivity": (phase.tolist(), shift.tolist()),
    }

    # key each offset by its value on the decade grid
    result = Spectrum({float(f"{offset:.6g}"): float(value) for offset, value in zip(offsets, spectrum)}, runs, details)
    say("phase noise estimate: " + ", ".join(f"L({offset:.0e} Hz) = {result[offset]:.1f} dBc/Hz"
                                             for offset in (1e5, 1e6, 1e7) if offset in result))
    return result

