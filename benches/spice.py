"""Avert bench runner: corner setting and ngspice runs"""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

import run_cache

ROOT = pathlib.Path(__file__).resolve().parents[1]
# Finished runs kept with the build, so that a run of the same deck on the same cells is not simulated again
RUNS = run_cache.Store(ROOT / "build/runs")
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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
        # runs taken from the store: {name: folder of the run that simulated it}
        self.reused = {}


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
    """Run one deck in the bench folder, or take the stored run of the same deck and cells; returns the log text"""
    folder = setting.folder
    deck = folder / f"{name}.sp"
    text = (f"* {name} at {setting.corner}\n.include \"{setting.header}\"\n.include \"{setting.netlist}\"\n"
            f".include \"{ROOT / 'benches/integration.spice'}\"\n{body}\n.end\n")
    deck.write_text(text)
    try:
        key, files = run_cache.run_key(text, folder, setting.netlist, ROOT)
    except run_cache.CacheError as why:
        say(f"{name}: not kept for reuse, {why}")
        return simulate(setting, name)
    with RUNS.hold(key):
        found = RUNS.fetch(key, folder, name, files)
        if found is not None:
            log, origin = found
            setting.cpu[name] = (0.0, time_points(log))
            setting.reused[name] = origin
            say(f"{name}: reused the stored run of the same deck and cells from {origin} (key {key[:12]})")
            return log
        log = simulate(setting, name)
        RUNS.keep(key, folder, name, files, str(folder))
        return log


def time_points(log):
    """Transient time points that an ngspice log reports, or None"""
    points = re.search(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)", log)
    return int(points[1]) if points else None


def simulate(setting, name):
    """Simulate the deck name.sp in the bench folder"""
    folder = setting.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    started = time.monotonic()
    say(f"running {name}")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        # this child's own CPU time, as runs go on side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    setting.cpu[name] = (cpu, time_points(text))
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
