#!/usr/bin/env python3
"""Types out cells/zm_loads.sp, the wire loads that every bench and netlist script takes."""
import sys
from pathlib import Path

from wire_loads import BITLINE_WIRE_FF, CELL_WIDTH, WORDLINE_WIRE_FF

ROWS = 16
COLUMNS = 16

# CONTROL LINES, not drawn yet: PREB, WP, SAE, LE, WLEN and VWL run the width or height of the
# array in metal1, estimated at 0.10 fF/um with 20% for the turns and contacts
CONTROL_FF_PER_UM = 0.10
CONTROL_LENGTH_FACTOR = 1.2
CONTROL_FF = CONTROL_FF_PER_UM * CELL_WIDTH * COLUMNS * CONTROL_LENGTH_FACTOR


def params():
    return {
        "c_bl_wire": BITLINE_WIRE_FF,    # one bitline of the drawn array, extracted
        "c_wl_wire": WORDLINE_WIRE_FF,   # one wordline of the drawn array, extracted
        "c_control_wire": CONTROL_FF,    # estimate
    }


def netlist():
    lines = [
        "* Wire loads: bitline and wordline from the extraction of the drawn array (cells/wire_loads.py),",
        "* control lines estimated from the drawn cell pitch.",
        "* Typed out by cells/loads.py; edit that script, not this file.",
    ]
    for name, value in params().items():
        lines.append(f".param {name}={value:.4g}f")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("zm_loads.sp")
    target.write_text(netlist())
