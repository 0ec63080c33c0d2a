#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import make_benches as mb  # noqa: E402
import sensitivity  # noqa: E402

CELL = ROOT / "cells" / "zm_cell.sp"
TARGET_TRIP = -0.03   # V, the shifted cell's normal write trip
SHIFT_RANGE = (0.0, 0.8)
SHIFT_STEPS = 12      # 0.2 mV of pass-gate shift
RAMP_NS = 12000.0     # VDD to TARGET_TRIP at about 0.1 mV/ns, as in the cell's trip runs
ROW = 5
FIGURES = ["assisted_misses", "unassisted_takes"]

# CALIBRATION
# One cell with both pass gates shifted, wordline at VDD. BL falls slowly to the target trip
# with BLB at VDD; the cell flips only if its trip is at or above the target.
CALIBRATION = """
Vdd vdd 0 {{vdd}}
Vbl bl 0 pwl(0 {{vdd}} 100n {{vdd}} {end}n {target})
Vgl vdd gl {{shift}}
Vgr vdd gr {{shift}}
XL bl gl qb q vdd 0 zm_half
XR vdd gr q qb vdd 0 zm_half
.ic v(q)={{vdd}} v(qb)=0
.save v(q) v(qb)
"""


def calibration_lines(low, high, steps):
    """Bisection on the shift: low flips, high does not."""
    return [
        ".control",
        f"let low = {low}",
        f"let high = {high}",
        "let step = 0",
        f"while step < {steps}",
        "  let mid = (low + high) / 2",
        "  alterparam shift = $&mid",
        "  reset",
        f"  tran 5n {RAMP_NS + 100:g}n 0 5n uic",
        "  let flipped = v(q)[length(v(q)) - 1] lt v(qb)[length(v(qb)) - 1]",
        "  if flipped",
        "    let low = mid",
        "  else",
        "    let high = mid",
        "  end",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "let shift_v = high",
        'echo "shift_v = $&shift_v"',
        "quit",
        ".endc",
        ".end",
    ]


def calibrate(folder, header, netlist):
    body = CALIBRATION.format(end=f"{100 + RAMP_NS:g}", target=TARGET_TRIP)
    lines = ["* shifted cell: pass-gate shift for a normal write trip at the target", header.rstrip(),
             f".include {netlist}", ".param shift=0.3", body]
    sensitivity.run_deck(folder, "calibration", lines + calibration_lines(*SHIFT_RANGE, SHIFT_STEPS))
    found = re.findall(r"(?m)^shift_v = (\S+)$", (folder / "calibration.log").read_text())
    if not found:
        raise RuntimeError("the calibration printed no shift")
    shift = float(found[-1])
    if not SHIFT_RANGE[0] < shift < SHIFT_RANGE[1]:
        raise RuntimeError(f"the shift {shift:g} V is at the end of its search range")
    return shift


# SCREEN
def screen_cycles():
    """Row ROW written 0 and then 1, each first with WA low (must not take), then WA high (must)."""
    return [mb.Cycle("w", ROW, 0x0000), mb.Cycle("w", ROW, 0x0000, assist=1),
            mb.Cycle("w", ROW, mb.MASK), mb.Cycle("w", ROW, mb.MASK, assist=1)]


def screen_body(shift):
    bench = mb.Bench("Zebmar assist screen: a shifted cell in column 0 written with and without WA",
                     screen_cycles(), period=mb.ASSIST_PERIOD)
    lines, _ = mb.control_slice(bench)
    lines = [line for line in lines if not line.startswith((".include $ROOT", "* Typed out"))]
    lines += [
        "",
        "* SHIFTED CELL, column 0",
        f"XSL bl0 sgl sqb sq vdd 0 zm_half",
        f"XSR blb0 sgr sq sqb vdd 0 zm_half",
        f"Vsgl wl{ROW} sgl {shift:.6g}",
        f"Vsgr wl{ROW} sgr {shift:.6g}",
        ".ic v(sq)={vdd} v(sqb)=0",
        "",
        ".options klu",
        ".save v(vdd) v(sq) v(sqb) v(vwl) v(wl5)",
        f".tran 0.02n {bench.stop():.3f}n 0 0.2n",
        "",
        ".control",
        "run",
        "let vh = v(vdd)[0] / 2",
        "let assisted_misses = 0",
        "let unassisted_takes = 0",
    ]
    held = 1
    for index, cycle in enumerate(bench.cycles):
        at = bench.rise(index) + bench.sample
        lines.append(f"meas tran q{index} find v(sq) at={at:.3f}n")
        data = cycle.data & 1
        if cycle.assist:
            lines.append(f"let assisted_misses = assisted_misses + ((q{index} gt vh) ne {data})")
            held = data
        else:
            lines.append(f"let unassisted_takes = unassisted_takes + ((q{index} gt vh) ne {held})")
    lines += ['echo "assisted_misses = $&assisted_misses"', 'echo "unassisted_takes = $&unassisted_takes"',
              "quit", ".endc", ".end"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Assist screen: a cell that only the boosted wordline writes")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding every cell of the screen")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/assist_screen"))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("a header and a netlist are needed (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")

    folder = Path(args.folder).resolve()
    netlist = Path(args.netlist).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(sensitivity.SPICEINIT)
        header = Path(args.header).read_text()
        shift = calibrate(folder, header, netlist)
        lines = ["* assist screen", header.rstrip(), f".include {netlist}",
                 f".include {ROOT / 'cells' / 'zm_loads.sp'}", *screen_body(shift)[1:]]
        sensitivity.run_deck(folder, "screen", lines)
        log = (folder / "screen.log").read_text()
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise RuntimeError(f"the screen printed no {', '.join(missing)}")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"assist_screen: {error}", file=sys.stderr)
        return 1

    print(f"shift_v = {shift:.6g}")
    for name in FIGURES:
        print(f"{name} = {float(found[name]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
