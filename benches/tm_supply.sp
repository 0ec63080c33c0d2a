* Zebmar test-mode supply: stack current, settling, droop and recovery
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_loads.sp

* SUPPLIES
* zm_vwl has its own VDD source, so its current can be read.
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* INPUTS
* Normal wordline pulse at 20 ns with TM low, TM up at 100 ns, TMW up at 10 us,
* test-mode wordline from 11 us to 12.9 us, TMW down at 13 us. The precharge is on
* except around the test-mode write, and WP rises and falls with that wordline.
Vtm tm_s 0 pwl(0 0 100n 0 100.1n {vdd})
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Vtmw tmw_s 0 pwl(0 0 10u 0 10.0001u {vdd} 13u {vdd} 13.0001u 0)
XBtmw tmw_s 0 0 vdd vdd tmw sky130_fd_sc_hd__buf_2
Vsel sel_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 11u {vdd} 11.0001u 0 12.9u 0 12.9001u {vdd})
XBsel sel_s 0 0 vdd vdd sel0b sky130_fd_sc_hd__buf_2
Vpreb preb_s 0 pwl(0 0 10.9u 0 10.9001u {vdd} 12.95u {vdd} 12.9501u 0)
XBpreb preb_s 0 0 vdd vdd preb sky130_fd_sc_hd__buf_8
Vwp wp_s 0 pwl(0 0 11u 0 11.0001u {vdd} 12.9u {vdd} 12.9001u 0)
XBwp wp_s 0 0 vdd vdd wp sky130_fd_sc_hd__buf_8

* WORDLINE SUPPLY AND DRIVERS
XVWL tm tmw 0 0 vwl vdds 0 zm_vwl
XWL0 sel0b vwl wl0 vdd 0 zm_wldrv
XWL1 vdd vwl wl1 vdd 0 zm_wldrv
XWL2 vdd vwl wl2 vdd 0 zm_wldrv
XWL3 vdd vwl wl3 vdd 0 zm_wldrv
XWL4 vdd vwl wl4 vdd 0 zm_wldrv
XWL5 vdd vwl wl5 vdd 0 zm_wldrv
XWL6 vdd vwl wl6 vdd 0 zm_wldrv
XWL7 vdd vwl wl7 vdd 0 zm_wldrv
XWL8 vdd vwl wl8 vdd 0 zm_wldrv
XWL9 vdd vwl wl9 vdd 0 zm_wldrv
XWL10 vdd vwl wl10 vdd 0 zm_wldrv
XWL11 vdd vwl wl11 vdd 0 zm_wldrv
XWL12 vdd vwl wl12 vdd 0 zm_wldrv
XWL13 vdd vwl wl13 vdd 0 zm_wldrv
XWL14 vdd vwl wl14 vdd 0 zm_wldrv
XWL15 vdd vwl wl15 vdd 0 zm_wldrv
CVWL vwl 0 {c_control_wire} $ rail wire along 16 rows

* ROW 0
* Alternate stored values, each written to its inverse in test mode.
XC0 bl0 blb0 wl0 vdd 0 zm_cell
XC1 bl1 blb1 wl0 vdd 0 zm_cell
XC2 bl2 blb2 wl0 vdd 0 zm_cell
XC3 bl3 blb3 wl0 vdd 0 zm_cell
XC4 bl4 blb4 wl0 vdd 0 zm_cell
XC5 bl5 blb5 wl0 vdd 0 zm_cell
XC6 bl6 blb6 wl0 vdd 0 zm_cell
XC7 bl7 blb7 wl0 vdd 0 zm_cell
XC8 bl8 blb8 wl0 vdd 0 zm_cell
XC9 bl9 blb9 wl0 vdd 0 zm_cell
XC10 bl10 blb10 wl0 vdd 0 zm_cell
XC11 bl11 blb11 wl0 vdd 0 zm_cell
XC12 bl12 blb12 wl0 vdd 0 zm_cell
XC13 bl13 blb13 wl0 vdd 0 zm_cell
XC14 bl14 blb14 wl0 vdd 0 zm_cell
XC15 bl15 blb15 wl0 vdd 0 zm_cell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0

* COLUMNS
* The write drivers pull BLB low under the cells that hold 0 and BL under those that hold 1.
XPRE0 bl0 blb0 preb vdd zm_pre
XWD0 vdd wp bl0 blb0 vdd 0 zm_wdrv
XPRE1 bl1 blb1 preb vdd zm_pre
XWD1 0 wp bl1 blb1 vdd 0 zm_wdrv
XPRE2 bl2 blb2 preb vdd zm_pre
XWD2 vdd wp bl2 blb2 vdd 0 zm_wdrv
XPRE3 bl3 blb3 preb vdd zm_pre
XWD3 0 wp bl3 blb3 vdd 0 zm_wdrv
XPRE4 bl4 blb4 preb vdd zm_pre
XWD4 vdd wp bl4 blb4 vdd 0 zm_wdrv
XPRE5 bl5 blb5 preb vdd zm_pre
XWD5 0 wp bl5 blb5 vdd 0 zm_wdrv
XPRE6 bl6 blb6 preb vdd zm_pre
XWD6 vdd wp bl6 blb6 vdd 0 zm_wdrv
XPRE7 bl7 blb7 preb vdd zm_pre
XWD7 0 wp bl7 blb7 vdd 0 zm_wdrv
XPRE8 bl8 blb8 preb vdd zm_pre
XWD8 vdd wp bl8 blb8 vdd 0 zm_wdrv
XPRE9 bl9 blb9 preb vdd zm_pre
XWD9 0 wp bl9 blb9 vdd 0 zm_wdrv
XPRE10 bl10 blb10 preb vdd zm_pre
XWD10 vdd wp bl10 blb10 vdd 0 zm_wdrv
XPRE11 bl11 blb11 preb vdd zm_pre
XWD11 0 wp bl11 blb11 vdd 0 zm_wdrv
XPRE12 bl12 blb12 preb vdd zm_pre
XWD12 vdd wp bl12 blb12 vdd 0 zm_wdrv
XPRE13 bl13 blb13 preb vdd zm_pre
XWD13 0 wp bl13 blb13 vdd 0 zm_wdrv
XPRE14 bl14 blb14 preb vdd zm_pre
XWD14 vdd wp bl14 blb14 vdd 0 zm_wdrv
XPRE15 bl15 blb15 preb vdd zm_pre
XWD15 0 wp bl15 blb15 vdd 0 zm_wdrv

