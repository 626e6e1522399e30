"""d_cosim port list against its wrapper"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "logic" / "avert_cosim.sv"
TOP = ROOT / "logic" / "avert_logic.sv"
REGISTERS = ROOT / "logic" / "registers.sv"
PORTS = ROOT / "logic" / "cosim_ports.txt"

# Vector names that preset a register field of another name
FIELD_NAMES = {"fll_mant": "fll_acquire_mant", "fll_shift": "fll_acquire_shift"}
SPI_TIES = {"sclk": "1'b0", "csb": "1'b1", "mosi": "1'b0"}


def top_ports(text):
    """Direction and width of each avert_logic port, in declaration order."""
    ports = []
    for direction, msb, name in re.findall(
        r"^\s*(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)\s*,?\s*$", text, re.M
    ):
        ports.append(("in" if direction == "input" else "out", name, int(msb) + 1 if msb else 1))
    return ports


def wrapper_connections(text):
    """(direction, name, width, lsb) of each connection to din or dout."""
    connections = []
    for name, vector, msb, lsb in re.findall(r"\.(\w+)\s*\((din|dout)\[(\d+)(?::(\d+))?\]\)", text):
        low = int(lsb) if lsb else int(msb)
        connections.append(("in" if vector == "din" else "out", name, int(msb) - low + 1, low))
    return connections


def wrapper_presets(text):
    """(field, width, lsb) of each register field forced from din."""
    presets = []
    for name, msb, lsb in re.findall(r"force\s+u_logic\.u_registers\.(\w+)\s*=\s*din\[(\d+)(?::(\d+))?\];", text):
        low = int(lsb) if lsb else int(msb)
        presets.append((name, int(msb) - low + 1, low))
    return presets


def register_fields(text):
    """Width of each configuration output of the register file."""
    return {name: int(msb) + 1 if msb else 1
            for msb, name in re.findall(r"^\s*output\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)\s*,?\s*$", text, re.M)}


def wrapper_words(text, prefix):
    match = re.search(rf"(?:input|output)\s+logic\s+\[31:0\]\s+({prefix}\d+(?:\s*,\s*{prefix}\d+)*)", text)
    return [word.strip() for word in match.group(1).split(",")] if match else []


def check(wrapper_text, top_text, ports_text, registers_text):
    errors = []
    listed = []
    for number, line in enumerate(ports_text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("in", "out") or not all(f.isdigit() for f in fields[2:]):
            errors.append(f"line {number} is not 'in|out NAME WIDTH LSB_INDEX': {line!r}")
            continue
        listed.append((fields[0], fields[1], int(fields[2]), int(fields[3])))

    # Every top port is wired once, with its width, and the SPI pins are idle
    connections = wrapper_connections(wrapper_text)
    wired = {(d, n): (w, l) for d, n, w, l in connections}
    if len(wired) != len(connections):
        errors.append("a port is wired twice in the wrapper")
    for direction, name, width in top_ports(top_text):
        if name in SPI_TIES:
            if not re.search(rf"\.{name}\s*\({re.escape(SPI_TIES[name])}\)", wrapper_text):
                errors.append(f"{name} is not tied to {SPI_TIES[name]} in the wrapper")
        elif name == "miso":
            continue
        elif (direction, name) not in wired:
            errors.append(f"{name} is not wired in the wrapper")
        elif wired[(direction, name)][0] != width:
            errors.append(f"{name} is {width} bits in avert_logic, {wired[(direction, name)][0]} in the wrapper")

    # Every preset is a register field of the same width
    fields = register_fields(registers_text)
    presets = wrapper_presets(wrapper_text)
    for field, width, lsb in presets:
        if field not in fields:
            errors.append(f"{field} is not a field of the register file")
        elif fields[field] != width:
            errors.append(f"{field} is {fields[field]} bits in the register file, {width} in the wrapper")
        name = next((vector for vector, target in FIELD_NAMES.items() if target == field), field)
        if ("in", name) in wired:
            errors.append(f"{name} is both a port and a preset")
        wired[("in", name)] = (width, lsb)

    # The list agrees with the wrapper, line by line
    for direction, name, width, lsb in listed:
        if name == "spare":
            continue
        if wired.get((direction, name)) != (width, lsb):
            errors.append(f"{direction} {name} {width} {lsb} does not match the wrapper {wired.get((direction, name))}")
    for direction, name in wired:
        if not any(d == direction and n == name for d, n, _, _ in listed):
            errors.append(f"{direction} {name} is missing from the list")

    # Each vector is tiled exactly, in increasing order, and fills its words
    for direction, prefix in (("in", "din"), ("out", "dout")):
        rows = [row for row in listed if row[0] == direction]
        position = 0
        for _, name, width, lsb in rows:
            if lsb != position:
                errors.append(f"{direction} {name} starts at {lsb}, expected {position}")
            position = lsb + width
        words = wrapper_words(wrapper_text, prefix)
        if position != 32 * len(words):
            errors.append(f"{direction} list covers {position} bits, the wrapper has {len(words)} words")
        if words != [f"{prefix}{i}" for i in range(len(words))]:
            errors.append(f"{prefix} words are not declared in order: {words}")

    # Word k carries bits 32k to 32k+31, reversed for the shim
    words = wrapper_words(wrapper_text, "din")
    expected = "{" + ", ".join("{<<{din%d}}" % i for i in reversed(range(len(words)))) + "}"
    if f"assign din = {expected};" not in wrapper_text:
        errors.append("din is not assembled from the reversed words, highest word first")
    for i in range(len(wrapper_words(wrapper_text, "dout"))):
        if f"assign dout{i} = {{<<{{dout[{32 * i + 31}:{32 * i}]}}}};" not in wrapper_text:
            errors.append(f"dout{i} does not carry dout[{32 * i + 31}:{32 * i}] reversed")
    return errors


@pytest.fixture(scope="module")
def sources():
    return WRAPPER.read_text(), TOP.read_text(), PORTS.read_text(), REGISTERS.read_text()


def test_list_matches_wrapper(sources):
    assert check(*sources) == []


def test_every_top_port_is_listed(sources):
    wrapper, top, ports, registers = sources
    listed = {line.split()[1] for line in ports.splitlines()}
    assert {name for _, name, _ in top_ports(top)} - set(SPI_TIES) - {"miso"} <= listed
    assert len(top_ports(top)) == 30


def test_swapped_lines_fail(sources):
    wrapper, top, ports, registers = sources
    lines = ports.splitlines()
    first, second = lines[1].split(), lines[2].split()
    first[3], second[3] = second[3], first[3]
    lines[1], lines[2] = " ".join(first), " ".join(second)
    assert check(wrapper, top, "\n".join(lines), registers)


def test_missing_line_fails(sources):
    wrapper, top, ports, registers = sources
    lines = [line for line in ports.splitlines() if not line.startswith("in therm ")]
    assert any("therm" in error for error in check(wrapper, top, "\n".join(lines), registers))


def test_wrong_width_fails(sources):
    wrapper, top, ports, registers = sources
    garbled = ports.replace("out fine 9 ", "out fine 8 ")
    assert any("fine" in error for error in check(wrapper, top, garbled, registers))


def test_garbled_line_fails(sources):
    wrapper, top, ports, registers = sources
    assert check(wrapper, top, ports + "in clk_div one 0\n", registers)


def test_wrapper_word_order_is_checked(sources):
    wrapper, top, ports, registers = sources
    garbled = wrapper.replace("{<<{din1}}, {<<{din0}}", "{<<{din0}}, {<<{din1}}")
    assert garbled != wrapper
    assert check(garbled, top, ports, registers)


def test_preset_in_wrong_place_fails(sources):
    wrapper, top, ports, registers = sources
    garbled = wrapper.replace("u_registers.stored_bank       = din[81:76]", "u_registers.stored_bank       = din[82:77]")
    assert garbled != wrapper
    assert any("stored_bank" in error for error in check(garbled, top, ports, registers))


def test_preset_of_unknown_field_fails(sources):
    wrapper, top, ports, registers = sources
    garbled = wrapper.replace("u_registers.p_limit ", "u_registers.limit ")
    assert garbled != wrapper
    assert check(garbled, top, ports, registers)


def test_spi_pins_left_active_fail(sources):
    wrapper, top, ports, registers = sources
    garbled = wrapper.replace(".csb             (1'b1)", ".csb             (1'b0)")
    assert garbled != wrapper
    assert any("csb" in error for error in check(garbled, top, ports, registers))
