# Test-mode wordline supply

Every wordline driver (`zm_wldrv`) sources its wordline from the VWL rail, and `zm_vwl` sets that
rail. In normal operation VWL is VDD through a PMOS header. With TM high a stack of five
diode-connected PMOS makes a tap VDD/5 below VDD, and on test-mode write cycles (TMW high) the
rail is switched from the header to that tap. The wordline then rises only to the tap, so the
pass gates are weaker by about 0.3 V and cells with a weak write fail to flip.

| block | port | function |
|---|---|---|
| zm_vwl | TM | test-mode pin through two inverters in zm_ctrl (TMF), turns the stack on |
| | TMW | test-mode write (TML, latched WE and latched EN), puts the tap on VWL |
| | VWL | wordline supply rail to the 16 drivers |
| | VDD, VSS | supplies |
| zm_wldrv | SELB | row select from the decoder, active low |
| | VWL | pull-up source |
| | WL | wordline, 16 cells (32 pass gates) and wire |
| | VDD, VSS | n-well and p-substrate, pull-down source |

## Normal operation

While TMW is low the header (16 um) holds VWL at VDD. The tap switch and the header are driven
by two cross-coupled NAND gates, so the switch closes only after the header gate is high and the
header opens only after the switch gate is high. An overlap would dump VDD charge onto the tap.

The driver is a 4 um / 2 um inverter whose PMOS source is VWL and whose n-well is VDD. A full
row edge draws 116 to 175 fC from the rail, which dips by 99 to 156 mV during the edge, and the
wordline still ends at VDD. The figures below come from
`signoff sim signoff/zebmar.toml tm_supply --corner C` on commit 06d1913 at each corner's own
supply and temperature (schematic, with the bitline and wordline loads of the extracted array from
`zm_loads`). In tm_supply the precharge holds the bitlines during the normal edge, and the write
drivers drive them on the test-mode write.

| corner | SELB to WL, 50% (ns) | rail dip on a read edge (mV) | row charge (fC) | VDD - VWL after a test-mode write (mV) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.136 | 123 | 133 | 0.03 |
| ss, 1.62 V, 0 C | 0.202 | 99 | 116 | 0.004 |
| ff, 1.98 V, 70 C | 0.106 | 156 | 175 | 0.25 |
| fs, 1.62 V, 0 C | 0.148 | 106 | 119 | 0.17 |
| sf, 1.98 V, 70 C | 0.130 | 145 | 150 | 0.016 |

The last column is read 0.19 us after TMW falls. Reads and normal writes therefore see the full
wordline (rows `wordline_delay` and `vwl_normal_level`).

## Test mode

### Stack

The stack is five `pfet_01v8_lvt` diodes (W 216 um in 72 fingers of 3 um, L 0.35 um) from VDD to
an NMOS foot switch (W 27 um) gated by TM. Each PMOS sits in its own n-well tied to its source,
so all five carry the same current at the same gate voltage, and the tap under the top device is
(VDD - V(FOOT))/5 below VDD at every corner. Each diode has only 0.32 to 0.40 V across it, so it
runs in weak inversion and the current varies over two decades with process and temperature.

- We use lvt devices, because a standard-threshold PMOS carries orders of magnitude less
  current at 0.32 V.
- Fingers are 3 um wide. A one-device check at ss showed that the kit's bins for W of 5 um and
  above give about half the current per um.
- w l is 76 um2 per device, which keeps the tap's mismatch near 1 mV (`wl_drop` of tm_mc gave
  1.1 mV with the earlier 57 um2).

The current is lowest cold at 1.62 V. There the kit's sf section (slow PMOS) gives less than its
ss section, so sf at 1.62 V, 0 C is the sizing case, although the plan names ss. The first stack
(W 66 um) gave 2.2 uA at ss but 0.82 uA at sf, with a settling time of 1.8 us and a recovery of
0.41 us, which broke the datasheet times below. The stack was widened to 162 um. With the drawn
wordline (27.4 fF extracted against 7.2 fF estimated) that stack recovered in 0.204 us at sf, over
the 0.2 us row, and it was widened again to 216 um. The figures below are the rows at 1.62 V, 0 C
of `signoff sim signoff/zebmar.toml tm_supply --corner P` on commit 06d1913 (schematic).

