#!/usr/bin/env python3
"""Checks the junction areas of cells/zm_half.sp against Magic's extraction of the drawn array.

`make wire_loads` runs it after the extraction. Every extracted cell device is matched to the
zm_half device of the same model, width and length, and each diffusion terminal is compared by the
net it sits on:
  - bitline and storage node: the extracted area and perimeter must equal zm_half's, because they
    load the nodes that the read, the write and the Monte Carlo benches measure;
  - VDD or VSS: at least zm_half's. zm_half carries the contact shared with the mirrored neighbour;
    a cell beside a tap row or the array's edge has the whole contact to itself, which adds
    junction to a supply node only.
It prints one line a device kind and exits with 1 on any mismatch or unmatched device.
"""
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = {"VDD", "VSS"}


def devices(text):
    """(model, w, l, {terminal net: (area, perimeter)}) for each X line with junction parameters."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "ad=" not in line:
            continue
        drain, gate, source, body, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        try:
            junctions = {drain: (float(params["ad"]), float(params["pd"])),
                         source: (float(params["as"]), float(params["ps"]))}
            found.append((model, float(params["w"]), float(params["l"]), junctions))
        except KeyError as missing:
            raise SystemExit(f"no {missing} in the line: {line}")
    return found


def net_class(net):
    """BL for a bitline, the supply's name, or NODE for a storage node."""
    if net in SUPPLIES:
        return net
    if re.fullmatch(r"BLB?\d*", net):
        return "BL"
    return "NODE"


def by_class(junctions):
    return {net_class(net): value for net, value in junctions.items()}


def check(schematic_text, extracted_text):
    """Returns (report lines, number of mismatches)."""
    half = {}
    for model, w, l, junctions in devices(schematic_text):
        half[(model, w, l)] = by_class(junctions)
    if len(half) != 3:
        raise SystemExit(f"expected three distinct devices in zm_half, found {sorted(half)}")
    counts, edge, wrong = Counter(), Counter(), []
    for model, w, l, junctions in devices(extracted_text):
        key = (model, w, l)
        if key not in half:
            wrong.append(f"extracted device {model} w={w} l={l} is not a zm_half device")
            continue
        counts[key] += 1
        drawn = by_class(junctions)
        if set(drawn) != set(half[key]):
            wrong.append(f"{model} w={w} l={l} sits on {sorted(drawn)}, zm_half on {sorted(half[key])}")
            continue
        for kind, (area, perimeter) in drawn.items():
            want_area, want_perimeter = half[key][kind]
            if kind in SUPPLIES:
                if area < want_area - 1e-4 or perimeter < want_perimeter - 1e-4:
                    wrong.append(f"{model} l={l} at {kind}: {area}/{perimeter} below zm_half's "
                                 f"{want_area}/{want_perimeter}")
                elif area > want_area + 1e-4:
                    edge[key] += 1
            elif abs(area - want_area) > 1e-4 or abs(perimeter - want_perimeter) > 1e-4:
                wrong.append(f"{model} l={l} at {kind}: {area}/{perimeter} against zm_half's "
                             f"{want_area}/{want_perimeter}")
    lines = [f"{model} w={w} l={l}: {counts[(model, w, l)]} extracted, "
             f"{edge[(model, w, l)]} with an unshared supply contact"
             for model, w, l in sorted(half)]
    missing = [key for key in half if counts[key] == 0]
    wrong += [f"no extracted device matches zm_half's {key}" for key in missing]
    return lines + wrong, len(wrong)


if __name__ == "__main__":
    extracted = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "zm_array.spice"
    schematic = ROOT / "cells" / "zm_half.sp"
    report, mismatches = check(schematic.read_text(), extracted.read_text())
    print("\n".join(report))
    print(f"junction mismatches against cells/zm_half.sp: {mismatches}")
    sys.exit(1 if mismatches else 0)
