#!/usr/bin/env python3
"""Types out cells/wire_loads.py from Magic's extraction of the drawn array (`make wire_loads`)."""
import importlib.util
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# layout/zm_array.py is loaded by its path, because cells/ has a module of the same name
_spec = importlib.util.spec_from_file_location("layout_zm_array", ROOT / "layout" / "zm_array.py")
_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_layout)
WIDTH, HEIGHT = _layout.WIDTH, _layout.HEIGHT  # the drawn cell pitch

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpanu]?)F?", text, re.I)
    if match is None:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


# Coupling capacitors count to ground on both nets, because a neighbour may switch the other way.
def net_loads(extracted):
    """Sum of every capacitor's value on each net, in fF."""
    loads = defaultdict(float)
    for line in extracted.read_text().splitlines():
        if not line[:1].upper() == "C":
            continue
        name, a, b, value = line.split()[:4]
        for net in (a, b):
            loads[net] += farads(value) * 1e15
    return loads


# The heaviest line is kept, so every bench sees the worst one.
def heaviest(loads, pattern, count):
    """The heaviest of the matching nets, its load and the lightest load."""
    nets = {net: value for net, value in loads.items() if re.fullmatch(pattern, net)}
    if len(nets) != count:
        raise SystemExit(f"expected {count} nets {pattern} in the extraction, found {sorted(nets)}")
    net = max(nets, key=nets.get)
    return net, nets[net], min(nets.values())


def module(extracted):
    loads = net_loads(extracted)
    bit_net, bitline, bit_least = heaviest(loads, r"BLB?\d+", 32)
    word_net, wordline, word_least = heaviest(loads, r"WL\d+", 16)
    return "\n".join([
        '"""Wire loads of the drawn array.',
        "",
        "Typed out by layout/wire_loads.py from Magic's extraction of build/gds/zm_array.gds",
        "(`make wire_loads`); edit the layout or that script, not this file.",
        '"""',
        "",
        "# DRAWN CELL PITCH (um), layout/zm_array.py",
        f"CELL_WIDTH = {WIDTH}     # along the wordline",
        f"CELL_HEIGHT = {HEIGHT}    # along the bitline",
        "",
        "# EXTRACTED WIRING, every capacitor on the net counted to ground (fF)",
        f"BITLINE_WIRE_FF = {bitline:.3f}    # {bit_net}, the heaviest of 32; the lightest is {bit_least:.3f}",
        f"WORDLINE_WIRE_FF = {wordline:.3f}  # {word_net}, the heaviest of 16; the lightest is {word_least:.3f}",
        "",
    ])


if __name__ == "__main__":
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "zm_array.spice"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "cells" / "wire_loads.py"
    target.write_text(module(source))
