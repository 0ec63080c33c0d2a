import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import population  # noqa: E402
import macro_cells  # noqa: E402


def model_file(tmp_path, weak_tm_trip):
    """Cells with 0.3 V of every margin and 10 mV of spread; the weak cell as given."""
    metrics = {m: {"nominal": 0.3, "first": [0.8, 0, 0, 0, 0, 0], "second": [0.0] * 6}
               for m in macro_cells.CELL_METRICS}
    weak = {m: 0.3 for m in macro_cells.CELL_METRICS}
    weak |= {"wtrip_w0": 0.05, "wtrip_w1": 0.05,
             "tm_wtrip_w0": weak_tm_trip, "tm_wtrip_w1": weak_tm_trip}
    data = {"conditions": {"corner": "tt", "vdd": 1.62, "temp": 27},
            "thresholds": [{"sigma": 0.012}] * 6, "metrics": metrics,
            "weak": {"pass_gate_shift": 0.5, "metrics": weak}}
    path = tmp_path / f"model{weak_tm_trip}.json"
    path.write_text(json.dumps(data))
    return path


def test_weak_cells_are_caught_where_planted_and_good_macros_pass(tmp_path):
    model = macro_cells.load(model_file(tmp_path, -0.2))
    counts = population.screen(model, 4)
    assert counts == {"good_failed": 0, "weak_escaped": 0, "weak_misplaced": 0,
                      "weak_failed_normal": 0, "timing_violations": 0}


def test_a_weak_cell_that_writes_in_test_mode_escapes(tmp_path):
    model = macro_cells.load(model_file(tmp_path, 0.02))
    counts = population.screen(model, 3)
    assert counts["weak_escaped"] == 3 and counts["good_failed"] == 0


def test_command_fails_on_an_escape_or_a_garbled_model(tmp_path, capsys):
    assert population.main([str(model_file(tmp_path, -0.2)), "--macros", "2"]) == 0
    assert "| tt | 1.62 | 27 | 2 | 0 | 0 |" in capsys.readouterr().out
    assert population.main([str(model_file(tmp_path, 0.02)), "--macros", "2"]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{}")
    assert population.main([str(garbled)]) == 1
