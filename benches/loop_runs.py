"""Avert closed-loop runs"""

from concurrent.futures import ThreadPoolExecutor
import re
import subprocess

import numpy as np

import converter_fit
import fit_decks
from devices import flatten, margins, nodes_of, read_subcircuits
from loop_decks import (DIVIDE, FINE_TOP, IP_INSTANCES, LOCK_OFFSET, REFERENCE_S, ROOT, TARGET_HZ, bias_deck,
                        chip_deck, code_list, dco_deck, fll_deck, logic_output, reference_deck, settling_deck)
from loop_measures import (clock_frequency, cycle_counts, edge_at_code, edges, fine_preset, first_step,
                           frequency_settling, nearest_code, path_delay, phase_errors, read_codes, read_record,
                           readings, step_from_lock, tank_rises, tuning_table, words_per_cycle)
from measure import MeasureError, supply_power
from spice import Failure, ngspice, say
from waveforms import bus_at, node_voltage, read_raw

WORD_BUS = code_list("word", 8)
FINE_BUS = code_list("fine", 9)
LEVEL_BUS = code_list("dither_level", 2)

# Widths asked of the lock point's conversions, the first repeated once unread as in the converter fit. The
# fit takes the widths that land at the detector, and these still give two positive and one negative where
# the deck's reference comes through the dither cell some 70 ps late
LOCK_WIDTHS_S = (100e-12, 250e-12, -150e-12)

# The chip deck's divided clock rises once as its divider powers up (0.53 ns in the free-running runs at tt),
# so the runs are aimed at the next edge
FIRST_USABLE_S = 1.5e-9


def measure_dco(setting, codes, name, parts=3):
    """Frequency of each (bank, fine) on the dco bench's hookup, in parts run side by side"""
    chunks = [codes[index::parts] for index in range(parts) if codes[index::parts]]

    def run(index):
        part = f"{name}_{index}"
        text = ngspice(setting, part, dco_deck(setting, chunks[index]))
        try:
            return read_codes(text, chunks[index])
        except MeasureError as error:
            raise Failure(f"{error}; see {setting.folder / (part + '.log')}") from None

    found = {}
    with ThreadPoolExecutor(len(chunks)) as pool:
        for result in pool.map(run, range(len(chunks))):
            found.update(result)
    return found


def fit(setting):
    """Tuning table of the DCO near the target and its measured banks, on the dco bench's hookup"""
    # sweep every eighth bank at mid-range
    coarse_banks = list(range(0, 64, 8)) + [63]
    coarse = measure_dco(setting, [(bank, 256) for bank in coarse_banks], "dco_coarse")
    levels = np.array([coarse[bank, 256] for bank in coarse_banks])
    if np.any(np.diff(levels) <= 0):
        raise Failure("the bank codes do not raise the frequency monotonically")
    if not levels[0] <= TARGET_HZ <= levels[-1]:
        raise Failure(f"the bank range {levels[0] / 1e9:.3f} to {levels[-1] / 1e9:.3f} GHz misses the target")
    centre = int(round(np.interp(np.log(TARGET_HZ), np.log(levels), coarse_banks)))
    banks = [bank for bank in range(centre - 6, centre + 3) if 0 <= bank < 64]

    # measure both fine ends of the banks around the target
    found = measure_dco(setting, [(bank, fine) for bank in banks for fine in (0, FINE_TOP)], "dco_fit")
    low = {bank: found[bank, 0] for bank in banks}
    high = {bank: found[bank, FINE_TOP] for bank in banks}
    return tuning_table(low, high), banks


def closest(table, hertz, banks):
    return nearest_code(table, hertz, banks, FINE_TOP)


def loop_errors(setting, vectors):
    """Divided-clock edges and their phase errors against the reference at the detector, behind the dither cell"""
    return phase_errors(edges(vectors, "ref_pfd", setting.vdd / 2), edges(vectors, "clk_div", setting.vdd / 2))


def cycle_words(setting, files, clock_edges):
    """Captured TDC word and fine code half a reference cycle after each clock edge"""
    return words_per_cycle(read_record(setting.folder, files), clock_edges, WORD_BUS, FINE_BUS, REFERENCE_S / 2)


