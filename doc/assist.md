# Wordline assist

With WA high, a write lifts the selected wordline above VDD. The pass gates then overdrive the
pull-ups harder, and a cell writes at supplies where its plain write trip runs out. The boost is
a kick through a capacitor on the wordline rail VWL, as in the wordline boosting of "SRAM based
28 nm Technology for consumer electronics applications" (section III). Reads keep the plain
wordline, so the read SNM is not touched. WA is meant for supplies from 1.2 V to 1.5 V.

## Circuit

Everything but the WA latch, its select and the wordline hold is in zm_vwl, next to the test-mode
stack that shares the rail.

| part | devices | purpose |
|---|---|---|
| WA latch and select | ctrl_latch, NAND3 in zm_ctrl | AW = WA and WE and not TM, latched with the other inputs |
| replica row | WLEN predecode NAND3, PA line driver and load, row NAND2, 3 um hvt driver, half a wordline | tells when the selected wordline is up |
| delay chain | D1 to D5, two inverters apart | orders header off, kick and release |
| gate supply VG | 8 um and 2 um PMOS | VDD normally, VWL while the rail is boosted |
| rail-select gates | the test-mode NANDs, now on VG, with AHOLDB added | hold the header and the tap switch off |
| boost capacitor | sky130_fd_pr__cap_mim_m3_1, 6 x 6 um | couples the plate's edge into VWL |
| plate driver | NAND2 and an 8 um / 4 um inverter | the kick |

An assisted write runs as follows:
- AW holds WLEN until CLK falls, as a test-mode write does, so the boost gets the whole CLK-high
  phase.
- WLEN rises and the selected wordline charges from VWL through the header, as in any cycle. The
  replica row fires with it.
- D1, the replica wordline past its inverter's threshold, pulls AHOLDB low. HOFF rises from VDD and
  turns the header off.
- Once HOFF is seen high, VG is switched from VDD to VWL, and one gate later the plate rises. VWL
  and the selected wordline rise by about VDD times Cb over the rail's capacitance.
- WLEN falls and the wordline falls with it. D3 falling drops the plate, and D5 falling turns the
  header back on and VG back to VDD, after the wordline is low.

TM wins over WA: AW needs TM low, so a test-mode write takes the tap and no boost.

## The boosted rail and every PMOS on it

A VWL above VDD turns on any PMOS whose gate or n-well is at VDD and whose source or drain is on VWL.
These are:

| device | gate | n-well | in the boost |
|---|---|---|---|
| header XH, 16 um | HOFF, at VG = VWL | VDD | gate at VWL, so off; drain junction forward by the boost |
| tap switch XT, 8 um | SWB, at VG = VWL | VDD | gate at VWL, so off |
| 15 deselected drivers, 6 um hvt | SELB at VDDP | VDD | gate 0.2 to 0.3 V below the source; hvt keeps them off |
| selected driver | SELB low | VDD | on, it passes the boost to the wordline |
| VG switches and rail-select PMOS | | VG | wells follow VG, never below either source |

A first cut kept the header's and tap switch's gates at VDD. They then conduct backwards from VWL
and bleed the boost (R29). Taking the gates to VWL through VG removes that path. VG is switched to
VWL only once HOFF is already high, because charging the header gate from the rail would take about
30 fC from it. The n-well junctions at VDD see the boost as forward bias, 0.2 to 0.4 V, which passes
picoamperes.

## Sizing

The kick is a capacitance ratio and scales with VDD, so one capacitor cannot hold the rail under
1.98 V at the top of the specification's range and still give 0.1 V at 1.2 V (R28). WA is therefore
limited to 1.5 V, and the capacitor is sized between two rows: the selected wordline at least 0.1 V
above VDD at 1.2 V (target 0.15 to 0.25 V), and VWL at most 1.98 V at 1.5 V, every corner at 0 and
70 C.

The capacitor is a 6 x 6 um MIM capacitor, 76 fF typical and 65 to 87 fF at the kit's low and high
capacitance corners. Its bottom plate
is on the driven side, so its parasitic loads the plate driver and not VWL. Against the rail, the
selected wordline, the 16 drivers' junctions and the gates on VG, it gave 0.265 V on the selected
wordline at ss, 1.2 V, 0 C, 0.180 V at sf, 0 C (the least) and 0.298 V at fs, 0 C (the most), and a
VWL peak of 1.892 V at ss, 1.5 V, 0 C (CI on a099f9b). A 5 x 5 um capacitor had given 0.146 V at ff,
1.2 V, 70 C in a `signoff sim` run while it was sized.

