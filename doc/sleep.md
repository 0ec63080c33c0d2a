# Sleep mode

With SLEEP high the periphery loses its supply and the array keeps its data. The macro then draws
the array's leakage and little else, about a hundredth of its current with EN low (Standby current
in the datasheet).

## Domains

| domain | supply | blocks |
|---|---|---|
| always on | VDD | zm_array, zm_dout (output latches and Q drivers), zm_sleep, the wordline drivers' n-well |
| periphery | VDDP | zm_ctrl, zm_rowdec, zm_vwl with the test-mode stack, zm_wldrv, zm_pre, zm_wdrv, zm_sa |

zm_sleep holds everything that makes the boundary:
- the header, one sky130_fd_pr__pfet_01v8_hvt of 480 um at l = 0.25 um (96 fingers of 5 um) from
  VDD to VDDP, with about 5 pF of NMOS gate capacitance on VDDP;
- a 1 um, l = 0.5 um NMOS that discharges VDDP in sleep, so every periphery node has a defined level
  and a wake always starts from 0 V;
- the power-good gate, NAND(VDDP, not SLEEP), and a slow chain behind it that holds AWAKE low for a
  few ns after VDDP is back;
- a 2 um NMOS clamp on every wordline, on while AWAKE is low;
- an input gate on each of the 25 pins, NAND(pin, AWAKE) and an inverter, which holds the periphery's
  input low while AWAKE is low.

zm_dout isolates its own inputs. SO and SOB reach the latch through NAND(SOB, AWAKE) and
NAND(SO, AWAKE), which give SO and SOB once the sense amplifier has resolved and hold both high in
sleep. LEB comes from NAND(LE, AWAKE), and LE itself falls with VDDP, so the latch is closed in
sleep. Q therefore holds the last word read through sleep and wake.

Every always-on PMOS is high-threshold. The kit has no high-threshold NMOS, so the always-on NMOS are
nfet_01v8, each either on in sleep or in series with an off device. The header is l = 0.25 um and
every always-on inverter's PMOS l = 0.35 um, because those devices are off across the full supply
in sleep, and at l = 0.15 um the kit's binned model set leaks up to 100 times more at fs and ff
(about 0.9 nA against 15 pA for a small inverter at fs, 1.98 V, 70 C; Devices for both model sets,
below). The NAND gates keep l = 0.15 um, because AWAKE low turns one of their PMOS on in sleep,
and every access charges their nodes. The Q driver's 1.5 um pull-up also keeps l = 0.15 um,
because a longer pull-up would add gate load on X, which swings on every read that changes the bit.

The input gates and the isolation cost energy on every access, because the input latches' nodes
are now charged from VDD rather than from the pins. The energy bench gave 5.35 pJ with every
always-on gate at l = 0.35 um and the output latch's own LE inverter, and 4.92 pJ with the sizes
above (tt, 1.8 V, 27 C, against at most 5 pJ).

## Sequence

- Entry: SLEEP is raised with EN low, CLK low and TM low. AWAKE falls at once, the wordline clamps
  turn on and every periphery input is forced low, then the header turns off and the discharge
  takes VDDP to 0 V within about 100 ns.
- In sleep the pins may sit at any level. A pin only reaches the gate of its input NAND, so a pin
  held high draws no current and cannot feed VDDP.
- Wake: SLEEP falls, the header gate falls slowly (a weak, long pull-down) so that the inrush into
  VDDP stays near an access's peak, and VDDP ramps. Once VDDP is past about half of VDD and the chain
  has run, AWAKE rises and releases the clamps and the inputs. CLK is low, so the control block
  starts in its precharge phase with every wordline and WP low, whatever its latches held, and the
  precharge restores the bitlines.
- t_wake, from SLEEP falling to VDDP at 98% of VDD, every bitline at 95% and AWAKE high, is
  18.5 ns at ss, 1.62 V, 0 C and 9.5 to 15.6 ns at the other corners (retention bench in CI on
  commit 2307172). The datasheet asks for 70 ns, three times the 23.3 ns bound of row t_wake and
  3.8 times the figure at ss, and the retention and sleep_abort benches wake with exactly 70 ns.
  The bound was set from 22.1 ns, measured at ss before the last changes to the output latch.

![VDDP, a wordline and Q through sleep and wake](sleep.png)

The plot is made by doc/plots/sleep.py from the retention bench at tt (`make plots`); doc/plots.md
gives its run.

## Header size and drop

The header carries the periphery's current during accesses. At ss, 1.62 V, 0 C its on-resistance is
about 8.4 kohm um at l = 0.25 um. The drop on VDDP during a read is what the access bench measures
(row header_drop, target at most 30 mV); 72 fingers gave 30.7 mV, so the header has 96, and CI on
commit 2307172 gave 21.6 mV at ss, 1.62 V, 0 C (29.7 mV at ss, 1.98 V, 0 C, which no row judges).

## Devices for both model sets

signoff loads the kit's continuous model set, and most users load its binned set, which leaks far
more at the fast-PMOS corners. One-device and one-gate decks under both sets, at 1.98 V, 70 C with the
device off across the full supply (decks in build/, not committed), gave:

| device | continuous, fs | binned, fs | binned, ff |
|---|---|---|---|
| pfet_01v8_hvt, l 0.15 um, per um | 2.95 pA | 141 pA | 28.1 pA |
| pfet_01v8_hvt, l 0.25 um, per um | 0.594 pA | 0.676 pA | 0.642 pA |
| hvt inverter, input high, l 0.15 um | 19.7 pA | 866 pA | 155 pA |
| hvt inverter, input high, l 0.35 um | 2.92 pA | 2.09 pA | 2.08 pA |

At l = 0.25 um the header's off-current is its drain junction's in both sets, so stacking would buy
nothing. Its on-resistance is 8.37 kohm um at ss, 1.62 V, 0 C.

## Sleep current

The sleep bench starts with every cell holding its address-coded word and every output latch a
defined state, by .ic on the extracted array's nets, and every other node at 0 V (uic). It runs
20 us with EN low and SLEEP low (the macro's standby current), then 20 us asleep with every input
low and 20 us with every input high, and reads each supply over the last 1 us of each phase. Each always-on group has its own supply in this bench
(cells/zebmar_probe.sp, typed out with cells/zebmar.sp), so it prints the array's, the output
latches', zm_sleep's and the drivers' n-well current, and every pin's current through a zero-volt
source. The rows hold the total, VDD and every pin, to at most 0.1 uA with the inputs low and high,
and require that it no longer rises from one window to the next. Gear integration is used, because
the trapezoidal rule at these long steps rings from step to step by tens of uA on each supply.

## Checks

| bench | what it does | rows |
|---|---|---|
| sleep | the macro asleep, every input low and then high, 1.98 V, 70 C | sleep_current_inputs_low, sleep_current_inputs_high, sleep_current_settled, sleep_pin_current, sleep_current_target (stretch) |
| retention | every word written with the complement of its start value, SLEEP for 400 ns with every input high, wake after 70 ns, every word read | retention (every corner), vddp_collapsed, t_wake (ss) |
| sleep_abort | SLEEP raised 1.5 ns after CLK rises on a write, against the rule; the 15 other words read, the cut word written and read again | sleep_against_rule (ss) |
| access | VDDP at its lowest during the two measured reads | header_drop (ss, stretch) |

The planted fault d3_isolation_left_out wires D3 from its pin straight to the control block. With D3
high in sleep the pin then drives the input latch's transmission gate into the collapsed periphery,
and sleep_pin_current catches it.
