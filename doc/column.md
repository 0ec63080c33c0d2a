# Column periphery and row decoder

Every column of the macro has its own precharge (`zm_pre`), write driver (`zm_wdrv`), sense amplifier
(`zm_sa`) and output latch (`zm_dout`) on its bitline pair. One static NAND decoder (`zm_rowdec`)
selects the row. All devices are `nfet_01v8` and `pfet_01v8` with junction areas from the layout plan,
and every gate is built from our own transistors.

## Blocks

| block | ports | function |
|---|---|---|
| zm_pre | BL BLB PREB VDD | two precharge PMOS and an equaliser, on while PREB is low |
| zm_wdrv | D WP BL BLB VDD VSS | two tristate inverters, BL driven to D and BLB to not D while WP is high, high impedance otherwise |
| zm_sa | BL BLB SAE SO SOB VDD VSS | PMOS isolation, cross-coupled latch with an NMOS foot, NAND output gates |
| zm_dout | SO SOB LE Q VDD VSS | differential latch, transparent while LE is high, and the Q driver |
| zm_rowdec | A0..A3 A0B..A3B WLEN SEL0B..SEL15B VDD VSS | two 2-to-4 predecoders (A1 A0 with WLEN, and A3 A2) and a NAND2 per row |

SELnB is low only for row n = 8 A3 + 4 A2 + 2 A1 + A0 while WLEN is high. SO is high when BL was
higher than BLB at SAE, which is a read of Q = 1, and Q follows SO.

## Sizes

All lengths are 0.15 um unless given.

| block | devices | W (um) | reason |
|---|---|---|---|
| zm_pre | precharge PMOS, two | 0.8 | a fully discharged pair is back within 50 mV of VDD in 0.47 ns at ss (2 ns allowed) |
| zm_pre | equaliser PMOS | 0.42 | only trims the last few mV between the lines |
| zm_wdrv | pull-down stacks, two NMOS each | 2 | WP leads the wordline, and the low bitline is at 10% of VDD 0.19 ns after WP at ss |
| zm_wdrv | pull-up stacks, two PMOS each | 1 | only hold the far line, which starts precharged |
| zm_wdrv | D inverter / WP inverter | 0.5 N, 1 P / 0.42 N, 0.84 P | each loads two stack gates |
| zm_sa | isolation PMOS | 1 | latch nodes follow the bitlines within tens of ps |
| zm_sa | latch NMOS pair, l 0.3 | 2 | sets the offset, sigma 10.7 mV at tt |
| zm_sa | latch PMOS pair, l 0.3 | 1 | starts off and only restores the winning node |
| zm_sa | foot NMOS | 2 | twice the W/L of a pair device |
| zm_sa | output NAND gates | 0.5 N / 0.42 P | small, because their mismatch and kick reach the latch nodes |
| zm_dout | input tristate inverters | 0.5 N / 0.5 P | both sense outputs see the same load, and LEB and SOI swing on every read |
| zm_dout | keepers | 0.42 | off while the inputs write the pair |
| zm_dout | Q driver | 0.5 N / 1.5 P | kit inv_1 and 10 fF of wire, LE to Q within 0.60 ns at ss |
| zm_rowdec | A1 A0 predecode NAND3 with WLEN | 1.5 N / 1 P | WLEN drives four of these instead of sixteen row NANDs |
| zm_rowdec | A3 A2 predecode NAND2 | 1 | drives one inverter |
| zm_rowdec | predecode inverter | 1 N / 2 P | drives four row NANDs |
| zm_rowdec | row NAND2, NMOS stack | 1 | as strong as a stack of three at 1.5 um |
| zm_rowdec | row NAND2, PMOS | 1 | only ends the wordline pulse |

## Operation

A read starts with PREB rising. The selected wordline pulls one bitline down, and the isolation PMOS
pass both lines to the latch nodes S and SB. With the cell sizes of the cell sizing note the lines are
at least 0.81 V apart at SAE (fs, the least of the five corners, CI on commit bdf7e0b). SAE rising turns the isolation off and the foot on, and the latch
resolves. The output gates are NAND(SB, SAE) and NAND(S, SAE), so SO and SOB are both high while SAE
is low, both can dip as SAE rises, and the losing side stays low once the latch has decided.

