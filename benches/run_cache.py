"""Reuse of a finished ngspice run, as make reuses a target whose sources have not changed

A run is named by a key over all that it reads: its deck with every included file's text in place of the
include, the cells' subcircuits that the deck instantiates and every subcircuit under them, the cells
netlist's own top-level lines, the ngspice start-up file and ngspice's version. A run whose key is
stored gives back the log and the files that the deck writes, byte for byte; every other run simulates
and stores its result. The model bench and the loop bench's agreement fits run the same fits at a corner,
and a planted fault's copy of the project and its build runs them again with one cell patched: there only
the runs that instantiate the patched cell, or a cell under it, simulate again.

A deck that reads a file the key cannot name (a co-simulated library, a file source) is not stored.
"""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

from devices import logical_lines, split_words

FORMAT = "avert-run-cache 1"

# Deck text that reads files outside the includes
UNKEYED = re.compile(r"(?i)d_cosim|\bfile\s*=|\.so\b|\bsource\s|\bload\s")
# Control lines that write files other than by write or wrdata, which the store would not keep
OTHER_WRITES = re.compile(r"(?i)^(shell|snsave|hardcopy|wrs2p|fprint|(echo|print|eprint|eprvcd)\b.*>)")


class CacheError(Exception):
    """A deck that the cache cannot key"""


def _include_target(line):
    match = re.match(r"(?i)^\s*\.include\s+(\"[^\"]*\"|'[^']*'|\S+)\s*$", line)
    return match[1].strip("\"'") if match else None


def subcircuit_blocks(text):
    """({name: definition text}, top-level logical lines) of a netlist; names in lower case"""
    blocks, top, inside, current = {}, [], None, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise CacheError(f"nested .subckt {words[1]} inside {inside}")
            inside, current = words[1].lower(), [line]
        elif head.startswith(".ends"):
            if inside is None:
                raise CacheError(".ends without .subckt")
            current.append(line)
            blocks[inside] = "\n".join(current)
            inside = None
        elif inside is not None:
            current.append(line)
        else:
            top.append(line)
    if inside is not None:
        raise CacheError(f".subckt {inside} has no .ends")
    return blocks, top


def instantiated(lines):
    """Subcircuit names of the X lines among logical lines"""
    names = set()
    for line in lines:
        words = split_words(line)
        if words and words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if plain:
                names.add(plain[-1].lower())
    return names


def used_cells(deck_lines, cells_text):
    """Definitions of the cells that the deck's lines instantiate, with every cell under them, and the
    cells netlist's top-level lines"""
    blocks, top = subcircuit_blocks(cells_text)
    own, _ = subcircuit_blocks("\n".join(deck_lines))
    wanted = instantiated(deck_lines) | {name for block in own.values() for name in instantiated(block.split("\n"))}
    found, queue = {}, sorted(wanted)
    while queue:
        name = queue.pop()
        if name in found or name not in blocks:
            continue
        found[name] = blocks[name]
        queue.extend(sorted(instantiated(blocks[name].split("\n")[1:-1]) - set(found)))
    return "\n".join(top + [found[name] for name in sorted(found)])


def expand(text, folder, netlist, root, seen=()):
    """The deck's logical lines with each include replaced by its file's lines; the cells netlist's include
    is marked and returned apart, so that only the cells in use enter the key"""
    lines, cells = [], None
    for line in logical_lines(text):
        target = _include_target(line)
        if target is None:
            lines.append(line.replace(str(root), "$ROOT"))
            continue
        path = (folder / target).resolve()
        if path == netlist.resolve():
            lines.append(".include <cells>")
            cells = path.read_text()
            continue
        if path in seen:
            raise CacheError(f"{path} includes itself")
        if not path.is_file():
            raise CacheError(f"the include {target} is not a file")
        inner, inner_cells = expand(path.read_text(), path.parent, netlist, root, seen + (path,))
        if inner_cells is not None:
            cells = inner_cells
        lines += [f".include <{path.name}>"] + inner
    return lines, cells


def start_up_text(folder, root):
    """Text of the ngspice start-up files that a run in the folder reads, the project root named as $ROOT"""
    places = [os.environ.get("SPICE_USERINIT_DIR"), str(folder), os.environ.get("HOME")]
    parts = []
    for place in places:
        if place:
            path = pathlib.Path(place) / ".spiceinit"
            if path.is_file():
                parts.append(f"{place == str(folder)} " + path.read_text().replace(str(root), "$ROOT"))
    return "\n".join(parts)


_VERSION = None


def ngspice_version():
    global _VERSION
    if _VERSION is None:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        _VERSION = done.stdout.strip()
        if done.returncode != 0 or "ngspice" not in _VERSION.lower():
            raise CacheError(f"ngspice --version gave {done.returncode}: {_VERSION[:80]!r}")
    return _VERSION


def written_files(lines):
    """Files that the deck's control lines write, in the deck's folder"""
    files = []
    for line in lines:
        match = re.match(r"(?i)^(write|wrdata)\s+(\S+)", line)
        if match:
            files.append(match[2])
    return files


def run_key(deck_text, folder, netlist, root):
    """(key, files the deck writes), or CacheError for a deck that reads what the key cannot name"""
    lines, cells = expand(deck_text, folder, netlist, root)
    if cells is None:
        raise CacheError("the deck does not include the cells netlist")
    body = "\n".join(lines)
    if UNKEYED.search(body):
        raise CacheError("the deck reads files outside its includes")
    for line in lines:
        if OTHER_WRITES.match(line):
            raise CacheError(f"the deck writes a file the store does not keep: {line[:40]}")
    files = written_files(lines)
    if not files:
        raise CacheError("the deck writes no file")
    for file in files:
        if "/" in file or file.startswith("."):
            raise CacheError(f"the deck writes {file} outside its folder")
    digest = hashlib.sha256()
    for part in (FORMAT, ngspice_version(), start_up_text(folder, root), body, used_cells(lines, cells)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest(), files


class Store:
    """Stored runs under a folder, one at a time for each key"""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)

    def hold(self, key):
        """An exclusive lock on the key, held while the run is looked up, simulated and stored"""
        self.folder.mkdir(parents=True, exist_ok=True)
        stream = open(self.folder / f"{key}.lock", "w")
        fcntl.flock(stream, fcntl.LOCK_EX)
        return stream

    def fetch(self, key, folder, name, files):
        """(the stored log's text, the run that stored it) after copying the stored files into folder, or None"""
        entry = self.folder / key
        if not (entry / "complete").is_file():
            return None
        for file in files:
            shutil.copyfile(entry / file, folder / file)
        log = (entry / "log").read_text(errors="replace")
        (folder / f"{name}.log").write_text(log)
        return log, (entry / "complete").read_text().strip()

    def keep(self, key, folder, name, files, origin):
        """Store the log and the written files of a finished run"""
        staging = pathlib.Path(tempfile.mkdtemp(dir=self.folder, prefix=f".{key[:12]}."))
        for file in files:
            shutil.copyfile(folder / file, staging / file)
        shutil.copyfile(folder / f"{name}.log", staging / "log")
        (staging / "complete").write_text(origin + "\n")
        target = self.folder / key
        if target.exists():
            shutil.rmtree(target)
        os.rename(staging, target)
