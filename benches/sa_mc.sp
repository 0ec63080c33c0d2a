Sense amplifier offset under mismatch
.include $ROOT/cells/zm_cell.sp

* Input differential v(BL) - v(BLB) at SAE. The lower line sits below VDD by |vin| and the other stays
* at VDD, as in a read, so the common mode near the decision point is that of a real column.
.param vin=0
.param vbl={vdd - (abs(vin) - vin)/2}
.param vblb={vdd - (abs(vin) + vin)/2}

VDD VDD 0 {vdd}
VSS VSS 0 0

* SAE FROM A KIT BUFFER
VSAE SAEI 0 PWL(0 0 0.3n 0 0.35n {vdd})
XBS SAEI 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_8
* estimated gate and wire load of the other 15 sense amplifiers on SAE
CSAE SAE 0 75f

* COLUMN, IDLE
XPRE BL BLB VDD VDD zm_pre
XWD VSS VSS BL BLB VDD VSS zm_wdrv
XC0 BL BLB VSS VDD VSS zm_cell
XC1 BL BLB VSS VDD VSS zm_cell
XC2 BL BLB VSS VDD VSS zm_cell
XC3 BL BLB VSS VDD VSS zm_cell
XC4 BL BLB VSS VDD VSS zm_cell
XC5 BL BLB VSS VDD VSS zm_cell
XC6 BL BLB VSS VDD VSS zm_cell
XC7 BL BLB VSS VDD VSS zm_cell
XC8 BL BLB VSS VDD VSS zm_cell
XC9 BL BLB VSS VDD VSS zm_cell
XC10 BL BLB VSS VDD VSS zm_cell
XC11 BL BLB VSS VDD VSS zm_cell
XC12 BL BLB VSS VDD VSS zm_cell
XC13 BL BLB VSS VDD VSS zm_cell
XC14 BL BLB VSS VDD VSS zm_cell
XC15 BL BLB VSS VDD VSS zm_cell
* estimated bitline wire, 0.35 fF a cell
CWBL BL 0 5.6f
CWBLB BLB 0 5.6f

* DEVICE UNDER TEST AND ITS OUTPUT LATCH
XSA BL BLB SAE SO SOB VDD VSS zm_sa
XDO SO SOB VSS Q VDD VSS zm_dout
XQL Q 0 0 VDD VDD QL sky130_fd_sc_hd__inv_1
CQ Q 0 10f

* The bitlines float once the operating point is released, so .ic sets the split. Cells alternate
* their stored value, so leakage loads both lines alike.
.ic v(bl)={vbl} v(blb)={vblb} v(xdo.x)={vdd} v(xdo.xb)=0
+ v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
+ v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
+ v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0

.save v(so) v(sob) v(sae) v(vdd)
.control
* Working vectors are made before the first run, so they live in the const plot and outlast each tran.
let vh = 0
let d_high = 0
let d_low = 0
let lo = -0.25
let hi = 0.25
let mid = 0
let d = 0
let k = 0
let delay1 = 0
let delay0 = 0

* BRACKET
* Both ends must decide the right way and resolve fully, or no offset is printed and the run fails.
alterparam vin=0.25
reset
tran 2p 2n 0 10p
let vh = v(vdd)[0]/2
let d_high = v(so)[length(v(so))-1] - v(sob)[length(v(sob))-1]
alterparam vin=-0.25
reset
tran 2p 2n 0 10p
let d_low = v(so)[length(v(so))-1] - v(sob)[length(v(sob))-1]

if d_high > vh
  if d_low < -vh

* BISECTION ON THE DECISION
    while k < 12
      let mid = (lo + hi)/2
      alterparam vin=$&mid
      reset
      tran 2p 2n 0 10p
      let d = v(so)[length(v(so))-1] - v(sob)[length(v(sob))-1]
      if d > 0
        let hi = mid
      else
        let lo = mid
      end
      let k = k + 1
    end
    let offset_v = (lo + hi)/2
    echo "offset_v = $&offset_v"

* SENSE DELAY AT 100 MV, BOTH POLARITIES
    alterparam vin=0.1
    reset
    tran 2p 2n 0 10p
    let diff = v(so) - v(sob)
    meas tran t_sae when v(sae)=$&vh rise=1
    meas tran t_set when diff=$&vh rise=1
    let delay1 = t_set - t_sae
    alterparam vin=-0.1
    reset
    tran 2p 2n 0 10p
    let diff = v(sob) - v(so)
    meas tran t_sae when v(sae)=$&vh rise=1
    meas tran t_set when diff=$&vh rise=1
    let delay0 = t_set - t_sae
    let t_sense_ns = max(delay1, delay0)*1e9
    echo "t_sense_ns = $&t_sense_ns"
  else
    echo "bracket failed: vin = -0.25 V did not read 0"
  end
else
  echo "bracket failed: vin = +0.25 V did not read 1"
end
.endc
.end
