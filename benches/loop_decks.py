"""Avert closed-loop decks"""

import pathlib
import shutil
import subprocess
import threading

from spice import Failure, kit_cells, say

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET_HZ = 4.8e9
REFERENCE_HZ = 150e6
REFERENCE_S = 1 / REFERENCE_HZ
DIVIDE = 32
FINE_TOP = 511

# Logic defaults, as the register block will hold them
CONFIGURATION = {
    "stored_valid": 1, "gain_p_mant": 26, "gain_p_shift": 4, "gain_i_mant": 18, "gain_i_shift": 11,
    "fll_mant": 16, "fll_shift": 5, "p_limit": 47, "bank_step_fine": 168, "bank_half_step": 46,
}

# lock_offset's reset value, which the wrapper keeps: Lock settles with the converter word here
LOCK_OFFSET = 10

# Logic output delay, clock to pin, from the kit's typical flop and an output buffer
LOGIC_DELAY_S = 300e-12
CLOCK_PATH_EXCESS_S = 35e-12

THERM = [f"therm{bit}" for bit in range(64)]
CONVERTER_INPUTS = {"clk_div_0": "clk_div", "ref_in_0": "ref", "resetb_0": "resetb", "sign_0": "sign", "done_0": "done",
                    "up_0": "up", "down_0": "down", **{f"therm_{bit}": f"therm{bit}" for bit in range(64)}}
CODE_OUTPUTS = {**{f"bank_{bit}": f"bank{bit}" for bit in range(6)}, **{f"fine_{bit}": f"fine{bit}" for bit in range(9)}}
DITHER_OUTPUTS = {f"dither_level_{bit}": f"dither{bit}" for bit in range(2)}
IP_INSTANCES = ("xbandgap", "xcoil", "xdco", "xdivider", "xconverter", "xtspc", "xdither", "xpfd", "xtdc", "xbuffer",
                "xbridge", "xmodulator")