The bleed, the selected wordline's peak after the kick less its lowest before WLEN falls, was 4 to
10 mV at ss and ff at 1.2 V. The boost is therefore set by where VWL starts: the header is turned
off while the wordline is still drawing its last charge, so VWL starts the kick under VDD (54 mV
under at ss, 1.2 V, 0 C in a rerun of the assist deck with its waveforms, commit 6933bbe).

## Timing

The kick waits for the selected wordline, and the wordline driver's pull-up is high-threshold, so at
ss, 1.2 V, 0 C the wordline takes about 2 ns to reach half of VDD and the kick comes about 4 ns
after WLEN rises. An assisted write holds WLEN until CLK falls, so the boost needs a CLK-high phase
of more than about 5 ns there. The datasheet gives a 20 ns clock (10 ns high) for writes with WA
high at 1.2 V, and the assisted benches run it. On that clock the kick came 4.6 ns before WLEN fell
at ss, 1.2 V, 0 C.

Keeping the wordline past CLK falling until a self-timed write time had passed was tried and taken
out (Design failures, Boost window of half a nanosecond). It shortened the time the input latches
are open, and at 1.2 V the high-threshold input gates of the sleep block could not turn a latch
over in that time.

## Benches and rows

| row | bench | what it holds |
|---|---|---|
| assist_wordline_boost | assist | selected wordline at least 0.1 V above VDD, 1.2 V, every process at 0 and 70 C |
| assist_wordline_boost_target | assist | the same against 0.15 to 0.25 V (stretch) |
| assist_vwl_peak | assist | VWL at most 1.98 V with WA high at 1.5 V, every process at 0 and 70 C |
| assist_checkerboard | function_assist | checkerboard and inverse with WA high, ss and fs, 1.2 V, 0 C |
| assist_checkerboard_1v0 | function_assist | the same at 1.0 V, ss (stretch) |
| assist_shifted_cell_written | assist_screen | a cell shifted to a -30 mV normal trip is written on every assisted write, every process, 1.2 V, 0 C |
| assist_shifted_cell_unassisted | assist_screen | and never without WA, fs, 1.2 V, 0 C |
| write_mc_1v62, write_mc_assist_1v2 | write_mc, write_mc_assist | every cell written once over its complement with the self-timed write pulse, two whole-macro mismatch samples at fs, 0 C, 1.62 V without WA and 1.2 V with it |
| energy_assist_1v2 | energy_assist | energy with WA high at tt, 1.2 V, 27 C, target at most 2.5 pJ |
| tm_wl_drop_with_wa | tm_level | the test-mode level with TM and WA both high |
| model_boost_write_trip_m4s | model | write trip mean - 4 sigma with the boosted wordline, fs, 1.0 V, 0 C |

The screen's cell has both pass gates lowered by a DC source between its wordline and their gates.
Each run first bisects the shift (12 steps over 0 to 0.8 V) on a lone cell with the wordline at VDD
and a slow bitline ramp, until the cell flips at -30 mV, then writes the shifted cell in a column
slice with the real control block, decoder, drivers and VWL, first with WA low and then with WA
high, both ways. The error model takes the boosted wordline at the least rise that
assist_wordline_boost allows at 1.2 V, 0.1 V, as a share of VDD, so its write trip is a bound on
the circuit's.

The read SNM at low supply is least at 0 C, not at 70 C: the model gave 137 mV at sf, 1.2 V, 0 C
against 143 mV at 70 C, and the low-supply SNM row is held at both.

![An assisted write at fs, 1.2 V, 0 C](assist.png)

doc/assist.png shows the first assisted write of the assist bench at fs, 1.2 V, 0 C: VWL, the
selected wordline WL0, the boost plate and WLEN above, and the cell of row 0, bit 0 and its bitline
below, with the kick dotted. doc/plots/assist.py made it on commit ef4decc from `signoff sim
signoff/zebmar.toml assist --corner fs --at vdd=1.2 --at temp=0` and a rerun of that deck with the
plotted nodes saved (doc/plots.md gives its figures). At fs the plain wordline already writes this
cell, 0.8 ns before the kick; the shifted cell of assist_screen is the one that needs it.
