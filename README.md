# Zebmar

Zebmar is a 16-word by 16-bit 6T SRAM macro on SKY130 (sky130A, 1.8 V devices) for the sample buffers
of a wearable sensor hub. It works from 1.62 to 1.98 V and 0 to 70 C with one read or one write per
clock. Its bitcell is sized by threshold sensitivities for read stability under mismatch, and a
write-margin test mode lowers the wordline on write cycles, so that cells with a weak write fail a
March test while good cells pass. Every margin is untrimmed. The circuits are hand-written SPICE on
the kit's devices, every block is transistors in every bench, and the bitcell array is drawn and
extracted. A March C- controller in SystemVerilog runs the production test, and a Python error
model of the whole macro, built on the same threshold sensitivities, runs the full March against
it in co-simulation. The datasheet for an engineer who places the macro is
[doc/datasheet.md](doc/datasheet.md).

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

Every figure below names the run that made it and what was simulated. "CI" is `.ci/run` on a clean
clone of commit bdf7e0b (8 cores, empty HOME, 3,119 s), whose `signoff run signoff/zebmar.toml`
writes build/signoff/zebmar/spec/table.md and whose `signoff run signoff/zm_array.toml` writes
build/signoff/zm_array/spec/table.md. Both ended SIGNOFF PASS (88 of 88 items, 5 of 5 goals and
6 of 6 planted faults for the macro). signoff/pending lists the targets not met yet. The
16 x 16 array is drawn, and every bench that holds the array simulates Magic's capacitance
extraction of it with the schematic periphery ("extracted array" below). signoff labels those rows
"met on the schematic", because the periphery is schematic. The cell benches run the schematic
cell, which carries the drawn cell's junction areas, and `make wire_loads` checks those areas
against the extraction. Later commits change only documents and comments. The last column gives
the status against the specification.

| figure | specification | value | source | run | status |
|---|---|---|---|---|---|
| bits read wrong, checkerboard and inverse, tt | 0 | 0 | extracted array | CI, function | met |
| bits read wrong, checkerboard and inverse, every corner | 0 | 0 | extracted array | CI, function | met |
| bits read wrong at 1.5 V, ss, 0 C (stretch) | 0 | 0 | extracted array | CI, function | met |
| read access, CLK to Q, ss, 1.62 V, 0 C | at most 6 ns | 2.99 ns | extracted array | CI, access | met |
| read SNM, mean - 4 sigma, worst corner and stored value, 1.62 V, 70 C | at least 50 mV | 203 mV (sf, Q holding 1) | schematic cell, 200 samples a corner | CI, cell_mc | met |
| write trip, mean - 4 sigma, worst corner, 1.62 V, 0 and 70 C | at least 150 mV | 523 mV (fs, 0 C) | schematic cell, 200 samples a corner | CI, cell_mc | met |
| test-mode wordline drop VDD - WL while the cell is written, every corner | 0.25 to 0.45 V | 0.322 (fs) to 0.408 (sf) V | schematic row slice, extracted wire loads | CI, tm_level | met |
| test-mode write trip, mean - 4 sigma, tt, 1.62 V | above 0 mV | 289 mV | schematic cell on the test-mode stack, 200 samples | CI, tm_mc | met |
| weak cell (50 mV normal trip) written in test mode, tt, 1.62 V | never | 0 writes took | schematic column slice, extracted wire loads | CI, tm_screen | met |
| array standby leakage, ff, 1.98 V, 70 C | at most 1 uA | 0.0104 uA | extracted array | CI, leakage | met |
| energy, mean of a 16-bit read and write, tt, 1.8 V, 27 C, costliest case: each changes all four address bits, the write every D bit and every cell of its word, the read every Q with D held; a kit inv_1 on each Q, no wire; the macro's VDD alone, from 3 ns before CLK rises to the same point a cycle later, input buffers and Q loads on their own supplies | at most 5 pJ | 4.79 pJ | extracted array | CI, energy | met |
| model read-SNM sigma against Monte Carlo, every corner | within 25% | 2.8% worst | model against schematic Monte Carlo | CI, model and cell_mc | met |

In the energy row the write puts 0x5555 over 0xAAAA at address 5 after a write at address 10, and
the read takes 0xAAAA from address 10 after a read that gave 0x5555, on a 12 ns clock with every
input moving 3 ns before CLK rises. The write took 4.68 pJ and the read 4.89 pJ in CI. The deck's
step limit is 0.05 ns. At 0.025 ns the same deck gave 4.785 pJ against 4.789 pJ (`make
energy_step` on commit ffa9bce, whose decks and circuits are those of bdf7e0b). The changes that
brought the pair under 5 pJ are in doc/failures.md (Energy over 5 pJ for the costliest write and
read). The datasheet (doc/datasheet.md) adds the timing at every process but tt and the test-mode
figures a tester needs.

The project's own rows, from the same run:

| figure | bound | value | source | run |
|---|---|---|---|---|
| bits read wrong, a different word at every address and its complement, tt | 0 | 0 | extracted array | function_address |
| bits read wrong in test mode, reads and writes alternating, inputs moving 0.6 ns after CLK rises, tt | 0 | 0 | extracted array | tm_function |
| array standby current, 1.98 V, 70 C, every process, 10 mismatch samples each | at most 1 uA | 0.0116 uA (ff) | extracted array | leakage |
| earliest move of any Q bit after CLK rising on a read, ff, 1.98 V, 0 C | at least 1 ns | 1.24 ns | extracted array | access |
| wordlines wrong over 16 addresses with WLEN high and low, every corner | 0 | 0 | schematic decoder and drivers | decoder |
| latched bits wrong with inputs moving 0.6 ns after CLK rises, every corner | 0 | 0 | schematic control block | control |
| good cell at the test-mode -4 sigma trip not written in test mode, tt, 1.62 V | 0 | 0 | schematic column slice | tm_screen |
| weak cell not written in normal mode, tt, 1.62 V | 0 | 0 | schematic column slice | tm_screen |
| smallest bitline split at SAE less 5 sigma of sense-amplifier offset | at least 0 | 0.746 V (fs split 0.808 V, offset sigma 12.4 mV at fs) | extracted array; schematic sense amplifier, 200 samples | access, sa_mc |
| sense-amplifier offset mean, fs | within 50 mV | 0.36 mV | schematic, 200 samples | sa_mc |
| sense delay, SAE to outputs split, 100 mV input | at most 0.5 ns | 0.180 ns (ss) | schematic | sa_mc |
| test-mode stack current, 1.62 V, 0 C, every process | at least 1.5 uA | 2.68 uA (sf) | schematic | tm_supply |
| test-mode tap droop for one write, bitlines driven by the write drivers | at most 20 mV | 16.1 mV (sf) | schematic, extracted wordline load | tm_supply |
| settling after TM rises, 1.62 V, 0 C | at most 1 us | 0.560 us (sf) | schematic | tm_supply |
| tap recovery after a test-mode write, 1.62 V, 0 C | at most 0.2 us | 0.167 us (sf) | schematic, extracted wordline load | tm_supply |
| SELB to WL, full row, normal mode | at most 0.3 ns | 0.200 ns (ss) | schematic, extracted wordline load | tm_supply |
| model test-mode write trip, mean - 4 sigma, tt, 1.62 V | at least 0 | 287 mV | model | model |
| model: depth below ground to write the weak cell in test mode, tt and sf at 1.98 V, 0 C | at least 0 | 236 and 285 mV | model | model |

