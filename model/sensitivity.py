#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import butterfly  # noqa: E402
import zebmar_model  # noqa: E402

DEVICES = ["XPG", "XPD", "XPU"]
SIDES = ["XL", "XR"]  # XL holds Q, XR holds QB
TEST_MODE_DROP = 0.2  # wordline high at VDD - VDD/5
# Boosted wordline at VDD (1 + BOOST_RISE). The kick is a capacitance ratio and scales with VDD,
# so the rise is a share of VDD, taken from the least that the boost row allows at 1.2 V (0.1 V).
BOOST_RISE = 0.1 / 1.2
# The assist serves supplies up to 1.5 V, so the boosted writes run only below 1.55 V, as in
# cell_mc. At the specification's supplies no wordline is boosted, and a cell whose read disturb
# at VDD (1 + BOOST_RISE) flips it would stop the run with no figure that a row reads there.
BOOST_BELOW = 1.55
BITLINE_LOW = -0.4  # ramps end below ground, so a write that fails at 0 V still gives a trip
WEAK_TRIP = 0.05
WEAK_SHIFTS = [0.04 * k for k in range(31)]  # to 1.2 V: slow PMOS at 1.98 V needs about 0.9 V
SETTLE = 100e-9  # read and standby currents and the start state are taken just before the ramp
# 0.1 mV/ns at 1.62 V, where the flip lags the static trip by well under 1 mV. With slow PMOS at
# 0 C the lag grows as the supply falls, to about 2 mV at 1.2 V and 9 mV at 1.0 V, so the trip
# there reads low.
RAMP = 20e-6
TIME_STEP = 5e-9
# The trip is where the node that held 0 passes 0.35 VDD. That node stays below 0.25 VDD up to
# the trip, and some cells linger near VDD/2 for 100 ns after it.
TRIP_LEVEL = 0.35

