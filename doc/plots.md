# Datasheet plots

Each plot of the datasheet is made by one script in doc/plots/, which starts its own
`signoff sim` runs under build/plots/ and reads only the files that those runs leave. Shared
parsing and plotting is in doc/plots/common.py, and tests/test_plots.py checks the parsing. `make
plots` runs `make netlists wire_loads` (which draws and extracts the array) and then the five
scripts one after another, each run on two cores. It is not part of CI.

Every PNG below comes from `make plots` on commit a48fa21 with no local changes, which took 1,006 s
of wall time. Each script printed the commit, its commands and its figures, and the title of each
PNG gives its corner, supply, temperature, sample count and main figure.

| plot | script | runs (all `signoff sim signoff/zebmar.toml ... -j 2`) |
|---|---|---|
| doc/butterfly.png | doc/plots/butterfly.py | `cell_mc --corner sf --at vdd=1.62 --at temp=70 --samples 0 --out build/plots/butterfly_nominal`, then the same with `--samples 30 --out build/plots/butterfly` |
| doc/snm_hist.png | doc/plots/snm_hist.py | `cell_mc --corner sf --at vdd=1.62 --at temp=70 --samples 200 --out build/plots/snm_hist`, then `model` with the same conditions, `--samples 0 --out build/plots/snm_hist_model` |
| doc/wtrip_hist.png | doc/plots/wtrip_hist.py | `cell_mc --corner fs --at vdd=1.62 --at temp=0 --samples 200 --out build/plots/wtrip_hist`, then `model` with the same conditions, `--samples 0 --out build/plots/wtrip_hist_model` |
| doc/access.png | doc/plots/access.py | `access --corner ss --out build/plots/access`, then its deck again with ngspice |
| doc/tm_wordline.png | doc/plots/tm_wordline.py | `tm_level --corner tt,fs,sf --out build/plots/tm_wordline`, then each deck again with ngspice |

## How the figures are read

- The figures of each mismatch sample are read from that sample's run folder (`post.log` for the
  read SNM, `run.log` for the write trips). A script stops unless the mean and sigma of what it
  read equal the rows of the run's spec/values.csv. signoff's sigma is the sample standard
  deviation.
- The model's mean and sigma come from `command.log` of the `model` run. The model runs with no
  samples, because signoff runs a command bench once for every sample.
- The access and tm_level decks save only the nodes they measure. The script takes `run.sp` from
  the run folder, adds the nodes it plots to the `.save` card and a `wrdata` line ahead of the
  last `.endc`, and runs it as `ngspice -b plot.sp` in that folder with the run's own start-up
  file. The rerun must print the same `t_access_ns` or `wl_drop` as the signoff run, or the script
  stops.
- A missing run folder, sample, log or figure, a garbled number or wrdata file, or an ngspice error
  stops the script with a non-zero exit before it writes its PNG.

## Read SNM butterfly

doc/butterfly.png shows the read butterfly at sf, 1.62 V, 70 C, the worst corner for read
stability. It holds the nominal cell, the 30 mismatch samples of `cell_mc`, and the sample with
the smallest eye, whose largest square is drawn.

| figure | value |
|---|---|
| nominal snm_q0, snm_q1 | 0.2705 V, 0.2705 V |
| worst sample (18), snm_q0 and snm_q1 | 0.2953 V, 0.2192 V (square in the eye with Q holding 1) |
| snm_q0 over 30 samples, mean and sigma | 0.2703 V, 18.74 mV (mean - 4 sigma 0.1953 V) |
| snm_q1 over 30 samples, mean and sigma | 0.2688 V, 19.75 mV (mean - 4 sigma 0.1898 V) |

The legend gives the run's mean - 4 sigma, 190 mV for Q holding 1. Note that 30 samples give a
sigma about 3 mV above that of 200 samples (next section), so this figure is 13 mV below the
200-sample one.

## Read SNM and write trip histograms

doc/snm_hist.png holds the read SNM of 200 `cell_mc` samples at sf, 1.62 V, 70 C, and
doc/wtrip_hist.png the normal write trip of 200 samples at fs, 1.62 V, 0 C. Each stored value has
its own panel, with the model's normal curve, from the `model` bench at the same corner, supply and
temperature, scaled to the count of each bin.

