#!/usr/bin/env python3
"""Types out cells/zm_array.sp, the 16 x 16 array of zm_cell."""
import sys
from pathlib import Path

from loads import COLUMNS, ROWS


def names(prefix, count, suffix=""):
    """A bus as a list of pins, for example BL0 BL1 ... BL15."""
    return " ".join(f"{prefix}{i}{suffix}" for i in range(count))


def netlist():
    bitlines = names("BL", COLUMNS)
    complements = names("BLB", COLUMNS)
    wordlines = names("WL", ROWS)
    lines = [
        "* Typed out by cells/zm_array.py; edit that script, not this file.",
        f".subckt zm_array {bitlines}",
        f"+ {complements}",
        f"+ {wordlines} VDD VSS",
        "",
        "* CELLS",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"X{row}_{column} BL{column} BLB{column} WL{row} VDD VSS zm_cell")
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("zm_array.sp")
    target.write_text(netlist())
