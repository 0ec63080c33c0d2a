# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that showed them.

## Wordline enabled before the precharge was off
- Seen: a scratch transient of zm_ctrl at tt with 100 fF on PREB put WLEN's rise 70 ps ahead of PREB's.
- Cause: the four-stage non-overlap delay was shorter than the PREB path with its buffer and load.
- Fix: six stages of l = 0.3 um inverters, which leave 0.3 ns between PREB and WLEN at tt.

## Sense delay three times too long
- Seen: the same run gave 2.06 ns from WLEN to SAE at tt against a plan of about 0.6 ns.
- Cause: the delay chain used l = 0.8 um inverters.
- Fix: l = 0.35 um, which gives 0.72 ns at tt.

## Input latches open in the wrong phase
- Seen: in tm_level at ss, TML stayed low after TM rose while CLK was idle low, so the test-mode stack
  started only at the first clock. The function bench passed, because its inputs hold through the
  CLK-high phase.
- Cause: the OPEN buffer in zm_ctrl had one inverter too many, so the latches were transparent while
  HOLD was high.
- Fix: OPEN is now the inverse of HOLD. tm_function_tt, with inputs that move just after CLK rises,
  guards this.

## Test-mode stack sized at the wrong corner
- Seen: a 66 um stack gave 2.2 uA at ss, 1.62 V, 0 C but 0.82 uA at sf, 1.62 V, 0 C (tm_supply), where
  it took 1.8 us to settle and 0.41 us to recover after a write.
- Cause: this kit's sf section gives the lvt PMOS less current than ss does, so ss is not the
  binding corner for the stack.
- Fix: 162 um per diode and a 20 um foot. The current, settling and recovery rows now run at 1.62 V,
  0 C at every process corner.

## DC sweeps lost the cell state
- Seen: in a deck with several cells, the test-mode trip read 0.53 V instead of 0.23 V, with
  sensitivities up to 155 mV per sigma, and a written cell flipped back in tm_mc.
- Cause: the DC sweep of a bistable cell under the simulator's HSPICE compatibility mode fails to
  converge from the previous point and restarts from a fresh operating point, which can put a cell
  in the other state before its trip.
- Fix: the write trips are taken on slow transient ramps from an .ic start, in the model, cell_mc
  and tm_mc. A ramp agrees with a DC fold within 0.05 mV at tt.

## Write trip read 35 mV low on one sample
- Seen: cell_mc at sf, 0 C, seed 8 gave wtrip_w1 35 mV below the model's prediction for that
  sample's own thresholds.
- Cause: the trip was taken where the flipping node crossed VDD/2, and this cell lingered near VDD/2
  for about 150 ns after the flip began.
- Fix: the trip is taken where the node that held 0 passes 0.35 VDD. All 20 samples at sf, 0 C then
  matched their predictions within 1.8 mV.

## Sense-amplifier offset moved by its output load
- Seen: in sa_mc at tt, with SO and SOB taken straight from the latch nodes, 1 fF more on SO moved
  the offset by -57 mV, and 10 fF made the plus and minus 0.25 V inputs read wrong.
- Cause: both latch nodes start at VDD and share their discharge with whatever hangs on them, so an
  unequal load decides the latch.
- Fix: NAND(SB, SAE) and NAND(S, SAE) output gates keep the load off the latch (1 fF now moves the
  offset by 1.8 mV). Their own mismatch raised the offset sigma from 15.3 to 18.2 mV, so the gates were
  made small and the NMOS latch pair widened from 1 to 2 um, which gives 10.7 mV over 200 samples.

## Weak-cell search of the model out of range at 1.98 V
- Seen: `make crossings` on commit a4679f2 stopped the model bench at ss, 1.98 V, 0 C and at sf,
  1.98 V, 0 and 70 C with "the pass-gate grid does not bracket a 50 mV normal write trip", so none of
  its rows was measured there. At ss, 1.98 V, 0 C the normal trip was still 51.3 mV at the last step.
- Cause: the pass-gate shift grid ends at 0.80 V. With the slow PMOS sections at 1.98 V the nominal
  trip is 0.88 to 0.96 V, and the weak cell needs a shift of 0.80 to 0.89 V.
- Fix: the grid runs to 1.20 V, and the row model_weak_cell_tm_margin_sf_high holds the case at sf,
  1.98 V, 0 C. Every model row was then met at the three crossings.

