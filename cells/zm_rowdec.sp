* GATES
* predecoder NAND, drives one inverter only, so 1 um throughout
.subckt zm_rowdec_nand2 A B Y VDD VSS
XN2 Y A NS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XN1 NS B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

* predecode line driver, loads four row NANDs (10 um of gate) and their wire
.subckt zm_rowdec_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* row NAND, WLEN (A) arrives last and sits next to the output
* the 1.5 um stack pulls SELB low into the wordline driver (6 um and 2 um of gate); row wordline_delay holds SELB to WL
.subckt zm_rowdec_nand3 A B C Y VDD VSS
XN3 Y A N2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.315 pd=3.58 ps=3.42 nrd=0.1933 nrs=0.14
XN2 N2 B N1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.315 pd=3.42 ps=3.42 nrd=0.14 nrs=0.14
XN1 N1 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.435 pd=3.42 ps=3.58 nrd=0.14 nrs=0.1933
* the pull-ups only end the wordline pulse, so 1 um
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends

.subckt zm_rowdec A0 A1 A2 A3 A0B A1B A2B A3B WLEN SEL0B SEL1B SEL2B SEL3B SEL4B SEL5B SEL6B SEL7B
+ SEL8B SEL9B SEL10B SEL11B SEL12B SEL13B SEL14B SEL15B VDD VSS
* PREDECODE A1 A0
XNA0 A1B A0B PA0B VDD VSS zm_rowdec_nand2
XNA1 A1B A0 PA1B VDD VSS zm_rowdec_nand2
XNA2 A1 A0B PA2B VDD VSS zm_rowdec_nand2
XNA3 A1 A0 PA3B VDD VSS zm_rowdec_nand2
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
XR0 WLEN PB0 PA0 SEL0B VDD VSS zm_rowdec_nand3
XR1 WLEN PB0 PA1 SEL1B VDD VSS zm_rowdec_nand3
XR2 WLEN PB0 PA2 SEL2B VDD VSS zm_rowdec_nand3
XR3 WLEN PB0 PA3 SEL3B VDD VSS zm_rowdec_nand3
XR4 WLEN PB1 PA0 SEL4B VDD VSS zm_rowdec_nand3
XR5 WLEN PB1 PA1 SEL5B VDD VSS zm_rowdec_nand3
XR6 WLEN PB1 PA2 SEL6B VDD VSS zm_rowdec_nand3
XR7 WLEN PB1 PA3 SEL7B VDD VSS zm_rowdec_nand3
XR8 WLEN PB2 PA0 SEL8B VDD VSS zm_rowdec_nand3
XR9 WLEN PB2 PA1 SEL9B VDD VSS zm_rowdec_nand3
XR10 WLEN PB2 PA2 SEL10B VDD VSS zm_rowdec_nand3
XR11 WLEN PB2 PA3 SEL11B VDD VSS zm_rowdec_nand3
XR12 WLEN PB3 PA0 SEL12B VDD VSS zm_rowdec_nand3
XR13 WLEN PB3 PA1 SEL13B VDD VSS zm_rowdec_nand3
XR14 WLEN PB3 PA2 SEL14B VDD VSS zm_rowdec_nand3
XR15 WLEN PB3 PA3 SEL15B VDD VSS zm_rowdec_nand3
.ends
