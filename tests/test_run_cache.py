"""Keys and store of reused ngspice runs"""

import pathlib

import pytest

import run_cache

CELLS = """* cells
.param global=1
.subckt top a b
xinner a b inner
.ends
.subckt inner a b
r1 a b 1k
.ends
.subckt spare a b
r1 a b 2k
.ends
"""

BODY = """xdut in out top
.control
tran 1p 1n
write run.raw v(out)
.endc
"""


def deck(folder, cells, body=BODY, extra=""):
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(".temp 27\n" + extra)
    return f'* run\n.include "{folder / "header.spice"}"\n.include "{folder / "cells.spice"}"\n{body}.end\n'


def key(folder, cells, body=BODY, extra="", root=None):
    text = deck(folder, cells, body, extra)
    return run_cache.run_key(text, folder, folder / "cells.spice", root or folder)


def test_key_follows_used_cells_only(tmp_path):
    first, files = key(tmp_path, CELLS)
    assert files == ["run.raw"]
    # an unused cell changes nothing
    assert key(tmp_path, CELLS.replace("r1 a b 2k", "r1 a b 3k"))[0] == first
    # a cell under the instantiated one changes the key, as do the netlist's own lines and the header
    assert key(tmp_path, CELLS.replace("r1 a b 1k", "r1 a b 1.1k"))[0] != first
    assert key(tmp_path, CELLS.replace("global=1", "global=2"))[0] != first
    assert key(tmp_path, CELLS, extra=".option seed=2\n")[0] != first
    # and so does the deck's own text
    assert key(tmp_path, CELLS, BODY.replace("1n", "2n"))[0] != first


def test_key_names_the_root_as_root(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    at = lambda root: BODY.replace("tran", f"echo {root}/benches\ntran")
    assert key(one, CELLS, at(one), root=one)[0] == key(two, CELLS, at(two), root=two)[0]
    # a path that is not under the root stays in the key
    assert key(one, CELLS, at(one), root=one)[0] != key(two, CELLS, at(one), root=two)[0]


def test_unkeyed_decks_fail(tmp_path):
    with pytest.raises(run_cache.CacheError, match="outside its includes"):
        key(tmp_path, CELLS, "a1 [in] [out] cosim\n.model cosim d_cosim simulation=\"x.so\"\n" + BODY)
    with pytest.raises(run_cache.CacheError, match="writes no file"):
        key(tmp_path, CELLS, BODY.replace("write run.raw v(out)\n", ""))
    with pytest.raises(run_cache.CacheError, match="outside its folder"):
        key(tmp_path, CELLS, BODY.replace("write run.raw", "write ../run.raw"))
    with pytest.raises(run_cache.CacheError, match="does not keep"):
        key(tmp_path, CELLS, BODY.replace("tran 1p 1n", "tran 1p 1n\necho $&x > table.txt"))
    with pytest.raises(run_cache.CacheError, match="not a file"):
        run_cache.run_key('.include "missing.spice"\n', tmp_path, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(run_cache.CacheError, match="no .ends"):
        key(tmp_path, CELLS + ".subckt open a\n")


def test_store_gives_back_what_it_kept(tmp_path):
    store = run_cache.Store(tmp_path / "store")
    run, other = tmp_path / "run", tmp_path / "other"
    run.mkdir()
    other.mkdir()
    (run / "deck.log").write_text("Transient timepoints = 12\n")
    (run / "run.raw").write_bytes(b"\x00\x01raw")
    with store.hold("k"):
        assert store.fetch("k", other, "deck", ["run.raw"]) is None
        store.keep("k", run, "deck", ["run.raw"], str(run))
    with store.hold("k"):
        log, origin = store.fetch("k", other, "deck", ["run.raw"])
    assert log == "Transient timepoints = 12\n" and origin == str(run)
    assert (other / "run.raw").read_bytes() == b"\x00\x01raw"
    assert (other / "deck.log").read_text() == log
    # a key that was never kept is no run
    with store.hold("j"):
        assert store.fetch("j", other, "deck", ["run.raw"]) is None
