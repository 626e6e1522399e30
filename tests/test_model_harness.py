"""Loop model harness"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import host, simulate  # noqa: E402
from model.evaluate import load_parameters  # noqa: E402


def test_wrapper_keeps_every_port(tmp_path):
    print("the wrapper has each port of avert_logic, with clk_div and mod_bit switched")
    text = simulate.write_wrapper(tmp_path).read_text()
    for direction, width, name in simulate.logic_ports():
        assert f".{name:14}" in text
    assert "free_run ? generated : clk_div" in text
    assert "free_run ? queued : mod_bit" in text


def test_wrapper_fails_without_a_driven_port(tmp_path, monkeypatch):
    print("a logic top without mod_bit cannot be wrapped")
    logic = tmp_path / "logic"
    logic.mkdir()
    source = (ROOT / "logic/avert_logic.sv").read_text()
    (logic / "avert_logic.sv").write_text("\n".join(line for line in source.splitlines() if " mod_bit," not in line))
    monkeypatch.setattr(simulate, "LOGIC", logic)
    with pytest.raises(RuntimeError):
        simulate.write_wrapper(tmp_path)


def test_host_gains_for_one_megahertz():
    print("P gain 2 zeta wn T / Kd and I gain (wn T)^2 / Kd at the hand parameters, and the P limit")
    params = load_parameters(ROOT / "tests/cases/model_tt_hand.json")
    values = host.settings(params)
    proportional = values["gain_p_mant"] / 2 ** values["gain_p_shift"]
    integral = values["gain_i_mant"] / 2 ** values["gain_i_shift"]
    assert proportional == pytest.approx(1.21, rel=0.04)
    assert integral == pytest.approx(6.75e-3, rel=0.04)
    assert values["p_limit"] == 20
    assert values["bank_step_fine"] == 137
    assert values["stored_bank"] == 36 and values["stored_fine"] == 290


def test_mantissa_stays_in_five_bits():
    for gain in (0.003, 0.05, 1.0, 1.9, 7.3):
        mantissa, shift = host.mantissa_shift(gain)
        assert 16 <= mantissa <= 31
        assert mantissa / 2 ** shift == pytest.approx(gain, rel=0.035)
