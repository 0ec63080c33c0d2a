* Zebmar test-mode screen: a weak cell and a good cell in one column
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_loads.sp

* SUPPLY
Vdd vdd 0 {vdd}

* DEFECTS
* dv_weak and dv_good are set by the bisections in the control block. t_good, the
* test-mode trip at mean - 4 sigma, is derived in the same run by benches/tm_screen.py,
* which puts its .param ahead of this deck.
.param dv_weak=0.3 dv_good=0.1 t_weak=0.05

* CALIBRATION CELLS
* Normal trip: wordline at VDD, BL ramps to t_weak. The cell flips only if its
* trip is at or above t_weak.
XCNL cnbl cngl cnqb cnq vdd 0 zm_half
XCNR vdd cngr cnq cnqb vdd 0 zm_half
Vcngl vdd cngl {dv_weak}
Vcngr vdd cngr {dv_weak}
Vcnbl cnbl 0 pwl(0 {vdd} 10n {vdd} 1.01u {t_weak})
.ic v(cnq)={vdd} v(cnqb)=0
* Test-mode trip: wordline from a driver on a settled stack, BL ramps to t_good.
XCVWL vdd vdd 0 0 cvwl vdd 0 zm_vwl
XCWL 0 cvwl cwl vdd 0 zm_wldrv
XCTL ctbl ctgl ctqb ctq vdd 0 zm_half
XCTR vdd ctgr ctq ctqb vdd 0 zm_half
Vctgl cwl ctgl {dv_good}
Vctgr cwl ctgr {dv_good}
Vctbl ctbl 0 pwl(0 {vdd} 10n {vdd} 1.01u {t_good})
.ic v(ctq)={vdd} v(ctqb)=0

* INPUTS
* Round 1: normal write weak <- 1, TM up, 3 us wait, test-mode writes every 0.6 us: weak <- 0,
* good <- 1, good <- 0, weak <- 0. Round 2 the same with the other values.
* Nothing moves before 1.5 us, so the calibration runs see a quiet column.
Vclk clk_s 0 pwl(0 0 1520n 0 1520.1n {vdd} 1530n {vdd}
+ 1530.1n 0 4600n 0 4600.1n {vdd} 4900n {vdd}
+ 4900.1n 0 5200n 0 5200.1n {vdd} 5500n {vdd}
+ 5500.1n 0 5800n 0 5800.1n {vdd} 6100n {vdd}
+ 6100.1n 0 6400n 0 6400.1n {vdd} 6700n {vdd}
+ 6700.1n 0 7000n 0 7000.1n {vdd} 7010n {vdd}
+ 7010.1n 0 10100n 0 10100.1n {vdd} 10400n {vdd}
+ 10400.1n 0 10700n 0 10700.1n {vdd} 11000n {vdd}
+ 11000.1n 0 11300n 0 11300.1n {vdd} 11600n {vdd}
+ 11600.1n 0 11900n 0 11900.1n {vdd} 12200n {vdd}
+ 12200.1n 0)
XBclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Ven en_s 0 pwl(0 0 1505n 0 1505.1n {vdd} 1535n {vdd}
+ 1535.1n 0 4450n 0 4450.1n {vdd} 6850n {vdd}
+ 6850.1n 0 6985n 0 6985.1n {vdd} 7020n {vdd}
+ 7020.1n 0 9950n 0 9950.1n {vdd})
XBen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 0 1550n 0 1550.1n {vdd} 6900n {vdd}
+ 6900.1n 0 7050n 0 7050.1n {vdd})
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 {vdd} 5050n {vdd} 5050.1n 0 6250n 0
+ 6250.1n {vdd} 10550n {vdd} 10550.1n 0 11750n 0
+ 11750.1n {vdd})
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 0 5050n 0 5050.1n {vdd} 6250n {vdd}
+ 6250.1n 0 10550n 0 10550.1n {vdd} 11750n {vdd}
+ 11750.1n 0)
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Vd d0_s 0 pwl(0 0 1505n 0 1505.1n {vdd} 4450n {vdd}
+ 4450.1n 0 5050n 0 5050.1n {vdd} 5650n {vdd}
+ 5650.1n 0 9950n 0 9950.1n {vdd} 11150n {vdd}
+ 11150.1n 0 11750n 0 11750.1n {vdd})
XBd d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vwe we_s 0 {vdd}
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vzero zero_s 0 0
XBzero zero_s 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

