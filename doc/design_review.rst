Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below
was fixed in the plan or the circuit, and the last column names the bench or row that covers it now.
A finding whose test is not built yet says so.

R1 to R10 come from the review of the first plan. R11 to R13 come from a second reading of the plan
and the specification, and each was checked here by the shortest simulation named in its row. R14 to R20
come from the review of the first cut, built on the schematic at every corner. Each was shown by
the shortest run named in its row, then fixed at its cause. "CI" below is `.ci/run` on a clean
clone of commit ae150bd, with the drawn and extracted array in every macro bench. R21 to R24, R26
and R27 come from the review of the complete macro and of the sleep plan, N1 from the access
waveform of the datasheet, and N2 from the energy of the costliest write and read. Their rows name
their own runs, all on the schematic periphery with the extracted array where the macro is
simulated. R25 and R28 to R30 belong to the wordline assist, and their rows name their runs.

R24 comes from the review of the complete macro, which measured the whole macro's standby current
with a deck of its own. The standby bench now measures it in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A read of 0 at fs, 1.62 V, 0 C. SAE falling and the precharge turning on in the same edge
       as the output latch closing let a precharging bitline reach Q, so half the bits can read 1.
     - major
     - LE falls one buffer after CLK. SAE and PREB are released from CLKB, the end of the sense
       delay, about 1 ns later. Benches sample Q 4 ns after CLK falls, after the precharge is back.
     - function, function_address, access (Q sampled after CLK falls)
   * - R2
     - Test mode at ss, 1.62 V, 0 C. A stack sized at tt runs its diodes in weak inversion and gives
       about 0.1 uA, so the tap has not settled after 1 us and 16 writes pull it out of the window.
     - major
     - Stack sized for at least 1.5 uA at ss, 1.62 V, 0 C, reservoir for at most 20 mV a write,
       settling time and write rate derived there with a factor of 3 (see "Test mode", stack).
     - tm_level at every corner, entering test mode from TM low
   * - R3
     - Test-mode writes with the normal self-timed pulse. A good cell near its test-mode trip flips
       slowly and fails the March, and the weak cell may fail even a normal write.
     - major
     - In test-mode writes WLEN and WP are held for the whole CLK-high phase (TMW bypasses CLKB).
       tm_screen adds the good cell at the test-mode -4 sigma trip and the weak cell in normal mode.
     - tm_screen rows tm_weak_written, tm_good_fails, tm_weak_normal_fails
   * - R4
     - Test-mode write trip at tt, 1.62 V with a minimum pass gate: mean - 4 sigma near -30 mV.
     - major
     - The test-mode write trip is the sizing case of the sensitivity model (see "Cell sizing").
     - tm_write_trip_m4s goal (tm_mc, 200 samples), cell_mc rows
   * - R5
     - The kit's fs section is slow NMOS and fast PMOS. With fs at high supply and hot, no row saw
       the weakest pass gate against the strongest load at low supply.
     - major
     - The corners put fs at 1.62 V, 0 C and sf at 1.98 V, 70 C.
     - function and access at every corner
   * - R6
     - Whole-macro transients were undercounted and each costs 20 to 60 CPU-minutes.
     - major
     - tm_level runs on a row slice. Whole-macro decks set tstep, tmax, KLU and saved nodes. The
       first tt function run is timed in the README.
     - CI wall time in the README
   * - R7
     - The bitline split at SAE was held to 5 sigma of sense-amplifier offset, but no bench printed
       the split or ran the sense amplifier under mismatch.
     - major
     - access prints split_v. sa_mc runs zm_sa under mismatch, and a goal holds the split to
       5 sigma of the offset.
     - sa_mc rows, goal bitline_split_margin
   * - R8
     - The kit's standard-cell netlists have no junction areas, so latches built from them lose
       about 0.1 pF of junction load.
     - minor
     - The macro's logic is our own gates with ad, as, pd and ps. Kit cells only drive and load
       benches.
     - netlist reading (cells/zm_ctrl.sp, cells/zm_rowdec.sp)
   * - R9
     - One write leaves row 15 with one pattern, so its read moves each Q one way only.
     - minor
     - access writes row 15 with the pattern and its inverse, with a read of row 0 between, and
       times both edges of every bit.
     - access
   * - R10
     - Reads are full swing, because the bitlines split at about 1.5 V/ns for about 1 ns.
     - minor
     - Energy is budgeted with full-swing reads.
     - energy
   * - R11
     - A test-mode write {r0 w1} with the next inputs already waiting. If the input latches reopen
       as CLK falls, TMW can drop while the wordline is still high, so VWL returns to VDD and the
       weak cell is written at a full wordline, and a new address can select the next row while
       WLEN and WP are high.
     - major
     - The input latches are clocked by HOLD, which rises with CLK and falls with CLKB, after
       every wordline and WP are low. Precharge turns on at the same edge.
     - tm_function_tt (whole macro in test mode, reads and writes alternating, inputs moving just
       after CLK rises) and the planted fault latch_open_phase. With the latches clocked from CLK
       as in the first plan, tm_function read 32 bits wrong at tt, so the case held.
   * - R12
     - The checkerboard depends on A0 alone. A decoder with A2 wired in place of A3 aliases rows in
       pairs that hold the same word, and the function bench still reads 0 bits wrong.
     - major
     - A whole-macro row at tt writes a different, address-coded word to every address and reads
       them all back, then repeats with the complements.
     - function_address_tt, and the planted fault rowdec_a2_for_a3. With that slip planted, the
       function bench read 0 bits wrong at tt and function_address 64, so the case held.
   * - R13
     - With TM high, the plan's standby rule turned the stack off when EN dropped. The reservoir
       then drifts towards VDD and the first write after a pause uses too high a wordline.
     - major
     - The stack stays on whenever TM is high, whatever EN and CLK do. Standby figures assume TM
       low.
     - tm_level, which holds EN low for 1.2 us before the measured write. In a study copy of
       tm_level at sf with the stack foot turned off for the pause, the tap rose from 1.584 to
       1.833 V (a drop of 0.15 V, outside the window) by the end of the pause, so the case held.
       That copy still passed, because the stack recovered in the 0.15 us before the next write.
   * - R14
     - Standby current is set by the pull-up, and this kit's fs section has the fastest PMOS. With a
       pfet_01v8 pull-up, `signoff sim signoff/zebmar.toml leakage --corner fs --at vdd=1.98 --at
       temp=70` gave 0.835 uA for the array against 0.508 uA at ff, near the 1 uA limit once
       mismatch raises the mean.
     - major
     - The pull-up is a pfet_01v8_hvt of the same 0.42/0.15 um, and the sizing tables were rerun
       with the model at every corner (doc/sizing.md). The same run then gave 0.0082 uA at fs and
       0.0104 uA at ff on the schematic.
     - standby_leakage (ff, 0.0106 uA on the extracted array in CI), the project's row
       standby_leakage_corners (every process, 1.98 V, 70 C, 10 mismatch samples each, at most
       0.0117 uA at ff in CI, a factor of 85 below the limit) and the row standby_leakage of
       signoff/zm_array.toml (0.0106 uA at ff, 0.0083 uA at fs, extracted). Every cell row was
       rerun by CI (read SNM mean - 4 sigma 203 mV, write trip mean - 4 sigma 523 mV).
   * - R15
     - tm_mc took the test-mode trip where Q crossed QB on a faster ramp than cell_mc and the model,
       and its w0 sigma (13.3 mV) stood above the model's 12.1 mV.
     - minor
     - tm_mc takes the trip where the node that held 0 passes 0.35 VDD, on cell_mc's ramp (10 us
       from VDD to -0.4 V).
     - tm_mc against the model at tt, 1.62 V. CI gave 0.3357 V and 12.15 mV (w0) and 0.3361 V and
       11.99 mV (w1) over 200 samples; the model bench in the same CI run gave a mean - 4 sigma of
       0.2875 V against tm_mc's 0.2871 V (doc/testmode.md, Test-mode write trip).
   * - R16
     - tm_screen's good cell used t_good = 0.2411 V typed in from an earlier tm_mc run, so a change
       of zm_half or zm_vwl left it stale while the row still passed.
     - minor
     - tm_screen is the command `python3 benches/tm_screen.py`, which derives t_good in its own run
       from the cells being simulated (the model's equations on a nominal run and one run for each
       threshold moved by its sigma), then runs the screen deck with it.
     - tm_screen (t_good 0.2874 V at tt, 1.62 V in CI) and tests/test_tm_screen.py. In a scratch
       copy with a pass gate of 0.72/0.35 um, t_good moved to 0.2571 V, and with a pull-up of
       0.84/0.15 um to 0.2049 V; the screen passed in both.
   * - R17
     - tm_level, tm_screen and tm_supply carried loads of an older cell pitch, tm_supply's VWL load
       differed from zebmar.sp's, and sa_mc loaded SAE with 75 fF where its neighbours and wire give
       about 160 fF.
     - minor
     - One source: cells/loads.py types cells/zm_loads.sp, which every bench and netlist script
       reads. Since the array is drawn, its bitline (5.888 fF) and wordline (27.449 fF) come from
       Magic's extraction through layout/wire_loads.py, and `.ci/run` fails if the committed values
       differ from a fresh extraction. The control lines (8.93 fF) are still an estimate from the
       drawn pitch. sa_mc loads SAE with the SAE-gated devices of 15 neighbours and the wire.
     - `make wire_loads` and its check in `.ci/run`; every macro bench simulates the extracted
       array. With the extracted wordline, tm_recover failed (0.204 us against 0.2 us at sf, 1.62
       V, 0 C) and the stack was widened, which gives 0.154 us in CI (doc/failures.md).
   * - R18
     - tm_level read the wordline at the CLK fall that ends the write, after the tap had recovered,
       while the cell flips in the first ns, when the tap has drooped most.
     - minor
     - wl_drop is VDD minus the lowest wordline level from the end of the wordline's edge to CLK
       falling, with Gear integration, because the trapezoidal rule rang by about 6 mV on the
       plateau.
     - tm_level (tm_wl_drop): 0.3268 V at fs to 0.4107 V at sf in CI, inside 0.25 to 0.45 V. The
       locked row's text still says "at the end of a write pulse"; changing it is for the owner of
       the specification's limits.
   * - R19
     - The sense-amplifier offset sigma came from tt only, while the goal holds it against the
       smallest split, which is at fs.
     - minor
     - sa_offset_sigma and sa_offset_mean run at fs, 200 samples.
     - sa_mc at fs in CI: sigma 12.0 mV, mean 0.41 mV. The goal bitline_split_margin (smallest split
       less 5 sigma) is 1.57 V, from the fs split of 1.630 V.
   * - R20
     - The two planted faults reran whole-macro transients (422 s of a 1,674 s CI), and the
       extracted array slows those decks further.
     - minor
     - Each fault fails a short bench: rowdec_a2_for_a3 the decoder bench (zm_rowdec and 16
       wordline drivers, one-hot select over 16 addresses, about 5 CPU-seconds a run),
       latch_open_phase the control bench (zm_ctrl with the decoder and VWL, late inputs, about 40
       CPU-seconds), and the layout fault bitline_via_missing the array bench on zm_array alone.
     - In CI the faults gave decoder_one_hot 16 wrong, latch_hold 139 wrong and array_rw_tt 512
       wrong, and the three rows were met (0) without them. The two faults of signoff/zebmar.toml
       took 60 s and the one of signoff/zm_array.toml 89 s.
   * - R21
     - The test-mode stack foot followed TML from the HOLD-clocked input latch. A tester that parks
       CLK high with EN low and raises TM leaves that latch closed and the stack off, so the first
       test-mode write after the clock starts sees an unsettled tap and can write a weak cell.
     - minor
     - The foot follows TMF, the TM pin through two inverters in zm_ctrl, in the macro netlist and
       in every bench slice (commit a15f446).
     - tm_entry (CLK parked high, TM up, the datasheet's 3 us, then a 12 ns clock started half a
       cycle before the first test-mode write) and its row tm_wl_drop_entry_clk_high at sf, 1.62 V,
       0 C: `signoff sim signoff/zebmar.toml tm_entry --corner sf --at vdd=1.62 --at temp=0` gave
       0.3353 V on commit 06d1913. On a copy with the foot wired back to TML the same run gave
       0.0526 V and missed the row, so the case held.
   * - R22
     - The datasheet called the 3 us wait and the 0.6 us write period three times the simulated
       settling and recovery, while they are three times the limits of tm_settle (1.0 us) and
       tm_recover (0.2 us). Its largest stack current came from a run that no row covered.
     - minor
     - The datasheet and the test-mode note say that the times are three times the row limits and
       give the simulated worst case beside them. The recorded row tm_stack_current_fs_hot prints
       the stack current at fs, 1.98 V, 70 C against 1.3 mA, which the 27 um foot switch carries
       with 50 mV across it.
     - tm_stack_current_fs_hot (stretch): 1,036 uA from `signoff sim signoff/zebmar.toml tm_supply
       --corner fs` on commit 06d1913. The same runs at sf gave 0.560 us of settling and 0.164 us
       of recovery at 1.62 V, 0 C.
   * - R23
     - tm_supply loaded the tap with cells whose bitlines were tied to VDD, while a test-mode write
       drives one bitline of every column to 0, which inverts more pass-gate channel under the
       rising wordline.
     - minor
     - tm_supply has zm_pre and zm_wdrv on every column with the bitline wire. The precharge is
       released around the test-mode write, and WP rises and falls with its wordline, with data
       that flips every cell. The droop stays inside 20 mV, so the reservoir is unchanged.
     - tm_tap_droop_sf_cold: 18.21 mV at sf, 1.98 V, 0 C, against 15.92 mV with the bitlines at
       VDD. tm_tap_droop: 13.52 mV at tt against 11.83 mV, and 10.5 to 16.2 mV over the five
       corners against 9.1 to 14.2 mV. tm_recover at sf, 1.62 V, 0 C went from 0.154 to 0.164 us.
       `signoff sim signoff/zebmar.toml tm_supply --corner C` on commits 06d1913 and a15f446.
   * - N1
     - The access plot of the datasheet (ss, 1.62 V, 0 C) shows about 50 mV of ringing on CLK and Q
       after their falling edges.
     - minor
     - None in the circuit. The ringing is the trapezoidal rule's at the bench's 0.1 ns step limit:
       it changes sign at every time point (period 0.19 to 0.20 ns, two steps), and Gear at the
       same step or either method at 10 ps shows none. The same step limit makes t_access_ns and
       q_first_ns 0.07 to 0.15 ns later than at 10 ps, where both rows are still met. The benches
       keep their settings.
     - The access deck at ss run again in its signoff run folder with `ngspice -b`: trapezoidal at
       0.1 ns (CLK -54 and +54 mV, Q1 -71 and +58 mV, t_access_ns 3.1217), Gear at 0.1 ns (one
       undershoot of 5 and 13 mV, 3.0789 ns), trapezoidal and Gear at 10 ps (no ringing, 2.9681 and
       2.9731 ns). At ff, 1.98 V, 0 C, q_first_ns was 1.4785 ns at 0.1 ns and 1.4070 ns at 10 ps.
       The column periphery note, section Ringing in the access waveform, gives the runs.
   * - N2
     - Energy measured at one address. The costliest write and read (every address bit, D bit,
       cell and Q changing) gave 5.40 pJ on 2ec5b72's circuits.
     - major
     - WP ahead of the wordline, WLEN in the predecoder, lighter write-driver and output loads.
     - energy
   * - R24
     - The macro's standby current is the periphery's. With EN low, CLK stopped low and TM low the
       review's deck drew 4.15 uA at ff, 1.58 uA at fs, 0.48 uA at tt, 0.14 uA at sf and 0.07 uA at
       ss (1.98 V, 70 C), against the array's 0.0106 uA, while the datasheet gave only the array's
       figure.
     - major
     - The sleep bench's first phase measures the whole macro, VDD and every input pin, with EN,
       CLK, WE and TM low for 20 us from a stored word in every row and a defined output latch, at
       every process at 1.98 V, 70 C. The datasheet gives it beside the array's and the sleep
       current (Standby and sleep current). The sleep mode cuts it to the array's, and the wordline
       drivers' pull-up is hvt (6 um), which took 1.29 uA off at ff.
     - rows macro_standby (recorded), macro_standby_target (stretch, at most 1 uA) and
       macro_standby_settled (two 1 us windows within 1%). CI on commit 2307172, with the schematic
       periphery and the extracted array: 2.86 uA at ff, 1.26 uA at fs, 0.359 uA at tt, 0.099 uA
       at sf and 0.052 uA at ss, so the target is still missed at ff and fs, where the control
       block draws 2.1 uA (sizing note, Periphery threshold for standby). A first bench that wrote
       every word (commit 7ab01eb, before the sleep mode) gave 4.65 uA at ff. Under the kit's binned
       set (`make binned`, commit 2307172) it gave 21.6 uA at fs and 7.11 uA at ff.
   * - R25
     - The assist is meant to work from 1.0 to 1.5 V, but without it the checkerboard at ss, 1.2 V,
       0 C read 256 of 512 bits wrong (`signoff sim signoff/zebmar.toml function --corner ss --at
       vdd=1.2 --at temp=0`, commit 75ecfb7), while the cell still has margin at 1.0 V. The control
       block's chains of l = 0.3 and 0.35 um inverters, whose PMOS threshold is about 0.2 V above
       the minimum length's, slowed 3.1 and 3.2 times from 1.62 to 1.2 V at ss, 0 C, and a cell's
       100 mV of bitline split 2.1 times. CLKB came as CLK fell, so LE never opened, and CLKA and
       CLKB fell through the same chains, so HOLD and the precharge were held through the next
       CLK rise.
     - major
     - The wordline enable waits for PREB, SAE follows a copy of the wordline driver and of a cell
       on a half-size bitline, and CLKB, the precharge and the input latches are released a few
       gates after CLK falls. LE closes when the copy bitline is precharged, four gates ahead of
       SAE. `make lowvdd` walks the function bench down in 50 mV steps at ss and fs, 0 C.
     - `make lowvdd LOWVDD_FROM=1.30` on commit a8e926f: 0 bits wrong down to 1.20 V at ss and
       1.10 V at fs, 0 C, 257 wrong at ss, 1.15 V, where rising inputs through zm_sleep's hvt
       isolation gates no longer reach the input latches in time (Zebmar, Results, Control timing
       and the lowest supply). On the same commit function at tt and ss, access at ss (2.81 ns)
       and at ff, 1.98 V, 0 C (first move of Q 1.22 ns), energy (4.945 pJ), control and decoder at
       every corner and tm_function at tt were met. The runs at fs, 1.05 V, and of function_1v5,
       tm_level, tm_entry, retention and sleep_abort were ended from outside and gave no figure.
       CI on ca2b9bd then found a write too short for the test-mode screen's weak cell; commit
       ee4e5c9 holds a write about 1 ns longer (Design failures, Normal writes too short for the
       test-mode screen's weak cell), and CI on a099f9b met every row (88 of 88).
   * - R26
     - Sleep keeps Q in output latches on VDD. Built from pfet_01v8, the 16 latches drew 0.47 uA at
       ff, 1.98 V, 70 C with SO and SOB high and 0.94 uA with them low, against 0.1 uA for the whole
       macro in sleep.
     - major
     - Every always-on PMOS is pfet_01v8_hvt (zm_dout, zm_sleep, the wordline drivers' well is
       VDD). zm_dout takes SO, SOB and LE through NAND gates with AWAKE, which hold SO and SOB high
       and the latch closed in sleep. The always-on inverters' PMOS and the header are long
       (0.35 and 0.25 um) against the binned models' leakage.
     - sleep, which prints each always-on group's current: the output latches drew 0.0011 uA at
       ff, 1.98 V, 70 C with the inputs low and high (CI on commit 2307172), and the rows
       sleep_current_inputs_low and sleep_current_inputs_high hold the macro to 0.1 uA at every
       process.
   * - R27
     - In sleep an SoC may leave D, A or WE high, and each input latch's transmission gate and
       keeper then feed VDDP from the pin, so a sleep row on VDD alone passes while the pins supply
       microamps.
     - major
     - Every pin passes NAND(pin, AWAKE) and an inverter in zm_sleep, on VDD, before it reaches a
       periphery gate, so the periphery sees every input low in sleep and a pin drives only a gate.
       The sleep figure counts VDD and every pin, through a zero-volt source per pin.
     - sleep_current_inputs_high and sleep_pin_current (every input high, pins at most 1 nA at tt,
       1.98 V, 70 C). The planted fault d3_isolation_left_out, D3 wired past its gate, is caught by
       sleep_pin_current.
   * - R28
     - The kick is a capacitance ratio and scales with VDD. A capacitor that gives 0.19 V at 1.2 V
       puts VWL near 2.0 V at 1.62 V, ss, 0 C, so no capacitor meets both the 1.98 V cap at 1.62 V
       and 0.1 V at 1.2 V at every corner.
     - major
     - WA is specified for 1.2 to 1.5 V only (datasheet, Operating conditions and Wordline assist).
       The boost capacitor is a 6 x 6 um sky130_fd_pr__cap_mim_m3_1 between the plate and VWL.
     - assist_vwl_peak: VWL at most 1.98 V with WA high at 1.5 V, every process at 0 and 70 C.
       1.899 V at ss, 1.5 V, 0 C (`signoff sim signoff/zebmar.toml assist --corner ss --at vdd=1.5
       --at temp=0`, commit 6933bbe).
   * - R29
     - A boosted VWL turns on every PMOS whose gate or n-well is at VDD, so the header, the tap
       switch and the deselected drivers bleed it, and a row on the VWL spike passes while the
       selected wordline gains far less.
     - major
     - The header's and tap switch's gates are driven from VG, which follows VWL while the rail is
       held (and VDD otherwise). VG is switched only once HOFF is seen high, so the header's gate
       charge comes from VDD. The deselected drivers are hvt, with 0.2 to 0.3 V of reverse
       gate drive. The header turns off only after a replica row shows the wordline up.
     - assist_wordline_boost: the selected wordline itself, at its lowest from its peak after the
       kick to WLEN falling, at least 0.1 V above VDD at 1.2 V, every process at 0 and 70 C. The
       bench also prints the bleed (peak less lowest), 4 to 10 mV at ss and ff, 1.2 V (commit
       0654f20).
   * - R30
     - The unassisted cell writes at 1.2 V and 1.0 V, so the checkerboard and write-trip rows pass
       with a weak or missing boost.
     - minor
     - A screen bench with a cell whose pass gates are shifted by a DC source, the shift found by
       bisection in each run so that its normal write trip is -30 mV at the run's corner, 1.2 V,
       0 C.
     - assist_shifted_cell_written (every write takes with WA high, every process, 1.2 V, 0 C) and
       assist_shifted_cell_unassisted (none takes with WA low, fs). The planted fault
       boost_on_wrong_phase, the plate driven from the complement of its timing phase, is caught by
       assist_shifted_cell_written.
