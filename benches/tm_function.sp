* Zebmar test mode: {w0} {r0 w1} {r1} on four words, inputs late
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
+ 2405.600n {vdd} 2405.700n 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4853.600n {vdd} 4853.700n 0)
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 {vdd})
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Vwa wa_s 0 pwl(0 0)
XBwa wa_s 0 0 vdd vdd wa sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 605.600n {vdd} 605.700n 0
+ 1205.600n 0 1205.700n {vdd}
+ 1805.600n {vdd} 1805.700n 0
+ 3017.600n 0 3017.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 4241.600n 0 4241.700n {vdd}
+ 4853.600n {vdd} 4853.700n 0
+ 4865.600n 0 4865.700n {vdd}
+ 4877.600n {vdd} 4877.700n 0
+ 4889.600n 0 4889.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 0
+ 605.600n 0 605.700n {vdd}
+ 1805.600n {vdd} 1805.700n 0
+ 3629.600n 0 3629.700n {vdd}
+ 4853.600n {vdd} 4853.700n 0
+ 4877.600n 0 4877.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0 0
+ 1805.600n 0 1805.700n {vdd}
+ 2405.600n {vdd} 2405.700n 0
+ 4901.600n 0 4901.700n {vdd})
XBa2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0 0)
XBa3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 d4_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 d5_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 d6_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vd7 d7_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Vd8 d8_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Vd9 d9_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Vd10 d10_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Vd11 d11_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Vd12 d12_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Vd13 d13_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Vd14 d14_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Vd15 d15_s 0 pwl(0 0
+ 2417.600n 0 2417.700n {vdd}
+ 3017.600n {vdd} 3017.700n 0
+ 3029.600n 0 3029.700n {vdd}
+ 3629.600n {vdd} 3629.700n 0
+ 3641.600n 0 3641.700n {vdd}
+ 4241.600n {vdd} 4241.700n 0
+ 4253.600n 0 4253.700n {vdd}
+ 4901.600n {vdd} 4901.700n 0)
XBd15 d15_s 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
Vclk clk_s 0 pwl(0 0
+ 5.000n 0 5.100n {vdd}
+ 11.000n {vdd} 11.100n 0
+ 605.000n 0 605.100n {vdd}
+ 611.000n {vdd} 611.100n 0
+ 1205.000n 0 1205.100n {vdd}
+ 1211.000n {vdd} 1211.100n 0
+ 1805.000n 0 1805.100n {vdd}
+ 1811.000n {vdd} 1811.100n 0
+ 2405.000n 0 2405.100n {vdd}
+ 2411.000n {vdd} 2411.100n 0
+ 2417.000n 0 2417.100n {vdd}
+ 2423.000n {vdd} 2423.100n 0
+ 3017.000n 0 3017.100n {vdd}
+ 3023.000n {vdd} 3023.100n 0
+ 3029.000n 0 3029.100n {vdd}
+ 3035.000n {vdd} 3035.100n 0
+ 3629.000n 0 3629.100n {vdd}
+ 3635.000n {vdd} 3635.100n 0
+ 3641.000n 0 3641.100n {vdd}
+ 3647.000n {vdd} 3647.100n 0
+ 4241.000n 0 4241.100n {vdd}
+ 4247.000n {vdd} 4247.100n 0
+ 4253.000n 0 4253.100n {vdd}
+ 4259.000n {vdd} 4259.100n 0
+ 4853.000n 0 4853.100n {vdd}
+ 4859.000n {vdd} 4859.100n 0
+ 4865.000n 0 4865.100n {vdd}
+ 4871.000n {vdd} 4871.100n 0
+ 4877.000n 0 4877.100n {vdd}
+ 4883.000n {vdd} 4883.100n 0
+ 4889.000n 0 4889.100n {vdd}
+ 4895.000n {vdd} 4895.100n 0
+ 4901.000n 0 4901.100n {vdd}
+ 4907.000n {vdd} 4907.100n 0
+ 4913.000n 0 4913.100n {vdd}
+ 4919.000n {vdd} 4919.100n 0)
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
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd)
.tran 0.02n 4929.000n 0 10.0n

