#!/usr/bin/env python3
"""Cosim smoke check"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
VDD = 1.2
PERIOD = 1e9 / 150e6

CONFIG = {
    "stored_valid": 0,
    "stored_bank": 33,
    "stored_fine": 250,
    "stored_setpoint": 16384,
    "gain_p_mant": 26,
    "gain_p_shift": 4,
    "gain_i_mant": 18,
    "gain_i_shift": 11,
    "fll_mant": 29,
    "fll_shift": 8,
    "p_limit": 47,
    "bank_step_fine": 168,
    "bank_half_step": 46,

    # Hold the converter at the lock offset of +10 codes, strobed by done
    "therm": (1 << 10) - 1,
    "sign": 1,
}

WAVES = {
    "clk_div": f"pulse(0 {VDD} 0 50p 50p {PERIOD / 2 - 0.05:.4f}n {PERIOD:.4f}n)",
    "ref_in": f"pulse(0 {VDD} 0.2n 50p 50p {PERIOD / 2 - 0.05:.4f}n {PERIOD:.4f}n)",
    "resetb": f"pwl(0 0 20n 0 20.1n {VDD})",
    "enable": f"dc {VDD}",
    "mod_bit": f"dc {VDD}",
    "done": f"pulse(0 {VDD} 3n 50p 50p 1n {PERIOD:.4f}n)",
}


def read_ports(path):
    ports = []
    for line in path.read_text().splitlines():
        direction, name, width, lsb = line.split()
        ports.append((direction, name, int(width), int(lsb)))
    return ports


def write_deck(ports, library, deck, stop_us, vcd=""):
    inputs = sorted((p for p in ports if p[0] == "in"), key=lambda p: p[3])
    outputs = sorted((p for p in ports if p[0] == "out"), key=lambda p: p[3])
    analog_in, digital_in, digital_out, analog_out = [], [], [], []
    sources = []

    # Drive the waveforms through bridges and tie the rest with digital pull-ups
    ties = []
    for _, name, width, lsb in inputs:
        value = CONFIG.get(name, 0)
        for bit in range(width):
            node = f"d_{name}_{bit}"
            if name in WAVES:
                digital_in.append(node)
                analog_in.append(f"a_{name}")
            else:
                model = "tie_high" if (value >> bit) & 1 else "tie_low"
                ties.append(f"a_tie_{name}_{bit} {node} {model}")
        if name in WAVES:
            sources.append(f"v_{name} a_{name} 0 {WAVES[name]}")
    logic_inputs = [f"d_{name}_{bit}" for _, name, width, _ in inputs for bit in range(width)]

    # Bring every output bit back to a node
    for _, name, width, lsb in outputs:
        for bit in range(width):
            digital_out.append(f"q_{name}_{bit}")
            analog_out.append(f"o_{name}_{bit}")

    measures = []
    checks = [(0.5, name) for name in ("mode", "bank", "fine", "bandgap_enable", "dither_level")]
    checks += [(stop_us - 0.05, name) for name in ("mode", "locked", "bank", "fine", "reading")]
    for time_us, name in checks:
        width = next(p[2] for p in outputs if p[1] == name)
        for bit in range(width):
            tag = f"{name}_{bit}_at_{int(time_us * 1000)}ns"
            measures.append(f"meas tran {tag} find v(o_{name}_{bit}) at={time_us}u")
    for name in ("align", "reading_valid", "dither_level"):
        measures.append(f"meas tran {name}_max max v(o_{name}_0)")
    measures.append("meas tran dither_level_1_max max v(o_dither_level_1)")
    measures.append(
        "meas tran drive_period trig v(o_bridge_drive_0) val=0.6 rise=2 targ v(o_bridge_drive_0) val=0.6 rise=3"
    )

    # Record the ports for the power replay on request, 90 nodes a file
    # because eprvcd takes at most 93 arguments
    if vcd:
        recorded = [f"d_{name}_{bit}" for _, name, width, _ in inputs if name != "spare" for bit in range(width)]
        recorded += [f"q_{name}_{bit}" for _, name, width, _ in outputs
                     if name in ("mode", "locked", "bank", "fine") for bit in range(width)]
        for part, first in enumerate(range(0, len(recorded), 90)):
            measures.append(f"eprvcd {' '.join(recorded[first:first + 90])} > {vcd}_{part}.vcd")

    lines = [
        "avert_cosim smoke deck",
        f'.model logic d_cosim simulation="{library}" delay=100p',
        f".model to_digital adc_bridge(in_low={0.3 * VDD} in_high={0.7 * VDD} rise_delay=10p fall_delay=10p)",
        f".model to_analog dac_bridge(out_low=0 out_high={VDD} out_undef={VDD / 2} t_rise=50p t_fall=50p)",
        ".model tie_high d_pullup(load=0)",
        ".model tie_low d_pulldown(load=0)",
        *sources,
        *ties,
        f"a_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] to_digital",
        f"a_logic [{' '.join(logic_inputs)}] [{' '.join(digital_out)}] logic",
        f"a_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] to_analog",
        *[f"r_{node} {node} 0 1meg" for node in analog_out],
        ".control",
        "set num_threads=1",
        f"tran 0.5n {stop_us}u",
        *measures,
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")


def word(values, name, width, time_ns):
    total = 0
    for bit in range(width):
        if values[f"{name}_{bit}_at_{time_ns}ns"] > VDD / 2:
            total |= 1 << bit
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--library", default=str(ROOT / "build/logic/avert_cosim.so"))
    parser.add_argument("--ports", default=str(ROOT / "logic/cosim_ports.txt"))
    parser.add_argument("--stop-us", type=float, default=40.0)
    parser.add_argument("--vcd", default="", help="write the ports to VCDs named PREFIX_N.vcd")
    args = parser.parse_args()

    build = ROOT / "build/logic"
    build.mkdir(parents=True, exist_ok=True)
    deck = build / "cosim_check.cir"
    ports = read_ports(pathlib.Path(args.ports))
    write_deck(ports, args.library, deck, args.stop_us, args.vcd)
    print(f"running ngspice on {deck}", flush=True)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=build, capture_output=True, text=True)
    (build / "cosim_check.log").write_text(run.stdout + run.stderr)

    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    if run.returncode != 0 or "drive_period" not in values:
        print("FAIL ngspice run, see build/logic/cosim_check.log")
        return 1

    late = int((args.stop_us - 0.05) * 1000)
    cases = [
        ("mode Acquire after reset", word(values, "mode", 3, 500), 1),
        ("stored bank from the preset", word(values, "bank", 6, 500), 33),
        ("stored fine from the preset", word(values, "fine", 9, 500), 250),
        ("bandgap_enable follows enable", word(values, "bandgap_enable", 1, 500), 1),
        ("no reference dither in Acquire", word(values, "dither_level", 2, 500), 0),
        ("bridge_drive period in ns", round(values["drive_period"] * 1e9, 1), round(16 * PERIOD, 1)),
        ("align raised on Pull-in", int(values["align_max"] > VDD / 2), 1),
        ("mode Lock at the end", word(values, "mode", 3, late), 4),
        ("locked at the end", word(values, "locked", 1, late), 1),
        ("bank held in Lock", word(values, "bank", 6, late), 33),
        ("fine from mid-range, raised by the fixed word's dither mean of 3/8 code", word(values, "fine", 9, late),
         range(256 + 12, 256 + 23)),
        ("reading_valid pulsed", int(values["reading_valid_max"] > VDD / 2), 1),
        ("dither_level bit 0 raised in Lock", int(values["dither_level_max"] > VDD / 2), 1),
        ("dither_level bit 1 raised in Lock", int(values["dither_level_1_max"] > VDD / 2), 1),
        ("reading of an all-ones bitstream", word(values, "reading", 16, late), 32768),
    ]
    failures = 0
    for label, got, expected in cases:
        ok = got in expected if isinstance(expected, range) else got == expected
        failures += not ok
        shown = f"{expected.start} to {expected.stop - 1}" if isinstance(expected, range) else expected
        print(f"{'PASS' if ok else 'FAIL'} {label}: {got} (expected {shown})")
    print(f"{len(cases) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
