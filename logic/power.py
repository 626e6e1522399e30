#!/usr/bin/env python3
"""Logic power from a run's port activity"""

import argparse
import pathlib
import re
import subprocess
import sys

TIME_UNITS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}
STATIC_PORTS = ("resetb", "enable", "sclk", "csb", "mosi")
DEFAULT_ACTIVITY = 0.1

# Register fields that the run's vector presets: (address, lsb). The replay
# writes them over SPI when resetb first rises, with enable held low, as the
# d_cosim wrapper presets them. Calibration stays off, and the reference dither,
# the lock offset and the Holdover gain keep their reset values.
PRESET_FIELDS = {
    "start_locked": (0x00, 0), "stored_valid": (0x00, 1), "stored_setpoint": (0x01, 0),
    "stored_fine": (0x02, 0), "stored_bank": (0x02, 9), "gain_p_mant": (0x03, 0), "gain_p_shift": (0x03, 8),
    "gain_i_mant": (0x04, 0), "gain_i_shift": (0x04, 8), "fll_mant": (0x05, 0), "fll_shift": (0x05, 8),
    "p_limit": (0x07, 0), "bank_step_fine": (0x08, 0), "bank_half_step": (0x09, 0),
}
HOLDOVER_GAIN_WORD = (0x06, (7 << 8) | 16)
DITHER_BIT = 1 << 3

# Names of the vector that a bench records under the register field's name
ALIASES = {"fll_mant": "fll_acquire_mant", "fll_shift": "fll_acquire_shift"}


class ReplayError(Exception):
    pass


def read_ports(path):
    ports = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("in", "out"):
            raise ReplayError(f"{path}:{number}: expected 'in|out NAME WIDTH LSB_INDEX'")
        ports.append((fields[0], fields[1], int(fields[2]), int(fields[3])))
    return ports


def read_vcd(path, scope):
    """Return ({signal name: [(time in ps, value, size)]}, {signal name: size}).

    The variables are those of the named scope, or those outside any scope
    when the scope is empty (as ngspice's eprvcd writes them). Every variable
    has an entry, empty when it never changes.
    """
    text = pathlib.Path(path).read_text()
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise ReplayError(f"{path}: no $enddefinitions")

    # Parse the timescale
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise ReplayError(f"{path}: no readable $timescale")
    tick = int(match.group(1)) * TIME_UNITS[match.group(2)]

    # Collect the variables of the scope
    names = {}
    path_stack = []
    scopes_seen = 0
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, content = token.group(1), token.group(2).split()
        if kind == "scope":
            path_stack.append(content[1])
            scopes_seen += path_stack[-1] == scope
        elif kind == "upscope":
            path_stack.pop()
        elif (path_stack[-1] if path_stack else "") == scope:
            size, code, reference = int(content[1]), content[2], content[3]
            index = re.fullmatch(r"\[(\d+)\]", content[4]) if len(content) > 4 else None
            if index and "[" not in reference:
                reference = f"{reference}[{index.group(1)}]"
            names.setdefault(code, []).append((reference, size))
    if scope and scopes_seen != 1:
        raise ReplayError(f"{path}: found {scopes_seen} scopes named {scope}, expected one")
    if not names:
        raise ReplayError(f"{path}: no variables in scope '{scope}'")

    # Read the value changes
    changes = {reference: [] for entries in names.values() for reference, _ in entries}
    sizes = {reference: size for entries in names.values() for reference, size in entries}
    now = 0
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            now = int(line[1:])
            continue
        if line[0] in "bBrR":
            value, code = line[1:].split()
        else:
            value, code = line[0], line[1:]
        for reference, size in names.get(code, []):
            changes[reference].append((now * tick, value.lower(), size))
    return changes, sizes


def read_vcds(paths, scope):
    """Merge the variables of several VCDs, since eprvcd takes at most 93 nodes at a time."""
    changes, sizes = {}, {}
    for path in paths:
        more_changes, more_sizes = read_vcd(path, scope)
        for reference in more_changes:
            if reference in changes:
                raise ReplayError(f"{path}: {reference} is recorded twice")
        changes.update(more_changes)
        sizes.update(more_sizes)
    return changes, sizes


def bit_events(changes, sizes, name, width, pattern):
    """Events (time, bit index, value) of one port, from single-bit or vector variables."""
    events = []
    for bit in range(width):
        candidates = [pattern.format(name=name, bit=bit)]
        if width == 1:
            candidates.append(name)
        if name in ALIASES:
            candidates.append(pattern.format(name=ALIASES[name], bit=bit))
        for reference in candidates:
            if reference in changes:
                events += [(time, bit, value[-1]) for time, value, _ in changes[reference]]
                break
        else:
            if name not in changes and ALIASES.get(name) in changes:
                name = ALIASES[name]
            if name not in changes:
                raise ReplayError(f"port {name} bit {bit} is not in the VCD (looked for {candidates[0]})")
            if sizes[name] != width:
                raise ReplayError(f"port {name} has width {sizes[name]} in the VCD, expected {width}")
            for time, value, _ in changes[name]:
                value = value.rjust(width, value[0] if value[0] in "xz" else "0")
                events.append((time, bit, value[width - 1 - bit]))
    return events


