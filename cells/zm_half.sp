.subckt zm_half BL WL IN OUT VDD VSS
* Sizes: Cell sizing, Chosen sizes. Junction areas: Cell sizing, Layout plan (BL, VSS and VDD
* contacts shared with the mirrored neighbour, the OUT contact shared by XPG and XPD).
* pass gate: w l = 0.25 um2 bounds the test-mode trip spread
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 nrd=0.3452 nrs=0.3452
* pull-down: twice the pass gate's W/L for read SNM
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 nrd=0.3452 nrs=0.3452
* pull-up: minimum high-threshold PMOS, because it sets standby current and the fs section's pfet_01v8 leaked 0.8 uA an array
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 nrd=0.6905 nrs=0.6905
.ends
