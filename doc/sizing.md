# Cell sizing

The Zebmar bitcell is a 6T cell built from two mirror-image half cells (`zm_half`), each an access
NMOS from the bitline to its storage node and an inverter driving that node. `zm_cell` joins them
as XL (bitline BL, node Q) and XR (bitline BLB, node QB). We sized it by the variability-aware
method of "Variability-Aware Design of Static Random Access Memory Bit-Cell" (V. Gupta, MASc
thesis, University of Waterloo, 2008, §3.4.1). Each metric is simulated with each of the six
thresholds moved by plus and minus one mismatch sigma, and a first-order Taylor model gives its
mean and sigma. The model picks the sizes and a Monte Carlo run then checks them.

## Chosen sizes

| device | W (um) | L (um) | w l (um2) | threshold sigma (mV) | reason |
|---|---|---|---|---|---|
| XPG pass gate | 0.84 | 0.30 | 0.252 | 12.4 | w l of at least 0.25 um2 keeps the test-mode trip spread small, and W/L 2.8 gives the write its strength |
| XPD pull-down | 0.84 | 0.15 | 0.126 | 24.3 | twice the pass gate's W/L (cell ratio 2) for read SNM, same width as the pass gate, so one straight N strip |
| XPU pull-up | 0.42 | 0.15 | 0.063 | 21.9 | minimum high-threshold device, the weakest load that the pass gate must overcome on a write, and the smallest standby current |

The pass gate and pull-down are `nfet_01v8` and the pull-up is `pfet_01v8_hvt`. The first cut used
`pfet_01v8` for the pull-up, whose off current sets the array's standby current. This kit's fs
section gives that device its lowest threshold, and 256 such cells drew 0.835 uA at fs, 1.98 V,
70 C, close to the 1 uA limit before mismatch raises the mean of a subthreshold current. The
high-threshold pull-up of the same size brought the array to 0.0082 uA at fs and 0.0104 uA at ff
(`signoff sim signoff/zebmar.toml leakage --corner fs --at vdd=1.98 --at temp=70`, and the same
at ff). It also weakens the load that a write must overcome, so the write trips rose by about
40 mV and the test-mode trip m4s at tt, 1.62 V, 27 C from 243 to 286 mV, while the read SNM m4s
fell by about 15 mV. The tables below are for the high-threshold pull-up.

With these sizes the model puts every row of the
specification on the cell far inside its limit at every corner, and the Monte Carlo runs agree
(tables below). No row binds the size, so the choice among passing candidates is explained under
Candidates.

## Metrics

The definitions follow §2.2 of the thesis.

- Read SNM: both halves with the wordline and their bitline at VDD and the loop open. A DC sweep
  of the input gives the two transfer curves. `snm_q0` is the side of the largest square in the
  eye of the state Q = 0 (QB = 1) and `snm_q1` that of Q = 1. Along each 45 degree line the
  square's diagonal spans the two curves, so the side is their distance along x on that line
  (`benches/butterfly.py`). A closed eye gives a negative value.
- Write trip: the wordline is high and the cell holds the opposite value. The bitline on the side
  holding 1 falls from VDD while the other stays at VDD, and the trip is the bitline voltage at
  which the cell flips (higher is an easier write). `wtrip_w0` writes 0 into Q (BL falls),
  `wtrip_w1` writes 1 into Q (BLB falls). The flip is taken where the node that held 0 passes
  0.35 VDD.
- Test-mode write trip (`tm_wtrip_*`): the same with the wordline at VDD - VDD/5, the test-mode tap
  level, from an ideal source.
- Boosted write trip (`boost_wtrip_*`): the same with the wordline at VDD (1 + 0.1/1.2), the write
  assist's level, from an ideal source (Boosted write, below).
- Read current: current out of the precharged bitline on the side holding 0, wordline and both
  bitlines at VDD.
- Leakage: current into the cell's VSS with the wordline low and both bitlines at VDD.

The writes are slow transient ramps (20 us from VDD to -0.4 V in the model and in the good-cell
target of `tm_screen`, 10 us in the Monte Carlo benches `cell_mc` and `tm_mc`) from a start set
by `.ic`. A DC sweep of the closed cell is not used, because in the
simulator's HSPICE-compatible mode it repeatedly loses convergence and restarts from a fresh
operating point, which can put a cell in the wrong state before its trip. At tt, 1.62 V, 27 C a DC
sweep with a defined start and 0.2 mV steps puts the nominal trip at 612.12 mV, and the ramp
gives 612.17 mV.

The node that held 0 stays below 0.25 VDD up to the trip at every corner and at both supplies
(0.27 to 0.48 V in nominal DC sweeps), so 0.35 VDD is passed only after the flip has started.
A mid-rail level is not used, because some cells linger near VDD/2 for 100 ns or more after the
trip. At sf, 0 C one sample of the first 20 did so, and a mid-rail crossing put its trip 35 mV
low.

## Threshold shifts and mismatch sigma

A threshold is shifted with `alter` of the BSIM4 instance parameter `delvto` on the device
inside the kit subcircuit (for example `@m.xw0.xl.xpg.msky130_fd_pr__nfet_01v8[delvto]`). The
nominal value, which carries the corner's shift, is read first and the step is added to it. We
checked that this moves the current as a threshold does. On a 0.5/0.5 nfet at fs with the gate at
0.8 V, +50 mV of `delvto` took the drain current from 2.31 to 1.155 uA, and a 50 mV lower gate
voltage gave 1.151 uA. On a 0.42/0.3 pfet in the same run, -50 mV of `delvto` and a 50 mV
smaller gate drive took 0.813 uA to 0.455 and 0.439 uA.

A positive shift always raises the threshold magnitude (weaker device), so `delvto` rises for an
NMOS and falls for a PMOS. The mismatch in this kit moves only `delvto`, with
sigma = A / sqrt(W L). A is 3.356 mV um for `nfet_01v8`, 5.856 mV um for `pfet_01v8` and 5.50 mV um for
`pfet_01v8_hvt`, and the
`nfet_01v8` sigma is further multiplied by the kit's geometry factor
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999). `model/zebmar_model.py` holds these
and the equations of §3.4.1 of the thesis:

- mean = y0 + 1/2 sum(y_ii sigma_i^2)
- sigma^2 = sum((y_i sigma_i)^2)

The derivatives come from central differences at plus and minus sigma_i, so the table below is
(y(+sigma) - y(-sigma)) / 2 for each threshold.

## Sensitivities

Change of each metric for a one-sigma rise of each threshold. XL holds Q and XR holds QB.
Made by `signoff sim signoff/zebmar.toml model --corner tt` (the table is `sensitivity.csv` in
the run folder for 27 C).

tt, 1.62 V, 27 C (the test-mode sizing condition):

| metric | XL.XPG | XL.XPD | XL.XPU | XR.XPG | XR.XPD | XR.XPU |
|---|---|---|---|---|---|---|
| sigma (mV) | 12.37 | 24.33 | 21.91 | 12.37 | 24.33 | 21.91 |
| snm_q0 (mV) | +4.88 | -9.61 | 0.00 | 0.00 | +12.04 | -2.69 |
| snm_q1 (mV) | 0.00 | +12.04 | -2.69 | +4.88 | -9.61 | 0.00 |
| wtrip_w0 (mV) | -10.63 | +0.23 | +4.82 | -2.01 | +3.70 | -0.18 |
| wtrip_w1 (mV) | -1.88 | +3.52 | +0.03 | -10.61 | +0.08 | +4.83 |
| tm_wtrip_w0 (mV) | -10.50 | +0.12 | +4.88 | -1.56 | +2.67 | -0.04 |
| tm_wtrip_w1 (mV) | -1.45 | +2.65 | +0.14 | -10.31 | 0.00 | +5.07 |
| iread_q0 (uA) | -2.31 | -1.32 | 0.00 | 0.00 | 0.00 | 0.00 |
| iread_q1 (uA) | 0.00 | 0.00 | 0.00 | -2.31 | -1.32 | 0.00 |
| ileak_q0 (nA) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| ileak_q1 (nA) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

sf, 1.62 V, 70 C (the weakest read SNM), made by `signoff sim signoff/zebmar.toml model --corner sf`:

| metric | XL.XPG | XL.XPD | XL.XPU | XR.XPG | XR.XPD | XR.XPU |
|---|---|---|---|---|---|---|
| snm_q0 (mV) | +4.51 | -7.33 | 0.00 | 0.00 | +13.43 | -3.76 |
| snm_q1 (mV) | 0.00 | +13.43 | -3.76 | +4.51 | -7.33 | 0.00 |
| wtrip_w0 (mV) | -10.62 | -0.18 | +5.99 | -1.74 | +3.20 | -0.13 |
| wtrip_w1 (mV) | -1.78 | +3.04 | -0.21 | -10.37 | +0.18 | +6.07 |

fs, 1.62 V, 0 C (the weakest write), made by `python3 model/sensitivity.py --header H --netlist
cells/zm_half.sp --vdd 1.62 --temp 0 --table`, where H is the `header.spice` of a
`signoff sim signoff/zebmar.toml model --corner fs` run:

| metric | XL.XPG | XL.XPD | XL.XPU | XR.XPG | XR.XPD | XR.XPU |
|---|---|---|---|---|---|---|
| snm_q0 (mV) | +5.11 | -11.62 | 0.00 | 0.00 | +11.00 | -1.69 |
| wtrip_w0 (mV) | -10.82 | +0.07 | +3.53 | -2.01 | +4.26 | -0.04 |
| wtrip_w1 (mV) | -2.02 | +4.28 | 0.00 | -10.71 | +0.20 | +3.61 |
| tm_wtrip_w0 (mV) | -10.44 | -0.10 | +3.66 | -1.75 | +3.50 | -0.03 |