## Gate contact too close to the pull-up diffusion
- Seen: the first GDS of the array passed the kit's KLayout deck but Magic's full rules gave 1,792 errors
  of "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)" (`signoff run
  signoff/zm_array.toml --only drc,lvs`).
- Cause: the inverter-input contact between the N and P strips was placed 0.19 um from both
  diffusions, which is the rule to N diffusion only.
- Fix: the P strips moved 0.045 um away from the contact and the cell grew from 4.56 to 4.65 um
  along the wordline, so the pull-up gates still keep their poly spacing at the centre.

## Test-mode tap recovery too slow on the drawn wordline
- Seen: with the bitline and wordline loads taken from the extraction of the drawn array (wordline
  27.4 fF against the 7.2 fF estimate), `signoff sim signoff/zebmar.toml tm_supply --corner sf`
  missed `tm_recover` at 1.62 V, 0 C: 0.204 us against at most 0.2 us. The row's charge had grown
  to 117 fC at that point and 142 fC at sf's own 1.98 V.
- Cause: the tap recovers through the small-signal conductance of the stack's top diode, which in
  weak inversion is its current over n kT/q, and 54 fingers gave only 2.0 uA at sf, 1.62 V, 0 C.
  A larger reservoir would not help: the droop falls, but the time constant grows with it.
- Fix: 72 fingers in each stack device (W 216 um) and the foot switch widened from 20 to 27 um.
  The same run gives 2.68 uA, recovery 0.154 us and settling 0.560 us; the largest stack current
  is 1.04 mA at fs, 1.98 V, 70 C.

## Output latches at their metastable point in the sleep bench
- Seen: the first sleep bench at tt, 1.98 V, 70 C drew 794 uA from the output latches' supply with
  every input low (`signoff sim signoff/zebmar.toml sleep`, commit 49f5a24).
- Cause: the operating point left the 16 cross-coupled latches of zm_dout at their symmetric point.
- Fix: the sleep bench gives every output latch and every cell a defined level by .ic and starts from
  them (uic). The standby bench writes every word and reads one for the same reason.

## Sleep current that did not settle
- Seen: with 100 ns steps the sleep bench's supply current differed by 13.8% between two 1 us windows
  at ff, 1.98 V, 70 C, and the array's supply alternated between +26 uA and -26 uA from one time
  point to the next around a 9 nA mean (same bench, commit 0aaf742).
- Cause: the trapezoidal rule rings from step to step on the stiff supply nodes at long steps.
- Fix: Gear integration in the sleep, retention and sleep_abort benches. The windows then agree
  within 0.01%.

## Header drop over 30 mV
- Seen: 30.7 mV of drop on VDDP during a read at ss, 1.62 V, 0 C with a header of 72 fingers of 5 um
  at l = 0.25 um (`signoff sim signoff/zebmar.toml access --corner ss`, commit 0aaf742), against the
  30 mV target. With 60 fingers at l = 0.15 um it had been 28.3 mV.
- Cause: l = 0.25 um, chosen for the binned models' leakage, has 1.5 times the on-resistance per um.
- Fix: 96 fingers (480 um).

## Words read wrong after sleep at ss
- Seen: retention read 56 of 256 bits wrong at ss, 1.62 V, 0 C, and sleep_abort 73 (commit 0aaf742:
  0.42 um wordline clamps, AWAKE straight from the power-good gate, trapezoidal rule with 2 ns steps
  in sleep, and an operating point at the start).
- Cause: not isolated by a run. A wordline raised while VDDP ramps, or the trapezoidal rule's ringing
  over the long steps in sleep, can each disturb cells. Finding the operating point of these decks
  also took several minutes.
- Fix: 2 um wordline clamps, AWAKE held back by a slow chain until the periphery has settled, Gear
  integration, and a start from .ic with uic. A wake from the collapsed state at ss, 1.62 V, 0 C then
  flipped no cell and raised no wordline above 8 mV, and retention and sleep_abort read 0 bits
  wrong at ss (commit f3d370f).

## zm_sleep's supply left open in the macro netlist
- Seen: with bitline clamps added, zm_sleep's instance in the macro had 101 ports, and in the
  retention deck its VDD sat near 0 V while the macro's VDD was at 1.62 V: the SLEEP inverter's
  PMOS had 24 mV across it, the header stayed off and every read after wake was wrong. The same
  instance with a zero-volt source between the two VDD nets worked.
