#!/usr/bin/env python3
"""Types out cells/zebmar.sp, the macro top that joins the blocks."""
import sys
from pathlib import Path

from loads import COLUMNS, CONTROL_FF, ROWS
from zm_array import names


def netlist():
    addresses = names("A", 4)
    data = names("D", COLUMNS)
    outputs = names("Q", COLUMNS)
    latched_data = names("DL", COLUMNS)
    selects = names("SEL", ROWS, "B")
    lines = [
        "* Typed out by cells/zebmar.py; edit that script, not this file.",
        f".subckt zebmar CLK EN WE TM {addresses}",
        f"+ {data}",
        f"+ {outputs} VDD VSS",
        "",
        "* CONTROL",
        f"XCTRL CLK EN WE TM {addresses} {data}",
        "+ AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3",
        f"+ {latched_data}",
        "+ PREB WLEN WP SAE LE TML TMW TMF VDD VSS zm_ctrl",
        "",
        "* ROWS",
        "XDEC AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3 WLEN",
        f"+ {selects} VDD VSS zm_rowdec",
        "XVWL TMF TMW VWL VDD VSS zm_vwl",
    ]
    for row in range(ROWS):
        lines.append(f"XWL{row} SEL{row}B VWL WL{row} VDD VSS zm_wldrv")
    lines += [
        "",
        "* ARRAY",
        "XARRAY " + names("BL", COLUMNS),
        "+ " + names("BLB", COLUMNS),
        "+ " + names("WL", ROWS) + " VDD VSS zm_array",
        "",
        "* COLUMNS",
    ]
    for column in range(COLUMNS):
        c = column
        lines += [
            f"XPRE{c} BL{c} BLB{c} PREB VDD zm_pre",
            f"XWD{c} DL{c} WP BL{c} BLB{c} VDD VSS zm_wdrv",
            f"XSA{c} BL{c} BLB{c} SAE SO{c} SOB{c} VDD VSS zm_sa",
            f"XDO{c} SO{c} SOB{c} LE Q{c} VDD VSS zm_dout",
        ]
    lines += ["", "* CONTROL WIRES"]
    for net in ("PREB", "WP", "SAE", "LE", "VWL", "WLEN"):
        lines.append(f"CW{net} {net} VSS {CONTROL_FF:.4g}f")
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("zebmar.sp")
    target.write_text(netlist())