def settling_run(setting, table, bank, fine, step_s, stop_s, lock, path):
    deck, files = settling_deck(setting, table, bank, fine, step_s, stop_s, lock["lock_s"], path["cell_s"])
    ngspice(setting, "settling", deck)
    vectors = read_raw(setting.folder / "settling.raw")
    clock_edges, errors = loop_errors(setting, vectors)
    words, fines = cycle_words(setting, files, clock_edges)
    return {"time": clock_edges[:-1], "error_s": errors[:-1], "words": words, "fines": fines, "vcd": files,
            "lock_s": lock["lock_s"]}


def chip_devices(setting, deck):
    """Kit devices of the IP's blocks in a chip deck, without the bench's drivers and loads"""
    subcircuits = read_subcircuits(setting.cells + "\n" + deck)
    instances = []
    for line in deck.split("\n"):
        words = line.split()
        if words and words[0].lower() in IP_INSTANCES:
            plain = [word for word in words[1:] if "=" not in word]
            instances.append((words[0], plain[:-1], plain[-1]))
    if len(instances) != len(IP_INSTANCES):
        raise Failure(f"the chip deck holds {len(instances)} of the {len(IP_INSTANCES)} blocks")
    return flatten(instances, subcircuits)


def bias_start(setting):
    """Settled inner levels of the bandgap, from a run of the bandgap alone"""
    ngspice(setting, "bias", bias_deck(setting))
    vectors = read_raw(setting.folder / "bias.raw")
    prefix = "v(xbandgap."
    inner = {name[len(prefix):-1]: values for name, values in vectors.items() if name.startswith(prefix)}
    levels = {net: float(values[-1]) for net, values in inner.items() if "." not in net}
    if not levels.get("a", 0.0) > 0.5:
        raise Failure(f"the bandgap alone did not start: its junction node reads {levels.get('a')} V")
    say("bandgap alone after 1 us: " + ", ".join(f"{net} {level:.3f} V" for net, level in sorted(levels.items())))
    return levels


def free_running(setting, bank, fine, bias):
    """Tank frequency and the divided-clock edges of the chip deck with no reference"""
    name = f"free_{bank}_{fine}"
    deck, _ = chip_deck(setting, bank, fine, bias, 0.0, False, 10e-9, [], name)
    ngspice(setting, name, deck)
    vectors = read_raw(setting.folder / f"{name}.raw")
    rises = tank_rises(vectors)
    rises = rises[rises > 4e-9]
    if len(rises) < 20:
        raise Failure(f"{name}: the tank did not oscillate")
    hertz = (len(rises) - 1) / (rises[-1] - rises[0])
    clock = edges(vectors, "clk_div", setting.vdd / 2)
    say(f"free-running at bank {bank} fine {fine}: {hertz / 1e9:.5f} GHz, divided clock edges at {np.round(clock * 1e9, 3)} ns")
    return hertz, clock


def presets(setting, bank, fine, bias):
    """Preset fine code and fine gain from two free-running runs of the chip deck either side of the fitted code"""
    low_fine, high_fine = max(0, fine - 32), min(FINE_TOP, fine + 32)
    with ThreadPoolExecutor(2) as pool:
        jobs = {code: pool.submit(free_running, setting, bank, code, bias) for code in (low_fine, high_fine)}
        runs = {code: job.result() for code, job in jobs.items()}
    preset, hertz, gain = fine_preset(low_fine, runs[low_fine][0], high_fine, runs[high_fine][0], TARGET_HZ, FINE_TOP)

    # Measure once more at a preset far outside the two runs, and take the two runs nearest to it
    if not low_fine - 16 <= preset <= high_fine + 16:
        say(f"the preset fine code {preset} lies outside the runs at {low_fine} and {high_fine}; measuring at it")
        runs[preset] = free_running(setting, bank, preset, bias)
        low_fine, high_fine = sorted(sorted(runs, key=lambda code: abs(code - preset))[:2])
        preset, hertz, gain = fine_preset(low_fine, runs[low_fine][0], high_fine, runs[high_fine][0], TARGET_HZ,
                                          FINE_TOP)
        if not low_fine - 16 <= preset <= high_fine + 16:
            raise Failure(f"the preset fine code {preset} still lies outside the runs at {low_fine} and {high_fine}")

    # Take the first usable edge at the preset on the line through the two runs. At tt the free-running
    # runs at fine 252 and 316 put it 9.9 ps apart, and the ten-cycle run at fine 291 put it within 0.2 ps
    # of that line
    clock_edge = edge_at_code(preset, low_fine, first_usable(runs[low_fine][1]), high_fine,
                              first_usable(runs[high_fine][1]))
    say(f"first usable divided-clock edge at fine {preset}: {clock_edge * 1e9:.4f} ns")
    return preset, hertz, gain, clock_edge