- Cause: not found in ngspice. The probe netlist, which names zm_sleep's supply VDDS, worked.
- Fix: the bitline clamps were taken out, which the settled sleep current no longer needed, and the
  instance is back to 69 ports.

## Boost plate of the wrong polarity
- Seen: the first assisted write at tt, 1.2 V kicked VWL down to 0.96 V and the wordline with it
  (`signoff sim signoff/zebmar.toml assist --corner tt --at vdd=1.2`, first cut of zm_vwl).
- Cause: the plate driver had one inverter too many, so the plate fell when it should rise.
- Fix: the plate is the NAND's output through one inverter.

## Kick after the wordline had ended at ss, 1.2 V
- Seen: at ss, 1.2 V, 0 C the plate rose 0.2 ns after WLEN had fallen, so no write was boosted
  (same bench, second cut).
- Cause: the chain from WLEN to the kick took 6 ns: a skewed detector on the replica wordline, two
  inverters between each step, a header gate (HOFF) pulled up by a 1.68 um PMOS from a VG that
  sagged, and two more inverters after HOFF. The replica wordline was also lighter than half a real
  one.
- Fix: a plain inverter as detector, the header off from D1, the plate one gate after HOFF is seen
  high, a 3.36 um HOFF pull-up and an 8 um VDD switch on VG, a replica of 16 formed pass-gate
  channels, and an 8 um plate driver. The kick then came 4 ns after WLEN at ss, 1.2 V, 0 C.

## VWL drained by the header gate
- Seen: VG, and with it VWL, sagged by about 0.1 V at tt, 1.2 V when the header was turned off with
  VG already switched to VWL.
- Cause: the header's gate, about 30 fC at 1.2 V, was charged from the rail it was meant to hold.
- Fix: VG stays on VDD until HOFF is seen high, and only then follows VWL.

## Boost window of half a nanosecond at ss, 1.2 V on a 12 ns clock
- Seen: with the low-supply control timing, an assisted write at ss, 1.2 V, 0 C had 0.5 ns between
  the kick and WLEN falling, and the lowest wordline level could not be read.
- Cause: the selected wordline takes 2 ns to reach half of VDD there, because the 6 um hvt driver
  has about 0.2 V of overdrive at 1.2 V, 0 C, and the kick waits for it. On a 12 ns clock the
  CLK-high phase leaves no room for the kick and the write.
- First fix tried: an assisted write kept CLKI high past CLK falling until a write time after the
  kick. The extension reached 3.6 ns past CLK falling, the input latches were then open for only
  2.2 ns, and the hvt input gate of zm_sleep could not turn an address latch over in that time, so
  the next word was written to the old address. It was taken out.
- Fix: assisted writes at 1.2 V take a 20 ns clock (10 ns high), which the datasheet gives. The
  kick then comes 4.6 ns before WLEN falls at ss, 1.2 V, 0 C.

## Periphery too slow below 1.3 V
- Seen: `signoff sim signoff/zebmar.toml function --corner ss --at vdd=1.2 --at temp=0` on commit
  75ecfb7 read 256 of 512 bits wrong, and 0 at 1.3 V. In a four-cycle scratch deck of the whole macro
  at the same condition, CLKB rose 3.2 ns after CLKA, just as CLK fell, so LE never opened, SAE fired
  in the CLK-low phase and HOLD stayed high until after the next CLK rise. Q never left its
  power-up level.
- Cause: the non-overlap and sense delays were chains of l = 0.3 and 0.35 um inverters, whose PMOS
  threshold is 0.94 to 0.96 V at ss, 0 C against 0.74 V at 0.15 um. From 1.62 to 1.2 V they slowed
  by 3.1 and 3.2 times, while a cell's 100 mV of bitline split slowed by 2.1 times (Zebmar, Results, Control
  timing and the lowest supply, gives the table). CLKA and CLKB also fell through the same chains, so HOLD, the precharge and the input
  latches waited a second pass of both after CLK fell.
- Fix: the wordline enable waits for PREB itself, and SAE is timed by a copy of the wordline driver
  and of the cell on a half-size bitline, so both follow what they wait for at any supply. CLKB and
  the precharge are released a few gates after CLK falls, and LE closes when the copy bitline is
  precharged, four gates ahead of SAE (commit a8e926f).

