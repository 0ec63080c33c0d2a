import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sensitivity  # noqa: E402
import zebmar_model  # noqa: E402


# MISMATCH SIGMA
def test_nfet_sigma_matches_the_kit_figures():
    # 55 mV at minimum size and 12 mV at 0.84 x 0.30 um, geometry factor included
    assert zebmar_model.threshold_sigma("sky130_fd_pr__nfet_01v8", 0.42, 0.15) == pytest.approx(
        0.0554, abs=0.001)
    assert zebmar_model.threshold_sigma("sky130_fd_pr__nfet_01v8", 0.84, 0.30) == pytest.approx(
        0.0124, abs=0.0003)


def test_pfet_sigma_has_no_geometry_factor():
    assert zebmar_model.threshold_sigma("sky130_fd_pr__pfet_01v8", 0.42, 0.15) == pytest.approx(
        5.856e-3 / math.sqrt(0.063), rel=1e-9)


def test_unknown_device_or_size_is_refused():
    with pytest.raises(ValueError):
        zebmar_model.threshold_sigma("sky130_fd_pr__nfet_05v0_nvt", 1.0, 1.0)
    with pytest.raises(ValueError):
        zebmar_model.threshold_sigma("sky130_fd_pr__nfet_01v8", 0.0, 0.15)


# EQUATIONS
def test_derivatives_of_a_known_polynomial():
    def metric(x):
        return 1.0 + 3.0 * x + 2.0 * x ** 2
    first, second = zebmar_model.derivatives(metric(0.0), metric(0.01), metric(-0.01), 0.01)
    assert first == pytest.approx(3.0)
    assert second == pytest.approx(4.0)


def test_linear_metric_gives_the_root_sum_square_sigma():
    slopes, sigmas = [2.0, -3.0], [0.01, 0.02]
    plus = [0.5 + a * s for a, s in zip(slopes, sigmas)]
    minus = [0.5 - a * s for a, s in zip(slopes, sigmas)]
    mean, sigma = zebmar_model.predict_from_runs(0.5, plus, minus, sigmas)
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(math.hypot(0.02, 0.06))


def test_curvature_moves_the_mean_only():
    # y = x^2 with x of sigma 0.1 has mean 0.01 and, to first order, no spread
    mean, sigma = zebmar_model.predict_from_runs(0.0, [0.01], [0.01], [0.1])
    assert mean == pytest.approx(0.01)
    assert sigma == pytest.approx(0.0)


def test_model_agrees_with_sampling_a_linear_metric():
    rng = np.random.default_rng(7)
    slopes, sigmas = np.array([0.4, -0.5, 0.1]), np.array([0.012, 0.024, 0.023])
    samples = 0.3 + rng.normal(0.0, sigmas, (200000, 3)) @ slopes
    mean, sigma = zebmar_model.predict(0.3, slopes, [0, 0, 0], sigmas)
    assert mean == pytest.approx(samples.mean(), abs=1e-4)
    assert sigma == pytest.approx(samples.std(), rel=0.01)


def test_margin_and_sum_of_cells():
    assert zebmar_model.margin(0.3, 0.02) == pytest.approx(0.22)
    assert zebmar_model.sum_of_cells(2e-9, 0.5e-9, 16) == pytest.approx((32e-9, 2e-9))


def test_lengths_must_agree():
    with pytest.raises(ValueError):
        zebmar_model.predict(0.0, [1.0, 2.0], [0.0], [0.01, 0.01])


# SENSITIVITY SCRIPT
def test_parse_half_reads_the_project_cell():
    devices = sensitivity.parse_half((ROOT / "cells" / "zm_half.sp").read_text())
    assert set(devices) == {"XPG", "XPD", "XPU"}
    assert devices["XPU"][0] == "sky130_fd_pr__pfet_01v8_hvt"
    assert devices["XPG"][1] * devices["XPG"][2] >= 0.25


def test_parse_half_refuses_a_missing_device():
    text = (".subckt zm_half BL WL IN OUT VDD VSS\n"
            "XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3\n.ends\n")
    with pytest.raises(ValueError):
        sensitivity.parse_half(text)
    with pytest.raises(ValueError):
        sensitivity.parse_half("* nothing here\n")


