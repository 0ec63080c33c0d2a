* Zebmar read access: row 15 read with a pattern and its inverse
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_array.sp
.include $ROOT/cells/zebmar.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* INPUTS
Ven en_s 0 pwl(0 {vdd})
XBen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd}
+ 74.000n {vdd} 74.100n 0)
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 0)
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Vwa wa_s 0 pwl(0 0)
XBwa wa_s 0 0 vdd vdd wa sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBa2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBa3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 d4_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 d5_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 d6_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vd7 d7_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Vd8 d8_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Vd9 d9_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Vd10 d10_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Vd11 d11_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Vd12 d12_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Vd13 d13_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Vd14 d14_s 0 pwl(0 {vdd}
+ 14.000n {vdd} 14.100n 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 86.000n {vdd} 86.100n 0)
XBd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Vd15 d15_s 0 pwl(0 0
+ 14.000n 0 14.100n {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 86.000n 0 86.100n {vdd})
XBd15 d15_s 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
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
+ 95.000n {vdd} 95.100n 0)
XBclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Vsleep sleep_s 0 pwl(0 0)
XBsleep sleep_s 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

* MACRO
XM clk en we tm wa a0 a1 a2 a3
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

.options klu
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) v(clk) v(xm.sae) v(xm.vddp) v(xm.bl0) v(xm.bl1) v(xm.bl2) v(xm.bl3) v(xm.bl4) v(xm.bl5) v(xm.bl6) v(xm.bl7) v(xm.bl8) v(xm.bl9) v(xm.bl10) v(xm.bl11) v(xm.bl12) v(xm.bl13) v(xm.bl14) v(xm.bl15) v(xm.blb0) v(xm.blb1) v(xm.blb2) v(xm.blb3) v(xm.blb4) v(xm.blb5) v(xm.blb6) v(xm.blb7) v(xm.blb8) v(xm.blb9) v(xm.blb10) v(xm.blb11) v(xm.blb12) v(xm.blb13) v(xm.blb14) v(xm.blb15)
.tran 0.02n 105.000n 0 0.1n