The row `tm_tap_droop_sf_cold` (the tap droop at sf, 1.98 V, 0 C, at most 20 mV) holds the case
where `make crossings` found the largest droop (doc/crossings.md). CI gave 18.3 mV for it.

The sleep mode and the macro's standby current, from the same CI run (schematic periphery,
extracted array, 1.98 V, 70 C unless noted; doc/sleep.md):

| figure | bound | value | run |
|---|---|---|---|
| macro current asleep, VDD and every input pin, inputs low, every process | at most 0.1 uA | 0.0106 uA (ff) | sleep |
| macro current asleep, inputs high, every process | at most 0.1 uA (target 0.05) | 0.0107 uA (ff) | sleep |
| current into the input pins asleep, inputs high, tt | at most 0.001 uA | -0.19 pA (the pins return current) | sleep |
| macro current with EN low, CLK stopped low, every process | recorded, target 1 uA | 3.06 uA (ff), 1.34 (fs), 0.38 (tt), 0.104 (sf), 0.054 (ss); missed at ff and fs | sleep |
| bits read wrong after every word slept with every input high, every corner | 0 | 0 | retention |
| VDDP at the end of the sleep, every corner | at most 0.2 V | 4.6 mV (sf) | retention |
| t_wake, SLEEP falling to VDDP, bitlines and isolation back, ss, 1.62 V, 0 C | at most 23.3 ns (datasheet 70 ns) | 18.5 ns | retention |
| bits wrong after SLEEP rose during a write with CLK high, ss | 0 | 0 | sleep_abort |
| header drop on VDDP during a read, ss, 1.62 V, 0 C | target at most 30 mV | 23.9 mV | access |
| test-mode drop on the first write after TM rose with CLK parked high, sf, 1.62 V, 0 C | 0.25 to 0.45 V | 0.330 V | tm_entry |
| test-mode stack current, fs, 1.98 V, 70 C | recorded, at most 1.3 mA | 1.036 mA | tm_supply |

Under the kit's binned model set (`make binned`, outside CI) the macro asleep draws 0.056 uA at ff
and 0.266 uA at fs, where the array's own pull-ups draw 0.253 uA (doc/datasheet.md, Standby and
sleep current).

The wordline assist (doc/assist.md), from `.ci/run` on a clean clone of commit bdf7e0b (schematic
periphery, extracted array). WA high on writes at 1.2 V runs a 20 ns clock:

| figure | bound | value | bench |
|---|---|---|---|
| selected wordline above VDD, lowest from its peak after the kick to WLEN falling, 1.2 V, every process, 0 and 70 C | at least 0.1 V (target 0.15 to 0.25 V) | 0.190 V (sf, 0 C) to 0.300 V (ss, 70 C); over 0.25 V at tt, ss and fs | assist |
| VWL peak with WA high, 1.5 V, every process, 0 and 70 C | at most 1.98 V | 1.893 V (ss, 0 C) | assist |
| checkerboard and inverse with WA high, ss and fs, 1.2 V, 0 C | 0 bits wrong | 0 and 0 | function_assist |
| the same at 1.0 V, ss, 0 C (stretch) | 0 bits wrong | 256, missed | function_assist |
| cell shifted to a -30 mV normal trip (shift 0.36 to 0.56 V), writes with WA high that did not take, 1.2 V, 0 C, every process | 0 | 0 | assist_screen |
| the same cell, writes with WA low that took, fs, 1.2 V, 0 C | 0 | 0 | assist_screen |
| every cell written once over its complement with WA high, fs, 1.2 V, 0 C, two mismatch samples | 0 bits wrong | 0 and 0 | write_mc_assist |
| the same with WA low, fs, 1.62 V, 0 C | 0 bits wrong | 0 and 0 | write_mc |
| energy with WA high, mean of a 16-bit read and write, tt, 1.2 V, 27 C, the energy row's costliest case on a 20 ns clock | target at most 2.5 pJ | 2.19 pJ | energy_assist |
| test-mode wordline drop with TM and WA high, tt | 0.25 to 0.45 V | 0.359 V | tm_level |

The model's write trip with the wordline 0.1/1.2 of VDD above it is 243 mV at mean - 4 sigma at fs,
1.0 V, 0 C (at least 150 mV), and its read SNM 137 mV (0 C) and 143 mV (70 C) at sf, 1.2 V (at
least 50 mV; model, the same CI run).

The drawn array, from `signoff run signoff/zm_array.toml` in the same CI run, ended SIGNOFF PASS:

| figure | bound | value |
|---|---|---|
| DRC errors, the kit's KLayout deck and Magic's full rules | 0 | 0 |
| LVS | match | 1,536 devices and 50 ports match |
| wiring capacitance, capacitance-only extraction | | 885 fF |
| area (zm_array.area_um2) | | 1,871.5 um2 (74.4 x 25.0 um) |
| array standby current, ff and fs, 1.98 V, 70 C | at most 1 uA | 0.0104 uA (ff), 0.0082 uA (fs) |
| bits read wrong, array alone, ideal drivers, tt | 0 | 0 |
| planted fault bitline_via_missing | caught | array_rw_tt read 512 bits wrong |

Neither DRC deck checks the enclosure of diffusion or tap by its implant away from a butted junction
(nsd.5a, nsd.5b, psd.5a, psd.5b); one check of it on commit 06d2a9f found no place under the kit's
0.125 um (doc/layout.md, Extraction).

The March C- controller and the error model, from the same run:

| figure | bound | value | source | run |
|---|---|---|---|---|
| March C- co-simulation cases whose outcome differs from the expected one (19 cases) | 0 | 0 | RTL in Icarus against the model | march_sim |
| controller output bits unknown after reset | 0 | 0 | RTL in Icarus | march_reset |
| routing violations, stock flow on sky130hd | 0 | 0 | routed controller | march_flow |
| worst setup slack, slow and fast corners, 5% derate, 20 ns clock | at least 0 | 4.142 ns | routed controller | march_flow |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.159 ns | routed controller | march_flow |
| on-chip derate applied | at least 5% | 5% | timing session of the routed controller | march_flow |
| model read SNM, mean - 4 sigma, worst corner, 1.62 V, 70 C | at least 50 mV | 204.5 mV (sf), against 203.1 mV from Monte Carlo | model | model |
| model write trip, mean - 4 sigma, worst corner, 1.62 V, 0 and 70 C | at least 150 mV | 524.2 mV (fs, 0 C), against 522.9 mV from Monte Carlo | model | model |

`make population` on commit 6a8e944 ran 1,000 model macros at each corner's own supply and
temperature and at tt, 1.62 V through the full March in test mode. No good macro failed and no
weak cell escaped (doc/datasheet.md, Screening a population).

The planted faults, each a patch in tests/faults/ that signoff applies to a copy:

| fault | slip | caught by | figure under the fault (CI) |
|---|---|---|---|
| rowdec_a2_for_a3 | the row decoder takes A2 where A3 belongs | decoder_one_hot | 16 wordlines wrong |
| latch_open_phase | the input latches clocked from CLK in place of HOLD | latch_hold | 186 bits wrong |
| pulldown_at_pullup_width | the cell's pull-down typed at the pull-up's width | model_read_snm_m4s | 30.2 mV at sf, 1.62 V, 70 C |
| march_down_r0w1_ascends | the controller's {down r0 w1} run upward | march_bench | 1 case missed |
| bitline_via_missing | the via1 of the bitline contact left out of the layout | array_rw_tt (zm_array) | 512 bits wrong |
| d3_isolation_left_out | D3 wired from its pin straight to the control block, past its sleep isolation gate | sleep_pin_current | 127 uA into the pins asleep with the inputs high, tt |
| boost_on_wrong_phase | the boost plate driven from D3B, the complement of the phase that times the kick | assist_shifted_cell_written | the shifted cell missed 1 assisted write at every process, 1.2 V, 0 C |

One more patch, tests/faults/pullup_too_wide.patch (the pull-up typed three times too wide), is a
listed miss. It moves the model's test-mode write trip mean - 4 sigma from 0.287 to 0.110 V at tt,
1.62 V, which passes every row, so it is not a [[fault]] entry. The runs at the crossings of supply
and temperature are in doc/crossings.md.

### Control timing and the lowest supply

Below the specified supply the control block, not the cell, set the lowest working supply: at ss,
0 C the function bench read 256 of 512 bits wrong at 1.2 V and none at 1.3 V on commit 75ecfb7. Its
two delay chains were long-channel inverters that slowed faster with falling supply than anything
they waited for, and CLKA and CLKB also fell through them, so HOLD and the precharge waited a second
chain delay after CLK fell (Design failures, Periphery too slow below 1.3 V, and the design review,
R25). A scratch
deck of each element alone at ss, 0 C gave these delays (input edge through two unit inverters,
chains loaded by a unit inverter, the cell on a column with zm_pre, zm_wdrv, zm_sa, 16 cells and the
bitline wire, and an ideal wordline):

| element, ss, 0 C | 1.62 V | 1.2 V | 1.0 V | slower at 1.2 V | slower at 1.0 V |
|---|---|---|---|---|---|
| six inverters at l = 0.3 um, the former non-overlap chain | 0.665 ns | 2.063 ns | 9.92 ns | 3.1 | 14.9 |
| the former sense chain, six inverters at 0.35 um and two at 0.15 um | 0.930 ns | 3.016 ns | 16.2 ns | 3.2 | 17.4 |
| six inverters at 0.15 um | 0.314 ns | 0.832 ns | 2.52 ns | 2.6 | 8.0 |
| row NAND and hvt wordline driver, input to WL at VDD/2 | 0.323 ns | 1.122 ns | 7.02 ns | 3.5 | 21.7 |
| zm_sleep input gate (hvt), pin rising to its output | 0.208 ns | 0.750 ns | 4.88 ns | 3.6 | 23.5 |
| cell, wordline to 100 mV of bitline split | 0.032 ns | 0.067 ns | 0.146 ns | 2.1 | 4.6 |

The kit's BSIM threshold at ss, 0 C, with 1.2 V across a 1 um device, is 0.74 V for a pfet_01v8 at
l = 0.15 um and 0.94 to 0.96 V at 0.3 to 0.35 um, while the cell's l = 0.3 um pass gate has 0.72 V
against 0.82 V at 0.15 um. On commit a8e926f the wordline enable waits for PREB, SAE follows a copy
of the wordline driver and of the cell on a half-size bitline, and CLKB, the precharge and the
input latches are released a few gates after CLK falls.

The rows re-run on commit a8e926f, each `signoff sim signoff/zebmar.toml BENCH --corner C -j 1` on
the extracted array, against CI on commit 2307172 (energy against the same command on 75ecfb7):

| row | bound | before (CI, 2307172) | after (a8e926f) | command |
|---|---|---|---|---|
| function_tt and function, tt | 0 bits wrong | 0 | 0, and 0 at 1.5 V | `function --corner tt` |
| function, ss, 1.62 V | 0 bits wrong | 0 | 0 | `function --corner ss` |
| read_access, ss | at most 6 ns | 3.61 ns | 2.81 ns | `access --corner ss` |
| bitline_split, ss | at least 0 | 1.630 V at fs, the least corner | 1.503 V | `access --corner ss` |
| header_drop (stretch), ss | target at most 30 mV | 21.6 mV | 25.8 mV | `access --corner ss` |
| q_first_move_ff_cold, ff, 1.98 V, 0 C | at least 1.0 ns | 1.69 ns | 1.22 ns | `access --corner ff --at vdd=1.98 --at temp=0` |
| energy, tt | at most 5 pJ | 4.935 pJ | 4.945 pJ | `energy --corner tt` |
| latch_hold, every corner | 0 | 0 | 0 | `control --corner tt,ss,ff,fs,sf` |
| decoder_one_hot, every corner | 0 | 0 | 0 | `decoder --corner tt,ss,ff,fs,sf` |
| tm_function_tt | 0 | 0 | 0 | `tm_function --corner tt` |

Not run on this commit: function_1v5 (ss, 1.5 V), tm_level, tm_entry, retention, sleep_abort and
access at fs, where the goal bitline_split_margin takes its split. Each was started, and each
simulation was ended from outside (SIGTERM) while a CI run held the shared machine, so none gave a
figure. The function
bench did pass at ss from 1.30 down to 1.20 V on the same commit (below).

`make lowvdd` walks the function bench down from `LOWVDD_FROM` (1.60 V) in 50 mV steps at ss and
fs, 0 C, and stops each process at its first failing supply. It was run with `LOWVDD_FROM=1.30` on
commit a8e926f, since the rows above hold 1.62 V at ss, and it printed the bits read wrong of 512
below:

