Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below
was fixed in the plan or the circuit, and the last column names the bench or row that covers it now.
A finding whose test is not built yet says so.

R1 to R10 come from the review of the first plan. R11 to R13 come from a second reading of the plan
and the specification, and each was checked here by the shortest simulation named in its row.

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
