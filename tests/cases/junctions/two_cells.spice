* Written for tests/test_junctions.py in the form of Magic's ext2spice lines: one interior cell
* (c1) and one cell beside a tap row (c2), whose VDD and VSS contacts are not shared.
X0 VDD c1_qb c1_q VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1638 ps=1.62 w=0.42 l=0.15
X1 VDD c1_q c1_qb VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=0.95 as=0.1638 ps=1.62 w=0.42 l=0.15
X2 c1_q WL0 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.305 as=0.1176 ps=1.12 w=0.84 l=0.3
X3 c1_qb WL0 BLB0 VSS sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.305 as=0.1176 ps=1.12 w=0.84 l=0.3
X4 c1_q c1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.305 as=0.2226 ps=1.37 w=0.84 l=0.15
X5 c1_qb c1_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.305 as=0.2226 ps=1.37 w=0.84 l=0.15
X6 VDD c2_qb c2_q VDD sky130_fd_pr__pfet_01v8_hvt ad=0.1638 pd=1.62 as=0.1638 ps=1.62 w=0.42 l=0.15
X7 c2_q WL1 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.305 as=0.1176 ps=1.12 w=0.84 l=0.3
X8 c2_q c2_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1953 pd=1.305 as=0.3276 ps=2.46 w=0.84 l=0.15