* WIRES
CWL0 wl0 0 {c_wl_wire} $ wordline wire across 16 cells
CBL0 bl0 0 {c_bl_wire}
CBLB0 blb0 0 {c_bl_wire}
CBL1 bl1 0 {c_bl_wire}
CBLB1 blb1 0 {c_bl_wire}
CBL2 bl2 0 {c_bl_wire}
CBLB2 blb2 0 {c_bl_wire}
CBL3 bl3 0 {c_bl_wire}
CBLB3 blb3 0 {c_bl_wire}
CBL4 bl4 0 {c_bl_wire}
CBLB4 blb4 0 {c_bl_wire}
CBL5 bl5 0 {c_bl_wire}
CBLB5 blb5 0 {c_bl_wire}
CBL6 bl6 0 {c_bl_wire}
CBLB6 blb6 0 {c_bl_wire}
CBL7 bl7 0 {c_bl_wire}
CBLB7 blb7 0 {c_bl_wire}
CBL8 bl8 0 {c_bl_wire}
CBLB8 blb8 0 {c_bl_wire}
CBL9 bl9 0 {c_bl_wire}
CBLB9 blb9 0 {c_bl_wire}
CBL10 bl10 0 {c_bl_wire}
CBLB10 blb10 0 {c_bl_wire}
CBL11 bl11 0 {c_bl_wire}
CBLB11 blb11 0 {c_bl_wire}
CBL12 bl12 0 {c_bl_wire}
CBLB12 blb12 0 {c_bl_wire}
CBL13 bl13 0 {c_bl_wire}
CBLB13 blb13 0 {c_bl_wire}
CBL14 bl14 0 {c_bl_wire}
CBLB14 blb14 0 {c_bl_wire}
CBL15 bl15 0 {c_bl_wire}
CBLB15 blb15 0 {c_bl_wire}
CWpreb preb 0 {c_control_wire}
CWwp wp 0 {c_control_wire}

.save v(vdd) v(sel0b) v(wl0) v(vwl) v(xvwl.tap) i(vdds)

.control
tran 0.1n 13.2u 0 10n
let vh = v(vdd)[0]/2

* NORMAL WORDLINE
meas tran tsel when v(sel0b)=$&vh fall=1
meas tran twl when v(wl0)=$&vh rise=1
let t_wl_ns = (twl - tsel)*1e9
echo "t_wl_ns = $&t_wl_ns"
meas tran qwl integ i(vdds) from=19n to=39n
let q_wl_fc = -qwl*1e15
echo "q_wl_fc = $&q_wl_fc"
meas tran vwlmin min v(vwl) from=19n to=39n
let vwl_sag_mv = (v(vdd)[0] - vwlmin)*1e3
echo "vwl_sag_mv = $&vwl_sag_mv"

* STACK
meas tran tap_final find v(xvwl.tap) at=9.99u
meas tran istack avg i(vdds) from=9.5u to=9.99u
let i_stack_ua = -istack*1e6
echo "i_stack_ua = $&i_stack_ua"
let tap_drop = v(vdd)[0] - tap_final
echo "tap_drop = $&tap_drop"
let settled = tap_final + 0.002
meas tran tset when v(xvwl.tap)=$&settled fall=1
let t_settle_us = (tset - 100n)*1e6
echo "t_settle_us = $&t_settle_us"

* TEST-MODE WRITE
* TMW moves the rail charge onto the tap first, then the wordline draws its own.
meas tran tapmax max v(xvwl.tap) from=10u to=10.5u
let rail_kick_mv = (tapmax - tap_final)*1e3
echo "rail_kick_mv = $&rail_kick_mv"
meas tran tap_pre find v(xvwl.tap) at=10.999u
meas tran tapmin min v(xvwl.tap) from=11u to=11.2u
let droop_mv = (tap_pre - tapmin)*1e3
echo "droop_mv = $&droop_mv"
let recovered = tap_pre - 0.002
meas tran trec when v(xvwl.tap)=$&recovered rise=1 from=11u
let t_recover_us = (trec - 11u)*1e6
echo "t_recover_us = $&t_recover_us"
meas tran wlhigh find v(wl0) at=12.89u
let wl_drop = v(vdd)[0] - wlhigh
echo "wl_drop = $&wl_drop"

* BACK TO NORMAL
meas tran vwlend find v(vwl) at=13.19u
let vwl_restore_mv = abs(v(vdd)[0] - vwlend)*1e3
echo "vwl_restore_mv = $&vwl_restore_mv"
.endc
.end
