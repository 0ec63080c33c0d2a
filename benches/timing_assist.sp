* Zebmar input timing: setup and hold of the input latches on the whole macro, by bisection
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_array.sp
.include $ROOT/cells/zebmar.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* INPUTS
Ven en_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} {vdd})
XBen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} {vdd})
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} 0)
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Vwa wa_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBwa wa_s 0 0 vdd vdd wa sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBa2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBa3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 d4_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 d5_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 d6_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vd7 d7_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Vd8 d8_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Vd9 d9_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Vd10 d10_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Vd11 d11_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Vd12 d12_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Vd13 d13_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Vd14 d14_s 0 pwl(0 {vdd} {(25.0-tsu)*1e-9} {vdd} {(25.1-tsu)*1e-9} 0 {(25.0+th)*1e-9} 0 {(25.1+th)*1e-9} {vdd})
XBd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Vd15 d15_s 0 pwl(0 0 {(25.0-tsu)*1e-9} 0 {(25.1-tsu)*1e-9} {vdd} {(25.0+th)*1e-9} {vdd} {(25.1+th)*1e-9} 0)
XBd15 d15_s 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
Vclk clk_s 0 pwl(0 0
+ 5.000n 0 5.100n {vdd}
+ 15.000n {vdd} 15.100n 0
+ 25.000n 0 25.100n {vdd}
+ 35.000n {vdd} 35.100n 0)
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

.param tsu=3 th=3

.options klu
.save v(vdd) v(xm.al0) v(xm.al1) v(xm.al2) v(xm.al3) v(xm.alb0) v(xm.alb1) v(xm.alb2) v(xm.alb3) v(xm.dl0) v(xm.dl1) v(xm.dl2) v(xm.dl3) v(xm.dl4) v(xm.dl5) v(xm.dl6) v(xm.dl7) v(xm.dl8) v(xm.dl9) v(xm.dl10) v(xm.dl11) v(xm.dl12) v(xm.dl13) v(xm.dl14) v(xm.dl15) v(xm.tml) v(xm.aw)

.control
* Working vectors are made before the first run, so they live in the const plot.
let vh = 0
let errors = 0
let low_errors = 0
let high_errors = 0
let lo = 0
let hi = 0
let x = 0
let k = 0

* SETUP: both ends bracketed first, then 9 halvings
alterparam th=6.0
let lo = -2.0
let hi = 6.0
let k = 0
while k < 11
  let x = (lo + hi)/2
  if k eq 0
    let x = lo
  end
  if k eq 1
    let x = hi
  end
  alterparam tsu=$&x
  reset
  tran 0.02n 35.000n 0 0.5n
  let vh = v(vdd)[0]/2
  let errors = 0
  meas tran p_al0 find v(xm.al0) at=34.700n
  let errors = errors + ((p_al0 gt vh) ne 0)
  meas tran p_al1 find v(xm.al1) at=34.700n
  let errors = errors + ((p_al1 gt vh) ne 1)
  meas tran p_al2 find v(xm.al2) at=34.700n
  let errors = errors + ((p_al2 gt vh) ne 0)
  meas tran p_al3 find v(xm.al3) at=34.700n
  let errors = errors + ((p_al3 gt vh) ne 1)
  meas tran p_alb0 find v(xm.alb0) at=34.700n
  let errors = errors + ((p_alb0 gt vh) ne 1)
  meas tran p_alb1 find v(xm.alb1) at=34.700n
  let errors = errors + ((p_alb1 gt vh) ne 0)
  meas tran p_alb2 find v(xm.alb2) at=34.700n
  let errors = errors + ((p_alb2 gt vh) ne 1)
  meas tran p_alb3 find v(xm.alb3) at=34.700n
  let errors = errors + ((p_alb3 gt vh) ne 0)
  meas tran p_dl0 find v(xm.dl0) at=34.700n
  let errors = errors + ((p_dl0 gt vh) ne 0)
  meas tran p_dl1 find v(xm.dl1) at=34.700n
  let errors = errors + ((p_dl1 gt vh) ne 1)
  meas tran p_dl2 find v(xm.dl2) at=34.700n
  let errors = errors + ((p_dl2 gt vh) ne 0)
  meas tran p_dl3 find v(xm.dl3) at=34.700n
  let errors = errors + ((p_dl3 gt vh) ne 1)
  meas tran p_dl4 find v(xm.dl4) at=34.700n
  let errors = errors + ((p_dl4 gt vh) ne 0)
  meas tran p_dl5 find v(xm.dl5) at=34.700n
  let errors = errors + ((p_dl5 gt vh) ne 1)
  meas tran p_dl6 find v(xm.dl6) at=34.700n
  let errors = errors + ((p_dl6 gt vh) ne 0)
  meas tran p_dl7 find v(xm.dl7) at=34.700n
  let errors = errors + ((p_dl7 gt vh) ne 1)
  meas tran p_dl8 find v(xm.dl8) at=34.700n
  let errors = errors + ((p_dl8 gt vh) ne 0)
  meas tran p_dl9 find v(xm.dl9) at=34.700n
  let errors = errors + ((p_dl9 gt vh) ne 1)
  meas tran p_dl10 find v(xm.dl10) at=34.700n
  let errors = errors + ((p_dl10 gt vh) ne 0)
  meas tran p_dl11 find v(xm.dl11) at=34.700n
  let errors = errors + ((p_dl11 gt vh) ne 1)
  meas tran p_dl12 find v(xm.dl12) at=34.700n
  let errors = errors + ((p_dl12 gt vh) ne 0)
  meas tran p_dl13 find v(xm.dl13) at=34.700n
  let errors = errors + ((p_dl13 gt vh) ne 1)
  meas tran p_dl14 find v(xm.dl14) at=34.700n
  let errors = errors + ((p_dl14 gt vh) ne 0)
  meas tran p_dl15 find v(xm.dl15) at=34.700n
  let errors = errors + ((p_dl15 gt vh) ne 1)
  meas tran p_tml find v(xm.tml) at=34.700n
  let errors = errors + ((p_tml gt vh) ne 0)
  meas tran p_aw find v(xm.aw) at=34.700n
  let errors = errors + ((p_aw gt vh) ne 1)
  if k eq 0
    let low_errors = errors
  end
  if k eq 1
    let high_errors = errors
  end
  if k gt 1
    if errors gt 0
      let lo = x
    else
      let hi = x
    end
  end
  let k = k + 1
