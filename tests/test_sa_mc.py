import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sa_mc.sp"
SENSE_AMP = "XSA BL BLB SAE SO SOB VDD VSS zm_sa\n"

CONFIG = """kind = "models"
kit = "sky130"

[models]
no_liberty = "a one-bench test configuration"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["zm_half", "zm_pre", "zm_wdrv", "zm_sa", "zm_dout"]
schematic = "cells/{cell}.sp"

[[bench]]
name = "sa_mc"
deck = "DECK"
"""


def run_deck(folder, replacement):
    folder.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    assert SENSE_AMP in text
    deck = folder / "sa_mc.sp"
    deck.write_text(text.replace(SENSE_AMP, replacement))
    name = "test_sa_mc_" + "_".join(folder.parts[-2:]).replace("-", "_")
    config = folder / f"{name}.toml"
    config.write_text(CONFIG.replace("DECK", str(deck)))
    runs = ROOT / "build" / "signoff" / f"{name}.sim.sa_mc"
    shutil.rmtree(runs, ignore_errors=True)
    subprocess.run(["signoff", "sim", str(config), "sa_mc", "--corner", "tt"],
                   cwd=ROOT, capture_output=True, text=True, timeout=600)
    log = runs / "spec" / "sa_mc" / "tt" / "run.log"
    text = log.read_text() if log.exists() else ""
    return {key: float(value) for key, value in re.findall(r"^(offset_v|t_sense_ns) = (\S+)$", text, re.M)}, text


# SHIFTED INPUT
# A source in series with the BL input moves the decision point by exactly its value, with the opposite sign.
@pytest.mark.parametrize("shift, expected", [(0.03, -0.03), (-0.045, 0.045)])
def test_offset_follows_input_shift(tmp_path, shift, expected):
    figures, _ = run_deck(tmp_path, f"XSA BLS BLB SAE SO SOB VDD VSS zm_sa\nVSHIFT BLS BL {shift}\n")
    assert figures["offset_v"] == pytest.approx(expected, abs=0.002)


# SLOWER SIDE
# A load on one output slows one polarity only, and the figure must be the slower one either way round.
def test_sense_delay_takes_slower_polarity(tmp_path):
    plain, _ = run_deck(tmp_path / "plain", SENSE_AMP)
    on_so, _ = run_deck(tmp_path / "so", SENSE_AMP + "CEXTRA SO 0 10f\n")
    on_sob, _ = run_deck(tmp_path / "sob", SENSE_AMP + "CEXTRA SOB 0 10f\n")
    assert on_so["t_sense_ns"] > 1.3 * plain["t_sense_ns"]
    assert on_sob["t_sense_ns"] == pytest.approx(on_so["t_sense_ns"], rel=0.1)


# BROKEN INPUT
# An input shift beyond the bracket must leave no offset figure, so the row fails.
def test_out_of_bracket_prints_no_offset(tmp_path):
    figures, text = run_deck(tmp_path, "XSA BLS BLB SAE SO SOB VDD VSS zm_sa\nVSHIFT BLS BL 0.4\n")
    assert "offset_v" not in figures
    assert "bracket failed" in text


def test_missing_sense_amplifier_prints_no_offset(tmp_path):
    figures, _ = run_deck(tmp_path, "")
    assert "offset_v" not in figures