def test_pfet_shift_lowers_delvto():
    thresholds = [("XL", "XPU", "sky130_fd_pr__pfet_01v8", 0.02)]
    points = sensitivity.shift_points(thresholds)
    assert len(points) == 3
    assert all(step == pytest.approx(-0.02) for step in points[1].values())
    assert all(step == pytest.approx(0.02) for step in points[2].values())


BITLINE = np.linspace(1.6, -0.4, 201)


def test_write_trip_interpolates_the_flip():
    low_node = np.where(BITLINE > 0.5, 0.2, 1.6)
    assert 0.5 <= sensitivity.write_trip(BITLINE, low_node, 1.6, 0) <= 0.51


def test_write_trip_ignores_a_slow_finish_of_the_flip():
    # the node leaves its state at 0.6 V and then creeps near VDD/2 until 0.45 V
    low_node = np.select([BITLINE > 0.6, BITLINE > 0.45], [0.3, 0.75], 1.6)
    assert 0.59 <= sensitivity.write_trip(BITLINE, low_node, 1.6, 0) <= 0.61


def test_write_trip_refuses_a_wrong_start_and_reports_no_flip():
    with pytest.raises(ValueError):
        sensitivity.write_trip(BITLINE, np.full(201, 1.6), 1.6, 0)
    assert sensitivity.write_trip(BITLINE, np.full(201, 0.2), 1.6, 0) is None


def test_write_trip_looks_only_after_the_start():
    low_node = np.where(BITLINE > 0.5, 0.2, 1.6)
    low_node[:5] = 1.6
    assert 0.5 <= sensitivity.write_trip(BITLINE, low_node, 1.6, 10) <= 0.51


def synthetic_results(slopes, thresholds, nominal=0.3):
    """Results of the shifted points for a metric linear in each threshold."""
    results = [{metric: nominal for metric in sensitivity.METRICS}]
    for slope, (_, _, _, sigma) in zip(slopes, thresholds):
        for sign in (1.0, -1.0):
            results.append({metric: nominal + sign * slope * sigma
                            for metric in sensitivity.METRICS})
    return results


def test_analyse_gives_the_known_table_and_sigma():
    thresholds = [("XL", "XPG", "n", 0.01), ("XL", "XPD", "n", 0.02), ("XL", "XPU", "p", 0.03),
                  ("XR", "XPG", "n", 0.01), ("XR", "XPD", "n", 0.02), ("XR", "XPU", "p", 0.03)]
    slopes = [1.0, -0.5, 0.0, 0.0, 0.25, 2.0]
    table, summary = sensitivity.analyse(synthetic_results(slopes, thresholds), thresholds)
    assert table["snm_q0"] == pytest.approx([0.01, -0.01, 0.0, 0.0, 0.005, 0.06])
    nominal, mean, sigma = summary["snm_q0"]
    assert mean == pytest.approx(0.3)
    assert sigma == pytest.approx(math.sqrt(0.01 ** 2 + 0.01 ** 2 + 0.005 ** 2 + 0.06 ** 2))


def test_analyse_refuses_a_write_that_never_flipped():
    thresholds = [("XL", "XPG", "n", 0.01)]
    results = synthetic_results([1.0], thresholds)
    results[1]["wtrip_w0"] = None
    with pytest.raises(ValueError):
        sensitivity.analyse(results, thresholds)


def test_weak_cell_interpolates_the_50_mv_point():
    count = len(sensitivity.WEAK_SHIFTS)
    results = [{"wtrip_w0": 0.6 - 1.0 * shift, "tm_wtrip_w0": 0.3 - 1.0 * shift,
                "snm_q0": 0.2 + 0.1 * shift} for shift in sensitivity.WEAK_SHIFTS]
    shift, metrics = sensitivity.weak_cell(results[:count])
    assert shift == pytest.approx(0.55)
    assert metrics["wtrip_w0"] == pytest.approx(0.05)
    assert metrics["tm_wtrip_w0"] == pytest.approx(-0.25)
    assert metrics["snm_q0"] == pytest.approx(0.255)


