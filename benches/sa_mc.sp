Sense amplifier offset under mismatch
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_loads.sp

* The control script reads the supply, and whether this run draws mismatch, from these.
.csparam vsup={vdd}
.csparam mismatch={MC_MM_SWITCH}

VDD VDD 0 {vdd}
VSS VSS 0 0

* SAE FROM A KIT BUFFER
VSAE SAEI 0 PWL(0 0 0.3n 0 0.35n {vdd})
XBS SAEI 0 0 VDD VDD SAE sky130_fd_sc_hd__buf_8
* the other 15 sense amplifiers and the wire across the columns
* Each neighbour is its devices gated by SAE, sized and wired as in zm_sa with the latch
* nodes at their precharged level, so the bisection does not resolve 15 more latches.
.subckt sae_load BL SAE VDD VSS
XISL BL SAE BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XISR BL SAE BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XFOOT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XOP2 SO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XON1 NO SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XOBP2 SO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XOBN1 NO SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
.ends
VBLN BLN 0 {vdd}
XSAN1 BLN SAE VDD VSS sae_load
XSAN2 BLN SAE VDD VSS sae_load
XSAN3 BLN SAE VDD VSS sae_load
XSAN4 BLN SAE VDD VSS sae_load
XSAN5 BLN SAE VDD VSS sae_load
XSAN6 BLN SAE VDD VSS sae_load
XSAN7 BLN SAE VDD VSS sae_load
XSAN8 BLN SAE VDD VSS sae_load
XSAN9 BLN SAE VDD VSS sae_load
XSAN10 BLN SAE VDD VSS sae_load
XSAN11 BLN SAE VDD VSS sae_load
XSAN12 BLN SAE VDD VSS sae_load
XSAN13 BLN SAE VDD VSS sae_load
XSAN14 BLN SAE VDD VSS sae_load
XSAN15 BLN SAE VDD VSS sae_load
CSAE SAE 0 {c_control_wire}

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
* BITLINE WIRES
CWBL BL 0 {c_bl_wire}
CWBLB BLB 0 {c_bl_wire}

* DEVICE UNDER TEST AND ITS OUTPUT LATCH
XSA BL BLB SAE SO SOB VDD VSS zm_sa
XDO SO SOB VSS VDD Q VDD VSS zm_dout
XQL Q 0 0 VDD VDD QL sky130_fd_sc_hd__inv_1
CQ Q 0 10f

* INPUT
* Input differential v(BL) - v(BLB) at SAE. The lower line sits below VDD by |vin| and the other stays
* at VDD, as in a read, so the common mode near the decision point is that of a real column. Each line
* is held by its source through a switch for the operating point and floats from 0.1 ns, before SAE
* rises. The script alters the two sources between runs, which needs no reset of the circuit.
VBLIN BLIN 0 {vdd}
VBLBIN BLBIN 0 {vdd}
VHOLD HOLD 0 pwl(0 1 0.1n 1 0.11n 0)
SBL BLIN BL HOLD 0 bitline_hold
SBLB BLBIN BLB HOLD 0 bitline_hold
.model bitline_hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Cells alternate their stored value, so leakage loads both lines alike.
.ic v(xdo.x)={vdd} v(xdo.xb)=0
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
let d = 0
let k = 0
let vin = 0
let vbl = 0
let vblb = 0
let delay1 = 0
let delay0 = 0

* BRACKET
* Both ends must decide the right way and resolve fully, or no offset is printed and the run fails.
* The search reads only the sign of the decision at 2 ns, which 20 ps steps keep. The sense delay
* is a time between two crossings, so it keeps 10 ps steps.
let vin = 0.25
let vbl = vsup - (abs(vin) - vin)/2
let vblb = vsup - (abs(vin) + vin)/2
alter vblin dc = $&vbl
alter vblbin dc = $&vblb
tran 2p 2n 0 20p
let vh = v(vdd)[0]/2
let d_high = v(so)[length(v(so))-1] - v(sob)[length(v(sob))-1]
let vin = -0.25
let vbl = vsup - (abs(vin) - vin)/2
let vblb = vsup - (abs(vin) + vin)/2
alter vblin dc = $&vbl
alter vblbin dc = $&vblb
tran 2p 2n 0 20p
let d_low = v(so)[length(v(so))-1] - v(sob)[length(v(sob))-1]

if d_high > vh
  if d_low < -vh

* BISECTION ON THE DECISION
* ten steps resolve 0.5 mV, against an offset sigma near 10 mV
    while k < 10
      let vin = (lo + hi)/2
      let vbl = vsup - (abs(vin) - vin)/2
      let vblb = vsup - (abs(vin) + vin)/2
      alter vblin dc = $&vbl
      alter vblbin dc = $&vblb
      tran 2p 2n 0 20p
      let d = v(so)[length(v(so))-1] - v(sob)[length(v(sob))-1]
      if d > 0
        let hi = vin
      else
        let lo = vin
      end
      let k = k + 1
    end
    let offset_v = (lo + hi)/2
    echo "offset_v = $&offset_v"

* SENSE DELAY AT 100 MV, BOTH POLARITIES
* Only the runs without mismatch hold the sense delay to its row, so a mismatch sample skips it.
    if mismatch eq 0
      let vin = 0.1
      let vbl = vsup - (abs(vin) - vin)/2
      let vblb = vsup - (abs(vin) + vin)/2
      alter vblin dc = $&vbl
      alter vblbin dc = $&vblb
      tran 2p 2n 0 10p
      let diff = v(so) - v(sob)
      meas tran t_sae when v(sae)=$&vh rise=1
      meas tran t_set when diff=$&vh rise=1
      let delay1 = t_set - t_sae
      let vin = -0.1
      let vbl = vsup - (abs(vin) - vin)/2
      let vblb = vsup - (abs(vin) + vin)/2
      alter vblin dc = $&vbl
      alter vblbin dc = $&vblb
      tran 2p 2n 0 10p
      let diff = v(sob) - v(so)
      meas tran t_sae when v(sae)=$&vh rise=1
      meas tran t_set when diff=$&vh rise=1
      let delay0 = t_set - t_sae
      let t_sense_ns = max(delay1, delay0)*1e9
      echo "t_sense_ns = $&t_sense_ns"
    end
  else
    echo "bracket failed: vin = -0.25 V did not read 0"
  end
else
  echo "bracket failed: vin = +0.25 V did not read 1"
end
.endc
.end
