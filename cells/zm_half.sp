* provisional sizes, to be replaced by the sensitivity sizing
.subckt zm_half BL WL IN OUT VDD VSS
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends
