import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import march_sim  # noqa: E402

METRICS = ("snm_q0", "snm_q1", "wtrip_w0", "wtrip_w1", "tm_wtrip_w0", "tm_wtrip_w1")
NOMINAL = {"snm_q0": 0.3, "snm_q1": 0.3, "wtrip_w0": 0.6, "wtrip_w1": 0.6,
           "tm_wtrip_w0": 0.3, "tm_wtrip_w1": 0.3}
WEAK = {"snm_q0": 0.5, "snm_q1": 0.5, "wtrip_w0": 0.05, "wtrip_w1": 0.05,
        "tm_wtrip_w0": -0.2, "tm_wtrip_w1": -0.2}

GOOD_CASE = """
[[case]]
name = "good"
seed = 1
test_mode = false
checkerboard = true
fail = false
"""
STUCK_CASE = """
[[case]]
name = "stuck"
seed = 2
test_mode = false
checkerboard = false
stuck = [{address = 7, bit = 3, value = 0}]
fail = true
fail_addr = 7
fail_bit = {bit}
"""


def linear_model(tmp_path):
    """A linear model in which every cell is the nominal one."""
    data = {"conditions": {"corner": "tt", "vdd": 1.62, "temp": 27},
            "thresholds": [{"sigma": 0.01}] * 6,
            "metrics": {m: {"nominal": NOMINAL[m], "first": [0.0] * 6, "second": [0.0] * 6}
                        for m in METRICS},
            "weak": {"pass_gate_shift": 0.6, "metrics": WEAK}}
    path = tmp_path / "linear_model.json"
    path.write_text(json.dumps(data))
    return path


def cases_file(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def result(fail=False, address=0, bit=0, cycles=161, violations=(), status=(), timeout=False):
    return {"fail": fail, "address": address, "bit": bit, "cycles": cycles, "timeout": timeout,
            "violations": list(violations), "status": list(status)}


# CASES
def test_every_committed_case_agrees_with_the_reference_march(tmp_path):
    linear = march_sim.macro_cells.load(linear_model(tmp_path))
    cases = march_sim.load_cases(march_sim.CASES)
    assert len(cases) >= 15
    for case in cases:
        model = march_sim.build_macro(case, linear)
        outcome = march_sim.march.run_march(model, case["test_mode"], case["checkerboard"],
                                            march_sim.period_of(case))
        want = (True, case["fail_addr"], case["fail_bit"]) if case["fail"] else (False, None, None)
        assert tuple(outcome[:3]) == want, case["name"]
        assert model.violations == [], case["name"]


def test_committed_cases_cover_every_kind_of_fault():
    cases = march_sim.load_cases(march_sim.CASES)
    for key in ("weak", "stuck", "transition", "coupling", "alias"):
        assert any(key in case for case in cases), key
    plain = {"name", "seed", "test_mode", "checkerboard", "fail", "period_ns"}
    good = [(c["test_mode"], c["checkerboard"]) for c in cases if set(c) <= plain and not c["fail"]]
    assert {(False, False), (False, True), (True, False), (True, True)} <= set(good)


@pytest.mark.parametrize("text", [
    "",
    "[[case]\n",
    GOOD_CASE.replace("seed = 1\n", ""),
    GOOD_CASE.replace("fail = false", "fail = true"),
    GOOD_CASE.replace("fail = false", "fail = false\nfail_addr = 3"),
    GOOD_CASE.replace("seed = 1", "seed = \"1\""),
    GOOD_CASE + "colour = \"red\"\n",
    GOOD_CASE + GOOD_CASE,
    GOOD_CASE + "period_ns = 10.0\n",
    STUCK_CASE.replace("{bit}", "16"),
])
def test_garbled_cases_fail(tmp_path, text):
    with pytest.raises(ValueError):
        march_sim.load_cases(cases_file(tmp_path, text))


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(OSError):
        march_sim.load_cases(tmp_path / "none.toml")


# JUDGING
def test_judge_meets_a_matching_case_and_names_each_difference():
    case = {"name": "stuck", "fail": True, "fail_addr": 7, "fail_bit": 3}
    reference = (march_sim.march.Outcome(True, 7, 3, 161), [])
    assert march_sim.judge(case, result(True, 7, 3), reference) == []
    assert len(march_sim.judge(case, result(True, 3, 7), reference)) == 1
    assert len(march_sim.judge(case, result(False), reference)) == 1
    assert len(march_sim.judge(case, result(True, 7, 3, cycles=160), reference)) == 1
    assert len(march_sim.judge(case, result(True, 7, 3, violations=[(20.0, "hold")]), reference)) == 1
    assert len(march_sim.judge(case, result(True, 7, 3, status=["done fell"]), reference)) == 1
    assert len(march_sim.judge(case, result(True, 7, 3, timeout=True), reference)) == 1
    wrong_reference = (march_sim.march.Outcome(False, None, None, 161), [])
    assert len(march_sim.judge(case, result(True, 7, 3), wrong_reference)) == 1


# CO-SIMULATION
def test_bench_counts_a_case_against_its_expectation(tmp_path, capsys):
    linear = linear_model(tmp_path)
    right = cases_file(tmp_path, GOOD_CASE + STUCK_CASE.replace("{bit}", "3"))
    assert march_sim.main(["--cases", str(right), "--linear-model", str(linear),
                           "--folder", str(tmp_path / "right")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "failures = 0"

    wrong = cases_file(tmp_path, GOOD_CASE + STUCK_CASE.replace("{bit}", "4"))
    assert march_sim.main(["--cases", str(wrong), "--linear-model", str(linear),
                           "--folder", str(tmp_path / "wrong")]) == 0
    printed = capsys.readouterr().out
    assert "MISS stuck" in printed
    assert printed.splitlines()[-1] == "failures = 1"


def test_bench_without_a_model_or_with_a_broken_one_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert march_sim.main(["--folder", str(tmp_path)]) == 1
    broken = tmp_path / "broken.json"
    broken.write_text("{}")
    assert march_sim.main(["--linear-model", str(broken), "--folder", str(tmp_path)]) == 1
    assert "failures" not in capsys.readouterr().out
