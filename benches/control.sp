* Zebmar control: input latches against inputs that move just after CLK rises
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_loads.sp

* SUPPLIES
Vdd vdd 0 {vdd}

* INPUTS
Ven en_s 0 pwl(0 {vdd})
XBen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 41.600n {vdd} 41.700n 0
+ 53.600n 0 53.700n {vdd}
+ 65.600n {vdd} 65.700n 0
+ 77.600n 0 77.700n {vdd})
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 41.600n {vdd} 41.700n 0
+ 53.600n 0 53.700n {vdd}
+ 65.600n {vdd} 65.700n 0
+ 77.600n 0 77.700n {vdd})
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 53.600n 0 53.700n {vdd}
+ 65.600n {vdd} 65.700n 0
+ 77.600n 0 77.700n {vdd})
XBa2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 41.600n {vdd} 41.700n 0
+ 53.600n 0 53.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBa3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
XBd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 53.600n 0 53.700n {vdd}
+ 65.600n {vdd} 65.700n 0
+ 77.600n 0 77.700n {vdd})
XBd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 41.600n {vdd} 41.700n 0
+ 53.600n 0 53.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 d4_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 29.600n 0 29.700n {vdd}
+ 41.600n {vdd} 41.700n 0
+ 53.600n 0 53.700n {vdd}
+ 65.600n {vdd} 65.700n 0
+ 77.600n 0 77.700n {vdd})
XBd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 d5_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 17.600n 0 17.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 53.600n 0 53.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 d6_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vd7 d7_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 17.600n 0 17.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
XBd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Vd8 d8_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Vd9 d9_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
XBd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Vd10 d10_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Vd11 d11_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 17.600n 0 17.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
XBd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Vd12 d12_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Vd13 d13_s 0 pwl(0 0
+ 5.600n 0 5.700n {vdd}
+ 17.600n {vdd} 17.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
XBd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Vd14 d14_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 29.600n 0 29.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 65.600n 0 65.700n {vdd}
+ 77.600n {vdd} 77.700n 0)
XBd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Vd15 d15_s 0 pwl(0 {vdd}
+ 5.600n {vdd} 5.700n 0
+ 17.600n 0 17.700n {vdd}
+ 29.600n {vdd} 29.700n 0
+ 41.600n 0 41.700n {vdd}
+ 53.600n {vdd} 53.700n 0
+ 77.600n 0 77.700n {vdd})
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

* CONTROL, DECODER AND ROWS
XCTRL clk en we tm a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ al0 al1 al2 al3 alb0 alb1 alb2 alb3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ preb wlen wp sae le tml tmw tmf vdd 0 zm_ctrl
XDEC al0 al1 al2 al3 alb0 alb1 alb2 alb3 wlen selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdd 0 zm_rowdec
XVWL tmf tmw vwl vdd 0 zm_vwl
XWL0 selb0 vwl wl0 vdd 0 zm_wldrv
XWL1 selb1 vwl wl1 vdd 0 zm_wldrv
XWL2 selb2 vwl wl2 vdd 0 zm_wldrv
XWL3 selb3 vwl wl3 vdd 0 zm_wldrv
XWL4 selb4 vwl wl4 vdd 0 zm_wldrv
XWL5 selb5 vwl wl5 vdd 0 zm_wldrv
XWL6 selb6 vwl wl6 vdd 0 zm_wldrv
XWL7 selb7 vwl wl7 vdd 0 zm_wldrv
XWL8 selb8 vwl wl8 vdd 0 zm_wldrv
XWL9 selb9 vwl wl9 vdd 0 zm_wldrv
XWL10 selb10 vwl wl10 vdd 0 zm_wldrv
XWL11 selb11 vwl wl11 vdd 0 zm_wldrv
XWL12 selb12 vwl wl12 vdd 0 zm_wldrv
XWL13 selb13 vwl wl13 vdd 0 zm_wldrv
XWL14 selb14 vwl wl14 vdd 0 zm_wldrv
XWL15 selb15 vwl wl15 vdd 0 zm_wldrv
XG0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW0 wl0 0 {c_wl_wire}
XG1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW1 wl1 0 {c_wl_wire}
XG2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW2 wl2 0 {c_wl_wire}
XG3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW3 wl3 0 {c_wl_wire}
XG4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW4 wl4 0 {c_wl_wire}
XG5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW5 wl5 0 {c_wl_wire}
XG6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW6 wl6 0 {c_wl_wire}
XG7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW7 wl7 0 {c_wl_wire}
XG8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW8 wl8 0 {c_wl_wire}
XG9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW9 wl9 0 {c_wl_wire}
XG10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW10 wl10 0 {c_wl_wire}
XG11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW11 wl11 0 {c_wl_wire}
XG12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW12 wl12 0 {c_wl_wire}
XG13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW13 wl13 0 {c_wl_wire}
XG14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW14 wl14 0 {c_wl_wire}
XG15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.3
CW15 wl15 0 {c_wl_wire}

