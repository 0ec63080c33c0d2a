#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SHOWN = 20  # wrong bits listed before the rest are counted


def report(out, bench="function"):
    """Summary lines of one signoff sim run of a function bench; raises ValueError if it can't."""
    folders = sorted((Path(out) / "spec" / bench).glob("*/run.log"))
    if not folders:
        raise ValueError(f"no run of {bench} under {out}")
    lines = []
    for log_path in folders:
        folder = log_path.parent
        log = log_path.read_text(errors="replace")
        deck = (folder / "run.sp").read_text(errors="replace")
        checked = len(re.findall(r"^let bits_wrong = bits_wrong \+", deck, re.M))
        found = re.findall(r"^bits_wrong = (\S+)\s*$", log, re.M)
        try:
            wrong = float(found[0]) if len(found) == 1 else -1.0
        except ValueError:
            wrong = -1.0
        if wrong < 0 or not wrong.is_integer():
            raise ValueError(f"{log_path}: no single bits_wrong count")
        wrong = int(wrong)
        listed = re.findall(r"^wrong bit: (.*)$", log, re.M)
        if len(listed) != wrong or checked == 0:
            raise ValueError(f"{log_path}: {wrong} bits wrong but {len(listed)} listed of {checked}")
        lines.append(f"{bench} at {folder.name}: {wrong} of {checked} bits read wrong")
        lines += [f"  {entry}" for entry in listed[:SHOWN]]
        if wrong > SHOWN:
            lines.append(f"  and {wrong - SHOWN} more")
        lines.append(f"  run folder: {folder}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bits read wrong in a function bench run")
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--bench", default="function")
    args = parser.parse_args(argv)
    try:
        print("\n".join(report(args.out, args.bench)))
    except (OSError, ValueError) as error:
        print(f"function_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
