# Crossings of supply and temperature

The locked corners pair each process with one supply and temperature (tt 1.8 V 27 C, ss 1.62 V 0 C,
ff 1.98 V 70 C, fs 1.62 V 0 C, sf 1.98 V 70 C). A block can also fail where the ranges cross the
other way, so we ran the shortest bench of every block at the eleven conditions below. Every run is
the nominal circuit (no mismatch, the default seed) on one core. At the commit that was run, the
cell's pull-up is the high-threshold PMOS (`pfet_01v8_hvt`), zm_half carries the drawn cell's
junction areas, the array is drawn, and each test-mode stack device has 72 fingers over a 27 um
foot switch.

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

This runs `make netlists layout` and then `signoff sim signoff/zebmar.toml BENCH --corner P --at
vdd=V --at temp=T --samples 0 -j 1` for each bench and condition, four runs at a time, each in its
own folder under build/crossings/. build/crossings/summary.txt collects what every run printed, with
its exit status and its wall and CPU time. The target fails when any run exits non-zero. It is not
part of CI.

The figures below are from `make crossings` on commit bbd2056, run under `/usr/bin/time`. The whole
target, with `make netlists layout` ahead of the runs, took 832 s of wall time and 3,322
CPU-seconds. The summary gives 830 s and 3,318 CPU-seconds for its 99 runs. Every run exited 0.

| block | bench | CPU-seconds, 11 runs |
|---|---|---|
| zm_array (extracted), zm_rowdec, zm_pre, zm_wdrv, zm_sa, zm_dout, zm_ctrl | access | 1,261 |
| test-mode level on a row slice | tm_level | 795 |
| zm_ctrl | control | 450 |
| zm_half | model | 423 |
| zm_sa | sa_mc | 148 |
| array standby (extracted) | leakage | 128 |
| zm_rowdec, zm_wldrv | decoder | 47 |
| zm_vwl, zm_wldrv | tm_supply | 41 |
| zm_half | cell_mc | 25 |

Every row that these benches carry was judged at the crossing, including rows whose own `at` or
`corners` name other conditions, because `--corner` and `--at` replace them. signoff printed each
such row under its own name (for example `model_snm_q0_sigma_tt` at sf, 1.62 V, 70 C).

## Results

The access and leakage benches simulate Magic's capacitance extraction of the drawn array with the
schematic periphery. Every other bench is schematic and takes the bitline (5.888 fF) and wordline
(27.449 fF) loads of that extraction from `zm_loads`. signoff labels the access rows "met on the
schematic", because the periphery is schematic, but the cells of each access run hold the extracted
zm_array. A row is met where signoff printed "met", and the limit is the row's own.

### Read access (access)

| condition | t_access_ns | split_v | bits_wrong | read_access (at most 6 ns) | bitline_split (at least 0 V) |
|---|---|---|---|---|---|
| ss 1.62 V 0 C | 3.122 | 1.644 | 0 | met | met |
| ss 1.98 V 0 C | 2.057 | 1.987 | 0 | met | met |
| ff 1.62 V 70 C | 2.260 | 1.616 | 0 | met | met |
| fs 1.62 V 0 C | 2.574 | 1.630 | 0 | met | met |
| fs 1.62 V 70 C | 2.614 | 1.595 | 0 | met | met |
| fs 1.98 V 0 C | 1.793 | 1.965 | 0 | met | met |
| fs 1.98 V 70 C | 1.920 | 1.930 | 0 | met | met |
| sf 1.62 V 0 C | 2.755 | 1.650 | 0 | met | met |
| sf 1.62 V 70 C | 2.589 | 1.632 | 0 | met | met |
| sf 1.98 V 0 C | 1.818 | 2.002 | 0 | met | met |
| sf 1.98 V 70 C | 1.907 | 1.969 | 0 | met | met |

The access time is longest at ss, 1.62 V, 0 C (3.122 ns), which is already the locked slow corner.
The bitlines reach nearly full swing before SAE, so the split follows the supply. Its smallest
value, 1.595 V at fs, 1.62 V, 70 C, is 35 mV below the smallest at the locked corners (1.630 V at
fs, 1.62 V, 0 C). Less 5 sigma of sense-amplifier offset (12.0 mV at fs) it still leaves 1.54 V.

### Test-mode supply and wordline driver (tm_supply)

