# Array layout

The array is drawn by `layout/zm_array.py`, a klayout.db script that writes build/gds/zm_array.gds
(`make layout`). It draws zm_cell under the kit's ordinary logic rules, steps it 16 by 16 with
mirrored rows and columns, and adds three tap rows. Extracted with capacitance only, it replaces the
schematic of zm_array in every bench of the macro, while the periphery stays schematic.

![zm_cell above, the lower left corner of zm_array below](layout.png)

The picture was made by `$PYTHON_EXE layout/plot.py build/gds/zm_array.gds doc/layout.png`.

## Cell

Each half cell (`zm_half` in the GDS) has a vertical N strip, with the pass gate above the
pull-down, and a vertical P strip for the pull-up. Every gate is horizontal. The right half is the
left one mirrored about the cell's centre line, so both halves have the same devices, contacts and
diffusion shapes, and both P strips share one n-well and one hvtp area at the centre.

- The bitline contact sits on the top edge and is shared with the row above.
- The VSS and VDD contacts sit on the bottom edge and are shared with the row below. VSS is shared
  with the next column as well.
- The storage node contact on the N strip is shared by the pass gate and the pull-down, and a li1
  bar joins it to the pull-up drain.
- Each inverter input has its poly contact between its N and P strips.

The two cross-coupling links of a mirror-image pair must cross. Q reaches the right inverter input
on metal1, and QB reaches the left one on li1, so this is the one part of the cell that is not
symmetric. Its cost is in the node capacitance (table below). The devices themselves are
matched.

| item | layer | direction |
|---|---|---|
| BL, BLB | metal2 over the N strips | along the column |
| VDD | metal2 on the centre line | along the column |
| VSS | metal2 on the column edge, shared by two columns | along the column |
| WL | poly through both pass gates, strapped on metal1 with a contact at the centre | along the row |
| VSS and VDD rails | metal1 in each tap row, joining every metal2 supply line | along the row |

The cell is 4.65 um along the wordline by 1.32 um along the bitline (6.14 um2), against the plan's
4.5 by 1.6 um (7.2 um2). The width is set by the rules around the inverter-input contact. Magic needs
0.235 um from a poly contact to P diffusion, and the pull-up gates of the two halves need their
poly endcaps and spacing at the centre. The height is less than planned, because the rails are
vertical metal2 lines and not horizontal rails inside the cell.

## Taps and array

A tap row (`zm_tap`, 1.3 um high) is placed below row 0, between rows 7 and 8, and above row 15,
which puts every diffusion within about 6 um of a tap. It holds a substrate tap on each column edge,
a well tap in the n-well and the metal1 VSS and VDD rails. Rows are mirrored about their shared
contacts and columns about their shared VSS line. In odd columns BL therefore lies on the right-hand
line. The psdm of each substrate tap reaches 0.125 um past the column edge, the kit's least
enclosure of a tap by its implant (psd.5b), so it encloses the taps on the array's left and right
edges as well; inside the array it overlaps the next column's psdm.

The array is 74.4 um by 25.0 um. Signoff gives an area (zm_array.area_um2) of 1,871.5 um2, which
includes the outer supply lines and rails. Sixteen by sixteen cells at the plan's pitch would be
1,843 um2.

## Extraction

`signoff run signoff/zm_array.toml` gives zero DRC errors in the kit's KLayout deck and in
Magic's full rules, an LVS match and 885 fF of wiring capacitance (zm_array.wiring_fF), summed over
the extracted netlist's capacitors:

| net | extracted wiring (fF) | schematic estimate before the layout (fF) |
|---|---|---|
| each BL or BLB | 5.64 to 5.89 | 3.07 |
| each WL | 27.4 | 7.20 |
| Q of one cell | 1.27 | none |
| QB of one cell | 0.80 | none |

The wordline carries most of the difference, because its metal1 strap runs over the cross-coupling
jumper and beside the supply pads.

The kit's KLayout deck, as signoff runs it (sky130A_mr.drc with the front-end, back-end and grid
rules), has no rule for the enclosure of diffusion or tap by nsdm or psdm (nsd.5a, nsd.5b, psd.5a,
psd.5b, 0.125 um) or for an implant's spacing to diffusion or tap of the other implant (nsd.7,
psd.7, 0.130 um), and Magic's full rules check the enclosure only across a butted junction. On the
GDS of commit 06d2a9f, KLayout region checks of these, run once and not kept in the project
(Region.enclosing_check and separation_check with Euclidean distance, and each diffusion and tap
grown by 0.125 um against its implant), found no place under the rule for either implant, and no
diffusion or tap outside both. Magic extracts the same netlist from that GDS, apart from its comment
lines, as from the GDS of commit bafc1c6.

