"""Deck writers of the loop bench"""

import threading
import types

from loop_decks import ROOT, chip_deck, link_library, reference_deck
from spice import read_ports


def test_runs_side_by_side_link_the_library_once_each(tmp_path):
    target = tmp_path / "library.so"
    target.write_text("logic")
    link = tmp_path / "bench" / "library.so"
    link.parent.mkdir()
    errors = []

    def make_links():
        try:
            for _ in range(200):
                link_library(link, target)
        except OSError as error:
            errors.append(error)

    threads = [threading.Thread(target=make_links) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert errors == []
    assert link.resolve() == target.resolve()


def chip_setting(folder):
    target = folder / "library.so"
    target.write_text("logic")
    return types.SimpleNamespace(vdd=1.2, vcc=2.5, folder=folder, cosim=target, cells="",
                                 ports=read_ports(ROOT / "logic/cosim_ports.txt"))


def reference_loads(deck):
    """Device lines with a pin on the reference path"""
    nets = {"reference_source", "reference_pad", "ref"}
    return sorted(line for line in deck.split("\n") if line[:1] in ("X", "V") and nets & set(line.split()[1:]))


def test_reference_run_loads_ref_as_the_chip_deck_does(tmp_path):
    setting = chip_setting(tmp_path)
    chip, _ = chip_deck(setting, 36, 291, {"a": 0.709}, 6.5e-9, True, 80e-9, [], "ten_cycles")
    replica = reference_deck(setting, 6.5e-9, 7.1e-9)
    print("\n".join(reference_loads(replica)))
    assert len(reference_loads(replica)) == 5
    assert reference_loads(replica) == reference_loads(chip)


def test_detector_takes_the_reference_through_the_dither_cell(tmp_path):
    setting = chip_setting(tmp_path)
    chip, _ = chip_deck(setting, 36, 291, {"a": 0.709}, 6.5e-9, True, 80e-9, [], "ten_cycles")
    lines = {line.split()[0]: line.split() for line in chip.split("\n") if line[:1] in ("X", "A")}
    print(" ".join(lines["Xdither"]), "|", " ".join(lines["Xpfd"]))
    assert lines["Xdither"][1:5] == ["ref", "dither1", "dither0", "ref_pfd"]
    assert lines["Xpfd"][1:3] == ["ref_pfd", "clk_div"]
    assert lines["Xtspc"][2] == "ref"
    # each bit comes from its own dither_level output through a kit buffer
    for bit in (0, 1):
        assert lines[f"Adrive_dither_level_{bit}"][1:3] == [f"[q_dither_level_{bit}]", f"[dither{bit}_logic]"]
        assert lines[f"Xdrive_dither_level_{bit}"][1:3] == [f"dither{bit}", f"dither{bit}_logic"]
