* Zebmar energy: the costliest 16-bit write and 16-bit read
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
+ 14.000n {vdd} 14.100n 0
+ 26.000n 0 26.100n {vdd}
+ 62.000n {vdd} 62.100n 0)
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 0)
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Vwa wa_s 0 pwl(0 0)
XBwa wa_s 0 0 vdd vdd wa sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd})
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0)
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0 {vdd}
+ 38.000n {vdd} 38.100n 0
+ 50.000n 0 50.100n {vdd}
+ 62.000n {vdd} 62.100n 0
+ 74.000n 0 74.100n {vdd})
XBa2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0 0
+ 38.000n 0 38.100n {vdd}
+ 50.000n {vdd} 50.100n 0
+ 62.000n 0 62.100n {vdd}
+ 74.000n {vdd} 74.100n 0)
XBa3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 d4_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 d5_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 d6_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vd7 d7_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Vd8 d8_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Vd9 d9_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Vd10 d10_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Vd11 d11_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Vd12 d12_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Vd13 d13_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
XBd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Vd14 d14_s 0 pwl(0 {vdd}
+ 26.000n {vdd} 26.100n 0
+ 50.000n 0 50.100n {vdd})
XBd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Vd15 d15_s 0 pwl(0 0
+ 26.000n 0 26.100n {vdd}
+ 50.000n {vdd} 50.100n 0)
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
+ 83.000n {vdd} 83.100n 0)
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
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd) i(vddm)
.tran 0.02n 93.000n 0 0.05n