| process at 1.62 V, 0 C | stack current (uA) | tap drop (V) | settling (us) | recovery (us) |
|---|---|---|---|---|
| tt | 44.2 | 0.3237 | 0.043 | 0.015 |
| ss | 7.19 | 0.3240 | 0.228 | 0.068 |
| ff | 178 | 0.3231 | 0.014 | 0.005 |
| fs | 289 | 0.3220 | 0.010 | 0.004 |
| sf | 2.68 | 0.3240 | 0.560 | 0.164 |

The largest current is 1,036 uA at fs, 1.98 V, 70 C, the recorded row `tm_stack_current_fs_hot`
of `signoff sim signoff/zebmar.toml tm_supply --corner fs` on commit 06d1913 (schematic). There the
foot's own drop lowers the tap drop to 0.388 V. The row's bound of 1.3 mA is the current that the
27 um foot carries with FOOT 50 mV above VSS, which takes 10 mV from the tap drop. A one-device deck
of the foot switch in that run's folder (fs, 1.98 V, 70 C, gate at VDD) gave 1.37 mA at 50 mV.

### Reservoir and droop

The tap carries ten NMOS gate capacitors (W 20 um, L 4 um), 800 um2 of thin oxide or about 6 pF.
The 4 um channels keep their own RC near an estimated 50 ps, so the charge is available within
a wordline edge. Each test-mode write takes charge from the tap twice.

- When TMW rises, the VWL rail (16 driver sources, header, switch and wire) is switched from VDD
  onto the tap and lifts it by 2.3 to 3.3 mV.
- When the wordline rises, the row (32 pass gates and wire) is charged from the tap. WP rises with
  it, and the write drivers pull one bitline of every column to 0, so one pass gate of each cell
  has its source at 0 V and a fully inverted channel under the rising wordline.

The droop is 10.5 (fs) to 16.2 mV (sf) at the five corners (row `tm_tap_droop`) and 18.2 mV at
sf, 1.98 V, 0 C (row `tm_tap_droop_sf_cold`), both at most 20 mV, from the tm_supply runs on
commit 06d1913 above. With every bitline tied to VDD, as tm_supply had them before, the same runs
on commit a15f446 gave 9.1 to 14.2 mV and 15.9 mV, so the written columns add 10 to 15% to the
droop.

### Settling time and write rate

Settling is the time from TM rising until the tap is within 2 mV of its final level. Recovery is
the time from a test-mode wordline rising until the tap is back within 2 mV of its level before
the write. The rows `tm_settle` (at most 1.0 us) and `tm_recover` (at most 0.2 us) judge both at
1.62 V, 0 C for every process, and the datasheet's times are three times those limits. The worst
case simulated is sf at 1.62 V, 0 C (table above).

| datasheet figure | value | row limit | worst simulated |
|---|---|---|---|
| wait after TM rises before the first test-mode write | 3 us | 1.0 us (`tm_settle`) | 0.560 us |
| test-mode write period | at least 0.6 us (1.67 MHz) | 0.2 us (`tm_recover`) | 0.164 us |

The simulated figures are 5.4 and 3.7 times below the datasheet's.

### Entry with CLK parked high

The foot switch is driven by TMF, the TM pin through two inverters in `zm_ctrl`, and not by the
latched TM (TML). The input latches are closed while CLK is high, so with the foot on TML a tester
that parks CLK high with EN low, raises TM and waits would turn the stack on only when the clock
starts, and the first test-mode write would see an unsettled tap.

`tm_entry` runs that sequence on the row slice of `tm_level`. CLK rises at 20 ns and stays high,
so the latches hold TM low, and TM rises at 50 ns. 3 us after TM the clock starts with a 12 ns
period, half a cycle before the first test-mode write, and then stops low until a second write
0.6 us later. `wl_drop` is taken on the first write as in `tm_level`, and the row
`tm_wl_drop_entry_clk_high` holds it within 0.25 to 0.45 V at sf, 1.62 V, 0 C, where the stack
settles slowest. The deck simulates 3.66 us against the 13.57 us of `tm_level`.

| stack foot | wl_drop, first write (V) | second write (V) | row |
|---|---|---|---|
| TMF, the TM pin | 0.3353 | 0.3380 | met |
| TML, the latched TM | 0.0526 | 0.3377 | missed |