* CONTROL AND DECODE
XCTRL clk en we tm 0 a0 a1 zero zero d0 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ al0 al1 al2 al3 alb0 alb1 alb2 alb3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ preb wlen wp sae le tml tmw tmf aw vdd 0 zm_ctrl
XDEC al0 al1 al2 al3 alb0 alb1 alb2 alb3 wlen
+ sel0b sel1b sel2b sel3b sel4b sel5b sel6b sel7b sel8b sel9b sel10b sel11b sel12b sel13b sel14b sel15b vdd 0 zm_rowdec

* WORDLINE SUPPLY AND DRIVERS
XVWL tmf tmw aw wlen vwl vdd 0 zm_vwl
XWL0 sel0b vwl wl0 vdd 0 zm_wldrv
XWL1 sel1b vwl wl1 vdd 0 zm_wldrv
XWL2 sel2b vwl wl2 vdd 0 zm_wldrv
XWL3 sel3b vwl wl3 vdd 0 zm_wldrv
XWL4 sel4b vwl wl4 vdd 0 zm_wldrv
XWL5 sel5b vwl wl5 vdd 0 zm_wldrv
XWL6 sel6b vwl wl6 vdd 0 zm_wldrv
XWL7 sel7b vwl wl7 vdd 0 zm_wldrv
XWL8 sel8b vwl wl8 vdd 0 zm_wldrv
XWL9 sel9b vwl wl9 vdd 0 zm_wldrv
XWL10 sel10b vwl wl10 vdd 0 zm_wldrv
XWL11 sel11b vwl wl11 vdd 0 zm_wldrv
XWL12 sel12b vwl wl12 vdd 0 zm_wldrv
XWL13 sel13b vwl wl13 vdd 0 zm_wldrv
XWL14 sel14b vwl wl14 vdd 0 zm_wldrv
XWL15 sel15b vwl wl15 vdd 0 zm_wldrv

* COLUMN
XPRE bl blb preb vdd zm_pre
XWD dl0 wp bl blb vdd 0 zm_wdrv
XSA bl blb sae so sob vdd 0 zm_sa
XR0 bl blb wl0 vdd 0 zm_cell
* weak cell, row 1
XWKL bl wkgl wqb wq vdd 0 zm_half
XWKR blb wkgr wq wqb vdd 0 zm_half
Vwkgl wl1 wkgl {dv_weak}
Vwkgr wl1 wkgr {dv_weak}
* good cell at the test-mode -4 sigma trip, row 2
XGDL bl gdgl gqb gq vdd 0 zm_half
XGDR blb gdgr gq gqb vdd 0 zm_half
Vgdgl wl2 gdgl {dv_good}
Vgdgr wl2 gdgr {dv_good}
XR3 bl blb wl3 vdd 0 zm_cell
XR4 bl blb wl4 vdd 0 zm_cell
XR5 bl blb wl5 vdd 0 zm_cell
XR6 bl blb wl6 vdd 0 zm_cell
XR7 bl blb wl7 vdd 0 zm_cell
XR8 bl blb wl8 vdd 0 zm_cell
XR9 bl blb wl9 vdd 0 zm_cell
XR10 bl blb wl10 vdd 0 zm_cell
XR11 bl blb wl11 vdd 0 zm_cell
XR12 bl blb wl12 vdd 0 zm_cell
XR13 bl blb wl13 vdd 0 zm_cell
XR14 bl blb wl14 vdd 0 zm_cell
XR15 bl blb wl15 vdd 0 zm_cell
.ic v(wq)=0 v(wqb)={vdd} v(gq)=0 v(gqb)={vdd}
.ic v(xr0.q)=0 v(xr0.qb)={vdd} v(xr3.q)={vdd} v(xr3.qb)=0 v(xr4.q)=0 v(xr4.qb)={vdd} v(xr5.q)={vdd} v(xr5.qb)=0
.ic v(xr6.q)=0 v(xr6.qb)={vdd} v(xr7.q)={vdd} v(xr7.qb)=0 v(xr8.q)=0 v(xr8.qb)={vdd} v(xr9.q)={vdd} v(xr9.qb)=0
.ic v(xr10.q)=0 v(xr10.qb)={vdd} v(xr11.q)={vdd} v(xr11.qb)=0 v(xr12.q)=0 v(xr12.qb)={vdd} v(xr13.q)={vdd} v(xr13.qb)=0
.ic v(xr14.q)=0 v(xr14.qb)={vdd} v(xr15.q)={vdd} v(xr15.qb)=0