Every bench that does not hold the array takes its bitline and wordline loads from this
extraction. `make wire_loads` runs `signoff extract signoff/zm_array.toml zm_array` and
`layout/wire_loads.py`, which sums every capacitor on each BL, BLB and WL net (coupling ones counted
to ground) and types the heaviest of each into cells/wire_loads.py: 5.888 fF a bitline (BL1) and
27.449 fF a wordline (WL8). cells/loads.py puts them into cells/zm_loads.sp. `.ci/run` repeats the
extraction and fails if the committed values differ from it. The heavier wordline made the
test-mode tap recover too slowly, and the stack was widened (doc/failures.md). The Q node is 0.47 fF heavier than QB because of the metal1
jumper.

The extracted junction areas differed from the layout plan's, and cells/zm_half.sp now carries
the extracted ones, so the schematic cell of the Monte Carlo benches and the model has the drawn
cell's junctions. The values (areas in um2, perimeters in um) are:

| device | drain | source |
|---|---|---|
| XPG | Q: ad 0.1953, pd 1.305 | bitline: as 0.1176, ps 1.12 |
| XPD | Q: ad 0.1953, pd 1.305 | VSS: as 0.2226, ps 1.37 |
| XPU | Q: as 0.1638, ps 1.62 | VDD: ad 0.1113, pd 0.95 |

`make wire_loads` (and so `.ci/run`) also runs layout/junctions.py on the extraction, which fails
if a drawn cell's junction on a bitline or a storage node differs from zm_half's, or if an extracted
cell device has no zm_half device of its model, width and length. At VDD and VSS the drawn junction
may be larger than zm_half's: the 64 cells beside a tap row or the array's edge do not share those
contacts, and the extra junction sits on a supply. `make wire_loads` with this check, on the layout
of commit 04d2680, read 0 mismatches over 1,536 devices, with 128 pull-downs and 128 pull-ups
carrying an unshared supply contact.

## Results on the extracted array

From `.ci/run` on a clean clone of commit ae150bd, whose `signoff run` of signoff/zebmar.toml and
signoff/zm_array.toml simulate the extracted array (with the schematic periphery in the first):

| figure | limit | value | row |
|---|---|---|---|
| standby current, ff, 1.98 V, 70 C | at most 1 uA | 0.0106 uA | standby_leakage, both configurations |
| standby current, fs, 1.98 V, 70 C | at most 1 uA | 0.0083 uA | standby_leakage of zm_array |
| standby current, every process, 1.98 V, 70 C, 10 mismatch samples | at most 1 uA | 0.0117 uA (ff) | standby_leakage_corners |
| bits read wrong, array alone, tt | 0 | 0 | array_rw_tt |
| bits read wrong, whole macro, every corner and at 1.5 V | 0 | 0 | function, function_tt, function_1v5 |
| bits read wrong, function_address, whole macro, tt | 0 | 0 | function_address_tt |
| read access, ss, 1.62 V, 0 C | at most 6 ns | 3.12 ns | read_access |
| energy, tt | at most 5 pJ | 4.70 pJ | energy |

A function_address run at tt on the extracted array, made while the array was being drawn and
before the benches took the extracted wire loads, took 485 CPU-seconds (6,366 timepoints). The same
run on the schematic with estimated wire loads, at the commit before the layout, took 559
CPU-seconds (6,390 timepoints), so the extracted capacitors do not slow the macro benches.

The array bench (`benches/array_rw.sp`, typed out by benches/make_benches.py) drives the
bitlines from ideal sources through switches. It writes a checkerboard one row at a time, reads
each row with the bitlines precharged and floating, then does the same with the inverse. A bit is
read right only if the split 0.35 ns after the wordline rises has the right sign and is at least
0.1 V. At tt the splits are close to 1.8 V. The run takes about 87 CPU-seconds, which is more than
we aimed for. Shorter steps of 0.6 ns did not make it faster, because the run time is set by the
edges and not by the length of the run.

The planted fault `bitline_via_missing` leaves the via1 out of the bitline contact, so no pass
gate reaches its metal2 bitline, and the array bench must then read every bit wrong. A first fault
that labelled the bitline pins as if no column were mirrored was not caught. Swapping BL and BLB in
a column is a symmetry of the schematic, so the extraction took the same names and the array bench
passed. It is also harmless on silicon, because writes and reads then both use the swapped lines.
