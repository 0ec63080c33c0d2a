* Zebmar test-mode entry with CLK parked high, first test-mode write
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_loads.sp

* SUPPLY
Vdd vdd 0 {vdd}

* TIMING
* CLK rises at park and stays high while TM rises and for the datasheet's wait, so the
* input latches stay closed. The clock then starts at the datasheet's 12 ns period half a
* cycle before the first write, and stops low until the next write one write period later.
.param park=20n tm_on=50n wait=3u period=0.6u clock=12n edge=0.1n
.param t0={tm_on+wait}
.param t1={t0+period}

* INPUTS
Vtm tm_s 0 pwl(0 0 {tm_on} 0 {tm_on+edge} {vdd})
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Vclk clk_s 0 pwl(0 0 {park} 0 {park+edge} {vdd} {t0-clock/2} {vdd} {t0-clock/2+edge} 0
+ {t0} 0 {t0+edge} {vdd} {t0+clock/2} {vdd} {t0+clock/2+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t1+clock/2} {vdd} {t1+clock/2+edge} 0)
XBclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* EN rises 3 ns before the first write, the datasheet's setup.
Ven en_s 0 pwl(0 0 {t0-clock/4} 0 {t0-clock/4+edge} {vdd})
XBen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_s 0 {vdd}
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Va a_s 0 0
XBa a_s 0 0 vdd vdd a sky130_fd_sc_hd__buf_2
* data flips every write, checkerboard and inverse
Vde de_s 0 pulse(0 {vdd} {t0-period/4} {edge} {edge} {period-edge} {2*period})
XBde de_s 0 0 vdd vdd de sky130_fd_sc_hd__buf_2
Vdo do_s 0 pulse({vdd} 0 {t0-period/4} {edge} {edge} {period-edge} {2*period})
XBdo do_s 0 0 vdd vdd do sky130_fd_sc_hd__buf_2

* CONTROL AND DECODE
XCTRL clk en we tm 0 a a a a de do de do de do de do de do de do de do de do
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

* ROW 0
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

* OTHER ROWS
* Each unselected wordline carries the gates of 32 pass gates (w 0.84, l 0.3) as one device.
XLD1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011
XLD15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3 ad=7.8 as=7.8 pd=54.34 ps=54.34 nrd=0.011 nrs=0.011

* COLUMNS
XPRE0 bl0 blb0 preb vdd zm_pre
XWD0 dl0 wp bl0 blb0 vdd 0 zm_wdrv
XPRE1 bl1 blb1 preb vdd zm_pre
XWD1 dl1 wp bl1 blb1 vdd 0 zm_wdrv
XPRE2 bl2 blb2 preb vdd zm_pre
XWD2 dl2 wp bl2 blb2 vdd 0 zm_wdrv
XPRE3 bl3 blb3 preb vdd zm_pre
XWD3 dl3 wp bl3 blb3 vdd 0 zm_wdrv
XPRE4 bl4 blb4 preb vdd zm_pre
XWD4 dl4 wp bl4 blb4 vdd 0 zm_wdrv
XPRE5 bl5 blb5 preb vdd zm_pre
XWD5 dl5 wp bl5 blb5 vdd 0 zm_wdrv
XPRE6 bl6 blb6 preb vdd zm_pre
XWD6 dl6 wp bl6 blb6 vdd 0 zm_wdrv
XPRE7 bl7 blb7 preb vdd zm_pre
XWD7 dl7 wp bl7 blb7 vdd 0 zm_wdrv
XPRE8 bl8 blb8 preb vdd zm_pre
XWD8 dl8 wp bl8 blb8 vdd 0 zm_wdrv
XPRE9 bl9 blb9 preb vdd zm_pre
XWD9 dl9 wp bl9 blb9 vdd 0 zm_wdrv
XPRE10 bl10 blb10 preb vdd zm_pre
XWD10 dl10 wp bl10 blb10 vdd 0 zm_wdrv
XPRE11 bl11 blb11 preb vdd zm_pre
XWD11 dl11 wp bl11 blb11 vdd 0 zm_wdrv
XPRE12 bl12 blb12 preb vdd zm_pre
XWD12 dl12 wp bl12 blb12 vdd 0 zm_wdrv
XPRE13 bl13 blb13 preb vdd zm_pre
XWD13 dl13 wp bl13 blb13 vdd 0 zm_wdrv
XPRE14 bl14 blb14 preb vdd zm_pre
XWD14 dl14 wp bl14 blb14 vdd 0 zm_wdrv
XPRE15 bl15 blb15 preb vdd zm_pre
XWD15 dl15 wp bl15 blb15 vdd 0 zm_wdrv

* WIRES
* wire loads of the extracted array, the same as in the macro netlist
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
CWsae sae 0 {c_control_wire}
CWle le 0 {c_control_wire}
CWvwl vwl 0 {c_control_wire}
CWwlen wlen 0 {c_control_wire}

* Gear integration, as in tm_level, so the minimum is not taken on a trapezoidal ringing trough.
.options klu method=gear
.save v(vdd) v(clk) v(wl0) v(vwl)

.control
tran 1n 3.66u 0 5n
let vh = v(vdd)[0]/2

* FIRST TEST-MODE WRITE
* The parking edge is the first CLK rise, so the first write is the second.
meas tran tstart when v(clk)=$&vh rise=2
meas tran tend when v(clk)=$&vh fall=2
meas tran ttop when v(wl0)=v(vwl) rise=1 td=$&tstart
meas tran wl_low min v(wl0) from=$&ttop to=$&tend
let wl_drop = v(vdd)[0] - wl_low
echo "wl_drop = $&wl_drop"

* SECOND WRITE
meas tran tstart2 when v(clk)=$&vh rise=3
meas tran tend2 when v(clk)=$&vh fall=3
meas tran ttop2 when v(wl0)=v(vwl) rise=1 td=$&tstart2
meas tran wl_low2 min v(wl0) from=$&ttop2 to=$&tend2
let wl_drop_second = v(vdd)[0] - wl_low2
echo "wl_drop_second = $&wl_drop_second"
.endc
.end
