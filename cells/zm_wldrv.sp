.subckt zm_wldrv SELB VWL WL VDD VSS
* The pull-up source is VWL and its n-well is VDD, so the well stays reverse
* biased when VWL sits at the test-mode tap.
XP WL SELB VWL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ 16 cells and wire in 0.14 ns at ss
XN WL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ half the PMOS, the wordline only has to fall before the precharge
.ends
