.subckt zm_half BL WL IN OUT VDD VSS
* Sizes: Cell sizing, Chosen sizes. Junction areas and perimeters: as Magic extracts the drawn cell
* (Array layout, Extraction): BL, VSS and VDD contacts shared with the mirrored neighbour.
* pass gate: w l = 0.25 um2 bounds the test-mode trip spread
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1176 as=0.1953 pd=1.12 ps=1.305 nrd=0.3452 nrs=0.3452
* pull-down: twice the pass gate's W/L for read SNM
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1953 as=0.2226 pd=1.305 ps=1.37 nrd=0.3452 nrs=0.3452
* pull-up: minimum high-threshold PMOS, because it sets standby current and the fs section's pfet_01v8 leaked 0.8 uA an array
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1638 as=0.1113 pd=1.62 ps=0.95 nrd=0.6905 nrs=0.6905
.ends
