import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import march_reset  # noqa: E402


def test_log_gives_samples_and_unknown_bits():
    log = "VCD info\nmarch_reset: samples 1647 unknown_bits 3\nfinish called\n"
    assert march_reset.parse_log(log) == (1647, 3)


@pytest.mark.parametrize("log", [
    "",
    "march_reset: samples 0 unknown_bits 0\n",
    "march_reset: samples 12 unknown_bits\n",
    "march_reset: samples 5 unknown_bits 0\nmarch_reset: samples 5 unknown_bits 0\n",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        march_reset.parse_log(log)


def test_controller_has_no_unknown_output(tmp_path):
    samples, unknown = march_reset.run(march_reset.RTL, tmp_path)
    assert unknown == 0
    assert samples > 1000


def test_a_register_left_out_of_reset_shows_its_bits(tmp_path):
    text = march_reset.RTL.read_text()
    line = "      fail_bit      <= 4'd0;\n"
    assert text.count(line) == 1
    rtl = tmp_path / "march_cm.sv"
    rtl.write_text(text.replace(line, ""))
    assert march_reset.run(rtl, tmp_path / "run") == (pytest.approx(1647, abs=50), 4)


def test_rtl_that_does_not_compile_fails(tmp_path, capsys):
    rtl = tmp_path / "march_cm.sv"
    rtl.write_text("module march_cm(\n")
    assert march_reset.main(["--rtl", str(rtl), "--folder", str(tmp_path / "run")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
