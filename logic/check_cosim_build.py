#!/usr/bin/env python3
"""Check the d_cosim port order"""

import pathlib
import re
import sys


def shim_ports(header):
    return re.findall(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", header.read_text())


def main():
    obj_dir, wrapper, ports = (pathlib.Path(arg) for arg in sys.argv[1:4])
    text = wrapper.read_text()
    total = {"in": 0, "out": 0}
    for line in ports.read_text().splitlines():
        direction, _, width, _ = line.split()
        total[direction] += int(width)

    failures = 0
    for direction, header, prefix in (("in", "inputs.h", "din"), ("out", "outputs.h", "dout")):
        declared = re.search(rf"(?:input|output)\s+logic\s+\[31:0\]\s+({prefix}\d+(?:,\s*{prefix}\d+)*)", text)
        words = [w.strip() for w in declared.group(1).split(",")] if declared else []
        expected = [(f"{prefix}{i}", "31", "0") for i in range(len(words))]

        # Verilator must keep the words in declaration order
        found = shim_ports(obj_dir / header)
        ok = found == expected and words and total[direction] == 32 * len(words)
        failures += not ok
        print(f"{'PASS' if ok else 'FAIL'} {header}: {len(found)} words, {total[direction]} bits listed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