def first_usable(clock):
    usable = clock[clock > FIRST_USABLE_S]
    if len(usable) == 0:
        raise Failure("no divided-clock edge in the free-running run")
    return float(usable[0])


def reference_delay(setting):
    """Delays from the reference source's edge to ref, through the chip deck's source, poly and kit buffer,
    and on to the detector through the dither cell at level 0 ({"ref_s", "detector_s", "cell_s"})"""
    # Before the dither cell, at tt this run gave 82.84 ps to ref and the ten-cycle run 82.82 ps, so the
    # ten-cycle run is aimed by it
    first_edge = 2e-9
    ngspice(setting, "reference", reference_deck(setting, first_edge, first_edge + 0.6e-9))
    vectors = read_raw(setting.folder / "reference.raw")
    try:
        ref = path_delay(first_edge, edges(vectors, "ref", setting.vdd / 2), REFERENCE_S)
        detector = path_delay(first_edge, edges(vectors, "ref_pfd", setting.vdd / 2), REFERENCE_S)
    except MeasureError as error:
        raise Failure(f"reference path: {error}") from None
    if not detector > ref:
        raise Failure(f"reference path: the detector's edge at {detector * 1e12:.1f} ps comes before ref's")
    say(f"reference path delay {ref * 1e12:.1f} ps to ref, {detector * 1e12:.1f} ps to the detector")
    return {"ref_s": ref, "detector_s": detector, "cell_s": detector - ref}


def lock_point(setting):
    """Lock point at the detector, t(clk_div) - t(ref) at the middle of word LOCK_OFFSET's bin, from three
    conversions of the converter fit's deck and their uniform step ({"lock_s", "step_s"})"""
    widths = (LOCK_WIDTHS_S[0],) + LOCK_WIDTHS_S
    deck, file = fit_decks.converter(setting, "lock_point", widths)
    ngspice(setting, "lock_point", deck)
    found = converter_fit.conversions(read_raw(setting.folder / file), len(widths), setting.vdd)[1:]
    step, offset = converter_fit.tdc_fit(found)
    lock = LOCK_OFFSET * step - offset
    say(f"converter step {step * 1e12:.3f} ps, offset {offset * 1e12:.3f} ps, lock point {lock * 1e12:.2f} ps")
    return {"lock_s": lock, "step_s": step}


def aimed_reference(clock_edge, delay, lock_s, step_s):
    """Source edge that puts the detector's reference, at dither level 0, the step ahead of the lock point"""
    return clock_edge - lock_s - delay - step_s


def ten_cycle_run(setting, bank, fine, bias, clock_edge, delay, lock, step_s):
    """Transistors alone, started in lock with the reference leading the lock point by the step at the detector"""
    reference_edge = aimed_reference(clock_edge, delay, lock["lock_s"], step_s)
    stop = reference_edge + 10 * REFERENCE_S + 1e-9

    # save every node of the IP's devices for the stress check
    probe, _ = chip_deck(setting, bank, fine, bias, reference_edge, True, stop, [], "ten_cycles")
    devices = chip_devices(setting, probe)
    deck, files = chip_deck(setting, bank, fine, bias, reference_edge, True, stop, nodes_of(devices), "ten_cycles")
    ngspice(setting, "ten_cycles", deck)

    # count tank cycles and read the words from the reference's first edge on
    vectors = read_raw(setting.folder / "ten_cycles.raw")
    clock_edges, errors = loop_errors(setting, vectors)

    # Measure the step at the detector's inputs from the lock point, with the first comparison's dither level
    # added back as the decoder adds it, in quarters of the converter step. A run whose edges give none
    # still gives the other figures
    changes = read_record(setting.folder, files)
    try:
        detector_edges = edges(vectors, "ref_pfd", setting.vdd / 2)
        seen = first_step(detector_edges, clock_edges, REFERENCE_S)
        level = bus_at(changes, LEVEL_BUS, detector_edges[0])
        step = step_from_lock(seen, lock["lock_s"], level, lock["step_s"])
        step_error = None
        say(f"ten-cycle first comparison: clk_div {seen * 1e12:.2f} ps behind the detector's reference at dither "
            f"level {level}, lock point {lock['lock_s'] * 1e12:.2f} ps")
    except MeasureError as error:
        step, level, step_error = None, None, str(error)
    keep = clock_edges > reference_edge
    clock_edges, errors = clock_edges[keep], errors[keep]
    counts = cycle_counts(tank_rises(vectors), clock_edges)
    words, fines = words_per_cycle(changes, clock_edges, WORD_BUS, FINE_BUS, REFERENCE_S / 2)
    levels = [bus_at(changes, LEVEL_BUS, edge) for edge in clock_edges[:-1]]

    # average the supply currents over the last five reference cycles
    window = vectors["time"] > vectors["time"][-1] - 5 * REFERENCE_S
    currents = {name: float(np.mean(vectors[f"i(v{name})"][window])) for name in ("vdd", "vcc", "digital")}
    power = supply_power(currents, {"vdd": setting.vdd, "vcc": setting.vcc, "digital": setting.vdd})
    stress = margins(devices, {node: node_voltage(vectors, node) for node in nodes_of(devices)})
    return {"counts": counts, "words": words, "fines": fines, "levels": levels, "errors": errors, "power_w": power,
            "currents": currents, "stress": stress, "devices": len(devices), "vcd": files, "step_s": step,
            "first_level": level, "step_error": step_error}


