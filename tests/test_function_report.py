import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import function_report  # noqa: E402

DECK = "".join(f"let bits_wrong = bits_wrong + ((s0_{b} gt vh) ne 1)\n" for b in range(16))


def run_folder(tmp_path, log, corner="tt"):
    folder = tmp_path / "spec" / "function" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "run.log").write_text(log)
    return tmp_path


def test_clean_run_reports_zero_of_every_bit(tmp_path):
    lines = function_report.report(run_folder(tmp_path, "bits_wrong = 0\n"))
    assert lines[0] == "function at tt: 0 of 16 bits read wrong"
    assert lines[-1].endswith("spec/function/tt")


def test_wrong_bits_are_listed_and_counted(tmp_path):
    log = "".join(f"wrong bit: cycle 0, address 0, bit {b}, expected 1, Q at 0.01 V\n"
                  for b in range(3)) + "bits_wrong = 3\n"
    lines = function_report.report(run_folder(tmp_path, log, "ss_temp_0.0_vdd_1.5"))
    assert lines[0] == "function at ss_temp_0.0_vdd_1.5: 3 of 16 bits read wrong"
    assert lines[2].strip().startswith("cycle 0, address 0, bit 1")


def test_missing_garbled_or_inconsistent_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        function_report.report(tmp_path)
    with pytest.raises(ValueError):
        function_report.report(run_folder(tmp_path / "a", "bits_wrong = x\n"))
    with pytest.raises(ValueError):
        function_report.report(run_folder(tmp_path / "b", "no figure\n"))
    with pytest.raises(ValueError):
        function_report.report(run_folder(tmp_path / "c", "bits_wrong = 2\n"))
    assert function_report.main([str(tmp_path / "none")]) == 1
