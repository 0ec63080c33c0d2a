# March C- controller flow

The March C- controller (rtl/march_cm.sv, top march_cm) sits next to the macro and shares its
tester clock. It drives A, D, EN, WE and TM from registers on the falling edge of clk and captures Q
on the rising edge. We take it through the kit's stock OpenROAD-flow-scripts (ORFS, at $FLOW_HOME)
on sky130hd, from synthesis to detailed route, and then time the routed design at a slow and a fast
corner with a 5% on-chip derate. One script does the whole job and prints the figures of the rows
march_route, march_setup, march_hold and march_derate.

| file | contents |
|---|---|
| flow/run.sh | runs ORFS, times the routed design at each corner and prints the figures |
| flow/config.mk | ORFS design configuration |
| flow/constraint.sdc | clock, port budgets and derate, read by ORFS and by the final timing |
| flow/post_cts.tcl | timing repair once the clock tree is built |
| flow/sta.tcl | timing of the routed design at one corner |
| flow/figures.py | reads the reports and prints the figures |
| tests/test_flow_figures.py | tests of figures.py on the reports in tests/cases/flow |

## Running

```
make flow
signoff sim signoff/zebmar.toml march_flow --corner tt
```

Every file that the flow writes goes under build/flow/, which run.sh empties first, so a result of
an earlier run is never read. The script prints only the figures on stdout, and its progress and
the names of the logs on stderr. It exits non-zero, with no figure printed, when a tool is missing,
ORFS or OpenSTA stops, or a report is missing or cannot be parsed.

| figure | meaning | row |
|---|---|---|
| route_violations | the detailed router's DRC violations plus the nets with antenna violations, from the route step's metrics | march_route |
| setup_slack_ns | worst setup or recovery slack of the slow and fast corners | march_setup |
| hold_slack_ns | worst hold or removal slack of the slow and fast corners | march_hold |
| derate_pct | smallest cell or net delay derate, early or late, as written back by each timing session | march_derate |
| cells | cells without fill and tap cells | |
| cell_area_um2 | their area | |

## Flow settings

| setting | value | reason |
|---|---|---|
| PLATFORM | sky130hd | |
| SYNTH_HDL_FRONTEND | slang | Yosys's own reader stops at the controller's function return statements |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | a small block with 55 pins on its edge |
| CORNERS | slow fast | the flow repairs both corners, not only the typical one |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the sign-off tool's slow sky130hd corner, beyond the macro's range of 1.62 to 1.98 V and 0 to 70 C |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the sign-off tool's fast sky130hd corner |
| HOLD_SLACK_MARGIN | 0.1 ns | covers the gap between the flow's parasitic estimates and the extraction of the routed block |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the tree on the SDC sourced again with ::clock_tree_built set, the state in which the routed design is timed |
| NUM_CORES | 2 | |

Synthesis keeps the platform's typical library. The Liberty files are those of the PDK
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib). ORFS clears SDC_FILE before clock tree synthesis,
so the SDC path reaches post_cts.tcl as MARCH_SDC.

## Constraints

The clock is 20 ns (50 MHz) on clk, with 0.2 ns of setup and 0.05 ns of hold uncertainty. The
macro's CLK is the clk port, so every port delay counts from the port's edge, and the controller's
own tree latency counts against it. Each input is driven by a sky130_fd_sc_hd__buf_4 and each output
carries 10 fF.

| ports | direction | register edge | delay max (ns) | delay min (ns) | source |
|---|---|---|---|---|---|
| mem_en, mem_we, mem_tm, mem_a, mem_d | to the macro | falling | 3.0 | -0.6 | the datasheet's setup and hold, which every macro bench applies |
| mem_q | from the macro | rising | 6.0 | 1.0 | the datasheet's CLK to Q (3.12 ns at ss, 1.66 ns at ff for the slowest bit); the earliest move of Q (any bit 10% of VDD from its old level) is held to at least 1 ns by the macro's row q_first_move_ff_cold at ff, 1.98 V, 0 C |
| rst_n, start, test_mode, checkerboard | from the tester | rising | 4.0 | 1.0 | a fifth of the period |
| busy, done, fail, fail_addr, fail_bit | to the tester | rising | 4.0 | 0.0 | a fifth of the period |

The budgets at the macro's pins are the datasheet's, which its benches apply and pass. The least
setup and hold measured by the timing bench on the whole macro are at most -0.03 ns (ss) and 0.34 ns (fs) (datasheet, Timing). rst_n is timed like the other inputs, which is
stricter than the controller's reset synchroniser needs. The derate is set_timing_derate -early 0.95
and -late 1.05 with no type, so it applies to cell and net delays alike, and the SDC carries it into
every step of the flow and both corners of the final timing.

