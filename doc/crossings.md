# Crossings of supply and temperature

The locked corners pair each process with one supply and temperature (tt 1.8 V 27 C, ss 1.62 V 0 C,
ff 1.98 V 70 C, fs 1.62 V 0 C, sf 1.98 V 70 C). A block can also fail where the ranges cross the
other way, so we ran the shortest bench of every block at the eleven conditions below. Every run is
the nominal circuit of the schematic (no mismatch, the default seed) on one core. At the commit
that was run, the cell's pull-up is the high-threshold PMOS (`pfet_01v8_hvt`).

| process | supply (V) | temperature (C) |
|---|---|---|
| ss | 1.62 | 0 |
| ss | 1.98 | 0 |
| ff | 1.62 | 70 |
| fs | 1.62 and 1.98 | 0 and 70 |
| sf | 1.62 and 1.98 | 0 and 70 |

The process names are the corners' own. In this kit fs is slow NMOS and fast PMOS, and sf is fast
NMOS and slow PMOS.

## Running

```
make crossings
```

This runs `signoff sim signoff/zebmar.toml BENCH --corner P --at vdd=V --at temp=T --samples 0 -j 1`
for each bench and condition, four runs at a time, each in its own folder under build/crossings/.
build/crossings/summary.txt collects what every run printed, with its exit status and its wall and
CPU time. The target fails when any run exits non-zero. It is not part of CI.

The figures below are from `make crossings` on commit a4679f2. Under `/usr/bin/time` the target took
602 s of wall time and 2,426 CPU-seconds for its 77 runs. The three model runs marked not measured were also repeated in a
scratch copy, as described under Misses.

| block | bench | CPU-seconds, 11 runs |
|---|---|---|
| zm_rowdec, zm_pre, zm_wdrv, zm_dout, zm_ctrl | access | 1,092 |
| test-mode level on a row slice | tm_level | 780 |
| zm_half | model | 302 |
| zm_sa | sa_mc | 96 |
| array standby | leakage | 84 |
| zm_vwl, zm_wldrv | tm_supply | 44 |
| zm_half | cell_mc | 25 |

Every row that these benches carry was judged at the crossing, including rows whose own `at` or
`corners` name other conditions, because `--corner` and `--at` replace them. signoff printed each
such row under its own name (for example `model_snm_q0_sigma_tt` at sf, 1.62 V, 70 C).

## Results

All figures are from the schematic. A row is met where signoff printed "met", and the limit is the
row's own.

### Read access (access)

| condition | t_access_ns | split_v | bits_wrong | read_access (at most 6 ns) | bitline_split (at least 0 V) |
|---|---|---|---|---|---|
| ss 1.62 V 0 C | 3.106 | 1.657 | 0 | met | met |
| ss 1.98 V 0 C | 2.047 | 2.002 | 0 | met | met |
| ff 1.62 V 70 C | 2.263 | 1.624 | 0 | met | met |
| fs 1.62 V 0 C | 2.605 | 1.645 | 0 | met | met |
| fs 1.62 V 70 C | 2.614 | 1.623 | 0 | met | met |
| fs 1.98 V 0 C | 1.770 | 1.987 | 0 | met | met |
| fs 1.98 V 70 C | 1.920 | 1.948 | 0 | met | met |
| sf 1.62 V 0 C | 2.754 | 1.661 | 0 | met | met |
| sf 1.62 V 70 C | 2.588 | 1.642 | 0 | met | met |
| sf 1.98 V 0 C | 1.815 | 2.009 | 0 | met | met |
| sf 1.98 V 70 C | 1.901 | 1.971 | 0 | met | met |

The access time is longest at ss, 1.62 V, 0 C, which is already the locked slow corner. The bitlines
reach nearly full swing before SAE, so the split follows the supply. Its smallest value, 1.623 V at
fs, 1.62 V, 70 C, is 23 mV below the smallest at the locked corners (1.645 V at fs, 1.62 V, 0 C).
Less 5 sigma of sense-amplifier offset (10.7 mV at tt) it still leaves 1.57 V.

### Test-mode supply and wordline driver (tm_supply)

| condition | i_stack_ua | t_settle_us | t_recover_us | droop_mv | t_wl_ns | vwl_restore_mv | tap_drop (V) |
|---|---|---|---|---|---|---|---|
| ss 1.62 V 0 C | 5.28 | 0.307 | 0.068 | 8.92 | 0.139 | 0.026 | 0.324 |
| ss 1.98 V 0 C | 22.3 | 0.089 | 0.022 | 10.61 | 0.091 | 0.072 | 0.396 |
| ff 1.62 V 70 C | 378 | 0.009 | 0.003 | 7.47 | 0.095 | 0.255 | 0.320 |
| fs 1.62 V 0 C | 217 | 0.014 | 0.004 | 7.48 | 0.100 | 0.344 | 0.322 |
| fs 1.62 V 70 C | 488 | 0.008 | 0.003 | 7.18 | 0.096 | 0.119 | 0.319 |
| fs 1.98 V 0 C | 432 | 0.009 | 0.003 | 8.94 | 0.077 | 0.020 | 0.392 |
| fs 1.98 V 70 C | 781 | 0.006 | 0.002 | 9.09 | 0.076 | 0.107 | 0.388 |
| sf 1.62 V 0 C | 2.01 | 0.740 | 0.164 | 9.11 | 0.145 | 0.001 | 0.324 |
| sf 1.62 V 70 C | 26.7 | 0.076 | 0.019 | 8.88 | 0.122 | 0.063 | 0.324 |
| sf 1.98 V 0 C | 9.94 | 0.182 | 0.043 | 10.97 | 0.093 | 0.012 | 0.396 |
| sf 1.98 V 70 C | 79.2 | 0.031 | 0.009 | 10.39 | 0.091 | 0.003 | 0.395 |

| row | limit | worst | condition | status at all 11 |
|---|---|---|---|---|
| tm_stack_current | at least 1.5 uA | 2.01 uA | sf 1.62 V 0 C | met |
| tm_settle | at most 1 us | 0.740 us | sf 1.62 V 0 C | met |
| tm_recover | at most 0.2 us | 0.164 us | sf 1.62 V 0 C | met |
| tm_tap_droop | at most 20 mV | 10.97 mV | sf 1.98 V 0 C | met |
| wordline_delay | at most 0.3 ns | 0.145 ns | sf 1.62 V 0 C | met |
| vwl_normal_level | at most 5 mV | 0.344 mV | fs 1.62 V 0 C | met |

- The stack diodes run in weak inversion, so the current is lowest cold at low supply with the slow
  PMOS section (sf), where each diode has only 0.32 V. At 1.98 V each diode has 0.40 V and the current
  at sf, 0 C rises fivefold to 9.9 uA. Settling and recovery follow the current, so their worst case
  is the same crossing. That crossing is the one the locked rows already hold at 1.62 V, 0 C.
- The droop is largest at sf, 1.98 V, 0 C (10.97 mV), above the 10.4 mV of the locked corners. At
  1.98 V the row takes more charge from the tap, and cold at sf the stack refills the reservoir
  slowest during the edge. It is still half the limit.
- The largest stack current is 0.78 mA at fs, 1.98 V, 70 C, as in the test-mode note (Test-mode
  wordline supply, Stack).
- The wordline delay is set by the driver's PMOS, so sf at 1.62 V, 0 C is slowest.

### Test-mode wordline level (tm_level)

| condition | wl_drop (V) | tm_wl_drop (0.25 to 0.45 V) |
|---|---|---|
| ss 1.62 V 0 C | 0.3240 | met |
| ss 1.98 V 0 C | 0.3959 | met |
| ff 1.62 V 70 C | 0.3201 | met |
| fs 1.62 V 0 C | 0.3220 | met |
| fs 1.62 V 70 C | 0.3186 | met |
| fs 1.98 V 0 C | 0.3925 | met |
| fs 1.98 V 70 C | 0.3883 | met |
| sf 1.62 V 0 C | 0.3246 | met |
| sf 1.62 V 70 C | 0.3238 | met |
| sf 1.98 V 0 C | 0.3960 | met |
| sf 1.98 V 70 C | 0.3953 | met |

The drop is a fifth of the supply less the foot's share. The foot drops most where the stack current
is largest, so fs hot gives the smallest drop at each supply. The range is 0.319 to 0.396 V.

### Sense amplifier (sa_mc, no mismatch)