| supply | ss, 0 C | fs, 0 C |
|---|---|---|
| 1.30 V | 0 | 0 |
| 1.25 V | 0 | 0 |
| 1.20 V | 0 | 0 |
| 1.15 V | 257 | 0 |
| 1.10 V | not run | 0 |
| 1.05 V | not run | no figure |

The run at fs, 1.05 V left no figure, because its simulation was ended from outside in the same
way, so the target exited 1 and fs is known to hold down to 1.10 V only. On that commit the lowest
supply without the assist was therefore 1.20 V at ss and at least 1.10 V at fs. On commit 81cead0
the function bench at ss, 1.2 V, 0 C no longer reads every bit right, and the macro is given
without WA from 1.62 V only (the datasheet, Operating conditions).

At ss, 1.15 V nearly every bit written as 1 read back as 0 (257 bits). In the five-cycle scratch deck
at the same condition the address latch output AL0 never rose for the second write, which went to
row 0 again. Rising inputs reach the input latch through zm_sleep's isolation gate, whose output
PMOS is a 0.42/0.35 um pfet_01v8_hvt with about 0.1 V of overdrive there, and it has to charge the
latch node through the transmission gate. At 1.2 V the same bit took 2.8 ns from the latch opening
and arrived 1.1 ns after CLK rose, 1.1 ns before the latch closed again. HOLD also falls later at
low supply (4.9 ns after CLK falls at 1.15 V), because CLKB waits for the copy bitline's precharge
and four inverters. The output latch's hvt input stage was the next limit on reads: at ss, 1.2 V it
took 1.36 ns from LE to flip. At 1.0 V, the assist's stretch goal, the table above gives 4.9 ns
for a rising input through the isolation gate and 7.0 ns from the row NAND's input to the
wordline, so no read fits the 6 ns CLK-high phase at ss without a faster path in the always-on
gates and the wordline drivers. Their threshold type was not changed, because the sleep current
(the sleep bench at ff, 1.98 V, 70 C) was not run again.

## Blocks

| block | file | function |
|---|---|---|
| zm_half | cells/zm_half.sp | half cell: access NMOS and the inverter that drives its node |
| zm_cell | cells/zm_cell.sp | 6T cell, two zm_half cross-coupled |
| zm_array | cells/zm_array.sp, layout/zm_array.py | 16 x 16 zm_cell, typed out by cells/zm_array.py; drawn by layout/zm_array.py with three tap rows, and simulated from its extraction in every macro bench |
| zm_pre | cells/zm_pre.sp | bitline precharge and equalise |
| zm_wdrv | cells/zm_wdrv.sp | tristate write driver, enabled by WP |
| zm_sa | cells/zm_sa.sp | latch-type sense amplifier with PMOS isolation |
| zm_dout | cells/zm_dout.sp | output latch and Q driver, transparent while LE is high; always on, hvt, with its inputs isolated by AWAKE so Q holds through sleep |
| zm_rowdec | cells/zm_rowdec.sp | static NAND decoder with two 2-to-4 predecoders, WLEN entering the A1 A0 one |
| zm_wldrv | cells/zm_wldrv.sp | wordline driver whose pull-up source is the VWL rail |
| zm_vwl | cells/zm_vwl.sp | VWL rail: VDD header, or the tap of the test-mode PMOS stack on test-mode writes; with WA, a replica row, the gate supply VG and a MIM boost capacitor that kick the rail above VDD on writes (doc/assist.md) |
| zm_ctrl | cells/zm_ctrl.sp | input latches and phase logic, all our own gates with junction areas; SAE is timed by a copy of the wordline driver and of a cell on a half-size bitline; TMF, the TM pin buffered, drives the test-mode stack's foot; AW (WA and WE and not TM) holds an assisted write's wordline until CLK falls |
| zm_sleep | cells/zm_sleep.sp | sleep: hvt header from VDD to the periphery's VDDP with its discharge and decoupling, power-good and AWAKE, wordline clamps, and the isolation gate of every input pin (doc/sleep.md) |
| zebmar | cells/zebmar.sp | the macro top, typed out by cells/zebmar.py with cells/zebmar_probe.sp, the same netlist with each always-on group on a supply pin of its own for the sleep bench |
| march_cm | rtl/march_cm.sv | March C- controller with solid and checkerboard backgrounds and the test-mode waits, synthesisable SystemVerilog |

The error model is in model/. zebmar_model.py holds the equations of the linear threshold model,
sensitivity.py simulates the cell's nominal values and slopes at a corner (the `model` bench) and
writes them as linear_model.json, macro_cells.py draws the 256 cells of a macro from them,
macro.py is the macro at its pins, cycle by cycle, with weak cells and planted test faults, and
march.py is the reference March C-. population.py screens model macros (`make population`).

No block has a feedback amplifier or a self-biased start-up state. The sense amplifier is a
clocked regenerative latch, and the test-mode stack is a chain of diodes with one operating point,
so no stability or start-up bench applies.

## Timing

CLK high is the access phase and CLK low the precharge phase. The input latches close when CLK
rises and open again only after the wordlines and WP are low, about 1 ns after CLK falls at tt
(HOLD in zm_ctrl). Q changes only on reads and holds between them. From 1.62 V it is valid once
CLK has fallen; at 1.2 V with WA, only by the next CLK rise (the datasheet, Operation).
In standby (EN low) the bitlines stay precharged and every wordline is low. The benches run a
12 ns clock and apply the inputs 3 ns before CLK rises, and the control bench and tm_function move
them 0.6 ns after it. The datasheet gives those values, with the least setup and hold from the
timing bench (`make timing`) and CLK to Q at ss and ff. Test mode, its settling time and its write
period are described in doc/testmode.md.

## Using the project

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It
runs the benches at the corners of the specification and holds each figure to its limit. Only a
last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items, `signoff/pending`, which CI prints. ngspice, the SKY130 kit under $PDK_ROOT,
Python 3 with NumPy, pytest and cocotb 2.1.0, Icarus Verilog, Yosys and the OpenROAD flow scripts
at $FLOW_HOME are needed as well.

On a fresh machine two commands do all the set-up:

```
make function   # the main job: the function bench of the whole macro at tt
make test       # the project's own tests (pytest), which .ci/run calls
```

`make function` simulates the whole macro at tt, 1.8 V and at the stretch row's 1.5 V (about 10
minutes). It prints, for each run, how many of the 512 bits read back were wrong, each wrong bit
with its cycle, address, expected level and the voltage on Q, the run folder, and signoff's verdict
on the function rows. signoff's own output goes to build/function.log.