## Timing of the routed design

After ORFS, flow/sta.tcl opens 6_final.odb once for each corner with that corner's Liberty alone,
as the sign-off tool does. It extracts parasitics with OpenRCX and the platform's rules, sources the
SDC with ::clock_tree_built set (propagated clock), and writes the constraints back with write_sdc.
Its report holds check_setup, the worst slack for max and min, the worst path of each path group and
the cell usage. flow/figures.py rejects a report with any check_setup warning, a missing section, a
line it cannot parse, a slack that is not a finite number, or a worst path that differs by more than
1 ps from the worst slack. derate_pct is the smallest derate margin in the written-back SDC, taken
over cell and net delays, early and late, clock and data paths and both edges. A kind that is not
derated counts as 0%.

## Results

These figures are from `make flow` on commit a205738 with rtl/march_cm.sv of commit a6a3847 in the
tree. `signoff sim signoff/zebmar.toml march_flow --corner tt -j 1` on the same tree printed the same
figures and met the four rows. The Q budget was then raised from 4 to the datasheet's 6 ns, and
`make flow` with that constraint, in the commit that raised it, printed the same four figures, 353 cells and
3,519.62 um2 (137 s).

| figure | slow | fast | printed |
|---|---|---|---|
| worst setup or recovery slack (ns) | 4.1417 | 5.9533 | setup_slack_ns = 4.1417 |
| worst hold or removal slack (ns) | 0.4520 | 0.1587 | hold_slack_ns = 0.1587 |
| derate (%) | 5 | 5 | derate_pct = 5.0 |
| routing violations | | | route_violations = 0 |

- The worst setup path runs from wait_count[0] on the rising edge to the falling-edge register of
  mem_a[2], half a period.
- The worst hold path is reset_sync[0] to reset_sync[1] at the fast corner. Hold repair after the
  tree added two delay cells, one on rst_n ahead of reset_sync[0], whose removal check missed the
  0.1 ns margin by 25 ps at the fast corner, and one after reset_sync[1] into the reset pins of a
  group of registers.
- At the macro's pins the worst setup slack is 4.44 ns at slow (mem_d[12]) and the worst hold slack
  9.91 ns at fast (mem_tm). From mem_q, setup slack was 12.72 ns at slow with the 4 ns budget (so about
  10.7 ns with 6 ns, by subtraction, not rerun) and hold slack 1.05 ns at fast. These come from
  `report_checks -format end` to and from those ports on the same database and extraction, outside
  run.sh.

The routed block has 353 cells (49 flip-flops) with 3,519.6 um2 of cell area, without 752 fill and
105 tap cells. The die is 93.9 by 93.9 um, at 45% utilization with the tap cells. Synthesis merged
equal registers, so the 16 bits of mem_d come from two flip-flops (the background alternates by
bit), and so do the 16 of the expected word.

On the shared machine `make flow` took 168 s of wall time and 230 CPU-seconds of user time. Of
that, global routing took 33 s, most of it pin access, and detailed routing 70 s. The signoff sim
run took 181 s. Earlier runs of the same flow files took between 149 and 178 s and gave the same
routed database.

## Flow traps

- Yosys's built-in reader stopped with a syntax error at `return (index == 3'd3) || (index ==
  3'd4);` in a function of the controller. SYNTH_HDL_FRONTEND = slang reads it.
- ORFS and OpenROAD print lines such as `clk period_min = 7.21 fmax = 138.79`, which the sign-off
  tool would read as figures. Every tool's output goes to a log under build/flow, and only
  figures.py writes to stdout.
- report_design_area and report_cell_usage do not take OpenSTA's `>>` redirection
  (report_cell_usage stops with STA-0566, and report_design_area prints to the console). sta.tcl
  writes them with `tee -file ... -append -quiet`.
- extract_parasitics leaves march_cm.totCap in the working folder, and the ORFS makefile reads a
  settings.mk from it. ORFS and each timing session run from inside build/flow, so nothing lands in
  the project's sources or in $FLOW_HOME.
- ORFS's make is incremental, so an earlier 6_final.odb can stand for a changed RTL. run.sh empties
  build/flow first.

## Not checked

- No KLayout DRC, LVS or GDS antenna check is run. route_violations counts only the router's own
  DRC and antenna checks. The block holds one sky130_fd_sc_hd__conb_1 (the tie of the reset
  synchroniser's first stage), a cell that can break npc.2 beside some neighbours in the full deck.
- Parasitics come from ORFS's single OpenRCX rule set, not from separate minimum and maximum RC.
- The macro's pin budgets are its benches' stimulus, not characterised setup and hold times.
