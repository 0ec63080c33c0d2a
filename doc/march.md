# March C- controller

`march_cm` (rtl/march_cm.sv) runs March C- on the macro through its own pins and reports the first
read that returned a wrong word. It runs in normal mode or in the write-margin test mode, where a
cell with a weak write fails. It is synthesisable SystemVerilog, read by Yosys through `read_slang`
and simulated in Icarus.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | tester clock, also the macro's CLK |
| rst_n | in | 1 | reset, active low, asserted asynchronously |
| start | in | 1 | starts a March when idle |
| test_mode | in | 1 | run with TM high |
| checkerboard | in | 1 | checkerboard background in place of the solid one |
| mem_en, mem_we, mem_tm | out | 1 each | macro EN, WE and TM |
| mem_a | out | 4 | macro A |
| mem_d | out | 16 | macro D, and the expected word on reads |
| mem_q | in | 16 | macro Q |
| busy | out | 1 | high from the start edge until done rises |
| done | out | 1 | the March has ended, held until the next start |
| fail | out | 1 | a read returned a wrong word, held until the next start |
| fail_addr | out | 4 | address of the first failing read |
| fail_bit | out | 4 | lowest failing bit of that read |

| parameter | default | function |
|---|---|---|
| SETTLE_CYCLES | 150 | cycles from the first rising edge with TM high to the first test-mode write |
| WRITE_GAP_CYCLES | 30 | least cycles between two test-mode writes, at least 1 |

The defaults suit a 20 ns tester clock. For another period P the counts are the settling time and
the write period of the "Test-mode wordline supply" note (section Settling time and write rate)
divided by P and rounded up (250 and 50 at 12 ns). `march.wait_cycles` in model/march.py gives them.

## Operation

`start` is sampled at each rising edge while the controller is idle, and `test_mode` and
`checkerboard` are sampled with it. `start` should be a pulse, because a level held high starts the
next March on the edge after done rises. The March runs six elements over the 16 words:

| element | order | operations |
|---|---|---|
| 0 | up | w0 |
| 1 | up | r0, w1 |
| 2 | up | r1, w0 |
| 3 | down | r0, w1 |
| 4 | down | r1, w0 |
| 5 | up | r0 |

A value of 0 stands for the background word and 1 for its inverse. The solid background is 0x0000.
The checkerboard alternates by bit and by address, 0x5555 at even and 0xAAAA at odd addresses.

In normal mode every cycle is an operation, so a March takes 160 operations and done rises 161
cycles after the start edge (3.2 us at 20 ns). The controller does not stop at a failing read. It
runs to the end, and `fail_addr` and `fail_bit` keep the first failure.

We note that the 16 bits of `mem_d`, and of the registered expected word, take only two values (the
even bits are equal, and so are the odd ones). Synthesis therefore keeps one flip-flop for the even
bits and one for the odd bits of each. A Yosys run (`read_slang`, `synth -flatten`, `dfflibmap` and
`abc` on the sky130hd typical 1.80 V Liberty of the installed flow) mapped 49 flip-flops, 9 of them
on the falling edge, and 2,325 um2 of cells.

## Pin timing against the macro

The macro latches A, D, EN, WE and TM when CLK rises. The controller drives them from registers on
the falling edge of `clk`, so they are steady for half a period before and after each rising edge.
The operation chosen by the state after rising edge n is driven at the falling edge that follows and
latched by the macro at edge n+1.