* COLUMNS, without cells
XPRE0 bl0 blb0 preb vdd zm_pre
XWD0 dl0 wp bl0 blb0 vdd 0 zm_wdrv
XSA0 bl0 blb0 sae so0 sob0 vdd 0 zm_sa
XDO0 so0 sob0 le vdd q0 vdd 0 zm_dout
CBL0 bl0 0 {c_bl_wire}
CBLB0 blb0 0 {c_bl_wire}
XPRE1 bl1 blb1 preb vdd zm_pre
XWD1 dl1 wp bl1 blb1 vdd 0 zm_wdrv
XSA1 bl1 blb1 sae so1 sob1 vdd 0 zm_sa
XDO1 so1 sob1 le vdd q1 vdd 0 zm_dout
CBL1 bl1 0 {c_bl_wire}
CBLB1 blb1 0 {c_bl_wire}
XPRE2 bl2 blb2 preb vdd zm_pre
XWD2 dl2 wp bl2 blb2 vdd 0 zm_wdrv
XSA2 bl2 blb2 sae so2 sob2 vdd 0 zm_sa
XDO2 so2 sob2 le vdd q2 vdd 0 zm_dout
CBL2 bl2 0 {c_bl_wire}
CBLB2 blb2 0 {c_bl_wire}
XPRE3 bl3 blb3 preb vdd zm_pre
XWD3 dl3 wp bl3 blb3 vdd 0 zm_wdrv
XSA3 bl3 blb3 sae so3 sob3 vdd 0 zm_sa
XDO3 so3 sob3 le vdd q3 vdd 0 zm_dout
CBL3 bl3 0 {c_bl_wire}
CBLB3 blb3 0 {c_bl_wire}
XPRE4 bl4 blb4 preb vdd zm_pre
XWD4 dl4 wp bl4 blb4 vdd 0 zm_wdrv
XSA4 bl4 blb4 sae so4 sob4 vdd 0 zm_sa
XDO4 so4 sob4 le vdd q4 vdd 0 zm_dout
CBL4 bl4 0 {c_bl_wire}
CBLB4 blb4 0 {c_bl_wire}
XPRE5 bl5 blb5 preb vdd zm_pre
XWD5 dl5 wp bl5 blb5 vdd 0 zm_wdrv
XSA5 bl5 blb5 sae so5 sob5 vdd 0 zm_sa
XDO5 so5 sob5 le vdd q5 vdd 0 zm_dout
CBL5 bl5 0 {c_bl_wire}
CBLB5 blb5 0 {c_bl_wire}
XPRE6 bl6 blb6 preb vdd zm_pre
XWD6 dl6 wp bl6 blb6 vdd 0 zm_wdrv
XSA6 bl6 blb6 sae so6 sob6 vdd 0 zm_sa
XDO6 so6 sob6 le vdd q6 vdd 0 zm_dout
CBL6 bl6 0 {c_bl_wire}
CBLB6 blb6 0 {c_bl_wire}
XPRE7 bl7 blb7 preb vdd zm_pre
XWD7 dl7 wp bl7 blb7 vdd 0 zm_wdrv
XSA7 bl7 blb7 sae so7 sob7 vdd 0 zm_sa
XDO7 so7 sob7 le vdd q7 vdd 0 zm_dout
CBL7 bl7 0 {c_bl_wire}
CBLB7 blb7 0 {c_bl_wire}
XPRE8 bl8 blb8 preb vdd zm_pre
XWD8 dl8 wp bl8 blb8 vdd 0 zm_wdrv
XSA8 bl8 blb8 sae so8 sob8 vdd 0 zm_sa
XDO8 so8 sob8 le vdd q8 vdd 0 zm_dout
CBL8 bl8 0 {c_bl_wire}
CBLB8 blb8 0 {c_bl_wire}
XPRE9 bl9 blb9 preb vdd zm_pre
XWD9 dl9 wp bl9 blb9 vdd 0 zm_wdrv
XSA9 bl9 blb9 sae so9 sob9 vdd 0 zm_sa
XDO9 so9 sob9 le vdd q9 vdd 0 zm_dout
CBL9 bl9 0 {c_bl_wire}
CBLB9 blb9 0 {c_bl_wire}
XPRE10 bl10 blb10 preb vdd zm_pre
XWD10 dl10 wp bl10 blb10 vdd 0 zm_wdrv
XSA10 bl10 blb10 sae so10 sob10 vdd 0 zm_sa
XDO10 so10 sob10 le vdd q10 vdd 0 zm_dout
CBL10 bl10 0 {c_bl_wire}
CBLB10 blb10 0 {c_bl_wire}
XPRE11 bl11 blb11 preb vdd zm_pre
XWD11 dl11 wp bl11 blb11 vdd 0 zm_wdrv
XSA11 bl11 blb11 sae so11 sob11 vdd 0 zm_sa
XDO11 so11 sob11 le vdd q11 vdd 0 zm_dout
CBL11 bl11 0 {c_bl_wire}
CBLB11 blb11 0 {c_bl_wire}
XPRE12 bl12 blb12 preb vdd zm_pre
XWD12 dl12 wp bl12 blb12 vdd 0 zm_wdrv
XSA12 bl12 blb12 sae so12 sob12 vdd 0 zm_sa
XDO12 so12 sob12 le vdd q12 vdd 0 zm_dout
CBL12 bl12 0 {c_bl_wire}
CBLB12 blb12 0 {c_bl_wire}
XPRE13 bl13 blb13 preb vdd zm_pre
XWD13 dl13 wp bl13 blb13 vdd 0 zm_wdrv
XSA13 bl13 blb13 sae so13 sob13 vdd 0 zm_sa
XDO13 so13 sob13 le vdd q13 vdd 0 zm_dout
CBL13 bl13 0 {c_bl_wire}
CBLB13 blb13 0 {c_bl_wire}
XPRE14 bl14 blb14 preb vdd zm_pre
XWD14 dl14 wp bl14 blb14 vdd 0 zm_wdrv
XSA14 bl14 blb14 sae so14 sob14 vdd 0 zm_sa
XDO14 so14 sob14 le vdd q14 vdd 0 zm_dout
CBL14 bl14 0 {c_bl_wire}
CBLB14 blb14 0 {c_bl_wire}
XPRE15 bl15 blb15 preb vdd zm_pre
XWD15 dl15 wp bl15 blb15 vdd 0 zm_wdrv
XSA15 bl15 blb15 sae so15 sob15 vdd 0 zm_sa
XDO15 so15 sob15 le vdd q15 vdd 0 zm_dout
CBL15 bl15 0 {c_bl_wire}
CBLB15 blb15 0 {c_bl_wire}

* CONTROL WIRES
CWpreb preb 0 {c_control_wire}
CWwp wp 0 {c_control_wire}
CWsae sae 0 {c_control_wire}
CWle le 0 {c_control_wire}
CWvwl vwl 0 {c_control_wire}
CWwlen wlen 0 {c_control_wire}

.options klu
.save v(vdd) v(al0) v(al1) v(al2) v(al3) v(alb0) v(alb1) v(alb2) v(alb3) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9) v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15) v(tml)
.tran 0.02n 105.000n 0 0.5n

