"""Block fit decks"""

import pathlib
import re

from spice import Failure, kit_cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches/dco_fixture.spice"
DRIVE_HZ = 150e6 / 16
FINE_BITS = 9


def bits_of(value, width):
    if not 0 <= value < 1 << width:
        raise Failure(f"code {value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


# DCO

def dco_codes(setting, name, codes, stop_s, temperature=None):
    """Free-running tank at each (bank, fine) on the dco bench's hook-up, one raw file per code

    The loop's free-running runs use trap at a 4 ps maximum step, which runs the tank about 1200 ppm
    slow, so these runs keep that step and the fit carries the same offset as the presets.
    """
    lines = [f'.include "{FIXTURE}"']
    # The deck's .temp comes after the corner header's and replaces it
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [".control", "set num_threads=1", "set filetype=binary", "save tank_p tank_n"]
    files = {}
    for bank, fine in codes:
        files[bank, fine] = f"{name}_{bank}_{fine}.raw"
        lines += [f"alterparam bank = {bank}", f"alterparam fine = {fine}", "reset",
                  f"tran 4p {stop_s:.4e} 0 4p", "let tank = v(tank_p) - v(tank_n)",
                  f"write {files[bank, fine]} tank", "destroy all", "setplot const"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_inv_2"]), files


def code_schedule_source(bit, reference, schedule, edge_s):
    """PWL level of one fine bit: the reference code's level, plus step times the scheduled change"""
    points = [f"0 {{vdd*{reference}}}"]
    level = reference
    for when, code in schedule:
        new = bits_of(code, FINE_BITS)[bit]
        if new != level:
            start = when - edge_s / 2
            points.append(f"{start:.4e} {{vdd*({reference}+step*({level}-{reference}))}}")
            points.append(f"{start + edge_s:.4e} {{vdd*({reference}+step*({new}-{reference}))}}")
            level = new
    return "pwl(" + " ".join(points) + ")"


def code_step(setting, name, bank, reference, schedule, stop_s, edge_s=50e-12):
    """The dco bench's hook-up with the fine bits that change driven by kit buffers

    schedule lists (time, fine code); the run with step = 0 holds the reference code throughout,
    the run with step = 1 follows the schedule. Each changing bit is driven as the logic drives it,
    a source edge of edge_s into sg13g2_buf_1, and then the hook-up's own 1 k into the pin. Both runs
    take at most 2 ps a step, because at 4 ps the carry from 255 to 256 stops the step control at fast;
    the figures are differences of the two runs, so the step does not bias them.
    """
    text = FIXTURE.read_text()
    text = re.sub(r"(?m)^\.include adc_load\.spice$", f'.include "{ROOT / "benches/adc_load.spice"}"', text)
    text, count = re.subn(r"(?m)^\.param bank=0 fine=0$", f".param bank={bank} fine={reference} step=0", text)
    if count != 1:
        raise Failure(f"{FIXTURE} has no '.param bank=0 fine=0' line")
    held = bits_of(reference, FINE_BITS)
    for bit in range(FINE_BITS):
        if all(bits_of(code, FINE_BITS)[bit] == held[bit] for _, code in schedule):
            continue
        pattern = rf"(?m)^Vfine{bit} fine{bit}_source 0 \{{fine{bit}_level\}}$"
        source = (f"Vfine{bit} fine{bit}_logic 0 {code_schedule_source(bit, held[bit], schedule, edge_s)}\n"
                  f"Xcode{bit} fine{bit}_source fine{bit}_logic vdd 0 sg13g2_buf_1")
        text, count = re.subn(pattern, lambda _: source, text)
        if count != 1:
            raise Failure(f"{FIXTURE} has no source line for fine bit {bit}")
    files = {value: f"{name}_{value}.raw" for value in (0, 1)}
    lines = [text, ".control", "set num_threads=1", "set filetype=binary", "save tank_p tank_n"]
    for value, file in files.items():
        lines += [f"alterparam step = {value}", "reset", f"tran 2p {stop_s:.4e} 0 2p",
                  "let tank = v(tank_p) - v(tank_n)", f"write {file} tank", "destroy all", "setplot const"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_inv_2", "sg13g2_buf_1"]), files


# Converter

def converter(setting, name, widths, slot_s=5e-9, conversion_s=5e-9, lead_s=0.0):
    """PFD and vernier TDC converting one edge pair per slot; width is t(clk_div) - t(ref) at the PFD

    Both edges come through 6 um of poly and a kit buffer, the reference then through the reference_dither
    cell at level 0 into the PFD, and every converter output carries the logic's flop input and wire, as
    in the tdc bench. The reference source leads by lead_s, the cell's own delay, so that the widths land
    near those asked for. A conversion runs both lines to their end, about
    4.1 ns at slow, so the run stops conversion_s after the last pair. A copy of the divided clock's
    first edge, through its own poly and buffer so the detector's input is not loaded, clocks a kit
    flop of the code register into an output buffer.
    """
    rise = 50e-12
    reference, divided = ["0 0"], ["0 0"]
    for index, width in enumerate(widths):
        start = index * slot_s + 0.5e-9
        for points, edge in ((reference, start + max(0.0, -width) - lead_s), (divided, start + max(0.0, width))):
            points.append(f"{edge:.6e} 0 {edge + rise:.6e} {{vdd}} {start + slot_s / 2:.6e} {{vdd}} "
                          f"{start + slot_s / 2 + rise:.6e} 0")
    stop = (len(widths) - 1) * slot_s + 0.5e-9 + max(abs(width) for width in widths) + conversion_s
    therm = [f"therm{bit}" for bit in range(64)]
    lines = [
        ".option klu", "Vdd vdd 0 {vdd}",
        "Vref ref_source 0 pwl(" + " ".join(reference) + ")",
        "Vdiv div_source 0 pwl(" + " ".join(divided) + ")",
        "Xref_series ref_source ref_series 0 rsil w=1u l=6u",
        "Xdiv_series div_source div_series 0 rsil w=1u l=6u",
        "Xref_drive ref_in ref_series vdd 0 sg13g2_buf_1",
        "Xdiv_drive div div_series vdd 0 sg13g2_buf_1",
        "Xref_dither ref_in 0 0 ref vdd 0 reference_dither",
        "Xpfd ref div 0 up down vdd 0 pfd",
        "Xtdc up down " + " ".join(reversed(therm)) + " sign done vdd 0 vernier_tdc",
        *[f"Xload_{node} {node} 0 cparasitic c=3.5f" for node in therm + ["sign"]],
        "Xload_done done 0 cparasitic c=10f",
        "Vregister_reset register_reset 0 pwl(0 0 0.1n 0 0.15n {vdd})",
        "Vregister_clock register_source 0 pwl(" + " ".join(divided[:2]) + ")",
        "Xregister_series register_source register_series 0 rsil w=1u l=6u",
        "Xregister_clock register_clock register_series vdd 0 sg13g2_buf_1",
        "Xregister register_q register_qn register_clock vdd register_reset vdd 0 sg13g2_dfrbp_1",
        "Xregister_output register_output register_q vdd 0 sg13g2_buf_1",
        ".save " + " ".join(["v(ref)", "v(div)", "v(done)", "v(sign)", "v(register_clock)", "v(register_q)"]),
        *[".save " + " ".join(f"v({node})" for node in therm[start:start + 16]) for start in range(0, 64, 16)],
        ".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop:.6e} 0 10p",
        f"write {name}.raw", "rusage all", ".endc",
    ]
    cells = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbp_1"]
    return "\n".join(lines) + "\n" + kit_cells(setting, cells), f"{name}.raw"


# Bridge and modulator

def bridge_clocks(drive_delay_s=0.0):
    """Drive and demodulator clocks as the logic places them, each through a kit buffer

    The logic steps every edge on clk_div, 16 cycles a drive period: phase0 rises 3 cycles after the drive,
    phase1 5 cycles after, and mod_clk 15 cycles after, one cycle before the next drive edge.
    """
    edge = "100p"
    lines = [".param period={1/fdrive}", f".param delay={drive_delay_s:.6e}"]
    for node, cycles in (("drive", None), ("phase0", 3), ("phase1", 5), ("mod_clk", 15)):
        start = "{delay}" if cycles is None else f"{{{cycles}*period/16}}"
        lines += [f"V{node} {node}_source 0 pulse(0 {{vdd}} {start} {edge} {edge} {{period/2-1e-10}} {{period}})",
                  f"X{node} {node} {node}_source vddl 0 sg13g2_buf_2"]
    return lines


def bridge_and_modulator():
    """The bridge loaded by the modulator, the modulator by the decimator's input flop"""
    return ["Vvddb vddb 0 {vdd}", "Vvddm vddm 0 {vdd}", "Vvddl vddl 0 {vdd}",
            "Xbridge drive out_p out_n vddb 0 wien_bridge",
            "Xmodulator out_p out_n phase0 phase1 mod_clk bit vddm 0 bridge_modulator",
            "Xclock_b clock_b mod_clk vddl 0 sg13g2_inv_1",
            "Xflop bit_q bit_qn clock_b bit vddl vddl 0 sg13g2_dfrbp_1"]


def modulator(setting, name, delays, cycles):
    """Bitstream at the drive frequency with the drive delayed against the demodulator clocks"""
    lines = [".param fdrive=9.375e6"] + bridge_clocks() + bridge_and_modulator()
    lines += [".save v(xbridge.drv_p) v(xbridge.drv_n) v(out_p) v(out_n) v(phase0) v(mod_clk) v(bit)",
              ".save v(xmodulator.o1_a) v(xmodulator.o1_b)", ".control", "set num_threads=1",
              "set filetype=binary"]
    files = {}
    for index, delay in enumerate(delays):
        files[delay] = f"{name}_{index}.raw"
        lines += [f"alterparam delay = {delay:.6e}", "reset",
                  f"tran {1 / DRIVE_HZ / 64:.6e} {cycles / DRIVE_HZ:.6e} 0 {1 / DRIVE_HZ / 64:.6e}",
                  f"write {files[delay]}", "destroy all", "setplot const"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbp_1"]), files


def held_hookup():
    """Bridge and modulator with the drive low, the chopper held in the state chopper sets and mod_clk low

    One bridge driver is on at each end, as between drive edges. The first integrator has no DC path of
    its own outside the modulator's loop, so a noiseless 1 G from each output back to its virtual ground
    gives it an operating point; at the drive frequency that is 0.3 ppm of the 5 pF's admittance.
    """
    return [".param chopper=0", "Vvddb vddb 0 {vdd}", "Vvddm vddm 0 {vdd}", "Vvddl vddl 0 {vdd}",
            "Vdrive drive_source 0 0", "Xdrive drive drive_source vddl 0 sg13g2_buf_2",
            "Vphase phase_source 0 {chopper*vdd}", "Xphase0 phase0 phase_source vddl 0 sg13g2_buf_2",
            "Xphase1 phase1 phase_source vddl 0 sg13g2_buf_2",
            "Vclock clock_source 0 0", "Xclock mod_clk clock_source vddl 0 sg13g2_buf_2",
            "Xbridge drive out_p out_n vddb 0 wien_bridge",
            "Xmodulator out_p out_n phase0 phase1 mod_clk bit vddm 0 bridge_modulator",
            "Xclock_b clock_b mod_clk vddl 0 sg13g2_inv_1",
            "Xflop bit_q bit_qn clock_b bit vddl vddl 0 sg13g2_dfrbp_1",
            "Rhold_a xmodulator.o1_a xmodulator.vg_a 1g noisy=0",
            "Rhold_b xmodulator.o1_b xmodulator.vg_b 1g noisy=0"]


def echo_vector(label, vector, points):
    """Lines that print 'label index value' for each point; ngspice will not index a vector of one point"""
    if points == 1:
        return [f"let value = {vector}", f"echo {label} 0 $&value"]
    return ["let index = 0", f"while index < {points}", f"  let value = {vector}[index]",
            f"  echo {label} $&index $&value", "  let index = index + 1", "end"]


def bridge_transfer(setting, low_hz, high_hz, points, temperature=None):
    """.ac of the bridge from its drivers' outputs to its outputs, loaded by the held modulator"""
    lines = held_hookup() + ["Idrive xbridge.drv_p xbridge.drv_n dc 0 ac 1"]
    # The deck's .temp comes after the corner header's and replaces it
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [".control", "set num_threads=1", f"ac lin {points} {low_hz:.6e} {high_hz:.6e}",
              "let ratio = (v(out_p) - v(out_n)) / (v(xbridge.drv_p) - v(xbridge.drv_n))",
              "let hertz = real(frequency)", "let angle = ph(ratio)", "let size = mag(ratio)"]
    for label in ("hertz", "angle", "size"):
        lines += echo_vector(f"bridge_{label}", label, points)
    lines += ["rusage all", ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbp_1"])


def modulator_noise(setting, name, count, baseband_hz):
    """.noise of the bridge and first integrator with the chopper held in each state

    Each state has a noise run at the first count multiples of the drive frequency and one at baseband,
    each device's share written to a raw file, and .ac runs of a test current across the bridge output,
    which give the gain from the bridge output to the first integrator's output. KLU breaks .noise, so
    the default solver runs here.
    """
    top = count * DRIVE_HZ
    output = "v(xmodulator.o1_a, xmodulator.o1_b)"
    lines = held_hookup() + ["Itest out_p out_n dc 0 ac 1", ".control", "set num_threads=1", "set filetype=binary",
                             "destroy all"]
    files = {}
    for state in (0, 1):
        files[state] = (f"{name}_{state}_drive.raw", f"{name}_{state}_base.raw")
        lines += [f"alterparam chopper = {state}", "reset",
                  f"noise {output} Itest lin {count} {DRIVE_HZ:.6e} {top:.6e} 1",
                  "setplot noise1", f"write {files[state][0]}", "destroy all",
                  f"noise {output} Itest lin 1 {baseband_hz:.6e} {baseband_hz:.6e} 1",
                  "setplot noise1", f"write {files[state][1]}", "destroy all"]
        for label, points, low, high in (("drive", count, DRIVE_HZ, top), ("base", 1, baseband_hz, baseband_hz)):
            lines += [f"ac lin {points} {low:.6e} {high:.6e}",
                      "let gain = mag(v(xmodulator.o1_a) - v(xmodulator.o1_b)) / mag(v(out_p) - v(out_n))",
                      *echo_vector(f"gain_{label}_{state}", "gain", points), "destroy all"]
    lines += ["rusage all", ".endc"]
    deck = "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dfrbp_1"])
    return deck, files


# Start-up

def enable_edge():
    """Enable from the logic: a source edge into sg13g2_buf_1, rising from 0.1 ns"""
    return ["Vbench bench 0 {vdd}", "Venable enable_source 0 pwl(0 0 0.1n 0 0.2n {vdd})",
            "Xenable bandgap_enable enable_source bench 0 sg13g2_buf_1"]


def bias_ramp(setting, name, stop_s):
    """The bandgap alone enabled from its off state, each output into the diode input of its block"""
    lines = ["Vvdd vdd 0 {vdd}", "Vvcc vcc 0 {vcc}", *enable_edge(),
             "Xbandgap bandgap_enable ibias_dco ibias_div ibias_buf vcc vdd 0 bandgap",
             "Vsense ibias_dco diode_dco 0", "XQdco diode_dco diode_dco 0 0 npn13G2",
             "XQdiv ibias_div ibias_div 0 0 npn13G2", "XQbuf ibias_buf ibias_buf 0 0 npn13G2",
             ".control", "set num_threads=1", "set filetype=binary", f"tran 0.2n {stop_s:.4e}",
             f"write {name}.raw i(vsense) v(bandgap_enable)", "rusage all", ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1"]), f"{name}.raw"


def start_up(setting, name, bank, fine, stop_s, seed_density, seed=1):
    """The bandgap enabled from its off state, biasing the DCO with its coil and loads as in the chip deck

    The operating point has enable low, so the bandgap, the core and the divider start off. A noiseless run
    keeps the symmetric tank still, so a current of the coil's thermal noise density (A/rtHz) across the tank
    seeds the start, a Gaussian sample every 50 ps from the random seed given; the transistors' own noise would
    start it sooner. The seed is trrandom's, because trnoise does not repeat from run to run and moved the
    fitted start by 50 ps between two runs at fast. The run keeps the 4 ps maximum step of the DCO fits,
    because at 25 and 50 ps the step control stopped on a too-small step as the tank grew, at tt and at fast,
    with and without KLU.
    """
    sample_s = 50e-12
    lines = [
        "Vvdd vdd 0 {vdd}", "Vvcc vcc 0 {vcc}", *enable_edge(),
        "Xbandgap bandgap_enable ibias_dco ibias_div ibias_buf vcc vdd 0 bandgap",
        "Xcoil tank_p tank_n vcc 0 coil q=12",
        "Xdco tank_p tank_n " + " ".join(f"bank{bit}" for bit in reversed(range(6))) + " "
        + " ".join(f"fine{bit}" for bit in reversed(range(9))) + " ibias_dco vcc vdd 0 dco_core",
        "XWiredividerp tank_p 0 cparasitic c=10f", "XWiredividern tank_n 0 cparasitic c=10f",
        "XWirebufferp tank_p 0 cparasitic c=10f", "XWirebuffern tank_n 0 cparasitic c=10f",
        "Xdivider tank_p tank_n divider_p divider_n ibias_div vcc 0 cml_divider",
        "Xconverter divider_p divider_n clock24 vdd 0 cml_to_cmos",
        "Xtspc tspc_clock clock24 vdd 0 sg13g2_inv_2", "Xclockwire clock24 0 cparasitic c=5f",
        "Xbuffer tank_p tank_n clock_p clock_n ibias_buf vcc 0 clock_buffer",
        f'.include "{ROOT / "benches/adc_load.spice"}"', "Xadc clock_p clock_n 0 adc_load",
        f"Iseed tank_p tank_n dc 0 trrandom(2 {sample_s:.4e} 0 {seed_density / (2 * sample_s) ** 0.5:.4e} 0)",
    ]
    # hold the code pins through 1 k of source resistance
    for label, value, width in (("bank", bank, 6), ("fine", fine, FINE_BITS)):
        for bit, level in enumerate(bits_of(value, width)):
            lines += [f"V{label}{bit} {label}{bit}_source 0 {{vdd*{level}}}",
                      f"XR{label}{bit} {label}{bit}_source {label}{bit} 0 rppd w=1u l=3.6u"]
    lines += [".save v(bandgap_enable) v(tank_p) v(tank_n) v(clock24)", ".control", "set num_threads=1",
              f"set rndseed={seed}", "set filetype=binary", f"tran 4p {stop_s:.6e} 0 4p",
              "let tank = v(tank_p) - v(tank_n)", f"write {name}.raw v(bandgap_enable) tank v(clock24)", "rusage all",
              ".endc"]
    return "\n".join(lines) + "\n" + kit_cells(setting, ["sg13g2_buf_1", "sg13g2_inv_2"]), f"{name}.raw"



# Divider restart

RESTART_CLOCK_HZ = 2.4e9
RESTART_REFERENCE_S = 1 / 150e6


def restart(setting, name, references_s):
    """TSPC divider restarts on the divider bench's hook-up, one raw file per restarting reference edge

    The clock comes through sg13g2_buf_4 and the reference through 6 um of poly into sg13g2_inv_1, and
    the detector, the logic's clock root and 30 fF of wire load the output. Align comes from a kit flop
    on the clock root through sg13g2_buf_1, as the logic's align register drives it. The flop resets
    with align high and drops it on the first restarted rise, not on the fourth as the sequencer does,
    so the detector's release and the edges it pairs next come three reference cycles sooner. Each run
    stops 0.7 ns after the second reference edge that follows the restarting one.
    """
    clock_s = 1 / RESTART_CLOCK_HZ
    rise = 100e-12
    lines = [
        ".param reference_at=1.6n",
        "Vdd vdd 0 {vdd}",
        f"Vclk clk_source 0 pulse(0 {{vdd}} 0.2n 30p 30p {clock_s / 2 - 30e-12:.6e} {clock_s:.6e})",
        "Xclk_drive clk clk_source vdd 0 sg13g2_buf_4",
        f"Vref ref_source 0 pulse({{vdd}} 0 {{reference_at-{rise:.0e}}} {rise:.0e} {rise:.0e} "
        f"{RESTART_REFERENCE_S / 2 - rise:.6e} {RESTART_REFERENCE_S:.6e})",
        "Xref_series ref_source ref_series 0 rsil w=1u l=6u",
        "Xref_drive ref ref_series vdd 0 sg13g2_inv_1",
        "Valign_reset align_reset 0 pwl(0 0 0.1n 0 0.15n {vdd})",
        "Xalign_register align_q align_qn logic_clock vdd align_reset vdd 0 sg13g2_dfrbp_1",
        "Xalign_drive align align_qn vdd 0 sg13g2_buf_1",
        "Xdut clk ref align out timeout vdd 0 tspc_divider",
        "Xdetector ref out align up down vdd 0 pfd",
        "Xlogic_clock logic_clock out vdd 0 sg13g2_buf_4",
        "Xout_wire out 0 cparasitic c=30f",
        "Xtimeout_input timeout_sense timeout vdd 0 sg13g2_buf_1",
        # out starts high with the counter at 2 and the control flops clear, as in the divider bench
        ".ic v(xdut.ring1_b)=0 v(xdut.ring2_b)=0 v(xdut.qb3)=1.2 v(xdut.qb4)=1.2 v(xdut.xstage4.y)=0",
        ".ic v(xdut.out_b)=0 v(xdut.sync1_b)=1.2 v(xdut.release_b)=1.2",
        ".ic v(xdut.xseen.net5)=0 v(xdut.xhold.net5)=0 v(xdut.xedge.net5)=0 v(xdut.xtimeout.net5)=0",
        ".option gminsteps=0",
        ".control", "set num_threads=1", "set filetype=binary",
    ]
    files = []
    for index, reference_s in enumerate(references_s):
        files.append(f"{name}_{index}.raw")
        stop = reference_s + 2 * RESTART_REFERENCE_S + 0.7e-9
        lines += [f"alterparam reference_at = {reference_s:.6e}", "reset", f"tran 8p {stop:.6e}",
                  f"write {files[-1]} v(clk) v(ref) v(out) v(align) v(up) v(down)",
                  "destroy all", "setplot const"]
    lines += ["rusage all", ".endc"]
    cells = ["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_inv_1", "sg13g2_dfrbp_1"]
    return "\n".join(lines) + "\n" + kit_cells(setting, cells), files


def clear_release(setting, name, offsets_s):
    """The PFD's release from align, one reference edge a cycle at a set offset after align falls

    Align comes through sg13g2_buf_1 and also loads the divider's align buffer; the reference comes through
    6 um of poly into sg13g2_inv_1 and also clocks a flop like the divider's edge flop, as in the restart
    deck. Align rises again 0.6 ns after the latest reference edge of the sweep and stays high for 1 ns,
    which clears a pulse that the reference opened, even one that a flop on the edge of its recovery time
    opened late. clk_div is held low through a kit buffer.
    """
    edge, latest = 50e-12, max(offsets_s)
    cycle = latest + 1.6e-9
    align, reference = ["0 {vdd}"], ["0 {vdd}"]
    for index, offset in enumerate(offsets_s):
        fall = 0.25e-9 + index * cycle
        rise = fall + latest + 0.6e-9
        align += [f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0", f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}"]
        # the reference source falls, so ref rises behind the inverter
        edge_at = fall + offset
        reference += [f"{edge_at:.6e} {{vdd}}", f"{edge_at + 2 * edge:.6e} 0", f"{edge_at + 0.4e-9:.6e} 0",
                      f"{edge_at + 0.4e-9 + 2 * edge:.6e} {{vdd}}"]
    stop = len(offsets_s) * cycle
    lines = [
        "Vdd vdd 0 {vdd}",
        "Valign align_source 0 pwl(" + " ".join(align) + ")",
        "Xalign_drive align align_source vdd 0 sg13g2_buf_1",
        "Xalign_load align_sense align vdd 0 sg13g2_buf_1",
        "Vref ref_source 0 pwl(" + " ".join(reference) + ")",
        "Xref_series ref_source ref_series 0 rsil w=1u l=6u",
        "Xref_drive ref ref_series vdd 0 sg13g2_inv_1",
        "Xref_load ref_load ref_load_n ref vdd 0 vdd 0 sg13g2_dfrbp_1",
        "Vdiv div_source 0 0",
        "Xdiv_drive div div_source vdd 0 sg13g2_buf_1",
        "Xdetector ref div align up down vdd 0 pfd",
        ".control", "set num_threads=1", "set filetype=binary", f"tran 10p {stop:.6e}",
        f"write {name}.raw v(align) v(ref) v(up)", "rusage all", ".endc",
    ]
    cells = ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_dfrbp_1"]
    return "\n".join(lines) + "\n" + kit_cells(setting, cells), f"{name}.raw"


# Reference dither

def dither(setting, name, order, edges, period_s=3.5e-9):
    """The reference dither cell into the PFD's ref input and its wire, as in the reference_dither bench

    The reference and the divided clock, 60 ps later, rise every period through 6 um of poly and a kit
    buffer. The levels follow order, edges reference edges each, and the bits change half a period before
    a level's first edge, as the logic's falling-edge flop changes them, through kit buffers.
    """
    rise = 50e-12
    first = 1e-9
    count = len(order) * edges
    bits = []
    for bit in range(2):
        level = (order[0] >> bit) & 1
        points = [f"0 {{vdd*{level}}}"]
        for slot, value in enumerate(order[1:], 1):
            new = (value >> bit) & 1
            if new != level:
                change = first + slot * edges * period_s - period_s / 2
                points.append(f"{change:.6e} {{vdd*{level}}} {change + rise:.6e} {{vdd*{new}}}")
                level = new
        bits.append("pwl(" + " ".join(points) + ")")
    stop = first + count * period_s
    lines = [
        ".option klu", "Vdd vdd 0 {vdd}",
        f"Vref ref_source 0 pulse(0 {{vdd}} {first:.6e} {rise:.0e} {rise:.0e} {period_s / 2 - rise:.6e} {period_s:.6e})",
        f"Vdiv div_source 0 pulse(0 {{vdd}} {first + 60e-12:.6e} {rise:.0e} {rise:.0e} {period_s / 2 - rise:.6e} "
        f"{period_s:.6e})",
        "Xref_series ref_source ref_series 0 rsil w=1u l=6u",
        "Xdiv_series div_source div_series 0 rsil w=1u l=6u",
        "Xref_drive ref_in ref_series vdd 0 sg13g2_buf_1",
        "Xdiv_drive div div_series vdd 0 sg13g2_buf_1",
        f"Vdither0 dither0_source 0 {bits[0]}",
        f"Vdither1 dither1_source 0 {bits[1]}",
        "Xdither0_drive dither0 dither0_source vdd 0 sg13g2_buf_1",
        "Xdither1_drive dither1 dither1_source vdd 0 sg13g2_buf_1",
        "Xdither ref_in dither1 dither0 ref vdd 0 reference_dither",
        "Xref_wire ref 0 cparasitic c=5f",
        "Xpfd ref div 0 up down vdd 0 pfd",
        "Xup_load up_sense up vdd 0 sg13g2_inv_2",
        "Xdown_load down_sense down vdd 0 sg13g2_inv_2",
        "Xup_wire up 0 cparasitic c=5f",
        "Xdown_wire down 0 cparasitic c=5f",
        ".control", "set num_threads=1", "set filetype=binary", f"tran 1p {stop:.6e} 0 5p",
        f"write {name}.raw v(ref_in) v(ref) v(dither0) v(dither1)", "rusage all", ".endc",
    ]
    cells = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_dfrbp_1", "sg13g2_a21oi_1"]
    return "\n".join(lines) + "\n" + kit_cells(setting, cells), f"{name}.raw"
