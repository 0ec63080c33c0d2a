.subckt zm_pre BL BLB PREB VDD
* PRECHARGE
* restores a fully discharged pair to within 50 mV of VDD in about 0.5 ns at ss, 1.62 V, 0 C (2 ns allowed)
XPBL BL PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625
XPBLB BLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625

* EQUALISER
* minimum width, it only trims the last few mV between the pair
XEQ BL PREB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends
