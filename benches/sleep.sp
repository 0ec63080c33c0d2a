* Zebmar standby and sleep current: EN low, then SLEEP high with every input low and high
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_array.sp
.include $ROOT/cells/zebmar_probe.sp

* SUPPLIES, one for the bench and one for each always-on group
Vdd vdd 0 {vdd}
Vvdda vdda 0 {vdd}
Vvddo vddo 0 {vdd}
Vvdds vdds 0 {vdd}
Vvddw vddw 0 {vdd}

* INPUTS, each buffer reaches its pin through a zero-volt source
Vclk clk_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBclk clk_s 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2
Vpclk clk_b clk 0
Ven en_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBen en_s 0 0 vdd vdd en_b sky130_fd_sc_hd__buf_2
Vpen en_b en 0
Vwe we_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBwe we_s 0 0 vdd vdd we_b sky130_fd_sc_hd__buf_2
Vpwe we_b we 0
Vtm tm_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBtm tm_s 0 0 vdd vdd tm_b sky130_fd_sc_hd__buf_2
Vptm tm_b tm 0
Vwa wa_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBwa wa_s 0 0 vdd vdd wa_b sky130_fd_sc_hd__buf_2
Vpwa wa_b wa 0
Va0 a0_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBa0 a0_s 0 0 vdd vdd a0_b sky130_fd_sc_hd__buf_2
Vpa0 a0_b a0 0
Va1 a1_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBa1 a1_s 0 0 vdd vdd a1_b sky130_fd_sc_hd__buf_2
Vpa1 a1_b a1 0
Va2 a2_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBa2 a2_s 0 0 vdd vdd a2_b sky130_fd_sc_hd__buf_2
Vpa2 a2_b a2 0
Va3 a3_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBa3 a3_s 0 0 vdd vdd a3_b sky130_fd_sc_hd__buf_2
Vpa3 a3_b a3 0
Vd0 d0_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd0 d0_s 0 0 vdd vdd d0_b sky130_fd_sc_hd__buf_2
Vpd0 d0_b d0 0
Vd1 d1_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd1 d1_s 0 0 vdd vdd d1_b sky130_fd_sc_hd__buf_2
Vpd1 d1_b d1 0
Vd2 d2_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd2 d2_s 0 0 vdd vdd d2_b sky130_fd_sc_hd__buf_2
Vpd2 d2_b d2 0
Vd3 d3_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd3 d3_s 0 0 vdd vdd d3_b sky130_fd_sc_hd__buf_2
Vpd3 d3_b d3 0
Vd4 d4_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd4 d4_s 0 0 vdd vdd d4_b sky130_fd_sc_hd__buf_2
Vpd4 d4_b d4 0
Vd5 d5_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd5 d5_s 0 0 vdd vdd d5_b sky130_fd_sc_hd__buf_2
Vpd5 d5_b d5 0
Vd6 d6_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd6 d6_s 0 0 vdd vdd d6_b sky130_fd_sc_hd__buf_2
Vpd6 d6_b d6 0
Vd7 d7_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd7 d7_s 0 0 vdd vdd d7_b sky130_fd_sc_hd__buf_2
Vpd7 d7_b d7 0
Vd8 d8_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd8 d8_s 0 0 vdd vdd d8_b sky130_fd_sc_hd__buf_2
Vpd8 d8_b d8 0
Vd9 d9_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd9 d9_s 0 0 vdd vdd d9_b sky130_fd_sc_hd__buf_2
Vpd9 d9_b d9 0
Vd10 d10_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd10 d10_s 0 0 vdd vdd d10_b sky130_fd_sc_hd__buf_2
Vpd10 d10_b d10 0
Vd11 d11_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd11 d11_s 0 0 vdd vdd d11_b sky130_fd_sc_hd__buf_2
Vpd11 d11_b d11 0
Vd12 d12_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd12 d12_s 0 0 vdd vdd d12_b sky130_fd_sc_hd__buf_2
Vpd12 d12_b d12 0
Vd13 d13_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd13 d13_s 0 0 vdd vdd d13_b sky130_fd_sc_hd__buf_2
Vpd13 d13_b d13 0
Vd14 d14_s 0 pwl(0 {vdd}
+ 20000.000n {vdd} 20000.100n 0
+ 40000.000n 0 40000.100n {vdd})
XBd14 d14_s 0 0 vdd vdd d14_b sky130_fd_sc_hd__buf_2
Vpd14 d14_b d14 0
Vd15 d15_s 0 pwl(0 0
+ 40000.000n 0 40000.100n {vdd})
XBd15 d15_s 0 0 vdd vdd d15_b sky130_fd_sc_hd__buf_2
Vpd15 d15_b d15 0
Vsleep sleep_s 0 pwl(0 0
+ 20000.000n 0 20000.100n {vdd})
XBsleep sleep_s 0 0 vdd vdd sleep_b sky130_fd_sc_hd__buf_2
Vpsleep sleep_b sleep 0

* MACRO
XM clk en we tm wa a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vddo vdds vddw 0 sleep zebmar_probe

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