def bits_of(value, width):
    if not 0 <= value < 1 << width:
        raise Failure(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def digital(name, bit):
    return f"d_{name}_{bit}"


def logic_output(name, bit):
    return f"q_{name}_{bit}"


def code_list(name, width):
    return [logic_output(name, bit) for bit in range(width)]


def tuned(table, bank, fine):
    low, high = table[bank]
    return low + (high - low) * fine / FINE_TOP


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


def reset_release():
    return ["* power-on reset", "Vreset reset_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
            "XRreset reset_source resetb 0 rppd w=1u l=3.6u"]


def converter(supply="vdd"):
    """Reference dither, PFD and TDC, with the wire load of each converter output into the logic

    The reference reaches the PFD through the dither cell, whose bits the logic drives, while the divider
    and the logic take it before the cell. The TDC's samplers hold their decisions on dynamic nodes, which
    have no operating point with the supply at zero, so the TDC is on vdd from the start even where the PFD
    powers up from its own ramp. The logic's align clears the PFD across the divider restart.
    """
    lines = ["* reference dither", f"Xdither ref dither1 dither0 ref_pfd {supply} 0 reference_dither",
             "Xwire_ref_pfd ref_pfd 0 cparasitic c=5f",
             "* phase detector and converter", f"Xpfd ref_pfd clk_div align up down {supply} 0 pfd",
             "Xtdc up down " + " ".join(reversed(THERM)) + " sign done vdd 0 vernier_tdc"]
    lines += [f"Xwire_{name} {name} 0 cparasitic c=5f" for name in THERM + ["sign", "done"]]
    return lines


# Runs side by side write their decks at once, and each links the logic's library into the bench folder
LINKING = threading.Lock()


def link_library(link, target):
    """Point link at target; one run at a time, since two runs that found no link would both make it"""
    with LINKING:
        link.unlink(missing_ok=True)
        link.symlink_to(target)


def logic(setting, inputs, ties, driven, presets, library="avert_cosim.so"):
    """The logic under d_cosim with its bridges

    inputs maps a logic input (name_bit) to the analog node it samples, or to None where the library itself
    drives it; ties and presets give constants; driven maps a logic output (name_bit) to the analog node that
    a kit buffer drives from it. The behavioural clock's library puts its divided clock on the last node.
    """
    if library == "avert_cosim.so":
        link_library(setting.folder / library, setting.cosim)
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
    # The register file sees no sclk edge in a run and resetb starts low, so --x-initial-edge is needed for
    # its reset to load the fields that the wrapper does not preset, as in the logic's own build
    say(f"building the logic with the behavioural clock for {run}")
    with open(folder / "build.log", "w") as stream:
        subprocess.run(["ngspice", "--", "vlnggen", "--timing", "--no-sched-zero-delay", "--x-initial-edge", "-Wno-fatal", "-I.",
                        "--top-module", "loop_cosim", *sources, "clock_model.sv", "loop_cosim.v"],
                       cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    built = folder / "loop_cosim.so"
    if not built.exists():
        raise Failure(f"the behavioural clock did not build; see {folder / 'build.log'}")
    library = f"{run}_cosim.so"
    built.rename(setting.folder / library)
    return library


# Decks

def dco_deck(setting, codes):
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
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_inv_2"])


def settling_deck(setting, table, bank, fine, step_s, stop_s, lock_s=0.0, cell_s=0.0):
    """Behavioural DCO and dividers, transistor dither cell, PFD and TDC, the logic under d_cosim

    clk_div's first edge comes step_s behind the lock point lock_s; cell_s is the dither cell's delay at
    level 0, which only the detector's reference carries.
    """
    first_reference = 2e-9
    lines = supplies(setting, analog=False) + reference(first_reference) + reset_release() + bridges(setting)
    ties = {"enable": 1, "start_locked": 1, "stored_setpoint": 0, "mod_bit": 0, "timeout": 0}
    # The model's edge crosses mid-supply a quarter of the bridge's rise after it fires. Fire it 35 ps earlier
    # too, since the clock's kit buffer, driven from the bridge's 50 ps edge, brought clk_div 20 to 54 ps
    # later than the reference's buffer brought ref (settling runs at fast and slow, 0.8 us runs)
    library = clock_library(setting, table, first_reference + cell_s + lock_s + step_s - 12.5e-12 - CLOCK_PATH_EXCESS_S,
                            tuned(table, bank, fine), "settling")
    lines += logic(setting, CONVERTER_INPUTS | {"clk_div_0": None}, ties, {"align_0": "align"} | DITHER_OUTPUTS,
                   {"stored_bank": bank, "stored_fine": fine}, library)
    lines += ["* divided clock into the converter through a kit buffer", "Aclock_out [model_clock] [clock_logic] from_logic",
              "Xclock clk_div clock_logic bench 0 sg13g2_buf_4"]
    lines += converter()
    lines += [".ic v(align)=0 v(dither0)=0 v(dither1)=0", ".option klu"]
    recording, files = record(setting, "settling")
    lines += [".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop_s:.6e} 0 100p", "rusage all",
              "write settling.raw v(ref) v(ref_pfd) v(clk_div)", *recording, ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1", "sg13g2_buf_4"]), files


def bias_deck(setting):
    """The bandgap alone, enabled from the start, into the diode inputs of its three blocks"""
    lines = supplies(setting) + [
        "* bias", "Xbandgap vdd ibias_dco ibias_div ibias_buf vcc vdd 0 bandgap",
        "XQdco ibias_dco ibias_dco 0 0 npn13G2", "XQdiv ibias_div ibias_div 0 0 npn13G2",
        "XQbuf ibias_buf ibias_buf 0 0 npn13G2",
        ".control", "set num_threads=1", "set filetype=binary", "tran 1n 1u", "rusage all", "write bias.raw", ".endc",
    ]
    return "\n".join(lines) + "\n"


def reference_deck(setting, first_edge_s, stop_s):
    """The reference path into the divider, and through the dither cell at level 0 into the detector, as in the
    chip deck, with the divider's clock held low"""
    lines = supplies(setting, analog=False) + reference(first_edge_s)
    lines += [
        "Vdigital vdd_digital 0 pwl(0 0 0.1n 0 0.4n {vdd})",
        "* held inputs through kit buffers, as the logic and the converter drive them in the chip deck",
        "Xalign align 0 bench 0 sg13g2_buf_1",
        "Xclock24 clock24 0 bench 0 sg13g2_buf_1",
        "Xdither0 dither0 0 bench 0 sg13g2_buf_1",
        "Xdither1 dither1 0 bench 0 sg13g2_buf_1",
        "* the blocks whose inputs load ref, and the detector behind the dither cell",
        "Xtspc clock24 ref align clk_div timeout vdd_digital 0 tspc_divider",
        "Xwire_clk_div clk_div 0 cparasitic c=10f",
        "Xdither ref dither1 dither0 ref_pfd vdd_digital 0 reference_dither",
        "Xwire_ref_pfd ref_pfd 0 cparasitic c=5f",
        "Xpfd ref_pfd clk_div align up down vdd_digital 0 pfd",
        ".option klu",
        ".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop_s:.6e} 0 4p", "rusage all",
        "write reference.raw v(ref) v(ref_pfd) v(reference_source)", ".endc",
    ]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1", "sg13g2_buf_4"])


def start_levels(setting, bank, fine):
    """Levels of the nets that the logic drives, as they are from the first evaluation on"""
    levels = {"bandgap_enable": setting.vdd, "align": 0.0, "drive": 0.0, "phase0": 0.0, "phase1": 0.0, "mod_clk": 0.0,
              "dither0": 0.0, "dither1": 0.0}
    levels |= {f"bank{bit}": setting.vdd * level for bit, level in enumerate(bits_of(bank, 6))}
    levels |= {f"fine{bit}": setting.vdd * level for bit, level in enumerate(bits_of(fine, 9))}
    return levels


def chip_deck(setting, bank, fine, bias, reference_edge_s, present, stop_s, saved, name):
    """Every block as transistors with the logic under d_cosim, started in lock on the preset codes

    bias holds the bandgap's settled inner levels, which the run starts from as a part enabled long before.
    """
    inputs = CONVERTER_INPUTS | {"mod_bit_0": "bit", "timeout_0": "timeout"}
    driven = CODE_OUTPUTS | DITHER_OUTPUTS | {"align_0": "align", "bridge_drive_0": "drive", "phase0_0": "phase0",
                                              "phase1_0": "phase1", "mod_clk_0": "mod_clk",
                                              "bandgap_enable_0": "bandgap_enable"}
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
        # The operating point of the whole deck can leave the bandgap in its off state at fast and cold
        ".ic " + " ".join(f"v(xbandgap.{net})={level:.4g}" for net, level in bias.items()),
        ".option klu",
    ]
    vectors = ["v(ref)", "v(ref_pfd)", "v(clk_div)", "v(tank_p)", "v(tank_n)", "i(vvdd)", "i(vvcc)", "i(vdigital)"] + [f"v({node})" for node in saved]
    lines += [".save " + " ".join(vectors[start:start + 16]) for start in range(0, len(vectors), 16)]
    recording, files = record(setting, name)
    lines += [".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop_s:.6e} 0 4p", "rusage all",
              f"write {name}.raw", *recording, ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1", "sg13g2_buf_4"]), files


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