Both come from `signoff sim signoff/zebmar.toml tm_entry --corner sf --at vdd=1.62 --at temp=0`
(schematic row slice, extracted wire loads). The first is commit 06d1913 (38 CPU-seconds). The
second is a copy of the same tree outside the repository with the foot of `XVWL` wired back to
TML in cells/zebmar.sp and in the deck. There the stack turned on at the CLK fall 6 ns before the
write, and it had settled by the second write.

### Standby

The stack draws current whenever TM is high (2.7 uA to 1.04 mA), whatever EN and CLK do, because the
foot switch follows the TM pin alone. All standby figures of the macro assume TM low. With TM low the foot
is off and the stack leaks only through it. After TM rises the tester must wait the settling time
above before the first test-mode write, whether CLK runs, stays low or stays high meanwhile. Reads
in test mode keep the full wordline, because TMW includes the latched WE.

### Wordline level

`tm_level` is a row slice: `zm_ctrl`, `zm_rowdec`, `zm_vwl`, 16 drivers, one row of 16 cells with
their precharge and write drivers, a 32-pass-gate load on each other wordline, and the wire loads
of the macro netlist. TM rises from 0, the bench waits 3 us, then makes 15 writes at 0.6 us with
the data inverted each time, holds EN low for two cycles (1.2 us) with TM still high, and measures
the 16th write.

`wl_drop` is VDD minus the lowest wordline level during that write, from the time the wordline
first reaches VWL (the end of its edge) until CLK falls. The cells flip during the edge, while
the row's charge pulls the tap down, and the wordline then sits at the drooped tap and recovers
with it over about 10 ns. Read at the CLK fall, after the recovery, the wordline was 6 to 11 mV
higher (0.3590 V at tt and 0.3953 V at sf, 1.98 V, 70 C, with the earlier wire loads). The bench
uses Gear integration, because the trapezoidal rule rang by about 6 mV on the wordline plateau
and the minimum would take the trough of that ringing.

The figures come from `signoff sim signoff/zebmar.toml tm_level --corner C`, and the last two from
`--corner sf --at vdd=1.62 --at temp=0` and `--corner ss --at vdd=1.98 --at temp=70`.

| corner | wl_drop (V) |
|---|---|
| tt, 1.8 V, 27 C | 0.3688 |
| ss, 1.62 V, 0 C | 0.3370 |
| ff, 1.98 V, 70 C | 0.3972 |
| fs, 1.62 V, 0 C | 0.3268 |
| sf, 1.98 V, 70 C | 0.4107 |
| sf, 1.62 V, 0 C | 0.3378 |
| ss, 1.98 V, 70 C | 0.4078 |

Every value lies inside the specification's 0.25 to 0.45 V. The two cases at 1.98 V, 70 C with a
slow PMOS exceed our 0.30 to 0.40 V target by 8 to 11 mV.

## Test-mode write trip

`tm_mc` holds `zm_cell` on a `zm_wldrv` whose VWL comes from `zm_vwl` with TM and TMW tied high,
so the operating point is the settled tap with the stack's own mismatch. The trip is defined as
in "Cell sizing" (section Metrics). The bitline on the side holding 1 falls from VDD while the
other stays at VDD, and the trip is that bitline's voltage where the node that held 0 passes
0.35 VDD. The bitlines ramp as in `cell_mc`, from VDD to -0.4 V in 10 us, so a cell that will not
write at 0 V still gives a figure.

The table compares `signoff sim signoff/zebmar.toml tm_mc --corner tt` (200 samples at 1.62 V,
27 C) with the model's test-mode trip from `signoff sim signoff/zebmar.toml model --corner tt` at
the same supply and temperature. Both come from the `.ci/run` on a clean clone of commit ae150bd.

| figure | mean (V) | sigma (mV) | mean - 4 sigma (V) | model mean (V) | model sigma (mV) | sigma error |
|---|---|---|---|---|---|---|
| wtrip_w0 | 0.3357 | 12.15 | 0.2871 | 0.3359 | 12.10 | +0.4% |
| wtrip_w1 | 0.3361 | 11.99 | 0.2881 | 0.3358 | 12.05 | -0.5% |

