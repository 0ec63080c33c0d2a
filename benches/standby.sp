* Zebmar standby current: EN low, CLK stopped low, TM low, every word written
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_array.sp
.include $ROOT/cells/zebmar.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* INPUTS
Ven en_s 0 pwl(0 {vdd}
+ 206.000n {vdd} 206.100n 0)
XBen en_s 0 0 vdd vdd en_b sky130_fd_sc_hd__buf_2
Vpin_en en_b en 0
Vwe we_s 0 pwl(0 {vdd}
+ 194.000n {vdd} 194.100n 0)
XBwe we_s 0 0 vdd vdd we_b sky130_fd_sc_hd__buf_2
Vpin_we we_b we 0
Vtm tm_s 0 pwl(0 0)
XBtm tm_s 0 0 vdd vdd tm_b sky130_fd_sc_hd__buf_2
Vpin_tm tm_b tm 0
Va0 a0_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBa0 a0_s 0 0 vdd vdd a0_b sky130_fd_sc_hd__buf_2
Vpin_a0 a0_b a0 0
Va1 a1_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 74.000n 0 74.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 122.000n 0 122.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 170.000n 0 170.100n {vdd})
XBa1 a1_s 0 0 vdd vdd a1_b sky130_fd_sc_hd__buf_2
Vpin_a1 a1_b a1 0
Va2 a2_s 0 pwl(0 0
+ 50.000n 0 50.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 146.000n 0 146.100n {vdd})
XBa2 a2_s 0 0 vdd vdd a2_b sky130_fd_sc_hd__buf_2
Vpin_a2 a2_b a2 0
Va3 a3_s 0 pwl(0 0
+ 98.000n 0 98.100n {vdd})
XBa3 a3_s 0 0 vdd vdd a3_b sky130_fd_sc_hd__buf_2
Vpin_a3 a3_b a3 0
Vd0 d0_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd0 d0_s 0 0 vdd vdd d0_b sky130_fd_sc_hd__buf_2
Vpin_d0 d0_b d0 0
Vd1 d1_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd1 d1_s 0 0 vdd vdd d1_b sky130_fd_sc_hd__buf_2
Vpin_d1 d1_b d1 0
Vd2 d2_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd2 d2_s 0 0 vdd vdd d2_b sky130_fd_sc_hd__buf_2
Vpin_d2 d2_b d2 0
Vd3 d3_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd3 d3_s 0 0 vdd vdd d3_b sky130_fd_sc_hd__buf_2
Vpin_d3 d3_b d3 0
Vd4 d4_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd4 d4_s 0 0 vdd vdd d4_b sky130_fd_sc_hd__buf_2
Vpin_d4 d4_b d4 0
Vd5 d5_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd5 d5_s 0 0 vdd vdd d5_b sky130_fd_sc_hd__buf_2
Vpin_d5 d5_b d5 0
Vd6 d6_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd6 d6_s 0 0 vdd vdd d6_b sky130_fd_sc_hd__buf_2
Vpin_d6 d6_b d6 0
Vd7 d7_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd7 d7_s 0 0 vdd vdd d7_b sky130_fd_sc_hd__buf_2
Vpin_d7 d7_b d7 0
Vd8 d8_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd8 d8_s 0 0 vdd vdd d8_b sky130_fd_sc_hd__buf_2
Vpin_d8 d8_b d8 0
Vd9 d9_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd9 d9_s 0 0 vdd vdd d9_b sky130_fd_sc_hd__buf_2
Vpin_d9 d9_b d9 0
Vd10 d10_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd10 d10_s 0 0 vdd vdd d10_b sky130_fd_sc_hd__buf_2
Vpin_d10 d10_b d10 0
Vd11 d11_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd11 d11_s 0 0 vdd vdd d11_b sky130_fd_sc_hd__buf_2
Vpin_d11 d11_b d11 0
Vd12 d12_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd12 d12_s 0 0 vdd vdd d12_b sky130_fd_sc_hd__buf_2
Vpin_d12 d12_b d12 0
Vd13 d13_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd13 d13_s 0 0 vdd vdd d13_b sky130_fd_sc_hd__buf_2
Vpin_d13 d13_b d13 0
Vd14 d14_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd}
+ 86.000n {vdd} 86.100n 0
+ 98.000n 0 98.100n {vdd}
+ 110.000n {vdd} 110.100n 0
+ 122.000n 0 122.100n {vdd}
+ 134.000n {vdd} 134.100n 0
+ 146.000n 0 146.100n {vdd}
+ 158.000n {vdd} 158.100n 0
+ 170.000n 0 170.100n {vdd}
+ 182.000n {vdd} 182.100n 0)
XBd14 d14_s 0 0 vdd vdd d14_b sky130_fd_sc_hd__buf_2
Vpin_d14 d14_b d14 0
Vd15 d15_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 26.000n {vdd} 26.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0
+ 86.000n 0 86.100n {vdd}
+ 98.000n {vdd} 98.100n 0
+ 110.000n 0 110.100n {vdd}
+ 122.000n {vdd} 122.100n 0
+ 134.000n 0 134.100n {vdd}
+ 146.000n {vdd} 146.100n 0
+ 158.000n 0 158.100n {vdd}
+ 170.000n {vdd} 170.100n 0
+ 182.000n 0 182.100n {vdd})
XBd15 d15_s 0 0 vdd vdd d15_b sky130_fd_sc_hd__buf_2
Vpin_d15 d15_b d15 0
Vclk clk_s 0 pwl(0 0
+ 5.000n 0 5.100n {vdd}
+ 11.000n {vdd} 11.100n 0
+ 17.000n 0 17.100n {vdd}
+ 23.000n {vdd} 23.100n 0
+ 29.000n 0 29.100n {vdd}
+ 35.000n {vdd} 35.100n 0
+ 41.000n 0 41.100n {vdd}
+ 47.000n {vdd} 47.100n 0
+ 53.000n 0 53.100n {vdd}
+ 59.000n {vdd} 59.100n 0
+ 65.000n 0 65.100n {vdd}
+ 71.000n {vdd} 71.100n 0
+ 77.000n 0 77.100n {vdd}
+ 83.000n {vdd} 83.100n 0
+ 89.000n 0 89.100n {vdd}
+ 95.000n {vdd} 95.100n 0
+ 101.000n 0 101.100n {vdd}
+ 107.000n {vdd} 107.100n 0
+ 113.000n 0 113.100n {vdd}
+ 119.000n {vdd} 119.100n 0
+ 125.000n 0 125.100n {vdd}
+ 131.000n {vdd} 131.100n 0
+ 137.000n 0 137.100n {vdd}
+ 143.000n {vdd} 143.100n 0
+ 149.000n 0 149.100n {vdd}
+ 155.000n {vdd} 155.100n 0
+ 161.000n 0 161.100n {vdd}
+ 167.000n {vdd} 167.100n 0
+ 173.000n 0 173.100n {vdd}
+ 179.000n {vdd} 179.100n 0
+ 185.000n 0 185.100n {vdd}
+ 191.000n {vdd} 191.100n 0
+ 197.000n 0 197.100n {vdd}
+ 203.000n {vdd} 203.100n 0)
XBclk clk_s 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2
Vpin_clk clk_b clk 0
Vsleep sleep_s 0 pwl(0 0)
XBsleep sleep_s 0 0 vdd vdd sleep_b sky130_fd_sc_hd__buf_2
Vpin_sleep sleep_b sleep 0