# Metric, printed unit suffix and scale of the sensitivity table
METRICS = {
    "snm_q0": ("_mv", 1e3),
    "snm_q1": ("_mv", 1e3),
    "wtrip_w0": ("_mv", 1e3),
    "wtrip_w1": ("_mv", 1e3),
    "tm_wtrip_w0": ("_mv", 1e3),
    "tm_wtrip_w1": ("_mv", 1e3),
    "boost_wtrip_w0": ("_mv", 1e3),
    "boost_wtrip_w1": ("_mv", 1e3),
    "iread_q0": ("_ua", 1e6),
    "iread_q1": ("_ua", 1e6),
    "ileak_q0": ("_na", 1e9),
    "ileak_q1": ("_na", 1e9),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# TEST CIRCUITS
# The butterfly is a DC sweep of two open-loop halves. The writes are slow transient ramps
# from a defined state: a DC sweep of several bistable cells falls back to a fresh operating
# point whenever one cell flips, and that can land the others in the wrong state.
BUTTERFLY = """
Vdd vdd 0 {vdd}
Vu u 0 0
XHL vdd vdd u ql vdd 0 zm_half
XHR vdd vdd u qr vdd 0 zm_half
"""

WRITES = """
Vdd vdd 0 {{vdd}}
Vwl wl 0 {{vdd}}
Vwlt wlt 0 {{vdd*{level}}}
Vwoff wloff 0 0

* writes: s falls from VDD, the other bitline stays at VDD
Vs s 0 pwl(0 {{vdd}} {settle} {{vdd}} {end} {low})
Vw0b vdd bw0 0
Vw1a vdd aw1 0
XW0 s bw0 wl vdd 0 zm_cell
XW1 aw1 s wl vdd 0 zm_cell
XT0 s vdd wlt vdd 0 zm_cell
XT1 vdd s wlt vdd 0 zm_cell

* standby
Vl0 sl0 0 0
Vl1 sl1 0 0
XL0 vdd vdd wloff vdd sl0 zm_cell
XL1 vdd vdd wloff vdd sl1 zm_cell

.ic v(xw0.q)={{vdd}} v(xw0.qb)=0 v(xt0.q)={{vdd}} v(xt0.qb)=0
.ic v(xw1.q)=0 v(xw1.qb)={{vdd}} v(xt1.q)=0 v(xt1.qb)={{vdd}}
.ic v(xl0.q)=0 v(xl0.qb)={{vdd}} v(xl1.q)={{vdd}} v(xl1.qb)=0
"""
# The boosted writes run in a deck of their own, so the flips of XB0 and XB1 leave the time
# steps, and so the figures, of the other cells as they were.
BOOST = """
Vdd vdd 0 {{vdd}}
Vwlb wlb 0 {{vdd*{level}}}
Vs s 0 pwl(0 {{vdd}} {settle} {{vdd}} {end} {low})
XB0 s vdd wlb vdd 0 zm_cell
XB1 vdd s wlb vdd 0 zm_cell
.ic v(xb0.q)={{vdd}} v(xb0.qb)=0 v(xb1.q)=0 v(xb1.qb)={{vdd}}
"""
WRITE_INSTANCES = ["xw0", "xw1", "xt0", "xt1", "xl0", "xl1"]
BOOST_INSTANCES = ["xb0", "xb1"]
CELL_INSTANCES = WRITE_INSTANCES + BOOST_INSTANCES
HALF_INSTANCES = {"XL": "xhl", "XR": "xhr"}


# NETLIST
def parse_half(text):
    """Model, width and length of each device of subcircuit zm_half."""
    match = re.search(r"^\.subckt\s+zm_half\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise ValueError("no zm_half subcircuit in the netlist")
    devices = {}
    for line in match.group(1).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].upper() not in DEVICES:
            continue
        params = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{fields[0]} has no w or l")
        devices[fields[0].upper()] = (fields[5], float(params["w"]), float(params["l"]))
    missing = set(DEVICES) - set(devices)
    if missing:
        raise ValueError(f"zm_half lacks {sorted(missing)}")
    return devices


def thresholds_of(devices):
    """The six thresholds as (side, device, model, sigma)."""
    return [(side, name, devices[name][0], zebmar_model.threshold_sigma(*devices[name]))
            for side in SIDES for name in DEVICES]


def device_paths(side, name, model):
    """ngspice names of the BSIM4 instance of one cell device in every test circuit."""
    inner = f"m{model}"
    paths = [f"m.{cell}.{side}.{name}.{inner}".lower() for cell in CELL_INSTANCES]
    paths.append(f"m.{HALF_INSTANCES[side]}.{name}.{inner}".lower())
    return paths


def paths_of(paths, instances):
    """The device paths that lie in the given top-level instances."""
    instances = set(instances)
    return [path for path in paths if path.split(".")[1] in instances]


def shift_sign(model):
    # a positive shift raises the threshold magnitude, so delvto falls for a PMOS
    return -1.0 if "pfet" in model else 1.0


# SHIFTED POINTS
def shift_points(thresholds):
    """Nominal point, then +sigma and -sigma of each threshold in turn."""
    points = [{}]
    for side, name, model, sigma in thresholds:
        for sign in (1.0, -1.0):
            step = sign * sigma * shift_sign(model)
            points.append({path: step for path in device_paths(side, name, model)})
    return points


def weak_points(devices):
    """Both pass gates raised together, over a grid of shifts."""
    model = devices["XPG"][0]
    paths = device_paths("XL", "XPG", model) + device_paths("XR", "XPG", model)
    return [{path: shift * shift_sign(model) for path in paths} for shift in WEAK_SHIFTS]


# SIMULATION
def control_block(points, paths, analysis):
    """Control lines that run every point; each point maps device paths to a delvto shift."""
    lines = [".control"]
    for index, path in enumerate(paths):
        lines += [f"let t = @{path}[delvto]", f'set nominal{index} = "$&t"']
    for point, shifts in enumerate(points):
        for index, path in enumerate(paths):
            lines += [f"let t = $nominal{index} + {shifts.get(path, 0.0):.9g}",
                      f"alter @{path}[delvto] = t"]
        lines += analysis(point)
    lines += ["quit", ".endc", ".end"]
    return lines


def butterfly_analysis(point):
    return ["op", "let vsup = v(vdd)", 'set vsup = "$&vsup"',
            "dc vu 0 $vsup 4m", f"wrdata butterfly{point}.txt v(ql) v(qr)"]


def boost_analysis(point):
    return [f"tran {TIME_STEP:g} {SETTLE + RAMP:g} 0 {TIME_STEP:g}",
            f"wrdata boost{point}.txt v(s) v(xb0.qb) v(xb1.q)"]


def write_analysis(point):
    return [f"tran {TIME_STEP:g} {SETTLE + RAMP:g} 0 {TIME_STEP:g}",
            f"wrdata write{point}.txt v(s) v(xw0.qb) v(xw1.q) v(xt0.qb) v(xt1.q)",
            f"wrdata current{point}.txt i(vw1a) i(vw0b) i(vl0) i(vl1)"]


def run_deck(folder, name, lines):
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed, see {folder / (name + '.log')}")


def ramp_circuits():
    """The write deck (plain and test-mode wordlines, standby cells) and the boosted-write deck."""
    ramp = {"settle": f"{SETTLE:g}", "end": f"{SETTLE + RAMP:g}", "low": BITLINE_LOW}
    return (WRITES.format(level=1 - TEST_MODE_DROP, **ramp),
            BOOST.format(level=f"{1 + BOOST_RISE:.15g}", **ramp))


def supply_of(header, vdd=None):
    """The run's supply: the given one, else the header's last .param vdd."""
    if vdd is not None:
        return float(vdd)
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header)
    if not found:
        raise ValueError("the header gives no .param vdd and no --vdd was given")
    return float(found[-1])


