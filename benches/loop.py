"""Avert closed-loop bench"""

import argparse
import os
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor
import shutil
import subprocess
import sys
import time

import numpy as np

from devices import flatten, margins, nodes_of, read_subcircuits
from measure import MeasureError, crossings, stays_within, supply_power
from waveforms import bus_at, node_voltage, read_raw, read_vcd

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET_HZ = 4.8e9
REFERENCE_HZ = 150e6
REFERENCE_S = 1 / REFERENCE_HZ
DIVIDE = 32
FINE_TOP = 511
LOCK_CODES = 4
LOCK_CYCLES = 64
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Logic defaults, as the register block will hold them
CONFIGURATION = {
    "stored_valid": 1, "gain_p_mant": 26, "gain_p_shift": 4, "gain_i_mant": 18, "gain_i_shift": 11,
    "fll_mant": 16, "fll_shift": 5, "p_limit": 47, "bank_step_fine": 168, "bank_half_step": 46,
}

# Logic output delay, clock to pin, from the kit's typical flop and an output buffer
LOGIC_DELAY_S = 300e-12

# Length of the settling run: the step settles and the lock window of 64 cycles follows
SETTLING_S = 0.8e-6


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


class Failure(Exception):
    """A simulation or measurement that gives no figure."""


# Corner and files

class Setting:
    def __init__(self):
        try:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcc = float(os.environ["SIGNOFF_VCC"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise Failure(f"{missing.args[0]} is not set: run this bench through signoff") from None
        self.cosim = ROOT / "build/logic/avert_cosim.so"
        if not self.cosim.exists():
            raise Failure(f"{self.cosim} is missing: run make first")
        self.ports = read_ports(ROOT / "logic/cosim_ports.txt")
        self.cells = self.netlist.read_text()
        self.cpu = {}


def read_ports(path):
    """[(direction, name, width, lowest position)] from the wrapper's port list"""
    ports = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or words[0] not in ("in", "out"):
            raise Failure(f"{path}: cannot read {line!r}")
        ports.append((words[0], words[1], int(words[2]), int(words[3])))
    return ports


def kit_cells(setting, names):
    """Definitions of the kit cells that the bench uses and the cells' netlist lacks"""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", setting.cells)}
    text = KIT_CELLS.read_text()
    wanted = [name for name in names if name.lower() not in defined]
    parts = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise Failure(f"kit cell {name} not found in {KIT_CELLS}")
        parts.append(match[0])
    return "\n".join(parts) + "\n"


# Simulation

def ngspice(setting, name, body):
    """Run one deck in the bench folder; returns the log text"""
    folder = setting.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name} at {setting.corner}\n.include \"{setting.header}\"\n.include \"{setting.netlist}\"\n"
                    f".include \"{ROOT / 'benches/integration.spice'}\"\n{body}\n.end\n")
    started = time.monotonic()
    say(f"running {name}")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        # this child's own CPU time, as runs go on side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", text)
    setting.cpu[name] = (cpu, int(points[1]) if points else None)
    say(f"{name} took {cpu:.0f} s of CPU ({time.monotonic() - started:.0f} s)")
    problems = [line for line in text.split("\n") if re.match(
        r"\s*(Error|ERROR|Fatal)|.*(Timestep too small|simulation\(s\) aborted|no such vector|cannot open|Unable to open)", line)]
    if process.returncode != 0 or problems:
        raise Failure(f"ngspice {name} failed (exit {process.returncode}): {problems[:2]}; see {log}")
    return text