* MACRO
XM clk en we tm a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 sleep zebmar

* LOADS
XL0 q0 0 0 vdd vdd ql0 sky130_fd_sc_hd__inv_1
XL1 q1 0 0 vdd vdd ql1 sky130_fd_sc_hd__inv_1
XL2 q2 0 0 vdd vdd ql2 sky130_fd_sc_hd__inv_1
XL3 q3 0 0 vdd vdd ql3 sky130_fd_sc_hd__inv_1
XL4 q4 0 0 vdd vdd ql4 sky130_fd_sc_hd__inv_1
XL5 q5 0 0 vdd vdd ql5 sky130_fd_sc_hd__inv_1
XL6 q6 0 0 vdd vdd ql6 sky130_fd_sc_hd__inv_1
XL7 q7 0 0 vdd vdd ql7 sky130_fd_sc_hd__inv_1
XL8 q8 0 0 vdd vdd ql8 sky130_fd_sc_hd__inv_1
XL9 q9 0 0 vdd vdd ql9 sky130_fd_sc_hd__inv_1
XL10 q10 0 0 vdd vdd ql10 sky130_fd_sc_hd__inv_1
XL11 q11 0 0 vdd vdd ql11 sky130_fd_sc_hd__inv_1
XL12 q12 0 0 vdd vdd ql12 sky130_fd_sc_hd__inv_1
XL13 q13 0 0 vdd vdd ql13 sky130_fd_sc_hd__inv_1
XL14 q14 0 0 vdd vdd ql14 sky130_fd_sc_hd__inv_1
XL15 q15 0 0 vdd vdd ql15 sky130_fd_sc_hd__inv_1