* ROWS 1 AND 2, OTHER 15 COLUMNS
* These carry the rest of each wordline's load. Their bitlines stay precharged.
XL1_1 vdd vdd wl1 vdd 0 zm_cell
XL1_2 vdd vdd wl1 vdd 0 zm_cell
XL1_3 vdd vdd wl1 vdd 0 zm_cell
XL1_4 vdd vdd wl1 vdd 0 zm_cell
XL1_5 vdd vdd wl1 vdd 0 zm_cell
XL1_6 vdd vdd wl1 vdd 0 zm_cell
XL1_7 vdd vdd wl1 vdd 0 zm_cell
XL1_8 vdd vdd wl1 vdd 0 zm_cell
XL1_9 vdd vdd wl1 vdd 0 zm_cell
XL1_10 vdd vdd wl1 vdd 0 zm_cell
XL1_11 vdd vdd wl1 vdd 0 zm_cell
XL1_12 vdd vdd wl1 vdd 0 zm_cell
XL1_13 vdd vdd wl1 vdd 0 zm_cell
XL1_14 vdd vdd wl1 vdd 0 zm_cell
XL1_15 vdd vdd wl1 vdd 0 zm_cell
XL2_1 vdd vdd wl2 vdd 0 zm_cell
XL2_2 vdd vdd wl2 vdd 0 zm_cell
XL2_3 vdd vdd wl2 vdd 0 zm_cell
XL2_4 vdd vdd wl2 vdd 0 zm_cell
XL2_5 vdd vdd wl2 vdd 0 zm_cell
XL2_6 vdd vdd wl2 vdd 0 zm_cell
XL2_7 vdd vdd wl2 vdd 0 zm_cell
XL2_8 vdd vdd wl2 vdd 0 zm_cell
XL2_9 vdd vdd wl2 vdd 0 zm_cell
XL2_10 vdd vdd wl2 vdd 0 zm_cell
XL2_11 vdd vdd wl2 vdd 0 zm_cell
XL2_12 vdd vdd wl2 vdd 0 zm_cell
XL2_13 vdd vdd wl2 vdd 0 zm_cell
XL2_14 vdd vdd wl2 vdd 0 zm_cell
XL2_15 vdd vdd wl2 vdd 0 zm_cell
.ic v(xl1_1.q)={vdd} v(xl1_1.qb)=0 v(xl1_2.q)=0 v(xl1_2.qb)={vdd} v(xl1_3.q)={vdd} v(xl1_3.qb)=0 v(xl1_4.q)=0 v(xl1_4.qb)={vdd}
.ic v(xl1_5.q)={vdd} v(xl1_5.qb)=0 v(xl1_6.q)=0 v(xl1_6.qb)={vdd} v(xl1_7.q)={vdd} v(xl1_7.qb)=0 v(xl1_8.q)=0 v(xl1_8.qb)={vdd}
.ic v(xl1_9.q)={vdd} v(xl1_9.qb)=0 v(xl1_10.q)=0 v(xl1_10.qb)={vdd} v(xl1_11.q)={vdd} v(xl1_11.qb)=0 v(xl1_12.q)=0 v(xl1_12.qb)={vdd}
.ic v(xl1_13.q)={vdd} v(xl1_13.qb)=0 v(xl1_14.q)=0 v(xl1_14.qb)={vdd} v(xl1_15.q)={vdd} v(xl1_15.qb)=0 v(xl2_1.q)={vdd} v(xl2_1.qb)=0
.ic v(xl2_2.q)=0 v(xl2_2.qb)={vdd} v(xl2_3.q)={vdd} v(xl2_3.qb)=0 v(xl2_4.q)=0 v(xl2_4.qb)={vdd} v(xl2_5.q)={vdd} v(xl2_5.qb)=0
.ic v(xl2_6.q)=0 v(xl2_6.qb)={vdd} v(xl2_7.q)={vdd} v(xl2_7.qb)=0 v(xl2_8.q)=0 v(xl2_8.qb)={vdd} v(xl2_9.q)={vdd} v(xl2_9.qb)=0
.ic v(xl2_10.q)=0 v(xl2_10.qb)={vdd} v(xl2_11.q)={vdd} v(xl2_11.qb)=0 v(xl2_12.q)=0 v(xl2_12.qb)={vdd} v(xl2_13.q)={vdd} v(xl2_13.qb)=0
.ic v(xl2_14.q)=0 v(xl2_14.qb)={vdd} v(xl2_15.q)={vdd} v(xl2_15.qb)=0

