"""Loop model harness"""

import dataclasses
import importlib
import math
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


def test_recentre_start_crosses_inside_the_range():
    print("the re-centring cases start 32 codes short of the threshold and cross it inside -40 to 125 C")
    evaluate = importlib.import_module("model.evaluate")
    params = load_parameters(ROOT / "tests/cases/model_tt_hand.json")
    start = evaluate.recentre_start(params)
    assert start["bank"] == 35 and start["fine"] == 448 and start["hold_code"] == 478
    assert start["ramp_c_per_us"] > 0 and start["trim_c"] == start["temp_c"]

    # At -30 ppm/C and 122.5 kHz a code, 1.18 codes a degree: the 32 codes from 447.5 to 479.5 take 27.2 C
    assert start["expected_c"] - start["temp_c"] == pytest.approx(32 / (4.8e9 * 30e-6 / 122.5e3), rel=0.01)
    assert -40 <= start["temp_c"] < start["expected_c"] <= 125
    assert evaluate.fine_for(params, 35, start["temp_c"]) == pytest.approx(447.5, abs=0.01)


def test_recentre_start_cools_from_a_hot_trim():
    print("from a trim at 125 C the ramp cools, and the code falls to the low threshold")
    evaluate = importlib.import_module("model.evaluate")
    params = dataclasses.replace(load_parameters(ROOT / "tests/cases/model_tt_hand.json"), temp_c=125.0)
    start = evaluate.recentre_start(params)
    assert start["ramp_c_per_us"] < 0 and start["hold_code"] == 34
    assert -40 <= start["expected_c"] < start["temp_c"] <= 125


def test_recentre_start_fails_without_a_crossing():
    print("a DCO that drifts too little to cross the threshold inside the range gives no start")
    evaluate = importlib.import_module("model.evaluate")
    params = dataclasses.replace(load_parameters(ROOT / "tests/cases/model_tt_hand.json"), dco_tc_ppm_per_c=-1.0)
    with pytest.raises(ValueError):
        evaluate.recentre_start(params)
    jobs = [job for job in evaluate.holdover_jobs(params) if job["name"].startswith("recentre_")]
    assert len(jobs) == 4 and all(job["error"] for job in jobs)


def test_sessions_keep_every_job_once():
    print("the sessions hold every case once, unchanged, and share the simulated time out evenly")
    evaluate = importlib.import_module("model.evaluate")
    params = load_parameters(ROOT / "tests/cases/model_tt_hand.json")
    jobs = evaluate.loop_jobs(params) + evaluate.holdover_jobs(params)
    for count in (2, 4):
        sessions = evaluate._sessions(params, count)
        shared = [job for share in sessions.values() for job in share]
        assert len(sessions) == count
        assert sorted(job["name"] for job in shared) == sorted(job["name"] for job in jobs)
        assert all(job == next(other for other in jobs if other["name"] == job["name"]) for job in shared)
        loads = [sum(evaluate.simulated_s(job) for job in share) for share in sessions.values()]
        longest = max(evaluate.simulated_s(job) for job in jobs)
        assert max(loads) <= max(longest, sum(loads) / count) + longest


def test_stored_setpoint_follows_the_trim_temperature():
    print("a setpoint trimmed 50 C away holds the bridge's drifted balance, and the nominal one without a trim")
    params = dataclasses.replace(load_parameters(ROOT / "tests/cases/model_tt_hand.json"), bridge_tc_ppm_per_c=40.0)
    balance = params.bridge_balance_hz * (1 + 40e-6 * 50)
    assert host.bit_mean(params, balance, params.temp_c + 50) == pytest.approx(params.modulator_offset, abs=1e-12)
    assert host.bit_mean(params, params.bridge_balance_hz) == pytest.approx(params.modulator_offset, abs=1e-12)
    hot = host.settings(params, trim_c=params.temp_c + 50)["stored_setpoint"]
    assert hot != host.settings(params)["stored_setpoint"]


def _chain_results(not_run):
    event = {"holdover_ppm": 120.0, "holdover_step_pct": 0.05, "relocked": True, "phase_lock_us": 2.0,
             "entered_mode": 5}
    return {"chain": {"learned": True, "restarts": 2, "not_run": not_run,
                      "events": {"first": dict(event), "second": dict(event, holdover_ppm=340.0)}}}


def test_stopped_chain_leaves_its_rows_without_figure(tmp_path):
    evaluate = importlib.import_module("model.evaluate")
    jobs = [{"kind": "holdover_chain", "name": "chain", "events": [{"name": "first"}, {"name": "second"}]}]
    params = type("Params", (), {"sources": {}, "phase_noise_dbc_hz": {}})()
    whole = evaluate.figures_from(params, _chain_results([]), tmp_path, jobs)
    assert whole["holdover_ppm"] == 340.0
    stopped = evaluate.figures_from(params, _chain_results(["third", "fourth"]), tmp_path, jobs)
    assert math.isnan(stopped["holdover_ppm"]) and math.isnan(stopped["holdover_step_pct"])
    assert any("third, fourth did not run" in line for line in stopped["cases"])