def test_linear_model_gives_slopes_per_volt_and_curvature():
    thresholds = [("XL", "XPG", "n", 0.01), ("XR", "XPU", "p", 0.02)]
    results = [{metric: 0.3 for metric in sensitivity.METRICS}]
    for slope, curve, (_, _, _, sigma) in zip((2.0, -1.0), (0.0, 50.0), thresholds):
        for sign in (1.0, -1.0):
            results.append({metric: 0.3 + slope * sign * sigma + 0.5 * curve * sigma ** 2
                            for metric in sensitivity.METRICS})
    model = sensitivity.linear_model(results, thresholds, None, {"corner": "tt"})
    snm = model["metrics"]["snm_q0"]
    assert snm["nominal"] == pytest.approx(0.3)
    assert snm["first"] == pytest.approx([2.0, -1.0])
    assert snm["second"] == pytest.approx([0.0, 50.0], abs=1e-6)
    assert [t["sigma"] for t in model["thresholds"]] == [0.01, 0.02]
    assert "weak" not in model


def test_weak_cell_refuses_a_grid_that_misses_50_mv():
    results = [{"wtrip_w0": 0.9, "tm_wtrip_w0": 0.5} for _ in sensitivity.WEAK_SHIFTS]
    with pytest.raises(ValueError):
        sensitivity.weak_cell(results)


def test_command_without_inputs_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        sensitivity.main(["--folder", str(tmp_path)])
    assert stop.value.code != 0


def test_command_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    code = sensitivity.main(["--header", str(header), "--netlist", str(tmp_path / "none.sp"),
                             "--folder", str(tmp_path)])
    assert code != 0


# BOOSTED WORDLINE
def test_boost_rise_gives_0_1_v_at_1_2_v():
    assert 1.2 * sensitivity.BOOST_RISE == pytest.approx(0.1)


def test_boosted_wordline_level_is_written_into_its_deck():
    writes, boost = sensitivity.ramp_circuits()
    level = re.search(r"^Vwlb wlb 0 \{vdd\*([0-9.]+)\}$", boost, re.M)
    assert level and float(level.group(1)) == pytest.approx(1 + sensitivity.BOOST_RISE, rel=1e-12)
    assert "Vwlb" not in writes
    for cell in sensitivity.BOOST_INSTANCES:
        assert re.search(rf"^{cell}\b.* wlb vdd 0 zm_cell$", boost, re.I | re.M)


def test_boosted_cells_get_their_own_threshold_shifts():
    paths = sensitivity.device_paths("XL", "XPG", "sky130_fd_pr__nfet_01v8")
    boost = sensitivity.paths_of(paths, sensitivity.BOOST_INSTANCES)
    assert boost == ["m.xb0.xl.xpg.msky130_fd_pr__nfet_01v8", "m.xb1.xl.xpg.msky130_fd_pr__nfet_01v8"]
    assert not set(boost) & set(sensitivity.paths_of(paths, sensitivity.WRITE_INSTANCES))


def write_waveforms(folder, point, vdd=1.0):
    """ngspice wrdata files of one point: flips at 0.2 V (plain), 0.0 V (test mode), 0.3 V (boosted)."""
    sweep = np.linspace(0.0, vdd, 251)
    curve = vdd / (1.0 + np.exp((sweep - vdd / 2) / 0.01))
    np.savetxt(folder / f"butterfly{point}.txt", np.column_stack([sweep, curve, sweep, curve]))
    time = np.linspace(0.0, sensitivity.SETTLE + sensitivity.RAMP, 4021)
    ramp = np.clip((time - sensitivity.SETTLE) / sensitivity.RAMP, 0.0, 1.0)
    bitline = vdd + (sensitivity.BITLINE_LOW - vdd) * ramp

    def node(trip):
        return np.where(bitline > trip, 0.1 * vdd, vdd)

    def columns(*waves):
        return np.column_stack([c for wave in waves for c in (time, wave)])

    nodes = [node(0.2), node(0.2), node(0.0), node(0.0)]
    np.savetxt(folder / f"write{point}.txt", columns(bitline, *nodes))
    np.savetxt(folder / f"current{point}.txt", columns(*[np.full(time.size, 1e-5)] * 4))
    np.savetxt(folder / f"boost{point}.txt", columns(bitline, node(0.3), node(0.31)))


