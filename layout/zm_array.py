#!/usr/bin/env python3
"""Draws the Zebmar bitcell array (zm_array) in SKY130 and writes its GDS."""
import sys
from pathlib import Path

import klayout.db as db

ROWS = 16
COLUMNS = 16
TAP_AFTER_ROW = 7   # a tap row below row 0, after this row and above the last row

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
HVTP = (78, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# CELL PITCH (um)
WIDTH = 4.65         # along the wordline
HEIGHT = 1.32        # along the bitline, VSS and VDD contacts at y = 0, bitline contact at y = HEIGHT
CENTER = WIDTH / 2
TAP_HEIGHT = 1.3

# HALF CELL, left half; the right half is its mirror image about CENTER
N_STRIP = (0.235, 1.075)      # pass gate over pull-down, W 0.84
P_STRIP = (1.67, 2.09)       # pull-up, W 0.42
P_TOP = 0.805                 # the P strip ends below the wordline poly
N_COLUMN = 0.655              # contact column on the N strip
P_COLUMN = 1.88               # contact column on the P strip
GATE = (0.265, 0.415)         # pull-down and pull-up gate, L 0.15
GATE_ENDS = (0.105, 2.22)
GATE_CONTACT = 1.35           # poly contact of the inverter input, between the strips
Q_CONTACT = (0.595, 0.765)
WORDLINE = (0.88, 1.18)       # pass gate, L 0.30
WORDLINE_CONTACT = (0.995, 1.165)
STRAP = (0.70, 1.0)           # metal1 wordline strap
JUMPER = (0.27, 0.5)          # metal1 from Q to the right inverter input
CROSS = (0.255, 0.425)        # li1 from QB to the left inverter input
WELL = (P_STRIP[0] - 0.18, WIDTH - P_STRIP[0] + 0.18)
SOURCE_END = 0.125            # diffusion past a shared contact's centre line


def um(value):
    return int(round(value * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def draw_half(layout, layers):
    half = layout.create_cell("zm_half")
    n0, n1 = N_STRIP
    p0, p1 = P_STRIP

    # DIFFUSION
    rect(half, layers["diff"], n0, -SOURCE_END, n1, HEIGHT + SOURCE_END)
    rect(half, layers["diff"], p0, -SOURCE_END, p1, P_TOP)
    rect(half, layers["nsdm"], 0, -0.25, 1.2, HEIGHT + 0.25)

    # INVERTER GATE AND ITS CONTACT
    rect(half, layers["poly"], GATE_ENDS[0], GATE[0], GATE_ENDS[1], GATE[1])
    gate_y = sum(GATE) / 2
    rect(half, layers["poly"], GATE_CONTACT - 0.165, gate_y - 0.135, GATE_CONTACT + 0.165, gate_y + 0.135)
    square(half, layers["licon"], GATE_CONTACT, gate_y, 0.085)
    rect(half, layers["li"], GATE_CONTACT - 0.17, gate_y - 0.085, GATE_CONTACT + 0.17, gate_y + 0.085)
    rect(half, layers["npc"], GATE_CONTACT - 0.185, gate_y - 0.185, GATE_CONTACT + 0.185, gate_y + 0.185)

    # STORAGE NODE, pass gate and pull-down share the N strip contact
    q_y = sum(Q_CONTACT) / 2
    square(half, layers["licon"], N_COLUMN, q_y, 0.085)
    square(half, layers["licon"], P_COLUMN, q_y, 0.085)
    rect(half, layers["li"], N_COLUMN - 0.165, Q_CONTACT[0], P_COLUMN + 0.165, Q_CONTACT[1])

    # VSS CONTACT, shared with the row below and joined to the next column's on li1
    square(half, layers["licon"], N_COLUMN, 0, 0.085)
    rect(half, layers["li"], -0.17, -0.085, N_COLUMN + 0.165, 0.085)
    square(half, layers["mcon"], 0, 0, 0.085)
    rect(half, layers["met1"], -0.17, -0.13, 0.17, 0.13)
    square(half, layers["via"], 0, 0, 0.075)
    rect(half, layers["met2"], -0.13, 0, 0.13, HEIGHT)

    # BITLINE CONTACT, shared with the row above
    square(half, layers["licon"], N_COLUMN, HEIGHT, 0.085)
    rect(half, layers["li"], N_COLUMN - 0.17, HEIGHT - 0.085, N_COLUMN + 0.17, HEIGHT + 0.085)
    square(half, layers["mcon"], N_COLUMN, HEIGHT, 0.085)
    rect(half, layers["met1"], N_COLUMN - 0.17, HEIGHT - 0.13, N_COLUMN + 0.17, HEIGHT + 0.13)
    square(half, layers["via"], N_COLUMN, HEIGHT, 0.075)
    rect(half, layers["met2"], N_COLUMN - 0.13, 0, N_COLUMN + 0.13, HEIGHT)

    # VDD CONTACT of the pull-up, shared with the row below
    square(half, layers["licon"], P_COLUMN, 0, 0.085)
    return half


def draw_cell(layout, layers, half):
    cell = layout.create_cell("zm_cell")
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.R0, 0, 0)))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, um(WIDTH), 0)))

    # WELL AND IMPLANTS on the shared P strips
    rect(cell, layers["nwell"], WELL[0], 0, WELL[1], HEIGHT)
    rect(cell, layers["hvtp"], WELL[0], 0, WELL[1], HEIGHT)
    rect(cell, layers["psdm"], P_STRIP[0] - 0.125, -0.25, WIDTH - P_STRIP[0] + 0.125, HEIGHT + 0.25)

    # WORDLINE, poly through both pass gates, strapped on metal1 at the centre
    rect(cell, layers["poly"], 0, WORDLINE[0], WIDTH, WORDLINE[1])
    contact_y = sum(WORDLINE_CONTACT) / 2
    rect(cell, layers["poly"], CENTER - 0.165, WORDLINE[0], CENTER + 0.165, WORDLINE_CONTACT[1] + 0.05)
    square(cell, layers["licon"], CENTER, contact_y, 0.085)
    rect(cell, layers["li"], CENTER - 0.17, WORDLINE_CONTACT[0], CENTER + 0.17, WORDLINE_CONTACT[1])
    rect(cell, layers["npc"], CENTER - 0.185, contact_y - 0.185, CENTER + 0.185, HEIGHT)
    square(cell, layers["mcon"], CENTER, contact_y, 0.085)
    rect(cell, layers["met1"], CENTER - 0.145, contact_y - 0.115, CENTER + 0.145, contact_y + 0.115)
    rect(cell, layers["met1"], 0, STRAP[0], WIDTH, STRAP[1])

    # VDD, both pull-up sources to the centre metal2 line
    rect(cell, layers["li"], P_COLUMN - 0.165, -0.085, WIDTH - P_COLUMN + 0.165, 0.085)
    square(cell, layers["mcon"], CENTER, 0, 0.085)
    rect(cell, layers["met1"], CENTER - 0.17, -0.13, CENTER + 0.17, 0.13)
    square(cell, layers["via"], CENTER, 0, 0.075)
    rect(cell, layers["met2"], CENTER - 0.13, 0, CENTER + 0.13, HEIGHT)

    # CROSS-COUPLING
    # Q (left) reaches the right inverter input on metal1 and QB (right) the left one on li1,
    # because the two links of a mirror-image pair must cross.
    right_gate = WIDTH - GATE_CONTACT
    gate_y = sum(GATE) / 2
    rect(cell, layers["li"], N_COLUMN - 0.085, 0.30, N_COLUMN + 0.085, Q_CONTACT[1])
    rect(cell, layers["mcon"], N_COLUMN - 0.085, 0.30, N_COLUMN + 0.085, 0.47)
    rect(cell, layers["met1"], N_COLUMN - 0.145, JUMPER[0], right_gate + 0.145, JUMPER[1])
    square(cell, layers["mcon"], right_gate, gate_y, 0.085)
    rect(cell, layers["met1"], right_gate - 0.145, gate_y - 0.115, right_gate + 0.145, gate_y + 0.115)
    qb_x = WIDTH - P_COLUMN - 0.17
    rect(cell, layers["li"], GATE_CONTACT - 0.17, CROSS[0], qb_x + 0.17, CROSS[1])
    rect(cell, layers["li"], qb_x, CROSS[0], qb_x + 0.17, Q_CONTACT[1])
    return cell