.control
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let p = -v(vdd) * i(vddm)
meas tran e_write integ p from=50.000n to=62.000n
meas tran e_read integ p from=62.000n to=74.000n
let e_write_pj = e_write * 1e12
let e_read_pj = e_read * 1e12
let e_avg_pj = (e_write + e_read) / 2 * 1e12
echo "e_write_pj = $&e_write_pj"
echo "e_read_pj = $&e_read_pj"
echo "e_avg_pj = $&e_avg_pj"
let bits_wrong = 0
meas tran s1_0 find v(q0) at=27.000n
let bits_wrong = bits_wrong + ((s1_0 gt vh) ne 1)
if ((s1_0 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 0, expected 1, Q at $&s1_0 V"
end
meas tran s1_1 find v(q1) at=27.000n
let bits_wrong = bits_wrong + ((s1_1 gt vh) ne 0)
if ((s1_1 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 1, expected 0, Q at $&s1_1 V"
end
meas tran s1_2 find v(q2) at=27.000n
let bits_wrong = bits_wrong + ((s1_2 gt vh) ne 1)
if ((s1_2 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 2, expected 1, Q at $&s1_2 V"
end
meas tran s1_3 find v(q3) at=27.000n
let bits_wrong = bits_wrong + ((s1_3 gt vh) ne 0)
if ((s1_3 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 3, expected 0, Q at $&s1_3 V"
end
meas tran s1_4 find v(q4) at=27.000n
let bits_wrong = bits_wrong + ((s1_4 gt vh) ne 1)
if ((s1_4 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 4, expected 1, Q at $&s1_4 V"
end
meas tran s1_5 find v(q5) at=27.000n
let bits_wrong = bits_wrong + ((s1_5 gt vh) ne 0)
if ((s1_5 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 5, expected 0, Q at $&s1_5 V"
end
meas tran s1_6 find v(q6) at=27.000n
let bits_wrong = bits_wrong + ((s1_6 gt vh) ne 1)
if ((s1_6 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 6, expected 1, Q at $&s1_6 V"
end
meas tran s1_7 find v(q7) at=27.000n
let bits_wrong = bits_wrong + ((s1_7 gt vh) ne 0)
if ((s1_7 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 7, expected 0, Q at $&s1_7 V"
end
meas tran s1_8 find v(q8) at=27.000n
let bits_wrong = bits_wrong + ((s1_8 gt vh) ne 1)
if ((s1_8 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 8, expected 1, Q at $&s1_8 V"
end
meas tran s1_9 find v(q9) at=27.000n
let bits_wrong = bits_wrong + ((s1_9 gt vh) ne 0)
if ((s1_9 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 9, expected 0, Q at $&s1_9 V"
end
meas tran s1_10 find v(q10) at=27.000n
let bits_wrong = bits_wrong + ((s1_10 gt vh) ne 1)
if ((s1_10 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 10, expected 1, Q at $&s1_10 V"
end
meas tran s1_11 find v(q11) at=27.000n
let bits_wrong = bits_wrong + ((s1_11 gt vh) ne 0)
if ((s1_11 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 11, expected 0, Q at $&s1_11 V"
end
meas tran s1_12 find v(q12) at=27.000n
let bits_wrong = bits_wrong + ((s1_12 gt vh) ne 1)
if ((s1_12 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 12, expected 1, Q at $&s1_12 V"
end
meas tran s1_13 find v(q13) at=27.000n
let bits_wrong = bits_wrong + ((s1_13 gt vh) ne 0)
if ((s1_13 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 13, expected 0, Q at $&s1_13 V"
end
meas tran s1_14 find v(q14) at=27.000n
let bits_wrong = bits_wrong + ((s1_14 gt vh) ne 1)
if ((s1_14 gt vh) ne 1)
echo "wrong bit: cycle 1, address 5, bit 14, expected 1, Q at $&s1_14 V"
end
meas tran s1_15 find v(q15) at=27.000n
let bits_wrong = bits_wrong + ((s1_15 gt vh) ne 0)
if ((s1_15 gt vh) ne 0)
echo "wrong bit: cycle 1, address 5, bit 15, expected 0, Q at $&s1_15 V"
end
meas tran s5_0 find v(q0) at=75.000n
let bits_wrong = bits_wrong + ((s5_0 gt vh) ne 0)
if ((s5_0 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 0, expected 0, Q at $&s5_0 V"
end
meas tran s5_1 find v(q1) at=75.000n
let bits_wrong = bits_wrong + ((s5_1 gt vh) ne 1)
if ((s5_1 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 1, expected 1, Q at $&s5_1 V"
end
meas tran s5_2 find v(q2) at=75.000n
let bits_wrong = bits_wrong + ((s5_2 gt vh) ne 0)
if ((s5_2 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 2, expected 0, Q at $&s5_2 V"
end
meas tran s5_3 find v(q3) at=75.000n
let bits_wrong = bits_wrong + ((s5_3 gt vh) ne 1)
if ((s5_3 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 3, expected 1, Q at $&s5_3 V"
end
meas tran s5_4 find v(q4) at=75.000n
let bits_wrong = bits_wrong + ((s5_4 gt vh) ne 0)
if ((s5_4 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 4, expected 0, Q at $&s5_4 V"
end
meas tran s5_5 find v(q5) at=75.000n
let bits_wrong = bits_wrong + ((s5_5 gt vh) ne 1)
if ((s5_5 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 5, expected 1, Q at $&s5_5 V"
end
meas tran s5_6 find v(q6) at=75.000n
let bits_wrong = bits_wrong + ((s5_6 gt vh) ne 0)
if ((s5_6 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 6, expected 0, Q at $&s5_6 V"
end
meas tran s5_7 find v(q7) at=75.000n
let bits_wrong = bits_wrong + ((s5_7 gt vh) ne 1)
if ((s5_7 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 7, expected 1, Q at $&s5_7 V"
end
meas tran s5_8 find v(q8) at=75.000n
let bits_wrong = bits_wrong + ((s5_8 gt vh) ne 0)
if ((s5_8 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 8, expected 0, Q at $&s5_8 V"
end
meas tran s5_9 find v(q9) at=75.000n
let bits_wrong = bits_wrong + ((s5_9 gt vh) ne 1)
if ((s5_9 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 9, expected 1, Q at $&s5_9 V"
end
meas tran s5_10 find v(q10) at=75.000n
let bits_wrong = bits_wrong + ((s5_10 gt vh) ne 0)
if ((s5_10 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 10, expected 0, Q at $&s5_10 V"
end
meas tran s5_11 find v(q11) at=75.000n
let bits_wrong = bits_wrong + ((s5_11 gt vh) ne 1)
if ((s5_11 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 11, expected 1, Q at $&s5_11 V"
end
meas tran s5_12 find v(q12) at=75.000n
let bits_wrong = bits_wrong + ((s5_12 gt vh) ne 0)
if ((s5_12 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 12, expected 0, Q at $&s5_12 V"
end
meas tran s5_13 find v(q13) at=75.000n
let bits_wrong = bits_wrong + ((s5_13 gt vh) ne 1)
if ((s5_13 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 13, expected 1, Q at $&s5_13 V"
end
meas tran s5_14 find v(q14) at=75.000n
let bits_wrong = bits_wrong + ((s5_14 gt vh) ne 0)
if ((s5_14 gt vh) ne 0)
echo "wrong bit: cycle 5, address 10, bit 14, expected 0, Q at $&s5_14 V"
end
meas tran s5_15 find v(q15) at=75.000n
let bits_wrong = bits_wrong + ((s5_15 gt vh) ne 1)
if ((s5_15 gt vh) ne 1)
echo "wrong bit: cycle 5, address 10, bit 15, expected 1, Q at $&s5_15 V"
end
meas tran s6_0 find v(q0) at=87.000n
let bits_wrong = bits_wrong + ((s6_0 gt vh) ne 1)
if ((s6_0 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 0, expected 1, Q at $&s6_0 V"
end
meas tran s6_1 find v(q1) at=87.000n
let bits_wrong = bits_wrong + ((s6_1 gt vh) ne 0)
if ((s6_1 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 1, expected 0, Q at $&s6_1 V"
end
meas tran s6_2 find v(q2) at=87.000n
let bits_wrong = bits_wrong + ((s6_2 gt vh) ne 1)
if ((s6_2 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 2, expected 1, Q at $&s6_2 V"
end
meas tran s6_3 find v(q3) at=87.000n
let bits_wrong = bits_wrong + ((s6_3 gt vh) ne 0)
if ((s6_3 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 3, expected 0, Q at $&s6_3 V"
end
meas tran s6_4 find v(q4) at=87.000n
let bits_wrong = bits_wrong + ((s6_4 gt vh) ne 1)
if ((s6_4 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 4, expected 1, Q at $&s6_4 V"
end
meas tran s6_5 find v(q5) at=87.000n
let bits_wrong = bits_wrong + ((s6_5 gt vh) ne 0)
if ((s6_5 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 5, expected 0, Q at $&s6_5 V"
end
meas tran s6_6 find v(q6) at=87.000n
let bits_wrong = bits_wrong + ((s6_6 gt vh) ne 1)
if ((s6_6 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 6, expected 1, Q at $&s6_6 V"
end
meas tran s6_7 find v(q7) at=87.000n
let bits_wrong = bits_wrong + ((s6_7 gt vh) ne 0)
if ((s6_7 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 7, expected 0, Q at $&s6_7 V"
end
meas tran s6_8 find v(q8) at=87.000n
let bits_wrong = bits_wrong + ((s6_8 gt vh) ne 1)
if ((s6_8 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 8, expected 1, Q at $&s6_8 V"
end
meas tran s6_9 find v(q9) at=87.000n
let bits_wrong = bits_wrong + ((s6_9 gt vh) ne 0)
if ((s6_9 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 9, expected 0, Q at $&s6_9 V"
end
meas tran s6_10 find v(q10) at=87.000n
let bits_wrong = bits_wrong + ((s6_10 gt vh) ne 1)
if ((s6_10 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 10, expected 1, Q at $&s6_10 V"
end
meas tran s6_11 find v(q11) at=87.000n
let bits_wrong = bits_wrong + ((s6_11 gt vh) ne 0)
if ((s6_11 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 11, expected 0, Q at $&s6_11 V"
end
meas tran s6_12 find v(q12) at=87.000n
let bits_wrong = bits_wrong + ((s6_12 gt vh) ne 1)
if ((s6_12 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 12, expected 1, Q at $&s6_12 V"
end
meas tran s6_13 find v(q13) at=87.000n
let bits_wrong = bits_wrong + ((s6_13 gt vh) ne 0)
if ((s6_13 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 13, expected 0, Q at $&s6_13 V"
end
meas tran s6_14 find v(q14) at=87.000n
let bits_wrong = bits_wrong + ((s6_14 gt vh) ne 1)
if ((s6_14 gt vh) ne 1)
echo "wrong bit: cycle 6, address 5, bit 14, expected 1, Q at $&s6_14 V"
end
meas tran s6_15 find v(q15) at=87.000n
let bits_wrong = bits_wrong + ((s6_15 gt vh) ne 0)
if ((s6_15 gt vh) ne 0)
echo "wrong bit: cycle 6, address 5, bit 15, expected 0, Q at $&s6_15 V"
end
echo "bits_wrong = $&bits_wrong"
.endc
.end