| condition | t_sense_ns | offset_v (mV) | sa_sense_delay (at most 0.5 ns) |
|---|---|---|---|
| ss 1.62 V 0 C | 0.189 | +0.06 | met |
| ss 1.98 V 0 C | 0.112 | +0.06 | met |
| ff 1.62 V 70 C | 0.121 | -0.06 | met |
| fs 1.62 V 0 C | 0.183 | +0.06 | met |
| fs 1.62 V 70 C | 0.189 | +0.06 | met |
| fs 1.98 V 0 C | 0.110 | -0.06 | met |
| fs 1.98 V 70 C | 0.121 | +0.06 | met |
| sf 1.62 V 0 C | 0.131 | +0.06 | met |
| sf 1.62 V 70 C | 0.132 | +0.06 | met |
| sf 1.98 V 0 C | 0.081 | +0.06 | met |
| sf 1.98 V 70 C | 0.086 | +0.06 | met |

The latch regenerates through its NMOS pair, so the delay is longest with slow NMOS at 1.62 V, where
ss cold and fs hot come out alike. The nominal offset is half a bisection step at every crossing, so
the circuit has no systematic offset there. The offset rows need samples and were not judged.

### Array standby (leakage)

| condition | i_standby_ua | standby_leakage (at most 1 uA) |
|---|---|---|
| ss 1.62 V 0 C | 0.0023 | met |
| ss 1.98 V 0 C | 0.0045 | met |
| ff 1.62 V 70 C | 0.0071 | met |
| fs 1.62 V 0 C | 0.0022 | met |
| fs 1.62 V 70 C | 0.0055 | met |
| fs 1.98 V 0 C | 0.0043 | met |
| fs 1.98 V 70 C | 0.0082 | met |
| sf 1.62 V 0 C | 0.0023 | met |
| sf 1.62 V 70 C | 0.0061 | met |
| sf 1.98 V 0 C | 0.0044 | met |
| sf 1.98 V 70 C | 0.0091 | met |

The current is highest hot at 1.98 V and stays below 1% of the limit at every crossing.

### Bitcell (model and cell_mc)

`cell_mc --samples 0` runs one nominal cell in about 2 s, but every row on that bench is a mean or a
sigma over 200 samples, so with no samples signoff judges none. We record its nominal figures below
and take mean - 4 sigma from the model, which predicts it from the six threshold sensitivities.
The model's own rows are `model_tm_write_trip_m4s` (at least 0 V) and `model_weak_cell_tm_margin`
(at least 0 V). The ten `model_snm_*_sigma_*` rows are recorded only.

| condition | snm nominal (V) | wtrip nominal (V) | model snm_m4s (V) | model wtrip_m4s (V) | model tm_wtrip_m4s (V) | model weak_tm_margin (V) | model rows |
|---|---|---|---|---|---|---|---|
| ss 1.62 V 0 C | 0.325 | 0.655 | 0.262 | 0.601 | 0.292 | 0.234 | met |
| ss 1.98 V 0 C | 0.365 | 0.884 | not measured | not measured | not measured | not measured | not measured |
| ff 1.62 V 70 C | 0.324 | 0.641 | 0.256 | 0.592 | 0.279 | 0.235 | met |
| fs 1.62 V 0 C | 0.374 | 0.574 | 0.306 | 0.525 | 0.209 | 0.241 | met |
| fs 1.62 V 70 C | 0.364 | 0.577 | 0.295 | 0.526 | 0.210 | 0.242 | met |
| fs 1.98 V 0 C | 0.406 | 0.803 | 0.333 | 0.752 | 0.364 | 0.295 | met |
| fs 1.98 V 70 C | 0.388 | 0.798 | 0.315 | 0.743 | 0.354 | 0.296 | met |
| sf 1.62 V 0 C | 0.277 | 0.728 | 0.214 | 0.675 | 0.368 | 0.230 | met |
| sf 1.62 V 70 C | 0.270 | 0.728 | 0.204 | 0.677 | 0.365 | 0.233 | met |
| sf 1.98 V 0 C | 0.303 | 0.961 | not measured | not measured | not measured | not measured | not measured |
| sf 1.98 V 70 C | 0.284 | 0.954 | not measured | not measured | not measured | not measured | not measured |

The nominal figures of both stored values agree within 1 mV, and the table gives the smaller.