* STORED DATA AND OUTPUTS
.ic v(xm.xarray.x0_0_q)=0 v(xm.xarray.x0_0_qb)={vdd}
.ic v(xm.xarray.x0_1_q)=0 v(xm.xarray.x0_1_qb)={vdd}
.ic v(xm.xarray.x0_2_q)=0 v(xm.xarray.x0_2_qb)={vdd}
.ic v(xm.xarray.x0_3_q)=0 v(xm.xarray.x0_3_qb)={vdd}
.ic v(xm.xarray.x0_4_q)={vdd} v(xm.xarray.x0_4_qb)=0
.ic v(xm.xarray.x0_5_q)={vdd} v(xm.xarray.x0_5_qb)=0
.ic v(xm.xarray.x0_6_q)={vdd} v(xm.xarray.x0_6_qb)=0
.ic v(xm.xarray.x0_7_q)={vdd} v(xm.xarray.x0_7_qb)=0
.ic v(xm.xarray.x0_8_q)=0 v(xm.xarray.x0_8_qb)={vdd}
.ic v(xm.xarray.x0_9_q)=0 v(xm.xarray.x0_9_qb)={vdd}
.ic v(xm.xarray.x0_10_q)={vdd} v(xm.xarray.x0_10_qb)=0
.ic v(xm.xarray.x0_11_q)={vdd} v(xm.xarray.x0_11_qb)=0
.ic v(xm.xarray.x0_12_q)=0 v(xm.xarray.x0_12_qb)={vdd}
.ic v(xm.xarray.x0_13_q)=0 v(xm.xarray.x0_13_qb)={vdd}
.ic v(xm.xarray.x0_14_q)={vdd} v(xm.xarray.x0_14_qb)=0
.ic v(xm.xarray.x0_15_q)={vdd} v(xm.xarray.x0_15_qb)=0
.ic v(xm.xarray.x1_0_q)={vdd} v(xm.xarray.x1_0_qb)=0
.ic v(xm.xarray.x1_1_q)=0 v(xm.xarray.x1_1_qb)={vdd}
.ic v(xm.xarray.x1_2_q)=0 v(xm.xarray.x1_2_qb)={vdd}
.ic v(xm.xarray.x1_3_q)=0 v(xm.xarray.x1_3_qb)={vdd}
.ic v(xm.xarray.x1_4_q)=0 v(xm.xarray.x1_4_qb)={vdd}
.ic v(xm.xarray.x1_5_q)={vdd} v(xm.xarray.x1_5_qb)=0
.ic v(xm.xarray.x1_6_q)={vdd} v(xm.xarray.x1_6_qb)=0
.ic v(xm.xarray.x1_7_q)={vdd} v(xm.xarray.x1_7_qb)=0
.ic v(xm.xarray.x1_8_q)={vdd} v(xm.xarray.x1_8_qb)=0
.ic v(xm.xarray.x1_9_q)=0 v(xm.xarray.x1_9_qb)={vdd}
.ic v(xm.xarray.x1_10_q)={vdd} v(xm.xarray.x1_10_qb)=0
.ic v(xm.xarray.x1_11_q)={vdd} v(xm.xarray.x1_11_qb)=0
.ic v(xm.xarray.x1_12_q)={vdd} v(xm.xarray.x1_12_qb)=0
.ic v(xm.xarray.x1_13_q)=0 v(xm.xarray.x1_13_qb)={vdd}
.ic v(xm.xarray.x1_14_q)={vdd} v(xm.xarray.x1_14_qb)=0
.ic v(xm.xarray.x1_15_q)={vdd} v(xm.xarray.x1_15_qb)=0
.ic v(xm.xarray.x2_0_q)=0 v(xm.xarray.x2_0_qb)={vdd}
.ic v(xm.xarray.x2_1_q)={vdd} v(xm.xarray.x2_1_qb)=0
.ic v(xm.xarray.x2_2_q)=0 v(xm.xarray.x2_2_qb)={vdd}
.ic v(xm.xarray.x2_3_q)=0 v(xm.xarray.x2_3_qb)={vdd}
.ic v(xm.xarray.x2_4_q)={vdd} v(xm.xarray.x2_4_qb)=0
.ic v(xm.xarray.x2_5_q)=0 v(xm.xarray.x2_5_qb)={vdd}
.ic v(xm.xarray.x2_6_q)={vdd} v(xm.xarray.x2_6_qb)=0
.ic v(xm.xarray.x2_7_q)={vdd} v(xm.xarray.x2_7_qb)=0
.ic v(xm.xarray.x2_8_q)=0 v(xm.xarray.x2_8_qb)={vdd}
.ic v(xm.xarray.x2_9_q)={vdd} v(xm.xarray.x2_9_qb)=0
.ic v(xm.xarray.x2_10_q)={vdd} v(xm.xarray.x2_10_qb)=0
.ic v(xm.xarray.x2_11_q)={vdd} v(xm.xarray.x2_11_qb)=0
.ic v(xm.xarray.x2_12_q)=0 v(xm.xarray.x2_12_qb)={vdd}
.ic v(xm.xarray.x2_13_q)={vdd} v(xm.xarray.x2_13_qb)=0
.ic v(xm.xarray.x2_14_q)={vdd} v(xm.xarray.x2_14_qb)=0
.ic v(xm.xarray.x2_15_q)={vdd} v(xm.xarray.x2_15_qb)=0
.ic v(xm.xarray.x3_0_q)={vdd} v(xm.xarray.x3_0_qb)=0
.ic v(xm.xarray.x3_1_q)={vdd} v(xm.xarray.x3_1_qb)=0
.ic v(xm.xarray.x3_2_q)=0 v(xm.xarray.x3_2_qb)={vdd}
.ic v(xm.xarray.x3_3_q)=0 v(xm.xarray.x3_3_qb)={vdd}
.ic v(xm.xarray.x3_4_q)=0 v(xm.xarray.x3_4_qb)={vdd}
.ic v(xm.xarray.x3_5_q)=0 v(xm.xarray.x3_5_qb)={vdd}
.ic v(xm.xarray.x3_6_q)={vdd} v(xm.xarray.x3_6_qb)=0
.ic v(xm.xarray.x3_7_q)={vdd} v(xm.xarray.x3_7_qb)=0
.ic v(xm.xarray.x3_8_q)={vdd} v(xm.xarray.x3_8_qb)=0
.ic v(xm.xarray.x3_9_q)={vdd} v(xm.xarray.x3_9_qb)=0
.ic v(xm.xarray.x3_10_q)={vdd} v(xm.xarray.x3_10_qb)=0
.ic v(xm.xarray.x3_11_q)={vdd} v(xm.xarray.x3_11_qb)=0
.ic v(xm.xarray.x3_12_q)={vdd} v(xm.xarray.x3_12_qb)=0
.ic v(xm.xarray.x3_13_q)={vdd} v(xm.xarray.x3_13_qb)=0
.ic v(xm.xarray.x3_14_q)={vdd} v(xm.xarray.x3_14_qb)=0
.ic v(xm.xarray.x3_15_q)={vdd} v(xm.xarray.x3_15_qb)=0
.ic v(xm.xarray.x4_0_q)=0 v(xm.xarray.x4_0_qb)={vdd}
.ic v(xm.xarray.x4_1_q)=0 v(xm.xarray.x4_1_qb)={vdd}
.ic v(xm.xarray.x4_2_q)={vdd} v(xm.xarray.x4_2_qb)=0
.ic v(xm.xarray.x4_3_q)=0 v(xm.xarray.x4_3_qb)={vdd}
.ic v(xm.xarray.x4_4_q)={vdd} v(xm.xarray.x4_4_qb)=0
.ic v(xm.xarray.x4_5_q)={vdd} v(xm.xarray.x4_5_qb)=0
.ic v(xm.xarray.x4_6_q)=0 v(xm.xarray.x4_6_qb)={vdd}
.ic v(xm.xarray.x4_7_q)={vdd} v(xm.xarray.x4_7_qb)=0
.ic v(xm.xarray.x4_8_q)=0 v(xm.xarray.x4_8_qb)={vdd}
.ic v(xm.xarray.x4_9_q)=0 v(xm.xarray.x4_9_qb)={vdd}
.ic v(xm.xarray.x4_10_q)=0 v(xm.xarray.x4_10_qb)={vdd}
.ic v(xm.xarray.x4_11_q)={vdd} v(xm.xarray.x4_11_qb)=0
.ic v(xm.xarray.x4_12_q)=0 v(xm.xarray.x4_12_qb)={vdd}
.ic v(xm.xarray.x4_13_q)=0 v(xm.xarray.x4_13_qb)={vdd}
.ic v(xm.xarray.x4_14_q)=0 v(xm.xarray.x4_14_qb)={vdd}
.ic v(xm.xarray.x4_15_q)={vdd} v(xm.xarray.x4_15_qb)=0
.ic v(xm.xarray.x5_0_q)={vdd} v(xm.xarray.x5_0_qb)=0
.ic v(xm.xarray.x5_1_q)=0 v(xm.xarray.x5_1_qb)={vdd}
.ic v(xm.xarray.x5_2_q)={vdd} v(xm.xarray.x5_2_qb)=0
.ic v(xm.xarray.x5_3_q)=0 v(xm.xarray.x5_3_qb)={vdd}
.ic v(xm.xarray.x5_4_q)=0 v(xm.xarray.x5_4_qb)={vdd}
.ic v(xm.xarray.x5_5_q)={vdd} v(xm.xarray.x5_5_qb)=0
.ic v(xm.xarray.x5_6_q)=0 v(xm.xarray.x5_6_qb)={vdd}
.ic v(xm.xarray.x5_7_q)={vdd} v(xm.xarray.x5_7_qb)=0
.ic v(xm.xarray.x5_8_q)={vdd} v(xm.xarray.x5_8_qb)=0
.ic v(xm.xarray.x5_9_q)=0 v(xm.xarray.x5_9_qb)={vdd}
.ic v(xm.xarray.x5_10_q)=0 v(xm.xarray.x5_10_qb)={vdd}
.ic v(xm.xarray.x5_11_q)={vdd} v(xm.xarray.x5_11_qb)=0
.ic v(xm.xarray.x5_12_q)={vdd} v(xm.xarray.x5_12_qb)=0
.ic v(xm.xarray.x5_13_q)=0 v(xm.xarray.x5_13_qb)={vdd}
.ic v(xm.xarray.x5_14_q)=0 v(xm.xarray.x5_14_qb)={vdd}
.ic v(xm.xarray.x5_15_q)={vdd} v(xm.xarray.x5_15_qb)=0
.ic v(xm.xarray.x6_0_q)=0 v(xm.xarray.x6_0_qb)={vdd}
.ic v(xm.xarray.x6_1_q)={vdd} v(xm.xarray.x6_1_qb)=0
.ic v(xm.xarray.x6_2_q)={vdd} v(xm.xarray.x6_2_qb)=0
.ic v(xm.xarray.x6_3_q)=0 v(xm.xarray.x6_3_qb)={vdd}
.ic v(xm.xarray.x6_4_q)={vdd} v(xm.xarray.x6_4_qb)=0
.ic v(xm.xarray.x6_5_q)=0 v(xm.xarray.x6_5_qb)={vdd}
.ic v(xm.xarray.x6_6_q)=0 v(xm.xarray.x6_6_qb)={vdd}
.ic v(xm.xarray.x6_7_q)={vdd} v(xm.xarray.x6_7_qb)=0
.ic v(xm.xarray.x6_8_q)=0 v(xm.xarray.x6_8_qb)={vdd}
.ic v(xm.xarray.x6_9_q)={vdd} v(xm.xarray.x6_9_qb)=0
.ic v(xm.xarray.x6_10_q)=0 v(xm.xarray.x6_10_qb)={vdd}
.ic v(xm.xarray.x6_11_q)={vdd} v(xm.xarray.x6_11_qb)=0
.ic v(xm.xarray.x6_12_q)=0 v(xm.xarray.x6_12_qb)={vdd}
.ic v(xm.xarray.x6_13_q)={vdd} v(xm.xarray.x6_13_qb)=0
.ic v(xm.xarray.x6_14_q)=0 v(xm.xarray.x6_14_qb)={vdd}
.ic v(xm.xarray.x6_15_q)={vdd} v(xm.xarray.x6_15_qb)=0
.ic v(xm.xarray.x7_0_q)={vdd} v(xm.xarray.x7_0_qb)=0
.ic v(xm.xarray.x7_1_q)={vdd} v(xm.xarray.x7_1_qb)=0
.ic v(xm.xarray.x7_2_q)={vdd} v(xm.xarray.x7_2_qb)=0
.ic v(xm.xarray.x7_3_q)=0 v(xm.xarray.x7_3_qb)={vdd}
.ic v(xm.xarray.x7_4_q)=0 v(xm.xarray.x7_4_qb)={vdd}
.ic v(xm.xarray.x7_5_q)=0 v(xm.xarray.x7_5_qb)={vdd}
.ic v(xm.xarray.x7_6_q)=0 v(xm.xarray.x7_6_qb)={vdd}
.ic v(xm.xarray.x7_7_q)={vdd} v(xm.xarray.x7_7_qb)=0
.ic v(xm.xarray.x7_8_q)={vdd} v(xm.xarray.x7_8_qb)=0
.ic v(xm.xarray.x7_9_q)={vdd} v(xm.xarray.x7_9_qb)=0
.ic v(xm.xarray.x7_10_q)=0 v(xm.xarray.x7_10_qb)={vdd}
.ic v(xm.xarray.x7_11_q)={vdd} v(xm.xarray.x7_11_qb)=0
.ic v(xm.xarray.x7_12_q)={vdd} v(xm.xarray.x7_12_qb)=0
.ic v(xm.xarray.x7_13_q)={vdd} v(xm.xarray.x7_13_qb)=0
.ic v(xm.xarray.x7_14_q)=0 v(xm.xarray.x7_14_qb)={vdd}
.ic v(xm.xarray.x7_15_q)={vdd} v(xm.xarray.x7_15_qb)=0
.ic v(xm.xarray.x8_0_q)=0 v(xm.xarray.x8_0_qb)={vdd}
.ic v(xm.xarray.x8_1_q)=0 v(xm.xarray.x8_1_qb)={vdd}
.ic v(xm.xarray.x8_2_q)=0 v(xm.xarray.x8_2_qb)={vdd}
.ic v(xm.xarray.x8_3_q)={vdd} v(xm.xarray.x8_3_qb)=0
.ic v(xm.xarray.x8_4_q)={vdd} v(xm.xarray.x8_4_qb)=0
.ic v(xm.xarray.x8_5_q)={vdd} v(xm.xarray.x8_5_qb)=0
.ic v(xm.xarray.x8_6_q)={vdd} v(xm.xarray.x8_6_qb)=0
.ic v(xm.xarray.x8_7_q)=0 v(xm.xarray.x8_7_qb)={vdd}
.ic v(xm.xarray.x8_8_q)=0 v(xm.xarray.x8_8_qb)={vdd}
.ic v(xm.xarray.x8_9_q)=0 v(xm.xarray.x8_9_qb)={vdd}
.ic v(xm.xarray.x8_10_q)={vdd} v(xm.xarray.x8_10_qb)=0
.ic v(xm.xarray.x8_11_q)=0 v(xm.xarray.x8_11_qb)={vdd}
.ic v(xm.xarray.x8_12_q)=0 v(xm.xarray.x8_12_qb)={vdd}
.ic v(xm.xarray.x8_13_q)=0 v(xm.xarray.x8_13_qb)={vdd}
.ic v(xm.xarray.x8_14_q)={vdd} v(xm.xarray.x8_14_qb)=0
.ic v(xm.xarray.x8_15_q)=0 v(xm.xarray.x8_15_qb)={vdd}
.ic v(xm.xarray.x9_0_q)={vdd} v(xm.xarray.x9_0_qb)=0
.ic v(xm.xarray.x9_1_q)=0 v(xm.xarray.x9_1_qb)={vdd}
.ic v(xm.xarray.x9_2_q)=0 v(xm.xarray.x9_2_qb)={vdd}
.ic v(xm.xarray.x9_3_q)={vdd} v(xm.xarray.x9_3_qb)=0
.ic v(xm.xarray.x9_4_q)=0 v(xm.xarray.x9_4_qb)={vdd}
.ic v(xm.xarray.x9_5_q)={vdd} v(xm.xarray.x9_5_qb)=0
.ic v(xm.xarray.x9_6_q)={vdd} v(xm.xarray.x9_6_qb)=0
.ic v(xm.xarray.x9_7_q)=0 v(xm.xarray.x9_7_qb)={vdd}
.ic v(xm.xarray.x9_8_q)={vdd} v(xm.xarray.x9_8_qb)=0
.ic v(xm.xarray.x9_9_q)=0 v(xm.xarray.x9_9_qb)={vdd}
.ic v(xm.xarray.x9_10_q)={vdd} v(xm.xarray.x9_10_qb)=0
.ic v(xm.xarray.x9_11_q)=0 v(xm.xarray.x9_11_qb)={vdd}
.ic v(xm.xarray.x9_12_q)={vdd} v(xm.xarray.x9_12_qb)=0
.ic v(xm.xarray.x9_13_q)=0 v(xm.xarray.x9_13_qb)={vdd}
.ic v(xm.xarray.x9_14_q)={vdd} v(xm.xarray.x9_14_qb)=0
.ic v(xm.xarray.x9_15_q)=0 v(xm.xarray.x9_15_qb)={vdd}
.ic v(xm.xarray.x10_0_q)=0 v(xm.xarray.x10_0_qb)={vdd}
.ic v(xm.xarray.x10_1_q)={vdd} v(xm.xarray.x10_1_qb)=0
.ic v(xm.xarray.x10_2_q)=0 v(xm.xarray.x10_2_qb)={vdd}
.ic v(xm.xarray.x10_3_q)={vdd} v(xm.xarray.x10_3_qb)=0
.ic v(xm.xarray.x10_4_q)={vdd} v(xm.xarray.x10_4_qb)=0
.ic v(xm.xarray.x10_5_q)=0 v(xm.xarray.x10_5_qb)={vdd}
.ic v(xm.xarray.x10_6_q)={vdd} v(xm.xarray.x10_6_qb)=0
.ic v(xm.xarray.x10_7_q)=0 v(xm.xarray.x10_7_qb)={vdd}
.ic v(xm.xarray.x10_8_q)=0 v(xm.xarray.x10_8_qb)={vdd}
.ic v(xm.xarray.x10_9_q)={vdd} v(xm.xarray.x10_9_qb)=0
.ic v(xm.xarray.x10_10_q)={vdd} v(xm.xarray.x10_10_qb)=0
.ic v(xm.xarray.x10_11_q)=0 v(xm.xarray.x10_11_qb)={vdd}
.ic v(xm.xarray.x10_12_q)=0 v(xm.xarray.x10_12_qb)={vdd}
.ic v(xm.xarray.x10_13_q)={vdd} v(xm.xarray.x10_13_qb)=0
.ic v(xm.xarray.x10_14_q)={vdd} v(xm.xarray.x10_14_qb)=0
.ic v(xm.xarray.x10_15_q)=0 v(xm.xarray.x10_15_qb)={vdd}
.ic v(xm.xarray.x11_0_q)={vdd} v(xm.xarray.x11_0_qb)=0
.ic v(xm.xarray.x11_1_q)={vdd} v(xm.xarray.x11_1_qb)=0
.ic v(xm.xarray.x11_2_q)=0 v(xm.xarray.x11_2_qb)={vdd}
.ic v(xm.xarray.x11_3_q)={vdd} v(xm.xarray.x11_3_qb)=0
.ic v(xm.xarray.x11_4_q)=0 v(xm.xarray.x11_4_qb)={vdd}
.ic v(xm.xarray.x11_5_q)=0 v(xm.xarray.x11_5_qb)={vdd}
.ic v(xm.xarray.x11_6_q)={vdd} v(xm.xarray.x11_6_qb)=0
.ic v(xm.xarray.x11_7_q)=0 v(xm.xarray.x11_7_qb)={vdd}
.ic v(xm.xarray.x11_8_q)={vdd} v(xm.xarray.x11_8_qb)=0
.ic v(xm.xarray.x11_9_q)={vdd} v(xm.xarray.x11_9_qb)=0
.ic v(xm.xarray.x11_10_q)={vdd} v(xm.xarray.x11_10_qb)=0
.ic v(xm.xarray.x11_11_q)=0 v(xm.xarray.x11_11_qb)={vdd}
.ic v(xm.xarray.x11_12_q)={vdd} v(xm.xarray.x11_12_qb)=0
.ic v(xm.xarray.x11_13_q)={vdd} v(xm.xarray.x11_13_qb)=0
.ic v(xm.xarray.x11_14_q)={vdd} v(xm.xarray.x11_14_qb)=0
.ic v(xm.xarray.x11_15_q)=0 v(xm.xarray.x11_15_qb)={vdd}
.ic v(xm.xarray.x12_0_q)=0 v(xm.xarray.x12_0_qb)={vdd}
.ic v(xm.xarray.x12_1_q)=0 v(xm.xarray.x12_1_qb)={vdd}
.ic v(xm.xarray.x12_2_q)={vdd} v(xm.xarray.x12_2_qb)=0
.ic v(xm.xarray.x12_3_q)={vdd} v(xm.xarray.x12_3_qb)=0
.ic v(xm.xarray.x12_4_q)={vdd} v(xm.xarray.x12_4_qb)=0
.ic v(xm.xarray.x12_5_q)={vdd} v(xm.xarray.x12_5_qb)=0
.ic v(xm.xarray.x12_6_q)=0 v(xm.xarray.x12_6_qb)={vdd}
.ic v(xm.xarray.x12_7_q)=0 v(xm.xarray.x12_7_qb)={vdd}
.ic v(xm.xarray.x12_8_q)=0 v(xm.xarray.x12_8_qb)={vdd}
.ic v(xm.xarray.x12_9_q)=0 v(xm.xarray.x12_9_qb)={vdd}
.ic v(xm.xarray.x12_10_q)=0 v(xm.xarray.x12_10_qb)={vdd}
.ic v(xm.xarray.x12_11_q)=0 v(xm.xarray.x12_11_qb)={vdd}
.ic v(xm.xarray.x12_12_q)=0 v(xm.xarray.x12_12_qb)={vdd}
.ic v(xm.xarray.x12_13_q)=0 v(xm.xarray.x12_13_qb)={vdd}
.ic v(xm.xarray.x12_14_q)=0 v(xm.xarray.x12_14_qb)={vdd}
.ic v(xm.xarray.x12_15_q)=0 v(xm.xarray.x12_15_qb)={vdd}
.ic v(xm.xarray.x13_0_q)={vdd} v(xm.xarray.x13_0_qb)=0
.ic v(xm.xarray.x13_1_q)=0 v(xm.xarray.x13_1_qb)={vdd}
.ic v(xm.xarray.x13_2_q)={vdd} v(xm.xarray.x13_2_qb)=0
.ic v(xm.xarray.x13_3_q)={vdd} v(xm.xarray.x13_3_qb)=0
.ic v(xm.xarray.x13_4_q)=0 v(xm.xarray.x13_4_qb)={vdd}
.ic v(xm.xarray.x13_5_q)={vdd} v(xm.xarray.x13_5_qb)=0
.ic v(xm.xarray.x13_6_q)=0 v(xm.xarray.x13_6_qb)={vdd}
.ic v(xm.xarray.x13_7_q)=0 v(xm.xarray.x13_7_qb)={vdd}
.ic v(xm.xarray.x13_8_q)={vdd} v(xm.xarray.x13_8_qb)=0
.ic v(xm.xarray.x13_9_q)=0 v(xm.xarray.x13_9_qb)={vdd}
.ic v(xm.xarray.x13_10_q)=0 v(xm.xarray.x13_10_qb)={vdd}
.ic v(xm.xarray.x13_11_q)=0 v(xm.xarray.x13_11_qb)={vdd}
.ic v(xm.xarray.x13_12_q)={vdd} v(xm.xarray.x13_12_qb)=0
.ic v(xm.xarray.x13_13_q)=0 v(xm.xarray.x13_13_qb)={vdd}
.ic v(xm.xarray.x13_14_q)=0 v(xm.xarray.x13_14_qb)={vdd}
.ic v(xm.xarray.x13_15_q)=0 v(xm.xarray.x13_15_qb)={vdd}
.ic v(xm.xarray.x14_0_q)=0 v(xm.xarray.x14_0_qb)={vdd}
.ic v(xm.xarray.x14_1_q)={vdd} v(xm.xarray.x14_1_qb)=0
.ic v(xm.xarray.x14_2_q)={vdd} v(xm.xarray.x14_2_qb)=0
.ic v(xm.xarray.x14_3_q)={vdd} v(xm.xarray.x14_3_qb)=0
.ic v(xm.xarray.x14_4_q)={vdd} v(xm.xarray.x14_4_qb)=0
.ic v(xm.xarray.x14_5_q)=0 v(xm.xarray.x14_5_qb)={vdd}
.ic v(xm.xarray.x14_6_q)=0 v(xm.xarray.x14_6_qb)={vdd}
.ic v(xm.xarray.x14_7_q)=0 v(xm.xarray.x14_7_qb)={vdd}
.ic v(xm.xarray.x14_8_q)=0 v(xm.xarray.x14_8_qb)={vdd}
.ic v(xm.xarray.x14_9_q)={vdd} v(xm.xarray.x14_9_qb)=0
.ic v(xm.xarray.x14_10_q)=0 v(xm.xarray.x14_10_qb)={vdd}
.ic v(xm.xarray.x14_11_q)=0 v(xm.xarray.x14_11_qb)={vdd}
.ic v(xm.xarray.x14_12_q)=0 v(xm.xarray.x14_12_qb)={vdd}
.ic v(xm.xarray.x14_13_q)={vdd} v(xm.xarray.x14_13_qb)=0
.ic v(xm.xarray.x14_14_q)=0 v(xm.xarray.x14_14_qb)={vdd}
.ic v(xm.xarray.x14_15_q)=0 v(xm.xarray.x14_15_qb)={vdd}
.ic v(xm.xarray.x15_0_q)={vdd} v(xm.xarray.x15_0_qb)=0
.ic v(xm.xarray.x15_1_q)={vdd} v(xm.xarray.x15_1_qb)=0
.ic v(xm.xarray.x15_2_q)={vdd} v(xm.xarray.x15_2_qb)=0
.ic v(xm.xarray.x15_3_q)={vdd} v(xm.xarray.x15_3_qb)=0
.ic v(xm.xarray.x15_4_q)=0 v(xm.xarray.x15_4_qb)={vdd}
.ic v(xm.xarray.x15_5_q)=0 v(xm.xarray.x15_5_qb)={vdd}
.ic v(xm.xarray.x15_6_q)=0 v(xm.xarray.x15_6_qb)={vdd}
.ic v(xm.xarray.x15_7_q)=0 v(xm.xarray.x15_7_qb)={vdd}
.ic v(xm.xarray.x15_8_q)={vdd} v(xm.xarray.x15_8_qb)=0
.ic v(xm.xarray.x15_9_q)={vdd} v(xm.xarray.x15_9_qb)=0
.ic v(xm.xarray.x15_10_q)=0 v(xm.xarray.x15_10_qb)={vdd}
.ic v(xm.xarray.x15_11_q)=0 v(xm.xarray.x15_11_qb)={vdd}
.ic v(xm.xarray.x15_12_q)={vdd} v(xm.xarray.x15_12_qb)=0
.ic v(xm.xarray.x15_13_q)={vdd} v(xm.xarray.x15_13_qb)=0
.ic v(xm.xarray.x15_14_q)=0 v(xm.xarray.x15_14_qb)={vdd}
.ic v(xm.xarray.x15_15_q)=0 v(xm.xarray.x15_15_qb)={vdd}
.ic v(xm.xdo0.x)=0 v(xm.xdo0.xb)={vdd}
.ic v(xm.xdo1.x)=0 v(xm.xdo1.xb)={vdd}
.ic v(xm.xdo2.x)=0 v(xm.xdo2.xb)={vdd}
.ic v(xm.xdo3.x)=0 v(xm.xdo3.xb)={vdd}
.ic v(xm.xdo4.x)=0 v(xm.xdo4.xb)={vdd}
.ic v(xm.xdo5.x)=0 v(xm.xdo5.xb)={vdd}
.ic v(xm.xdo6.x)=0 v(xm.xdo6.xb)={vdd}
.ic v(xm.xdo7.x)=0 v(xm.xdo7.xb)={vdd}
.ic v(xm.xdo8.x)=0 v(xm.xdo8.xb)={vdd}
.ic v(xm.xdo9.x)=0 v(xm.xdo9.xb)={vdd}
.ic v(xm.xdo10.x)=0 v(xm.xdo10.xb)={vdd}
.ic v(xm.xdo11.x)=0 v(xm.xdo11.xb)={vdd}
.ic v(xm.xdo12.x)=0 v(xm.xdo12.xb)={vdd}
.ic v(xm.xdo13.x)=0 v(xm.xdo13.xb)={vdd}
.ic v(xm.xdo14.x)=0 v(xm.xdo14.xb)={vdd}
.ic v(xm.xdo15.x)=0 v(xm.xdo15.xb)={vdd}

