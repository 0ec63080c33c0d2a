.subckt zm_wdrv D WP BL BLB VDD VSS
* LOCAL COMPLEMENTS
* minimum inverters, each loads only two stack gates
XDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XDBP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XWPN WPB WP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XWPP WPB WP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* BL DRIVER, TRISTATE INVERTER OF DB
* the pull-up only holds a precharged line, so 1 um
XBLP1 PBL DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XBLP2 BL WPB PBL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
* 3 um stack pulls the low bitline to 10% of VDD in about 0.18 ns at ss, 1.62 V, 0 C (0.3 ns allowed)
XBLN2 BL WP NBL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=6.42 nrd=0.0967 nrs=0.07
XBLN1 NBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.63 as=0.87 pd=6.42 ps=6.58 nrd=0.07 nrs=0.0967

* BLB DRIVER, TRISTATE INVERTER OF D
* same sizes as the BL side
XBBP1 PBB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XBBP2 BLB WPB PBB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XBBN2 BLB WP NBB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.63 pd=6.58 ps=6.42 nrd=0.0967 nrs=0.07
XBBN1 NBB D VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.63 as=0.87 pd=6.42 ps=6.58 nrd=0.07 nrs=0.0967
.ends
