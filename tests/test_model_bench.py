"""Model bench's rows and exit status"""

import math
import pathlib
import sys
import types

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import model  # noqa: E402
from model.evaluate import Figures  # noqa: E402


def _run(monkeypatch, capsys, values, bounds):
    figures = Figures(values)
    figures.cases = ["case line"]
    figures.bounds = bounds
    monkeypatch.setitem(sys.modules, "model_fits", types.SimpleNamespace(measure=lambda setting: "fits"))
    monkeypatch.setattr(model, "evaluate", lambda params, folder: figures)
    measured = loop.run_model(types.SimpleNamespace(folder=pathlib.Path("unused"), cpu={}, reused={}))
    return measured, capsys.readouterr()


def test_unlocked_row_prints_its_bound_and_passes_the_run(monkeypatch, capsys):
    print("a lock row that never locked prints its lower bound, and the other rows still print")
    bound = "phase_lock_us 25 is a lower bound, because stored_phase0 did not lock in its 25 us"
    measured, out = _run(monkeypatch, capsys, {"phase_lock_us": 25.0, "jitter_ps": 1.1},
                         {"phase_lock_us": bound})
    assert measured
    assert "phase_lock_us = 25\n" in out.out and "jitter_ps = 1.1\n" in out.out
    assert bound in out.err


def test_row_without_figure_prints_nothing(monkeypatch, capsys):
    print("a row that could not be measured prints nothing and says so, and the other rows still print")
    measured, out = _run(monkeypatch, capsys, {"phase_lock_us": math.nan, "jitter_ps": 1.1}, {})
    assert not measured
    assert "phase_lock_us =" not in out.out and "jitter_ps = 1.1\n" in out.out
    assert "phase_lock_us has no figure" in out.err