| condition | i_stack_ua | t_settle_us | t_recover_us | droop_mv | t_wl_ns | vwl_restore_mv | tap_drop (V) | q_wl_fc |
|---|---|---|---|---|---|---|---|---|
| ss 1.62 V 0 C | 7.19 | 0.228 | 0.064 | 12.88 | 0.202 | 0.004 | 0.324 | 117 |
| ss 1.98 V 0 C | 30.2 | 0.066 | 0.020 | 15.24 | 0.134 | 0.026 | 0.396 | 141 |
| ff 1.62 V 70 C | 501 | 0.007 | 0.003 | 9.37 | 0.136 | 0.230 | 0.320 | 128 |
| fs 1.62 V 0 C | 289 | 0.010 | 0.004 | 9.14 | 0.148 | 0.173 | 0.322 | 116 |
| fs 1.62 V 70 C | 648 | 0.006 | 0.003 | 8.81 | 0.139 | 0.105 | 0.319 | 118 |
| fs 1.98 V 0 C | 574 | 0.007 | 0.003 | 11.86 | 0.110 | 0.036 | 0.393 | 143 |
| fs 1.98 V 70 C | 1,036 | 0.005 | 0.002 | 10.72 | 0.108 | 0.095 | 0.388 | 152 |
| sf 1.62 V 0 C | 2.68 | 0.560 | 0.154 | 13.45 | 0.205 | 0.003 | 0.324 | 117 |
| sf 1.62 V 70 C | 35.5 | 0.057 | 0.019 | 12.28 | 0.178 | 0.041 | 0.324 | 115 |
| sf 1.98 V 0 C | 13.3 | 0.138 | 0.040 | 15.92 | 0.135 | 0.017 | 0.396 | 143 |
| sf 1.98 V 70 C | 106 | 0.022 | 0.008 | 14.18 | 0.130 | 0.016 | 0.395 | 142 |

| row | limit | worst | condition | status at all 11 |
|---|---|---|---|---|
| tm_stack_current | at least 1.5 uA | 2.68 uA | sf 1.62 V 0 C | met |
| tm_settle | at most 1 us | 0.560 us | sf 1.62 V 0 C | met |
| tm_recover | at most 0.2 us | 0.154 us | sf 1.62 V 0 C | met |
| tm_tap_droop | at most 20 mV | 15.92 mV | sf 1.98 V 0 C | met |
| wordline_delay | at most 0.3 ns | 0.205 ns | sf 1.62 V 0 C | met |
| vwl_normal_level | at most 5 mV | 0.230 mV | ff 1.62 V 70 C | met |

- The stack diodes run in weak inversion, so the current is lowest cold at low supply with the slow
  PMOS section (sf), where each diode has only 0.32 V. At 1.98 V each diode has 0.40 V and the current
  at sf, 0 C rises fivefold to 13.3 uA. Settling and recovery follow the current, so their worst case
  is the same crossing. That crossing is the one the locked rows already hold at 1.62 V, 0 C, and
  the figures equal theirs (2.68 uA, 0.560 us and 0.154 us).
- The droop is largest at sf, 1.98 V, 0 C (15.92 mV), 1.7 mV above the 14.2 mV of the locked
  corners (sf, 1.98 V, 70 C). At 1.98 V the row takes more charge from the tap (141 to 152 fC
  against 115 to 128 fC at 1.62 V), and cold with a slow PMOS section the stack refills the
  reservoir slowest during the edge, so ss, 1.98 V, 0 C comes next (15.24 mV). The worst case is
  4.1 mV inside the limit. The row `tm_tap_droop` judges the droop only at each corner's own supply
  and temperature, so this crossing is now kept as the project's row `tm_tap_droop_sf_cold` (sf,
  1.98 V, 0 C, at most 20 mV), which `signoff sim signoff/zebmar.toml tm_supply --corner sf` met
  at 15.918 mV on the commit after bbd2056.
- The largest stack current is 1.04 mA at fs, 1.98 V, 70 C, as in the test-mode note (Test-mode
  wordline supply, Stack).
- The wordline delay is set by the driver's PMOS, so sf at 1.62 V, 0 C is slowest (0.205 ns), 3 ps
  above the 0.202 ns of the locked ss corner.
- VWL is back within 0.23 mV of VDD 0.19 us after a test-mode write at every crossing, below the
  0.25 mV of the locked ff corner.

### Test-mode wordline level (tm_level)

| condition | wl_drop (V) | tm_wl_drop (0.25 to 0.45 V) |
|---|---|---|
| ss 1.62 V 0 C | 0.3370 | met |
| ss 1.98 V 0 C | 0.4103 | met |
| ff 1.62 V 70 C | 0.3257 | met |
| fs 1.62 V 0 C | 0.3268 | met |
| fs 1.62 V 70 C | 0.3224 | met |
| fs 1.98 V 0 C | 0.4011 | met |
| fs 1.98 V 70 C | 0.3968 | met |
| sf 1.62 V 0 C | 0.3378 | met |
| sf 1.62 V 70 C | 0.3342 | met |
| sf 1.98 V 0 C | 0.4121 | met |
| sf 1.98 V 70 C | 0.4107 | met |