The low bitline of a read ends below ground. The cell takes it on to 0 V after SAE, and it then
floats with the precharge, the isolation PMOS and the write driver all off. The falling wordline
couples it through the pass gate's gate overlap to 60 mV below ground, and it stays there until PREB
falls, 2.3 ns after CLK falls at ss. Its lowest point is -65.5 mV. In the same way the pair rises
about 30 mV above VDD when PREB rises at the start of the read. At 65 mV the bitline junctions and
the unselected pass gates conduct only leakage, and a pass gate whose cell holds 0 on that side only
pulls the 0 node lower. These figures are from the access bench's fourth cycle at ss, 1.62 V, 0 C on
the extracted array, run again with BL1, WL15, SAE and PREB saved, on the deck of commit 69d6e23.
On commit bdf7e0b the reads of the same deck ended between -57 mV (fs) and -81 mV (sf) (the scratch
copy under Measured delays, columns 0 and 1).
The function rows, which read 0 bits wrong at every corner, have the same excursion on every read.

LE should rise only after the latch has decided, at least the sense delay below after SAE, or Q
glitches before it settles. LE falls first at the end of the cycle. When SAE falls later, SO and SOB
both return high, so the output latch must be closed by then, and the control block orders the edges
that way. Q then holds until the next read, through write cycles as well.

A write drives BL to D and BLB to not D while WP is high. The WP device of each stack sits next to the
bitline, so the stack's inner node is already at the rail when WP rises. WP rises 0.13 to 0.26 ns
before the wordline, so the low bitline is nearly down when the pass gates open and the cell flips
0.12 to 0.22 ns after its wordline crosses VDD/2. The cell still reads onto the far line for that
time, which dips to 1.40 V at ss before the pull-up and the flip restore it. A wordline that rose
with WP kept the far line low for longer, and its pull-up fought the cell until the flip, which cost
about 0.3 pJ a write at tt. WP falls 0.14 to 0.21 ns before the wordline, and the bitlines hold
their levels while it is still high.

The decoder takes true and complement addresses. WLEN enters the A1 A0 predecoder, so it drives four
NAND3 gates, only the selected PA line pulses, and A0 and A1 moving between accesses leave the PA
lines low. The PA pulse arrives last and drives the NMOS next to the output of each row NAND2. An
address that moves while WLEN is high can select two rows for a moment, so the control block latches
the address for the whole CLK-high phase.

## Loads on the control signals

Gate width that each control signal sees, in um of channel width at l 0.15.

| signal | per column | whole macro |
|---|---|---|
| PREB | 2.0 (PMOS) | 32 |
| WP | 5.3 | 84 |
| SAE | 5.8 | 93 |
| LE | 2.7 | 43 |
| D (each bit) | 4.5 | |
| WLEN | | 12.5, with the assist replica |
| A0, A1 and their complements, each | | 5 |
| A2, A3 and their complements, each | | 4 |

## Measured delays

The delays come from the whole macro: the access deck of commit bdf7e0b (extracted array,
schematic periphery), run with `ngspice -b` in the run folder of `signoff sim signoff/zebmar.toml
access --corner ss`, with the kit sections, temperature and supply of each corner put in, and with
WP, WLEN, PREB, LE, SAE, WL15, SEL15B, both lines of columns 0 and 1, the cells of row 15 in those
columns and Q0 and Q1 saved. The writes are cycle 4 (row 15 flips in every bit, a 0 in column 0 and
a 1 in column 1) and the reads cycles 3 and 7, where every Q changes. Times are between 50% points
unless given. That deck is a scratch copy and is not kept in the repository.

