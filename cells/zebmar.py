#!/usr/bin/env python3
"""Types out cells/zebmar.sp, the macro top that joins the blocks."""
import sys
from pathlib import Path

from loads import COLUMNS, CONTROL_FF, ROWS
from wire_loads import WORDLINE_WIRE_FF
from zm_array import names


# supply of each always-on group; the probe variant brings each out on its own pin
SHARED = {"array": "VDD", "dout": "VDD", "sleep": "VDD", "wells": "VDD"}
PROBE = {"array": "VDDA", "dout": "VDDO", "sleep": "VDDS", "wells": "VDDW"}


def netlist(name="zebmar", supplies=SHARED):
    """The macro top; with supplies=PROBE, each always-on group's supply is a pin of its own."""
    rails = " ".join(dict.fromkeys(supplies.values()))
    array, dout, sleep, wells = (supplies[group] for group in ("array", "dout", "sleep", "wells"))
    addresses = names("A", 4)
    data = names("D", COLUMNS)
    outputs = names("Q", COLUMNS)
    latched_data = names("DL", COLUMNS)
    selects = names("SEL", ROWS, "B")
    periphery_data = names("DP", COLUMNS)
    wordlines = names("WL", ROWS)
    lines = [
        "* Typed out by cells/zebmar.py; edit that script, not this file.",
        f".subckt {name} CLK EN WE TM WA {addresses}",
        f"+ {data}",
        f"+ {outputs} {rails} VSS SLEEP",
        "",
        "* SLEEP, header and isolation; the periphery runs from VDDP",
        f"XSLP SLEEP CLK EN WE TM WA {addresses} {data}",
        "+ CLKP ENP WEP TMP WAP AP0 AP1 AP2 AP3",
        f"+ {periphery_data}",
        f"+ {wordlines}",
        f"+ AWAKE VDDP {sleep} VSS zm_sleep",
        "",
        "* CONTROL",
        f"XCTRL CLKP ENP WEP TMP WAP AP0 AP1 AP2 AP3 {periphery_data}",
        "+ AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3",
        f"+ {latched_data}",
        "+ PREB WLEN WP SAE LE TML TMW TMF AW VDDP VSS zm_ctrl",
        "",
        "* ROWS",
        "XDEC AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3 WLEN",
        f"+ {selects} VDDP VSS zm_rowdec",
        f"XVWL TMF TMW AW WLEN VWL VDDP VSS zm_vwl c_replica={WORDLINE_WIRE_FF / 2:.4g}f",
        "* the drivers' n-well stays on VDD, reverse biased when VWL is at the tap or collapsed",
    ]
    for row in range(ROWS):
        lines.append(f"XWL{row} SEL{row}B VWL WL{row} {wells} VSS zm_wldrv")
    lines += [
        "",
        "* ARRAY",
        "XARRAY " + names("BL", COLUMNS),
        "+ " + names("BLB", COLUMNS),
        "+ " + names("WL", ROWS) + f" {array} VSS zm_array",
        "",
        "* COLUMNS",
    ]
    for column in range(COLUMNS):
        c = column
        lines += [
            f"XPRE{c} BL{c} BLB{c} PREB VDDP zm_pre",
            f"XWD{c} DL{c} WP BL{c} BLB{c} VDDP VSS zm_wdrv",
            f"XSA{c} BL{c} BLB{c} SAE SO{c} SOB{c} VDDP VSS zm_sa",
            f"XDO{c} SO{c} SOB{c} LE AWAKE Q{c} {dout} VSS zm_dout",
        ]
    lines += ["", "* CONTROL WIRES"]
    for net in ("PREB", "WP", "SAE", "LE", "VWL", "WLEN"):
        lines.append(f"CW{net} {net} VSS {CONTROL_FF:.4g}f")
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "zebmar.sp").write_text(netlist())
    (folder / "zebmar_probe.sp").write_text(netlist("zebmar_probe", PROBE))