.options klu method=gear
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) v(vddm) i(vddm) v(clk) i(vpin_clk) v(en) i(vpin_en) v(we) i(vpin_we) v(tm) i(vpin_tm) v(a0) i(vpin_a0) v(a1) i(vpin_a1) v(a2) i(vpin_a2) v(a3) i(vpin_a3) v(d0) i(vpin_d0) v(d1) i(vpin_d1) v(d2) i(vpin_d2) v(d3) i(vpin_d3) v(d4) i(vpin_d4) v(d5) i(vpin_d5) v(d6) i(vpin_d6) v(d7) i(vpin_d7) v(d8) i(vpin_d8) v(d9) i(vpin_d9) v(d10) i(vpin_d10) v(d11) i(vpin_d11) v(d12) i(vpin_d12) v(d13) i(vpin_d13) v(d14) i(vpin_d14) v(d15) i(vpin_d15) v(sleep) i(vpin_sleep)
.tran 0.02n 1507.100n 0 10.0n

.control
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
* The writes put every cell at a full level, and the read every output latch, before the idle
* tail. The operating point leaves the output latches at their metastable point and may leave
* a cell there, drawing crowbar current, so no figure is printed unless the read is right.
* A pin held high adds its whole current, and a pin held low only returns current already
* drawn from VDD, so the figure is the power taken from VDD and the pins over VDD.
let p_pins = v(clk) * i(vpin_clk) + v(en) * i(vpin_en) + v(we) * i(vpin_we) + v(tm) * i(vpin_tm) + v(a0) * i(vpin_a0) + v(a1) * i(vpin_a1)
let p_pins = p_pins + v(a2) * i(vpin_a2) + v(a3) * i(vpin_a3) + v(d0) * i(vpin_d0) + v(d1) * i(vpin_d1) + v(d2) * i(vpin_d2) + v(d3) * i(vpin_d3)
let p_pins = p_pins + v(d4) * i(vpin_d4) + v(d5) * i(vpin_d5) + v(d6) * i(vpin_d6) + v(d7) * i(vpin_d7) + v(d8) * i(vpin_d8) + v(d9) * i(vpin_d9)
let p_pins = p_pins + v(d10) * i(vpin_d10) + v(d11) * i(vpin_d11) + v(d12) * i(vpin_d12) + v(d13) * i(vpin_d13) + v(d14) * i(vpin_d14) + v(d15) * i(vpin_d15)
let p_pins = p_pins + v(sleep) * i(vpin_sleep)
let i_pins = p_pins / v(vddm)
let i_total = i_pins - i(vddm)
meas tran i_first avg i_total from=1206.100n to=1306.100n
meas tran i_second avg i_total from=1406.100n to=1506.100n
meas tran i_pins_first avg i_pins from=1206.100n to=1306.100n
let i_standby_ua = i_first * 1e6
let i_window1_ua = i_first * 1e6
let i_window2_ua = i_second * 1e6
let i_pins_ua = i_pins_first * 1e6
let window_disagreement_pct = 100 * abs(i_second - i_first) / i_first
let bits_wrong = 0
meas tran s16_0 find v(q0) at=207.000n
let bits_wrong = bits_wrong + ((s16_0 gt vh) ne 0)
if ((s16_0 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 0, expected 0, Q at $&s16_0 V"
end
meas tran s16_1 find v(q1) at=207.000n
let bits_wrong = bits_wrong + ((s16_1 gt vh) ne 1)
if ((s16_1 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 1, expected 1, Q at $&s16_1 V"
end
meas tran s16_2 find v(q2) at=207.000n
let bits_wrong = bits_wrong + ((s16_2 gt vh) ne 0)
if ((s16_2 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 2, expected 0, Q at $&s16_2 V"
end
meas tran s16_3 find v(q3) at=207.000n
let bits_wrong = bits_wrong + ((s16_3 gt vh) ne 1)
if ((s16_3 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 3, expected 1, Q at $&s16_3 V"
end
meas tran s16_4 find v(q4) at=207.000n
let bits_wrong = bits_wrong + ((s16_4 gt vh) ne 0)
if ((s16_4 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 4, expected 0, Q at $&s16_4 V"
end
meas tran s16_5 find v(q5) at=207.000n
let bits_wrong = bits_wrong + ((s16_5 gt vh) ne 1)
if ((s16_5 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 5, expected 1, Q at $&s16_5 V"
end
meas tran s16_6 find v(q6) at=207.000n
let bits_wrong = bits_wrong + ((s16_6 gt vh) ne 0)
if ((s16_6 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 6, expected 0, Q at $&s16_6 V"
end
meas tran s16_7 find v(q7) at=207.000n
let bits_wrong = bits_wrong + ((s16_7 gt vh) ne 1)
if ((s16_7 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 7, expected 1, Q at $&s16_7 V"
end
meas tran s16_8 find v(q8) at=207.000n
let bits_wrong = bits_wrong + ((s16_8 gt vh) ne 0)
if ((s16_8 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 8, expected 0, Q at $&s16_8 V"
end
meas tran s16_9 find v(q9) at=207.000n
let bits_wrong = bits_wrong + ((s16_9 gt vh) ne 1)
if ((s16_9 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 9, expected 1, Q at $&s16_9 V"
end
meas tran s16_10 find v(q10) at=207.000n
let bits_wrong = bits_wrong + ((s16_10 gt vh) ne 0)
if ((s16_10 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 10, expected 0, Q at $&s16_10 V"
end
meas tran s16_11 find v(q11) at=207.000n
let bits_wrong = bits_wrong + ((s16_11 gt vh) ne 1)
if ((s16_11 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 11, expected 1, Q at $&s16_11 V"
end
meas tran s16_12 find v(q12) at=207.000n
let bits_wrong = bits_wrong + ((s16_12 gt vh) ne 0)
if ((s16_12 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 12, expected 0, Q at $&s16_12 V"
end
meas tran s16_13 find v(q13) at=207.000n
let bits_wrong = bits_wrong + ((s16_13 gt vh) ne 1)
if ((s16_13 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 13, expected 1, Q at $&s16_13 V"
end
meas tran s16_14 find v(q14) at=207.000n
let bits_wrong = bits_wrong + ((s16_14 gt vh) ne 0)
if ((s16_14 gt vh) ne 0)
echo "wrong bit: cycle 16, address 15, bit 14, expected 0, Q at $&s16_14 V"
end
meas tran s16_15 find v(q15) at=207.000n
let bits_wrong = bits_wrong + ((s16_15 gt vh) ne 1)
if ((s16_15 gt vh) ne 1)
echo "wrong bit: cycle 16, address 15, bit 15, expected 1, Q at $&s16_15 V"
end
echo "bits_wrong = $&bits_wrong"
if bits_wrong eq 0
  echo "i_standby_ua = $&i_standby_ua"
  echo "i_window1_ua = $&i_window1_ua"
  echo "i_window2_ua = $&i_window2_ua"
  echo "i_pins_ua = $&i_pins_ua"
  echo "window_disagreement_pct = $&window_disagreement_pct"
end
.endc
.end