| figure | tt | ss | fs | ff | sf |
|---|---|---|---|---|---|
| WP rising to the wordline rising (ns) | 0.15 | 0.26 | 0.18 | 0.13 | 0.14 |
| WP rising to the low bitline at 10% of VDD (ns) | 0.14 | 0.19 | 0.18 | 0.12 | 0.12 |
| wordline rising to cell flip, write 1 and write 0 (ns) | 0.15 | 0.22 | 0.19 | 0.13 | 0.12 |
| far bitline minimum during a write (V) | 1.52 | 1.40 | 1.46 | 1.65 | 1.62 |
| WP falling ahead of the wordline falling (ns) | 0.16 | 0.21 | 0.18 | 0.14 | 0.16 |
| PREB falling to every line within 50 mV of VDD, after a read (ns) | 0.70 | 1.03 | 0.80 | 0.59 | 0.67 |
| the same after a write (ns) | 0.61 | 0.77 | 0.63 | 0.50 | 0.60 |
| wordline at VDD/2 to a 100 mV split on a read (ns) | 0.03 | 0.07 | 0.07 | 0.01 | 0.01 |
| LE to Q, rising / falling (ns) | 0.11 / 0.33 | 0.18 / 0.60 | 0.15 / 0.41 | 0.09 / 0.23 | 0.10 / 0.29 |
| WLEN rising to SEL15B falling (ns) | 0.16 | 0.24 | 0.21 | 0.12 | 0.14 |
| WLEN falling to SEL15B rising (ns) | 0.24 | 0.33 | 0.27 | 0.18 | 0.22 |
| WLEN rising to WL15 at VDD/2 (ns) | 0.32 | 0.47 | 0.39 | 0.25 | 0.28 |

Q falls later than it rises because X rises through the two 0.5 um hvt PMOS of the input stage
before the Q driver's NMOS turns on. Q held its value through the following writes at every corner,
and every read of the deck was correct.

Against the read access budget at ss (decode 1.5 ns, SAE 1.0, sense amplifier 0.5, Q 1.0) these blocks
take 0.47 ns from WLEN to the wordline, 0.21 ns in the sense amplifier at a 100 mV split and 0.60 ns
from LE to Q.

## Sense amplifier offset

`benches/sa_mc.sp` holds one `zm_sa` on a real idle column (`zm_pre` off, `zm_wdrv` off, 16 cells
with their wordlines low, the bitline wire of the extracted array from `zm_loads`) with `zm_dout` on
its outputs. SAE comes from a kit buf_8 loaded with the SAE-gated devices of the other 15 sense
amplifiers (`sae_load`, sized and wired as in `zm_sa`) and the control wire. The bitlines float, and `.ic` sets them for each
run. The lower line sits |vin| below VDD and the other stays at VDD, as in a read. The deck checks
that vin = +0.25 V reads 1 and -0.25 V reads 0, and then bisects 10 times on the sign of SO - SOB at
the end of the run. Mismatch is kept across the `alterparam` and `reset` of each step.

It prints:
- `offset_v`, the input v(BL) - v(BLB) at which the decision changes (V, signed, 0.5 mV resolution).
  It is not printed when either end of the bracket reads wrong, so the row fails.
- `t_sense_ns`, SAE at 50% to SO and SOB split by VDD/2, with 100 mV of input, the slower polarity.

The offset rows run at fs, where the bitline split at SAE is smallest (row `bitline_split`), so the
goal that holds the split to 5 sigma of offset compares like with like. The figures come from
`.ci/run` on a clean clone of commit ae150bd (build/signoff/zebmar/spec/sa_mc/).

| figure | result |
|---|---|
| offset mean, 200 samples, fs | 0.41 mV |
| offset sigma, 200 samples, fs | 12.0 mV |
| offset range, 200 samples, fs | -28.6 to 39.3 mV |
| sense delay, tt / ss / fs / ff / sf, no mismatch | 0.117 / 0.205 / 0.197 / 0.077 / 0.079 ns |

Before SAE carried its neighbours' devices (75 fF of fixed load) the offset at tt was 1.2 mV mean
and 10.7 mV sigma over 200 samples.

