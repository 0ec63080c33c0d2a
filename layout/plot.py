#!/usr/bin/env python3
"""Renders one zm_cell and the lower left corner of zm_array from the GDS into one PNG."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, dither pattern
STYLE = [
    (64, 20, 0xc8b400, 1),    # nwell
    (65, 20, 0x2ca02c, 5),    # diff
    (65, 44, 0x8c564b, 5),    # tap
    (66, 20, 0xd62728, 9),    # poly
    (67, 20, 0x9467bd, 13),   # li1
    (68, 20, 0x1f77b4, 7),    # met1
    (69, 20, 0xff7f0e, 3),    # met2
    (66, 44, 0x000000, 0),    # licon
    (67, 44, 0x555555, 0),    # mcon
    (68, 44, 0xe377c2, 0),    # via
]


def render(gds, cell_name, window, size):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, pattern in STYLE:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.select_cell(view.active_cellview().layout().cell(cell_name).cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(db.DBox(*window))
    return view.get_pixels_with_options(*size, 1, 1, 0.0, db.DBox(*window))


def main(gds, target):
    cell = render(gds, "zm_cell", (0, -0.2, 4.65, 1.52), (560, 208))
    corner = render(gds, "zm_array", (-0.3, -0.3, 9.6, 6.9), (560, 407))
    sheet = lay.PixelBuffer(560, 208 + 407 + 8)
    sheet.fill(0xffffffff)
    for y in range(208):
        for x in range(560):
            sheet.set_pixel(x, y, cell.pixel(x, y))
    for y in range(407):
        for x in range(560):
            sheet.set_pixel(x, 216 + y, corner.pixel(x, y))
    sheet.write_png(str(target))


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