## Sense enable ahead of the bitline split at fs, 1.2 V
- Seen: with SAE timed by the copy of the wordline driver alone, a five-cycle scratch deck of the
  whole macro (two writes, three reads) read a word back as the word before at fs, 1.2 V, 0 C. The
  latch nodes of the sense amplifier were 30 mV apart when SAE crossed VDD/2 (rerun at a 50 ps step
  limit), and at the benches' 0.5 ns limit the latch resolved the wrong way.
- Cause: fs has fast PMOS and slow NMOS, so the copy's hvt pull-up ran ahead of the cells' read
  current, and the PMOS isolation stops passing the falling bitline once SAE is half way up.
- Fix: the copy of the driver drives a copy of the cell, and CLKB waits for its bitline. The same
  deck then put 0.19 V or more between the latch nodes at SAE at fs and ss, 1.2 V.

## Output latch left half written at ss, 1.2 V
- Seen: with LE closing two gates after CLK fell and four inverters between SAE and LE, the scratch
  deck at ss, 1.2 V, 0 C left Q at 0.83 V on a read. LE was open for 0.95 ns.
- Cause: zm_dout's input stage raises X through two series hvt PMOS of 1 um, which at ss, 1.2 V
  have about 0.23 V of overdrive and took 1.25 ns after LE rose.
- Fix: LE closes when the copy bitline is precharged again, and CLKB waits two more gates so that
  SAE still falls four gates after LE. SAE to LE is two inverters, as q_first_move_ff_cold allows.
  LE then stayed open 2.2 ns and X flipped 0.8 ns before it closed.

## Energy over 5 pJ
- Seen: `signoff sim signoff/zebmar.toml energy --corner tt` gave 5.041 to 5.047 pJ on the first
  versions of the copy (an eighth of a row's load, CLKB from a NAND with 1.68 um PMOS).
- Cause: the copy of the wordline and cell, the four inverters that delay CLKB's fall and the
  write-time gates add about as much switched capacitance as the two long chains took away, and
  the bench's 0.1 ns step limit moves the figure by up to 0.065 pJ between netlists whose waveforms
  differ by tens of ps (the same deck at a 20 ps limit gave 4.976 pJ where the 0.1 ns limit gave
  5.041 pJ).
- Fix: the copy at a fourteenth of a row's load, the minimum NAND for CLKB, and the write-time gates
  held still on reads. The row then gave 4.945 pJ (commit a8e926f).

## Normal writes too short for the test-mode screen's weak cell
- Seen: `.ci/run` on ca2b9bd failed tm_weak_normal_written: the screen's weak cell (normal write
  trip 50 mV) kept its 0 through a normal write of 1 at tt, 1.62 V (Q at 2 nV after the write).
- Cause: the low-supply control (a8e926f) ends a write's wordline four gates after CLKB, so at tt,
  1.62 V the selected wordline stood at its full level for about 0.6 ns. A rerun of the screen deck
  with the write wordline held until CLK fell showed the weak cell crossing half way 0.84 ns after
  its wordline rose. The design review's R3 asks that the weak cell take a normal write, so that
  only test mode fails it.
- Fix: SW2 in the write-time chain rises through an always-on PMOS of l = 2 um, which ends a write
  about 1 ns later (1.3 ns from CLKB to SWX at tt, 1.62 V in a deck of the chain alone, against
  0.24 ns before; 0.63 ns at ff, 1.98 V, 0 C). The written wordline then stayed above VDD/2 for
  1.98 ns, against about 0.85 ns before, the weak cell crossed VDD/2 0.77 ns after its wordline rose,
  and the screen read 0 misses (commit ee4e5c9).

## Energy over 5 pJ with the longer write
- Seen: with the longer write alone, `signoff sim signoff/zebmar.toml energy --corner tt` gave
  5.020 pJ (write 5.176 pJ, read 4.864 pJ; 5.087 and 4.864 pJ before). A write held until CLK
  fell gave 5.001 pJ in a rerun of the same deck, and the new chain with a 0.15 um PMOS 5.002 pJ.
- Cause: seen in the rerun, not separated further: the written columns' low bitlines stood at 16 mV
  when the precharge began, against 111 mV after the short write, and the precharge makes that up
  from VDD; the slow SW2 edge also draws a little through SW3. The row had 0.5% of margin.
- Fix: the latches of EN, WA and the 16 data inputs lose their complement buffers, which nothing
  read and which switched with every data change (ctrl_latchq). The row then gave 4.935 pJ
  (write 5.008 pJ, read 4.861 pJ, commit ee4e5c9).