* Gear integration: with the long steps of a static deck, the trapezoidal rule rings from
* step to step by tens of uA on each supply, and the nA figure is the small difference.
.options klu method=gear
.save i(vvdda) i(vvddo) i(vvdds) i(vvddw) v(clk) i(vpclk) v(en) i(vpen) v(we) i(vpwe) v(tm) i(vptm) v(wa) i(vpwa) v(a0) i(vpa0) v(a1) i(vpa1) v(a2) i(vpa2) v(a3) i(vpa3) v(d0) i(vpd0) v(d1) i(vpd1) v(d2) i(vpd2) v(d3) i(vpd3) v(d4) i(vpd4) v(d5) i(vpd5) v(d6) i(vpd6) v(d7) i(vpd7) v(d8) i(vpd8) v(d9) i(vpd9) v(d10) i(vpd10) v(d11) i(vpd11) v(d12) i(vpd12) v(d13) i(vpd13) v(d14) i(vpd14) v(d15) i(vpd15) v(sleep) i(vpsleep) v(vdd)
.tran 0.1n 60000n 0 100n uic

.control
run
let rise_pct = -100
let vsupply = v(vdd)[0]
meas tran i_array_standby avg i(vvdda) from=19000n to=20000n
let i_array_standby_ua = -i_array_standby * 1e6
echo "i_array_standby_ua = $&i_array_standby_ua"
meas tran i_dout_standby avg i(vvddo) from=19000n to=20000n
let i_dout_standby_ua = -i_dout_standby * 1e6
echo "i_dout_standby_ua = $&i_dout_standby_ua"
meas tran i_sleep_block_standby avg i(vvdds) from=19000n to=20000n
let i_sleep_block_standby_ua = -i_sleep_block_standby * 1e6
echo "i_sleep_block_standby_ua = $&i_sleep_block_standby_ua"
meas tran i_wells_standby avg i(vvddw) from=19000n to=20000n
let i_wells_standby_ua = -i_wells_standby * 1e6
echo "i_wells_standby_ua = $&i_wells_standby_ua"
let i_pins_standby_ua = 0
let p_clk = v(clk) * i(vpclk)
meas tran p_clk_standby avg p_clk from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_clk_standby / vsupply * 1e6
let p_en = v(en) * i(vpen)
meas tran p_en_standby avg p_en from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_en_standby / vsupply * 1e6
let p_we = v(we) * i(vpwe)
meas tran p_we_standby avg p_we from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_we_standby / vsupply * 1e6
let p_tm = v(tm) * i(vptm)
meas tran p_tm_standby avg p_tm from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_tm_standby / vsupply * 1e6
let p_wa = v(wa) * i(vpwa)
meas tran p_wa_standby avg p_wa from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_wa_standby / vsupply * 1e6
let p_a0 = v(a0) * i(vpa0)
meas tran p_a0_standby avg p_a0 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_a0_standby / vsupply * 1e6
let p_a1 = v(a1) * i(vpa1)
meas tran p_a1_standby avg p_a1 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_a1_standby / vsupply * 1e6
let p_a2 = v(a2) * i(vpa2)
meas tran p_a2_standby avg p_a2 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_a2_standby / vsupply * 1e6
let p_a3 = v(a3) * i(vpa3)
meas tran p_a3_standby avg p_a3 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_a3_standby / vsupply * 1e6
let p_d0 = v(d0) * i(vpd0)
meas tran p_d0_standby avg p_d0 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d0_standby / vsupply * 1e6
let p_d1 = v(d1) * i(vpd1)
meas tran p_d1_standby avg p_d1 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d1_standby / vsupply * 1e6
let p_d2 = v(d2) * i(vpd2)
meas tran p_d2_standby avg p_d2 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d2_standby / vsupply * 1e6
let p_d3 = v(d3) * i(vpd3)
meas tran p_d3_standby avg p_d3 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d3_standby / vsupply * 1e6
let p_d4 = v(d4) * i(vpd4)
meas tran p_d4_standby avg p_d4 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d4_standby / vsupply * 1e6
let p_d5 = v(d5) * i(vpd5)
meas tran p_d5_standby avg p_d5 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d5_standby / vsupply * 1e6
let p_d6 = v(d6) * i(vpd6)
meas tran p_d6_standby avg p_d6 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d6_standby / vsupply * 1e6
let p_d7 = v(d7) * i(vpd7)
meas tran p_d7_standby avg p_d7 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d7_standby / vsupply * 1e6
let p_d8 = v(d8) * i(vpd8)
meas tran p_d8_standby avg p_d8 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d8_standby / vsupply * 1e6
let p_d9 = v(d9) * i(vpd9)
meas tran p_d9_standby avg p_d9 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d9_standby / vsupply * 1e6
let p_d10 = v(d10) * i(vpd10)
meas tran p_d10_standby avg p_d10 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d10_standby / vsupply * 1e6
let p_d11 = v(d11) * i(vpd11)
meas tran p_d11_standby avg p_d11 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d11_standby / vsupply * 1e6
let p_d12 = v(d12) * i(vpd12)
meas tran p_d12_standby avg p_d12 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d12_standby / vsupply * 1e6
let p_d13 = v(d13) * i(vpd13)
meas tran p_d13_standby avg p_d13 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d13_standby / vsupply * 1e6
let p_d14 = v(d14) * i(vpd14)
meas tran p_d14_standby avg p_d14 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d14_standby / vsupply * 1e6
let p_d15 = v(d15) * i(vpd15)
meas tran p_d15_standby avg p_d15 from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_d15_standby / vsupply * 1e6
let p_sleep = v(sleep) * i(vpsleep)
meas tran p_sleep_standby avg p_sleep from=19000n to=20000n
let i_pins_standby_ua = i_pins_standby_ua + p_sleep_standby / vsupply * 1e6
echo "i_pins_standby_ua = $&i_pins_standby_ua"
let i_standby_ua = i_pins_standby_ua + i_array_standby_ua + i_dout_standby_ua + i_sleep_block_standby_ua + i_wells_standby_ua
echo "i_standby_ua = $&i_standby_ua"
let total = -(i(vvdda) + i(vvddo) + i(vvdds) + i(vvddw))
meas tran w1_standby avg total from=18000n to=19000n
meas tran w2_standby avg total from=19000n to=20000n
let d = (w2_standby - w1_standby) / w1_standby * 100
let i_window1_ua = w1_standby * 1e6
let i_window2_ua = w2_standby * 1e6
let window_disagreement_pct = abs(d)
echo "i_window1_ua = $&i_window1_ua"
echo "i_window2_ua = $&i_window2_ua"
echo "window_disagreement_pct = $&window_disagreement_pct"
meas tran i_array_low avg i(vvdda) from=39000n to=40000n
let i_array_low_ua = -i_array_low * 1e6
echo "i_array_low_ua = $&i_array_low_ua"
meas tran i_dout_low avg i(vvddo) from=39000n to=40000n
let i_dout_low_ua = -i_dout_low * 1e6
echo "i_dout_low_ua = $&i_dout_low_ua"
meas tran i_sleep_block_low avg i(vvdds) from=39000n to=40000n
let i_sleep_block_low_ua = -i_sleep_block_low * 1e6
echo "i_sleep_block_low_ua = $&i_sleep_block_low_ua"
meas tran i_wells_low avg i(vvddw) from=39000n to=40000n
let i_wells_low_ua = -i_wells_low * 1e6
echo "i_wells_low_ua = $&i_wells_low_ua"
let i_pins_low_ua = 0
let p_clk = v(clk) * i(vpclk)
meas tran p_clk_low avg p_clk from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_clk_low / vsupply * 1e6
let p_en = v(en) * i(vpen)
meas tran p_en_low avg p_en from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_en_low / vsupply * 1e6
let p_we = v(we) * i(vpwe)
meas tran p_we_low avg p_we from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_we_low / vsupply * 1e6
let p_tm = v(tm) * i(vptm)
meas tran p_tm_low avg p_tm from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_tm_low / vsupply * 1e6
let p_wa = v(wa) * i(vpwa)
meas tran p_wa_low avg p_wa from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_wa_low / vsupply * 1e6
let p_a0 = v(a0) * i(vpa0)
meas tran p_a0_low avg p_a0 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_a0_low / vsupply * 1e6
let p_a1 = v(a1) * i(vpa1)
meas tran p_a1_low avg p_a1 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_a1_low / vsupply * 1e6
let p_a2 = v(a2) * i(vpa2)
meas tran p_a2_low avg p_a2 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_a2_low / vsupply * 1e6
let p_a3 = v(a3) * i(vpa3)
meas tran p_a3_low avg p_a3 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_a3_low / vsupply * 1e6
let p_d0 = v(d0) * i(vpd0)
meas tran p_d0_low avg p_d0 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d0_low / vsupply * 1e6
let p_d1 = v(d1) * i(vpd1)
meas tran p_d1_low avg p_d1 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d1_low / vsupply * 1e6
let p_d2 = v(d2) * i(vpd2)
meas tran p_d2_low avg p_d2 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d2_low / vsupply * 1e6
let p_d3 = v(d3) * i(vpd3)
meas tran p_d3_low avg p_d3 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d3_low / vsupply * 1e6
let p_d4 = v(d4) * i(vpd4)
meas tran p_d4_low avg p_d4 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d4_low / vsupply * 1e6
let p_d5 = v(d5) * i(vpd5)
meas tran p_d5_low avg p_d5 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d5_low / vsupply * 1e6
let p_d6 = v(d6) * i(vpd6)
meas tran p_d6_low avg p_d6 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d6_low / vsupply * 1e6
let p_d7 = v(d7) * i(vpd7)
meas tran p_d7_low avg p_d7 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d7_low / vsupply * 1e6
let p_d8 = v(d8) * i(vpd8)
meas tran p_d8_low avg p_d8 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d8_low / vsupply * 1e6
let p_d9 = v(d9) * i(vpd9)
meas tran p_d9_low avg p_d9 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d9_low / vsupply * 1e6
let p_d10 = v(d10) * i(vpd10)
meas tran p_d10_low avg p_d10 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d10_low / vsupply * 1e6
let p_d11 = v(d11) * i(vpd11)
meas tran p_d11_low avg p_d11 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d11_low / vsupply * 1e6
let p_d12 = v(d12) * i(vpd12)
meas tran p_d12_low avg p_d12 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d12_low / vsupply * 1e6
let p_d13 = v(d13) * i(vpd13)
meas tran p_d13_low avg p_d13 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d13_low / vsupply * 1e6
let p_d14 = v(d14) * i(vpd14)
meas tran p_d14_low avg p_d14 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d14_low / vsupply * 1e6
let p_d15 = v(d15) * i(vpd15)
meas tran p_d15_low avg p_d15 from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_d15_low / vsupply * 1e6
let p_sleep = v(sleep) * i(vpsleep)
meas tran p_sleep_low avg p_sleep from=39000n to=40000n
let i_pins_low_ua = i_pins_low_ua + p_sleep_low / vsupply * 1e6
echo "i_pins_low_ua = $&i_pins_low_ua"
let i_sleep_low_ua = i_pins_low_ua + i_array_low_ua + i_dout_low_ua + i_sleep_block_low_ua + i_wells_low_ua
echo "i_sleep_low_ua = $&i_sleep_low_ua"
let total = -(i(vvdda) + i(vvddo) + i(vvdds) + i(vvddw))
meas tran w1_low avg total from=38000n to=39000n
meas tran w2_low avg total from=39000n to=40000n
let d = (w2_low - w1_low) / w1_low * 100
let rise_pct = (rise_pct + d + abs(rise_pct - d)) / 2
meas tran i_array_high avg i(vvdda) from=59000n to=60000n
let i_array_high_ua = -i_array_high * 1e6
echo "i_array_high_ua = $&i_array_high_ua"
meas tran i_dout_high avg i(vvddo) from=59000n to=60000n
let i_dout_high_ua = -i_dout_high * 1e6
echo "i_dout_high_ua = $&i_dout_high_ua"
meas tran i_sleep_block_high avg i(vvdds) from=59000n to=60000n
let i_sleep_block_high_ua = -i_sleep_block_high * 1e6
echo "i_sleep_block_high_ua = $&i_sleep_block_high_ua"
meas tran i_wells_high avg i(vvddw) from=59000n to=60000n
let i_wells_high_ua = -i_wells_high * 1e6
echo "i_wells_high_ua = $&i_wells_high_ua"
let i_pins_high_ua = 0
let p_clk = v(clk) * i(vpclk)
meas tran p_clk_high avg p_clk from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_clk_high / vsupply * 1e6
let p_en = v(en) * i(vpen)
meas tran p_en_high avg p_en from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_en_high / vsupply * 1e6
let p_we = v(we) * i(vpwe)
meas tran p_we_high avg p_we from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_we_high / vsupply * 1e6
let p_tm = v(tm) * i(vptm)
meas tran p_tm_high avg p_tm from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_tm_high / vsupply * 1e6
let p_wa = v(wa) * i(vpwa)
meas tran p_wa_high avg p_wa from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_wa_high / vsupply * 1e6
let p_a0 = v(a0) * i(vpa0)
meas tran p_a0_high avg p_a0 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_a0_high / vsupply * 1e6
let p_a1 = v(a1) * i(vpa1)
meas tran p_a1_high avg p_a1 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_a1_high / vsupply * 1e6
let p_a2 = v(a2) * i(vpa2)
meas tran p_a2_high avg p_a2 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_a2_high / vsupply * 1e6
let p_a3 = v(a3) * i(vpa3)
meas tran p_a3_high avg p_a3 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_a3_high / vsupply * 1e6
let p_d0 = v(d0) * i(vpd0)
meas tran p_d0_high avg p_d0 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d0_high / vsupply * 1e6
let p_d1 = v(d1) * i(vpd1)
meas tran p_d1_high avg p_d1 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d1_high / vsupply * 1e6
let p_d2 = v(d2) * i(vpd2)
meas tran p_d2_high avg p_d2 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d2_high / vsupply * 1e6
let p_d3 = v(d3) * i(vpd3)
meas tran p_d3_high avg p_d3 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d3_high / vsupply * 1e6
let p_d4 = v(d4) * i(vpd4)
meas tran p_d4_high avg p_d4 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d4_high / vsupply * 1e6
let p_d5 = v(d5) * i(vpd5)
meas tran p_d5_high avg p_d5 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d5_high / vsupply * 1e6
let p_d6 = v(d6) * i(vpd6)
meas tran p_d6_high avg p_d6 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d6_high / vsupply * 1e6
let p_d7 = v(d7) * i(vpd7)
meas tran p_d7_high avg p_d7 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d7_high / vsupply * 1e6
let p_d8 = v(d8) * i(vpd8)
meas tran p_d8_high avg p_d8 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d8_high / vsupply * 1e6
let p_d9 = v(d9) * i(vpd9)
meas tran p_d9_high avg p_d9 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d9_high / vsupply * 1e6
let p_d10 = v(d10) * i(vpd10)
meas tran p_d10_high avg p_d10 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d10_high / vsupply * 1e6
let p_d11 = v(d11) * i(vpd11)
meas tran p_d11_high avg p_d11 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d11_high / vsupply * 1e6
let p_d12 = v(d12) * i(vpd12)
meas tran p_d12_high avg p_d12 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d12_high / vsupply * 1e6
let p_d13 = v(d13) * i(vpd13)
meas tran p_d13_high avg p_d13 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d13_high / vsupply * 1e6
let p_d14 = v(d14) * i(vpd14)
meas tran p_d14_high avg p_d14 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d14_high / vsupply * 1e6
let p_d15 = v(d15) * i(vpd15)
meas tran p_d15_high avg p_d15 from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_d15_high / vsupply * 1e6
let p_sleep = v(sleep) * i(vpsleep)
meas tran p_sleep_high avg p_sleep from=59000n to=60000n
let i_pins_high_ua = i_pins_high_ua + p_sleep_high / vsupply * 1e6
echo "i_pins_high_ua = $&i_pins_high_ua"
let i_sleep_high_ua = i_pins_high_ua + i_array_high_ua + i_dout_high_ua + i_sleep_block_high_ua + i_wells_high_ua
echo "i_sleep_high_ua = $&i_sleep_high_ua"
let total = -(i(vvdda) + i(vvddo) + i(vvdds) + i(vvddw))
meas tran w1_high avg total from=58000n to=59000n
meas tran w2_high avg total from=59000n to=60000n
let d = (w2_high - w1_high) / w1_high * 100
let rise_pct = (rise_pct + d + abs(rise_pct - d)) / 2
echo "sleep_rise_pct = $&rise_pct"
.endc
.end
