# Zebmar 16 x 16 SRAM macro

Zebmar is a 16-word by 16-bit static RAM macro for SKY130 (sky130A, 1.8 V devices). It holds the
sample buffers of a wearable sensor hub and does one read or one write per clock. The bitcell is a
6T cell sized by its threshold sensitivities for read stability under mismatch, and every margin is
untrimmed. A test-mode pin lowers the wordline on write cycles so that a production tester running
March C- fails cells with a weak write while good cells pass. A synthesisable March C- controller is
delivered with the macro.

The array is drawn and extracted. The periphery (decoder, wordline drivers, test-mode supply,
column circuits and control) is a hand-written transistor netlist that has not been drawn yet.

```
 CLK EN WE TM A[3:0]        D[15:0]                Q[15:0]
  |  |  |  |   |               |                      ^
 +v--v--v--v---v--------+      |                      |
 | input latches, phase |      |                      |
 | logic, timed pulses  |      |                      |
 +--+------+-------+----+      |                      |
    |      |       |  TM       |                      |
 +--v---+ +v------+|  +------+ |                      |
 | row  |-> WL    |<--| VWL  | |                      |
 | dec  | | drv   |   | rail | |                      |
 +------+ +--+----+   +------+ |                      |
             | WL0..15         |                      |
   +---------v---------------+ |                      |
   | 16 x 16 6T cell array   | |                      |
   +---------+---------------+ |                      |
             | BL/BLB          |                      |
   +---------v--------------------------------------+ |
   | precharge, write driver, sense amp, Q latch x16 |-+
   +-------------------------------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; rising edge starts an access, low phase precharges |
| EN | in | access enable; low leaves the macro in standby |
| WE | in | write enable; high writes D, low reads |
| TM | in | write-margin test mode; high lowers the wordline on write cycles |
| WA | in | write assist; high boosts the selected wordline above VDD on write cycles, for supplies of 1.2 to 1.5 V; TM wins over it |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data; changes only on reads and holds between them, also in sleep |
| SLEEP | in | sleep; high turns the periphery's supply off, the array and Q keep their data |
| VDD, VSS | supply | 1.62 to 1.98 V |

The inputs were driven in every bench by kit buffers (sky130_fd_sc_hd__buf_2), and each Q was loaded by a
kit inverter (sky130_fd_sc_hd__inv_1).

## Operating conditions

| parameter | min | max |
|---|---|---|
| supply VDD | 1.62 V | 1.98 V |
| supply VDD with WA high on writes | 1.2 V | 1.5 V |
| junction temperature | 0 C | 70 C |

The corners run are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 70 C), fs (1.62 V, 0 C) and sf
(1.98 V, 70 C). Note that this kit's fs section has slow NMOS and fast PMOS, so fs at low supply and
cold is the hardest write and sf at high supply and hot the weakest read.

Below 1.62 V without WA only the function bench was run (whole macro, extracted array), at 1.2 V,
0 C on its 12 ns clock (`make lowvdd LOWVDD_FROM=1.20 LOWVDD_STEPS=1`, commit 81cead0). At fs it
read no bit wrong. At ss it read 240 of 512 bits wrong, each a 0 that Q still gave as 1, above 1.0 V, at
the bench's sample 9.9 ns after its CLK source starts to rise. Without WA the macro is therefore
given from 1.62 V only. Below 1.62 V this datasheet gives no other figure than these and those of
the wordline assist (Wordline assist).

## Operation

- A, D, EN, WE and TM pass transparent latches. The latches close when CLK rises and open again only
  after every wordline and the write pulse have ended, about 1 ns after CLK falls at tt.
- With EN high, CLK rising turns the precharge off and fires the addressed wordline. A read senses
  the bitlines with a latch-type sense amplifier and drives Q. A write drives the bitlines from D
  for the whole self-timed pulse. At tt, 1.62 V the written row's wordline stays above VDD/2 for
  1.98 ns, and the test-mode screen's weak cell (normal write trip 50 mV) crosses VDD/2 0.77 ns
  after its wordline rises (schematic column slice: a rerun of the tm_screen deck with its waveforms, commit ee4e5c9).
- From 1.62 V, Q is valid once CLK has fallen after a read and keeps that word until the next
  read. On a read that changes it, no bit of Q moves by 10% of VDD from its old level within 1 ns
  of CLK rising (Timing, below), so a receiver may capture Q at the next rising edge if its hold
  time there is under 1 ns. The March C- controller captures Q that way.
- At 1.2 V with WA, on its 20 ns clock, Q is valid only by the next CLK rise, and at ss, 0 C it is
  still falling when CLK falls. In the function_assist deck at ss, 1.2 V, 0 C (whole macro,
  extracted array), run again with CLK and Q saved (commit 81cead0), times taken at VDD/2 from CLK
  rising at the pin: CLK fell at 10.26 ns, the bits of Q that fell crossed at 10.2 to 10.6 ns
  (interpolated between time points up to 0.5 ns apart) and those that rose by 8.6 ns. The bench
  samples Q at 17.8 ns and read no bit wrong at ss and fs (CI on bdf7e0b).
- With EN low, or with CLK stopped low, every wordline is low and the bitlines stay precharged. The
  standby figures assume TM low.
- SLEEP may be raised only with EN low, CLK low and TM low, and must be lowered at least t_wake
  (70 ns) before the next CLK rise. In sleep the inputs may sit at any level and draw no current,
  Q holds the last word read and every word keeps its data. After wake the macro starts in its
  precharge phase. The note Sleep mode describes the domains and the isolation.

## Timing

The benches run a 12 ns clock with CLK high for half the period, and apply every input 3 ns before
CLK rises. The control bench and tm_function move the inputs 0.6 ns after CLK rises, and those rows
pass at every corner. The datasheet therefore gives these values, which CI checks on every landing
("CI" is the run named under Results).
The least setup and hold come from the timing bench, which bisects the input edge against CLK on the
whole macro with the extracted array, from the pins through zm_sleep's input gates to the latches of
zm_ctrl (`make timing`, one run at each of ss, ff, fs and sf). The benches' 3 ns setup and 0.6 ns
hold passed in CI on commit bdf7e0b. Read access is taken on the whole macro with the extracted
array.

| parameter | value | ss, 1.62 V, 0 C | ff, 1.98 V, 70 C | run |
|---|---|---|---|---|
| clock period, min | 12 ns | 0 bits wrong at 12 ns | 0 bits wrong at 12 ns | CI, function |
| CLK high time, min | 6 ns | | | CI, function |
| input setup to CLK rising, min | 3 ns | least -0.03 ns | least -0.06 ns | `make timing`, commit ffa9bce |
| input hold after CLK rising, min | 0.6 ns | least 0.33 ns | least 0.22 ns | `make timing`, commit ffa9bce |
| CLK rising to Q valid, max | 6 ns | 2.99 ns | 1.47 ns | CI on commit bdf7e0b, access |
| SLEEP falling to CLK rising, min (t_wake) | 70 ns | 18.5 ns from SLEEP falling to VDDP, bitlines and isolation back | 9.6 ns | CI on commit bdf7e0b, retention (row t_wake at ss, at most 23.3 ns, a third of 70 ns) |
| CLK rising to the first move of Q on a read, min | 1 ns | 2.51 ns | 1.28 ns; 1.24 ns at 1.98 V, 0 C | CI on commit bdf7e0b, access (row q_first_move_ff_cold at 0 C) |

CLK to Q, t_wake and the first move of Q are from CI on bdf7e0b, with the control block that times
the sense amplifier from a copy of the wordline driver and cell, and WP ahead of the wordline.
`make timing` ran on commit ffa9bce, whose decks and circuits are those of bdf7e0b (its local
changes were documents). Setup and hold at every process that it ran, at the process's own supply
and temperature and at 1.2 V with WA rising (timing_assist, 20 ns clock, the Wordline assist
section):

| least value, ns | ss, 0 C | ff, 70 C | fs, 0 C | sf, 70 C |
|---|---|---|---|---|
| setup, 1.62 V (ss, fs) or 1.98 V (ff, sf) | -0.031 | -0.063 | -0.063 | -0.047 |
| hold, 1.62 V (ss, fs) or 1.98 V (ff, sf) | 0.328 | 0.219 | 0.344 | 0.234 |
| setup, 1.2 V, WA rising | 0.688 | -0.125 | -0.188 | 0.375 |
| hold, 1.2 V, WA rising | 0.891 | 0.578 | 0.969 | 0.688 |

The hold is longest at fs, 0.34 ns against the 0.6 ns asked. The bench before this one held the
control block, decoder and columns without zm_sleep's input gates, and gave -0.22 and -0.14 ns of
setup and 0.34 and 0.20 ns of hold at ss and ff on commit 6d25ffb.

The first move of Q is the earliest time at which any of the 16 outputs has moved 10% of VDD from
the word of the read before, in the access bench's two reads that flip every bit. In CI on bdf7e0b it
was 1.70 ns at tt, 2.03 ns at fs and 1.50 ns at sf as well. It was least at ff, 1.98 V, 0 C, and that
condition is a row of the sign-off. Shorter clock periods were not run. The setup and hold bisection covers the latched address, data and
TM bits (half of them rising and half falling; at 1.2 V WA rising in place of TM, since TM makes WA
ignored) and takes the least value that latches every one of them, to 16 ps. EN and WE stay high in
it, so their own setup and hold were not bisected.

![Read access at ss](access.png)

The ringing of about 50 mV on CLK and Q after their falling edges is numerical. It comes from the
trapezoidal rule at the access bench's 0.1 ns step limit, and Gear integration or a 10 ps step
removes it. The same step limit makes CLK to Q and the first move of Q 0.07 to 0.15 ns later than a
10 ps step gives at ss, 1.62 V, 0 C and at ff, 1.98 V, 0 C, so the timing table above is on the
safe side for CLK to Q and 0.07 ns high for the first move of Q (1.407 ns at ff, 1.98 V, 0 C). These
are reruns of the access deck of commit 06d1913 with ngspice (extracted array), listed in the note
Column periphery and row decoder, section Ringing in the access waveform.

## Test mode

TM high turns on a stack of five diode-connected PMOS that makes a tap VDD/5 below VDD. On
test-mode write cycles the wordline rises only to that tap, so the pass gates are weaker and a cell
whose write is weak does not flip. Reads keep the full wordline and normal timing.

| parameter | value |
|---|---|
| wordline drop VDD - WL during a test-mode write | 0.327 V (fs) to 0.411 V (sf), against 0.25 to 0.45 V |
| wait after TM rises before the first test-mode write | at least 3 us |
| test-mode write period (one write to the next) | at least 0.6 us |
| reads in test mode | every clock |
| test-mode stack current with TM high | 2.7 uA (sf, 1.62 V, 0 C) to 1.04 mA (fs, 1.98 V, 70 C) |

The wait and the write period are three times the limits of two sign-off rows judged at 1.62 V,
0 C for every process: settling after TM rises, at most 1.0 us, and recovery of the wordline supply
after a test-mode write, at most 0.2 us. The slowest case, sf at 1.62 V, 0 C, settled in 0.560 us
and recovered in 0.164 us. The stack current is least there (2.68 uA) and greatest at fs, 1.98 V,
70 C (1,036 uA, a recorded row). These figures are schematic, from `signoff sim
signoff/zebmar.toml tm_supply --corner sf` and `--corner fs` on commit 06d1913.

A tester uses it as follows:

1. Raise TM with EN low and wait at least 3 us. CLK may run, stay low or stay high during the
   wait, because the stack follows the TM pin and not the input latches.
2. Run March C- with TM high. Keep test-mode writes at least 0.6 us apart (EN low between them)
   while reads run at the clock rate.
3. Any read that returns a wrong word marks a cell that failed to write with the lowered wordline.
4. Lower TM. The macro is then back in normal mode.

With CLK parked high through the wait and started half a 12 ns cycle before the first test-mode
write, that write had a wordline drop of 0.335 V at sf, 1.62 V, 0 C (schematic row slice, tm_entry
on commit 06d1913).

What fails is a cell whose write trip with the test-mode wordline is at or below 0 V. A cell whose
two pass gates are weakened until its normal write trip is only 50 mV has a test-mode trip of
-0.236 V at tt, 1.62 V (model, CI) and was written 0 times in test mode on the transistors (row
tm_weak_written). A good cell at the test-mode trip's mean - 4 sigma (287 mV at tt, 1.62 V) is
still written.

The March C- controller (rtl/march_cm.sv, described in the March C- controller note) does this
sequence with a 20 ns tester clock by default. It waits 150 cycles after TM rises and keeps 30
cycles between test-mode writes. A test-mode March takes 2,538 cycles (50.8 us) and a normal one
161 cycles (3.2 us). It reports done, fail, and the address and lowest bit of the first failing read.

![Test-mode wordline level](tm_wordline.png)

## Wordline assist

WA high on a write lifts the selected wordline above VDD for the rest of the write. VWL is charged
to VDD through its header as usual, and once a replica row shows the wordline up, the header is
turned off with its gate taken to VWL and a 6 x 6 um MIM capacitor kicks VWL up. The pass gates
then write a cell that the plain wordline cannot. Reads keep the plain wordline, and TM high makes
WA ignored. WA is latched with WE; its setup and hold at 1.2 V are in the table below.

WA is for supplies from 1.2 to 1.5 V. The kick is a ratio of capacitances, so it grows with VDD,
and at 1.5 V VWL stays at or below 1.98 V, the specification's highest supply. Above 1.5 V WA must
be low. Writes with WA high at 1.2 V take a 20 ns clock period (CLK high 10 ns), because the
selected wordline, driven through a high-threshold PMOS, takes about 2 ns to reach half of VDD at
ss, 1.2 V, 0 C and the kick waits for it. The assist note (Wordline assist) describes the circuit.

| parameter | value | run |
|---|---|---|
| selected wordline above VDD, lowest from its peak after the kick to WLEN falling, 1.2 V, every process, 0 and 70 C | 0.190 V (sf, 0 C) to 0.300 V (ss, 70 C), against at least 0.1 V | CI on bdf7e0b, assist |
| VWL peak with WA high, 1.5 V, every process, 0 and 70 C | 1.893 V (ss, 0 C), against at most 1.98 V | CI on bdf7e0b, assist |
| checkerboard and inverse with WA high, ss and fs, 1.2 V, 0 C, 20 ns clock | 0 bits wrong | CI on bdf7e0b, function_assist |
| the same at 1.0 V, ss, 0 C | 256 bits wrong: WA does not reach 1.0 V | CI on bdf7e0b, function_assist |
| cell shifted to a -30 mV normal write trip, 1.2 V, 0 C | written on every assisted write at tt, ss, ff, fs and sf; never without WA at fs | CI on bdf7e0b, assist_screen |
| every cell written once over its complement with WA high, fs, 1.2 V, 0 C, two mismatch samples | 0 bits wrong | CI on bdf7e0b, write_mc_assist |
| energy, mean of a 16-bit read and write, WA high, tt, 1.2 V, 27 C, the costliest case of Results on a 20 ns clock | 2.19 pJ | CI on bdf7e0b, energy_assist |
| clock period with WA high at 1.2 V, min | 20 ns | function_assist and assist |
| input setup to CLK rising at 1.2 V, min | 3 ns; least 0.69 ns (ss, 0 C) with WA rising | `make timing` on ffa9bce, timing_assist |
| input hold after CLK rising at 1.2 V, min | 2 ns; least 0.97 ns (fs, 0 C) with WA rising | `make timing` on ffa9bce, timing_assist |

"CI on bdf7e0b" is `.ci/run` on a clean clone of that commit, which ended SIGNOFF PASS.

At 1.2 V the benches hold every input from 3 ns before CLK rises until 3 ns before the next rise.
The timing bench at 1.2 V with WA rising on the 20 ns clock (`make timing` on commit ffa9bce) needs
at least 0.69 ns of setup (ss, 0 C) and 0.97 ns of hold (fs, 0 C), so the 0.6 ns hold of the Timing
section holds only from 1.62 V. At 1.2 V the datasheet asks 3 ns of setup and 2 ns of hold, about
twice the least hold, as 0.6 ns is at the specified supplies. No row of CI moves the inputs 2 ns
after CLK at 1.2 V; the bisection is the only run behind that figure.

## Results

Every figure names its run and where it comes from: the model (the linear threshold-sensitivity
model, with nominal values and slopes simulated at that corner), the schematic, or the extracted
array with the schematic periphery. "CI" is `.ci/run` on a clean clone of commit bdf7e0b, in which
both sign-off configurations ended SIGNOFF PASS.

| figure | specification | value | source | run |
|---|---|---|---|---|
| checkerboard and inverse over all words, every corner | 0 bits wrong | 0 | extracted array | CI, function |
| the same at 1.5 V, ss, 0 C (stretch) | 0 bits wrong | 0 | extracted array | CI, function |
| read access, CLK to Q, ss, 1.62 V, 0 C | at most 6 ns | 2.99 ns | extracted array | CI, access |
| read SNM, mean - 4 sigma, worst corner and stored value, 1.62 V, 70 C | at least 50 mV | 203 mV (sf) | schematic cell, 200 samples a corner | CI, cell_mc |
| write trip, mean - 4 sigma, worst corner, 1.62 V, 0 and 70 C | at least 150 mV | 523 mV (fs, 0 C) | schematic cell, 200 samples a corner | CI, cell_mc |
| test-mode wordline drop, every corner | 0.25 to 0.45 V | 0.322 to 0.408 V | schematic row slice, extracted wire loads | CI, tm_level |
| test-mode write trip, mean - 4 sigma, tt, 1.62 V | above 0 mV | 289 mV | schematic cell on the test-mode supply, 200 samples | CI, tm_mc |
| cell weakened to a 50 mV normal trip, written in test mode, tt, 1.62 V | never | 0 writes | schematic column slice | CI, tm_screen |
| array standby current, ff, 1.98 V, 70 C | at most 1 uA | 0.0104 uA | extracted array | CI, leakage |
| array standby current, every process, 1.98 V, 70 C, 10 samples each | at most 1 uA | 0.0116 uA (ff) | extracted array | CI, leakage |
| energy, mean of a 16-bit read and a write, tt, 1.8 V, 27 C | at most 5 pJ | 4.79 pJ | extracted array | CI, energy |
| model read-SNM sigma against Monte Carlo, every corner | within 25% | 2.8% worst | model and schematic | CI, model and cell_mc |

The energy row is the costliest case. The read and the write each change all four address bits,
the write changes every D bit and flips every cell of its word, and the read changes every Q with
D held. Each Q drives a kit inv_1 with no wire. The figure counts the macro's VDD alone, from 3 ns
before CLK rises to the same point a cycle later, and the input buffers and Q loads run from their
own supplies.

The model's own figures of the cell rows are held to the same limits, so that a slip in the cell
netlist shows in the model as well. In CI the model gave a read SNM mean - 4 sigma of 204.5 mV (sf,
1.62 V, 70 C) against 203.1 mV from the Monte Carlo, and a write trip mean - 4 sigma of 524.2 mV
(fs, 1.62 V, 0 C) against 522.9 mV. A pull-down drawn at the pull-up's width, planted as a fault,
takes the model's read SNM mean - 4 sigma at sf, 1.62 V, 70 C to 30 mV (CI, the fault
pulldown_at_pullup_width).

### Standby and sleep current

With EN low and CLK stopped low the macro draws only leakage, and most of it is the periphery's:
the array's hvt pull-ups keep its own share near 0.01 uA. With SLEEP high the periphery's supply is
off and the macro draws about what the array does. Both figures count the macro's supply and every
input pin. The sleep mode is described in the note Sleep mode.

| process | EN low | asleep, inputs low | asleep, inputs high | array alone |
|---|---|---|---|---|
| tt | 0.380 uA | 0.0053 uA | 0.0054 uA | 0.0056 uA |
| ss | 0.054 uA | 0.0047 uA | 0.0048 uA | 0.0051 uA |
| ff | 3.06 uA | 0.0106 uA | 0.0107 uA | 0.0106 uA |
| fs | 1.34 uA | 0.0083 uA | 0.0083 uA | 0.0083 uA |
| sf | 0.104 uA | 0.0090 uA | 0.0092 uA | 0.0093 uA |

Every figure is at 1.98 V, 70 C, on signoff's continuous model set, without mismatch, with the
schematic periphery and the extracted array. The first three columns are the sleep bench
(`signoff sim signoff/zebmar.toml sleep --corner PROCESS --at vdd=1.98 --at temp=70`), which
starts from a stored word in every row and a defined output latch, holds EN, CLK, WE and TM low
with half the address and data pins high for 20 us, then raises SLEEP with every input low for
20 us and every input high for 20 us. Each figure is the mean over the last 1 us of its phase; the
EN-low figure agrees with the 1 us before it within 1% (row macro_standby_settled), and the sleep
figures no longer rise (row sleep_current_settled). A pin held high counts its whole current, and a
pin held low only returns current already drawn from VDD, so the pins count as their power over VDD.
The array figures are the extracted array alone, from the leakage bench (`signoff sim
signoff/zebmar.toml leakage --corner PROCESS --at vdd=1.98 --at temp=70 --samples 0`, commit
7ab01eb; the array has not changed since). The first three columns are CI on commit bdf7e0b (rows
macro_standby, sleep_current_inputs_low and sleep_current_inputs_high). With EN low the macro misses
the 1 uA target at ff and fs, where on commit 2307172 the control block's standard-threshold
devices set it (the sizing note, Periphery threshold for standby). At ff the sleep bench gave
2.86 uA with EN low on 2307172, 2.94 uA on a8e926f (the low-supply control block), 3.38 uA on
1afcc9e (with the wordline assist's logic), 3.20 uA on a099f9b, whose input latches lost 18
unread buffers, and 3.06 uA on bdf7e0b, whose write drivers, predecoder and output latches are
smaller (`signoff sim signoff/zebmar.toml sleep --corner ff --at vdd=1.98 --at temp=70` on each
commit, and CI on bdf7e0b). Asleep it draws 0.011 uA at most, against the
0.1 uA bound and the 0.05 uA target, and the array is most of it.

The kit's binned model set, which most users load, leaks far more at the fast-PMOS corners. `make
binned` reruns the sleep bench at fs and ff with the binned set's library call in place of
signoff's:

| process | set | EN low | asleep, inputs low | asleep, inputs high | array's share asleep |
|---|---|---|---|---|---|
| fs | binned | 21.6 uA | 0.265 uA | 0.266 uA | 0.253 uA |
| fs | continuous | 1.26 uA | 0.0082 uA | 0.0083 uA | 0.0072 uA |
| ff | binned | 7.11 uA | 0.0559 uA | 0.0562 uA | 0.0516 uA |
| ff | continuous | 2.86 uA | 0.0109 uA | 0.0110 uA | 0.0094 uA |

These are `make binned` on commit 2307172 (the sleep bench, schematic periphery, extracted array,
1.98 V, 70 C). Under the binned set the macro asleep meets 0.1 uA at ff but not at fs, where the
array's own hvt pull-ups draw 0.253 uA: the binned set's fs section gives that PMOS a threshold
near 0.27 V. The header and the always-on gates were chosen to hold under both sets, and asleep
they add 0.013 uA at fs under the binned set, most of it the output latches.

### Screening a population

`make population` simulates the model bench at each corner's own supply and temperature and at tt,
1.62 V, draws 1,000 model macros at each (every cell's six threshold shifts from a fixed seed and the
kit's sigma per device), and runs each through the full March C- in test mode with the solid
background. It then plants one weak cell at a seeded address and bit in the same macro and runs it
again in test mode and in normal mode. The run on commit 6a8e944 gave:

| corner | supply | temperature | macros | good macros failed | weak cells escaped | weak cells reported elsewhere | weak macros failed in normal mode |
|---|---|---|---|---|---|---|---|
| tt | 1.8 V | 27 C | 1,000 | 0 | 0 | 0 | 0 |
| ss | 1.62 V | 0 C | 1,000 | 0 | 0 | 0 | 0 |
| ff | 1.98 V | 70 C | 1,000 | 0 | 0 | 0 | 0 |
| fs | 1.62 V | 0 C | 1,000 | 0 | 0 | 0 | 0 |
| sf | 1.98 V | 70 C | 1,000 | 0 | 0 | 0 | 0 |
| tt | 1.62 V | 27 C | 1,000 | 0 | 0 | 0 | 0 |

No run broke a timing rule of this datasheet. These are model figures. The transistors show the
screen on short write-read sequences (tm_screen and tm_function).

### Cell margins

The butterfly curves below are those of the schematic cell at sf, 1.62 V, 70 C with 30 mismatch
samples. The histograms are 200 Monte Carlo samples against the model's normal distribution at the
same corner.

![Butterfly curves](butterfly.png)

![Read SNM against the model](snm_hist.png)

![Write trip against the model](wtrip_hist.png)

## Area

| part | area | source |
|---|---|---|
| bitcell | 4.65 x 1.32 um (6.14 um2) | drawn |
| 16 x 16 array with three tap rows | 74.4 x 25.0 um (1,871.5 um2) | drawn, CI (zm_array.area_um2) |
| periphery | not drawn | |
| March C- controller, sky130hd | 3,519.6 um2 of cells (353 cells), 93.9 x 93.9 um die | stock OpenROAD flow, `make flow` on commit a205738 |

![Array layout](layout.png)

## Limits of this datasheet

- The periphery is not drawn, so its wiring and the macro's total area are not known. The bitline
  and wordline loads in the benches come from the extracted array, and the control wires are an
  estimate.
- The clock period and the input setup and hold at 1.62 to 1.98 V are the values that every bench
  applies and CI checks. The least setup and hold were measured at ss, ff, fs and sf, not at tt, and
  the 2 ns hold at 1.2 V rests on the bisection alone.
- Noise is not simulated, because ngspice's devices are silent in transient.
