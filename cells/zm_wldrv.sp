.subckt zm_wldrv SELB VWL WL VDD VSS
* The pull-up source is VWL and its n-well is VDD, so the well stays reverse
* biased when VWL sits at the test-mode tap.
XP WL SELB VWL VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 $ hvt for standby, 6 um keeps SELB to WL near the standard-threshold 4 um at ss
XN WL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ 2 um, the wordline only has to fall before the precharge
.ends