* OTHER 15 COLUMNS
* precharge and write drivers on bitline wires, so PREB and WP see all 16 loads
XPRE1 bl1 blb1 preb vdd zm_pre
XWD1 dl1 wp bl1 blb1 vdd 0 zm_wdrv
CBL1 bl1 0 {c_bl_wire}
CBLB1 blb1 0 {c_bl_wire}
XPRE2 bl2 blb2 preb vdd zm_pre
XWD2 dl2 wp bl2 blb2 vdd 0 zm_wdrv
CBL2 bl2 0 {c_bl_wire}
CBLB2 blb2 0 {c_bl_wire}
XPRE3 bl3 blb3 preb vdd zm_pre
XWD3 dl3 wp bl3 blb3 vdd 0 zm_wdrv
CBL3 bl3 0 {c_bl_wire}
CBLB3 blb3 0 {c_bl_wire}
XPRE4 bl4 blb4 preb vdd zm_pre
XWD4 dl4 wp bl4 blb4 vdd 0 zm_wdrv
CBL4 bl4 0 {c_bl_wire}
CBLB4 blb4 0 {c_bl_wire}
XPRE5 bl5 blb5 preb vdd zm_pre
XWD5 dl5 wp bl5 blb5 vdd 0 zm_wdrv
CBL5 bl5 0 {c_bl_wire}
CBLB5 blb5 0 {c_bl_wire}
XPRE6 bl6 blb6 preb vdd zm_pre
XWD6 dl6 wp bl6 blb6 vdd 0 zm_wdrv
CBL6 bl6 0 {c_bl_wire}
CBLB6 blb6 0 {c_bl_wire}
XPRE7 bl7 blb7 preb vdd zm_pre
XWD7 dl7 wp bl7 blb7 vdd 0 zm_wdrv
CBL7 bl7 0 {c_bl_wire}
CBLB7 blb7 0 {c_bl_wire}
XPRE8 bl8 blb8 preb vdd zm_pre
XWD8 dl8 wp bl8 blb8 vdd 0 zm_wdrv
CBL8 bl8 0 {c_bl_wire}
CBLB8 blb8 0 {c_bl_wire}
XPRE9 bl9 blb9 preb vdd zm_pre
XWD9 dl9 wp bl9 blb9 vdd 0 zm_wdrv
CBL9 bl9 0 {c_bl_wire}
CBLB9 blb9 0 {c_bl_wire}
XPRE10 bl10 blb10 preb vdd zm_pre
XWD10 dl10 wp bl10 blb10 vdd 0 zm_wdrv
CBL10 bl10 0 {c_bl_wire}
CBLB10 blb10 0 {c_bl_wire}
XPRE11 bl11 blb11 preb vdd zm_pre
XWD11 dl11 wp bl11 blb11 vdd 0 zm_wdrv
CBL11 bl11 0 {c_bl_wire}
CBLB11 blb11 0 {c_bl_wire}
XPRE12 bl12 blb12 preb vdd zm_pre
XWD12 dl12 wp bl12 blb12 vdd 0 zm_wdrv
CBL12 bl12 0 {c_bl_wire}
CBLB12 blb12 0 {c_bl_wire}
XPRE13 bl13 blb13 preb vdd zm_pre
XWD13 dl13 wp bl13 blb13 vdd 0 zm_wdrv
CBL13 bl13 0 {c_bl_wire}
CBLB13 blb13 0 {c_bl_wire}
XPRE14 bl14 blb14 preb vdd zm_pre
XWD14 dl14 wp bl14 blb14 vdd 0 zm_wdrv
CBL14 bl14 0 {c_bl_wire}
CBLB14 blb14 0 {c_bl_wire}
XPRE15 bl15 blb15 preb vdd zm_pre
XWD15 dl15 wp bl15 blb15 vdd 0 zm_wdrv
CBL15 bl15 0 {c_bl_wire}
CBLB15 blb15 0 {c_bl_wire}