def simulate(folder, header, half_text, cell_text, points, vdd=None, temp=None):
    folder.mkdir(parents=True, exist_ok=True)
    boosted = supply_of(header, vdd) < BOOST_BELOW
    (folder / ".spiceinit").write_text(SPICEINIT)
    common = ["* bitcell threshold sensitivities", header.rstrip()]
    if vdd is not None:
        common.append(f".param vdd={vdd}")
    if temp is not None:
        common.append(f".temp {temp}")
    common.append(half_text.rstrip())
    paths = sorted({path for point in points for path in point})

    half_paths = paths_of(paths, HALF_INSTANCES.values())
    run_deck(folder, "butterfly", common + [BUTTERFLY]
             + control_block(points, half_paths, butterfly_analysis))

    writes, boost = ramp_circuits()
    run_deck(folder, "writes", common + [cell_text.rstrip(), writes]
             + control_block(points, paths_of(paths, WRITE_INSTANCES), write_analysis))
    if boosted:
        run_deck(folder, "boost", common + [cell_text.rstrip(), boost]
                 + control_block(points, paths_of(paths, BOOST_INSTANCES), boost_analysis))

    return [point_metrics(folder, point, boosted) for point in range(len(points))]


# EXTRACTION
def write_trip(bitline, low_node, vdd, start):
    """Bitline voltage at which a write ramp flips the cell, from the node that held 0."""
    level = TRIP_LEVEL * vdd
    if not low_node[start] < 0.25 * vdd:
        raise ValueError("a write cell did not start in its defined state")
    crossing = np.nonzero((low_node[start:-1] < level) & (low_node[start + 1:] >= level))[0]
    if not crossing.size:
        return None
    i = start + crossing[0]
    fraction = (level - low_node[i]) / (low_node[i + 1] - low_node[i])
    return float(bitline[i] + fraction * (bitline[i + 1] - bitline[i]))


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled ngspice output")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def point_metrics(folder, point, boosted=True):
    """Every metric of one point; the boosted write trips only where the boosted deck ran."""
    snm_q0, snm_q1 = butterfly.eye_sizes(*butterfly.read_sweep(folder / f"butterfly{point}.txt"))
    time, (bitline, w0, w1, t0, t1) = read_columns(folder / f"write{point}.txt", 5)
    _, currents = read_columns(folder / f"current{point}.txt", 4)
    vdd = float(bitline[0])
    settled = int(np.searchsorted(time, 0.9 * SETTLE))
    metrics = {
        "snm_q0": snm_q0,
        "snm_q1": snm_q1,
        "wtrip_w0": write_trip(bitline, w0, vdd, settled),
        "wtrip_w1": write_trip(bitline, w1, vdd, settled),
        "tm_wtrip_w0": write_trip(bitline, t0, vdd, settled),
        "tm_wtrip_w1": write_trip(bitline, t1, vdd, settled),
        "iread_q0": float(currents[0][settled]),
        "iread_q1": float(currents[1][settled]),
        "ileak_q0": float(currents[2][settled]),
        "ileak_q1": float(currents[3][settled]),
    }
    if boosted:
        boost_time, (boost_bitline, b0, b1) = read_columns(folder / f"boost{point}.txt", 3)
        boost_settled = int(np.searchsorted(boost_time, 0.9 * SETTLE))
        metrics["boost_wtrip_w0"] = write_trip(boost_bitline, b0, vdd, boost_settled)
        metrics["boost_wtrip_w1"] = write_trip(boost_bitline, b1, vdd, boost_settled)
    return metrics


