#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
import macro_cells  # noqa: E402
import march  # noqa: E402

PERIOD_NS = 20.0  # the tester clock of the controller's flow


def screen(model, macros, seed=0):
    """Good and weak model macros through the full March, solid background.

    Each good macro runs in test mode. Each weak macro is the same draw with one weak cell at a
    seeded address and bit, and runs in test mode and in normal mode.
    """
    rng = np.random.default_rng(seed)
    counts = {"good_failed": 0, "weak_escaped": 0, "weak_misplaced": 0,
              "weak_failed_normal": 0, "timing_violations": 0}
    for index in range(macros):
        cells = macro_cells.draw_macro(model, seed + index)
        address, bit = (int(v) for v in rng.integers(0, 16, 2))
        weak_cells = macro_cells.draw_macro(model, seed + index, weak=[(address, bit)])

        runs = ((cells, True), (weak_cells, True), (weak_cells, False))
        outcomes = []
        for run_cells, test_mode in runs:
            device = macro.Macro(run_cells, seed=seed + index)
            outcomes.append(march.run_march(device, test_mode, False, PERIOD_NS))
            counts["timing_violations"] += len(device.violations)
        good, weak, weak_normal = outcomes

        counts["good_failed"] += good.fail
        counts["weak_escaped"] += not weak.fail
        counts["weak_misplaced"] += weak.fail and (weak.address, weak.bit) != (address, bit)
        counts["weak_failed_normal"] += weak_normal.fail
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model macros through the March C- screen")
    parser.add_argument("models", nargs="+", help="linear_model.json files of the model bench")
    parser.add_argument("--macros", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=0)
    args = parser.parse_args(argv)

    print("| corner | supply (V) | temperature (C) | macros | good failed | weak escaped "
          "| weak caught elsewhere | weak failed in normal mode | timing violations |")
    print("|---|---|---|---|---|---|---|---|---|")
    status = 0
    for path in args.models:
        try:
            model = macro_cells.load(path)
            counts = screen(model, args.macros, args.seed)
        except (OSError, ValueError) as error:
            print(f"population: {error}", file=sys.stderr)
            return 1
        where = model.conditions
        print(f"| {where.get('corner', '?')} | {where.get('vdd', '?')} | {where.get('temp', '?')} "
              f"| {args.macros} | {counts['good_failed']} | {counts['weak_escaped']} "
              f"| {counts['weak_misplaced']} | {counts['weak_failed_normal']} "
              f"| {counts['timing_violations']} |")
        if counts["good_failed"] or counts["weak_escaped"] or counts["timing_violations"]:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