* WIRES
* estimated wire loads of the array, the same as in the macro netlist
CWL0 wl0 0 {c_wl_wire}
CWL1 wl1 0 {c_wl_wire}
CWL2 wl2 0 {c_wl_wire}
CWL3 wl3 0 {c_wl_wire}
CWL4 wl4 0 {c_wl_wire}
CWL5 wl5 0 {c_wl_wire}
CWL6 wl6 0 {c_wl_wire}
CWL7 wl7 0 {c_wl_wire}
CWL8 wl8 0 {c_wl_wire}
CWL9 wl9 0 {c_wl_wire}
CWL10 wl10 0 {c_wl_wire}
CWL11 wl11 0 {c_wl_wire}
CWL12 wl12 0 {c_wl_wire}
CWL13 wl13 0 {c_wl_wire}
CWL14 wl14 0 {c_wl_wire}
CWL15 wl15 0 {c_wl_wire}
CBL bl 0 {c_bl_wire}
CBLB blb 0 {c_bl_wire}
CWpreb preb 0 {c_control_wire}
CWwp wp 0 {c_control_wire}
CWsae sae 0 {c_control_wire}
CWle le 0 {c_control_wire}
CWvwl vwl 0 {c_control_wire}
CWwlen wlen 0 {c_control_wire}

.options klu
.save v(vdd) v(cnq) v(ctq) v(wq) v(gq)

.control

* CALIBRATION
* One bisection step moves both defects: a flip means the trip is still above
* its target, so the defect grows.
let weak_lo = 0
let weak_hi = 1
let good_lo = 0
let good_hi = 1
let step = 0
while step < 11
  let weak_mid = (weak_lo + weak_hi)/2
  let good_mid = (good_lo + good_hi)/2
  alterparam dv_weak = $&weak_mid
  alterparam dv_good = $&good_mid
  reset
  tran 5n 1.2u 0 5n
  let vh = v(vdd)[0]/2
  meas tran weak_end find v(cnq) at=1.2u
  meas tran good_end find v(ctq) at=1.2u
  if weak_end lt vh
    let weak_lo = weak_mid
  else
    let weak_hi = weak_mid
  end
  if good_end lt vh
    let good_lo = good_mid
  else
    let good_hi = good_mid
  end
  let step = step + 1
end
let dv_weak = (weak_lo + weak_hi)/2
let dv_good = (good_lo + good_hi)/2
echo "dv_weak = $&dv_weak"
echo "dv_good = $&dv_good"
* a defect at either end of the range means the target was never bracketed
if (dv_weak gt 0.99) or (dv_weak lt 0.001)
  echo "Error: weak-cell bisection found no bracket"
end
if (dv_good gt 0.99) or (dv_good lt 0.001)
  echo "Error: good-cell bisection found no bracket"
end

* SCREEN
alterparam dv_weak = $&dv_weak
alterparam dv_good = $&dv_good
reset
tran 1n 12.5u 0 5n
let vh = v(vdd)[0]/2

* states after each write, sampled before the next cycle
meas tran w_n1 find v(wq) at=1.549u
meas tran w_t1 find v(wq) at=5u
meas tran g_t2 find v(gq) at=5.6u
meas tran g_t3 find v(gq) at=6.2u
meas tran w_t4 find v(wq) at=6.8u
meas tran w_n2 find v(wq) at=7.04u
meas tran w_t5 find v(wq) at=10.5u
meas tran g_t6 find v(gq) at=11.1u
meas tran g_t7 find v(gq) at=11.7u
meas tran w_t8 find v(wq) at=12.3u
* a test-mode write took if the weak cell moved to the written value
let flips0 = (w_n1 gt vh)*(w_t1 lt vh) + (w_t1 gt vh)*(w_t4 lt vh)
let flips1 = (w_n2 lt vh)*(w_t5 gt vh) + (w_t5 lt vh)*(w_t8 gt vh)
let weak_flips = flips0 + flips1
let good_fails = (g_t2 lt vh) + (g_t3 gt vh) + (g_t6 lt vh) + (g_t7 gt vh)
let weak_normal_fails = (w_n1 lt vh) + (w_n2 gt vh)
echo "weak_flips = $&weak_flips"
echo "good_fails = $&good_fails"
echo "weak_normal_fails = $&weak_normal_fails"
.endc
.end