def metrics_of(results):
    """The metrics that the run simulated, in the order of METRICS."""
    return [metric for metric in METRICS if metric in results[0]]


# MODEL
def analyse(results, thresholds):
    """Change per sigma of each threshold, and the model's nominal, mean and sigma."""
    sigmas = [t[3] for t in thresholds]
    table, summary = {}, {}
    for metric in metrics_of(results):
        values = [r[metric] for r in results]
        if any(v is None for v in values):
            raise ValueError(f"{metric}: a write did not flip within the ramp")
        nominal, plus, minus = values[0], values[1::2], values[2::2]
        table[metric] = [(p - m) / 2 for p, m in zip(plus, minus)]
        summary[metric] = (nominal,) + zebmar_model.predict_from_runs(nominal, plus, minus, sigmas)
    return table, summary


def weak_cell(results):
    """Pass-gate shift that brings the normal write trip to 50 mV, and every metric there."""
    shifts = np.array(WEAK_SHIFTS[:len(results)])
    normal = np.array([r["wtrip_w0"] for r in results], dtype=float)
    below = np.nonzero(normal < WEAK_TRIP)[0]
    if not below.size or below[0] == 0:
        raise ValueError("the pass-gate grid does not bracket a 50 mV normal write trip")
    i = below[0]
    fraction = (normal[i - 1] - WEAK_TRIP) / (normal[i - 1] - normal[i])
    shift = shifts[i - 1] + fraction * (shifts[i] - shifts[i - 1])
    metrics = {}
    for metric in results[0]:
        before, after = results[i - 1][metric], results[i][metric]
        if before is None or after is None or not np.isfinite(before + after):
            raise ValueError(f"the weak cell's {metric} is missing next to the 50 mV point")
        metrics[metric] = float(before + fraction * (after - before))
    return float(shift), metrics


def linear_model(results, thresholds, weak, conditions):
    """Nominal value and first and second derivative per volt of every metric, for the macro model."""
    model = {"conditions": conditions,
             "thresholds": [{"side": side, "device": name, "model": model, "sigma": sigma}
                            for side, name, model, sigma in thresholds],
             "metrics": {}}
    for metric in metrics_of(results):
        nominal = results[0][metric]
        pairs = zip(results[1::2], results[2::2], thresholds)
        slopes = [zebmar_model.derivatives(nominal, plus[metric], minus[metric], t[3])
                  for plus, minus, t in pairs]
        model["metrics"][metric] = {"nominal": nominal,
                                    "first": [d[0] for d in slopes],
                                    "second": [d[1] for d in slopes]}
    if weak:
        model["weak"] = {"pass_gate_shift": weak[0], "metrics": weak[1]}
    return model