def draw_tap(layout, layers):
    """Well and substrate taps for one column, with the VSS and VDD rails of the row."""
    tap = layout.create_cell("zm_tap")
    middle = TAP_HEIGHT / 2
    rect(tap, layers["nwell"], WELL[0], 0, WELL[1], TAP_HEIGHT)

    # SUBSTRATE TAPS at both column edges, to the VSS rail
    for x0, x1, contact in ((0, 0.995, 0.5), (WIDTH - 0.995, WIDTH, WIDTH - 0.5)):
        rect(tap, layers["tap"], x0, middle - 0.205, x1, middle + 0.205)
        square(tap, layers["licon"], contact, middle, 0.085)
        rect(tap, layers["li"], contact - 0.165, 0.35, contact + 0.165, middle + 0.085)
        rect(tap, layers["mcon"], contact - 0.085, 0.35, contact + 0.085, 0.52)
        # psdm encloses the tap by 0.125 um, past the column edge too, for the array's outer edges
        rect(tap, layers["psdm"], x0 - 0.125, 0.26, x1 + 0.125, TAP_HEIGHT - 0.26)

    # WELL TAP to the VDD rail
    rect(tap, layers["tap"], 1.705, middle - 0.205, WIDTH - 1.705, middle + 0.205)
    rect(tap, layers["nsdm"], 1.58, 0.26, WIDTH - 1.58, TAP_HEIGHT - 0.26)
    square(tap, layers["licon"], CENTER, middle, 0.085)
    rect(tap, layers["li"], CENTER - 0.165, middle - 0.085, CENTER + 0.165, 0.95)
    rect(tap, layers["mcon"], CENTER - 0.085, 0.78, CENTER + 0.085, 0.95)

    # RAILS, metal1 across the row, joined to the metal2 lines of each column
    rect(tap, layers["met1"], -0.2, 0.29, WIDTH + 0.2, 0.56)
    rect(tap, layers["met1"], -0.2, 0.74, WIDTH + 0.2, 1.01)
    for x in (0, WIDTH):
        rect(tap, layers["via"], x - 0.075, 0.35, x + 0.075, 0.50)
    rect(tap, layers["via"], CENTER - 0.075, 0.80, CENTER + 0.075, 0.95)
    for x in (0, N_COLUMN, CENTER, WIDTH - N_COLUMN, WIDTH):
        rect(tap, layers["met2"], x - 0.13, 0, x + 0.13, TAP_HEIGHT)
    return tap


