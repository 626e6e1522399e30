"""Device terminals and voltage stress"""

import re

import numpy as np

from measure import MeasureError

# Model card limits of the kit's devices, by terminal pair
LV_MOS = {("g", "s"): 1.6, ("g", "d"): 1.6, ("g", "b"): 1.6, ("d", "s"): 1.6, ("d", "b"): 1.6, ("s", "b"): 1.6}
HV_MOS = {("g", "s"): 3.0, ("g", "d"): 3.0, ("g", "b"): 3.0, ("d", "s"): 3.0, ("d", "b"): 1.6, ("s", "b"): 1.6}
NPN = {("b", "e"): 1.6, ("b", "c"): 5.1, ("c", "e"): 1.6}
LIMITS = {
    "sg13_lv_nmos": (("d", "g", "s", "b"), LV_MOS),
    "sg13_lv_pmos": (("d", "g", "s", "b"), LV_MOS),
    "sg13_hv_nmos": (("d", "g", "s", "b"), HV_MOS),
    "sg13_hv_pmos": (("d", "g", "s", "b"), HV_MOS),
    "npn13g2": (("c", "b", "e", "bn"), NPN),
}


def logical_lines(text):
    """Lines with continuations joined, comment lines and end-of-line comments dropped"""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _logical_lines(text):
    """Logical lines in lower case"""
    return [line.lower() for line in logical_lines(text)]


def split_words(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|\S)+", line)


def read_subcircuits(text):
    """{name: (ports, [(instance, nodes, subcircuit)])} for every .subckt in the text"""
    found, inside = {}, None
    for line in _logical_lines(text):
        words = split_words(line)
        if words[0] == ".subckt":
            if inside is not None:
                raise MeasureError(f"nested .subckt {words[1]} inside {inside}")
            inside = words[1]
            found[inside] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0].startswith(".ends"):
            inside = None
        elif inside is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            found[inside][1].append((words[0], plain[:-1], plain[-1]))
    if inside is not None:
        raise MeasureError(f".subckt {inside} has no .ends")
    return found


def flatten(instances, subcircuits):
    """[(path, kind, {terminal: node})] of every kit device under the top-level instances

    instances holds (name, nodes, subcircuit) as written at the top level. Node names follow ngspice:
    an inner node of instance x1 inside xtop is xtop.x1.node, and ports take the parent's node.
    """
    devices = []

    def walk(name, nodes, kind, prefix, outer):
        path = prefix + name
        if kind in LIMITS:
            terminals, _ = LIMITS[kind]
            if len(nodes) != len(terminals):
                raise MeasureError(f"{path}: {kind} has {len(nodes)} nodes, {len(terminals)} expected")
            devices.append((path, kind, dict(zip(terminals, (outer(node) for node in nodes)))))
            return
        if kind not in subcircuits:
            return
        ports, inner = subcircuits[kind]
        if len(ports) != len(nodes):
            raise MeasureError(f"{path}: {kind} has {len(ports)} ports, {len(nodes)} given")
        mapping = dict(zip(ports, (outer(node) for node in nodes)))

        def local(node):
            if node in ("0", "gnd!"):
                return node
            return mapping.get(node, f"{path}.{node}")

        for child, child_nodes, child_kind in inner:
            walk(child, child_nodes, child_kind, path + ".", local)

    for name, nodes, kind in instances:
        walk(name.lower(), [node.lower() for node in nodes], kind.lower(), "", lambda node: node)
    return devices


def margins(devices, voltages):
    """[(margin, path, pair, worst volts)] for every limited pair, smallest margin first

    voltages maps a node name to its waveform; node 0 is ground.
    """
    found = []
    for path, kind, terminals in devices:
        _, limits = LIMITS[kind]
        for (first, second), limit in limits.items():
            try:
                one = np.asarray(voltages[terminals[first]]) if terminals[first] != "0" else 0.0
                other = np.asarray(voltages[terminals[second]]) if terminals[second] != "0" else 0.0
            except KeyError as missing:
                raise MeasureError(f"{path}: no waveform for node {missing.args[0]}") from None
            difference = np.abs(np.asarray(one - other, dtype=float))
            if difference.size == 0 or not np.all(np.isfinite(difference)):
                raise MeasureError(f"{path}: waveform of {first}-{second} is empty or not finite")
            worst = float(np.max(difference))
            found.append((limit - worst, path, f"v{first}{second}", worst))
    if not found:
        raise MeasureError("no kit device was found, so no stress figure")
    return sorted(found)


def nodes_of(devices):
    return sorted({node for _, _, terminals in devices for node in terminals.values() if node != "0"})