From 1.62 V, Q is valid once CLK has fallen after a read, and holds for at least 1 ns after the next read's rising
edge (the macro's row q_first_move_ff_cold, at ff, 1.98 V, 0 C). The controller registers `mem_en`, `mem_we`, `mem_a` and `mem_d` at each rising edge, which
records the read that the macro has just latched, and compares `mem_q` with the expected word at the
next rising edge. The last read of the March is compared at the edge where done rises.

## Test-mode waits

In test mode TM is high for the whole March. It rises at the falling edge after the start edge and
falls at the falling edge after done rises.

- The first write is held back until SETTLE_CYCLES rising edges after the first one with TM high.
  With the defaults it is latched 3.01 us after TM rises.
- A write is held back until WRITE_GAP_CYCLES cycles after the previous test-mode write. Reads
  still issue at the full rate, so each element's reads fill part of the gap, and the cycles that
  are left carry EN low.

A test-mode March is therefore 1 + SETTLE_CYCLES + 79 WRITE_GAP_CYCLES + 17 cycles long, which is
2,538 cycles (50.8 us) with the defaults at 20 ns.

## Reset

`rst_n` low clears every register at once, without a clock. Its release passes through two
flip-flops on the rising edge, so the state machine and the pin registers leave reset two rising
edges after `rst_n` rises and never on the edge where it is released. Every output is 0 in reset.

## Pin-level model

model/macro.py holds the macro as it behaves at its pins, one call for each CLK edge and for each
change of an input. It holds 16 words of 16 cells. Each cell carries six margins in volts (read SNM
with Q at 0 and 1, and the write trip in each direction, normally and with the test-mode wordline),
and the benches draw them with model/macro_cells.py from the sensitivity model's linear model.

- A write changes a bit only where the cell's trip for that direction and mode is above 0 V,
  because the write driver pulls the bitline to 0 V. The test-mode trips apply when TM is high and
  the settling time has passed since TM rose.
- A read of a cell whose SNM for its stored value is below zero flips the cell and returns the
  flipped value.
- Q is unknown after power-up and from a read's rising edge until CLK falls, and then shows the
  word. The testbench keeps the last word on the pin for 1 ns after the rising edge.
- With EN low nothing happens, and Q holds. The contents start from a pattern set by a seed.

The model records each broken rule with its time:

| rule | bound |
|---|---|
| clock period, rising edge to rising edge | at least 12 ns |
| inputs steady before CLK rises (setup) | 3 ns |
| inputs steady after CLK rises (hold) | 0.6 ns |
| TM rising to a test-mode write | at least the settling time of the datasheet |
| test-mode write to test-mode write | at least the write period of the datasheet |
| EN, WE, A, TM or D unknown on an operation | never |

The setup and hold bounds are the conditions that the macro's own benches drive, because the
macro's setup and hold times are not characterised.

Faults can be planted in the model for the testbenches: a cell stuck at 0 or 1, a cell that can't
make a rise or a fall, a coupling where a write transition of an aggressor cell inverts a victim
cell or forces it to a value, and an address bit decoded from another bit (or tied to 0), so that
two words share a row.

model/march.py runs the same March through the model, cycle for cycle as the controller does, and
returns the first failing address and bit and the number of cycles. It gives the expected outcome
of each bench case and the test-mode population runs.

## Benches

### march_sim

`python3 benches/march_sim.py` runs the sensitivity model at tt, 1.62 V, 27 C on the corner's header
and the run's `zm_half`, and draws a macro for each case from its linear model. It then runs
rtl/march_cm.sv in Icarus with cocotb 2.1.0 against the pin model, one reset and one March a case,
at a 20 ns clock (and one case at 12 ns). Compiled files and logs go to `sim_build` in the run
folder.

The cases are in tests/cases/march_cases.toml. A case is met when the controller's outcome equals
the one its definition gives, model/march.py gives the same outcome in the same number of cycles,
the model recorded no timing violation, busy and done behave, and done and fail hold after the
March. The bench prints a line for each case and `failures`, the count of cases not met, and names
each miss.

The results below come from `signoff sim signoff/zebmar.toml march_sim --corner tt` on commit
cbd95b9, which printed `failures = 0` (56 s of wall time, of which 45 s for the sensitivity
model and 4.4 s for the two co-simulations).

| case | mode | background | planted | expected | result | cycles |
|---|---|---|---|---|---|---|
| good_normal_solid | normal | solid | | pass | pass | 161 |
| good_normal_checkerboard | normal | checkerboard | | pass | pass | 161 |
| good_test_solid | test | solid | | pass | pass | 2,538 |
| good_test_checkerboard | test | checkerboard | | pass | pass | 2,538 |
| good_test_checkerboard_12ns | test, 12 ns clock | checkerboard | | pass | pass | 4,218 |
| weak_normal_solid | normal | solid | weak cell 5, 9 | pass | pass | 161 |
| weak_normal_checkerboard | normal | checkerboard | weak cell 10, 0 | pass | pass | 161 |
| weak_test_solid | test | solid | weak cell 5, 9 | 5, 9 | 5, 9 | 2,538 |
| weak_test_checkerboard | test | checkerboard | weak cell 10, 0 | 10, 0 | 10, 0 | 2,538 |
| stuck_at_0 | normal | solid | 7, 3 stuck at 0 | 7, 3 | 7, 3 | 161 |
| stuck_at_1_checkerboard | normal | checkerboard | 0, 15 stuck at 1 | 0, 15 | 0, 15 | 161 |
| transition_no_rise | normal | solid | 13, 6 can't rise | 13, 6 | 13, 6 | 161 |
| transition_no_fall_test_mode | test | checkerboard | 2, 11 can't fall | 2, 11 | 2, 11 | 2,538 |
| coupling_invert_up | normal | solid | rise of 3, 5 inverts 9, 5 | 9, 5 | 9, 5 | 161 |
| coupling_force_down | normal | solid | rise of 12, 8 forces 1 into 4, 8 | 4, 8 | 4, 8 | 161 |
| coupling_force_down_fall | test | solid | fall of 9, 2 forces 0 into 1, 2 | 1, 2 | 1, 2 | 2,538 |
| alias_a2_for_a3 | normal | solid | A2 decoded in place of A3 | 8, 0 | 8, 0 | 161 |
| alias_a0_ignored_checkerboard | normal | checkerboard | A0 ignored | 0, 0 | 0, 0 | 161 |
| read_disturb | normal | solid | 6, 2 with a read SNM of -20 mV holding 1 | 6, 2 | 6, 2 | 161 |

Cells and failures are given as address, bit. The weak cell is the linear model's own, both pass
gates raised until the normal write trip is 50 mV. At tt, 1.62 V, 27 C its test-mode trips are
-236 mV. The smallest margin of the drawn cells at mean - 4 sigma is the read SNM at 265 mV (the
test-mode trip is 287 mV), so every drawn cell writes and reads in both modes.

### march_reset

`python3 benches/march_reset.py` compiles rtl/march_cm.sv with benches/march_reset_tb.sv in Icarus
and prints `unknown_outputs`, the number of output bits (of 34) that were X or Z at any sample. Every
input is driven from time 0. The testbench samples every nanosecond from 1 ns after reset is first
asserted (between clock edges, before the first one), through a release 3 ns after a rising edge, a
normal March, a start in test mode and a second reset in the middle of it. A compile error or a
missing result line ends the bench without a figure. `signoff sim signoff/zebmar.toml march_reset
--corner tt` on commit cbd95b9 printed `unknown_outputs = 0` over 1,647 samples.

### Planted fault

tests/faults/march_down_r0w1_ascends.patch runs element 3, {down r0 w1}, upwards. We applied it to a
copy of commit a6a3847 and ran `signoff sim signoff/zebmar.toml march_sim --corner tt` there. The
bench printed `failures = 1`, with coupling_force_down missed (the controller passed a macro that
fails at 4, 8), so row march_bench fails under the fault. Only that row was run, not the whole
sign-off.

## Not covered

- The controller was simulated at register level only, not as a gate netlist.
- The flow rows of the controller (routing, setup and hold slack, derate) come from its flow, which
  is not part of these benches.
- A March with the test mode uses the macro's datasheet times and was not run against a transistor
  model of the macro.