.control
run
let vh = v(vdd)[0] / 2
let latch_errors = 0
meas tran h0_al0 find v(al0) at=10.700n
let latch_errors = latch_errors + ((h0_al0 gt vh) ne 0)
meas tran h0_al1 find v(al1) at=10.700n
let latch_errors = latch_errors + ((h0_al1 gt vh) ne 0)
meas tran h0_al2 find v(al2) at=10.700n
let latch_errors = latch_errors + ((h0_al2 gt vh) ne 0)
meas tran h0_al3 find v(al3) at=10.700n
let latch_errors = latch_errors + ((h0_al3 gt vh) ne 0)
meas tran h0_alb0 find v(alb0) at=10.700n
let latch_errors = latch_errors + ((h0_alb0 gt vh) ne 1)
meas tran h0_alb1 find v(alb1) at=10.700n
let latch_errors = latch_errors + ((h0_alb1 gt vh) ne 1)
meas tran h0_alb2 find v(alb2) at=10.700n
let latch_errors = latch_errors + ((h0_alb2 gt vh) ne 1)
meas tran h0_alb3 find v(alb3) at=10.700n
let latch_errors = latch_errors + ((h0_alb3 gt vh) ne 1)
meas tran h0_dl0 find v(dl0) at=10.700n
let latch_errors = latch_errors + ((h0_dl0 gt vh) ne 0)
meas tran h0_dl1 find v(dl1) at=10.700n
let latch_errors = latch_errors + ((h0_dl1 gt vh) ne 0)
meas tran h0_dl2 find v(dl2) at=10.700n
let latch_errors = latch_errors + ((h0_dl2 gt vh) ne 0)
meas tran h0_dl3 find v(dl3) at=10.700n
let latch_errors = latch_errors + ((h0_dl3 gt vh) ne 0)
meas tran h0_dl4 find v(dl4) at=10.700n
let latch_errors = latch_errors + ((h0_dl4 gt vh) ne 1)
meas tran h0_dl5 find v(dl5) at=10.700n
let latch_errors = latch_errors + ((h0_dl5 gt vh) ne 1)
meas tran h0_dl6 find v(dl6) at=10.700n
let latch_errors = latch_errors + ((h0_dl6 gt vh) ne 1)
meas tran h0_dl7 find v(dl7) at=10.700n
let latch_errors = latch_errors + ((h0_dl7 gt vh) ne 1)
meas tran h0_dl8 find v(dl8) at=10.700n
let latch_errors = latch_errors + ((h0_dl8 gt vh) ne 0)
meas tran h0_dl9 find v(dl9) at=10.700n
let latch_errors = latch_errors + ((h0_dl9 gt vh) ne 0)
meas tran h0_dl10 find v(dl10) at=10.700n
let latch_errors = latch_errors + ((h0_dl10 gt vh) ne 1)
meas tran h0_dl11 find v(dl11) at=10.700n
let latch_errors = latch_errors + ((h0_dl11 gt vh) ne 1)
meas tran h0_dl12 find v(dl12) at=10.700n
let latch_errors = latch_errors + ((h0_dl12 gt vh) ne 0)
meas tran h0_dl13 find v(dl13) at=10.700n
let latch_errors = latch_errors + ((h0_dl13 gt vh) ne 0)
meas tran h0_dl14 find v(dl14) at=10.700n
let latch_errors = latch_errors + ((h0_dl14 gt vh) ne 1)
meas tran h0_dl15 find v(dl15) at=10.700n
let latch_errors = latch_errors + ((h0_dl15 gt vh) ne 1)
meas tran h0_tml find v(tml) at=10.700n
let latch_errors = latch_errors + ((h0_tml gt vh) ne 0)
meas tran o0_al0 find v(al0) at=16.500n
let latch_errors = latch_errors + ((o0_al0 gt vh) ne 1)
meas tran o0_al1 find v(al1) at=16.500n
let latch_errors = latch_errors + ((o0_al1 gt vh) ne 1)
meas tran o0_al2 find v(al2) at=16.500n
let latch_errors = latch_errors + ((o0_al2 gt vh) ne 1)
meas tran o0_al3 find v(al3) at=16.500n
let latch_errors = latch_errors + ((o0_al3 gt vh) ne 1)
meas tran o0_alb0 find v(alb0) at=16.500n
let latch_errors = latch_errors + ((o0_alb0 gt vh) ne 0)
meas tran o0_alb1 find v(alb1) at=16.500n
let latch_errors = latch_errors + ((o0_alb1 gt vh) ne 0)
meas tran o0_alb2 find v(alb2) at=16.500n
let latch_errors = latch_errors + ((o0_alb2 gt vh) ne 0)
meas tran o0_alb3 find v(alb3) at=16.500n
let latch_errors = latch_errors + ((o0_alb3 gt vh) ne 0)
meas tran o0_dl0 find v(dl0) at=16.500n
let latch_errors = latch_errors + ((o0_dl0 gt vh) ne 1)
meas tran o0_dl1 find v(dl1) at=16.500n
let latch_errors = latch_errors + ((o0_dl1 gt vh) ne 1)
meas tran o0_dl2 find v(dl2) at=16.500n
let latch_errors = latch_errors + ((o0_dl2 gt vh) ne 1)
meas tran o0_dl3 find v(dl3) at=16.500n
let latch_errors = latch_errors + ((o0_dl3 gt vh) ne 1)
meas tran o0_dl4 find v(dl4) at=16.500n
let latch_errors = latch_errors + ((o0_dl4 gt vh) ne 0)
meas tran o0_dl5 find v(dl5) at=16.500n
let latch_errors = latch_errors + ((o0_dl5 gt vh) ne 0)
meas tran o0_dl6 find v(dl6) at=16.500n
let latch_errors = latch_errors + ((o0_dl6 gt vh) ne 0)
meas tran o0_dl7 find v(dl7) at=16.500n
let latch_errors = latch_errors + ((o0_dl7 gt vh) ne 0)
meas tran o0_dl8 find v(dl8) at=16.500n
let latch_errors = latch_errors + ((o0_dl8 gt vh) ne 1)
meas tran o0_dl9 find v(dl9) at=16.500n
let latch_errors = latch_errors + ((o0_dl9 gt vh) ne 1)
meas tran o0_dl10 find v(dl10) at=16.500n
let latch_errors = latch_errors + ((o0_dl10 gt vh) ne 0)
meas tran o0_dl11 find v(dl11) at=16.500n
let latch_errors = latch_errors + ((o0_dl11 gt vh) ne 0)
meas tran o0_dl12 find v(dl12) at=16.500n
let latch_errors = latch_errors + ((o0_dl12 gt vh) ne 1)
meas tran o0_dl13 find v(dl13) at=16.500n
let latch_errors = latch_errors + ((o0_dl13 gt vh) ne 1)
meas tran o0_dl14 find v(dl14) at=16.500n
let latch_errors = latch_errors + ((o0_dl14 gt vh) ne 0)
meas tran o0_dl15 find v(dl15) at=16.500n
let latch_errors = latch_errors + ((o0_dl15 gt vh) ne 0)
meas tran o0_tml find v(tml) at=16.500n
let latch_errors = latch_errors + ((o0_tml gt vh) ne 1)
meas tran h1_al0 find v(al0) at=22.700n
let latch_errors = latch_errors + ((h1_al0 gt vh) ne 1)
meas tran h1_al1 find v(al1) at=22.700n
let latch_errors = latch_errors + ((h1_al1 gt vh) ne 1)
meas tran h1_al2 find v(al2) at=22.700n
let latch_errors = latch_errors + ((h1_al2 gt vh) ne 1)
meas tran h1_al3 find v(al3) at=22.700n
let latch_errors = latch_errors + ((h1_al3 gt vh) ne 1)
meas tran h1_alb0 find v(alb0) at=22.700n
let latch_errors = latch_errors + ((h1_alb0 gt vh) ne 0)
meas tran h1_alb1 find v(alb1) at=22.700n
let latch_errors = latch_errors + ((h1_alb1 gt vh) ne 0)
meas tran h1_alb2 find v(alb2) at=22.700n
let latch_errors = latch_errors + ((h1_alb2 gt vh) ne 0)
meas tran h1_alb3 find v(alb3) at=22.700n
let latch_errors = latch_errors + ((h1_alb3 gt vh) ne 0)
meas tran h1_dl0 find v(dl0) at=22.700n
let latch_errors = latch_errors + ((h1_dl0 gt vh) ne 1)
meas tran h1_dl1 find v(dl1) at=22.700n
let latch_errors = latch_errors + ((h1_dl1 gt vh) ne 1)
meas tran h1_dl2 find v(dl2) at=22.700n
let latch_errors = latch_errors + ((h1_dl2 gt vh) ne 1)
meas tran h1_dl3 find v(dl3) at=22.700n
let latch_errors = latch_errors + ((h1_dl3 gt vh) ne 1)
meas tran h1_dl4 find v(dl4) at=22.700n
let latch_errors = latch_errors + ((h1_dl4 gt vh) ne 0)
meas tran h1_dl5 find v(dl5) at=22.700n
let latch_errors = latch_errors + ((h1_dl5 gt vh) ne 0)
meas tran h1_dl6 find v(dl6) at=22.700n
let latch_errors = latch_errors + ((h1_dl6 gt vh) ne 0)
meas tran h1_dl7 find v(dl7) at=22.700n
let latch_errors = latch_errors + ((h1_dl7 gt vh) ne 0)
meas tran h1_dl8 find v(dl8) at=22.700n
let latch_errors = latch_errors + ((h1_dl8 gt vh) ne 1)
meas tran h1_dl9 find v(dl9) at=22.700n
let latch_errors = latch_errors + ((h1_dl9 gt vh) ne 1)
meas tran h1_dl10 find v(dl10) at=22.700n
let latch_errors = latch_errors + ((h1_dl10 gt vh) ne 0)
meas tran h1_dl11 find v(dl11) at=22.700n
let latch_errors = latch_errors + ((h1_dl11 gt vh) ne 0)
meas tran h1_dl12 find v(dl12) at=22.700n
let latch_errors = latch_errors + ((h1_dl12 gt vh) ne 1)
meas tran h1_dl13 find v(dl13) at=22.700n
let latch_errors = latch_errors + ((h1_dl13 gt vh) ne 1)
meas tran h1_dl14 find v(dl14) at=22.700n
let latch_errors = latch_errors + ((h1_dl14 gt vh) ne 0)
meas tran h1_dl15 find v(dl15) at=22.700n
let latch_errors = latch_errors + ((h1_dl15 gt vh) ne 0)
meas tran h1_tml find v(tml) at=22.700n
let latch_errors = latch_errors + ((h1_tml gt vh) ne 1)
meas tran o1_al0 find v(al0) at=28.500n
let latch_errors = latch_errors + ((o1_al0 gt vh) ne 1)
meas tran o1_al1 find v(al1) at=28.500n
let latch_errors = latch_errors + ((o1_al1 gt vh) ne 0)
meas tran o1_al2 find v(al2) at=28.500n
let latch_errors = latch_errors + ((o1_al2 gt vh) ne 1)
meas tran o1_al3 find v(al3) at=28.500n
let latch_errors = latch_errors + ((o1_al3 gt vh) ne 0)
meas tran o1_alb0 find v(alb0) at=28.500n
let latch_errors = latch_errors + ((o1_alb0 gt vh) ne 0)
meas tran o1_alb1 find v(alb1) at=28.500n
let latch_errors = latch_errors + ((o1_alb1 gt vh) ne 1)
meas tran o1_alb2 find v(alb2) at=28.500n
let latch_errors = latch_errors + ((o1_alb2 gt vh) ne 0)
meas tran o1_alb3 find v(alb3) at=28.500n
let latch_errors = latch_errors + ((o1_alb3 gt vh) ne 1)
meas tran o1_dl0 find v(dl0) at=28.500n
let latch_errors = latch_errors + ((o1_dl0 gt vh) ne 1)
meas tran o1_dl1 find v(dl1) at=28.500n
let latch_errors = latch_errors + ((o1_dl1 gt vh) ne 0)
meas tran o1_dl2 find v(dl2) at=28.500n
let latch_errors = latch_errors + ((o1_dl2 gt vh) ne 1)
meas tran o1_dl3 find v(dl3) at=28.500n
let latch_errors = latch_errors + ((o1_dl3 gt vh) ne 0)
meas tran o1_dl4 find v(dl4) at=28.500n
let latch_errors = latch_errors + ((o1_dl4 gt vh) ne 0)
meas tran o1_dl5 find v(dl5) at=28.500n
let latch_errors = latch_errors + ((o1_dl5 gt vh) ne 1)
meas tran o1_dl6 find v(dl6) at=28.500n
let latch_errors = latch_errors + ((o1_dl6 gt vh) ne 0)
meas tran o1_dl7 find v(dl7) at=28.500n
let latch_errors = latch_errors + ((o1_dl7 gt vh) ne 1)
meas tran o1_dl8 find v(dl8) at=28.500n
let latch_errors = latch_errors + ((o1_dl8 gt vh) ne 1)
meas tran o1_dl9 find v(dl9) at=28.500n
let latch_errors = latch_errors + ((o1_dl9 gt vh) ne 0)
meas tran o1_dl10 find v(dl10) at=28.500n
let latch_errors = latch_errors + ((o1_dl10 gt vh) ne 0)
meas tran o1_dl11 find v(dl11) at=28.500n
let latch_errors = latch_errors + ((o1_dl11 gt vh) ne 1)
meas tran o1_dl12 find v(dl12) at=28.500n
let latch_errors = latch_errors + ((o1_dl12 gt vh) ne 1)
meas tran o1_dl13 find v(dl13) at=28.500n
let latch_errors = latch_errors + ((o1_dl13 gt vh) ne 0)
meas tran o1_dl14 find v(dl14) at=28.500n
let latch_errors = latch_errors + ((o1_dl14 gt vh) ne 0)
meas tran o1_dl15 find v(dl15) at=28.500n
let latch_errors = latch_errors + ((o1_dl15 gt vh) ne 1)
meas tran o1_tml find v(tml) at=28.500n
let latch_errors = latch_errors + ((o1_tml gt vh) ne 0)
meas tran h2_al0 find v(al0) at=34.700n
let latch_errors = latch_errors + ((h2_al0 gt vh) ne 1)
meas tran h2_al1 find v(al1) at=34.700n
let latch_errors = latch_errors + ((h2_al1 gt vh) ne 0)
meas tran h2_al2 find v(al2) at=34.700n
let latch_errors = latch_errors + ((h2_al2 gt vh) ne 1)
meas tran h2_al3 find v(al3) at=34.700n
let latch_errors = latch_errors + ((h2_al3 gt vh) ne 0)
meas tran h2_alb0 find v(alb0) at=34.700n
let latch_errors = latch_errors + ((h2_alb0 gt vh) ne 0)
meas tran h2_alb1 find v(alb1) at=34.700n
let latch_errors = latch_errors + ((h2_alb1 gt vh) ne 1)
meas tran h2_alb2 find v(alb2) at=34.700n
let latch_errors = latch_errors + ((h2_alb2 gt vh) ne 0)
meas tran h2_alb3 find v(alb3) at=34.700n
let latch_errors = latch_errors + ((h2_alb3 gt vh) ne 1)
meas tran h2_dl0 find v(dl0) at=34.700n
let latch_errors = latch_errors + ((h2_dl0 gt vh) ne 1)
meas tran h2_dl1 find v(dl1) at=34.700n
let latch_errors = latch_errors + ((h2_dl1 gt vh) ne 0)
meas tran h2_dl2 find v(dl2) at=34.700n
let latch_errors = latch_errors + ((h2_dl2 gt vh) ne 1)
meas tran h2_dl3 find v(dl3) at=34.700n
let latch_errors = latch_errors + ((h2_dl3 gt vh) ne 0)
meas tran h2_dl4 find v(dl4) at=34.700n
let latch_errors = latch_errors + ((h2_dl4 gt vh) ne 0)
meas tran h2_dl5 find v(dl5) at=34.700n
let latch_errors = latch_errors + ((h2_dl5 gt vh) ne 1)
meas tran h2_dl6 find v(dl6) at=34.700n
let latch_errors = latch_errors + ((h2_dl6 gt vh) ne 0)
meas tran h2_dl7 find v(dl7) at=34.700n
let latch_errors = latch_errors + ((h2_dl7 gt vh) ne 1)
meas tran h2_dl8 find v(dl8) at=34.700n
let latch_errors = latch_errors + ((h2_dl8 gt vh) ne 1)
meas tran h2_dl9 find v(dl9) at=34.700n
let latch_errors = latch_errors + ((h2_dl9 gt vh) ne 0)
meas tran h2_dl10 find v(dl10) at=34.700n
let latch_errors = latch_errors + ((h2_dl10 gt vh) ne 0)
meas tran h2_dl11 find v(dl11) at=34.700n
let latch_errors = latch_errors + ((h2_dl11 gt vh) ne 1)
meas tran h2_dl12 find v(dl12) at=34.700n
let latch_errors = latch_errors + ((h2_dl12 gt vh) ne 1)
meas tran h2_dl13 find v(dl13) at=34.700n
let latch_errors = latch_errors + ((h2_dl13 gt vh) ne 0)
meas tran h2_dl14 find v(dl14) at=34.700n
let latch_errors = latch_errors + ((h2_dl14 gt vh) ne 0)
meas tran h2_dl15 find v(dl15) at=34.700n
let latch_errors = latch_errors + ((h2_dl15 gt vh) ne 1)
meas tran h2_tml find v(tml) at=34.700n
let latch_errors = latch_errors + ((h2_tml gt vh) ne 0)
meas tran o2_al0 find v(al0) at=40.500n
let latch_errors = latch_errors + ((o2_al0 gt vh) ne 0)
meas tran o2_al1 find v(al1) at=40.500n
let latch_errors = latch_errors + ((o2_al1 gt vh) ne 1)
meas tran o2_al2 find v(al2) at=40.500n
let latch_errors = latch_errors + ((o2_al2 gt vh) ne 0)
meas tran o2_al3 find v(al3) at=40.500n
let latch_errors = latch_errors + ((o2_al3 gt vh) ne 1)
meas tran o2_alb0 find v(alb0) at=40.500n
let latch_errors = latch_errors + ((o2_alb0 gt vh) ne 1)
meas tran o2_alb1 find v(alb1) at=40.500n
let latch_errors = latch_errors + ((o2_alb1 gt vh) ne 0)
meas tran o2_alb2 find v(alb2) at=40.500n
let latch_errors = latch_errors + ((o2_alb2 gt vh) ne 1)
meas tran o2_alb3 find v(alb3) at=40.500n
let latch_errors = latch_errors + ((o2_alb3 gt vh) ne 0)
meas tran o2_dl0 find v(dl0) at=40.500n
let latch_errors = latch_errors + ((o2_dl0 gt vh) ne 0)
meas tran o2_dl1 find v(dl1) at=40.500n
let latch_errors = latch_errors + ((o2_dl1 gt vh) ne 1)
meas tran o2_dl2 find v(dl2) at=40.500n
let latch_errors = latch_errors + ((o2_dl2 gt vh) ne 0)
meas tran o2_dl3 find v(dl3) at=40.500n
let latch_errors = latch_errors + ((o2_dl3 gt vh) ne 1)
meas tran o2_dl4 find v(dl4) at=40.500n
let latch_errors = latch_errors + ((o2_dl4 gt vh) ne 1)
meas tran o2_dl5 find v(dl5) at=40.500n
let latch_errors = latch_errors + ((o2_dl5 gt vh) ne 0)
meas tran o2_dl6 find v(dl6) at=40.500n
let latch_errors = latch_errors + ((o2_dl6 gt vh) ne 1)
meas tran o2_dl7 find v(dl7) at=40.500n
let latch_errors = latch_errors + ((o2_dl7 gt vh) ne 0)
meas tran o2_dl8 find v(dl8) at=40.500n
let latch_errors = latch_errors + ((o2_dl8 gt vh) ne 0)
meas tran o2_dl9 find v(dl9) at=40.500n
let latch_errors = latch_errors + ((o2_dl9 gt vh) ne 1)
meas tran o2_dl10 find v(dl10) at=40.500n
let latch_errors = latch_errors + ((o2_dl10 gt vh) ne 1)
meas tran o2_dl11 find v(dl11) at=40.500n
let latch_errors = latch_errors + ((o2_dl11 gt vh) ne 0)
meas tran o2_dl12 find v(dl12) at=40.500n
let latch_errors = latch_errors + ((o2_dl12 gt vh) ne 0)
meas tran o2_dl13 find v(dl13) at=40.500n
let latch_errors = latch_errors + ((o2_dl13 gt vh) ne 1)
meas tran o2_dl14 find v(dl14) at=40.500n
let latch_errors = latch_errors + ((o2_dl14 gt vh) ne 1)
meas tran o2_dl15 find v(dl15) at=40.500n
let latch_errors = latch_errors + ((o2_dl15 gt vh) ne 0)
meas tran o2_tml find v(tml) at=40.500n
let latch_errors = latch_errors + ((o2_tml gt vh) ne 1)
meas tran h3_al0 find v(al0) at=46.700n
let latch_errors = latch_errors + ((h3_al0 gt vh) ne 0)
meas tran h3_al1 find v(al1) at=46.700n
let latch_errors = latch_errors + ((h3_al1 gt vh) ne 1)
meas tran h3_al2 find v(al2) at=46.700n
let latch_errors = latch_errors + ((h3_al2 gt vh) ne 0)
meas tran h3_al3 find v(al3) at=46.700n
let latch_errors = latch_errors + ((h3_al3 gt vh) ne 1)
meas tran h3_alb0 find v(alb0) at=46.700n
let latch_errors = latch_errors + ((h3_alb0 gt vh) ne 1)
meas tran h3_alb1 find v(alb1) at=46.700n
let latch_errors = latch_errors + ((h3_alb1 gt vh) ne 0)
meas tran h3_alb2 find v(alb2) at=46.700n
let latch_errors = latch_errors + ((h3_alb2 gt vh) ne 1)
meas tran h3_alb3 find v(alb3) at=46.700n
let latch_errors = latch_errors + ((h3_alb3 gt vh) ne 0)
meas tran h3_dl0 find v(dl0) at=46.700n
let latch_errors = latch_errors + ((h3_dl0 gt vh) ne 0)
meas tran h3_dl1 find v(dl1) at=46.700n
let latch_errors = latch_errors + ((h3_dl1 gt vh) ne 1)
meas tran h3_dl2 find v(dl2) at=46.700n
let latch_errors = latch_errors + ((h3_dl2 gt vh) ne 0)
meas tran h3_dl3 find v(dl3) at=46.700n
let latch_errors = latch_errors + ((h3_dl3 gt vh) ne 1)
meas tran h3_dl4 find v(dl4) at=46.700n
let latch_errors = latch_errors + ((h3_dl4 gt vh) ne 1)
meas tran h3_dl5 find v(dl5) at=46.700n
let latch_errors = latch_errors + ((h3_dl5 gt vh) ne 0)
meas tran h3_dl6 find v(dl6) at=46.700n
let latch_errors = latch_errors + ((h3_dl6 gt vh) ne 1)
meas tran h3_dl7 find v(dl7) at=46.700n
let latch_errors = latch_errors + ((h3_dl7 gt vh) ne 0)
meas tran h3_dl8 find v(dl8) at=46.700n
let latch_errors = latch_errors + ((h3_dl8 gt vh) ne 0)
meas tran h3_dl9 find v(dl9) at=46.700n
let latch_errors = latch_errors + ((h3_dl9 gt vh) ne 1)
meas tran h3_dl10 find v(dl10) at=46.700n
let latch_errors = latch_errors + ((h3_dl10 gt vh) ne 1)
meas tran h3_dl11 find v(dl11) at=46.700n
let latch_errors = latch_errors + ((h3_dl11 gt vh) ne 0)
meas tran h3_dl12 find v(dl12) at=46.700n
let latch_errors = latch_errors + ((h3_dl12 gt vh) ne 0)
meas tran h3_dl13 find v(dl13) at=46.700n
let latch_errors = latch_errors + ((h3_dl13 gt vh) ne 1)
meas tran h3_dl14 find v(dl14) at=46.700n
let latch_errors = latch_errors + ((h3_dl14 gt vh) ne 1)
meas tran h3_dl15 find v(dl15) at=46.700n
let latch_errors = latch_errors + ((h3_dl15 gt vh) ne 0)
meas tran h3_tml find v(tml) at=46.700n
let latch_errors = latch_errors + ((h3_tml gt vh) ne 1)
meas tran o3_al0 find v(al0) at=52.500n
let latch_errors = latch_errors + ((o3_al0 gt vh) ne 1)
meas tran o3_al1 find v(al1) at=52.500n
let latch_errors = latch_errors + ((o3_al1 gt vh) ne 1)
meas tran o3_al2 find v(al2) at=52.500n
let latch_errors = latch_errors + ((o3_al2 gt vh) ne 0)
meas tran o3_al3 find v(al3) at=52.500n
let latch_errors = latch_errors + ((o3_al3 gt vh) ne 0)
meas tran o3_alb0 find v(alb0) at=52.500n
let latch_errors = latch_errors + ((o3_alb0 gt vh) ne 0)
meas tran o3_alb1 find v(alb1) at=52.500n
let latch_errors = latch_errors + ((o3_alb1 gt vh) ne 0)
meas tran o3_alb2 find v(alb2) at=52.500n
let latch_errors = latch_errors + ((o3_alb2 gt vh) ne 1)
meas tran o3_alb3 find v(alb3) at=52.500n
let latch_errors = latch_errors + ((o3_alb3 gt vh) ne 1)
meas tran o3_dl0 find v(dl0) at=52.500n
let latch_errors = latch_errors + ((o3_dl0 gt vh) ne 1)
meas tran o3_dl1 find v(dl1) at=52.500n
let latch_errors = latch_errors + ((o3_dl1 gt vh) ne 1)
meas tran o3_dl2 find v(dl2) at=52.500n
let latch_errors = latch_errors + ((o3_dl2 gt vh) ne 0)
meas tran o3_dl3 find v(dl3) at=52.500n
let latch_errors = latch_errors + ((o3_dl3 gt vh) ne 0)
meas tran o3_dl4 find v(dl4) at=52.500n
let latch_errors = latch_errors + ((o3_dl4 gt vh) ne 0)
meas tran o3_dl5 find v(dl5) at=52.500n
let latch_errors = latch_errors + ((o3_dl5 gt vh) ne 0)
meas tran o3_dl6 find v(dl6) at=52.500n
let latch_errors = latch_errors + ((o3_dl6 gt vh) ne 1)
meas tran o3_dl7 find v(dl7) at=52.500n
let latch_errors = latch_errors + ((o3_dl7 gt vh) ne 1)
meas tran o3_dl8 find v(dl8) at=52.500n
let latch_errors = latch_errors + ((o3_dl8 gt vh) ne 1)
meas tran o3_dl9 find v(dl9) at=52.500n
let latch_errors = latch_errors + ((o3_dl9 gt vh) ne 1)
meas tran o3_dl10 find v(dl10) at=52.500n
let latch_errors = latch_errors + ((o3_dl10 gt vh) ne 1)
meas tran o3_dl11 find v(dl11) at=52.500n
let latch_errors = latch_errors + ((o3_dl11 gt vh) ne 1)
meas tran o3_dl12 find v(dl12) at=52.500n
let latch_errors = latch_errors + ((o3_dl12 gt vh) ne 1)
meas tran o3_dl13 find v(dl13) at=52.500n
let latch_errors = latch_errors + ((o3_dl13 gt vh) ne 1)
meas tran o3_dl14 find v(dl14) at=52.500n
let latch_errors = latch_errors + ((o3_dl14 gt vh) ne 1)
meas tran o3_dl15 find v(dl15) at=52.500n
let latch_errors = latch_errors + ((o3_dl15 gt vh) ne 1)
meas tran o3_tml find v(tml) at=52.500n
let latch_errors = latch_errors + ((o3_tml gt vh) ne 0)
meas tran h4_al0 find v(al0) at=58.700n
let latch_errors = latch_errors + ((h4_al0 gt vh) ne 1)
meas tran h4_al1 find v(al1) at=58.700n
let latch_errors = latch_errors + ((h4_al1 gt vh) ne 1)
meas tran h4_al2 find v(al2) at=58.700n
let latch_errors = latch_errors + ((h4_al2 gt vh) ne 0)
meas tran h4_al3 find v(al3) at=58.700n
let latch_errors = latch_errors + ((h4_al3 gt vh) ne 0)
meas tran h4_alb0 find v(alb0) at=58.700n
let latch_errors = latch_errors + ((h4_alb0 gt vh) ne 0)
meas tran h4_alb1 find v(alb1) at=58.700n
let latch_errors = latch_errors + ((h4_alb1 gt vh) ne 0)
meas tran h4_alb2 find v(alb2) at=58.700n
let latch_errors = latch_errors + ((h4_alb2 gt vh) ne 1)
meas tran h4_alb3 find v(alb3) at=58.700n
let latch_errors = latch_errors + ((h4_alb3 gt vh) ne 1)
meas tran h4_dl0 find v(dl0) at=58.700n
let latch_errors = latch_errors + ((h4_dl0 gt vh) ne 1)
meas tran h4_dl1 find v(dl1) at=58.700n
let latch_errors = latch_errors + ((h4_dl1 gt vh) ne 1)
meas tran h4_dl2 find v(dl2) at=58.700n
let latch_errors = latch_errors + ((h4_dl2 gt vh) ne 0)
meas tran h4_dl3 find v(dl3) at=58.700n
let latch_errors = latch_errors + ((h4_dl3 gt vh) ne 0)
meas tran h4_dl4 find v(dl4) at=58.700n
let latch_errors = latch_errors + ((h4_dl4 gt vh) ne 0)
meas tran h4_dl5 find v(dl5) at=58.700n
let latch_errors = latch_errors + ((h4_dl5 gt vh) ne 0)
meas tran h4_dl6 find v(dl6) at=58.700n
let latch_errors = latch_errors + ((h4_dl6 gt vh) ne 1)
meas tran h4_dl7 find v(dl7) at=58.700n
let latch_errors = latch_errors + ((h4_dl7 gt vh) ne 1)
meas tran h4_dl8 find v(dl8) at=58.700n
let latch_errors = latch_errors + ((h4_dl8 gt vh) ne 1)
meas tran h4_dl9 find v(dl9) at=58.700n
let latch_errors = latch_errors + ((h4_dl9 gt vh) ne 1)
meas tran h4_dl10 find v(dl10) at=58.700n
let latch_errors = latch_errors + ((h4_dl10 gt vh) ne 1)
meas tran h4_dl11 find v(dl11) at=58.700n
let latch_errors = latch_errors + ((h4_dl11 gt vh) ne 1)
meas tran h4_dl12 find v(dl12) at=58.700n
let latch_errors = latch_errors + ((h4_dl12 gt vh) ne 1)
meas tran h4_dl13 find v(dl13) at=58.700n
let latch_errors = latch_errors + ((h4_dl13 gt vh) ne 1)
meas tran h4_dl14 find v(dl14) at=58.700n
let latch_errors = latch_errors + ((h4_dl14 gt vh) ne 1)
meas tran h4_dl15 find v(dl15) at=58.700n
let latch_errors = latch_errors + ((h4_dl15 gt vh) ne 1)
meas tran h4_tml find v(tml) at=58.700n
let latch_errors = latch_errors + ((h4_tml gt vh) ne 0)
meas tran o4_al0 find v(al0) at=64.500n
let latch_errors = latch_errors + ((o4_al0 gt vh) ne 0)
meas tran o4_al1 find v(al1) at=64.500n
let latch_errors = latch_errors + ((o4_al1 gt vh) ne 0)
meas tran o4_al2 find v(al2) at=64.500n
let latch_errors = latch_errors + ((o4_al2 gt vh) ne 1)
meas tran o4_al3 find v(al3) at=64.500n
let latch_errors = latch_errors + ((o4_al3 gt vh) ne 1)
meas tran o4_alb0 find v(alb0) at=64.500n
let latch_errors = latch_errors + ((o4_alb0 gt vh) ne 1)
meas tran o4_alb1 find v(alb1) at=64.500n
let latch_errors = latch_errors + ((o4_alb1 gt vh) ne 1)
meas tran o4_alb2 find v(alb2) at=64.500n
let latch_errors = latch_errors + ((o4_alb2 gt vh) ne 0)
meas tran o4_alb3 find v(alb3) at=64.500n
let latch_errors = latch_errors + ((o4_alb3 gt vh) ne 0)
meas tran o4_dl0 find v(dl0) at=64.500n
let latch_errors = latch_errors + ((o4_dl0 gt vh) ne 0)
meas tran o4_dl1 find v(dl1) at=64.500n
let latch_errors = latch_errors + ((o4_dl1 gt vh) ne 0)
meas tran o4_dl2 find v(dl2) at=64.500n
let latch_errors = latch_errors + ((o4_dl2 gt vh) ne 1)
meas tran o4_dl3 find v(dl3) at=64.500n
let latch_errors = latch_errors + ((o4_dl3 gt vh) ne 1)
meas tran o4_dl4 find v(dl4) at=64.500n
let latch_errors = latch_errors + ((o4_dl4 gt vh) ne 1)
meas tran o4_dl5 find v(dl5) at=64.500n
let latch_errors = latch_errors + ((o4_dl5 gt vh) ne 1)
meas tran o4_dl6 find v(dl6) at=64.500n
let latch_errors = latch_errors + ((o4_dl6 gt vh) ne 0)
meas tran o4_dl7 find v(dl7) at=64.500n
let latch_errors = latch_errors + ((o4_dl7 gt vh) ne 0)
meas tran o4_dl8 find v(dl8) at=64.500n
let latch_errors = latch_errors + ((o4_dl8 gt vh) ne 0)
meas tran o4_dl9 find v(dl9) at=64.500n
let latch_errors = latch_errors + ((o4_dl9 gt vh) ne 0)
meas tran o4_dl10 find v(dl10) at=64.500n
let latch_errors = latch_errors + ((o4_dl10 gt vh) ne 0)
meas tran o4_dl11 find v(dl11) at=64.500n
let latch_errors = latch_errors + ((o4_dl11 gt vh) ne 0)
meas tran o4_dl12 find v(dl12) at=64.500n
let latch_errors = latch_errors + ((o4_dl12 gt vh) ne 0)
meas tran o4_dl13 find v(dl13) at=64.500n
let latch_errors = latch_errors + ((o4_dl13 gt vh) ne 0)
meas tran o4_dl14 find v(dl14) at=64.500n
let latch_errors = latch_errors + ((o4_dl14 gt vh) ne 0)
meas tran o4_dl15 find v(dl15) at=64.500n
let latch_errors = latch_errors + ((o4_dl15 gt vh) ne 0)
meas tran o4_tml find v(tml) at=64.500n
let latch_errors = latch_errors + ((o4_tml gt vh) ne 1)
meas tran h5_al0 find v(al0) at=70.700n
let latch_errors = latch_errors + ((h5_al0 gt vh) ne 0)
meas tran h5_al1 find v(al1) at=70.700n
let latch_errors = latch_errors + ((h5_al1 gt vh) ne 0)
meas tran h5_al2 find v(al2) at=70.700n
let latch_errors = latch_errors + ((h5_al2 gt vh) ne 1)
meas tran h5_al3 find v(al3) at=70.700n
let latch_errors = latch_errors + ((h5_al3 gt vh) ne 1)
meas tran h5_alb0 find v(alb0) at=70.700n
let latch_errors = latch_errors + ((h5_alb0 gt vh) ne 1)
meas tran h5_alb1 find v(alb1) at=70.700n
let latch_errors = latch_errors + ((h5_alb1 gt vh) ne 1)
meas tran h5_alb2 find v(alb2) at=70.700n
let latch_errors = latch_errors + ((h5_alb2 gt vh) ne 0)
meas tran h5_alb3 find v(alb3) at=70.700n
let latch_errors = latch_errors + ((h5_alb3 gt vh) ne 0)
meas tran h5_dl0 find v(dl0) at=70.700n
let latch_errors = latch_errors + ((h5_dl0 gt vh) ne 0)
meas tran h5_dl1 find v(dl1) at=70.700n
let latch_errors = latch_errors + ((h5_dl1 gt vh) ne 0)
meas tran h5_dl2 find v(dl2) at=70.700n
let latch_errors = latch_errors + ((h5_dl2 gt vh) ne 1)
meas tran h5_dl3 find v(dl3) at=70.700n
let latch_errors = latch_errors + ((h5_dl3 gt vh) ne 1)
meas tran h5_dl4 find v(dl4) at=70.700n
let latch_errors = latch_errors + ((h5_dl4 gt vh) ne 1)
meas tran h5_dl5 find v(dl5) at=70.700n
let latch_errors = latch_errors + ((h5_dl5 gt vh) ne 1)
meas tran h5_dl6 find v(dl6) at=70.700n
let latch_errors = latch_errors + ((h5_dl6 gt vh) ne 0)
meas tran h5_dl7 find v(dl7) at=70.700n
let latch_errors = latch_errors + ((h5_dl7 gt vh) ne 0)
meas tran h5_dl8 find v(dl8) at=70.700n
let latch_errors = latch_errors + ((h5_dl8 gt vh) ne 0)
meas tran h5_dl9 find v(dl9) at=70.700n
let latch_errors = latch_errors + ((h5_dl9 gt vh) ne 0)
meas tran h5_dl10 find v(dl10) at=70.700n
let latch_errors = latch_errors + ((h5_dl10 gt vh) ne 0)
meas tran h5_dl11 find v(dl11) at=70.700n
let latch_errors = latch_errors + ((h5_dl11 gt vh) ne 0)
meas tran h5_dl12 find v(dl12) at=70.700n
let latch_errors = latch_errors + ((h5_dl12 gt vh) ne 0)
meas tran h5_dl13 find v(dl13) at=70.700n
let latch_errors = latch_errors + ((h5_dl13 gt vh) ne 0)
meas tran h5_dl14 find v(dl14) at=70.700n
let latch_errors = latch_errors + ((h5_dl14 gt vh) ne 0)
meas tran h5_dl15 find v(dl15) at=70.700n
let latch_errors = latch_errors + ((h5_dl15 gt vh) ne 0)
meas tran h5_tml find v(tml) at=70.700n
let latch_errors = latch_errors + ((h5_tml gt vh) ne 1)
meas tran o5_al0 find v(al0) at=76.500n
let latch_errors = latch_errors + ((o5_al0 gt vh) ne 1)
meas tran o5_al1 find v(al1) at=76.500n
let latch_errors = latch_errors + ((o5_al1 gt vh) ne 0)
meas tran o5_al2 find v(al2) at=76.500n
let latch_errors = latch_errors + ((o5_al2 gt vh) ne 0)
meas tran o5_al3 find v(al3) at=76.500n
let latch_errors = latch_errors + ((o5_al3 gt vh) ne 1)
meas tran o5_alb0 find v(alb0) at=76.500n
let latch_errors = latch_errors + ((o5_alb0 gt vh) ne 0)
meas tran o5_alb1 find v(alb1) at=76.500n
let latch_errors = latch_errors + ((o5_alb1 gt vh) ne 1)
meas tran o5_alb2 find v(alb2) at=76.500n
let latch_errors = latch_errors + ((o5_alb2 gt vh) ne 1)
meas tran o5_alb3 find v(alb3) at=76.500n
let latch_errors = latch_errors + ((o5_alb3 gt vh) ne 0)
meas tran o5_dl0 find v(dl0) at=76.500n
let latch_errors = latch_errors + ((o5_dl0 gt vh) ne 1)
meas tran o5_dl1 find v(dl1) at=76.500n
let latch_errors = latch_errors + ((o5_dl1 gt vh) ne 0)
meas tran o5_dl2 find v(dl2) at=76.500n
let latch_errors = latch_errors + ((o5_dl2 gt vh) ne 0)
meas tran o5_dl3 find v(dl3) at=76.500n
let latch_errors = latch_errors + ((o5_dl3 gt vh) ne 1)
meas tran o5_dl4 find v(dl4) at=76.500n
let latch_errors = latch_errors + ((o5_dl4 gt vh) ne 0)
meas tran o5_dl5 find v(dl5) at=76.500n
let latch_errors = latch_errors + ((o5_dl5 gt vh) ne 1)
meas tran o5_dl6 find v(dl6) at=76.500n
let latch_errors = latch_errors + ((o5_dl6 gt vh) ne 1)
meas tran o5_dl7 find v(dl7) at=76.500n
let latch_errors = latch_errors + ((o5_dl7 gt vh) ne 0)
meas tran o5_dl8 find v(dl8) at=76.500n
let latch_errors = latch_errors + ((o5_dl8 gt vh) ne 1)
meas tran o5_dl9 find v(dl9) at=76.500n
let latch_errors = latch_errors + ((o5_dl9 gt vh) ne 0)
meas tran o5_dl10 find v(dl10) at=76.500n
let latch_errors = latch_errors + ((o5_dl10 gt vh) ne 1)
meas tran o5_dl11 find v(dl11) at=76.500n
let latch_errors = latch_errors + ((o5_dl11 gt vh) ne 0)
meas tran o5_dl12 find v(dl12) at=76.500n
let latch_errors = latch_errors + ((o5_dl12 gt vh) ne 1)
meas tran o5_dl13 find v(dl13) at=76.500n
let latch_errors = latch_errors + ((o5_dl13 gt vh) ne 0)
meas tran o5_dl14 find v(dl14) at=76.500n
let latch_errors = latch_errors + ((o5_dl14 gt vh) ne 1)
meas tran o5_dl15 find v(dl15) at=76.500n
let latch_errors = latch_errors + ((o5_dl15 gt vh) ne 0)
meas tran o5_tml find v(tml) at=76.500n
let latch_errors = latch_errors + ((o5_tml gt vh) ne 0)
meas tran h6_al0 find v(al0) at=82.700n
let latch_errors = latch_errors + ((h6_al0 gt vh) ne 1)
meas tran h6_al1 find v(al1) at=82.700n
let latch_errors = latch_errors + ((h6_al1 gt vh) ne 0)
meas tran h6_al2 find v(al2) at=82.700n
let latch_errors = latch_errors + ((h6_al2 gt vh) ne 0)
meas tran h6_al3 find v(al3) at=82.700n
let latch_errors = latch_errors + ((h6_al3 gt vh) ne 1)
meas tran h6_alb0 find v(alb0) at=82.700n
let latch_errors = latch_errors + ((h6_alb0 gt vh) ne 0)
meas tran h6_alb1 find v(alb1) at=82.700n
let latch_errors = latch_errors + ((h6_alb1 gt vh) ne 1)
meas tran h6_alb2 find v(alb2) at=82.700n
let latch_errors = latch_errors + ((h6_alb2 gt vh) ne 1)
meas tran h6_alb3 find v(alb3) at=82.700n
let latch_errors = latch_errors + ((h6_alb3 gt vh) ne 0)
meas tran h6_dl0 find v(dl0) at=82.700n
let latch_errors = latch_errors + ((h6_dl0 gt vh) ne 1)
meas tran h6_dl1 find v(dl1) at=82.700n
let latch_errors = latch_errors + ((h6_dl1 gt vh) ne 0)
meas tran h6_dl2 find v(dl2) at=82.700n
let latch_errors = latch_errors + ((h6_dl2 gt vh) ne 0)
meas tran h6_dl3 find v(dl3) at=82.700n
let latch_errors = latch_errors + ((h6_dl3 gt vh) ne 1)
meas tran h6_dl4 find v(dl4) at=82.700n
let latch_errors = latch_errors + ((h6_dl4 gt vh) ne 0)
meas tran h6_dl5 find v(dl5) at=82.700n
let latch_errors = latch_errors + ((h6_dl5 gt vh) ne 1)
meas tran h6_dl6 find v(dl6) at=82.700n
let latch_errors = latch_errors + ((h6_dl6 gt vh) ne 1)
meas tran h6_dl7 find v(dl7) at=82.700n
let latch_errors = latch_errors + ((h6_dl7 gt vh) ne 0)
meas tran h6_dl8 find v(dl8) at=82.700n
let latch_errors = latch_errors + ((h6_dl8 gt vh) ne 1)
meas tran h6_dl9 find v(dl9) at=82.700n
let latch_errors = latch_errors + ((h6_dl9 gt vh) ne 0)
meas tran h6_dl10 find v(dl10) at=82.700n
let latch_errors = latch_errors + ((h6_dl10 gt vh) ne 1)
meas tran h6_dl11 find v(dl11) at=82.700n
let latch_errors = latch_errors + ((h6_dl11 gt vh) ne 0)
meas tran h6_dl12 find v(dl12) at=82.700n
let latch_errors = latch_errors + ((h6_dl12 gt vh) ne 1)
meas tran h6_dl13 find v(dl13) at=82.700n
let latch_errors = latch_errors + ((h6_dl13 gt vh) ne 0)
meas tran h6_dl14 find v(dl14) at=82.700n
let latch_errors = latch_errors + ((h6_dl14 gt vh) ne 1)
meas tran h6_dl15 find v(dl15) at=82.700n
let latch_errors = latch_errors + ((h6_dl15 gt vh) ne 0)
meas tran h6_tml find v(tml) at=82.700n
let latch_errors = latch_errors + ((h6_tml gt vh) ne 0)
meas tran o6_al0 find v(al0) at=88.500n
let latch_errors = latch_errors + ((o6_al0 gt vh) ne 0)
meas tran o6_al1 find v(al1) at=88.500n
let latch_errors = latch_errors + ((o6_al1 gt vh) ne 1)
meas tran o6_al2 find v(al2) at=88.500n
let latch_errors = latch_errors + ((o6_al2 gt vh) ne 1)
meas tran o6_al3 find v(al3) at=88.500n
let latch_errors = latch_errors + ((o6_al3 gt vh) ne 0)
meas tran o6_alb0 find v(alb0) at=88.500n
let latch_errors = latch_errors + ((o6_alb0 gt vh) ne 1)
meas tran o6_alb1 find v(alb1) at=88.500n
let latch_errors = latch_errors + ((o6_alb1 gt vh) ne 0)
meas tran o6_alb2 find v(alb2) at=88.500n
let latch_errors = latch_errors + ((o6_alb2 gt vh) ne 0)
meas tran o6_alb3 find v(alb3) at=88.500n
let latch_errors = latch_errors + ((o6_alb3 gt vh) ne 1)
meas tran o6_dl0 find v(dl0) at=88.500n
let latch_errors = latch_errors + ((o6_dl0 gt vh) ne 0)
meas tran o6_dl1 find v(dl1) at=88.500n
let latch_errors = latch_errors + ((o6_dl1 gt vh) ne 1)
meas tran o6_dl2 find v(dl2) at=88.500n
let latch_errors = latch_errors + ((o6_dl2 gt vh) ne 1)
meas tran o6_dl3 find v(dl3) at=88.500n
let latch_errors = latch_errors + ((o6_dl3 gt vh) ne 0)
meas tran o6_dl4 find v(dl4) at=88.500n
let latch_errors = latch_errors + ((o6_dl4 gt vh) ne 1)
meas tran o6_dl5 find v(dl5) at=88.500n
let latch_errors = latch_errors + ((o6_dl5 gt vh) ne 0)
meas tran o6_dl6 find v(dl6) at=88.500n
let latch_errors = latch_errors + ((o6_dl6 gt vh) ne 0)
meas tran o6_dl7 find v(dl7) at=88.500n
let latch_errors = latch_errors + ((o6_dl7 gt vh) ne 1)
meas tran o6_dl8 find v(dl8) at=88.500n
let latch_errors = latch_errors + ((o6_dl8 gt vh) ne 0)
meas tran o6_dl9 find v(dl9) at=88.500n
let latch_errors = latch_errors + ((o6_dl9 gt vh) ne 1)
meas tran o6_dl10 find v(dl10) at=88.500n
let latch_errors = latch_errors + ((o6_dl10 gt vh) ne 0)
meas tran o6_dl11 find v(dl11) at=88.500n
let latch_errors = latch_errors + ((o6_dl11 gt vh) ne 1)
meas tran o6_dl12 find v(dl12) at=88.500n
let latch_errors = latch_errors + ((o6_dl12 gt vh) ne 0)
meas tran o6_dl13 find v(dl13) at=88.500n
let latch_errors = latch_errors + ((o6_dl13 gt vh) ne 1)
meas tran o6_dl14 find v(dl14) at=88.500n
let latch_errors = latch_errors + ((o6_dl14 gt vh) ne 0)
meas tran o6_dl15 find v(dl15) at=88.500n
let latch_errors = latch_errors + ((o6_dl15 gt vh) ne 1)
meas tran o6_tml find v(tml) at=88.500n
let latch_errors = latch_errors + ((o6_tml gt vh) ne 1)
echo "latch_errors = $&latch_errors"
.endc
.end
