import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def report(corner):
    return (CASES / f"{corner}_timing.rpt").read_text()


def sta_folder(tmp_path, slow=None, fast=None):
    for corner, text in (("slow", slow), ("fast", fast)):
        folder = tmp_path / "sta" / corner
        folder.mkdir(parents=True)
        (folder / "timing.rpt").write_text(report(corner) if text is None else text)
        shutil.copy(CASES / "readback.sdc", folder / "readback.sdc")
    shutil.copy(CASES / "route.json", tmp_path / "route.json")
    return tmp_path / "sta", tmp_path / "route.json"


def with_slack(text, old, new):
    assert text.count(old) == 2
    return text.replace(old, new)


# ONE CORNER
def test_known_report_gives_its_slacks():
    slow = figures.parse_timing(report("slow"))
    assert slow["corner"] == "slow"
    assert slow["setup"] == pytest.approx(4.6043, abs=1e-4)
    assert slow["hold"] == pytest.approx(0.9141, abs=1e-4)
    assert slow["cells"] == 189
    assert slow["area"] == pytest.approx(2068.23, abs=0.01)


def test_negative_slack_keeps_its_sign():
    text = with_slack(report("fast"), "0.2657", "-0.2657")
    text = text.replace("-0.2657   slack (MET)", "-0.2657   slack (VIOLATED)")
    assert figures.parse_timing(text)["hold"] == pytest.approx(-0.2657, abs=1e-4)


# BOTH CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_is_taken_in_either_order(order):
    corners = []
    for name in order:
        corner = figures.parse_timing(report(name))
        corner["derate"] = 5.0
        corners.append(corner)
    result = figures.combine(corners)
    assert result["setup_slack_ns"] == pytest.approx(4.6043, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.2657, abs=1e-4)


def test_whole_read_prints_the_figures(tmp_path, capsys):
    sta, route = sta_folder(tmp_path)
    assert figures.main(["--sta", str(sta), "--route", str(route)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0",
        "setup_slack_ns = 4.6043",
        "hold_slack_ns = 0.2657",
        "derate_pct = 5.0",
        "cells = 189",
        "cell_area_um2 = 2068.23",
    ]


def test_two_reports_of_one_corner_fail(tmp_path):
    sta, route = sta_folder(tmp_path, fast=report("slow"))
    with pytest.raises(figures.ReportError, match="holds corner slow"):
        figures.figures(sta, route)


# MISSING OR GARBLED
def test_missing_report_fails_and_prints_nothing(tmp_path, capsys):
    sta, route = sta_folder(tmp_path)
    (sta / "fast" / "timing.rpt").unlink()
    assert figures.main(["--sta", str(sta), "--route", str(route)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "timing.rpt" in captured.err


def test_missing_readback_fails(tmp_path):
    sta, route = sta_folder(tmp_path)
    (sta / "slow" / "readback.sdc").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(sta, route)


@pytest.mark.parametrize("damage", [
    lambda text: text.split("== hold_path")[0],
    lambda text: text.replace("worst slack min 0.9141", "worst slack min INF"),
    lambda text: text.replace("worst slack max 4.6043", "worst slack max abc"),
    lambda text: text.replace("worst slack max 4.6043\n", ""),
    lambda text: text.replace("4.6043   slack (MET)", "4.6O43   slack (MET)"),
    lambda text: text.replace("worst slack max 4.6043", "worst slack max 6.6043"),
    lambda text: text.replace("== check_setup\n", "== check_setup\nWarning: There are 16 input ports missing set_input_delay.\n"),
    lambda text: text.replace("corner slow\n", ""),
    lambda text: "",
])
def test_garbled_report_fails(damage):
    with pytest.raises(figures.ReportError):
        figures.parse_timing(damage(report("slow")))


# DERATE
def test_derate_read_back():
    assert figures.parse_derate((CASES / "readback.sdc").read_text()) == pytest.approx(5.0)


def test_smallest_derate_of_mixed_settings():
    text = (CASES / "mixed_derate.sdc").read_text()
    assert figures.parse_derate(text) == pytest.approx(1.0)
    global_only = "\n".join(line for line in text.splitlines() if "[get_" not in line)
    assert figures.parse_derate(global_only) == pytest.approx(3.0)


def test_derate_on_cells_alone_counts_as_none():
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert figures.parse_derate(text) == 0.0


def test_derate_the_wrong_way_is_negative():
    text = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert figures.parse_derate(text) == pytest.approx(-5.0)


@pytest.mark.parametrize("line", [
    "set_timing_derate -early",
    "set_timing_derate -early x95",
    "set_timing_derate -sideways 0.95",
    "set_timing_derate 0.95",
])
def test_garbled_derate_fails(line):
    with pytest.raises(figures.ReportError):
        figures.parse_derate(line + "\n")


# ROUTING
def test_route_violations_count_drc_and_antenna_nets():
    metrics = json.loads((CASES / "route.json").read_text())
    assert figures.parse_route(json.dumps(metrics)) == 0
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert figures.parse_route(json.dumps(metrics)) == 5


@pytest.mark.parametrize("text", [
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(figures.ReportError):
        figures.parse_route(text)
