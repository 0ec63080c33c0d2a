# Zebmar

Zebmar is a 16-word by 16-bit 6T SRAM macro on SKY130 (sky130A, 1.8 V devices) for the sample buffers
of a wearable sensor hub. It works from 1.62 to 1.98 V and 0 to 70 C with one read or one write per
clock. Its bitcell is sized by threshold sensitivities for read stability under mismatch, and a
write-margin test mode lowers the wordline on write cycles, so that cells with a weak write fail a
March test while good cells pass. Every margin is untrimmed. The circuits are hand-written SPICE on
the kit's devices, and every block is transistors in every bench.

```
 CLK EN WE TM A[3:0]            D[15:0]                                Q[15:0]
  |  |  |  |   |                   |                                      ^
 +v--v--v--v---v-------------+     |                                      |
 | zm_ctrl  input latches,   |     |                                      |
 | phases, self-timed pulses |     |                                      |
 +-+------+------+-----+-----+     |                                      |
   |PREB  |WLEN  |WP   |SAE  TMW   |                                      |
   |   +--v----+ |  +--v----+ |    |                                      |
   |   |zm_    | |  | zm_   |<+-VWL-- zm_vwl: VDD header | TM PMOS stack  |
   |   |rowdec |-+->| wldrv |x16                                          |
   |   +-------+ |  +---+---+ WL0..15                                     |
 +-v-------+     |  +---v------------------------+                        |
 | zm_pre  |x16--+--| zm_array: 16 x 16 zm_cell   |                        |
 +---------+ BL/BLB +---+------------------------+                        |
             +------v--+ +---------+ +---------+                          |
             | zm_wdrv |x16 zm_sa |x16 zm_dout|x16 ------------------------+
             +---------+ +---------+ +---------+
```

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it.
The last column gives the status against the specification. The run "CI" is `.ci/run` on a clean clone
of commit 2bcbb41 (the circuits and benches as they stand here), whose `signoff run signoff/zebmar.toml` writes
build/signoff/zebmar/spec/table.md.

| figure | specification | value | source | run | status |
|---|---|---|---|---|---|
| bits read wrong, checkerboard and inverse, tt | 0 | 0 | schematic | CI, function | met |
| bits read wrong, checkerboard and inverse, every corner | 0 | 0 | schematic | CI, function | met |
| bits read wrong at 1.5 V, ss, 0 C (stretch) | 0 | 0 | schematic | CI, function | met |
| read access, CLK to Q, ss, 1.62 V, 0 C | at most 6 ns | 3.11 ns | schematic (array not drawn yet) | CI, access | met on the schematic; extracted pending |
| read SNM, mean - 4 sigma, worst corner and stored value, 1.62 V, 70 C | at least 50 mV | 222 mV (sf) | schematic, 200 samples a corner | CI, cell_mc | met |
| write trip, mean - 4 sigma, worst corner, 1.62 V, 0 and 70 C | at least 150 mV | 485 mV (fs, 70 C) | schematic, 200 samples a corner | CI, cell_mc | met |
| test-mode wordline drop VDD - WL, every corner | 0.25 to 0.45 V | 0.322 (fs) to 0.395 (sf) V | schematic | CI, tm_level | met |
| test-mode write trip, mean - 4 sigma, tt, 1.62 V | above 0 mV | 241 mV | schematic, 200 samples | CI, tm_mc | met |
| weak cell (50 mV normal trip) written in test mode, tt, 1.62 V | never | 0 writes took | schematic | CI, tm_screen | met |
| array standby leakage, ff, 1.98 V, 70 C | at most 1 uA | 0.508 uA | schematic with estimated wire loads (array not drawn yet) | CI, leakage | met on the schematic; extracted pending |
| energy, mean of a 16-bit read and write, tt | at most 5 pJ | 4.54 pJ | schematic (array not drawn yet) | CI, energy | met on the schematic; extracted pending |
| model read-SNM sigma against Monte Carlo, every corner | within 25% | 2.9% worst | model against schematic Monte Carlo | CI, model and cell_mc | met |

The project's own rows, from the same run:

| figure | bound | value | run |
|---|---|---|---|
| bits read wrong, a different word at every address and its complement, tt | 0 | 0 | function_address |
| bits read wrong in test mode, reads and writes alternating, inputs moving 0.6 ns after CLK rises, tt | 0 | 0 | tm_function |
| good cell at the test-mode -4 sigma trip not written in test mode, tt, 1.62 V | 0 | 0 | tm_screen |
| weak cell not written in normal mode, tt, 1.62 V | 0 | 0 | tm_screen |
| smallest bitline split at SAE less 5 sigma of sense-amplifier offset | at least 0 | 1.59 V (fs split 1.645 V, offset sigma 10.7 mV) | access, sa_mc |
| test-mode stack current, 1.62 V, 0 C, every process | at least 1.5 uA | 2.01 uA (sf) | tm_supply |
| test-mode tap droop for one write | at most 20 mV | 10.4 mV (sf) | tm_supply |
| settling after TM rises, 1.62 V, 0 C | at most 1 us | 0.74 us (sf) | tm_supply |
| model test-mode write trip, mean - 4 sigma, tt, 1.62 V | at least 0 | 243 mV | model |