| command | what it does | in CI |
|---|---|---|
| `make BENCH` | one bench at one corner (access at ss, leakage at ff, the rest at tt) | |
| `make signoff` | the whole sign-off of the macro | yes |
| `make layout`, `make wire_loads` | draw the array (build/gds/zm_array.gds, with `$PYTHON_EXE`), extract it, type its bitline and wordline loads for the benches that do not hold the array, and check zm_half's junction areas against the drawn cells (layout/junctions.py) | yes |
| `make march_sim`, `make march_reset` | the March C- co-simulation and reset benches | yes, as rows |
| `make flow` | the March C- controller through the stock OpenROAD flow on sky130hd (doc/flow.md) | yes, as rows |
| `make timing` | least input setup and hold on the whole macro at ss, ff, fs and sf, and at 1.2 V with WA rising | no |
| `make energy_step` | the energy deck at its 0.05 ns step limit and at 0.025 ns, tt | no |
| `make population` | 1,000 model macros a corner through the March screen | no |
| `make plots` | the datasheet's plots (doc/plots.md) | no |
| `make crossings` | each block's shortest bench at the crossings of supply and temperature (doc/crossings.md) | no |

`.ci/run` installs what it uses, checks that the generated netlists equal the committed ones, runs
the tests, draws and extracts the array and checks the committed wire loads against that
extraction, and then runs `signoff run` on both configurations in signoff/ at once.

Generated files, each committed beside its generator: cells/zm_array.sp (cells/zm_array.py),
cells/zebmar.sp (cells/zebmar.py), cells/zm_loads.sp (cells/loads.py), cells/wire_loads.py
(layout/wire_loads.py, from the extraction of the drawn array), the whole-macro, leakage,
decoder, control, timing, energy and array decks in benches/ (benches/make_benches.py), and the PNGs in
doc/ (doc/plots/ and layout/plot.py). Every other netlist and bench is hand-written.

## Run time

`.ci/run` runs `signoff run` on signoff/zebmar.toml and signoff/zm_array.toml at once. signoff
starts the runs of a configuration eight at a time in the order of the rows, the locked rows of
signoff/zebmar.limits.toml first, and then simulates the planted faults side by side, each fault's
runs a few at a time (two at a time for latch_open_phase in CI on a099f9b). Eight runs are going nearly all the time, so the wall time of the rows is
close to their CPU time over eight, and cheaper runs are what shorten CI. We aim for 30 minutes of
wall time on 8 cores, within the 120 minutes allowed.

The first whole-macro function run at tt, before the cell was sized, took 829 CPU-s for the two
runs of `signoff sim signoff/zebmar.toml function --corner tt` (1.8 V and 1.5 V), and the same two
runs on the extracted array took 1,095 CPU-s (commit e45a654). `.ci/run` on a clean clone of commit
51527d5 with 8 cores and an empty HOME took 1,762 s: 71 s of tests, 1,569 s of rows and 110 s of
planted faults, with signoff/zm_array.toml (about 290 s) beside them. The runs on 9341f56 and
f228b60 show that the wall time moves by about 150 s from run to run. In the CI run on ae150bd the
runs added up to about 10,700 s, the six function runs about 600 s each. On commit
2307172 (the sleep mode) it took 3,720 s. Its run folders add up to 26,440 s of runs (each run's
own wall time, eight at a time): the six whole-macro function runs took 1,160 to 1,250 s each and
the five retention runs 800 to 1,010 s each, and the faults took 280 s at the end. Two more
simulations from outside CI shared the 8 cores during its first half. Every whole-macro run needs
about 2.7 GB, so eight at once fill most of the 24 GB. With the wordline assist, CI on ca2b9bd took
4,877 s and failed two items (Design failures: Normal writes too short for the test-mode screen's
weak cell, and Planted fault pulldown_at_pullup_width not caught); its longest run, a dynamic write
under mismatch at 1.2 V, took 1,794 s and ended last.

