"""layout/junctions.py against a hand-written extraction (tests/cases/junctions)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import junctions  # noqa: E402

HALF = (ROOT / "cells" / "zm_half.sp").read_text()
CELLS = (ROOT / "tests" / "cases" / "junctions" / "two_cells.spice").read_text()


def test_drawn_cells_match_and_edge_supply_contacts_are_counted():
    report, mismatches = junctions.check(HALF, CELLS)
    assert mismatches == 0
    assert "sky130_fd_pr__nfet_01v8 w=0.84 l=0.15: 3 extracted, 1 with an unshared supply contact" in report
    assert "sky130_fd_pr__nfet_01v8 w=0.84 l=0.3: 3 extracted, 0 with an unshared supply contact" in report


@pytest.mark.parametrize("old, new, message", [
    # a bitline junction that differs from the schematic's
    ("as=0.1176 ps=1.12 w=0.84 l=0.3", "as=0.1500 ps=1.12 w=0.84 l=0.3",
     "at BL: 0.15/1.12 against zm_half's 0.1176/1.12"),
    # a storage-node junction that differs from the schematic's
    ("X4 c1_q c1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1953",
     "X4 c1_q c1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2400",
     "at NODE: 0.24/1.305 against zm_half's 0.1953/1.305"),
    # a supply junction smaller than the schematic's shared contact
    ("as=0.2226 ps=1.37", "as=0.1000 ps=1.37", "at VSS: 0.1/1.37 below zm_half's 0.2226/1.37"),
    # a device of a size that zm_half does not have
    ("w=0.84 l=0.3", "w=0.64 l=0.3", "is not a zm_half device"),
])
def test_one_changed_device_is_one_mismatch(old, new, message):
    report, mismatches = junctions.check(HALF, CELLS.replace(old, new, 1))
    assert mismatches == 1
    assert message in report[-1]


def test_schematic_junction_change_fails_against_the_drawn_cells():
    changed_half = HALF.replace("ad=0.1176", "ad=0.1000")
    assert junctions.check(changed_half, CELLS)[1] == 3  # the three pass gates
