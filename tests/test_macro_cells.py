import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import macro_cells  # noqa: E402

SIGMAS = [0.012, 0.010, 0.023, 0.012, 0.010, 0.023]


def model_file(tmp_path, weak=True, **changes):
    """A linear model whose every metric is 0.3 V plus 2 V/V of the first threshold."""
    metrics = {m: {"nominal": 0.3, "first": [2.0, 0, 0, 0, 0, 0], "second": [0.0] * 6}
               for m in macro_cells.CELL_METRICS}
    metrics["snm_q1"] = {"nominal": 0.2, "first": [0, -1.0, 0, 0, 0, 0],
                         "second": [0, 10.0, 0, 0, 0, 0]}
    data = {"conditions": {"corner": "tt", "vdd": 1.62, "temp": 27},
            "thresholds": [{"sigma": s} for s in SIGMAS], "metrics": metrics}
    if weak:
        data["weak"] = {"pass_gate_shift": 0.5,
                        "metrics": {m: 0.05 if m.startswith("wtrip") else -0.1
                                    for m in macro_cells.CELL_METRICS}}
    data.update(changes)
    path = tmp_path / "linear_model.json"
    path.write_text(json.dumps(data))
    return path


def test_cell_follows_slope_and_curvature(tmp_path):
    model = macro_cells.load(model_file(tmp_path))
    cell = model.cell([0.01, 0.02, 0, 0, 0, 0])
    assert cell.snm_q0 == pytest.approx(0.32)
    assert cell.wtrip_w1 == pytest.approx(0.32)
    assert cell.snm_q1 == pytest.approx(0.2 - 0.02 + 0.5 * 10.0 * 0.02 ** 2)


def test_drawn_cells_match_the_model_mean_and_sigma(tmp_path):
    model = macro_cells.load(model_file(tmp_path))
    cells = [cell for seed in range(40) for word in macro_cells.draw_macro(model, seed)
             for cell in word]
    for metric, (mean, sigma) in (("snm_q0", (0.3, 0.024)),
                                  ("snm_q1", (0.2 + 0.5 * 10.0 * 0.010 ** 2, 0.010))):
        values = np.array([getattr(c, metric) for c in cells])
        assert model.mean_sigma(metric) == pytest.approx((mean, sigma))
        assert values.mean() == pytest.approx(mean, abs=3 * sigma / math.sqrt(len(values)))
        assert values.std() == pytest.approx(sigma, rel=0.05)


def test_seed_fixes_the_macro_and_weak_cells_are_planted(tmp_path):
    model = macro_cells.load(model_file(tmp_path))
    first = macro_cells.draw_macro(model, 3, weak=[(5, 9)])
    again = macro_cells.draw_macro(model, 3)
    other = macro_cells.draw_macro(model, 4)
    assert len(first) == 16 and all(len(word) == 16 for word in first)
    assert first[5][9] == model.weak and first[5][9].wtrip_w0 == 0.05
    assert first[0][0] == again[0][0] and first[0][0] != other[0][0]
    assert again[5][9] != model.weak


def test_weak_cell_outside_the_array_or_missing_fails(tmp_path):
    model = macro_cells.load(model_file(tmp_path))
    with pytest.raises(ValueError):
        macro_cells.draw_macro(model, 0, weak=[(16, 0)])
    bare = macro_cells.load(model_file(tmp_path, weak=False))
    with pytest.raises(ValueError):
        macro_cells.draw_macro(bare, 0, weak=[(0, 0)])


def test_missing_or_garbled_model_fails(tmp_path):
    with pytest.raises(OSError):
        macro_cells.load(tmp_path / "none.json")
    with pytest.raises(ValueError):
        macro_cells.load(model_file(tmp_path, thresholds=[{"sigma": 0.01}]))
    with pytest.raises(ValueError):
        macro_cells.load(model_file(tmp_path, metrics={}))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(ValueError):
        macro_cells.load(garbled)
