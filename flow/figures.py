import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SECTIONS = ["check_setup", "worst_slack", "setup_path", "hold_path", "design", "end"]
PHYSICAL_ONLY = ("Fill cell", "Tap cell")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text}")
    return value


# TIMING REPORT OF ONE CORNER
def read_sections(text):
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"corner \w+", lines[0].strip()):
        raise ReportError("the report does not begin with its corner")
    corner = lines[0].split()[1]
    sections = {}
    current = None
    for line in lines[1:]:
        heading = re.fullmatch(r"== (\w+)", line.strip())
        if heading:
            current = heading.group(1)
            if current in sections:
                raise ReportError(f"{corner}: section {current} twice")
            sections[current] = []
        elif current is None:
            if line.strip():
                raise ReportError(f"{corner}: text ahead of the first section")
        else:
            sections[current].append(line)
    if list(sections) != SECTIONS:
        raise ReportError(f"{corner}: sections {list(sections)}, expected {SECTIONS}")
    return corner, sections


def path_slacks(lines, corner, section):
    slacks = []
    for line in lines:
        if "slack (" in line:
            found = re.fullmatch(r"\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*", line)
            if not found:
                raise ReportError(f"{corner}: unparsed slack line in {section}: {line.strip()}")
            slacks.append(number(found.group(1), f"{corner} {section} slack"))
    if not slacks:
        raise ReportError(f"{corner}: no path in {section}")
    return slacks


def cell_usage(lines, corner):
    rows = {}
    for line in lines:
        found = re.fullmatch(r"\s*([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+(\S+)\s*", line)
        if found:
            rows[found.group(1)] = (int(found.group(2)), number(found.group(3), f"{corner} area"))
    if "Total" not in rows:
        raise ReportError(f"{corner}: no cell usage total")
    cells, area = rows["Total"]
    for name in PHYSICAL_ONLY:
        count, part = rows.get(name, (0, 0.0))
        cells -= count
        area -= part
    if cells <= 0:
        raise ReportError(f"{corner}: no logic cells")
    return cells, area


def parse_timing(text):
    corner, sections = read_sections(text)

    issues = [line.strip() for line in sections["check_setup"] if line.strip()]
    if issues:
        raise ReportError(f"{corner}: check_setup reports {'; '.join(issues[:3])}")

    worst = {}
    for line in sections["worst_slack"]:
        if not line.strip():
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not found:
            raise ReportError(f"{corner}: unparsed line in worst_slack: {line.strip()}")
        worst[found.group(1)] = number(found.group(2), f"{corner} worst slack {found.group(1)}")
    if set(worst) != {"max", "min"}:
        raise ReportError(f"{corner}: worst slack max and min not both reported")

    # The worst path of each group must agree with the worst slack, as a check on both reads.
    for section, check in (("setup_path", "max"), ("hold_path", "min")):
        worst_path = min(path_slacks(sections[section], corner, section))
        if abs(worst_path - worst[check]) > 0.001:
            raise ReportError(f"{corner}: worst {section} {worst_path} against worst slack {worst[check]}")

    cells, area = cell_usage(sections["design"], corner)
    return {"corner": corner, "setup": worst["max"], "hold": worst["min"], "cells": cells, "area": area}


# DERATES READ BACK BY write_sdc
def parse_derate(text):
    """Smallest cell or net delay derate in percent, early or late, any path and edge."""
    slots = {}
    for kind in ("cell_delay", "net_delay"):
        for when in ("early", "late"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    slots[kind, when, path, edge] = 1.0
    object_margins = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                 "-clock", "-data", "-rise", "-fall"}
        if set(options) - known or not values:
            raise ReportError(f"unparsed derate: {line.strip()}")
        factor = number(values[0], "derate")
        when = [option[1:] for option in options if option in ("-early", "-late")]
        if len(when) != 1:
            raise ReportError(f"derate neither early nor late: {line.strip()}")
        margin = (1.0 - factor) if when[0] == "early" else (factor - 1.0)
        kinds = [o[1:] for o in options if o in ("-cell_delay", "-net_delay", "-cell_check")] \
            or ["cell_delay", "net_delay"]
        paths = [o[1:] for o in options if o in ("-clock", "-data")] or ["clock", "data"]
        edges = [o[1:] for o in options if o in ("-rise", "-fall")] or ["rise", "fall"]
        if len(values) > 1:
            if "cell_check" not in kinds:
                object_margins.append(margin)
            continue
        for kind in kinds:
            if kind == "cell_check":
                continue
            for path in paths:
                for edge in edges:
                    slots[kind, when[0], path, edge] = factor
    margins = [(1.0 - factor) if key[1] == "early" else (factor - 1.0) for key, factor in slots.items()]
    return round(100.0 * min(margins + object_margins), 6)


# ROUTING
def parse_route(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: {key} is {value!r}")
        total += value
    return total


# BOTH CORNERS
def combine(corners):
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise ReportError(f"corners {names}, expected {sorted(CORNERS)}")
    if len({corner["cells"] for corner in corners}) != 1:
        raise ReportError("the corners count different cells")
    return {
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
        "derate_pct": min(corner["derate"] for corner in corners),
        "cells": corners[0]["cells"],
        "cell_area_um2": round(corners[0]["area"], 2),
    }


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def figures(sta_dir, route_json):
    corners = []
    for name in CORNERS:
        corner = parse_timing(read(Path(sta_dir) / name / "timing.rpt"))
        if corner["corner"] != name:
            raise ReportError(f"{sta_dir}/{name}/timing.rpt holds corner {corner['corner']}")
        corner["derate"] = parse_derate(read(Path(sta_dir) / name / "readback.sdc"))
        corners.append(corner)
    result = {"route_violations": parse_route(read(route_json))}
    result.update(combine(corners))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sta", required=True)
    parser.add_argument("--route", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(args.sta, args.route)
    except ReportError as error:
        print(f"march_flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