`wl_drop` is VDD minus the lowest wordline level while the cell is written, so it holds the settled
tap's drop (a fifth of the supply less the foot's share, 0.319 to 0.396 V in tm_supply) and the
tap's droop while the row charges. The foot drops most where the stack current is largest, and the
droop is smallest there, so fs hot gives the smallest drop at each supply. Cold with a slow PMOS
section the droop is largest, so sf, 1.98 V, 0 C gives the largest drop. The range is 0.3224 to
0.4121 V, against 0.3268 to 0.4107 V at the locked corners in the test-mode note (Test-mode
wordline supply, Wordline level), and the largest is 38 mV inside the 0.45 V limit. Four crossings
at 1.98 V (ss 0 C, fs 0 C, sf 0 C and sf 70 C) exceed our 0.30 to 0.40 V target by 1 to 12 mV.

### Sense amplifier (sa_mc, no mismatch)

| condition | t_sense_ns | offset_v (mV) | sa_sense_delay (at most 0.5 ns) |
|---|---|---|---|
| ss 1.62 V 0 C | 0.205 | +0.24 | met |
| ss 1.98 V 0 C | 0.111 | +0.24 | met |
| ff 1.62 V 70 C | 0.125 | -0.24 | met |
| fs 1.62 V 0 C | 0.197 | +0.24 | met |
| fs 1.62 V 70 C | 0.198 | +0.24 | met |
| fs 1.98 V 0 C | 0.110 | -0.24 | met |
| fs 1.98 V 70 C | 0.119 | +0.24 | met |
| sf 1.62 V 0 C | 0.136 | +0.24 | met |
| sf 1.62 V 70 C | 0.132 | +0.24 | met |
| sf 1.98 V 0 C | 0.074 | +0.24 | met |
| sf 1.98 V 70 C | 0.079 | +0.24 | met |

The latch regenerates through its NMOS pair, so the delay is longest with slow NMOS at 1.62 V. ss
cold is slowest (0.205 ns, the locked ss corner), and fs at 1.62 V is within 8 ps of it at both
temperatures. The nominal offset is half a bisection step (0.49 mV) at every crossing, so the
circuit has no systematic offset there. The offset rows need samples and were not judged.

### Array standby (leakage)

| condition | i_standby_ua | standby_leakage (at most 1 uA) |
|---|---|---|
| ss 1.62 V 0 C | 0.0024 | met |
| ss 1.98 V 0 C | 0.0046 | met |
| ff 1.62 V 70 C | 0.0072 | met |
| fs 1.62 V 0 C | 0.0023 | met |
| fs 1.62 V 70 C | 0.0055 | met |
| fs 1.98 V 0 C | 0.0044 | met |
| fs 1.98 V 70 C | 0.0083 | met |
| sf 1.62 V 0 C | 0.0024 | met |
| sf 1.62 V 70 C | 0.0062 | met |
| sf 1.98 V 0 C | 0.0064 | met |
| sf 1.98 V 70 C | 0.0093 | met |

The current is highest hot at 1.98 V (0.0093 uA at sf), below the 0.0106 uA of the locked ff
corner, and stays below 1% of the limit at every crossing.

### Bitcell (model and cell_mc)

`cell_mc --samples 0` runs one nominal cell in about 2 s, but every row on that bench is a mean or a
sigma over 200 samples, so with no samples signoff judges none. We record its nominal figures below
and take mean - 4 sigma from the model, which predicts it from the six threshold sensitivities.
The model's gated rows are `model_tm_write_trip_m4s`, `model_weak_cell_tm_margin` and
`model_weak_cell_tm_margin_sf_high` (each at least 0 V). The ten `model_snm_*_sigma_*` rows are
recorded only.

