.subckt zm_wdrv D WP BL BLB VDD VSS
* LOCAL COMPLEMENTS
* small inverters, each loads only two stack gates
XDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XDBP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XWPN WPB WP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XWPP WPB WP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238

* BL DRIVER, TRISTATE INVERTER OF DB
* the pull-up only holds a precharged line, so 1 um
XBLP1 PBL DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XBLP2 BL WPB PBL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
* WP leads the wordline, so a 2 um stack has the low bitline down before the cell opens; 3 um
* spent 48 um more gate on WP and the data lines for an edge that is no longer waited for
XBLN2 BL WP NBL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42 nrd=0.145 nrs=0.105
XBLN1 NBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58 nrd=0.105 nrs=0.145

* BLB DRIVER, TRISTATE INVERTER OF D
* same sizes as the BL side
XBBP1 PBB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XBBP2 BLB WPB PBB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XBBN2 BLB WP NBB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.42 pd=4.58 ps=4.42 nrd=0.145 nrs=0.105
XBBN1 NBB D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.42 as=0.58 pd=4.42 ps=4.58 nrd=0.105 nrs=0.145
.ends