.control
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let t_access = 0
let split = 10
let q_first = 1
let vlo = 0.2 * vh
let vhi = 1.8 * vh
let split0 = v(xm.bl0) - v(xm.blb0)
let split1 = v(xm.bl1) - v(xm.blb1)
let split2 = v(xm.bl2) - v(xm.blb2)
let split3 = v(xm.bl3) - v(xm.blb3)
let split4 = v(xm.bl4) - v(xm.blb4)
let split5 = v(xm.bl5) - v(xm.blb5)
let split6 = v(xm.bl6) - v(xm.blb6)
let split7 = v(xm.bl7) - v(xm.blb7)
let split8 = v(xm.bl8) - v(xm.blb8)
let split9 = v(xm.bl9) - v(xm.blb9)
let split10 = v(xm.bl10) - v(xm.blb10)
let split11 = v(xm.bl11) - v(xm.blb11)
let split12 = v(xm.bl12) - v(xm.blb12)
let split13 = v(xm.bl13) - v(xm.blb13)
let split14 = v(xm.bl14) - v(xm.blb14)
let split15 = v(xm.bl15) - v(xm.blb15)
meas tran c3 when v(clk)=$&vh rise=1 from=40.000n
meas tran e3 when v(xm.sae)=$&vh rise=1 from=41.000n
meas tran q3_0 when v(q0)=$&vh rise=1 from=41.000n
let d = q3_0 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_0 when v(q0)=$&vlo rise=1 from=40.000n
let d = m3_0 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_0 find split0 at=e3
let d = abs(b3_0)
let split = (split + d - abs(split - d)) / 2
meas tran q3_1 when v(q1)=$&vh fall=1 from=41.000n
let d = q3_1 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_1 when v(q1)=$&vhi fall=1 from=40.000n
let d = m3_1 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_1 find split1 at=e3
let d = abs(b3_1)
let split = (split + d - abs(split - d)) / 2
meas tran q3_2 when v(q2)=$&vh rise=1 from=41.000n
let d = q3_2 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_2 when v(q2)=$&vlo rise=1 from=40.000n
let d = m3_2 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_2 find split2 at=e3
let d = abs(b3_2)
let split = (split + d - abs(split - d)) / 2
meas tran q3_3 when v(q3)=$&vh fall=1 from=41.000n
let d = q3_3 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_3 when v(q3)=$&vhi fall=1 from=40.000n
let d = m3_3 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_3 find split3 at=e3
let d = abs(b3_3)
let split = (split + d - abs(split - d)) / 2
meas tran q3_4 when v(q4)=$&vh rise=1 from=41.000n
let d = q3_4 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_4 when v(q4)=$&vlo rise=1 from=40.000n
let d = m3_4 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_4 find split4 at=e3
let d = abs(b3_4)
let split = (split + d - abs(split - d)) / 2
meas tran q3_5 when v(q5)=$&vh fall=1 from=41.000n
let d = q3_5 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_5 when v(q5)=$&vhi fall=1 from=40.000n
let d = m3_5 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_5 find split5 at=e3
let d = abs(b3_5)
let split = (split + d - abs(split - d)) / 2
meas tran q3_6 when v(q6)=$&vh rise=1 from=41.000n
let d = q3_6 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_6 when v(q6)=$&vlo rise=1 from=40.000n
let d = m3_6 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_6 find split6 at=e3
let d = abs(b3_6)
let split = (split + d - abs(split - d)) / 2
meas tran q3_7 when v(q7)=$&vh fall=1 from=41.000n
let d = q3_7 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_7 when v(q7)=$&vhi fall=1 from=40.000n
let d = m3_7 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_7 find split7 at=e3
let d = abs(b3_7)
let split = (split + d - abs(split - d)) / 2
meas tran q3_8 when v(q8)=$&vh rise=1 from=41.000n
let d = q3_8 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_8 when v(q8)=$&vlo rise=1 from=40.000n
let d = m3_8 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_8 find split8 at=e3
let d = abs(b3_8)
let split = (split + d - abs(split - d)) / 2
meas tran q3_9 when v(q9)=$&vh fall=1 from=41.000n
let d = q3_9 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_9 when v(q9)=$&vhi fall=1 from=40.000n
let d = m3_9 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_9 find split9 at=e3
let d = abs(b3_9)
let split = (split + d - abs(split - d)) / 2
meas tran q3_10 when v(q10)=$&vh rise=1 from=41.000n
let d = q3_10 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_10 when v(q10)=$&vlo rise=1 from=40.000n
let d = m3_10 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_10 find split10 at=e3
let d = abs(b3_10)
let split = (split + d - abs(split - d)) / 2
meas tran q3_11 when v(q11)=$&vh fall=1 from=41.000n
let d = q3_11 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_11 when v(q11)=$&vhi fall=1 from=40.000n
let d = m3_11 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_11 find split11 at=e3
let d = abs(b3_11)
let split = (split + d - abs(split - d)) / 2
meas tran q3_12 when v(q12)=$&vh rise=1 from=41.000n
let d = q3_12 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_12 when v(q12)=$&vlo rise=1 from=40.000n
let d = m3_12 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_12 find split12 at=e3
let d = abs(b3_12)
let split = (split + d - abs(split - d)) / 2
meas tran q3_13 when v(q13)=$&vh fall=1 from=41.000n
let d = q3_13 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_13 when v(q13)=$&vhi fall=1 from=40.000n
let d = m3_13 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_13 find split13 at=e3
let d = abs(b3_13)
let split = (split + d - abs(split - d)) / 2
meas tran q3_14 when v(q14)=$&vh rise=1 from=41.000n
let d = q3_14 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_14 when v(q14)=$&vlo rise=1 from=40.000n
let d = m3_14 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_14 find split14 at=e3
let d = abs(b3_14)
let split = (split + d - abs(split - d)) / 2
meas tran q3_15 when v(q15)=$&vh fall=1 from=41.000n
let d = q3_15 - c3
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m3_15 when v(q15)=$&vhi fall=1 from=40.000n
let d = m3_15 - c3
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b3_15 find split15 at=e3
let d = abs(b3_15)
let split = (split + d - abs(split - d)) / 2
meas tran c7 when v(clk)=$&vh rise=1 from=88.000n
meas tran e7 when v(xm.sae)=$&vh rise=1 from=89.000n
meas tran q7_0 when v(q0)=$&vh fall=1 from=89.000n
let d = q7_0 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_0 when v(q0)=$&vhi fall=1 from=88.000n
let d = m7_0 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_0 find split0 at=e7
let d = abs(b7_0)
let split = (split + d - abs(split - d)) / 2
meas tran q7_1 when v(q1)=$&vh rise=1 from=89.000n
let d = q7_1 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_1 when v(q1)=$&vlo rise=1 from=88.000n
let d = m7_1 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_1 find split1 at=e7
let d = abs(b7_1)
let split = (split + d - abs(split - d)) / 2
meas tran q7_2 when v(q2)=$&vh fall=1 from=89.000n
let d = q7_2 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_2 when v(q2)=$&vhi fall=1 from=88.000n
let d = m7_2 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_2 find split2 at=e7
let d = abs(b7_2)
let split = (split + d - abs(split - d)) / 2
meas tran q7_3 when v(q3)=$&vh rise=1 from=89.000n
let d = q7_3 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_3 when v(q3)=$&vlo rise=1 from=88.000n
let d = m7_3 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_3 find split3 at=e7
let d = abs(b7_3)
let split = (split + d - abs(split - d)) / 2
meas tran q7_4 when v(q4)=$&vh fall=1 from=89.000n
let d = q7_4 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_4 when v(q4)=$&vhi fall=1 from=88.000n
let d = m7_4 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_4 find split4 at=e7
let d = abs(b7_4)
let split = (split + d - abs(split - d)) / 2
meas tran q7_5 when v(q5)=$&vh rise=1 from=89.000n
let d = q7_5 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_5 when v(q5)=$&vlo rise=1 from=88.000n
let d = m7_5 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_5 find split5 at=e7
let d = abs(b7_5)
let split = (split + d - abs(split - d)) / 2
meas tran q7_6 when v(q6)=$&vh fall=1 from=89.000n
let d = q7_6 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_6 when v(q6)=$&vhi fall=1 from=88.000n
let d = m7_6 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_6 find split6 at=e7
let d = abs(b7_6)
let split = (split + d - abs(split - d)) / 2
meas tran q7_7 when v(q7)=$&vh rise=1 from=89.000n
let d = q7_7 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_7 when v(q7)=$&vlo rise=1 from=88.000n
let d = m7_7 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_7 find split7 at=e7
let d = abs(b7_7)
let split = (split + d - abs(split - d)) / 2
meas tran q7_8 when v(q8)=$&vh fall=1 from=89.000n
let d = q7_8 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_8 when v(q8)=$&vhi fall=1 from=88.000n
let d = m7_8 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_8 find split8 at=e7
let d = abs(b7_8)
let split = (split + d - abs(split - d)) / 2
meas tran q7_9 when v(q9)=$&vh rise=1 from=89.000n
let d = q7_9 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_9 when v(q9)=$&vlo rise=1 from=88.000n
let d = m7_9 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_9 find split9 at=e7
let d = abs(b7_9)
let split = (split + d - abs(split - d)) / 2
meas tran q7_10 when v(q10)=$&vh fall=1 from=89.000n
let d = q7_10 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_10 when v(q10)=$&vhi fall=1 from=88.000n
let d = m7_10 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_10 find split10 at=e7
let d = abs(b7_10)
let split = (split + d - abs(split - d)) / 2
meas tran q7_11 when v(q11)=$&vh rise=1 from=89.000n
let d = q7_11 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_11 when v(q11)=$&vlo rise=1 from=88.000n
let d = m7_11 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_11 find split11 at=e7
let d = abs(b7_11)
let split = (split + d - abs(split - d)) / 2
meas tran q7_12 when v(q12)=$&vh fall=1 from=89.000n
let d = q7_12 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_12 when v(q12)=$&vhi fall=1 from=88.000n
let d = m7_12 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_12 find split12 at=e7
let d = abs(b7_12)
let split = (split + d - abs(split - d)) / 2
meas tran q7_13 when v(q13)=$&vh rise=1 from=89.000n
let d = q7_13 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_13 when v(q13)=$&vlo rise=1 from=88.000n
let d = m7_13 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_13 find split13 at=e7
let d = abs(b7_13)
let split = (split + d - abs(split - d)) / 2
meas tran q7_14 when v(q14)=$&vh fall=1 from=89.000n
let d = q7_14 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_14 when v(q14)=$&vhi fall=1 from=88.000n
let d = m7_14 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_14 find split14 at=e7
let d = abs(b7_14)
let split = (split + d - abs(split - d)) / 2
meas tran q7_15 when v(q15)=$&vh rise=1 from=89.000n
let d = q7_15 - c7
let t_access = (t_access + d + abs(t_access - d)) / 2
meas tran m7_15 when v(q15)=$&vlo rise=1 from=88.000n
let d = m7_15 - c7
let q_first = (q_first + d - abs(q_first - d)) / 2
meas tran b7_15 find split15 at=e7
let d = abs(b7_15)
let split = (split + d - abs(split - d)) / 2
let header_drop = 0
meas tran p3 min v(xm.vddp) from=41.000n to=53.000n
let d = v(vdd)[0] - p3
let header_drop = (header_drop + d + abs(header_drop - d)) / 2
meas tran p7 min v(xm.vddp) from=89.000n to=101.000n
let d = v(vdd)[0] - p7
let header_drop = (header_drop + d + abs(header_drop - d)) / 2
let header_drop_mv = header_drop * 1e3
echo "header_drop_mv = $&header_drop_mv"
let t_access_ns = t_access * 1e9
echo "t_access_ns = $&t_access_ns"
echo "split_v = $&split"
let q_first_ns = q_first * 1e9
echo "q_first_ns = $&q_first_ns"
let bits_wrong = 0
meas tran s2_0 find v(q0) at=39.000n
let bits_wrong = bits_wrong + ((s2_0 gt vh) ne 0)
if ((s2_0 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 0, expected 0, Q at $&s2_0 V"
end
meas tran s2_1 find v(q1) at=39.000n
let bits_wrong = bits_wrong + ((s2_1 gt vh) ne 1)
if ((s2_1 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 1, expected 1, Q at $&s2_1 V"
end
meas tran s2_2 find v(q2) at=39.000n
let bits_wrong = bits_wrong + ((s2_2 gt vh) ne 0)
if ((s2_2 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 2, expected 0, Q at $&s2_2 V"
end
meas tran s2_3 find v(q3) at=39.000n
let bits_wrong = bits_wrong + ((s2_3 gt vh) ne 1)
if ((s2_3 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 3, expected 1, Q at $&s2_3 V"
end
meas tran s2_4 find v(q4) at=39.000n
let bits_wrong = bits_wrong + ((s2_4 gt vh) ne 0)
if ((s2_4 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 4, expected 0, Q at $&s2_4 V"
end
meas tran s2_5 find v(q5) at=39.000n
let bits_wrong = bits_wrong + ((s2_5 gt vh) ne 1)
if ((s2_5 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 5, expected 1, Q at $&s2_5 V"
end
meas tran s2_6 find v(q6) at=39.000n
let bits_wrong = bits_wrong + ((s2_6 gt vh) ne 0)
if ((s2_6 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 6, expected 0, Q at $&s2_6 V"
end
meas tran s2_7 find v(q7) at=39.000n
let bits_wrong = bits_wrong + ((s2_7 gt vh) ne 1)
if ((s2_7 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 7, expected 1, Q at $&s2_7 V"
end
meas tran s2_8 find v(q8) at=39.000n
let bits_wrong = bits_wrong + ((s2_8 gt vh) ne 0)
if ((s2_8 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 8, expected 0, Q at $&s2_8 V"
end
meas tran s2_9 find v(q9) at=39.000n
let bits_wrong = bits_wrong + ((s2_9 gt vh) ne 1)
if ((s2_9 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 9, expected 1, Q at $&s2_9 V"
end
meas tran s2_10 find v(q10) at=39.000n
let bits_wrong = bits_wrong + ((s2_10 gt vh) ne 0)
if ((s2_10 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 10, expected 0, Q at $&s2_10 V"
end
meas tran s2_11 find v(q11) at=39.000n
let bits_wrong = bits_wrong + ((s2_11 gt vh) ne 1)
if ((s2_11 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 11, expected 1, Q at $&s2_11 V"
end
meas tran s2_12 find v(q12) at=39.000n
let bits_wrong = bits_wrong + ((s2_12 gt vh) ne 0)
if ((s2_12 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 12, expected 0, Q at $&s2_12 V"
end
meas tran s2_13 find v(q13) at=39.000n
let bits_wrong = bits_wrong + ((s2_13 gt vh) ne 1)
if ((s2_13 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 13, expected 1, Q at $&s2_13 V"
end
meas tran s2_14 find v(q14) at=39.000n
let bits_wrong = bits_wrong + ((s2_14 gt vh) ne 0)
if ((s2_14 gt vh) ne 0)
echo "wrong bit: cycle 2, address 0, bit 14, expected 0, Q at $&s2_14 V"
end
meas tran s2_15 find v(q15) at=39.000n
let bits_wrong = bits_wrong + ((s2_15 gt vh) ne 1)
if ((s2_15 gt vh) ne 1)
echo "wrong bit: cycle 2, address 0, bit 15, expected 1, Q at $&s2_15 V"
end
meas tran s3_0 find v(q0) at=51.000n
let bits_wrong = bits_wrong + ((s3_0 gt vh) ne 1)
if ((s3_0 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 0, expected 1, Q at $&s3_0 V"
end
meas tran s3_1 find v(q1) at=51.000n
let bits_wrong = bits_wrong + ((s3_1 gt vh) ne 0)
if ((s3_1 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 1, expected 0, Q at $&s3_1 V"
end
meas tran s3_2 find v(q2) at=51.000n
let bits_wrong = bits_wrong + ((s3_2 gt vh) ne 1)
if ((s3_2 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 2, expected 1, Q at $&s3_2 V"
end
meas tran s3_3 find v(q3) at=51.000n
let bits_wrong = bits_wrong + ((s3_3 gt vh) ne 0)
if ((s3_3 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 3, expected 0, Q at $&s3_3 V"
end
meas tran s3_4 find v(q4) at=51.000n
let bits_wrong = bits_wrong + ((s3_4 gt vh) ne 1)
if ((s3_4 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 4, expected 1, Q at $&s3_4 V"
end
meas tran s3_5 find v(q5) at=51.000n
let bits_wrong = bits_wrong + ((s3_5 gt vh) ne 0)
if ((s3_5 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 5, expected 0, Q at $&s3_5 V"
end
meas tran s3_6 find v(q6) at=51.000n
let bits_wrong = bits_wrong + ((s3_6 gt vh) ne 1)
if ((s3_6 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 6, expected 1, Q at $&s3_6 V"
end
meas tran s3_7 find v(q7) at=51.000n
let bits_wrong = bits_wrong + ((s3_7 gt vh) ne 0)
if ((s3_7 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 7, expected 0, Q at $&s3_7 V"
end
meas tran s3_8 find v(q8) at=51.000n
let bits_wrong = bits_wrong + ((s3_8 gt vh) ne 1)
if ((s3_8 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 8, expected 1, Q at $&s3_8 V"
end
meas tran s3_9 find v(q9) at=51.000n
let bits_wrong = bits_wrong + ((s3_9 gt vh) ne 0)
if ((s3_9 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 9, expected 0, Q at $&s3_9 V"
end
meas tran s3_10 find v(q10) at=51.000n
let bits_wrong = bits_wrong + ((s3_10 gt vh) ne 1)
if ((s3_10 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 10, expected 1, Q at $&s3_10 V"
end
meas tran s3_11 find v(q11) at=51.000n
let bits_wrong = bits_wrong + ((s3_11 gt vh) ne 0)
if ((s3_11 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 11, expected 0, Q at $&s3_11 V"
end
meas tran s3_12 find v(q12) at=51.000n
let bits_wrong = bits_wrong + ((s3_12 gt vh) ne 1)
if ((s3_12 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 12, expected 1, Q at $&s3_12 V"
end
meas tran s3_13 find v(q13) at=51.000n
let bits_wrong = bits_wrong + ((s3_13 gt vh) ne 0)
if ((s3_13 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 13, expected 0, Q at $&s3_13 V"
end
meas tran s3_14 find v(q14) at=51.000n
let bits_wrong = bits_wrong + ((s3_14 gt vh) ne 1)
if ((s3_14 gt vh) ne 1)
echo "wrong bit: cycle 3, address 15, bit 14, expected 1, Q at $&s3_14 V"
end
meas tran s3_15 find v(q15) at=51.000n
let bits_wrong = bits_wrong + ((s3_15 gt vh) ne 0)
if ((s3_15 gt vh) ne 0)
echo "wrong bit: cycle 3, address 15, bit 15, expected 0, Q at $&s3_15 V"
end
meas tran s6_0 find v(q0) at=87.000n
let bits_wrong = bits_wrong + ((s6_0 gt vh) ne 1)
if ((s6_0 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 0, expected 1, Q at $&s6_0 V"
end
meas tran s6_1 find v(q1) at=87.000n
let bits_wrong = bits_wrong + ((s6_1 gt vh) ne 0)
if ((s6_1 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 1, expected 0, Q at $&s6_1 V"
end
meas tran s6_2 find v(q2) at=87.000n
let bits_wrong = bits_wrong + ((s6_2 gt vh) ne 1)
if ((s6_2 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 2, expected 1, Q at $&s6_2 V"
end
meas tran s6_3 find v(q3) at=87.000n
let bits_wrong = bits_wrong + ((s6_3 gt vh) ne 0)
if ((s6_3 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 3, expected 0, Q at $&s6_3 V"
end
meas tran s6_4 find v(q4) at=87.000n
let bits_wrong = bits_wrong + ((s6_4 gt vh) ne 1)
if ((s6_4 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 4, expected 1, Q at $&s6_4 V"
end
meas tran s6_5 find v(q5) at=87.000n
let bits_wrong = bits_wrong + ((s6_5 gt vh) ne 0)
if ((s6_5 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 5, expected 0, Q at $&s6_5 V"
end
meas tran s6_6 find v(q6) at=87.000n
let bits_wrong = bits_wrong + ((s6_6 gt vh) ne 1)
if ((s6_6 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 6, expected 1, Q at $&s6_6 V"
end
meas tran s6_7 find v(q7) at=87.000n
let bits_wrong = bits_wrong + ((s6_7 gt vh) ne 0)
if ((s6_7 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 7, expected 0, Q at $&s6_7 V"
end
meas tran s6_8 find v(q8) at=87.000n
let bits_wrong = bits_wrong + ((s6_8 gt vh) ne 1)
if ((s6_8 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 8, expected 1, Q at $&s6_8 V"
end
meas tran s6_9 find v(q9) at=87.000n
let bits_wrong = bits_wrong + ((s6_9 gt vh) ne 0)
if ((s6_9 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 9, expected 0, Q at $&s6_9 V"
end
meas tran s6_10 find v(q10) at=87.000n
let bits_wrong = bits_wrong + ((s6_10 gt vh) ne 1)
if ((s6_10 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 10, expected 1, Q at $&s6_10 V"
end
meas tran s6_11 find v(q11) at=87.000n
let bits_wrong = bits_wrong + ((s6_11 gt vh) ne 0)
if ((s6_11 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 11, expected 0, Q at $&s6_11 V"
end
meas tran s6_12 find v(q12) at=87.000n
let bits_wrong = bits_wrong + ((s6_12 gt vh) ne 1)
if ((s6_12 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 12, expected 1, Q at $&s6_12 V"
end
meas tran s6_13 find v(q13) at=87.000n
let bits_wrong = bits_wrong + ((s6_13 gt vh) ne 0)
if ((s6_13 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 13, expected 0, Q at $&s6_13 V"
end
meas tran s6_14 find v(q14) at=87.000n
let bits_wrong = bits_wrong + ((s6_14 gt vh) ne 1)
if ((s6_14 gt vh) ne 1)
echo "wrong bit: cycle 6, address 0, bit 14, expected 1, Q at $&s6_14 V"
end
meas tran s6_15 find v(q15) at=87.000n
let bits_wrong = bits_wrong + ((s6_15 gt vh) ne 0)
if ((s6_15 gt vh) ne 0)
echo "wrong bit: cycle 6, address 0, bit 15, expected 0, Q at $&s6_15 V"
end
meas tran s7_0 find v(q0) at=99.000n
let bits_wrong = bits_wrong + ((s7_0 gt vh) ne 0)
if ((s7_0 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 0, expected 0, Q at $&s7_0 V"
end
meas tran s7_1 find v(q1) at=99.000n
let bits_wrong = bits_wrong + ((s7_1 gt vh) ne 1)
if ((s7_1 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 1, expected 1, Q at $&s7_1 V"
end
meas tran s7_2 find v(q2) at=99.000n
let bits_wrong = bits_wrong + ((s7_2 gt vh) ne 0)
if ((s7_2 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 2, expected 0, Q at $&s7_2 V"
end
meas tran s7_3 find v(q3) at=99.000n
let bits_wrong = bits_wrong + ((s7_3 gt vh) ne 1)
if ((s7_3 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 3, expected 1, Q at $&s7_3 V"
end
meas tran s7_4 find v(q4) at=99.000n
let bits_wrong = bits_wrong + ((s7_4 gt vh) ne 0)
if ((s7_4 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 4, expected 0, Q at $&s7_4 V"
end
meas tran s7_5 find v(q5) at=99.000n
let bits_wrong = bits_wrong + ((s7_5 gt vh) ne 1)
if ((s7_5 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 5, expected 1, Q at $&s7_5 V"
end
meas tran s7_6 find v(q6) at=99.000n
let bits_wrong = bits_wrong + ((s7_6 gt vh) ne 0)
if ((s7_6 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 6, expected 0, Q at $&s7_6 V"
end
meas tran s7_7 find v(q7) at=99.000n
let bits_wrong = bits_wrong + ((s7_7 gt vh) ne 1)
if ((s7_7 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 7, expected 1, Q at $&s7_7 V"
end
meas tran s7_8 find v(q8) at=99.000n
let bits_wrong = bits_wrong + ((s7_8 gt vh) ne 0)
if ((s7_8 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 8, expected 0, Q at $&s7_8 V"
end
meas tran s7_9 find v(q9) at=99.000n
let bits_wrong = bits_wrong + ((s7_9 gt vh) ne 1)
if ((s7_9 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 9, expected 1, Q at $&s7_9 V"
end
meas tran s7_10 find v(q10) at=99.000n
let bits_wrong = bits_wrong + ((s7_10 gt vh) ne 0)
if ((s7_10 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 10, expected 0, Q at $&s7_10 V"
end
meas tran s7_11 find v(q11) at=99.000n
let bits_wrong = bits_wrong + ((s7_11 gt vh) ne 1)
if ((s7_11 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 11, expected 1, Q at $&s7_11 V"
end
meas tran s7_12 find v(q12) at=99.000n
let bits_wrong = bits_wrong + ((s7_12 gt vh) ne 0)
if ((s7_12 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 12, expected 0, Q at $&s7_12 V"
end
meas tran s7_13 find v(q13) at=99.000n
let bits_wrong = bits_wrong + ((s7_13 gt vh) ne 1)
if ((s7_13 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 13, expected 1, Q at $&s7_13 V"
end
meas tran s7_14 find v(q14) at=99.000n
let bits_wrong = bits_wrong + ((s7_14 gt vh) ne 0)
if ((s7_14 gt vh) ne 0)
echo "wrong bit: cycle 7, address 15, bit 14, expected 0, Q at $&s7_14 V"
end
meas tran s7_15 find v(q15) at=99.000n
let bits_wrong = bits_wrong + ((s7_15 gt vh) ne 1)
if ((s7_15 gt vh) ne 1)
echo "wrong bit: cycle 7, address 15, bit 15, expected 1, Q at $&s7_15 V"
end
echo "bits_wrong = $&bits_wrong"
.endc
.end