| condition | snm nominal (V) | wtrip nominal (V) | model snm_m4s (V) | model wtrip_m4s (V) | model tm_wtrip_m4s (V) | model weak_tm_margin (V) | model weak_pg_shift (V) | model rows |
|---|---|---|---|---|---|---|---|---|
| ss 1.62 V 0 C | 0.325 | 0.654 | 0.262 | 0.604 | 0.291 | 0.234 | 0.606 | met |
| ss 1.98 V 0 C | 0.365 | 0.884 | 0.294 | 0.831 | 0.450 | 0.292 | 0.802 | met |
| ff 1.62 V 70 C | 0.324 | 0.641 | 0.256 | 0.592 | 0.278 | 0.235 | 0.577 | met |
| fs 1.62 V 0 C | 0.374 | 0.574 | 0.306 | 0.524 | 0.211 | 0.241 | 0.512 | met |
| fs 1.62 V 70 C | 0.364 | 0.577 | 0.295 | 0.526 | 0.209 | 0.242 | 0.504 | met |
| fs 1.98 V 0 C | 0.406 | 0.803 | 0.333 | 0.751 | 0.361 | 0.294 | 0.702 | met |
| fs 1.98 V 70 C | 0.388 | 0.797 | 0.315 | 0.744 | 0.355 | 0.296 | 0.680 | met |
| sf 1.62 V 0 C | 0.277 | 0.728 | 0.214 | 0.678 | 0.366 | 0.230 | 0.690 | met |
| sf 1.62 V 70 C | 0.270 | 0.728 | 0.204 | 0.677 | 0.364 | 0.233 | 0.676 | met |
| sf 1.98 V 0 C | 0.303 | 0.959 | 0.231 | 0.909 | 0.525 | 0.285 | 0.891 | met |
| sf 1.98 V 70 C | 0.284 | 0.953 | 0.210 | 0.902 | 0.519 | 0.286 | 0.863 | met |

The nominal SNM of both stored values is the same, their nominal write trips agree within 1.1 mV,
and the table gives the smaller.

- Read SNM is smallest at sf, 1.62 V, 70 C (model mean - 4 sigma 0.204 V against the
  specification's 50 mV), the condition of the locked SNM rows. The slow pull-up lowers the trip
  point of the inverter, which the read bump on the node holding 0 must stay below. Heat lowers the
  margin further.
- The write trip is lowest at fs, 1.62 V, 0 C (0.524 V against 150 mV), where the slow pass gate
  fights a fast pull-up. The test-mode trip is lowest at fs as well, 0.209 V at 70 C and 0.211 V at
  0 C.
- The weak cell needs a pass-gate shift of 0.504 to 0.891 V, the largest at sf, 1.98 V, 0 C, which
  is inside the search grid's 1.20 V. Its test-mode margin is 0.230 V or more at every crossing.
- The read SNM sigma of the model lies between 15.6 and 18.3 mV at the eleven crossings.

### Decoder and control

The decoder bench holds zm_rowdec with the 16 wordline drivers and their row loads, and the
control bench holds zm_ctrl with the decoder and the columns' control loads, with inputs moving
0.6 ns after CLK rises.

| condition | decoder_one_hot (wrong of 512) | latch_hold (wrong of 336) | control CPU-s |
|---|---|---|---|
| ss 1.62 V 0 C | 0, met | 0, met | 40.7 |
| ss 1.98 V 0 C | 0, met | 0, met | 40.8 |
| ff 1.62 V 70 C | 0, met | 0, met | 39.9 |
| fs 1.62 V 0 C | 0, met | 0, met | 35.9 |
| fs 1.62 V 70 C | 0, met | 0, met | 40.7 |
| fs 1.98 V 0 C | 0, met | 0, met | 41.3 |
| fs 1.98 V 70 C | 0, met | 0, met | 45.4 |
| sf 1.62 V 0 C | 0, met | 0, met | 39.5 |
| sf 1.62 V 70 C | 0, met | 0, met | 42.0 |
| sf 1.98 V 0 C | 0, met | 0, met | 43.4 |
| sf 1.98 V 70 C | 0, met | 0, met | 40.7 |

Each decoder run took about 4 CPU-seconds.

## Misses

None in this run. Every row with a limit was met at all eleven crossings, and no run stopped. On an
earlier commit the model's weak-cell search stopped at three crossings at 1.98 V with the slow PMOS
sections, because its pass-gate grid ended at 0.80 V. The grid now runs to 1.20 V, and that failure
is described in the design failures note.

The closest approach to a limit is the tap droop at sf, 1.98 V, 0 C (15.92 mV against at most
20 mV), followed by the tap recovery at sf, 1.62 V, 0 C (0.154 us against at most 0.2 us).

## Not run

- No mismatch samples were run, so the offset rows of sa_mc and the mean and sigma rows of cell_mc
  were not judged at the crossings.
- The whole-macro function, energy, tm_mc, tm_screen, tm_function and function_address benches were
  not run. The access bench is the shortest that exercises the decoder, precharge, write driver,
  sense amplifier, output latch and control.
- The bitline and wordline capacitors come from the capacitance extraction of the drawn array,
  whole in access and leakage and as the heaviest net's load elsewhere. The control wires (PREB,
  WP, SAE, LE, WLEN and VWL, 8.93 fF each) are still estimates from the drawn cell pitch. These
  passives are fixed values at every crossing. The reservoir's MOS capacitors move with the
  transistors and are covered by tm_supply.