def table_lines(thresholds, table):
    """CSV of the change of each metric for a one-sigma rise of each threshold."""
    lines = ["metric," + ",".join(f"{side}.{name}" for side, name, _, _ in thresholds),
             "sigma_mv," + ",".join(f"{t[3] * 1e3:.2f}" for t in thresholds)]
    for metric, (suffix, scale) in METRICS.items():
        if metric not in table:
            continue
        lines.append(f"{metric}{suffix}," + ",".join(f"{v * scale:+.3f}" for v in table[metric]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitcell threshold sensitivities and linear model")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding subcircuit zm_half")
    parser.add_argument("--cell", default=str(ROOT / "cells" / "zm_cell.sp"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/sensitivity"))
    parser.add_argument("--vdd", type=float, help="overrides the header's vdd")
    parser.add_argument("--temp", type=float, help="overrides the header's temperature")
    parser.add_argument("--no-weak", action="store_true", help="skip the weak-cell search")
    parser.add_argument("--table", action="store_true", help="also print the sensitivity table")
    parser.add_argument("--json", help="linear model for the macro model (default: linear_model.json in the folder)")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("a header and a netlist are needed (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    try:
        half_text = Path(args.netlist).read_text()
        devices = parse_half(half_text)
        thresholds = thresholds_of(devices)
        points = shift_points(thresholds)
        if not args.no_weak:
            points += weak_points(devices)
        folder = Path(args.folder)
        results = simulate(folder, Path(args.header).read_text(), half_text,
                           Path(args.cell).read_text(), points, args.vdd, args.temp)
        count = 1 + 2 * len(thresholds)
        table, summary = analyse(results[:count], thresholds)
        weak = None if args.no_weak else weak_cell(results[count:])
        conditions = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                      "vdd": args.vdd or float(os.environ.get("SIGNOFF_VDD", "nan")),
                      "temp": args.temp if args.temp is not None
                      else float(os.environ.get("SIGNOFF_TEMP", "nan"))}
        model = linear_model(results[:count], thresholds, weak, conditions)
        Path(args.json or folder / "linear_model.json").write_text(json.dumps(model, indent=1) + "\n")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    # FIGURES
    lines = table_lines(thresholds, table)
    (folder / "sensitivity.csv").write_text("\n".join(lines) + "\n")
    if args.table:
        print("\n".join(lines))
    for metric, (suffix, scale) in METRICS.items():
        if metric not in summary:
            continue
        if not metric.startswith(("iread", "ileak")):
            suffix, scale = "", 1.0
        for label, value in zip(("nominal", "mean", "sigma"), summary[metric]):
            print(f"{metric}_{label}{suffix} = {value * scale:.6g}")
    pairs = [("snm_q0", "snm_q1"), ("wtrip_w0", "wtrip_w1"), ("tm_wtrip_w0", "tm_wtrip_w1"),
             ("boost_wtrip_w0", "boost_wtrip_w1")]
    for pair in [pair for pair in pairs if pair[0] in summary]:
        margins = [zebmar_model.margin(*summary[metric][1:]) for metric in pair]
        for metric, value in zip(pair, margins):
            print(f"{metric}_m4s = {value:.6g}")
        print(f"{pair[0][:-3]}_m4s = {min(margins):.6g}")
    if weak:
        print(f"weak_pg_shift = {weak[0]:.6g}")
        print(f"weak_tm_wtrip = {weak[1]['tm_wtrip_w0']:.6g}")
        print(f"weak_tm_margin = {-weak[1]['tm_wtrip_w0']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