def measured(text, name):
    match = re.search(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
    if not match:
        raise Failure(f"measure {name} was not printed")
    try:
        value = float(match[1])
    except ValueError:
        raise Failure(f"measure {name} has no value: {match[1]}") from None
    if not np.isfinite(value):
        raise Failure(f"measure {name} is not finite")
    return value


def bits_of(value, width):
    if not 0 <= value < 1 << width:
        raise Failure(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


# Deck fragments

def supplies(setting, analog=True):
    lines = ["* supplies", "Vvdd vdd 0 {vdd}", "Vbench bench 0 {vdd}"]
    if analog:
        lines.append("Vvcc vcc 0 {vcc}")
    return lines


def reference(first_edge_s, present=True):
    """150 MHz reference through a 50 ohm source into a kit buffer"""
    rise = 100e-12
    source = (f"Vreference reference_source 0 pulse(0 {{vdd}} {first_edge_s - rise / 2:.6e} {rise:.0e} {rise:.0e} "
              f"{REFERENCE_S / 2 - rise:.6e} {REFERENCE_S:.6e})" if present else "Vreference reference_source 0 0")
    return ["* reference", source,
            "XRreference reference_source reference_pad 0 rppd w=4u l=0.5u",
            "Xreference ref reference_pad bench 0 sg13g2_buf_4"]


def bridges(setting):
    low, high = setting.vdd / 2 - 0.01, setting.vdd / 2 + 0.01
    return [
        f".model to_logic adc_bridge(in_low={low:.4f} in_high={high:.4f} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={setting.vdd:.4f} out_undef={setting.vdd / 2:.4f}"
        " t_rise=50e-12 t_fall=50e-12 input_load=1e-15)",
        ".model tie_high d_pullup(load=1e-15)",
        ".model tie_low d_pulldown(load=1e-15)",
    ]


def digital(name, bit):
    return f"d_{name}_{bit}"


def logic_output(name, bit):
    return f"q_{name}_{bit}"


def logic(setting, inputs, ties, driven, presets, library="avert_cosim.so"):
    """The logic under d_cosim with its bridges

    inputs maps a logic input (name_bit) to the analog node it samples, or to None where the library itself
    drives it; ties and presets give constants; driven maps a logic output (name_bit) to the analog node that
    a kit buffer drives from it. The behavioural clock's library puts its divided clock on the last node.
    """
    if library == "avert_cosim.so":
        (setting.folder / library).unlink(missing_ok=True)
        (setting.folder / library).symlink_to(setting.cosim)
    values = CONFIGURATION | ties | presets
    in_nodes, lines = ["logic_spare"] * 192, ["* logic", "Aspare logic_spare tie_low"]
    for direction, name, width, lowest in setting.ports:
        if direction != "in" or name == "spare":
            continue
        levels = bits_of(values[name], width) if name in values else None
        for bit in range(width):
            label, node = f"{name}_{bit}", digital(name, bit)
            in_nodes[lowest + bit] = node
            if label in inputs and inputs[label] is not None:
                lines.append(f"Asample_{label} [{inputs[label]}] [{node}] to_logic")
            elif label in inputs:
                lines.append(f"Atie_{label} {node} tie_low")
            elif levels is not None:
                lines.append(f"Atie_{label} {node} {'tie_high' if levels[bit] else 'tie_low'}")
            else:
                raise Failure(f"logic input {label} is neither sampled nor tied")
    outputs = {}
    for direction, name, width, lowest in setting.ports:
        if direction == "out" and name != "spare":
            for bit in range(width):
                outputs[lowest + bit] = logic_output(name, bit)
    out_nodes = [outputs[position] for position in range(max(outputs) + 1)]
    out_nodes += [f"q_pad_{position}" for position in range(len(out_nodes), 63)] + ["model_clock"]
    lines.append(f"Alogic [{' '.join(in_nodes)}] [{' '.join(out_nodes)}] avert_logic")
    # The combined library delays the codes itself, so its divided clock leaves with no delay
    delay = LOGIC_DELAY_S if library == "avert_cosim.so" else 1e-12
    lines.append(f'.model avert_logic d_cosim simulation="./{library}" delay={delay:.3e}')
    for label, node in driven.items():
        lines.append(f"Adrive_{label} [q_{label}] [{node}_logic] from_logic")
        lines.append(f"Xdrive_{label} {node} {node}_logic bench 0 sg13g2_buf_1")
    return lines


def recorded(setting):
    """Every logic input and output node, for the power replay and the checks"""
    return [digital(name, bit) if direction == "in" else logic_output(name, bit)
            for direction, name, width, _ in setting.ports if name != "spare" for bit in range(width)] + ["model_clock"]


def record(setting, name):
    """eprvcd lines, at most 90 nodes each, and the files they write"""
    nodes, lines, files = recorded(setting), [], []
    for start in range(0, len(nodes), 90):
        files.append(f"{name}_{len(files)}.vcd")
        lines.append(f"eprvcd {' '.join(nodes[start:start + 90])} > {files[-1]}")
    return lines, files


def read_record(setting, files):
    changes = {}
    for file in files:
        changes.update(read_vcd(setting.folder / file))
    return changes


def clock_library(setting, table, first_edge_s, preset_hz, run):
    """Build the logic together with the behavioural DCO and dividers for this corner; returns the library"""
    folder = setting.folder / f"{run}_model"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    low = ", ".join(f"{table[bank][0]:.9e}" for bank in range(64))
    high = ", ".join(f"{table[bank][1]:.9e}" for bank in range(64))
    (folder / "clock_table.svh").write_text(
        f"localparam real FIRST_EDGE_S = {first_edge_s:.9e};\nlocalparam real PRESET_FREQUENCY = {preset_hz:.9e};\n"
        f"localparam real RETIME_CYCLES = 2.0;\nlocalparam real TIMEOUT_S = 26.7e-9;\n"
        f"localparam real LOGIC_DELAY_FS = {LOGIC_DELAY_S * 1e15:.1f};\n"
        f"localparam real FREQUENCY_LOW [64] = '{{{low}}};\nlocalparam real FREQUENCY_HIGH [64] = '{{{high}}};\n")
    shutil.copy(ROOT / "benches/clock_model.sv", folder / "clock_model.sv")
    # vlnggen names its library after the first .v file
    shutil.copy(ROOT / "benches/loop_cosim.sv", folder / "loop_cosim.v")
    sources = sorted(str(path) for path in (ROOT / "logic").glob("*.sv"))
    say(f"building the logic with the behavioural clock for {run}")
    with open(folder / "build.log", "w") as stream:
        subprocess.run(["ngspice", "--", "vlnggen", "--timing", "--no-sched-zero-delay", "-Wno-fatal", "-I.",
                        "--top-module", "loop_cosim", *sources, "clock_model.sv", "loop_cosim.v"],
                       cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    built = folder / "loop_cosim.so"
    if not built.exists():
        raise Failure(f"the behavioural clock did not build; see {folder / 'build.log'}")
    library = f"{run}_cosim.so"
    built.rename(setting.folder / library)
    return library


# DCO fit from the block bench's hookup

def measure_dco(setting, codes, name):
    """Frequency of each (bank, fine) on the dco bench's hookup, with the loop's integration options"""
    lines = [f".include \"{ROOT / 'benches/dco_fixture.spice'}\"", ".control", "set num_threads=1", "save tank_p tank_n"]
    for bank, fine in codes:
        lines += [
            f"alterparam bank = {bank}", f"alterparam fine = {fine}", "reset", "tran 4p 3.3n 0 4p",
            "let tank = v(tank_p) - v(tank_n)", "let first_edge = -1", "let last_edge = -1",
            "meas tran first_edge when tank=0 rise=1 td=0.6n", "meas tran last_edge when tank=0 rise=11 td=0.6n",
            "if first_edge > 0 and last_edge > first_edge",
            "  let frequency = 10 / (last_edge - first_edge)", f"  echo code_{bank}_{fine} = $&frequency",
            "else", f"  echo code_{bank}_{fine} = nan", "end",
            "destroy all", "setplot const",
        ]
    lines.append(".endc")
    text = ngspice(setting, name, "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_inv_2"]))
    found = {}
    for bank, fine in codes:
        match = re.search(rf"(?m)^code_{bank}_{fine} = (\S+)", text)
        if not match or match[1] == "nan":
            raise Failure(f"the DCO did not oscillate at bank {bank} fine {fine}; see {setting.folder / (name + '.log')}")
        found[bank, fine] = float(match[1])
    return found


def fit_table(setting, banks):
    """Fitted tuning table: measured banks at both fine ends, others from the mean bank step"""
    codes = [(bank, fine) for bank in banks for fine in (0, FINE_TOP)]
    found = measure_dco(setting, codes, "dco_fit")
    low = {bank: found[bank, 0] for bank in banks}
    high = {bank: found[bank, FINE_TOP] for bank in banks}
    ordered = sorted(banks)
    ratio = (low[ordered[-1]] / low[ordered[0]]) ** (1 / max(1, ordered[-1] - ordered[0]))
    span = np.mean([high[bank] / low[bank] for bank in banks])
    table = {}
    for bank in range(64):
        if bank in low:
            table[bank] = (low[bank], high[bank])
        else:
            nearest = min(ordered, key=lambda known: abs(known - bank))
            estimate = low[nearest] * ratio ** (bank - nearest)
            table[bank] = (estimate, estimate * span)
    return table


def tuned(table, bank, fine):
    low, high = table[bank]
    return low + (high - low) * fine / FINE_TOP


def nearest_code(table, hertz, banks):
    """(bank, fine) closest to the frequency, preferring fine codes near mid-range"""
    best = None
    for bank in banks:
        low, high = table[bank]
        fine = int(round((hertz - low) / (high - low) * FINE_TOP))
        if 0 <= fine <= FINE_TOP:
            score = abs(fine - FINE_TOP / 2)
            if best is None or score < best[0]:
                best = (score, bank, fine)
    if best is None:
        raise Failure(f"no measured bank reaches {hertz / 1e9:.4f} GHz")
    return best[1], best[2]


# Closed-loop decks

THERM = [f"therm{bit}" for bit in range(64)]
CONVERTER_INPUTS = {"clk_div_0": "clk_div", "ref_in_0": "ref", "resetb_0": "resetb", "sign_0": "sign", "done_0": "done",
                    "up_0": "up", "down_0": "down", **{f"therm_{bit}": f"therm{bit}" for bit in range(64)}}
CODE_OUTPUTS = {**{f"bank_{bit}": f"bank{bit}" for bit in range(6)}, **{f"fine_{bit}": f"fine{bit}" for bit in range(9)}}
IP_INSTANCES = ("xbandgap", "xcoil", "xdco", "xdivider", "xconverter", "xtspc", "xpfd", "xtdc", "xbuffer", "xbridge", "xmodulator")


def reset_release():
    return ["* power-on reset", "Vreset reset_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
            "XRreset reset_source resetb 0 rppd w=1u l=3.6u"]


def converter(supply="vdd"):
    """PFD and TDC, with the wire load of each converter output into the logic

    The TDC's samplers hold their decisions on dynamic nodes, which have no operating point with the
    supply at zero, so the TDC is on vdd from the start even where the PFD powers up from its own ramp.
    """
    lines = ["* phase detector and converter", f"Xpfd ref clk_div up down {supply} 0 pfd",
             "Xtdc up down " + " ".join(reversed(THERM)) + " sign done vdd 0 vernier_tdc"]
    lines += [f"Xwire_{name} {name} 0 cparasitic c=5f" for name in THERM + ["sign", "done"]]
    return lines


def code_list(name, width):
    return [logic_output(name, bit) for bit in range(width)]


def settling_deck(setting, table, bank, fine, step_s, stop_s):
    """Behavioural DCO and dividers, transistor PFD and TDC, the logic under d_cosim"""
    first_reference = 2e-9
    lines = supplies(setting, analog=False) + reference(first_reference) + reset_release() + bridges(setting)
    ties = {"enable": 1, "start_locked": 1, "stored_setpoint": 0, "mod_bit": 0, "timeout": 0}
    # The model's edge crosses mid-supply a quarter of the bridge's rise after it fires
    library = clock_library(setting, table, first_reference + step_s - 12.5e-12, tuned(table, bank, fine),
                            "settling")
    lines += logic(setting, CONVERTER_INPUTS | {"clk_div_0": None}, ties, {}, {"stored_bank": bank, "stored_fine": fine},
                   library)
    lines += ["* divided clock into the converter through a kit buffer", "Aclock_out [model_clock] [clock_logic] from_logic",
              "Xclock clk_div clock_logic bench 0 sg13g2_buf_4"]
    lines += converter()
    recording, files = record(setting, "settling")
    lines += [".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop_s:.6e} 0 100p", "rusage all",
              "write settling.raw v(ref) v(clk_div)", *recording, ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1", "sg13g2_buf_4"]), files


def edges(vectors, node, level):
    return crossings(vectors["time"], node_voltage(vectors, node), level, "rise")


def phase_errors(vectors, level):
    """Each divided-clock edge and its time against the nearest reference edge (positive: clock late)"""
    reference_edges, clock_edges = edges(vectors, "ref", level), edges(vectors, "clk_div", level)
    if len(reference_edges) == 0 or len(clock_edges) < 2:
        raise Failure("the run shows no reference or divided-clock edges")
    nearest = reference_edges[np.abs(reference_edges[None, :] - clock_edges[:, None]).argmin(axis=1)]
    return clock_edges, clock_edges - nearest


def words_per_cycle(changes, clock_edges):
    """The captured TDC word and the fine code half a reference cycle after each clock edge"""
    words, fines = [], []
    for edge in clock_edges[:-1]:
        when = edge + REFERENCE_S / 2
        words.append(bus_at(changes, code_list("word", 8), when, signed=True))
        fines.append(bus_at(changes, code_list("fine", 9), when))
    return words, fines


def settling_run(setting, table, bank, fine, step_s, stop_s):
    deck, files = settling_deck(setting, table, bank, fine, step_s, stop_s)
    ngspice(setting, "settling", deck)
    vectors = read_raw(setting.folder / "settling.raw")
    clock_edges, errors = phase_errors(vectors, setting.vdd / 2)
    words, fines = words_per_cycle(read_record(setting, files), clock_edges)
    return {"time": clock_edges[:-1], "error_s": errors[:-1], "words": words, "fines": fines, "vcd": files}


def chip(setting, bank, fine, reference_edge_s, present, stop_s, saved, name):
    """Every block as transistors with the logic under d_cosim, started in lock on the preset codes"""
    inputs = CONVERTER_INPUTS | {"mod_bit_0": "bit", "timeout_0": "timeout"}
    driven = CODE_OUTPUTS | {"align_0": "align", "bridge_drive_0": "drive", "phase0_0": "phase0", "phase1_0": "phase1",
                             "mod_clk_0": "mod_clk", "bandgap_enable_0": "bandgap_enable"}
    lines = supplies(setting) + reference(reference_edge_s, present) + reset_release() + bridges(setting)
    # The divider, PFD and TDC power up from their own vdd ramp, since dynamic and bistable nodes give the
    # operating point no unique solution; they draw from vdd like the rest
    lines += ["Vdigital vdd_digital 0 pwl(0 0 0.1n 0 0.4n {vdd})"]
    lines += logic(setting, inputs, {"enable": 1, "start_locked": 1, "stored_setpoint": 0}, driven,
                   {"stored_bank": bank, "stored_fine": fine})
    lines += [
        f".include \"{ROOT / 'benches/adc_load.spice'}\"",
        "* bias", "Xbandgap bandgap_enable ibias_dco ibias_div ibias_buf vcc vdd 0 bandgap",
        "* oscillator", "Xcoil tank_p tank_n vcc 0 coil q=12",
        "Xdco tank_p tank_n " + " ".join(f"bank{bit}" for bit in reversed(range(6))) + " "
        + " ".join(f"fine{bit}" for bit in reversed(range(9))) + " ibias_dco vcc vdd 0 dco_core",
        "XWiredividerp tank_p 0 cparasitic c=10f", "XWiredividern tank_n 0 cparasitic c=10f",
        "XWirebufferp tank_p 0 cparasitic c=10f", "XWirebuffern tank_n 0 cparasitic c=10f",
        "* dividers", "Xdivider tank_p tank_n divider_p divider_n ibias_div vcc 0 cml_divider",
        "Xconverter divider_p divider_n clock24 vdd 0 cml_to_cmos",
        "Xtspc clock24 ref align clk_div timeout vdd_digital 0 tspc_divider",
        "Xwire_clk_div clk_div 0 cparasitic c=10f",
    ]
    lines += converter("vdd_digital")
    lines += [
        "* output buffer into the ADC", "Xbuffer tank_p tank_n clock_p clock_n ibias_buf vcc 0 clock_buffer",
        "Xadc clock_p clock_n 0 adc_load",
        "* bridge and modulator", "Xbridge drive bridge_p bridge_n vdd 0 wien_bridge",
        "Xmodulator bridge_p bridge_n phase0 phase1 mod_clk bit vdd 0 bridge_modulator",
        ".ic v(tank_p)={vcc+0.03} v(tank_n)={vcc-0.03}",
        # The logic's outputs are not evaluated in the operating point, so the nets they drive start at the levels
        # they take at once; .ic takes numbers only
        ".ic " + " ".join(f"v({net})={level:.4g}" for net, level in start_levels(setting, bank, fine).items()),
        ".option klu",
    ]
    vectors = ["v(ref)", "v(clk_div)", "v(tank_p)", "v(tank_n)", "i(vvdd)", "i(vvcc)", "i(vdigital)"] + [f"v({node})" for node in saved]
    lines += [".save " + " ".join(vectors[start:start + 16]) for start in range(0, len(vectors), 16)]
    recording, files = record(setting, name)
    lines += [".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop_s:.6e} 0 4p", "rusage all",
              f"write {name}.raw", *recording, ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1", "sg13g2_buf_4"]), files


def start_levels(setting, bank, fine):
    """Levels of the nets that the logic drives, as they are from the first evaluation on"""
    levels = {"bandgap_enable": setting.vdd, "align": 0.0, "drive": 0.0, "phase0": 0.0, "phase1": 0.0, "mod_clk": 0.0}
    levels |= {f"bank{bit}": setting.vdd * level for bit, level in enumerate(bits_of(bank, 6))}
    levels |= {f"fine{bit}": setting.vdd * level for bit, level in enumerate(bits_of(fine, 9))}
    return levels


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


def tank_rises(vectors):
    tank = node_voltage(vectors, "tank_p") - node_voltage(vectors, "tank_n")
    return crossings(vectors["time"], tank, 0.0, "rise")


def free_running(setting, bank, fine):
    """Tank frequency and the divided-clock edges of the chip deck with no reference"""
    name = f"free_{bank}_{fine}"
    deck, _ = chip(setting, bank, fine, 0.0, False, 10e-9, [], name)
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


def presets(setting, bank, fine):
    """Preset fine code and fine gain from two free-running runs of the chip deck either side of the fitted code"""
    low_fine, high_fine = max(0, fine - 32), min(FINE_TOP, fine + 32)
    low_hz, low_clock = free_running(setting, bank, low_fine)
    high_hz, high_clock = free_running(setting, bank, high_fine)
    gain = (high_hz - low_hz) / (high_fine - low_fine)
    if gain <= 0:
        raise Failure(f"the fine code does not raise the frequency ({gain:.4g} Hz per code)")
    preset = int(round(low_fine + (TARGET_HZ - low_hz) / gain))
    if not 0 <= preset <= FINE_TOP:
        raise Failure(f"the preset fine code {preset} is out of range at bank {bank}")
    # The first edges move by well under a picosecond across 64 codes, so either run's edges serve
    clock = low_clock if abs(preset - low_fine) <= abs(preset - high_fine) else high_clock
    return preset, low_hz + gain * (preset - low_fine), gain, clock


def ten_cycle_run(setting, bank, fine, clock, step_s):
    """Transistors alone, started in lock with the reference leading by the step"""
    usable = clock[clock > 1.5e-9]
    if len(usable) == 0:
        raise Failure("no divided-clock edge in the free-running run")
    reference_edge = usable[0] - step_s
    stop = reference_edge + 10 * REFERENCE_S + 1e-9
    probe, _ = chip(setting, bank, fine, reference_edge, True, stop, [], "ten_cycles")
    devices = chip_devices(setting, probe)
    deck, files = chip(setting, bank, fine, reference_edge, True, stop, nodes_of(devices), "ten_cycles")
    ngspice(setting, "ten_cycles", deck)
    vectors = read_raw(setting.folder / "ten_cycles.raw")
    clock_edges, errors = phase_errors(vectors, setting.vdd / 2)
    keep = clock_edges > reference_edge
    clock_edges, errors = clock_edges[keep], errors[keep]
    rises = tank_rises(vectors)
    counts = [int(np.sum((rises >= start) & (rises < end))) for start, end in zip(clock_edges[:-1], clock_edges[1:])]
    words, fines = words_per_cycle(read_record(setting, files), clock_edges)
    # supply currents over the last five reference cycles
    window = vectors["time"] > vectors["time"][-1] - 5 * REFERENCE_S
    currents = {name: float(np.mean(vectors[f"i(v{name})"][window])) for name in ("vdd", "vcc", "digital")}
    power = supply_power(currents, {"vdd": setting.vdd, "vcc": setting.vcc, "digital": setting.vdd})
    stress = margins(devices, {node: node_voltage(vectors, node) for node in nodes_of(devices)})
    return {"counts": counts, "words": words, "fines": fines, "errors": errors, "power_w": power, "currents": currents,
            "stress": stress, "devices": len(devices), "vcd": files}


def whole_run(setting, bank, fine, clock, step_s, stop_s):
    """Every block as transistors for the whole settling time"""
    usable = clock[clock > 1.5e-9]
    reference_edge = usable[0] - step_s
    deck, files = chip(setting, bank, fine, reference_edge, True, stop_s, [], "whole")
    ngspice(setting, "whole", deck)
    vectors = read_raw(setting.folder / "whole.raw")
    clock_edges, errors = phase_errors(vectors, setting.vdd / 2)
    keep = clock_edges > reference_edge
    words, fines = words_per_cycle(read_record(setting, files), clock_edges[keep])
    return {"time": clock_edges[keep][:-1], "error_s": errors[keep][:-1], "words": words, "fines": fines}


# Frequency-locked loop

def fll_deck(setting, table, bank, fine, setpoint, stop_s, name):
    """Bridge and modulator as transistors, the logic's decimator and FLL, behavioural DCO and dividers"""
    inputs = {"clk_div_0": None, "resetb_0": "resetb", "mod_bit_0": "bit"}
    ties = {"enable": 1, "start_locked": 0, "timeout": 0, "sign": 0, "done": 0, "up": 0, "down": 0, "therm": 0,
            "ref_in": 0, "stored_setpoint": setpoint}
    driven = {"bridge_drive_0": "drive", "phase0_0": "phase0", "phase1_0": "phase1", "mod_clk_0": "mod_clk"}
    lines = supplies(setting, analog=False) + reset_release() + bridges(setting)
    library = clock_library(setting, table, 1e-9, tuned(table, bank, fine), name)
    lines += logic(setting, inputs, ties, driven, {"stored_bank": bank, "stored_fine": fine}, library)
    lines += ["* bridge and modulator", "Xbridge drive bridge_p bridge_n vdd 0 wien_bridge",
              "Xmodulator bridge_p bridge_n phase0 phase1 mod_clk bit vdd 0 bridge_modulator"]
    recording, files = record(setting, name)
    lines += [".control", "set num_threads=1", f"tran 1p {stop_s:.6e} 0 2n", "rusage all", *recording, ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1"]), files


def readings(changes):
    """Each decimated bridge reading, taken as the valid strobe rises"""
    valid = changes[logic_output("reading_valid", 0)]
    return [(when, bus_at(changes, code_list("reading", 16), when + 1e-12)) for when, level in valid if level == 1]


def clock_frequency(changes):
    """(time, DCO frequency) over each period of the behavioural divided clock"""
    rises = [when for when, level in changes["model_clock"] if level == 1]
    return [(end, DIVIDE / (end - start)) for start, end in zip(rises[:-1], rises[1:])]


def fll_run(setting, table, start_bank, start_fine):
    # read the bridge at exactly the target as the stored setpoint
    flat = {bank: (TARGET_HZ, TARGET_HZ) for bank in range(64)}
    deck, files = fll_deck(setting, flat, start_bank, start_fine, 0, 24e-6, "fll_setpoint")
    ngspice(setting, "fll_setpoint", deck)
    found = readings(read_record(setting, files))
    # The first window after reset is dropped, so a 24 us run gives two readings
    if len(found) < 2:
        raise Failure(f"only {len(found)} bridge readings in the setpoint run")
    setpoint = int(round(np.mean([value for _, value in found[-2:]])))
    say(f"setpoint {setpoint} from readings {[value for _, value in found]}")

    # start the FLL off target on the fitted DCO
    deck, files = fll_deck(setting, table, start_bank, start_fine, setpoint, 80e-6, "fll")
    ngspice(setting, "fll", deck)
    errors = [(when, hertz / TARGET_HZ - 1) for when, hertz in clock_frequency(read_record(setting, files))]
    outside = [when for when, error in errors if abs(error) > 0.005]
    if outside and outside[-1] >= errors[-1][0] - 5e-6:
        raise Failure(f"the FLL had not come within 0.5 % by the end of the run ({errors[-1][1] * 100:.2f} %)")
    final = [error for when, error in errors if when > errors[-1][0] - 10e-6]
    return {"setpoint": setpoint, "settle_s": outside[-1] if outside else 0.0, "error": float(np.mean(final)),
            "start": errors[0][1]}


# Figures

def fit(setting):
    """Tuning table of the DCO near the target, measured on the dco bench's hookup"""
    coarse_banks = list(range(0, 64, 8)) + [63]
    coarse = measure_dco(setting, [(bank, 256) for bank in coarse_banks], "dco_coarse")
    levels = np.array([coarse[bank, 256] for bank in coarse_banks])
    if np.any(np.diff(levels) <= 0):
        raise Failure("the bank codes do not raise the frequency monotonically")
    if not levels[0] <= TARGET_HZ <= levels[-1]:
        raise Failure(f"the bank range {levels[0] / 1e9:.3f} to {levels[-1] / 1e9:.3f} GHz misses the target")
    centre = int(round(np.interp(np.log(TARGET_HZ), np.log(levels), coarse_banks)))
    banks = [bank for bank in range(centre - 6, centre + 3) if 0 <= bank < 64]
    return fit_table(setting, banks), banks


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


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}")
    say(f"{name} {value:.6g} {unit}".rstrip())


def plot(settling, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(settling["time"] * 1e6, settling["error_s"] * 1e12, ".-", markersize=2)
    axes[0].set_ylabel("clk_div - ref (ps)")
    axes[0].grid(True)
    axes[1].step(settling["time"] * 1e6, settling["words"], where="post")
    axes[1].axhspan(-LOCK_CODES, LOCK_CODES, color="green", alpha=0.15)
    axes[1].set_ylabel("TDC word (codes)")
    axes[1].set_xlabel("time (us)")
    axes[1].grid(True)
    figure.suptitle(f"Settling run at {corner}: reference edge 100 ps early; behavioural DCO and dividers,\n"
                    "transistor PFD and TDC, logic under d_cosim", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop for 1.5 us instead")
    arguments = parser.parse_args()
    step = 100e-12
    try:
        setting = Setting()
        table, banks = fit(setting)
        bank, fine = nearest_code(table, TARGET_HZ, banks)
        say(f"fitted preset bank {bank} fine {fine}")
        with ThreadPoolExecutor(3) as pool:
            # The settling run and the FLL run need only the fitted table, so they run beside the chip runs
            if not arguments.whole:
                settling_job = pool.submit(settling_run, setting, table, bank, fine, step, SETTLING_S)
                fll_job = pool.submit(fll_run, setting, table, *nearest_code(table, TARGET_HZ * 0.985, banks)) \
                    if setting.corner == "tt" else None

            # presets from free-running runs of the chip deck
            chip_fine, free_hz, gain, clock = presets(setting, bank, fine)
            report("preset_bank", bank)
            report("preset_fine", chip_fine)
            report("preset_ghz", free_hz / 1e9, "GHz")
            report("fine_gain_khz", gain / 1e3, "kHz per code")
            if arguments.whole:
                whole = whole_run(setting, bank, chip_fine, clock, step, 1.5e-6)
                say(f"whole-loop words {whole['words']}")
                report("locked", stays_within(whole["words"], LOCK_CODES, LOCK_CYCLES))
                return 0

            # ten reference cycles on transistors alone
            ten = ten_cycle_run(setting, bank, chip_fine, clock, step)
            settling = settling_job.result()
            fll = fll_job.result() if fll_job else None

        settled = stays_within(settling["words"], LOCK_CODES, LOCK_CYCLES)
        say(f"settling words {settling['words']}")
        report("settling_cycles", len(settling["words"]))
        report("settling_first_error_ps", settling["error_s"][0] * 1e12, "ps")
        report("settling_last_error_ps", settling["error_s"][-1] * 1e12, "ps")
        report("settling_worst_word_late", max(abs(word) for word in settling["words"][-LOCK_CYCLES:]), "codes")
        report("settling_locked", int(settled))
        plot(settling, setting.folder / "lock_transient.png", setting.corner)

        counted = int(len(ten["counts"]) >= 10 and all(count == DIVIDE for count in ten["counts"]))
        moved = ten["fines"][-1] - chip_fine
        # The first words after reset are zero while the logic's capture pipeline fills; every word after
        # that must show the late clock (positive), and the fine code must have risen
        converted = [word for word in ten["words"] if word != 0]
        sign_right = int(bool(converted) and all(word > 0 for word in converted) and moved > 0)
        say(f"ten-cycle counts {ten['counts']}, words {ten['words']}, fine codes {ten['fines']}")
        report("ten_cycle_count_ok", counted)
        report("ten_cycle_first_word", converted[0] if converted else 0, "codes")
        report("ten_cycle_fine_move", moved, "codes")
        report("ten_cycle_sign_ok", sign_right)
        report("locked", int(settled and counted and sign_right))

        # power of the locked run with the logic's own activity
        analog_w = ten["power_w"]
        logic_w = logic_power(setting, ten["vcd"])
        report("analog_power_mw", analog_w * 1e3, "mW")
        report("logic_power_mw", logic_w * 1e3, "mW")
        report("power_mw", (analog_w + logic_w) * 1e3, "mW")

        margin, path, pair, volts = ten["stress"][0]
        say(f"smallest stress margin: {path} {pair} reaches {volts:.3f} V")
        report("stress_devices", ten["devices"])
        report("stress_margin_v", margin, "V")

        if fll:
            report("fll_start_error_pct", fll["start"] * 100, "%")
            report("fll_error_ppm", fll["error"] * 1e6, "ppm")
            report("fll_settle_us", fll["settle_s"] * 1e6, "us")

        for name, (cpu, points) in setting.cpu.items():
            if points:
                say(f"CPU {name}: {cpu:.1f} s for {points} points, {cpu / points * 1e3:.3f} ms per point")
    except (Failure, MeasureError) as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
