.subckt zm_sa BL BLB SAE SO SOB VDD VSS
* ISOLATION
* 1 um lets the latch nodes follow the bitlines within tens of ps while SAE is low
XISL S SAE BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XISR SB SAE BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* LATCH
* The NMOS pair sets the offset. At w 2 l 0.3 the offset sigma is 10.7 mV at tt, against
* 15 mV at w 1.
XNL S SB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XNR SB S TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* the PMOS pair starts off and only restores the winning node
XPL S SB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPR SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* FOOT
* twice the W/L of a pair device, so the tail settles near VSS while the pair is still deciding
XFOOT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* OUTPUT GATES, SO = NAND(SB, SAE) and SOB = NAND(S, SAE)
* The latch nodes start at VDD and share their discharge with whatever hangs on them, so 1 fF of
* unequal load moved the offset by 57 mV. The gates keep outside load off the latch, hold both
* outputs high while SAE is low and draw no current while the nodes follow the bitlines.
* small gates, because their own mismatch and kick reach the latch nodes
XOP1 SO SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XOP2 SO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XON2 SO SB NO VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XON1 NO SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XOBP1 SOB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XOBP2 SOB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XOBN2 SOB S NOB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XOBN1 NOB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
.ends