The model has an ideal wordline at 0.8 VDD, while here the tap's own mismatch (1.1 mV) adds to
the spread. The means agree within 0.3 mV, well inside one standard error of a 200-sample mean (0.9 mV). The
earlier bench took the trip where Q crossed QB on a ramp of 4 us over 2 V, and on the same cell
gave 0.3351 V and 12.20 mV (w0) and 0.3355 V and 11.99 mV (w1).

The specification needs more than 0 and the plan's target is 20 mV.

## Screen

`tm_screen` is a column slice at tt, 1.62 V: `zm_ctrl`, `zm_rowdec`, `zm_vwl` and 16 drivers,
one column of `zm_pre`, `zm_wdrv` and `zm_sa` on a bitline pair with 16 rows, and precharge and
write drivers on the other 15 columns so that PREB and WP see their full load. Rows 1 and 2 carry
15 more cells each for their full wordline load, and the wires carry the loads of the macro
netlist.

- The weak cell (row 1) is two `zm_half` with a DC source in series with each pass gate's gate,
  which raises both thresholds by `dv_weak`.
- The good cell (row 2) is built the same way with `dv_good`.
- A bisection in the deck (11 steps over 0 to 1 V) sets `dv_weak` so that a copy of the weak cell
  has a normal write trip of 50 mV, and `dv_good` so that a copy of the good cell has a test-mode
  trip of `t_good`. A defect at either end of the range stops the run.

`t_good` is the test-mode trip at mean - 4 sigma, derived in the same run from the cells being
simulated, so it follows any change of `zm_half`, `zm_wldrv` or `zm_vwl`. The bench is the command
`python3 benches/tm_screen.py`, which runs two decks on the corner's header and the run's cells.

1. Two cells, each on its own `zm_vwl` and `zm_wldrv` with TM and TMW high, are written on the
   model's ramp (20 us from VDD to -0.4 V, trip where the node that held 0 passes 0.35 VDD), one
   with 0 and one with 1. This runs at the nominal point and with each of the six thresholds moved
   by plus and minus its mismatch sigma. The model's equations (see "Cell sizing", section
   Threshold shifts and mismatch sigma) give the mean and sigma of each direction, and `t_good`
   is the lower mean - 4 sigma.
2. The screen deck, `benches/tm_screen.sp`, runs with `t_good` set ahead of it.

Each trip cell has its own tap and driver, because a flip kicks a shared wordline. In a scratch
run with a 0.84 um pull-up, one cell's flip wrote the other cell early and cut the sigma of one
direction from 12.4 to 8.4 mV.

The sequence runs twice, once for each direction: a normal write of the weak cell, TM up, a 3 us
wait, then test-mode writes at 0.6 us of the weak cell to the opposite value, of the good cell to
both values, and of the weak cell again. `signoff sim signoff/zebmar.toml tm_screen --corner tt
--at vdd=1.62` gives:

| figure | value | limit |
|---|---|---|
| tm_wtrip_w0_mean, tm_wtrip_w0_sigma | 0.3357 V, 12.1 mV | |
| tm_wtrip_w1_mean, tm_wtrip_w1_sigma | 0.3367 V, 12.1 mV | |
| t_good | 0.2874 V | |
| dv_weak | 0.628 V | |
| dv_good | 0.051 V | |
| weak_flips (test-mode writes that took in the weak cell, of 4) | 0 | 0 |
| good_fails (test-mode writes that did not take in the good cell, of 4) | 0 | 0 |
| weak_normal_fails (normal writes that did not take in the weak cell, of 2) | 0 | 0 |

The 200 samples of `tm_mc` give 0.2871 V for the same target (the CI run above). The value typed in before,
0.2411 V, dated from the cell before its high-threshold pull-up, and put the good cell about 46 mV
below the current mean - 4 sigma (`dv_good` 0.099 V).

A changed cell moves the target. We ran `python3 benches/tm_screen.py --header H --netlist N`,
with H the header.spice of the run above and N its cells.spice with one device of `zm_half`
changed. A pass gate of 0.72/0.35 um gives `t_good` of 0.2571 V, and a pull-up of 0.84/0.15 um
gives 0.2049 V. The screen passed in both.