- Read SNM is smallest at sf, 1.62 V, 70 C (model mean - 4 sigma 0.204 V against the
  specification's 50 mV). The slow pull-up lowers the trip point of the inverter, which the read
  bump on the node holding 0 must stay below. Heat lowers the margin further.
- The write trip is lowest at fs, 1.62 V, 0 C (0.525 V against 150 mV), where the slow pass gate
  fights a fast pull-up. The test-mode trip is lowest at the same crossing (0.209 V).
- The read SNM sigma of the model lies between 15.6 and 18.3 mV at the eight measured crossings.

## Misses

| bench | rows | condition | figure | limit |
|---|---|---|---|---|
| model | all twelve on the bench, including model_tm_write_trip_m4s and model_weak_cell_tm_margin | ss 1.98 V 0 C, sf 1.98 V 0 C, sf 1.98 V 70 C | not measured: the command exited 1 with "the pass-gate grid does not bracket a 50 mV normal write trip" | at least 0 V |

The model bench did not run at three crossings, so its rows were not measured there and count as
failed. The cell itself works at these crossings. The model's weak-cell search raises both pass-gate
thresholds in 40 mV steps from 0 to 0.80 V and looks for the step where the normal write trip falls
below 50 mV. At 1.98 V with the slow PMOS sections (ss and sf) the nominal trip is 0.88 to 0.96 V,
so the last step
still leaves a trip above 50 mV (51.3 mV at ss, 1.98 V, 0 C) and the script stops. Because it exits
non-zero, every figure of the run is lost, the SNM and trip figures too. CI never runs the model at
1.98 V, because every model row sets 1.62 V.

A scratch copy of the project with the grid extended to 1.20 V (31 steps) ran the three
crossings with every row met:

| condition | weak_pg_shift (V) | weak_tm_margin (V) | tm_wtrip_m4s (V) | snm_m4s (V) | wtrip_m4s (V) |
|---|---|---|---|---|---|
| ss 1.98 V 0 C | 0.801 | 0.291 | 0.447 | 0.294 | 0.833 |
| sf 1.98 V 0 C | 0.891 | 0.285 | 0.528 | 0.231 | 0.908 |
| sf 1.98 V 70 C | 0.863 | 0.286 | 0.518 | 0.210 | 0.901 |

Both changes were then made on the main line. The grid now runs to 1.20 V, and
`model_weak_cell_tm_margin_sf_high` holds the weak cell at sf, 1.98 V, 0 C. The three crossings were
run again on the merged tree (commit c10568a with the grid change, per-run targets of `make
crossings`), and every model row was met there, with the figures of the table above (weak-cell
margin 0.291, 0.285 and 0.286 V, test-mode trip mean - 4 sigma 0.447, 0.528 and 0.518 V). The
model's failure is entered in the design failures note.

## Decoder and control

The decoder bench (zm_rowdec with the 16 wordline drivers and their row loads) and the control
bench (zm_ctrl with the decoder and the columns' control loads, inputs moving 0.6 ns after CLK
rises) were added after the run above. Their crossings were run with the per-run targets of `make
crossings` on the same merged tree.

| condition | decoder_one_hot (wrong of 512) | latch_hold (wrong of 336) | control CPU-s |
|---|---|---|---|
| ss 1.62 V 0 C | 0 | 0 | 40.7 |
| ss 1.98 V 0 C | 0 | 0 | 49.4 |
| ff 1.62 V 70 C | 0 | 0 | 40.2 |
| fs 1.62 V 0 C | 0 | 0 | 45.3 |
| fs 1.62 V 70 C | 0 | 0 | 39.9 |
| fs 1.98 V 0 C | 0 | 0 | 42.7 |
| fs 1.98 V 70 C | 0 | 0 | 42.4 |
| sf 1.62 V 0 C | 0 | 0 | 38.6 |
| sf 1.62 V 70 C | 0 | 0 | 37.4 |
| sf 1.98 V 0 C | 0 | 0 | 33.4 |
| sf 1.98 V 70 C | 0 | 0 | 46.9 |

Each decoder run took about 5 CPU-seconds.

## Not run

- No mismatch samples were run, so the offset rows of sa_mc and the mean and sigma rows of cell_mc
  were not judged at the crossings.
- The whole-macro function, energy, tm_mc, tm_screen, tm_function and function_address benches were
  not run. access is the shortest bench that exercises the decoder, precharge, write driver, output
  latch and control.
- The only passives are the estimated wire capacitors, which are fixed values, and the reservoir's
  MOS capacitors, which move with the transistors and are covered by tm_supply.