## Planted fault pulldown_at_pullup_width not caught
- Seen: `.ci/run` on ca2b9bd: the fault's model runs at ss and fs, 1.62 V, 70 C stopped with "a
  write cell did not start in its defined state", so signoff counted no item going from pass to
  fail.
- Cause: since b4fa379 the sensitivity model also ran its boosted writes (wordline at VDD times
  1 + 0.1/1.2) at 1.62 V. With the pull-down at half width, the boosted wordline's read disturb
  flipped those cells before the ramp began.
- Fix: the boosted writes run only below 1.55 V, as in cell_mc, since the assist serves supplies up
  to 1.5 V. Under the fault the model then gave read SNM mean - 4 sigma of 30 mV at sf and 93 mV at
  ss, 1.62 V, 70 C (`signoff sim ... model` on a copy with the patch applied).

## Energy over 5 pJ for the costliest write and read
- Seen: the energy deck measured a write and a read at one address, so the address pins, their
  latches and the predecoders never switched in them, and its 0.1 ns step limit read low. With the
  measured write moving all four address bits and every D bit and flipping every cell of its word,
  and the measured read moving all four address bits and every Q with D held,
  `signoff sim signoff/zebmar.toml energy --corner tt` gave 5.396 pJ (write 5.431, read 5.362) on
  the circuits of commit 2ec5b72.
- Cause: a scratch copy of that deck with an ammeter on each block's supply gave, write and read,
  zm_ctrl 2.09 and 2.04 pJ, zm_pre 1.11 and 1.40, zm_wdrv 1.04 and 0, zm_dout 0 and 0.81, zm_sa
  0.07 and 0.39, zm_rowdec 0.34 and 0.36, zm_vwl with the wordline 0.27 and 0.26, the array 0.24 and
  0, and zm_sleep's own gates 0.28 and 0.10. Most of zm_wdrv's share was its pull-up holding the far
  bitline while the cell, opened together with WP, pulled it down until it flipped. WLEN drove 40 um
  of row-NAND gate every cycle, A0 and A1 swung two predecode lines on every change, WP drove 120 um
  of write-driver gate, and the PREB chain charged nearly as much of its own gate and drain as the
  precharge gates.
- Attempts, each a scratch copy of the deck at tt with a 0.1 ns step limit:
  1. A write driver whose two sides share one WP foot and one WPB head, with the data devices next
     to the bitline: 5.445 pJ, higher, because the shared nodes hang on a bitline in every access.
     Left out.
  2. WP from WLENB two gates ahead of the wordline: write 5.134 pJ against 5.434. With 2 um stacks,
     a minimum WPB inverter and a Q driver of half the width, 5.098 pJ.
  3. Then WLEN in the A1 A0 predecoder with row NAND2 gates (4.889 pJ), the PREB chain tapered
     (4.865 pJ) and 0.5 um input PMOS in the output latch (4.819 pJ).
- Fix: the changes of attempts 2 and 3, with the assist's replica row taken through the same
  predecode stage. `signoff sim signoff/zebmar.toml energy --corner tt` then gave 4.800 pJ (write
  4.698, read 4.902) with the 0.1 ns step limit on the circuits of commit bdf7e0b. The deck's step
  limit is now 0.05 ns, where CI on bdf7e0b gave 4.789 pJ (write 4.683, read 4.895), and 0.025 ns
  gave 4.785 pJ (`make energy_step`). The smallest bitline split at SAE fell from 1.079 V (CI on
  a099f9b) to 0.808 V (CI on bdf7e0b), both at fs; no run separated the cause.

## Array-edge substrate taps not enclosed by psdm
- Seen: a KLayout check of the GDS of commit bafc1c6, made outside the project, gave 6 places under
  the kit's 0.125 um enclosure of a tap by psdm (named psd.5a there, psd.5b in the kit's rules), at
  x = 0 and x = 74.4 um in each of the three tap rows. A one-off KLayout region check here found the
  same 6. `signoff run signoff/zm_array.toml` had passed, because the kit's KLayout deck has no
  rule for the enclosure and Magic's full rules check it only across a butted junction.
- Cause: each tap cell's psdm ended at the column edge, where its substrate tap ends too. Inside
  the array the next column's psdm covers that edge; on the array's outer edges nothing did.
- Fix: psdm encloses each substrate tap by 0.125 um on every side, past the column edge too
  (commit 06d2a9f). The same check then found none, and the extraction was the same netlist.
