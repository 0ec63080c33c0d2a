* GATES
* A3 A2 predecode NAND, drives one inverter only, so 1 um throughout
.subckt zm_rowdec_nand2 A B Y VDD VSS
XN2 Y A NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XN1 NS B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

* predecode line driver, loads four row NANDs (8 um of gate) and their wire
.subckt zm_rowdec_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* A1 A0 predecode NAND with WLEN, which arrives last and sits next to the output
.subckt zm_rowdec_nand3 A B C Y VDD VSS
XN3 Y A N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.315 pd=3.58 ps=3.42 nrd=0.1933 nrs=0.14
XN2 N2 B N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.315 pd=3.42 ps=3.42 nrd=0.14 nrs=0.14
XN1 N1 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.435 pd=3.42 ps=3.58 nrd=0.14 nrs=0.1933
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

* row NAND, the PA pulse (A) arrives last and sits next to the output
* two 1 um NMOS pull SELB low into the wordline driver (6 um and 2 um of gate) as fast as three
* of 1.5 um would; row wordline_delay holds SELB to WL
.subckt zm_rowdec_nand2r A B Y VDD VSS
XN2 Y A NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XN1 NS B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
* the pull-ups only end the wordline pulse, so 1 um
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

.subckt zm_rowdec A0 A1 A2 A3 A0B A1B A2B A3B WLEN SEL0B SEL1B SEL2B SEL3B SEL4B SEL5B SEL6B SEL7B
+ SEL8B SEL9B SEL10B SEL11B SEL12B SEL13B SEL14B SEL15B VDD VSS
* PREDECODE A1 A0
* WLEN enters here and not in the 16 row NANDs: it then drives four gates instead of sixteen, and
* the PA lines stay low between accesses, so A0 and A1 moving no longer swing them.
XNA0 WLEN A1B A0B PA0B VDD VSS zm_rowdec_nand3
XNA1 WLEN A1B A0 PA1B VDD VSS zm_rowdec_nand3
XNA2 WLEN A1 A0B PA2B VDD VSS zm_rowdec_nand3
XNA3 WLEN A1 A0 PA3B VDD VSS zm_rowdec_nand3
XIA0 PA0B PA0 VDD VSS zm_rowdec_inv
XIA1 PA1B PA1 VDD VSS zm_rowdec_inv
XIA2 PA2B PA2 VDD VSS zm_rowdec_inv
XIA3 PA3B PA3 VDD VSS zm_rowdec_inv

* PREDECODE A3 A2
XNB0 A3B A2B PB0B VDD VSS zm_rowdec_nand2
XNB1 A3B A2 PB1B VDD VSS zm_rowdec_nand2
XNB2 A3 A2B PB2B VDD VSS zm_rowdec_nand2
XNB3 A3 A2 PB3B VDD VSS zm_rowdec_nand2
XIB0 PB0B PB0 VDD VSS zm_rowdec_inv
XIB1 PB1B PB1 VDD VSS zm_rowdec_inv
XIB2 PB2B PB2 VDD VSS zm_rowdec_inv
XIB3 PB3B PB3 VDD VSS zm_rowdec_inv

* ROW SELECTS
XR0 PA0 PB0 SEL0B VDD VSS zm_rowdec_nand2r
XR1 PA1 PB0 SEL1B VDD VSS zm_rowdec_nand2r
XR2 PA2 PB0 SEL2B VDD VSS zm_rowdec_nand2r
XR3 PA3 PB0 SEL3B VDD VSS zm_rowdec_nand2r
XR4 PA0 PB1 SEL4B VDD VSS zm_rowdec_nand2r
XR5 PA1 PB1 SEL5B VDD VSS zm_rowdec_nand2r
XR6 PA2 PB1 SEL6B VDD VSS zm_rowdec_nand2r
XR7 PA3 PB1 SEL7B VDD VSS zm_rowdec_nand2r
XR8 PA0 PB2 SEL8B VDD VSS zm_rowdec_nand2r
XR9 PA1 PB2 SEL9B VDD VSS zm_rowdec_nand2r
XR10 PA2 PB2 SEL10B VDD VSS zm_rowdec_nand2r
XR11 PA3 PB2 SEL11B VDD VSS zm_rowdec_nand2r
XR12 PA0 PB3 SEL12B VDD VSS zm_rowdec_nand2r
XR13 PA1 PB3 SEL13B VDD VSS zm_rowdec_nand2r
XR14 PA2 PB3 SEL14B VDD VSS zm_rowdec_nand2r
XR15 PA3 PB3 SEL15B VDD VSS zm_rowdec_nand2r
.ends
