#!/usr/bin/env python3
"""Types out cells/zm_loads.sp, the wire loads that every bench and netlist script takes."""
import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16

# CELL PITCH, layout plan in "Cell sizing" (um)
CELL_WIDTH = 4.5    # along the wordline
CELL_HEIGHT = 1.6   # along the bitline

# WIRE CAPACITANCE TO GROUND, area plus fringe plus neighbours (fF per um)
BITLINE_FF_PER_UM = 0.12    # metal2, both neighbours switching
WORDLINE_FF_PER_UM = 0.10   # metal1 strap over the poly gate line

# Control lines (PREB, WP, SAE, LE, WLEN, VWL) run the width or height of the array in metal1,
# with 20% for the turns and contacts
CONTROL_LENGTH_FACTOR = 1.2

BITLINE_CELL_FF = BITLINE_FF_PER_UM * CELL_HEIGHT
WORDLINE_CELL_FF = WORDLINE_FF_PER_UM * CELL_WIDTH
CONTROL_FF = WORDLINE_FF_PER_UM * CELL_WIDTH * COLUMNS * CONTROL_LENGTH_FACTOR


def params():
    return {
        "c_bl_cell": BITLINE_CELL_FF,
        "c_wl_cell": WORDLINE_CELL_FF,
        "c_bl_wire": BITLINE_CELL_FF * ROWS,
        "c_wl_wire": WORDLINE_CELL_FF * COLUMNS,
        "c_control_wire": CONTROL_FF,
    }


def netlist():
    lines = [
        "* Wire loads of the array and the control lines, estimated from the cell pitch.",
        "* Typed out by cells/loads.py; edit that script, not this file.",
    ]
    for name, value in params().items():
        lines.append(f".param {name}={value:.4g}f")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("zm_loads.sp")
    target.write_text(netlist())