def test_lock_rows_keep_the_acquisition_condition_apart():
    print("phase_lock takes the stored, trimmed acquisitions alone; relocks, new part, ramp and the rest have rows of their own")
    evaluate = importlib.import_module("model.evaluate")
    params = load_parameters(ROOT / "tests/cases/model_tt_hand.json")
    rows = {job["name"]: evaluate.lock_row(job) for job in evaluate.loop_jobs(params) if job["kind"] == "acquire"}
    assert {name for name, row in rows.items() if row == "phase_lock_us"} == (
        {f"stored_phase{seed}" for seed in range(8)} | {"bank_one_up", "bank_one_down", "bank_edge"})
    assert rows["new_part"] == "new_part_lock_us"
    assert rows["temperature_ramp"] == "ramp_lock_us"
    assert {name for name, row in rows.items() if row == "off_trim_lock_us"} == {
        "fine_low_end_cold", "fine_high_end_hot", "reference_at_enable"}
    assert rows["loss_in_pull_in"] is None and rows["loss_in_coarse"] is None
    chain = next(job for job in evaluate.holdover_jobs(params) if job["kind"] == "holdover_chain")
    assert "phase_relock_us" in evaluate.rows_of(chain) and "phase_lock_us" not in evaluate.rows_of(chain)


def test_relock_feeds_its_own_row(tmp_path):
    evaluate = importlib.import_module("model.evaluate")
    jobs = [{"kind": "holdover_chain", "name": "chain", "events": [{"name": "first"}, {"name": "second"}]}]
    params = type("Params", (), {"sources": {}, "phase_noise_dbc_hz": {}})()
    results = _chain_results([])
    results["chain"]["events"]["second"]["phase_lock_us"] = 12.5
    figures = evaluate.figures_from(params, results, tmp_path, jobs)
    assert figures["phase_relock_us"] == 12.5
    assert math.isnan(figures["phase_lock_us"])


def _acquire_result(locked_at, length_us=60.0):
    times = [k * 1e-6 for k in range(int(length_us) + 1)]
    modes = [1] * 35 + [3] * (len(times) - 35)
    locked = [int(locked_at is not None and time >= locked_at) for time in times]
    return {"times": times, "frequencies": [4.8e9] * len(times), "modes": modes, "locked": locked,
            "reference_s": 35e-6, "banks": [36] * len(times)}


@pytest.mark.parametrize("order", [("slow", "short"), ("short", "slow")])
def test_unlocked_case_gives_its_row_a_lower_bound(tmp_path, order):
    print("a lock row with an unlocked case takes the longest unlocked case's length, either way round")
    evaluate = importlib.import_module("model.evaluate")
    jobs = [{"kind": "acquire", "name": name, "reference_s": 35e-6} for name in ("locks",) + order]
    params = type("Params", (), {"sources": {}, "phase_noise_dbc_hz": {}})()
    results = {"locks": _acquire_result(40e-6), "slow": _acquire_result(None, 60.0),
               "short": _acquire_result(None, 50.0)}
    figures = evaluate.figures_from(params, results, tmp_path, jobs)
    assert figures["off_trim_lock_us"] == pytest.approx(25.0)
    assert "slow did not lock" in figures["bounds"]["off_trim_lock_us"]
    assert "2 of 3 cases" in figures["bounds"]["off_trim_lock_us"]

    # Every case locked: the worst time stands and no bound is given
    results = {name: _acquire_result(at) for name, at in (("locks", 40e-6), ("slow", 44e-6), ("short", 39e-6))}
    figures = evaluate.figures_from(params, results, tmp_path, jobs)
    assert figures["off_trim_lock_us"] == pytest.approx(9.0)
    assert figures["bounds"] == {}


def test_unlocked_relock_gives_its_row_a_lower_bound(tmp_path):
    evaluate = importlib.import_module("model.evaluate")
    jobs = [{"kind": "holdover_chain", "name": "chain", "events": [{"name": "first"}, {"name": "second"}]}]
    params = type("Params", (), {"sources": {}, "phase_noise_dbc_hz": {}})()
    results = _chain_results([])
    results["chain"]["events"]["second"].update(relocked=False, phase_lock_us=math.inf, lock_bound_us=150.0)
    figures = evaluate.figures_from(params, results, tmp_path, jobs)
    assert figures["phase_relock_us"] == 150.0
    assert "second did not lock" in figures["bounds"]["phase_relock_us"]

    # An unlocked case without its length leaves the row with no figure
    del results["chain"]["events"]["second"]["lock_bound_us"]
    figures = evaluate.figures_from(params, results, tmp_path, jobs)
    assert math.isnan(figures["phase_relock_us"]) and "phase_relock_us" not in figures["bounds"]