.control
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let bits_wrong = 0
meas tran s5_0 find v(q0) at=2427.000n
let bits_wrong = bits_wrong + ((s5_0 gt vh) ne 0)
if ((s5_0 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 0, expected 0, Q at $&s5_0 V"
end
meas tran s5_1 find v(q1) at=2427.000n
let bits_wrong = bits_wrong + ((s5_1 gt vh) ne 0)
if ((s5_1 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 1, expected 0, Q at $&s5_1 V"
end
meas tran s5_2 find v(q2) at=2427.000n
let bits_wrong = bits_wrong + ((s5_2 gt vh) ne 0)
if ((s5_2 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 2, expected 0, Q at $&s5_2 V"
end
meas tran s5_3 find v(q3) at=2427.000n
let bits_wrong = bits_wrong + ((s5_3 gt vh) ne 0)
if ((s5_3 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 3, expected 0, Q at $&s5_3 V"
end
meas tran s5_4 find v(q4) at=2427.000n
let bits_wrong = bits_wrong + ((s5_4 gt vh) ne 0)
if ((s5_4 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 4, expected 0, Q at $&s5_4 V"
end
meas tran s5_5 find v(q5) at=2427.000n
let bits_wrong = bits_wrong + ((s5_5 gt vh) ne 0)
if ((s5_5 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 5, expected 0, Q at $&s5_5 V"
end
meas tran s5_6 find v(q6) at=2427.000n
let bits_wrong = bits_wrong + ((s5_6 gt vh) ne 0)
if ((s5_6 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 6, expected 0, Q at $&s5_6 V"
end
meas tran s5_7 find v(q7) at=2427.000n
let bits_wrong = bits_wrong + ((s5_7 gt vh) ne 0)
if ((s5_7 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 7, expected 0, Q at $&s5_7 V"
end
meas tran s5_8 find v(q8) at=2427.000n
let bits_wrong = bits_wrong + ((s5_8 gt vh) ne 0)
if ((s5_8 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 8, expected 0, Q at $&s5_8 V"
end
meas tran s5_9 find v(q9) at=2427.000n
let bits_wrong = bits_wrong + ((s5_9 gt vh) ne 0)
if ((s5_9 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 9, expected 0, Q at $&s5_9 V"
end
meas tran s5_10 find v(q10) at=2427.000n
let bits_wrong = bits_wrong + ((s5_10 gt vh) ne 0)
if ((s5_10 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 10, expected 0, Q at $&s5_10 V"
end
meas tran s5_11 find v(q11) at=2427.000n
let bits_wrong = bits_wrong + ((s5_11 gt vh) ne 0)
if ((s5_11 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 11, expected 0, Q at $&s5_11 V"
end
meas tran s5_12 find v(q12) at=2427.000n
let bits_wrong = bits_wrong + ((s5_12 gt vh) ne 0)
if ((s5_12 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 12, expected 0, Q at $&s5_12 V"
end
meas tran s5_13 find v(q13) at=2427.000n
let bits_wrong = bits_wrong + ((s5_13 gt vh) ne 0)
if ((s5_13 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 13, expected 0, Q at $&s5_13 V"
end
meas tran s5_14 find v(q14) at=2427.000n
let bits_wrong = bits_wrong + ((s5_14 gt vh) ne 0)
if ((s5_14 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 14, expected 0, Q at $&s5_14 V"
end
meas tran s5_15 find v(q15) at=2427.000n
let bits_wrong = bits_wrong + ((s5_15 gt vh) ne 0)
if ((s5_15 gt vh) ne 0)
echo "wrong bit: cycle 5, address 0, bit 15, expected 0, Q at $&s5_15 V"
end
meas tran s7_0 find v(q0) at=3039.000n
let bits_wrong = bits_wrong + ((s7_0 gt vh) ne 0)
if ((s7_0 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 0, expected 0, Q at $&s7_0 V"
end
meas tran s7_1 find v(q1) at=3039.000n
let bits_wrong = bits_wrong + ((s7_1 gt vh) ne 0)
if ((s7_1 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 1, expected 0, Q at $&s7_1 V"
end
meas tran s7_2 find v(q2) at=3039.000n
let bits_wrong = bits_wrong + ((s7_2 gt vh) ne 0)
if ((s7_2 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 2, expected 0, Q at $&s7_2 V"
end
meas tran s7_3 find v(q3) at=3039.000n
let bits_wrong = bits_wrong + ((s7_3 gt vh) ne 0)
if ((s7_3 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 3, expected 0, Q at $&s7_3 V"
end
meas tran s7_4 find v(q4) at=3039.000n
let bits_wrong = bits_wrong + ((s7_4 gt vh) ne 0)
if ((s7_4 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 4, expected 0, Q at $&s7_4 V"
end
meas tran s7_5 find v(q5) at=3039.000n
let bits_wrong = bits_wrong + ((s7_5 gt vh) ne 0)
if ((s7_5 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 5, expected 0, Q at $&s7_5 V"
end
meas tran s7_6 find v(q6) at=3039.000n
let bits_wrong = bits_wrong + ((s7_6 gt vh) ne 0)
if ((s7_6 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 6, expected 0, Q at $&s7_6 V"
end
meas tran s7_7 find v(q7) at=3039.000n
let bits_wrong = bits_wrong + ((s7_7 gt vh) ne 0)
if ((s7_7 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 7, expected 0, Q at $&s7_7 V"
end
meas tran s7_8 find v(q8) at=3039.000n
let bits_wrong = bits_wrong + ((s7_8 gt vh) ne 0)
if ((s7_8 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 8, expected 0, Q at $&s7_8 V"
end
meas tran s7_9 find v(q9) at=3039.000n
let bits_wrong = bits_wrong + ((s7_9 gt vh) ne 0)
if ((s7_9 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 9, expected 0, Q at $&s7_9 V"
end
meas tran s7_10 find v(q10) at=3039.000n
let bits_wrong = bits_wrong + ((s7_10 gt vh) ne 0)
if ((s7_10 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 10, expected 0, Q at $&s7_10 V"
end
meas tran s7_11 find v(q11) at=3039.000n
let bits_wrong = bits_wrong + ((s7_11 gt vh) ne 0)
if ((s7_11 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 11, expected 0, Q at $&s7_11 V"
end
meas tran s7_12 find v(q12) at=3039.000n
let bits_wrong = bits_wrong + ((s7_12 gt vh) ne 0)
if ((s7_12 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 12, expected 0, Q at $&s7_12 V"
end
meas tran s7_13 find v(q13) at=3039.000n
let bits_wrong = bits_wrong + ((s7_13 gt vh) ne 0)
if ((s7_13 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 13, expected 0, Q at $&s7_13 V"
end
meas tran s7_14 find v(q14) at=3039.000n
let bits_wrong = bits_wrong + ((s7_14 gt vh) ne 0)
if ((s7_14 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 14, expected 0, Q at $&s7_14 V"
end
meas tran s7_15 find v(q15) at=3039.000n
let bits_wrong = bits_wrong + ((s7_15 gt vh) ne 0)
if ((s7_15 gt vh) ne 0)
echo "wrong bit: cycle 7, address 1, bit 15, expected 0, Q at $&s7_15 V"
end
meas tran s9_0 find v(q0) at=3651.000n
let bits_wrong = bits_wrong + ((s9_0 gt vh) ne 0)
if ((s9_0 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 0, expected 0, Q at $&s9_0 V"
end
meas tran s9_1 find v(q1) at=3651.000n
let bits_wrong = bits_wrong + ((s9_1 gt vh) ne 0)
if ((s9_1 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 1, expected 0, Q at $&s9_1 V"
end
meas tran s9_2 find v(q2) at=3651.000n
let bits_wrong = bits_wrong + ((s9_2 gt vh) ne 0)
if ((s9_2 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 2, expected 0, Q at $&s9_2 V"
end
meas tran s9_3 find v(q3) at=3651.000n
let bits_wrong = bits_wrong + ((s9_3 gt vh) ne 0)
if ((s9_3 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 3, expected 0, Q at $&s9_3 V"
end
meas tran s9_4 find v(q4) at=3651.000n
let bits_wrong = bits_wrong + ((s9_4 gt vh) ne 0)
if ((s9_4 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 4, expected 0, Q at $&s9_4 V"
end
meas tran s9_5 find v(q5) at=3651.000n
let bits_wrong = bits_wrong + ((s9_5 gt vh) ne 0)
if ((s9_5 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 5, expected 0, Q at $&s9_5 V"
end
meas tran s9_6 find v(q6) at=3651.000n
let bits_wrong = bits_wrong + ((s9_6 gt vh) ne 0)
if ((s9_6 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 6, expected 0, Q at $&s9_6 V"
end
meas tran s9_7 find v(q7) at=3651.000n
let bits_wrong = bits_wrong + ((s9_7 gt vh) ne 0)
if ((s9_7 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 7, expected 0, Q at $&s9_7 V"
end
meas tran s9_8 find v(q8) at=3651.000n
let bits_wrong = bits_wrong + ((s9_8 gt vh) ne 0)
if ((s9_8 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 8, expected 0, Q at $&s9_8 V"
end
meas tran s9_9 find v(q9) at=3651.000n
let bits_wrong = bits_wrong + ((s9_9 gt vh) ne 0)
if ((s9_9 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 9, expected 0, Q at $&s9_9 V"
end
meas tran s9_10 find v(q10) at=3651.000n
let bits_wrong = bits_wrong + ((s9_10 gt vh) ne 0)
if ((s9_10 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 10, expected 0, Q at $&s9_10 V"
end
meas tran s9_11 find v(q11) at=3651.000n
let bits_wrong = bits_wrong + ((s9_11 gt vh) ne 0)
if ((s9_11 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 11, expected 0, Q at $&s9_11 V"
end
meas tran s9_12 find v(q12) at=3651.000n
let bits_wrong = bits_wrong + ((s9_12 gt vh) ne 0)
if ((s9_12 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 12, expected 0, Q at $&s9_12 V"
end
meas tran s9_13 find v(q13) at=3651.000n
let bits_wrong = bits_wrong + ((s9_13 gt vh) ne 0)
if ((s9_13 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 13, expected 0, Q at $&s9_13 V"
end
meas tran s9_14 find v(q14) at=3651.000n
let bits_wrong = bits_wrong + ((s9_14 gt vh) ne 0)
if ((s9_14 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 14, expected 0, Q at $&s9_14 V"
end
meas tran s9_15 find v(q15) at=3651.000n
let bits_wrong = bits_wrong + ((s9_15 gt vh) ne 0)
if ((s9_15 gt vh) ne 0)
echo "wrong bit: cycle 9, address 2, bit 15, expected 0, Q at $&s9_15 V"
end
meas tran s11_0 find v(q0) at=4263.000n
let bits_wrong = bits_wrong + ((s11_0 gt vh) ne 0)
if ((s11_0 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 0, expected 0, Q at $&s11_0 V"
end
meas tran s11_1 find v(q1) at=4263.000n
let bits_wrong = bits_wrong + ((s11_1 gt vh) ne 0)
if ((s11_1 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 1, expected 0, Q at $&s11_1 V"
end
meas tran s11_2 find v(q2) at=4263.000n
let bits_wrong = bits_wrong + ((s11_2 gt vh) ne 0)
if ((s11_2 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 2, expected 0, Q at $&s11_2 V"
end
meas tran s11_3 find v(q3) at=4263.000n
let bits_wrong = bits_wrong + ((s11_3 gt vh) ne 0)
if ((s11_3 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 3, expected 0, Q at $&s11_3 V"
end
meas tran s11_4 find v(q4) at=4263.000n
let bits_wrong = bits_wrong + ((s11_4 gt vh) ne 0)
if ((s11_4 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 4, expected 0, Q at $&s11_4 V"
end
meas tran s11_5 find v(q5) at=4263.000n
let bits_wrong = bits_wrong + ((s11_5 gt vh) ne 0)
if ((s11_5 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 5, expected 0, Q at $&s11_5 V"
end
meas tran s11_6 find v(q6) at=4263.000n
let bits_wrong = bits_wrong + ((s11_6 gt vh) ne 0)
if ((s11_6 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 6, expected 0, Q at $&s11_6 V"
end
meas tran s11_7 find v(q7) at=4263.000n
let bits_wrong = bits_wrong + ((s11_7 gt vh) ne 0)
if ((s11_7 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 7, expected 0, Q at $&s11_7 V"
end
meas tran s11_8 find v(q8) at=4263.000n
let bits_wrong = bits_wrong + ((s11_8 gt vh) ne 0)
if ((s11_8 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 8, expected 0, Q at $&s11_8 V"
end
meas tran s11_9 find v(q9) at=4263.000n
let bits_wrong = bits_wrong + ((s11_9 gt vh) ne 0)
if ((s11_9 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 9, expected 0, Q at $&s11_9 V"
end
meas tran s11_10 find v(q10) at=4263.000n
let bits_wrong = bits_wrong + ((s11_10 gt vh) ne 0)
if ((s11_10 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 10, expected 0, Q at $&s11_10 V"
end
meas tran s11_11 find v(q11) at=4263.000n
let bits_wrong = bits_wrong + ((s11_11 gt vh) ne 0)
if ((s11_11 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 11, expected 0, Q at $&s11_11 V"
end
meas tran s11_12 find v(q12) at=4263.000n
let bits_wrong = bits_wrong + ((s11_12 gt vh) ne 0)
if ((s11_12 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 12, expected 0, Q at $&s11_12 V"
end
meas tran s11_13 find v(q13) at=4263.000n
let bits_wrong = bits_wrong + ((s11_13 gt vh) ne 0)
if ((s11_13 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 13, expected 0, Q at $&s11_13 V"
end
meas tran s11_14 find v(q14) at=4263.000n
let bits_wrong = bits_wrong + ((s11_14 gt vh) ne 0)
if ((s11_14 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 14, expected 0, Q at $&s11_14 V"
end
meas tran s11_15 find v(q15) at=4263.000n
let bits_wrong = bits_wrong + ((s11_15 gt vh) ne 0)
if ((s11_15 gt vh) ne 0)
echo "wrong bit: cycle 11, address 3, bit 15, expected 0, Q at $&s11_15 V"
end
meas tran s13_0 find v(q0) at=4875.000n
let bits_wrong = bits_wrong + ((s13_0 gt vh) ne 1)
if ((s13_0 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 0, expected 1, Q at $&s13_0 V"
end
meas tran s13_1 find v(q1) at=4875.000n
let bits_wrong = bits_wrong + ((s13_1 gt vh) ne 1)
if ((s13_1 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 1, expected 1, Q at $&s13_1 V"
end
meas tran s13_2 find v(q2) at=4875.000n
let bits_wrong = bits_wrong + ((s13_2 gt vh) ne 1)
if ((s13_2 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 2, expected 1, Q at $&s13_2 V"
end
meas tran s13_3 find v(q3) at=4875.000n
let bits_wrong = bits_wrong + ((s13_3 gt vh) ne 1)
if ((s13_3 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 3, expected 1, Q at $&s13_3 V"
end
meas tran s13_4 find v(q4) at=4875.000n
let bits_wrong = bits_wrong + ((s13_4 gt vh) ne 1)
if ((s13_4 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 4, expected 1, Q at $&s13_4 V"
end
meas tran s13_5 find v(q5) at=4875.000n
let bits_wrong = bits_wrong + ((s13_5 gt vh) ne 1)
if ((s13_5 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 5, expected 1, Q at $&s13_5 V"
end
meas tran s13_6 find v(q6) at=4875.000n
let bits_wrong = bits_wrong + ((s13_6 gt vh) ne 1)
if ((s13_6 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 6, expected 1, Q at $&s13_6 V"
end
meas tran s13_7 find v(q7) at=4875.000n
let bits_wrong = bits_wrong + ((s13_7 gt vh) ne 1)
if ((s13_7 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 7, expected 1, Q at $&s13_7 V"
end
meas tran s13_8 find v(q8) at=4875.000n
let bits_wrong = bits_wrong + ((s13_8 gt vh) ne 1)
if ((s13_8 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 8, expected 1, Q at $&s13_8 V"
end
meas tran s13_9 find v(q9) at=4875.000n
let bits_wrong = bits_wrong + ((s13_9 gt vh) ne 1)
if ((s13_9 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 9, expected 1, Q at $&s13_9 V"
end
meas tran s13_10 find v(q10) at=4875.000n
let bits_wrong = bits_wrong + ((s13_10 gt vh) ne 1)
if ((s13_10 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 10, expected 1, Q at $&s13_10 V"
end
meas tran s13_11 find v(q11) at=4875.000n
let bits_wrong = bits_wrong + ((s13_11 gt vh) ne 1)
if ((s13_11 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 11, expected 1, Q at $&s13_11 V"
end
meas tran s13_12 find v(q12) at=4875.000n
let bits_wrong = bits_wrong + ((s13_12 gt vh) ne 1)
if ((s13_12 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 12, expected 1, Q at $&s13_12 V"
end
meas tran s13_13 find v(q13) at=4875.000n
let bits_wrong = bits_wrong + ((s13_13 gt vh) ne 1)
if ((s13_13 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 13, expected 1, Q at $&s13_13 V"
end
meas tran s13_14 find v(q14) at=4875.000n
let bits_wrong = bits_wrong + ((s13_14 gt vh) ne 1)
if ((s13_14 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 14, expected 1, Q at $&s13_14 V"
end
meas tran s13_15 find v(q15) at=4875.000n
let bits_wrong = bits_wrong + ((s13_15 gt vh) ne 1)
if ((s13_15 gt vh) ne 1)
echo "wrong bit: cycle 13, address 0, bit 15, expected 1, Q at $&s13_15 V"
end
meas tran s14_0 find v(q0) at=4887.000n
let bits_wrong = bits_wrong + ((s14_0 gt vh) ne 1)
if ((s14_0 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 0, expected 1, Q at $&s14_0 V"
end
meas tran s14_1 find v(q1) at=4887.000n
let bits_wrong = bits_wrong + ((s14_1 gt vh) ne 1)
if ((s14_1 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 1, expected 1, Q at $&s14_1 V"
end
meas tran s14_2 find v(q2) at=4887.000n
let bits_wrong = bits_wrong + ((s14_2 gt vh) ne 1)
if ((s14_2 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 2, expected 1, Q at $&s14_2 V"
end
meas tran s14_3 find v(q3) at=4887.000n
let bits_wrong = bits_wrong + ((s14_3 gt vh) ne 1)
if ((s14_3 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 3, expected 1, Q at $&s14_3 V"
end
meas tran s14_4 find v(q4) at=4887.000n
let bits_wrong = bits_wrong + ((s14_4 gt vh) ne 1)
if ((s14_4 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 4, expected 1, Q at $&s14_4 V"
end
meas tran s14_5 find v(q5) at=4887.000n
let bits_wrong = bits_wrong + ((s14_5 gt vh) ne 1)
if ((s14_5 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 5, expected 1, Q at $&s14_5 V"
end
meas tran s14_6 find v(q6) at=4887.000n
let bits_wrong = bits_wrong + ((s14_6 gt vh) ne 1)
if ((s14_6 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 6, expected 1, Q at $&s14_6 V"
end
meas tran s14_7 find v(q7) at=4887.000n
let bits_wrong = bits_wrong + ((s14_7 gt vh) ne 1)
if ((s14_7 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 7, expected 1, Q at $&s14_7 V"
end
meas tran s14_8 find v(q8) at=4887.000n
let bits_wrong = bits_wrong + ((s14_8 gt vh) ne 1)
if ((s14_8 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 8, expected 1, Q at $&s14_8 V"
end
meas tran s14_9 find v(q9) at=4887.000n
let bits_wrong = bits_wrong + ((s14_9 gt vh) ne 1)
if ((s14_9 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 9, expected 1, Q at $&s14_9 V"
end
meas tran s14_10 find v(q10) at=4887.000n
let bits_wrong = bits_wrong + ((s14_10 gt vh) ne 1)
if ((s14_10 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 10, expected 1, Q at $&s14_10 V"
end
meas tran s14_11 find v(q11) at=4887.000n
let bits_wrong = bits_wrong + ((s14_11 gt vh) ne 1)
if ((s14_11 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 11, expected 1, Q at $&s14_11 V"
end
meas tran s14_12 find v(q12) at=4887.000n
let bits_wrong = bits_wrong + ((s14_12 gt vh) ne 1)
if ((s14_12 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 12, expected 1, Q at $&s14_12 V"
end
meas tran s14_13 find v(q13) at=4887.000n
let bits_wrong = bits_wrong + ((s14_13 gt vh) ne 1)
if ((s14_13 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 13, expected 1, Q at $&s14_13 V"
end
meas tran s14_14 find v(q14) at=4887.000n
let bits_wrong = bits_wrong + ((s14_14 gt vh) ne 1)
if ((s14_14 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 14, expected 1, Q at $&s14_14 V"
end
meas tran s14_15 find v(q15) at=4887.000n
let bits_wrong = bits_wrong + ((s14_15 gt vh) ne 1)
if ((s14_15 gt vh) ne 1)
echo "wrong bit: cycle 14, address 1, bit 15, expected 1, Q at $&s14_15 V"
end
meas tran s15_0 find v(q0) at=4899.000n
let bits_wrong = bits_wrong + ((s15_0 gt vh) ne 1)
if ((s15_0 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 0, expected 1, Q at $&s15_0 V"
end
meas tran s15_1 find v(q1) at=4899.000n
let bits_wrong = bits_wrong + ((s15_1 gt vh) ne 1)
if ((s15_1 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 1, expected 1, Q at $&s15_1 V"
end
meas tran s15_2 find v(q2) at=4899.000n
let bits_wrong = bits_wrong + ((s15_2 gt vh) ne 1)
if ((s15_2 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 2, expected 1, Q at $&s15_2 V"
end
meas tran s15_3 find v(q3) at=4899.000n
let bits_wrong = bits_wrong + ((s15_3 gt vh) ne 1)
if ((s15_3 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 3, expected 1, Q at $&s15_3 V"
end
meas tran s15_4 find v(q4) at=4899.000n
let bits_wrong = bits_wrong + ((s15_4 gt vh) ne 1)
if ((s15_4 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 4, expected 1, Q at $&s15_4 V"
end
meas tran s15_5 find v(q5) at=4899.000n
let bits_wrong = bits_wrong + ((s15_5 gt vh) ne 1)
if ((s15_5 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 5, expected 1, Q at $&s15_5 V"
end
meas tran s15_6 find v(q6) at=4899.000n
let bits_wrong = bits_wrong + ((s15_6 gt vh) ne 1)
if ((s15_6 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 6, expected 1, Q at $&s15_6 V"
end
meas tran s15_7 find v(q7) at=4899.000n
let bits_wrong = bits_wrong + ((s15_7 gt vh) ne 1)
if ((s15_7 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 7, expected 1, Q at $&s15_7 V"
end
meas tran s15_8 find v(q8) at=4899.000n
let bits_wrong = bits_wrong + ((s15_8 gt vh) ne 1)
if ((s15_8 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 8, expected 1, Q at $&s15_8 V"
end
meas tran s15_9 find v(q9) at=4899.000n
let bits_wrong = bits_wrong + ((s15_9 gt vh) ne 1)
if ((s15_9 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 9, expected 1, Q at $&s15_9 V"
end
meas tran s15_10 find v(q10) at=4899.000n
let bits_wrong = bits_wrong + ((s15_10 gt vh) ne 1)
if ((s15_10 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 10, expected 1, Q at $&s15_10 V"
end
meas tran s15_11 find v(q11) at=4899.000n
let bits_wrong = bits_wrong + ((s15_11 gt vh) ne 1)
if ((s15_11 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 11, expected 1, Q at $&s15_11 V"
end
meas tran s15_12 find v(q12) at=4899.000n
let bits_wrong = bits_wrong + ((s15_12 gt vh) ne 1)
if ((s15_12 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 12, expected 1, Q at $&s15_12 V"
end
meas tran s15_13 find v(q13) at=4899.000n
let bits_wrong = bits_wrong + ((s15_13 gt vh) ne 1)
if ((s15_13 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 13, expected 1, Q at $&s15_13 V"
end
meas tran s15_14 find v(q14) at=4899.000n
let bits_wrong = bits_wrong + ((s15_14 gt vh) ne 1)
if ((s15_14 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 14, expected 1, Q at $&s15_14 V"
end
meas tran s15_15 find v(q15) at=4899.000n
let bits_wrong = bits_wrong + ((s15_15 gt vh) ne 1)
if ((s15_15 gt vh) ne 1)
echo "wrong bit: cycle 15, address 2, bit 15, expected 1, Q at $&s15_15 V"
end
meas tran s16_0 find v(q0) at=4911.000n
let bits_wrong = bits_wrong + ((s16_0 gt vh) ne 1)
if ((s16_0 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 0, expected 1, Q at $&s16_0 V"
end
meas tran s16_1 find v(q1) at=4911.000n
let bits_wrong = bits_wrong + ((s16_1 gt vh) ne 1)
if ((s16_1 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 1, expected 1, Q at $&s16_1 V"
end
meas tran s16_2 find v(q2) at=4911.000n
let bits_wrong = bits_wrong + ((s16_2 gt vh) ne 1)
if ((s16_2 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 2, expected 1, Q at $&s16_2 V"
end
meas tran s16_3 find v(q3) at=4911.000n
let bits_wrong = bits_wrong + ((s16_3 gt vh) ne 1)
if ((s16_3 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 3, expected 1, Q at $&s16_3 V"
end
meas tran s16_4 find v(q4) at=4911.000n
let bits_wrong = bits_wrong + ((s16_4 gt vh) ne 1)
if ((s16_4 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 4, expected 1, Q at $&s16_4 V"
end
meas tran s16_5 find v(q5) at=4911.000n
let bits_wrong = bits_wrong + ((s16_5 gt vh) ne 1)
if ((s16_5 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 5, expected 1, Q at $&s16_5 V"
end
meas tran s16_6 find v(q6) at=4911.000n
let bits_wrong = bits_wrong + ((s16_6 gt vh) ne 1)
if ((s16_6 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 6, expected 1, Q at $&s16_6 V"
end
meas tran s16_7 find v(q7) at=4911.000n
let bits_wrong = bits_wrong + ((s16_7 gt vh) ne 1)
if ((s16_7 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 7, expected 1, Q at $&s16_7 V"
end
meas tran s16_8 find v(q8) at=4911.000n
let bits_wrong = bits_wrong + ((s16_8 gt vh) ne 1)
if ((s16_8 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 8, expected 1, Q at $&s16_8 V"
end
meas tran s16_9 find v(q9) at=4911.000n
let bits_wrong = bits_wrong + ((s16_9 gt vh) ne 1)
if ((s16_9 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 9, expected 1, Q at $&s16_9 V"
end
meas tran s16_10 find v(q10) at=4911.000n
let bits_wrong = bits_wrong + ((s16_10 gt vh) ne 1)
if ((s16_10 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 10, expected 1, Q at $&s16_10 V"
end
meas tran s16_11 find v(q11) at=4911.000n
let bits_wrong = bits_wrong + ((s16_11 gt vh) ne 1)
if ((s16_11 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 11, expected 1, Q at $&s16_11 V"
end
meas tran s16_12 find v(q12) at=4911.000n
let bits_wrong = bits_wrong + ((s16_12 gt vh) ne 1)
if ((s16_12 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 12, expected 1, Q at $&s16_12 V"
end
meas tran s16_13 find v(q13) at=4911.000n
let bits_wrong = bits_wrong + ((s16_13 gt vh) ne 1)
if ((s16_13 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 13, expected 1, Q at $&s16_13 V"
end
meas tran s16_14 find v(q14) at=4911.000n
let bits_wrong = bits_wrong + ((s16_14 gt vh) ne 1)
if ((s16_14 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 14, expected 1, Q at $&s16_14 V"
end
meas tran s16_15 find v(q15) at=4911.000n
let bits_wrong = bits_wrong + ((s16_15 gt vh) ne 1)
if ((s16_15 gt vh) ne 1)
echo "wrong bit: cycle 16, address 3, bit 15, expected 1, Q at $&s16_15 V"
end
meas tran s17_0 find v(q0) at=4923.000n
let bits_wrong = bits_wrong + ((s17_0 gt vh) ne 0)
if ((s17_0 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 0, expected 0, Q at $&s17_0 V"
end
meas tran s17_1 find v(q1) at=4923.000n
let bits_wrong = bits_wrong + ((s17_1 gt vh) ne 0)
if ((s17_1 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 1, expected 0, Q at $&s17_1 V"
end
meas tran s17_2 find v(q2) at=4923.000n
let bits_wrong = bits_wrong + ((s17_2 gt vh) ne 0)
if ((s17_2 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 2, expected 0, Q at $&s17_2 V"
end
meas tran s17_3 find v(q3) at=4923.000n
let bits_wrong = bits_wrong + ((s17_3 gt vh) ne 0)
if ((s17_3 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 3, expected 0, Q at $&s17_3 V"
end
meas tran s17_4 find v(q4) at=4923.000n
let bits_wrong = bits_wrong + ((s17_4 gt vh) ne 0)
if ((s17_4 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 4, expected 0, Q at $&s17_4 V"
end
meas tran s17_5 find v(q5) at=4923.000n
let bits_wrong = bits_wrong + ((s17_5 gt vh) ne 0)
if ((s17_5 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 5, expected 0, Q at $&s17_5 V"
end
meas tran s17_6 find v(q6) at=4923.000n
let bits_wrong = bits_wrong + ((s17_6 gt vh) ne 0)
if ((s17_6 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 6, expected 0, Q at $&s17_6 V"
end
meas tran s17_7 find v(q7) at=4923.000n
let bits_wrong = bits_wrong + ((s17_7 gt vh) ne 0)
if ((s17_7 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 7, expected 0, Q at $&s17_7 V"
end
meas tran s17_8 find v(q8) at=4923.000n
let bits_wrong = bits_wrong + ((s17_8 gt vh) ne 0)
if ((s17_8 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 8, expected 0, Q at $&s17_8 V"
end
meas tran s17_9 find v(q9) at=4923.000n
let bits_wrong = bits_wrong + ((s17_9 gt vh) ne 0)
if ((s17_9 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 9, expected 0, Q at $&s17_9 V"
end
meas tran s17_10 find v(q10) at=4923.000n
let bits_wrong = bits_wrong + ((s17_10 gt vh) ne 0)
if ((s17_10 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 10, expected 0, Q at $&s17_10 V"
end
meas tran s17_11 find v(q11) at=4923.000n
let bits_wrong = bits_wrong + ((s17_11 gt vh) ne 0)
if ((s17_11 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 11, expected 0, Q at $&s17_11 V"
end
meas tran s17_12 find v(q12) at=4923.000n
let bits_wrong = bits_wrong + ((s17_12 gt vh) ne 0)
if ((s17_12 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 12, expected 0, Q at $&s17_12 V"
end
meas tran s17_13 find v(q13) at=4923.000n
let bits_wrong = bits_wrong + ((s17_13 gt vh) ne 0)
if ((s17_13 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 13, expected 0, Q at $&s17_13 V"
end
meas tran s17_14 find v(q14) at=4923.000n
let bits_wrong = bits_wrong + ((s17_14 gt vh) ne 0)
if ((s17_14 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 14, expected 0, Q at $&s17_14 V"
end
meas tran s17_15 find v(q15) at=4923.000n
let bits_wrong = bits_wrong + ((s17_15 gt vh) ne 0)
if ((s17_15 gt vh) ne 0)
echo "wrong bit: cycle 17, address 4, bit 15, expected 0, Q at $&s17_15 V"
end
echo "bits_wrong = $&bits_wrong"
.endc
.end
