"""Wire loads of the drawn array.

Typed out by layout/wire_loads.py from Magic's extraction of build/gds/zm_array.gds
(`make wire_loads`); edit the layout or that script, not this file.
"""

# DRAWN CELL PITCH (um), layout/zm_array.py
CELL_WIDTH = 4.65     # along the wordline
CELL_HEIGHT = 1.32    # along the bitline

# EXTRACTED WIRING, every capacitor on the net counted to ground (fF)
BITLINE_WIRE_FF = 5.888    # BL1, the heaviest of 32; the lightest is 5.644
WORDLINE_WIRE_FF = 27.449  # WL8, the heaviest of 16; the lightest is 27.367