What the tables say:

- Read SNM depends on the pull-down holding the 0 node (a weaker one lowers it) and on the
  opposite inverter's switching point (a weaker pull-down there raises it). The pass gate adds
  about 5 mV per sigma and the pull-ups almost nothing. The two pull-downs give about 90% of the
  SNM variance.
- The write trip depends mostly on the pass gate on the side being pulled low (about -10.6 mV per
  sigma), then on the pull-up holding the 1 and the opposite pull-down.
- The two stored values are mirror images, so sigma is the same for both, as §3.4.1 of the thesis
  argues.
- Leakage at these conditions is set by the off pull-up, and read current by the pass gate and
  the pull-down on the 0 side.

## Model at every corner

Model figures at 1.62 V from `signoff sim signoff/zebmar.toml model --corner C` (each run covers
27 C and 70 C). Each metric is given for the worse stored value or direction, the one with the
lower mean - 4 sigma (m4s). The read and leakage currents are for one cell.

| corner | T (C) | snm mean (mV) | snm sigma (mV) | snm m4s (mV) | wtrip mean (mV) | wtrip sigma (mV) | wtrip m4s (mV) | tm_wtrip mean (mV) | tm_wtrip sigma (mV) | tm_wtrip m4s (mV) | iread (uA) | ileak (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 330.0 | 16.4 | 264.5 | 648.8 | 12.4 | 599.1 | 334.1 | 12.0 | 286.1 | 127.8 | 0.009 |
| tt | 70 | 323.6 | 16.7 | 256.7 | 648.9 | 12.5 | 599.1 | 332.2 | 12.2 | 283.3 | 118.2 | 0.013 |
| ss | 27 | 322.8 | 16.0 | 259.0 | 657.7 | 12.7 | 606.7 | 344.1 | 12.2 | 295.2 | 111.9 | 0.009 |
| ss | 70 | 318.3 | 16.3 | 253.0 | 662.7 | 12.8 | 611.6 | 344.9 | 12.4 | 295.2 | 103.2 | 0.010 |
| ff | 27 | 331.2 | 16.8 | 263.8 | 643.3 | 12.0 | 595.1 | 328.0 | 11.8 | 280.8 | 145.2 | 0.010 |
| ff | 70 | 323.8 | 17.0 | 255.7 | 641.2 | 12.3 | 591.9 | 326.1 | 11.8 | 278.9 | 134.7 | 0.030 |
| fs | 27 | 369.9 | 17.0 | 301.8 | 577.3 | 12.4 | 527.9 | 258.8 | 11.8 | 211.4 | 114.9 | 0.009 |
| fs | 70 | 363.4 | 17.2 | 294.7 | 576.5 | 12.5 | 526.5 | 258.7 | 12.1 | 210.4 | 106.3 | 0.023 |
| sf | 27 | 274.8 | 15.9 | 211.1 | 728.6 | 12.6 | 678.2 | 416.3 | 12.4 | 366.8 | 141.1 | 0.010 |
| sf | 70 | 270.0 | 16.4 | 204.5 | 727.2 | 12.5 | 677.1 | 415.1 | 12.5 | 365.2 | 130.4 | 0.025 |

At fs, 1.62 V, 0 C (command under Sensitivities) the model gives a write trip of 574.6 mV mean
and 12.3 mV sigma, so m4s is 525.3 mV, and a test-mode m4s of 209.0 mV. This is the lowest write
margin of any corner, against the specification's 150 mV and our 190 mV target. The lowest read
SNM margin is 204.5 mV at sf, 70 C, against 50 mV and our 70 mV target. The test-mode row at tt,
1.62 V, 27 C has 286.1 mV against 0 mV and our 20 mV target. These figures come from the model
runs of commit c10568a.

The curvature term of the write-trip means is within the scatter of the ramp measurement (about
1 mV a point), so those means differ from the nominal by up to 2 mV in either direction.

## Weak cell and test mode

The model also raises both pass gates together on a 40 mV grid up to 1.2 V and interpolates the
shift that brings the normal write trip to 50 mV. At tt, 1.62 V, 27 C that shift is 593 mV, and
the same cell's test-mode trip is -236 mV, so it cannot be written with the bitline at ground
(target -20 mV or lower). At the other corners and temperatures the test-mode trip of this weak
cell lies between -231 and -242 mV.

Lowering the wordline by 324 mV lowers the nominal trip by 314 mV at tt, 27 C (649 to 335 mV),
so the trip follows the wordline almost one for one. At the trip the pass gate carries the write
current in saturation with the bitline as its source, so the bitline must fall by nearly the
whole drop to restore that current. The plan assumed 0.4 to 0.75 times the drop. This is why the
test-mode row does not bind with a 0.25 um2 pass gate. The weak cell is caught with 216 mV to
spare, and good cells keep 286 mV above 0 mV at mean - 4 sigma.

## Boosted write

With WA high a write kicks VWL, and so the selected wordline, above VDD while the write driver
pulls the bitline down (Zebmar architecture, Wordline assist). Reads keep the plain wordline. The
model writes two more cells, XB0 and XB1, with their wordline driven by an ideal source at
VDD (1 + `BOOST_RISE`), where `BOOST_RISE` is 0.1/1.2. At 1.2 V this puts the wordline 0.1 V
above VDD, the least rise that the boost row allows. The kick is a capacitance ratio, so the rise
is kept as the same share of VDD at other supplies (83 mV at 1.0 V). The bitline ramp, the start
state, the trip level and the threshold shifts are those of the plain write. When the boost
circuit has been characterised, its own least rise replaces the constant.

The boosted cells run in a deck of their own. In the write deck their flips add time points to
the other cells' transients, and in a trial at tt, 1.62 V, 27 C that moved the nominal plain and
test-mode trips by up to 0.5 mV. With the separate deck every figure that the model printed before
is unchanged. All 42 figures at tt, 1.62 V, 0, 27 and
70 C and at tt, 1.98 V, 0 C are equal to the last digit on commit 75ecfb7 and on commit 82fdc78
(`signoff sim signoff/zebmar.toml model --corner tt`), and so are the five old rows there:

| row at tt | figure (V) |
|---|---|
| model_tm_write_trip_m4s, 1.62 V, 27 C | 0.287479 |
| model_weak_cell_tm_margin, 1.62 V, 27 C | 0.235864 |
| model_weak_cell_tm_margin_sf_high, 1.98 V, 0 C | 0.289092 |
| model_read_snm_m4s, 1.62 V, 70 C | 0.256743 |
| model_write_trip_m4s, 1.62 V, 0 and 70 C | 0.598492 and 0.601088 |

The extra deck costs about 40% more CPU a model run (91 s against 66 s at tt, 1.62 V, 27 C, both
timed on the same shared machine).

### Rows at low supply

| row | figure | corner | supply, temperature | limit | model |
|---|---|---|---|---|---|
| model_boost_write_trip_m4s | `model.boost_wtrip_m4s` | fs | 1.0 V, 0 C | at least 0.15 V | 0.242823 V |
| model_read_snm_m4s_low_supply | `model.snm_m4s` | sf | 1.2 V, 70 C | at least 0.05 V | 0.143034 V |

Both figures are from commit 82fdc78, by
`signoff sim signoff/zebmar.toml model --corner fs --at vdd=1.0 --at temp=0` and
`signoff sim signoff/zebmar.toml model --corner sf --at vdd=1.2 --at temp=70`. The first run gives
the write figures below (w0 / w1 where the two directions differ).

| fs, 1.0 V, 0 C | plain wordline (mV) | boosted wordline (mV) |
|---|---|---|
| nominal | 212.2 | 300.5 |
| mean | 210.6 / 210.9 | 301.3 / 301.1 |
| sigma | 13.2 / 13.3 | 14.5 / 14.6 |
| mean - 4 sigma | 157.6 / 157.7 | 243.3 / 242.8 |

Change for a one-sigma rise of each threshold, same run (`sensitivity.csv`):

| metric | XL.XPG | XL.XPD | XL.XPU | XR.XPG | XR.XPD | XR.XPU |
|---|---|---|---|---|---|---|
| wtrip_w0 (mV) | -10.01 | -0.25 | +5.91 | -2.56 | +5.81 | 0.00 |
| boost_wtrip_w0 (mV) | -10.17 | +0.01 | +6.65 | -3.33 | +7.20 | +0.04 |

The boost raises the trip by 88 mV for an 83 mV rise of the wordline, so, as in test mode, the
trip follows the wordline about one for one. The pass gate weighs the same, while the pull-up
holding 1 and the opposite pull-down weigh more, so sigma grows by about 10%. The plain write at
1.0 V keeps 7.6 mV above the 150 mV floor and the boosted write 92.8 mV.

### Low supply

We ran the model at every corner at 1.0 and 1.2 V, 0 and 70 C, on commit 82fdc78
(`signoff sim signoff/zebmar.toml model --corner tt,ss,ff,fs,sf --at vdd=1.0,1.2 --at temp=0,70`).
Every run finished, and nothing in the model had to change for the low supply.

- Start state: the node that holds 0 starts at no more than 0.14 VDD (the boosted cells), and it
  is below 0.21 VDD with the bitline 5 mV above the trip, so the 0.25 VDD start check and the
  0.35 VDD trip level hold.
- Trip level: a level of 0.25, 0.30 or 0.40 VDD moves the trip by at most 0.6 mV, except with slow
  PMOS at 0 C and 1.0 V (4.2 mV at sf, 2.7 mV at ss), where the flip itself is slow.
- Weak-cell grid: the 50 mV point is bracketed everywhere, at a shift between 0.16 V (fs, 1.0 V,
  0 C) and 0.46 V (sf, 1.2 V, 0 C). The trip is close to linear in the shift (second differences of
  1.8 mV or less a 40 mV step), so the interpolation error is a fraction of a millivolt.
- Ramp: with slow PMOS at 0 C the flip lags the ramp more as the supply falls. The table gives the
  nominal trips with the ramp and the largest time step 16 times longer (320 us and 80 ns) minus
  those of the model's 20 us and 5 ns, from the model's nominal point rerun with those two
  constants changed. The lag makes the trip read low, so it is on the safe side, and it is under
  1 mV at the corner of the boosted row.

| corner, temperature, supply | plain (mV) | test mode (mV) | boosted (mV) |
|---|---|---|---|
| sf, 0 C, 1.62 V | -0.03 | +0.38 | +0.14 |
| sf, 0 C, 1.2 V | +1.51 | +1.15 | +1.60 |
| fs, 0 C, 1.0 V | +0.27 | +0.52 | +0.83 |
| ss, 0 C, 1.0 V | +4.18 | +3.54 | +6.32 |
| sf, 0 C, 1.0 V | +7.06 | +6.03 | +9.07 |

The same runs give the figures that the wordline assist was planned from. At 1.2 V the read SNM
m4s is 143.0 mV (sf, 70 C) and the plain write trip m4s 272.0 mV (fs, 0 C), and at 1.0 V they are
96.1 and 157.6 mV, against 143, 271, 97 and 159 mV in the plan. The boosted write trip m4s is
lowest at fs, 0 C at both supplies (242.8 mV at 1.0 V and 369.8 mV at 1.2 V).

Note that at low supply the read SNM is lowest at 0 C, not at 70 C as at 1.62 V. At sf its m4s is
137.2 mV at 1.2 V, 0 C (143.0 mV at 70 C) and 87.8 mV at 1.0 V, 0 C (96.1 mV at 70 C). The row at
1.2 V is written at 70 C, as planned, and 0 C leaves it 87 mV above its limit.

The weak-cell grid also gives the boosted trip of a cell whose pass gates are raised. At fs,
1.2 V, 0 C a shift of 0.355 V brings the plain trip to -30 mV, and the same cell's boosted trip is
+64 mV, so the least boost writes it with the bitline at ground. This is the model's view of the
shifted-cell row, with an ideal wordline.

### Monte Carlo

`cell_mc` runs the same sample a second time with its wordline source altered to VDD
(1 + 0.1/1.2) and prints `boost_wtrip_w0` and `boost_wtrip_w1`. It does so only at supplies up to
1.5 V, so the 1.62 and 1.98 V runs of its rows do no extra work. At fs, 1.62 V, 0 and 70 C, all
1600 figures of 200 samples were equal to the last digit before and after the change
(`signoff sim signoff/zebmar.toml cell_mc --corner fs`, on commit 75ecfb7 and with the deck of
commit 839086c). At 1.0 V the second transient takes one ngspice run from 0.57 to 0.71 s of
CPU.

`signoff sim signoff/zebmar.toml cell_mc --corner fs --at vdd=1.0 --at temp=0` on commit 82fdc78,
200 samples, against the model run above (w0 / w1, mV):

| fs, 1.0 V, 0 C | Monte Carlo mean | Monte Carlo sigma | Monte Carlo m4s | model mean | model sigma | model m4s |
|---|---|---|---|---|---|---|
| plain write trip | 211.6 / 212.1 | 13.1 / 14.4 | 159.1 / 154.5 | 210.6 / 210.9 | 13.2 / 13.3 | 157.6 / 157.7 |
| boosted write trip | 300.0 / 300.8 | 14.1 / 15.5 | 243.4 / 238.8 | 301.3 / 301.1 | 14.5 / 14.6 | 243.3 / 242.8 |

The model's boosted sigma is 3% above the Monte Carlo for w0 and 6% below it for w1, inside the
sampling error of 200 samples (about 5% for a sigma). The worse direction's m4s is 4.0 mV lower in
the Monte Carlo. No row is set on the Monte Carlo figure.

Not run: the Monte Carlo at other corners and temperatures at low supply, and any boosted figure
with the boost circuit's own wordline waveform.

## Candidates

The candidates were compared with the standard-threshold pull-up, before the change described
under Chosen sizes, and were not run again after it.

Each candidate was a `zm_half` netlist with the sizes below, run through
`python3 model/sensitivity.py --header H --netlist NETLIST --vdd 1.62 --temp T`, with H the
header of a `signoff sim signoff/zebmar.toml model` run at that corner. These runs took the trip
where the flipping node crossed VDD/2, before the change described under Metrics. For the chosen
cell the two criteria agree within 0.3 mV on every m4s below. All lengths and widths are in um.
The area is the layout-plan estimate of the next section.

| name | XPG W/L | XPD W/L | XPU W/L | tm m4s, tt 27 C (mV) | tm m4s, fs 0 C (mV) | wtrip m4s, fs 0 C (mV) | snm m4s, sf 70 C (mV) | iread, tt 27 C (uA) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| A | 0.5/0.5 | 1.0/0.15 | 0.42/0.3 | 171.4 | 106.4 | 412.5 | 349.7 | 68.9 | 9.35 |
| B | 0.42/0.6 | 0.42/0.15 | 0.42/0.15 | -64.7 | -136.7 | 203.4 | 226.3 | 44.0 | 6.90 |
| C | 0.5/0.5 | 0.64/0.15 | 0.42/0.15 | 34.9 | -39.0 | 294.0 | 292.3 | 61.7 | 7.33 |
| D (chosen) | 0.84/0.3 | 0.84/0.15 | 0.42/0.15 | 243.0 | 177.0 | 492.6 | 223.4 | 127.9 | 7.16 |
| E | 0.5/0.5 | 0.42/0.15 | 0.42/0.3 | 204.0 | 138.4 | 463.9 | 155.1 | 53.6 | 7.39 |
| H | 0.6/0.42 | 0.6/0.15 | 0.42/0.15 | 142.1 | 73.5 | 406.6 | 228.6 | 76.6 | 6.87 |
| I | 0.5/0.5 | 0.5/0.15 | 0.42/0.15 | 43.0 | -28.9 | 312.6 | 232.3 | 56.8 | 6.82 |
| K | 1.0/0.25 | 1.0/0.15 | 0.42/0.15 | 257.1 | 189.1 | 499.8 | 222.7 | 160.1 | 7.43 |
| N | 0.72/0.35 | 0.72/0.15 | 0.42/0.15 | 210.9 | 143.0 | 466.2 | 225.2 | 102.6 | 6.98 |

A was the first-cut cell. We chose as follows:

- B misses the test-mode row, because its 0.42/0.6 pass gate is too weak against a minimum
  pull-up.
- C and I meet every row, but their test-mode margin is negative at fs, 0 C. Dies come from every
  process corner, so a screen that rejects good cells from a slow-NMOS die loses yield. We require
  a test-mode m4s of at least 20 mV at fs, 0 C too.
- Of the rest, H is the smallest, with D 4% larger, which is well inside the accuracy of the area
  estimate. D has 1.7 times H's read current, more than twice its test-mode margin at fs, 0 C and
  a smaller SNM sigma (16.9 against 23.9 mV at tt, 27 C), so we took D. Its cell ratio is 2 and
  its pull-up has the pass gate's W/L.
- Leakage barely depends on the choice. At ff, 1.98 V, 70 C, D, H, K and N all gave 1.98 nA a
  cell nominal (2.07 nA mean, 0.64 nA sigma), which is 0.53 uA for the 256 cells.

At 1.98 V, 0 C the model gives snm m4s of 231.5 mV at sf and 333.2 mV at fs, and wtrip m4s of
751.6 mV at fs, so the high supply is no worse than the rows' 1.62 V (model runs of commit c10568a).

## Monte Carlo against the model

The runs of this section were made with the standard-threshold pull-up. CI reruns the 200-sample
comparison at every corner with the current cell (the model's SNM sigma agreement goal).

`benches/cell_mc.sp` runs one mismatch sample a run: the butterfly of two `zm_half` instances and
both write ramps on one `zm_cell`. The 200-sample run was
`taskset -c 0,1 signoff sim signoff/zebmar.toml cell_mc --corner tt --samples 200`, and the
20-sample runs used `--corner fs --samples 20` and `--corner sf --samples 20`. All values are in mV.

| corner, condition | samples | MC mean, q0 / q1 | MC sigma, q0 / q1 | model mean | model sigma | sigma error |
|---|---|---|---|---|---|---|
| tt, 70 C, read SNM | 200 | 340.8 / 339.9 | 17.52 / 17.20 | 340.1 | 17.11 | -2.3% / -0.5% |
| tt, 0 C, write | 200 | 614.5 / 614.6 | 12.48 / 12.79 | 615.3 / 613.1 | 12.58 / 12.66 | +0.8% / -1.0% |
| tt, 70 C, write | 200 | 606.9 / 607.0 | 12.72 / 13.12 | 605.7 / 606.3 | 13.08 / 13.12 | +2.8% / 0.0% |
| fs, 70 C, read SNM | 20 | 377.0 / 368.8 | 24.32 / 24.61 | 374.4 | 17.28 | -29% / -30% |
| fs, 0 C, write | 20 | 545.4 / 546.2 | 12.67 / 16.89 | 544.8 / 543.3 | 12.40 / 12.64 | |
| sf, 70 C, read SNM | 20 | 293.9 / 286.1 | 23.02 / 24.48 | 290.7 | 16.86 | -27% / -31% |
| sf, 70 C, write | 20 | 689.0 / 689.8 | 12.76 / 16.69 | 687.2 / 687.2 | 13.10 / 12.97 | |

For writes, q0 / q1 stands for w0 / w1. The model's tt, 0 C write figures come from
`python3 model/sensitivity.py --header H --netlist cells/zm_half.sp --vdd 1.62 --temp 0` with the
tt header. Mean - 4 sigma of the 200-sample run is 270.7 mV for read SNM and 554.5 mV for the
write trip (tt, 70 C, writing 1).

The 20-sample runs use seeds 1 to 20. These same seeds give 23.7 and 24.7 mV of SNM sigma at tt,
against 17.5 and 17.2 mV over 200 seeds, so their sigma carries that sampling error and does not
measure the model. To check the model sample by sample we read each device's `delvto` from the
run for these seeds and applied the model's slopes to it:

- SNM at tt, 70 C: the prediction matched each of the first 20 samples within 3 mV, most within
  0.5 mV. Over the draws of seeds 1 to 200 the predicted sigma is 17.6 and 17.2 mV.
- Write trip at sf, 0 C: every sample within 1.8 mV, with the sf, 70 C slopes. The draws of these
  20 seeds alone predict 12.9 and 16.7 mV of sigma, against 12.5 and 16.2 mV measured.

The specification's agreement row compares the 200-sample runs at every corner, which CI makes.

## Layout plan

The cell is planned under ordinary logic rules with the two halves mirror images and every gate
horizontal. Each half has a vertical N strip (pass gate over pull-down, 0.84 um wide) and a
vertical P strip (pull-up, 0.42 um wide), with the P strips of both halves in one n-well at the
cell's center. The bitline contact, the VSS contact and the VDD contact sit at the cell's top and
bottom edges and are shared with the mirrored neighbour. The Q contact between the pass gate and
the pull-down is shared by those two devices.

Width along the wordline, one half (the other is its mirror image):

| item | um |
|---|---|
| half of the N diffusion spacing to the next column | 0.135 |
| N strip | 0.84 |
| N diffusion to n-well, n-well over P diffusion, gate contact | 0.70 |
| P strip | 0.42 |
| half of the P diffusion spacing at the center | 0.135 |
| half cell | 2.23 |

Height along the bitline:

| item | um |
|---|---|
| half of the shared bitline contact | 0.145 |
| pass-gate length | 0.30 |
| Q contact, and the P strip's end spaced from the wordline poly | 0.365 |
| pull-down length | 0.15 |
| half of the shared VSS contact | 0.145 |
| rails and cross-coupling contacts | 0.50 |
| cell | 1.6 |

The estimate is 4.5 um along the wordline by 1.6 um along the bitline (7.2 um2). Junction areas
follow the same plan, with a contacted diffusion 0.29 um long beside the gate:

| device | drain | source |
|---|---|---|
| XPG | bitline contact shared with the neighbour: ad = 0.29 W / 2 = 0.1218 um2, pd = W + 0.29 = 1.13 um | Q contact shared with XPD: as = 0.1218 um2, ps = 1.13 um |
| XPD | Q contact shared with XPG: ad = 0.1218 um2, pd = 1.13 um | VSS contact shared with the neighbour: as = 0.1218 um2, ps = 1.13 um |
| XPU | Q contact: ad = 0.29 W = 0.1218 um2, pd = 2 W + 0.58 = 1.42 um | VDD contact shared with the neighbour: as = 0.0609 um2, ps = 0.71 um |

nrd and nrs are 0.29 / W in every case. For the array's wire loads this gives 4.5 um of wordline
and 1.6 um of bitline a cell.

The drawn cell is 4.65 by 1.32 um, and `zm_half` now carries the junction areas that Magic
extracts from it (Array layout, Extraction). The tables above were made with the planned areas.
`signoff sim signoff/zebmar.toml model --corner tt --at temp=27 --at vdd=1.62`, run on commit
55d0b3a (planned areas) and on commit bbd2056 (drawn areas), gives:

| figure at tt, 1.62 V, 27 C | planned areas (mV) | drawn areas (mV) |
|---|---|---|
| read SNM mean, Q holding 0 | 330.0 | 330.0 |
| write trip mean, writing 0 | 648.8 | 648.4 |
| test-mode write trip mean, writing 0 | 334.1 | 335.9 |
| test-mode write trip sigma, writing 0 | 12.0 | 12.1 |
| test-mode write trip mean - 4 sigma, writing 0 | 286.1 | 287.5 |

The changes are a few tenths of a percent of each margin, so the sizes stand.

## Benches

| bench | circuit | prints |
|---|---|---|
| cell_mc | two `zm_half` (butterfly) and one `zm_cell` (write ramps), one mismatch sample a run | `snm_q0`, `snm_q1` (from `benches/butterfly.py`), `wtrip_w0`, `wtrip_w1`, and at supplies up to 1.5 V `boost_wtrip_w0`, `boost_wtrip_w1`, all in V |
| model | command `python3 model/sensitivity.py`, 13 shifted points and a 31-point weak-cell grid at the corner | nominal, mean and sigma of every metric (`snm_q0_sigma`, `wtrip_w0_mean`, `iread_q0_mean_ua`, `ileak_q0_sigma_na` and so on), m4s of each and of the worse of each pair (`snm_m4s`, `wtrip_m4s`, `tm_wtrip_m4s`, `boost_wtrip_m4s`), `weak_pg_shift`, `weak_tm_wtrip` and `weak_tm_margin` |

Besides the specification's rows, two of our own hold the model to the test-mode row at tt,
1.62 V, 27 C: `tm_wtrip_m4s` must stay above 0 V, and `weak_tm_margin` (the negated test-mode
trip of the weak cell) must stay above 0 V. Two more hold it to the write assist's cell rows
(Boosted write). A model run took about 30 s of CPU at each corner and temperature before the
boosted deck, which adds about 40%. A `cell_mc` run takes about 0.8 s.

## Periphery threshold for standby

With EN low, CLK stopped low and TM low the macro's current is set by the periphery's
standard-threshold devices, not by the array. We split the current by block at ff, 1.98 V, 70 C
on commit 3e20ff1: the standby deck was rerun in its signoff run folder
(`signoff sim signoff/zebmar.toml standby --corner ff --at vdd=1.98 --at temp=70`) with a
zero-volt source in front of each block's supply pin, averaged over the deck's first window. The
split deck gave the same total as the unsplit one (4.189 uA). Schematic periphery, extracted
array. A block's figure is the current it takes from its own rail, so bitline leakage into the
array is booked to the precharge and the wordline drivers' current is taken out of zm_vwl.

| block | current at ff (uA) |
|---|---|
| zm_ctrl | 2.113 |
| zm_wldrv, 16 drivers, from VWL | 1.291 |
| zm_rowdec | 0.440 |
| zm_wdrv, 16 | 0.235 |
| zm_vwl, without the drivers | 0.092 |
| zm_array | 0.0088 |
| zm_pre, 16 | 0.0049 |
| zm_dout, 16 | 0.0015 |
| zm_sleep, without VDDP | about 0.001 |
| zm_sa, 16 | 0.0007 |

The same split was not run at fs.

The deselected wordline driver holds SELB high and WL low, so its pull-up sees the full supply
across it. It was moved to `pfet_01v8_hvt` and widened from 4 to 6 um. At 4 um hvt, SELB to WL was
0.273 ns at ss against the row's 0.3 ns, and 6 um brings it back to 0.207 ns. Access did not move,
because SAE was then timed by the control block's own delay chain and not by the wordline. Since
commit a8e926f SAE follows a copy of this driver and of a cell (Design failures, Periphery too slow
below 1.3 V).

| move | commit | read access, ss (ns) | SELB to WL, ss (ns) | standby ff (uA) | standby fs (uA) |
|---|---|---|---|---|---|
| none | 3e20ff1 | 3.770 | 0.202 | 4.189 | 1.675 |
| zm_wldrv pull-up hvt, 6 um | dcd0e39 | 3.770 | 0.207 | 2.898 | 1.283 |

Every figure is from the schematic periphery with the extracted array. The standby figures are at
1.98 V, 70 C (`signoff sim signoff/zebmar.toml standby --corner ff --at vdd=1.98 --at temp=70`,
and the same at fs). Read access is `signoff sim signoff/zebmar.toml access --corner ss`, and SELB
to WL is the `wordline_delay` row of `signoff sim signoff/zebmar.toml tm_supply --corner ss`. On
dcd0e39 every other row of those runs was met, and so was `decoder_one_hot`
(`signoff sim signoff/zebmar.toml decoder --corner ss`). The move saves 1.291 uA at ff, which is
the drivers' whole share, and 0.392 uA at fs. The 1 uA target is still missed at ff and fs.
Standby at tt, sf and ss, the timing bench and the energy bench were not rerun.

The control block is now the largest share. Its off PMOS sit in the input latches, in the delay
chains and in the final drivers of PREB, WLEN, SAE, LE and WP, which drive the rising edges of the
access, so the latches are the move least likely to cost access. In the row decoder the predecode NANDs and line
drivers are off the access path, because the address settles while CLK is low.