def whole_run(setting, bank, fine, bias, clock_edge, delay, lock, step_s, stop_s):
    """Every block as transistors for the whole settling time"""
    reference_edge = aimed_reference(clock_edge, delay, lock["lock_s"], step_s)
    deck, files = chip_deck(setting, bank, fine, bias, reference_edge, True, stop_s, [], "whole")
    ngspice(setting, "whole", deck)
    vectors = read_raw(setting.folder / "whole.raw")
    clock_edges, errors = loop_errors(setting, vectors)
    keep = clock_edges > reference_edge
    words, fines = cycle_words(setting, files, clock_edges[keep])
    return {"time": clock_edges[keep][:-1], "error_s": errors[keep][:-1], "words": words, "fines": fines}


def fll_run(setting, table, start_bank, start_fine):
    """Setpoint read at the target, then the FLL from the start code on the fitted DCO"""
    # read the bridge with the DCO held at the target
    flat = {bank: (TARGET_HZ, TARGET_HZ) for bank in range(64)}
    deck, files = fll_deck(setting, flat, start_bank, start_fine, 0, 24e-6, "fll_setpoint")
    ngspice(setting, "fll_setpoint", deck)
    found = readings(read_record(setting.folder, files), logic_output("reading_valid", 0), code_list("reading", 16))
    # The first window after reset is dropped, so a 24 us run gives two readings
    if len(found) < 2:
        raise Failure(f"only {len(found)} bridge readings in the setpoint run")
    setpoint = int(round(np.mean([value for _, value in found[-2:]])))
    say(f"setpoint {setpoint} from readings {[value for _, value in found]}")

    # start the FLL off target on the fitted DCO
    deck, files = fll_deck(setting, table, start_bank, start_fine, setpoint, 80e-6, "fll")
    ngspice(setting, "fll", deck)
    errors = [(when, hertz / TARGET_HZ - 1)
              for when, hertz in clock_frequency(read_record(setting.folder, files), "model_clock", DIVIDE)]
    settle, final = frequency_settling(errors, 0.005, 10e-6, 5e-6)
    return {"setpoint": setpoint, "settle_s": settle, "error": final, "start": errors[0][1]}


def logic_power(setting, files):
    """OpenSTA's power of the synthesised logic with the run's own activity"""
    log = setting.folder / "logic_power.log"
    vcd = " ".join(str(setting.folder / file) for file in files)
    with open(log, "w") as stream:
        done = subprocess.run(["make", "-s", "-C", str(ROOT / "logic"), "power", f"VCD={vcd}", "SCOPE=",
                               "NAMES=d_{name}_{bit}", "OUTPUT_NAMES=q_{name}_{bit}"], stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    match = re.search(r"(?m)^logic_power_mw = (\S+)", text)
    if done.returncode != 0 or not match:
        raise Failure(f"the logic power did not come out; see {log}")
    return float(match[1]) * 1e-3