end
if low_errors gt 0
  if high_errors eq 0
    let setup_ns = hi
    echo "setup_ns = $&setup_ns"
  else
    echo "bracket failed: tsu = 6.0 ns latched $&high_errors outputs wrong"
  end
else
  echo "bracket failed: tsu = -2.0 ns latched every output right"
end

* HOLD: both ends bracketed first, then 9 halvings
alterparam tsu=6.0
let lo = -2.0
let hi = 6.0
let k = 0
while k < 11
  let x = (lo + hi)/2
  if k eq 0
    let x = lo
  end
  if k eq 1
    let x = hi
  end
  alterparam th=$&x
  reset
  tran 0.02n 35.000n 0 0.5n
  let vh = v(vdd)[0]/2
  let errors = 0
  meas tran p_al0 find v(xm.al0) at=34.700n
  let errors = errors + ((p_al0 gt vh) ne 0)
  meas tran p_al1 find v(xm.al1) at=34.700n
  let errors = errors + ((p_al1 gt vh) ne 1)
  meas tran p_al2 find v(xm.al2) at=34.700n
  let errors = errors + ((p_al2 gt vh) ne 0)
  meas tran p_al3 find v(xm.al3) at=34.700n
  let errors = errors + ((p_al3 gt vh) ne 1)
  meas tran p_alb0 find v(xm.alb0) at=34.700n
  let errors = errors + ((p_alb0 gt vh) ne 1)
  meas tran p_alb1 find v(xm.alb1) at=34.700n
  let errors = errors + ((p_alb1 gt vh) ne 0)
  meas tran p_alb2 find v(xm.alb2) at=34.700n
  let errors = errors + ((p_alb2 gt vh) ne 1)
  meas tran p_alb3 find v(xm.alb3) at=34.700n
  let errors = errors + ((p_alb3 gt vh) ne 0)
  meas tran p_dl0 find v(xm.dl0) at=34.700n
  let errors = errors + ((p_dl0 gt vh) ne 0)
  meas tran p_dl1 find v(xm.dl1) at=34.700n
  let errors = errors + ((p_dl1 gt vh) ne 1)
  meas tran p_dl2 find v(xm.dl2) at=34.700n
  let errors = errors + ((p_dl2 gt vh) ne 0)
  meas tran p_dl3 find v(xm.dl3) at=34.700n
  let errors = errors + ((p_dl3 gt vh) ne 1)
  meas tran p_dl4 find v(xm.dl4) at=34.700n
  let errors = errors + ((p_dl4 gt vh) ne 0)
  meas tran p_dl5 find v(xm.dl5) at=34.700n
  let errors = errors + ((p_dl5 gt vh) ne 1)
  meas tran p_dl6 find v(xm.dl6) at=34.700n
  let errors = errors + ((p_dl6 gt vh) ne 0)
  meas tran p_dl7 find v(xm.dl7) at=34.700n
  let errors = errors + ((p_dl7 gt vh) ne 1)
  meas tran p_dl8 find v(xm.dl8) at=34.700n
  let errors = errors + ((p_dl8 gt vh) ne 0)
  meas tran p_dl9 find v(xm.dl9) at=34.700n
  let errors = errors + ((p_dl9 gt vh) ne 1)
  meas tran p_dl10 find v(xm.dl10) at=34.700n
  let errors = errors + ((p_dl10 gt vh) ne 0)
  meas tran p_dl11 find v(xm.dl11) at=34.700n
  let errors = errors + ((p_dl11 gt vh) ne 1)
  meas tran p_dl12 find v(xm.dl12) at=34.700n
  let errors = errors + ((p_dl12 gt vh) ne 0)
  meas tran p_dl13 find v(xm.dl13) at=34.700n
  let errors = errors + ((p_dl13 gt vh) ne 1)
  meas tran p_dl14 find v(xm.dl14) at=34.700n
  let errors = errors + ((p_dl14 gt vh) ne 0)
  meas tran p_dl15 find v(xm.dl15) at=34.700n
  let errors = errors + ((p_dl15 gt vh) ne 1)
  meas tran p_tml find v(xm.tml) at=34.700n
  let errors = errors + ((p_tml gt vh) ne 0)
  meas tran p_aw find v(xm.aw) at=34.700n
  let errors = errors + ((p_aw gt vh) ne 1)
  if k eq 0
    let low_errors = errors
  end
  if k eq 1
    let high_errors = errors
  end
  if k gt 1
    if errors gt 0
      let lo = x
    else
      let hi = x
    end
  end
  let k = k + 1
end
if low_errors gt 0
  if high_errors eq 0
    let hold_ns = hi
    echo "hold_ns = $&hold_ns"
  else
    echo "bracket failed: th = 6.0 ns latched $&high_errors outputs wrong"
  end
else
  echo "bracket failed: th = -2.0 ns latched every output right"
end
.endc
.end
