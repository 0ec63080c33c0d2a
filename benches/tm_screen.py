#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sensitivity  # noqa: E402
import zebmar_model  # noqa: E402

SCREEN = ROOT / "benches" / "tm_screen.sp"
CELL = ROOT / "cells" / "zm_cell.sp"
GOOD_SIGMAS = 4
FIGURES = ["dv_weak", "dv_good", "weak_flips", "good_fails", "weak_normal_fails"]

# TEST-MODE TRIP CIRCUIT
# Each wordline comes from a driver on a settled tap, as in the screen. XT0 writes 0 into Q
# and XT1 writes 1, both from the one falling bitline s. Each cell has its own tap and driver,
# because a flip kicks a shared wordline and can flip the other cell before its own trip.
TRIP = """
Vdd vdd 0 {{vdd}}
XVWL0 vdd vdd 0 0 vwl0 vdd 0 zm_vwl
XWL0 0 vwl0 wl0 vdd 0 zm_wldrv
XVWL1 vdd vdd 0 0 vwl1 vdd 0 zm_vwl
XWL1 0 vwl1 wl1 vdd 0 zm_wldrv
Vs s 0 pwl(0 {{vdd}} {settle} {{vdd}} {end} {low})
XT0 s vdd wl0 vdd 0 zm_cell
XT1 vdd s wl1 vdd 0 zm_cell
.ic v(xt0.q)={{vdd}} v(xt0.qb)=0 v(xt1.q)=0 v(xt1.qb)={{vdd}}
.nodeset v(xt0.q)={{vdd}} v(xt0.qb)=0 v(xt1.q)=0 v(xt1.qb)={{vdd}}
.save v(s) v(xt0.qb) v(xt1.q)
"""
TRIP_CELLS = ["xt0", "xt1"]
DIRECTIONS = ["w0", "w1"]


def shift_points(thresholds):
    """Nominal point, then +sigma and -sigma of each threshold of both trip cells."""
    points = [{}]
    for side, name, model, sigma in thresholds:
        for sign in (1.0, -1.0):
            step = sign * sigma * sensitivity.shift_sign(model)
            points.append({f"m.{cell}.{side}.{name}.m{model}".lower(): step for cell in TRIP_CELLS})
    return points


def trip_analysis(point):
    step = f"{sensitivity.TIME_STEP:g}"
    return [f"tran {step} {sensitivity.SETTLE + sensitivity.RAMP:g} 0 {step}",
            f"wrdata trip{point}.txt v(s) v(xt0.qb) v(xt1.q)"]


def point_trips(folder, point):
    time, (bitline, w0, w1) = sensitivity.read_columns(folder / f"trip{point}.txt", 3)
    vdd = float(bitline[0])
    settled = int(np.searchsorted(time, 0.9 * sensitivity.SETTLE))
    trips = [sensitivity.write_trip(bitline, node, vdd, settled) for node in (w0, w1)]
    if None in trips:
        raise ValueError(f"a test-mode write at point {point} did not flip within the ramp")
    return trips


def good_target(trips, sigmas):
    """Mean and sigma of each direction, and the lower mean - 4 sigma, from the shifted points.

    trips holds (w0, w1) for the nominal point, then +sigma and -sigma of each threshold.
    """
    if len(trips) != 1 + 2 * len(sigmas):
        raise ValueError("need a nominal point and two shifted points for each threshold")
    spread = {}
    for index, direction in enumerate(DIRECTIONS):
        values = [trip[index] for trip in trips]
        spread[direction] = zebmar_model.predict_from_runs(values[0], values[1::2], values[2::2], sigmas)
    target = min(zebmar_model.margin(mean, sigma, GOOD_SIGMAS) for mean, sigma in spread.values())
    return spread, target


def derive_target(folder, header, netlist, half_text):
    thresholds = sensitivity.thresholds_of(sensitivity.parse_half(half_text))
    points = shift_points(thresholds)
    paths = sorted({path for point in points for path in point})
    body = TRIP.format(settle=f"{sensitivity.SETTLE:g}", end=f"{sensitivity.SETTLE + sensitivity.RAMP:g}",
                       low=sensitivity.BITLINE_LOW)
    lines = ["* test-mode trip of the good cell", header.rstrip(), f".include {netlist}",
             CELL.read_text().rstrip(), body]
    sensitivity.run_deck(folder, "trip", lines + sensitivity.control_block(points, paths, trip_analysis))
    trips = [point_trips(folder, point) for point in range(len(points))]
    return good_target(trips, [t[3] for t in thresholds])


# SCREEN
def screen_deck(screen_text, header, netlist, target):
    """The screen deck with the kit header, the cells and the derived target ahead of its body."""
    title, _, body = screen_text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return [title, header.rstrip(), f".include {netlist}", f".param t_good={target:.6g}", body.rstrip()]


def screen_figures(log):
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed!)", log)
    if failed:
        raise RuntimeError(f"measure {' '.join(a or b for a, b in failed)} failed")
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RuntimeError(f"the screen printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Test-mode screen with its good cell derived from the cell")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding every cell of the screen")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/tm_screen"))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("a header and a netlist are needed (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    folder = Path(args.folder).resolve()
    netlist = Path(args.netlist).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(sensitivity.SPICEINIT)
        header = Path(args.header).read_text()
        spread, target = derive_target(folder, header, netlist, netlist.read_text())
        sensitivity.run_deck(folder, "screen", screen_deck(SCREEN.read_text(), header, netlist, target))
        figures = screen_figures((folder / "screen.log").read_text())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"tm_screen: {error}", file=sys.stderr)
        return 1

    for direction, (mean, sigma) in spread.items():
        print(f"tm_wtrip_{direction}_mean = {mean:.6g}")
        print(f"tm_wtrip_{direction}_sigma = {sigma:.6g}")
    print(f"t_good = {target:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
