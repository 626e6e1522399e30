"""Simulator output readers"""

import re

import numpy as np

from measure import MeasureError


def read_raw(path):
    """{vector name: array} from an ngspice binary raw file of one real analysis"""
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags):\s*(.*)$", header))
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data is not read here")
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no variable or point count") from None
    listing = header.split("\nVariables:", 1)[1].strip().split("\n")
    names = [line.split()[1].lower() for line in listing[:variables]]
    if len(names) != variables:
        raise MeasureError(f"{path}: {len(names)} variables listed, {variables} declared")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < variables * points:
        raise MeasureError(f"{path}: {body.size} values, {variables * points} expected (run cut short?)")
    table = body[: variables * points].reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}


def node_voltage(vectors, node):
    """The waveform of a node, named as ngspice saves it: v(node) or node"""
    for key in (node.lower(), f"v({node.lower()})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"no waveform saved for node {node}")


def read_vcd(path):
    """{signal: [(time in seconds, 0 or 1)]} from a VCD of single-bit signals"""
    with open(path) as stream:
        text = stream.read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    unit = int(scale[1]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[scale[2]]
    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)(?:\s+\[\d+\])?\s+\$end", text):
        codes[code] = name.lower()
    if not codes:
        raise MeasureError(f"{path}: no single-bit signal declared")
    changes = {name: [] for name in codes.values()}
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError(f"{path}: no $enddefinitions")
    time = 0.0
    for word in body[1].split():
        if word.startswith("#"):
            time = int(word[1:]) * unit
        elif word[0] in "01xzXZ" and word[1:] in codes:
            if word[0] in "xzXZ":
                changes[codes[word[1:]]].append((time, None))
            else:
                changes[codes[word[1:]]].append((time, int(word[0])))
        elif word.startswith("$"):
            continue
        else:
            raise MeasureError(f"{path}: cannot read {word!r}")
    return changes


def level_at(changes, time):
    """The value of a signal just before the given time"""
    value = None
    for when, level in changes:
        if when >= time:
            break
        value = level
    if value is None:
        raise MeasureError(f"signal has no known value before {time:.4g} s")
    return value


def bus_at(changes, names, time, signed=False):
    """Integer of a bus (names LSB first) just before the given time"""
    word = sum(level_at(changes[name], time) << index for index, name in enumerate(names))
    if signed and word >= 1 << (len(names) - 1):
        word -= 1 << len(names)
    return word
