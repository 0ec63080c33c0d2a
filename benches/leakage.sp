* Zebmar array standby leakage, wordlines low, bitlines at VDD
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_array.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* WORDLINES, one pulse that writes every row
Vwl wl 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

* BITLINES, a column pattern during the pulse, then VDD
Vbl0 bl0 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb0 blb0 0 {vdd}
Vblb1 blb1 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl1 bl1 0 {vdd}
Vbl2 bl2 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb2 blb2 0 {vdd}
Vblb3 blb3 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl3 bl3 0 {vdd}
Vbl4 bl4 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb4 blb4 0 {vdd}
Vblb5 blb5 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl5 bl5 0 {vdd}
Vbl6 bl6 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb6 blb6 0 {vdd}
Vblb7 blb7 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl7 bl7 0 {vdd}
Vbl8 bl8 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb8 blb8 0 {vdd}
Vblb9 blb9 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl9 bl9 0 {vdd}
Vbl10 bl10 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb10 blb10 0 {vdd}
Vblb11 blb11 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl11 bl11 0 {vdd}
Vbl12 bl12 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb12 blb12 0 {vdd}
Vblb13 blb13 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl13 bl13 0 {vdd}
Vbl14 bl14 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vblb14 blb14 0 {vdd}
Vblb15 blb15 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})
Vbl15 bl15 0 {vdd}

* ARRAY
XA bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vdd 0 zm_array

* Gear integration, because the trapezoidal rule rings on the supply and bitline currents
* after the write, by far more than the leakage, and the average would keep what is left of it.
.options klu method=gear
.save i(vdd) i(vbl0) i(vblb0) i(vbl1) i(vblb1) i(vbl2) i(vblb2) i(vbl3) i(vblb3) i(vbl4) i(vblb4) i(vbl5) i(vblb5) i(vbl6) i(vblb6) i(vbl7) i(vblb7) i(vbl8) i(vblb8) i(vbl9) i(vblb9) i(vbl10) i(vblb10) i(vbl11) i(vblb11) i(vbl12) i(vblb12) i(vbl13) i(vblb13) i(vbl14) i(vblb14) i(vbl15) i(vblb15)
.tran 0.05n 30n 0 5n

.control
run
let total = -i(vdd) + -i(vbl0) + -i(vblb0) + -i(vbl1) + -i(vblb1) + -i(vbl2) + -i(vblb2) + -i(vbl3) + -i(vblb3)
let total = total + -i(vbl4) + -i(vblb4) + -i(vbl5) + -i(vblb5) + -i(vbl6) + -i(vblb6) + -i(vbl7) + -i(vblb7)
let total = total + -i(vbl8) + -i(vblb8) + -i(vbl9) + -i(vblb9) + -i(vbl10) + -i(vblb10) + -i(vbl11) + -i(vblb11)
let total = total + -i(vbl12) + -i(vblb12) + -i(vbl13) + -i(vblb13) + -i(vbl14) + -i(vblb14) + -i(vbl15) + -i(vblb15)
meas tran i_standby avg total from=20n to=30n
let i_standby_ua = i_standby * 1e6
echo "i_standby_ua = $&i_standby_ua"
.endc
.end