The rows of the March C- controller and its flow are not built yet and stand in signoff/pending,
with every other part of the specification not built yet (the array layout and its extraction,
the macro error model, the controller and its flow, the planted faults that need them, the
datasheet). The verdict of that run is SIGNOFF OPEN.

## Blocks

| block | file | function |
|---|---|---|
| zm_half | cells/zm_half.sp | half cell: access NMOS and the inverter that drives its node |
| zm_cell | cells/zm_cell.sp | 6T cell, two zm_half cross-coupled |
| zm_array | cells/zm_array.sp | 16 x 16 zm_cell with estimated bitline and wordline wire loads, typed out by cells/zm_array.py |
| zm_pre | cells/zm_pre.sp | bitline precharge and equalise |
| zm_wdrv | cells/zm_wdrv.sp | tristate write driver, enabled by WP |
| zm_sa | cells/zm_sa.sp | latch-type sense amplifier with PMOS isolation |
| zm_dout | cells/zm_dout.sp | output latch and Q driver, transparent while LE is high |
| zm_rowdec | cells/zm_rowdec.sp | static NAND decoder with two 2-to-4 predecoders |
| zm_wldrv | cells/zm_wldrv.sp | wordline driver whose pull-up source is the VWL rail |
| zm_vwl | cells/zm_vwl.sp | VWL rail: VDD header, or the tap of the test-mode PMOS stack on test-mode writes |
| zm_ctrl | cells/zm_ctrl.sp | input latches, phase logic and delay chains, all our own gates with junction areas |
| zebmar | cells/zebmar.sp | the macro top, typed out by cells/zebmar.py |

No block has a feedback amplifier or a self-biased start-up state. The sense amplifier is a
clocked regenerative latch, and the test-mode stack is a chain of diodes with one operating point,
so no stability or start-up bench applies.

## Timing

CLK high is the access phase and CLK low the precharge phase. The input latches close when CLK
rises and open again only after the wordlines and WP are low, about 1 ns after CLK falls at tt
(HOLD in zm_ctrl). The benches set the inputs up 3 ns before CLK rises, and tm_function moves them
0.6 ns after it; setup and hold times are not characterised yet. Q changes only on reads, holds
between them, and is valid once CLK has fallen. In standby (EN low)
the bitlines stay precharged and every wordline is low. Test mode, its settling time and its write
period are described in doc/testmode.md. The benches run a 12 ns clock.

## Using the project

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
runs the benches at the corners of the specification and holds each figure to its limit. Only a
last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items, `signoff/pending`, which CI prints. ngspice, the SKY130 kit under $PDK_ROOT and
Python 3 with NumPy and pytest are needed as well.

On a fresh machine two commands do all the set-up:

```
make function   # the main job: the function bench of the whole macro at tt
make test       # the project's own tests (pytest), which .ci/run calls
```

`make BENCH` runs one bench at one corner (access at ss, leakage at ff, the rest at tt), and
`make signoff` runs the whole sign-off. `.ci/run` installs what it uses, checks that the generated
netlists equal the committed ones, runs the tests and then `signoff run` on every configuration in
signoff/.

Generated files, each committed beside its generator: cells/zm_array.sp (cells/zm_array.py),
cells/zebmar.sp (cells/zebmar.py), and the whole-macro and leakage decks in benches/
(benches/make_benches.py). Every other netlist and bench is hand-written.

## Run time

The first whole-macro function run at tt (the commit that added the control block and the macro
netlist, before the cell was sized) took 829 CPU-seconds under `/usr/bin/time` for `signoff sim
signoff/zebmar.toml function --corner tt`, which makes two runs (1.8 V and the stretch row's 1.5 V).
That is about 415 CPU-seconds, or 7 CPU-minutes, a run for about 2,400 devices, against the 20 to 60
CPU-minutes estimated in the plan.

`.ci/run` on a clean clone with 8 cores and an empty HOME took 1,685 s of wall time (28 minutes):
46 s of tests, 1,232 s for the specification's rows and 402 s for the two planted faults. That is
within the 30 minutes aimed at and the 90 minutes allowed. The largest shares are the 2,000
cell_mc samples (about 0.8 CPU-seconds each), the 200 sa_mc samples (about 7 CPU-seconds each) and
the seven whole-macro function runs.

## Documents

- doc/sizing.md: the cell's sensitivities, linear model, sizes and Monte Carlo check.
- doc/testmode.md: the test-mode stack, reservoir, settling time and write period.
- doc/column.md: the column periphery and decoder, with their delays.
- doc/design_review.rst: the findings of the design review and what covers each.
- doc/failures.md: each design failure met, with its cause and fix.
