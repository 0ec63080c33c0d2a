#!/usr/bin/env python3
"""Types out cells/zm_array.sp, the 16 x 16 array of zm_cell with estimated wire loads."""
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16

# Cell pitch from the layout plan in "Cell sizing" (um)
CELL_WIDTH = 4.5    # along the wordline
CELL_HEIGHT = 1.6   # along the bitline

# Wire capacitance to ground, area plus fringe plus neighbours (fF per um)
BITLINE_FF_PER_UM = 0.12    # metal2, both neighbours switching
WORDLINE_FF_PER_UM = 0.10   # metal1 strap over the poly gate line


def names(prefix, count, suffix=""):
    """A bus as a list of pins, for example BL0 BL1 ... BL15."""
    return " ".join(f"{prefix}{i}{suffix}" for i in range(count))


def netlist():
    bitline_ff = BITLINE_FF_PER_UM * CELL_HEIGHT * ROWS
    wordline_ff = WORDLINE_FF_PER_UM * CELL_WIDTH * COLUMNS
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
    lines += ["", f"* BITLINE WIRES, {ROWS} cells of {CELL_HEIGHT} um each"]
    for column in range(COLUMNS):
        lines.append(f"CBL{column} BL{column} VSS {bitline_ff:.2f}f")
        lines.append(f"CBLB{column} BLB{column} VSS {bitline_ff:.2f}f")
    lines += ["", f"* WORDLINE WIRES, {COLUMNS} cells of {CELL_WIDTH} um each"]
    for row in range(ROWS):
        lines.append(f"CWL{row} WL{row} VSS {wordline_ff:.2f}f")
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("zm_array.sp")
    target.write_text(netlist())