def test_boosted_write_trips_are_read_from_their_own_file(tmp_path):
    write_waveforms(tmp_path, 0)
    metrics = sensitivity.point_metrics(tmp_path, 0)
    step = (1.0 - sensitivity.BITLINE_LOW) / 4020
    assert metrics["wtrip_w0"] == pytest.approx(0.2, abs=step)
    assert metrics["tm_wtrip_w1"] == pytest.approx(0.0, abs=step)
    assert metrics["boost_wtrip_w0"] == pytest.approx(0.3, abs=step)
    assert metrics["boost_wtrip_w1"] == pytest.approx(0.31, abs=step)


def test_boosted_cell_that_starts_flipped_is_refused(tmp_path):
    write_waveforms(tmp_path, 0)
    data = np.loadtxt(tmp_path / "boost0.txt")
    data[:, 3] = 1.0
    np.savetxt(tmp_path / "boost0.txt", data)
    with pytest.raises(ValueError):
        sensitivity.point_metrics(tmp_path, 0)


def test_boosted_figures_are_printed_with_the_worse_direction(tmp_path, monkeypatch, capsys):
    netlist = ROOT / "cells" / "zm_half.sp"
    thresholds = sensitivity.thresholds_of(sensitivity.parse_half(netlist.read_text()))
    slopes = [-0.8, 0.2, 0.3, -0.15, 0.3, 0.0]
    results = synthetic_results(slopes, thresholds)
    for result in results:
        result["boost_wtrip_w1"] -= 0.01

    def simulate(folder, *args):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return results

    monkeypatch.setattr(sensitivity, "simulate", simulate)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    code = sensitivity.main(["--header", str(header), "--netlist", str(netlist),
                             "--folder", str(tmp_path / "run"), "--no-weak"])
    assert code == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    sigma = math.sqrt(sum((slope * t[3]) ** 2 for slope, t in zip(slopes, thresholds)))
    assert float(figures["boost_wtrip_w0_sigma"]) == pytest.approx(sigma, rel=1e-5)
    assert float(figures["boost_wtrip_w0_m4s"]) == pytest.approx(0.3 - 4 * sigma, rel=1e-5)
    assert float(figures["boost_wtrip_w1_m4s"]) == pytest.approx(0.29 - 4 * sigma, rel=1e-5)
    assert figures["boost_wtrip_m4s"] == figures["boost_wtrip_w1_m4s"]
    assert "boost_wtrip_w0_mv" in (tmp_path / "run" / "sensitivity.csv").read_text()


def test_cell_mc_boosts_its_wordline_as_the_model_does():
    deck = (ROOT / "benches" / "cell_mc.sp").read_text()
    rise = re.search(r"^\s*let vboost = \$vsup \* \(1 \+ ([0-9.]+) / ([0-9.]+)\)$", deck, re.M)
    assert rise and float(rise.group(1)) / float(rise.group(2)) == pytest.approx(sensitivity.BOOST_RISE)
    assert re.search(r"^\s*meas tran boost_wtrip_w0 find v\(bl\) when v\(xcell\.qb\)=vlow rise=1$", deck, re.M)


def test_supply_comes_from_the_argument_or_the_headers_last_param():
    header = "* run\n.param vdd=1.8\n.temp 27\n.param vdd=1.2\n"
    assert sensitivity.supply_of(header) == pytest.approx(1.2)
    assert sensitivity.supply_of(header, 1.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        sensitivity.supply_of("* no supply\n")


def test_specification_supplies_leave_out_the_boosted_writes(tmp_path):
    write_waveforms(tmp_path, 0, vdd=1.62)
    (tmp_path / "boost0.txt").unlink()
    metrics = sensitivity.point_metrics(tmp_path, 0, boosted=False)
    assert "boost_wtrip_w0" not in metrics and "wtrip_w0" in metrics
    thresholds = [("XL", "XPG", "n", 0.01)]
    results = synthetic_results([1.0], thresholds)
    for result in results:
        del result["boost_wtrip_w0"], result["boost_wtrip_w1"]
    table, summary = sensitivity.analyse(results, thresholds)
    assert "boost_wtrip_w0" not in summary and "wtrip_w0" in summary
    assert not any(line.startswith("boost") for line in sensitivity.table_lines(thresholds, table))