The rows on this bench are `sa_offset_mean` (within 50 mV), `sa_offset_sigma` (recorded) and
`sa_sense_delay` (at most 0.5 ns, the sense amplifier's share of the access budget, at every corner).
Five sigma plus the mean is 61 mV, against a smallest split at SAE of 0.808 V (fs, row
`bitline_split` on the extracted array, CI on commit bdf7e0b).

`tests/test_sa_mc.py` runs variants of the bench through `signoff sim`. A 30 mV source in series with
the BL input must give an offset of -30 mV (and -45 mV gives +45 mV). An extra 10 fF on SO and then on
SOB must give the same, slower sense delay. An input shifted beyond the bracket, or a missing sense
amplifier, must print no offset.

## Ringing in the access waveform

The datasheet's access plot shows CLK and Q ringing by about 50 mV after their falling edges. The
ringing comes from the trapezoidal rule, not from the circuit, which holds no inductance.

We ran the access deck at ss, 1.62 V, 0 C (extracted array, schematic periphery, the deck and
cells of commit a15f446, unchanged in 06d1913) four times with `ngspice -b` in the run folder of
`signoff sim signoff/zebmar.toml access --corner ss`, with that run's start-up file and CLK and Q1
(the slowest output) saved. The deck as signoff runs it uses ngspice's default trapezoidal rule
with the time step limited to 0.1 ns. The second run added `.options method=gear`, and the other
two repeat both with the step limited to 10 ps. The table gives CLK falling at 35.2 ns and Q1 at
44.2 ns, from the first point within 0.1 V of ground. CLK rang the same after all eight of its
falling edges.

| run | CLK after falling (mV) | Q1 after falling (mV) | left 1 to 3 ns later (mV) | t_access_ns | q_first_ns |
|---|---|---|---|---|---|
| trapezoidal, 0.1 ns | -54, +54, -48, +46 ... | -71, +58, -46, +39 ... | 21 (CLK), 12 (Q1) | 3.1217 | 2.9725 |
| Gear, 0.1 ns | one undershoot of -5 | one undershoot of -13 | 0.01 or less | 3.0789 | 2.9019 |
| trapezoidal, 10 ps | none | none | 0.01 or less | 2.9681 | 2.8360 |
| Gear, 10 ps | none | none | 0.01 or less | 2.9731 | 2.8403 |

In the first run the ringing changes sign at every time point, so its period is two steps (0.19 ns
on CLK and 0.20 ns on Q1), and the step there is the 0.1 ns limit. This is the trapezoidal rule's
undamped oscillation on a node whose time constant is far below the step. Gear damps it, and a
smaller step removes it with either method.

The step limit also moves two judged figures. At 0.1 ns both methods give a later access time and
a later first move of Q than at 10 ps, where the two methods agree within 5 ps. The truncation
error delays every edge of the control chain, and SAE rises 73 ps later than at 10 ps. At ff,
1.98 V, 0 C, the condition of the row `q_first_move_ff_cold`, `signoff sim signoff/zebmar.toml
access --corner ff --at vdd=1.98 --at temp=0` on commit 06d1913 and its deck run again in that
folder with a 10 ps limit (trapezoidal rule in both) gave q_first_ns of 1.4785 ns at the deck's 0.1 ns and 1.4070 ns at 10 ps (t_access_ns 1.5883 and
1.4742 ns). Both rows stay met at 10 ps, with 2.97 ns of access at ss against at most 6 ns and
1.407 ns to the first move of Q at ff, 1.98 V, 0 C against at least 1 ns. The benches keep their
settings.

## Design notes

- In the first version SO and SOB were the latch nodes themselves. The nodes start at VDD and share
  their discharge with whatever hangs on them, so an extra 1 fF on SO moved the offset by -57 mV and
  10 fF made the bench's ±0.25 V bracket fail. The NAND output gates keep the outside load off the
  latch. With them, 1 fF moves the offset by 1.8 mV and 10 fF by 5.2 mV.
- The gates' own mismatch raised the offset sigma from 15.3 to 18.2 mV with 1 um NMOS and 0.84 um
  PMOS. We shrank them to 0.5 and 0.42 um and widened the latch NMOS pair from 1 to 2 um, which gave
  10.7 mV.
- With SAE low, the NMOS pair charges the latch tail to about VDD minus a threshold (0.97 V at ss).
  `sa_mc` starts from the same state through its operating point.
