import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tm_screen  # noqa: E402

HALF = """.subckt zm_half BL WL IN OUT VDD VSS
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends zm_half
"""


def linear_trips(nominal, slopes, sigmas):
    """(w0, w1) of the nominal point and of +sigma and -sigma of each threshold."""
    trips = [nominal]
    for (slope0, slope1), sigma in zip(slopes, sigmas):
        trips.append((nominal[0] + slope0 * sigma, nominal[1] + slope1 * sigma))
        trips.append((nominal[0] - slope0 * sigma, nominal[1] - slope1 * sigma))
    return trips


# TARGET
def test_target_is_the_lower_mean_less_four_sigma():
    sigmas = [0.012, 0.024]
    slopes = [(-0.9, -0.2), (0.2, 0.4)]
    spread, target = tm_screen.good_target(linear_trips((0.33, 0.32), slopes, sigmas), sigmas)
    sigma0 = math.hypot(0.9 * 0.012, 0.2 * 0.024)
    sigma1 = math.hypot(0.2 * 0.012, 0.4 * 0.024)
    assert spread["w0"] == pytest.approx((0.33, sigma0))
    assert spread["w1"] == pytest.approx((0.32, sigma1))
    assert target == pytest.approx(min(0.33 - 4 * sigma0, 0.32 - 4 * sigma1))


def test_a_stronger_cell_moves_the_target():
    sigmas = [0.012]
    _, weak = tm_screen.good_target(linear_trips((0.30, 0.30), [(-0.9, -0.9)], sigmas), sigmas)
    _, strong = tm_screen.good_target(linear_trips((0.35, 0.35), [(-0.9, -0.9)], sigmas), sigmas)
    assert strong - weak == pytest.approx(0.05)


def test_missing_points_are_refused():
    with pytest.raises(ValueError):
        tm_screen.good_target([(0.3, 0.3), (0.31, 0.31)], [0.012])


# SHIFTED POINTS
def test_each_threshold_moves_both_trip_cells_in_its_weaker_direction():
    thresholds = tm_screen.sensitivity.thresholds_of(tm_screen.sensitivity.parse_half(HALF))
    points = tm_screen.shift_points(thresholds)
    assert len(points) == 13 and points[0] == {}
    pass_gate = points[1]
    assert set(pass_gate) == {"m.xt0.xl.xpg.msky130_fd_pr__nfet_01v8",
                              "m.xt1.xl.xpg.msky130_fd_pr__nfet_01v8"}
    assert all(step > 0 for step in pass_gate.values())
    pull_up_plus = points[5]
    assert all(step < 0 for step in pull_up_plus.values())
    assert all("pfet_01v8_hvt" in path for path in pull_up_plus)


# SCREEN DECK
def test_screen_deck_puts_header_cells_and_target_after_the_title():
    text = "* title\n.include $ROOT/cells/zm_loads.sp\nVdd vdd 0 {vdd}\n.end\n"
    lines = tm_screen.screen_deck(text, ".param vdd=1.62\n", Path("/run/cells.spice"), 0.29123456)
    assert lines[0] == "* title"
    assert lines[1:4] == [".param vdd=1.62", ".include /run/cells.spice", ".param t_good=0.291235"]
    assert f".include {ROOT}/cells/zm_loads.sp" in lines[4]


def test_screen_figures_need_every_figure():
    log = "dv_weak = 0.58\ndv_good = 0.05\nweak_flips = 0\ngood_fails = 0\n"
    with pytest.raises(RuntimeError):
        tm_screen.screen_figures(log)
    figures = tm_screen.screen_figures(log + "weak_normal_fails = 0\n")
    assert figures["dv_weak"] == pytest.approx(0.58)


def test_a_failed_measure_voids_the_screen():
    log = ("dv_weak = 0.58\ndv_good = 0.05\nweak_flips = 0\ngood_fails = 0\nweak_normal_fails = 0\n"
           "meas tran w_t1 find v(wq) at=5u failed!\n")
    with pytest.raises(RuntimeError):
        tm_screen.screen_figures(log)