`.ci/run` on a clean clone of commit a099f9b with 8 cores and an empty HOME passed in 3,887 s
(65 minutes): SIGNOFF PASS for both configurations, the rows of signoff/zebmar.toml in 3,520 s and
its planted faults in 297 s. On commit 268c923, whose later changes are comments and documents, it
passed again in 4,275 s with the same figures: its runs added up to 30,830 s, 11% more than the same
runs on a099f9b, so the machine's speed moves that much between runs. At the landing of ebecb6c
CI passed in 3,889 s. On commit 944567c (the timing benches outside CI, and documents) `.ci/run` on a
clean clone passed in 3,578 s with the same figures: the rows of signoff/zebmar.toml in 3,226 s,
their runs 25,551 s in all, and the planted faults in 280 s. On db716c8 (the timing bench's generator tidied, every deck the same) it passed
again in 3,692 s with the same figures: rows 3,329 s, faults 291 s. On bdf7e0b (the energy bench's
costliest pair and the circuits that meet it) it passed in 3,119 s: rows 2,771 s, their runs
21,941 s in all (energy 193 s and energy_assist 259 s, against 104 and 127 s on a099f9b, for seven
cycles at a 0.05 ns step limit), and faults 294 s. On 385668d (the energy cycles in one function,
with tests) it passed again in 3,026 s with every figure the same. Every one is about twice the 30
minutes aimed at (signoff/pending, ci_wall_time; what 30 minutes would take is below).

### Runs in CI on a099f9b

Each run's own wall time, from the first to the last file written in its run folder
(build/signoff/zebmar/spec/BENCH/RUN), with eight runs of one thread each going nearly all the time,
so close to its CPU time under that load. The runs add up to 27,884 s, 7.9 times the 3,520 s that
the rows took.

| bench | runs | s a run | s in all |
|---|---|---|---|
| function | 6 | 893 to 1,004 | 5,586 |
| retention | 5 | 706 to 777 | 3,701 |
| function_assist | 3 | 655 to 1,034 | 2,689 |
| sa_mc | 205 | 7.9 to 20.4 | 2,397 |
| cell_mc | 2,000 | 0.7 to 2.1 | 2,169 |
| assist | 20 | 74 to 124 | 1,999 |
| write_mc_assist | 2 | 624 and 711 | 1,335 |
| access | 6 | 159 to 199 | 1,072 |
| write_mc | 2 | 502 and 561 | 1,063 |
| function_address | 1 | 914 | 914 |
| model | 15 | 39 to 65 | 672 |
| tm_level | 6 | 78 to 102 | 518 |
| leakage | 51 | 6.5 to 16.3 | 464 |
| sleep_abort | 1 | 455 | 455 |
| tm_mc | 200 | 1.5 to 3.5 | 454 |
| sleep | 5 | 76 to 107 | 451 |
| control | 5 | 66 to 86 | 369 |
| tm_screen | 1 | 317 | 317 |
| tm_function | 1 | 284 | 284 |
| march_flow | 1, on two cores | 257 | 257 |
| assist_screen | 5 | 36 to 50 | 227 |
| tm_supply | 12 | 10 to 17 | 152 |
| energy_assist | 1 | 127 | 127 |
| energy | 1 | 104 | 104 |
| march_sim | 1 | 50 | 50 |
| decoder | 5 | 4.0 to 8.3 | 34 |
| tm_entry | 1 | 25 | 25 |
| march_reset | 1 | 0.4 | 0.4 |

The planted faults ran 1,332 s of runs in 297 s: latch_open_phase 527 s (five control runs, two at
a time, 294 s from the first start to the last end, which set the faults' wall time), pulldown_at_pullup_width 364,
boost_on_wrong_phase 293, d3_isolation_left_out 66, march_down_r0w1_ascends 47 and
rowdec_a2_for_a3 35 s.

### CPU time of every bench

Each bench was run alone at one corner on commit 75ecfb7 with `/usr/bin/time signoff sim
signoff/zebmar.toml BENCH --corner C -j 1`, adding `--at` where the rows have it. The CPU time is
user plus system time over the runs, so it includes signoff's own set-up. Other simulations shared
the machine (a load of 4 to 8 on its 8 cores), which makes the times up to twice an idle machine's
and lets a repeat differ by about 15%. The runs in CI are counted from the run folders of the CI run
on 2307172, whose rows were those of 75ecfb7 (commit f8f592e changed only their order). Where the
table names 7126ebd, the time is the after column of the table further down. The assist's rows came
later; the table of CI on a099f9b above has every bench.

| bench | runs in CI | measured at | CPU s a run | CPU s in CI |
|---|---|---|---|---|
| function | 6: every corner and ss at 1.5 V | tt, 1.8 V | 1,073 | 6,440 |
| retention | 5: every corner | tt | 950 | 4,750 |
| sa_mc | 205: 200 samples at fs, the nominal run at every corner | 7126ebd | 9.4 to 13.2 | 1,950 |
| cell_mc | 2,000: 200 samples at every corner, 0 C and 70 C | 7126ebd | 0.86 to 0.94 | 1,800 |
| access | 6: every corner and ff at 1.98 V, 0 C | ss, and ss at 1.98 V, 0 C | 241 | 1,450 |
| function_address | 1: tt | tt | 1,013 | 1,010 |
| sleep | 5: every corner at 1.98 V, 70 C | tt | 163 | 820 |
| model | 12 | tt, four runs | 64 | 760 |
| sleep_abort | 1: ss | ss | 585 | 590 |
| tm_level | 5 | 7126ebd | 101 to 118 | 540 |
| leakage | 51: 10 samples at every corner and the nominal run at ff | 7126ebd | 8.0 to 10.3 | 460 |
| control | 5 | tt | 89 | 440 |
| tm_function | 1: tt | 7126ebd | 410 | 410 |
| tm_screen | 1 | tt, 1.62 V | 278 | 280 |
| tm_supply | 12 | tt, four runs | 18 | 210 |
| energy | 1: tt | tt | 177 | 180 |
| tm_mc | 200 | 7126ebd | 0.80 | 160 |
| march_sim | 1 | tt | 76 | 76 |
| tm_entry | 1: sf, 1.62 V, 0 C | sf, 1.62 V, 0 C | 38 | 38 |
| decoder | 5 | tt | 6.2 | 31 |
| march_reset | 1 | tt | 2.1 | 2 |
| march_flow | 1, on two cores | not measured (245 s of wall time in CI on 2307172) | | |
| all rows | 2,525 | | | 22,400 |

The planted faults of signoff/zebmar.toml add five decoder runs, five control runs, a march_sim
run, five model runs and a sleep run (about 1,030 CPU-s). The five control runs of
latch_open_phase follow one another, so they set the 280 s that the faults took in CI.

### Where the time goes

The 26 whole-macro runs (function, function_address, tm_function, access, energy, retention, sleep
and sleep_abort) are 1% of the runs and 70% of the CPU time. We reran their run folders with
`ngspice -b run.sp` and ngspice's `rusage` (commit 75ecfb7, same shared machine):

- The function run at tt spent 53 s expanding subcircuits and parameters and 1,095 s in the
  transient, with 40,342 Newton iterations for 6,489 accepted and 1,218 rejected time points.
  Evaluating the transistors took 69% of the transient.
- A function cycle takes about 100 time points. In an excerpt of eight cycles about 12 fell in the
  first 0.5 ns after each of the cycle's three source edges (inputs, CLK rising, CLK falling),
  most of the rest in the activity that follows them, and one per 0.5 ns in the quiet stretches.
  The step is set by truncation error wherever the circuit moves.
- Retention at tt spent 80 s expanding and 1,015 s in the transient (32,366 iterations, 5,399
  accepted and 1,708 rejected time points). The 400 ns asleep and the wake took only 390 of the
  accepted points. The cost is its 32 cycles under Gear integration, at about 150 time points a
  cycle against the trapezoidal rule's 100.
- The whole macro is 3,565 kit transistors and 19,394 equations, about five for each transistor,
  because the kit's BSIM4 cards set rbodymod = 1 and so give every transistor internal body nodes.
  The first 100 ns of the function run at tt (a copy of its run folder on ca2b9bd under `rusage`,
  one thread) took 97.6 s of transient for 777 accepted and 126 rejected time points and 4,633
  Newton iterations: 68.7 s loading the devices, 17.9 s factoring and 2.6 s solving, about 21 ms
  an iteration. The transients get shorter only with fewer time points or iterations.
- Expanding the netlist takes 50 to 80 CPU-s in every whole-macro run and about 20 CPU-s in a
  control run, and it grows with the square of the number of instances of a subcircuit with
  parameters. The cells have four such subcircuits (ctrl_inv, dout_nand2, sleep_inv and
  sleep_nand2, 213 instances in the macro). With the kit's models, 200, 400 and 800 instances of a
  two-transistor subcircuit with a parameter expanded in 7.5, 23 and 76 s, and 1,600 transistors
  in subcircuits without parameters in 7.3 s. A copy of the function run folder at tt with those
  four written out as fixed-size subcircuits (the same devices and sizes) expanded in 23.5 s
  against 64 s, and gave the same operating point at all 1,499 nodes. That would save about
  40 CPU-s in each whole-macro run, about 1,000 CPU-s in CI. Commit ef4decc made that change in
  the cells (below).

### Changes

Three changes since CI on ca2b9bd cut its runs from about 30,000 to 27,884 s, with the rows of the
assist added in that run:

- Commit ef4decc writes the gate subcircuits of zm_ctrl, zm_sleep, zm_vwl and zm_dout (six of
  them, with 16 sizes) out as one subcircuit for each size, with the same devices. A copy of the
  function run folder at tt, stopped after 1 ns, took 26.4 CPU-s against 62.7 CPU-s in all, on the
  same loaded machine (`/usr/bin/time ngspice -b`; expanding and parsing took 31 s against 92 s of
  its time), and energy at tt read 4.93406 pJ on ef4decc against 4.9349 pJ on ee4e5c9.
- Commit c99e89b starts the two write_mc benches from .ic with uic and T_WAKE of idle clock before
  the first write, in place of an operating point solved with .ic on 544 nodes. In a copy of the
  run at fs, 1.2 V, 0 C without mismatch, stopped after 60 ns (`rusage`), the operating point took about 394 s for
  268 iterations, against 31 s for the 60 ns of transient; the function deck, which has no .ic,
  solves its operating point in about 5 s. Each deck now counts every cell whose Q
  has left its start value 1 ns before the first CLK rise as a bit wrong. `signoff sim
  signoff/zebmar.toml write_mc_assist --corner fs -j 2` then took 579 and 628 s for the two
  samples, with 0 cells off their start and 0 bits wrong; in CI on ca2b9bd the two took 1,794 and
  1,556 s.
- Commit 896ab99 puts the assist part first among the parts, with its write_mc rows ahead of its
  other rows, so the longest runs that are not locked start right after the locked rows.

Device bypass was tried again on the access bench at ss on ee4e5c9: 200 s against 218 and 232 s,
with the header drop moved from 25.43 to 25.64 mV. It stays out, as below.

Commit 156da87 gives the control bench a 0.5 ns step limit in place of 0.2 ns. Side by side on the
shared machine, `signoff sim signoff/zebmar.toml control --corner tt -j 1` took 73 CPU-s on an
export of 75ecfb7 and 67 CPU-s on 156da87. `rusage` on the run folders counts 5,369 against 4,886
Newton iterations at tt and 5,168 against 4,840 at ss. The same pair at ss read 74 CPU-s before and
86 after, while the two ss folders rerun under `rusage` took 79 and 70 CPU-s (52 and 45 s of
transient), so a single timing on this machine says little and the iterations are the firmer
measure. latch_errors stayed 0 at both corners, and no sampled latch output moved by more than
2.1 mV at tt or 3.2 mV at ss, with at least 0.8 V to the logic threshold. With the same deck, the
planted fault latch_open_phase still reads 139 errors at tt. The step saves about 7 CPU-s in each of
the ten control runs of CI, five of which set the length of the faults.

Commit f8f592e changes the order of the rows. signoff/zebmar.toml includes the sleep part ahead of
the macro part, so the retention and sleep_abort runs are queued right after the locked rows and
ahead of function_address and tm_function. The sleep current rows moved beside the standby rows in
the macro part, which read the same five runs of the sleep bench. The march_flow rows are locked
rows, so the place of the flow part never mattered. No run and no figure changed. We modelled
signoff's eight slots with each run's wall time in the CI run on 2307172, scaled by the cheaper
settings since. The old and new orders end at the same time, about the CPU time over eight, for
the present rows and with four more function runs of 1,240 s queued right after the locked rows,
because the short sa_mc samples fill in last. The new order only keeps the longest runs that are
not locked from starting late. Queued last, the same four runs end 620 s later than queued right
after the locked rows, so long new rows belong in a part ahead of the short ones.

These two changes save about 70 CPU-s of the 22,400, and the whole-macro decks are unchanged.
We tried the following on them, and none is used:

- Device bypass (`.options bypass=1`, off by default in ngspice). In the function run at tt it
  cut the transient from 1,095 to 954 s, with every Q within 1 uV and every bitline at SAE within
  0.6 mV. In the access run at ss it cut the CPU time from 216 to 174 s and moved t_access by
  0.75 ps and q_first by 8 ps. The retention run at ss with bypass read word 9 as its start value,
  16 bits wrong, so bypass cannot be trusted here.
- The trapezoidal rule at a 0.5 ns step limit in place of Gear at 2 ns in retention. It took 731
  against 1,033 CPU-s at ss, 0 bits wrong, VDDP asleep within 0.01 mV and no cell closer to its
  flip (1.620 V between Q and QB). t_wake went from 18.550 to 18.698 ns, and a reference run
  (trapezoidal rule, trtol=1) gives 18.543 ns. Gear's figure is within 0.007 ns of it and the
  trapezoidal rule's 0.155 ns away, because the AWAKE delay chain is integrated less closely. The
  run folder at ss was the one at tt under the ss lines of signoff's sleep_abort run, and it gives
  the t_wake of CI on 2307172 (18.5499 ns) exactly.
- trtol=14 on the function deck. It cut the transient by 27%, but bitlines at SAE moved by up to
  34 mV and SAE by up to 80 ps.
- 200 and 500 ns step limits in place of 100 ns in the sleep bench. They cut the run at sf by
  17% and 21%, but moved i_standby_ua at sf by 0.05% and 0.2%, against 0.02% between the 100 ns run
  and a reference at trtol=1. Standby at sf still drifts by 0.46% a microsecond, and a `meas avg`
  window ends at the first time point past its end, so longer steps move the window. The run
  folder at sf was the one at tt under sf's model lines, and it gives the figures of CI on 2307172
  at sf exactly.

On ebecb6c we counted once more what one option does to a whole-macro transient. A copy of the
function run folder at tt (extracted array), stopped at 100 ns (`ngspice -b` with `rusage all`, one thread), took 4,750
Newton iterations for 770 accepted and 120 rejected time points, 81.4 s of transient with nothing else
running, 13.1 s of it factoring. Copies with one option each, up to seven at once, so the iterations
are the measure:

| option | Newton iterations | accepted and rejected points |
|---|---|---|
| none | 4,750 | 770, 120 |
| itl4=25 | 4,750 | 770, 120 |
| 2 ns step limit in place of 0.5 ns | 4,729 | 752, 122 |
| VDDP tied to VDD by a 0 V source | 4,684 | 770, 117 |
| rshunt=1e12 | 4,849 | 772, 117 |
| vntol=1e-4 | 4,621 | 770, 120 |
| abstol=1e-10 | 4,752 | 770, 120 |
| bypass=1 | 5,116 (about 8% less time an iteration) | 774, 119 |
| trtol=14 | 3,962 | 578, 35 |
| reltol=2e-3 | 3,919 | 579, 36 |
| reltol=5e-3 | 3,106 | 464, 2 |

The points are rejected for truncation error, not for Newton failing (itl4), the quiet stretches
are few (the step limit), and neither the header's rail nor the tolerances on small voltages and
currents set the iterations, about five a point. Only looser relative tolerances cut them, and
trtol=14 already moved the bitlines at SAE by 34 mV (above).

What 30 minutes would take: in CI on a099f9b the faults took 297 s and the tests about 70 s besides
the rows, so 30 minutes leaves the rows about 1,400 s, about 11,000 s of runs on eight cores,
against 27,884 s. The whole-macro runs (function, retention, function_assist, assist,
write_mc_assist, access, write_mc, function_address, sleep_abort, sleep, tm_function, energy and
energy_assist) were 19,780 s of them. With reltol=5e-3 on every one of them (35% fewer iterations,
and figures that move), the runs would still add up to about 21,000 s, about 50 minutes of CI.
Before the assist, the rows of CI on 2307172 already ran 26,440 s. So 30 minutes needs whole-macro
transients about 2.5 times cheaper than the kit's BSIM4 cards give at ngspice's default tolerances,
or fewer runs, and every run belongs to a row.

Earlier, commits 825982e, 13ac754 and 7126ebd made six benches cheaper. No sample, corner, word,
cycle or figure was dropped, and reltol, abstol and vntol stay at ngspice's defaults. Each line
below is `signoff sim signoff/zebmar.toml BENCH --corner C -j 1`, with `--samples N` where samples
are given, run on an export of commit a15f446 (before) and with the decks of commit 7126ebd (after)
at the same time, so that both met the same load on the shared 8-core machine. The ratio of the two
columns is what counts.

| bench | runs | netlist | before, CPU s a run | after, CPU s a run |
|---|---|---|---|---|
| sa_mc | fs, 24 mismatch samples and the nominal run | schematic | 17.5 | 9.4 |
| sa_mc | ss, nominal | schematic | 16.2 | 13.2 |
| cell_mc | fs, 1.62 V, 24 samples at 0 C and 24 at 70 C | schematic | 0.98 | 0.86 |
| cell_mc | tt, 1.62 V, 8 samples at 0 C and 8 at 70 C | schematic | 1.13 | 0.94 |
| tm_mc | tt, 1.62 V, 24 samples | schematic | 1.12 | 0.80 |
| tm_level | tt, ss, ff, fs, sf, one run each | schematic row slice | 127, 138, 128, 139, 134 | 111, 118, 102, 101, 108 |
| leakage | ff, nominal and 10 samples at 1.98 V, 70 C | extracted array | 13.5 | 10.3 |
| leakage | fs, nominal and 10 samples at 1.98 V, 70 C | extracted array | 13.0 | 8.0 |
| tm_function | tt | extracted array | 641 | 410 |
| tm_function | ss | extracted array | 492 | 263 |

What changed, and what it did to the figures of the same runs:

- sa_mc (825982e). The bitlines are set by two sources that a switch releases at 0.1 ns, so each
  step of the search alters the sources in place of a reset, which parsed the netlist again. The
  bracket and the bisection take 20 ps steps and the sense delay keeps 10 ps. Only the runs without
  mismatch measure the sense delay, because only they feed sa_sense_delay. With the switch and 10 ps
  steps, 8 samples at fs gave the old offsets exactly. At 20 ps, 6 of the 24 samples at fs moved by
  one bisection step (0.49 mV), 5 of them towards zero, so the sigma went from 14.45 to 14.36 mV
  and the mean from -3.93 to -3.89 mV. The sense delay read 0.197351 ns against 0.197353 ns at fs,
  and 0.205066 ns against 0.205075 ns at ss.
- cell_mc and tm_mc (13ac754). The write-trip ramps take 10 ns steps in place of 5 ns. Against
  2 ns steps in the 16 cell_mc runs at tt, a trip moved by at most 0.8 mV at 5 ns and 1.7 mV at
  10 ns. In the runs of the table the mean trips rose by 0.1 to 0.6 mV, no sigma moved by more
  than 0.3 mV, and the read SNM did not change.
- tm_level (13ac754). 20 ns steps in place of 5 ns. wl_drop moved by at most 0.02 mV at the five
  corners. With 100 ns steps it rose by 2.4 mV at ff, because the crossing that opens the plateau
  was then found on the wordline's edge.
- leakage (7126ebd). Gear integration with KLU, and 5 ns steps in place of 1 ns. Under the
  trapezoidal rule the summed supply and bitline current swung by about 9 uA from step to step
  after the write, and the old figure was what the average kept of that. Under Gear the current is
  flat. The figure went from 0.0105592 to 0.010435 uA at ff (nominal, 1.98 V, 70 C), the largest
  of the ten samples at ff from 0.0117004 to 0.0115763 uA, and the nominal run at fs (1.62 V, 0 C)
  from 0.00234 to 0.00224 uA.
- tm_function (7126ebd). 10 ns steps in place of 1 ns, which cross the idle part of each test-mode
  write period. No bit was read wrong at tt or ss, and Q moved by at most 26 uV at every sample.

On an excerpt of the function deck at tt, 1.8 V, 27 C (8 cycles typed by make_benches.py's Bench
class under the header of the function run on a15f446, extracted array, ngspice's `rusage`), the
run read and expanded the netlist in about 55 CPU-s of about 140. Against 4,720 Newton iterations,
2 ns steps in place of 0.5 ns gave 3% fewer, 0.3 ns source edges 3.5% fewer, bypass 10% more and
Gear 53% more. A larger itl4 changed nothing, so the rejected steps are rejected on truncation
error. The 0.3 ns source edges also slowed the 10 to 90% edges that the kit buffers pass to the
pins (41 to 71 ps became 86 to 105 ps) and moved every event by about 0.15 ns, so EDGE stays at
0.1 ns. In the access run at ss (a15f446), 0.2 and 0.5 ns steps in place of 0.1 ns moved t_access
by 0.6% and 1.6% and the split by 11 and 6 mV, so its steps stay.

## Documents

- doc/datasheet.md: the macro for the engineer who places it.
- doc/sizing.md: the cell's sensitivities, linear model, sizes and Monte Carlo check.
- doc/testmode.md: the test-mode stack, reservoir, settling time and write period.
- doc/sleep.md: the sleep mode, its domains, header, isolation and clamps, and its benches.
- doc/assist.md: the wordline assist, its boost capacitor, timing and the boosted rail.
- doc/column.md: the column periphery and decoder, with their delays.
- doc/layout.md: the drawn cell and array, its extraction and the results on it.
- doc/march.md: the March C- controller, the macro's pin-level model and the co-simulation cases.
- doc/flow.md: the controller through the stock OpenROAD flow.
- doc/plots.md: the datasheet's plots, their scripts and runs.
- doc/crossings.md: each block's shortest bench at the crossings of supply and temperature.
- doc/design_review.rst: the findings of the design review and what covers each.
- doc/failures.md: each design failure met, with its cause and fix.