def write_stimulus(ports, vcds, scope, stimulus, pattern="{name}[{bit}]"):
    changes, sizes = read_vcds(vcds, scope)
    width = 32 * ((sum(p[2] for p in ports if p[0] == "in") + 31) // 32)
    timeline = {}
    unknown = 0
    for direction, name, port_width, lsb in ports:
        if direction != "in" or name == "spare":
            continue
        # Hold an unknown bit at its last known value, 0 at the start
        for when, bit, value in bit_events(changes, sizes, name, port_width, pattern):
            if value not in "01":
                unknown += 1
                continue
            timeline.setdefault(when, []).append((lsb + bit, value == "1"))
    if not timeline:
        raise ReplayError(f"no input changes in scope '{scope}'")

    # Write one line per change time: delay in ps and the whole input vector,
    # counted from the first time in the VCD
    vector = 0
    last_ps = round(min(timeline))
    start_ps = last_ps
    lines = []
    for when in sorted(timeline):
        for index, high in timeline[when]:
            vector = vector | (1 << index) if high else vector & ~(1 << index)
        now_ps = round(when)
        lines.append(f"{now_ps - last_ps} {vector:0{width // 4}x}")
        last_ps = now_ps
    pathlib.Path(stimulus).write_text("\n".join(lines) + "\n")
    return width, len(lines), last_ps - start_ps, unknown


CHECKED_OUTPUTS = ("mode", "locked", "bank", "fine")


def preset_words(ports, vector):
    """Register words that hold the run's preset fields, from one input vector."""
    words = {0x00: DITHER_BIT, HOLDOVER_GAIN_WORD[0]: HOLDOVER_GAIN_WORD[1]}
    for direction, name, width, lsb in ports:
        if direction == "in" and name in PRESET_FIELDS:
            address, shift = PRESET_FIELDS[name]
            value = (vector >> lsb) & ((1 << width) - 1)
            words[address] = words.get(address, 0) | (value << shift)
    return words


def write_bench(ports, width, stimulus, dump, bench, words):
    top = {"clk_div", "ref_in", "resetb", "enable", "therm", "sign", "done", "up", "down", "mod_bit", "timeout"}
    lsbs = {name: lsb for direction, name, _, lsb in ports if direction == "in"}
    connections = []
    wires = []
    for direction, name, port_width, lsb in ports:
        if direction == "in" and name in top and name not in ("resetb", "enable"):
            select = f"din[{lsb}]" if port_width == 1 else f"din[{lsb + port_width - 1}:{lsb}]"
            connections.append(f"        .{name} ({select})")
        elif direction == "out" and name in CHECKED_OUTPUTS:
            wires.append(f"    wire [{port_width - 1}:0] {name};")
            connections.append(f"        .{name} ({name})")
    connections += [f"        .resetb (din[{lsbs['resetb']}])", f"        .enable (din[{lsbs['enable']}] && !loading)",
                    "        .sclk (sclk)", "        .csb (csb)", "        .mosi (mosi)", "        .miso ()"]
    writes = "\n".join(f"                spi_write(24'h{(address << 16) | data:06x});" for address, data in sorted(words.items()))
    report = " ".join(f"{name}=%b" for name in CHECKED_OUTPUTS)
    joined = ",\n".join(connections)
    text = f"""`timescale 1ps / 1ps

module power_bench;

    reg [{width - 1}:0] din;
    reg [{width - 1}:0] value;
    reg sclk;
    reg csb;
    reg mosi;
    reg loading;
    reg loaded;
{chr(10).join(wires)}
    integer file;
    integer delay;
    integer count;
    integer index;

    avert_logic dut (
{joined}
    );

    task spi_write(input [23:0] frame);
        begin
            csb = 0;
            for (index = 23; index >= 0; index = index - 1) begin
                mosi = frame[index];
                #1 sclk = 1;
                #1 sclk = 0;
            end
            #1 csb = 1;
            #1;
        end
    endtask

    initial begin
        $dumpfile("{dump}");
        din = 0;
        sclk = 0;
        csb = 1;
        mosi = 0;
        loading = 0;
        loaded = 0;
        file = $fopen("{stimulus}", "r");
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %h\\n", delay, value);
            if (count == 2) begin
                #(delay);
                din = value;
                if (!loaded && din[{lsbs['resetb']}]) begin
                    loading = 1;
{writes}
                    loading = 0;
                    loaded = 1;

                    // Dump from here on, because the preset is the host's write before the run
                    // and its sclk bursts would count as the run's activity.
                    $dumpvars(0, dut);
                end
            end
        end
        #1000;
        $display("final {report}", {", ".join(CHECKED_OUTPUTS)});
        $finish;
    end

endmodule
"""
    pathlib.Path(bench).write_text(text)


def check_replay(output, vcds, scope, ports, pattern):
    """Compare the netlist's final outputs with the recorded run, where it has them."""
    match = re.search(r"^final (.*)$", output, re.M)
    if not match:
        raise ReplayError("the replay printed no final outputs")
    final = dict(item.split("=") for item in match.group(1).split())
    changes, sizes = read_vcds(vcds, scope)
    compared = 0
    for direction, name, width, _ in ports:
        if name not in CHECKED_OUTPUTS:
            continue
        try:
            events = bit_events(changes, sizes, name, width, pattern)
        except ReplayError:
            continue
        recorded = {}
        for _, bit, value in sorted(events):
            recorded[bit] = value
        replayed = final[name].rjust(width, "0")
        for bit, value in recorded.items():
            compared += 1
            if value in "01" and replayed[width - 1 - bit] != value:
                raise ReplayError(f"replayed {name} = {final[name]} differs from the run at its end")
    print(f"replay matches the run's final {', '.join(CHECKED_OUTPUTS)} ({compared} bits compared)")


def run(command, log):
    print(" ".join(str(c) for c in command[:3]), "...", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    pathlib.Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ReplayError(f"{command[0]} failed, see {log}")
    return result.stdout


def sta_script(args, activity_lines):
    return f"""read_liberty {args.liberty}
read_verilog {args.netlist}
link_design avert_logic
create_clock -name clk_div -period 6.667 [get_ports clk_div]
create_clock -name ref_in -period 6.667 [get_ports ref_in]
set_clock_groups -asynchronous -group clk_div -group ref_in
{activity_lines}
report_power -digits 6
"""


def total_power(report):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.M)
    if not match:
        raise ReplayError("report_power printed no Total line")
    return float(match.group(4))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--cells", required=True, nargs="+", help="kit Verilog cell models")
    parser.add_argument("--ports", required=True)
    parser.add_argument("--build", required=True)
    parser.add_argument("--vcd", nargs="*", default=[], help="VCDs of the run's ports")
    parser.add_argument("--scope", default="avert_logic", help="scope of the ports, empty for the top level")
    parser.add_argument("--names", default="{name}[{bit}]", help="name of one input bit in the VCD")
    parser.add_argument("--output-names", default="", help="name of one output bit, if not as --names")
    args = parser.parse_args()

    build = pathlib.Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    ports = read_ports(args.ports)
    script = build / "power.tcl"

    try:
        if args.vcd:
            # Replay the run's inputs on the gate-level netlist
            print(f"reading {' '.join(args.vcd)}, scope '{args.scope}'", flush=True)
            stimulus = build / "power_stimulus.txt"
            width, changes, end_ps, unknown = write_stimulus(ports, args.vcd, args.scope, stimulus, args.names)
            print(f"{changes} input changes over {end_ps / 1e6:.3f} us, {unknown} unknown values held")
            bench = build / "power_bench.v"
            dump = build / "power_gates.vcd"
            last = int(stimulus.read_text().split()[-1], 16)
            write_bench(ports, width, stimulus, dump, bench, preset_words(ports, last))
            simulation = build / "power_bench.vvp"
            run(["iverilog", "-g2012", "-gno-specify", "-o", simulation, bench, args.netlist, *args.cells],
                build / "power_iverilog.log")
            output = run(["vvp", "-n", simulation], build / "power_vvp.log")
            check_replay(output, args.vcd, args.scope, ports, args.output_names or args.names)
            activity = f"read_vcd -scope power_bench/dut {dump}"
        else:
            # Assume a fixed activity on the loop's data inputs
            static = " ".join(f"{name}*" for name in STATIC_PORTS)
            activity = (f"set_power_activity -input -activity {DEFAULT_ACTIVITY}\n"
                        f"set_power_activity -input_ports [get_ports {{{static}}}] -activity 0")
            print(f"no VCD: {DEFAULT_ACTIVITY} transitions per clk_div cycle on data inputs, "
                  "configuration held", flush=True)
        script.write_text(sta_script(args, activity))
        report = run(["sta", "-no_splash", "-exit", script], build / "power_sta.log")
        watts = total_power(report)
    except ReplayError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"logic_power_mw = {watts * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