def row_bottom(row):
    taps = 1 if row <= TAP_AFTER_ROW else 2
    return taps * TAP_HEIGHT + row * HEIGHT


def bitline_x(column, complement):
    """Metal2 bitline of a column; odd columns are mirrored, so BL lies on the right."""
    left = column * WIDTH + N_COLUMN
    right = (column + 1) * WIDTH - N_COLUMN
    return left if (column % 2 == 0) != complement else right


def draw_array(layout, layers, cell, tap):
    top = layout.create_cell("zm_array")
    cell_index = cell.cell_index()

    # CELLS, rows mirrored about their shared contacts and columns about their shared VSS line
    for row in range(ROWS):
        for column in range(COLUMNS):
            x = column * WIDTH
            y = row_bottom(row)
            if row % 2 == 0 and column % 2 == 0:
                trans = db.Trans(db.Trans.R0, um(x), um(y))
            elif row % 2 == 0:
                trans = db.Trans(db.Trans.M90, um(x + WIDTH), um(y))
            elif column % 2 == 0:
                trans = db.Trans(db.Trans.M0, um(x), um(y + HEIGHT))
            else:
                trans = db.Trans(db.Trans.R180, um(x + WIDTH), um(y + HEIGHT))
            top.insert(db.CellInstArray(cell_index, trans))

    # TAP ROWS
    tap_rows = [0, row_bottom(TAP_AFTER_ROW + 1) - TAP_HEIGHT, row_bottom(ROWS - 1) + HEIGHT]
    for y in tap_rows:
        for column in range(COLUMNS):
            top.insert(db.CellInstArray(tap.cell_index(), db.Trans(db.Trans.R0, um(column * WIDTH), um(y))))

    # PINS
    label_y = tap_rows[-1] + TAP_HEIGHT / 2
    for column in range(COLUMNS):
        for name, complement in ((f"BL{column}", False), (f"BLB{column}", True)):
            top.shapes(layers["met2_label"]).insert(db.Text(name, um(bitline_x(column, complement)), um(label_y)))
    for row in range(ROWS):
        strap = sum(STRAP) / 2
        y = row_bottom(row) + (strap if row % 2 == 0 else HEIGHT - strap)
        top.shapes(layers["met1_label"]).insert(db.Text(f"WL{row}", um(0.3), um(y)))
    top.shapes(layers["met1_label"]).insert(db.Text("VSS", um(1.0), um(0.425)))
    top.shapes(layers["met1_label"]).insert(db.Text("VDD", um(1.0), um(0.875)))
    return top


def build(target):
    layout = db.Layout()
    layout.dbu = 0.001
    names = {"nwell": NWELL, "diff": DIFF, "tap": TAP, "poly": POLY, "licon": LICON, "li": LI,
             "mcon": MCON, "met1": MET1, "met1_label": MET1_LABEL, "via": VIA, "met2": MET2,
             "met2_label": MET2_LABEL, "hvtp": HVTP, "nsdm": NSDM, "psdm": PSDM, "npc": NPC}
    layers = {name: layout.layer(*pair) for name, pair in names.items()}
    half = draw_half(layout, layers)
    cell = draw_cell(layout, layers, half)
    tap = draw_tap(layout, layers)
    draw_array(layout, layers, cell, tap)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/zm_array.gds"))