| figure | Monte Carlo mean | Monte Carlo sigma | mean - 4 sigma | model mean | model sigma | model mean - 4 sigma | sigma error |
|---|---|---|---|---|---|---|---|
| snm_q0 | 0.2701 V | 16.36 mV | 0.2047 V | 0.2700 V | 16.39 mV | 0.2045 V | +0.1% |
| snm_q1 | 0.2706 V | 16.86 mV | 0.2031 V | 0.2700 V | 16.39 mV | 0.2045 V | -2.8% |
| wtrip_w0 | 0.5744 V | 11.73 mV | 0.5275 V | 0.5734 V | 12.00 mV | 0.5254 V | +2.2% |
| wtrip_w1 | 0.5745 V | 12.90 mV | 0.5229 V | 0.5728 V | 12.14 mV | 0.5242 V | -5.9% |

The worse mean - 4 sigma is 203 mV for the read SNM and 523 mV for the write trip, the same as the
CI run on commit ae150bd gave for these rows.

## Read access

doc/access.png shows a read of row 15 at ss, 1.62 V, 0 C on the extracted array with the schematic
periphery, with no mismatch. It is the read cycle (the fourth of the access bench) and output that
give the bench's `t_access_ns`. The panels hold CLK, WL15 and SAE, the bitline pair of that
output, and the output itself, with CLK to Q marked at half the supply. BL1 ends the read about
60 mV below ground, where the falling wordline leaves the floating bitline until the next precharge
(the column periphery note, Operation).

| figure | value |
|---|---|
| t_access_ns, signoff run and rerun | 3.1217 ns, 3.1217 ns |
| slowest output | Q1, cycle 4, CLK rising at 41.158 ns, Q crossing at 44.280 ns |
| BL1 - BLB1 at SAE rising | -1.644 V |
| split_v, the smallest of the 32 bitline pairs | 1.644 V |

## Test-mode wordline level

doc/tm_wordline.png shows `tm_level` (the row slice with the extracted wire loads, no mismatch) at
tt (1.8 V, 27 C) and at the two extreme corners fs (1.62 V, 0 C) and sf (1.98 V, 70 C). The upper
panel is the whole tt run (TM, VWL and WL0) with the measured write shaded. The lower panel is WL0
less VDD over the measured write at the three corners, against the specification's limits at
VDD - 0.45 V and VDD - 0.25 V, with a dot at each corner's measured level.

| corner | wl_drop | measure window after CLK rises |
|---|---|---|
| tt, 1.8 V, 27 C | 0.3688 V | 2.2 to 300 ns |
| fs, 1.62 V, 0 C | 0.3268 V | 2.4 to 300 ns |
| sf, 1.98 V, 70 C | 0.4107 V | 1.9 to 300 ns |

The measure interpolates at the start of its window, between points that wrdata does not write,
so the plotted wordline sits 4.7 mV above the dot at sf. The script allows 5 mV between the two.

## Sleep and wake

doc/sleep.png shows the retention bench at tt (1.8 V, 27 C, extracted array, no mismatch), made by
doc/plots/sleep.py with `signoff sim signoff/zebmar.toml retention --corner tt -j 2 --out
build/plots/sleep` on commit 2307172 and a rerun of its deck in the run folder with the plotted
nodes saved. The left panels are the entry, the right ones the wake and the first reads.

| figure | value |
|---|---|
| bits_wrong, signoff run and rerun | 0, 0 |
| t_wake_ns | 12.317 ns |
| VDDP at the end of the sleep | 4.2 mV |
| SLEEP rising, falling, first CLK rise | 269.1, 669.1, 739.1 ns |

## Wordline assist

doc/assist.png shows the first assisted write of the assist bench at fs, 1.2 V, 0 C (extracted
array, no mismatch), made by doc/plots/assist.py with `signoff sim signoff/zebmar.toml assist
--corner fs --at vdd=1.2 --at temp=0 -j 2 --out build/plots/assist` on commit ef4decc and a rerun of
its deck in the run folder with the plotted nodes saved. The dotted line is the kick, where the
plate crosses VDD/2.

| figure | value |
|---|---|
| bits_wrong, signoff run and rerun | 0, 0 |
| wl_boost_v, the selected wordline above VDD at its lowest after the kick | 0.298 V |
| vwl_peak_v | 1.538 V |
| boost_bleed_v | 8.9 mV |
| WLEN rising, plate rising, WLEN falling | 7.76, 10.41, 16.42 ns |

## What was not done

The plots are not run in CI, and no planted fault checks them. `make test` runs only the parsing
tests, which need no simulation.
