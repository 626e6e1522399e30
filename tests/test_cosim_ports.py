"""d_cosim port list against its wrapper"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "logic" / "avert_cosim.sv"
TOP = ROOT / "logic" / "avert_logic.sv"
PORTS = ROOT / "logic" / "cosim_ports.txt"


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


def wrapper_words(text, prefix):
    match = re.search(rf"(?:input|output)\s+logic\s+\[31:0\]\s+({prefix}\d+(?:\s*,\s*{prefix}\d+)*)", text)
    return [word.strip() for word in match.group(1).split(",")] if match else []


def check(wrapper_text, top_text, ports_text):
    errors = []
    listed = []
    for number, line in enumerate(ports_text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("in", "out") or not all(f.isdigit() for f in fields[2:]):
            errors.append(f"line {number} is not 'in|out NAME WIDTH LSB_INDEX': {line!r}")
            continue
        listed.append((fields[0], fields[1], int(fields[2]), int(fields[3])))

    # Every top port is wired once, with its width
    connections = wrapper_connections(wrapper_text)
    wired = {(d, n): (w, l) for d, n, w, l in connections}
    if len(wired) != len(connections):
        errors.append("a port is wired twice in the wrapper")
    for direction, name, width in top_ports(top_text):
        if (direction, name) not in wired:
            errors.append(f"{name} is not wired in the wrapper")
        elif wired[(direction, name)][0] != width:
            errors.append(f"{name} is {width} bits in avert_logic, {wired[(direction, name)][0]} in the wrapper")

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
    return WRAPPER.read_text(), TOP.read_text(), PORTS.read_text()


def test_list_matches_wrapper(sources):
    assert check(*sources) == []


def test_every_top_port_is_listed(sources):
    wrapper, top, ports = sources
    listed = {line.split()[1] for line in ports.splitlines()}
    assert {name for _, name, _ in top_ports(top)} <= listed
    assert len(top_ports(top)) == 39


def test_swapped_lines_fail(sources):
    wrapper, top, ports = sources
    lines = ports.splitlines()
    first, second = lines[1].split(), lines[2].split()
    first[3], second[3] = second[3], first[3]
    lines[1], lines[2] = " ".join(first), " ".join(second)
    assert check(wrapper, top, "\n".join(lines))


def test_missing_line_fails(sources):
    wrapper, top, ports = sources
    lines = [line for line in ports.splitlines() if not line.startswith("in therm ")]
    assert any("therm" in error for error in check(wrapper, top, "\n".join(lines)))


def test_wrong_width_fails(sources):
    wrapper, top, ports = sources
    garbled = ports.replace("out fine 9 ", "out fine 8 ")
    assert any("fine" in error for error in check(wrapper, top, garbled))


def test_garbled_line_fails(sources):
    wrapper, top, ports = sources
    assert check(wrapper, top, ports + "in clk_div one 0\n")


def test_wrapper_word_order_is_checked(sources):
    wrapper, top, ports = sources
    garbled = wrapper.replace("{<<{din1}}, {<<{din0}}", "{<<{din0}}, {<<{din1}}")
    assert garbled != wrapper
    assert check(garbled, top, ports)
