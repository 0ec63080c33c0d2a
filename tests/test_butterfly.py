import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import butterfly  # noqa: E402

VDD = 1.6
SWEEP = np.linspace(0.0, VDD, 801)


def inverter(threshold, low=0.0, edge=0.004):
    """Near-ideal transfer curve that switches at threshold and falls to low."""
    return low + (VDD - low) / (1.0 + np.exp((SWEEP - threshold) / edge))


def write_sweep(path, q_of_qb, qb_of_q):
    np.savetxt(path, np.column_stack([SWEEP, q_of_qb, SWEEP, qb_of_q]))


# KNOWN ANSWERS
# A square eye loses about 30 mV to the rounded knees of these curves at the metastable point.
def test_symmetric_cell_gives_half_supply():
    snm_q0, snm_q1 = butterfly.eye_sizes(SWEEP, inverter(0.8), inverter(0.8))
    assert snm_q0 == pytest.approx(0.78, abs=0.02)
    assert snm_q1 == pytest.approx(snm_q0, abs=1e-6)


def test_unequal_halves_give_each_eye_its_own_size():
    # eye with Q low: x from 0 to 0.6, y from 0.9 to 1.6; eye with Q high: x 0.6 to 1.6, y 0 to 0.9
    snm_q0, snm_q1 = butterfly.eye_sizes(SWEEP, inverter(0.9), inverter(0.6))
    assert snm_q0 == pytest.approx(0.6, abs=0.015)
    assert snm_q1 == pytest.approx(0.9, abs=0.015)


def test_swapped_halves_swap_the_eyes():
    snm_q0, snm_q1 = butterfly.eye_sizes(SWEEP, inverter(0.6), inverter(0.9))
    assert snm_q0 == pytest.approx(0.9, abs=0.015)
    assert snm_q1 == pytest.approx(0.6, abs=0.015)


def test_read_disturb_shrinks_the_eye():
    # a 0.3 V low level on QB takes 0.3 V off the eye with Q high only
    snm_q0, snm_q1 = butterfly.eye_sizes(SWEEP, inverter(0.8), inverter(0.8, low=0.3))
    assert snm_q0 == pytest.approx(0.78, abs=0.02)
    assert snm_q1 == pytest.approx(0.5, abs=0.015)


def test_closed_eye_is_negative():
    # QB never falls below 1.0 V while Q switches at 0.8 V, so Q cannot hold a 1
    snm_q0, snm_q1 = butterfly.eye_sizes(SWEEP, inverter(0.8), inverter(0.8, low=1.0))
    assert snm_q0 > 0.3
    assert snm_q1 < 0.0


# FILE AND COMMAND
def test_command_prints_both_figures(tmp_path):
    write_sweep(tmp_path / "butterfly.txt", inverter(0.9), inverter(0.6))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "butterfly.py")],
                         cwd=tmp_path, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["snm_q0"]) == pytest.approx(0.6, abs=0.015)
    assert float(figures["snm_q1"]) == pytest.approx(0.9, abs=0.015)


def run_on(tmp_path, text):
    path = tmp_path / "butterfly.txt"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "butterfly.py"), str(path)],
                          capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    run = run_on(tmp_path, None)
    assert run.returncode != 0
    assert "snm_q0" not in run.stdout


def test_garbled_file_fails(tmp_path):
    run = run_on(tmp_path, "Error: no such vector ql\n")
    assert run.returncode != 0
    assert "snm_q0" not in run.stdout


def test_wrong_column_count_fails(tmp_path):
    data = np.column_stack([SWEEP, inverter(0.8), inverter(0.8)])
    run = run_on(tmp_path, "\n".join(" ".join(map(str, row)) for row in data))
    assert run.returncode != 0


def test_empty_file_fails(tmp_path):
    assert run_on(tmp_path, "").returncode != 0


def test_not_a_number_fails(tmp_path):
    data = np.column_stack([SWEEP, inverter(0.8), SWEEP, inverter(0.8)])
    data[10, 1] = np.nan
    run = run_on(tmp_path, "\n".join(" ".join(map(str, row)) for row in data))
    assert run.returncode != 0


def test_rising_transfer_curve_is_refused():
    with pytest.raises(ValueError):
        butterfly.eye_sizes(SWEEP, VDD - inverter(0.8), inverter(0.8))
