.subckt zm_dout SO SOB LE Q VDD VSS
* LOCAL LEB
* minimum inverter, loads four stack gates
XLBN LEB LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XLBP LEB LE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* INPUT STAGES, X = not SO and XB = not SOB while LE is high
* both inputs see the same gate load
XIAP1 PA SO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XIAP2 X LEB PA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XIAN2 X LE NA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIAN1 NA SO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XIBP1 PB SOB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XIBP2 XB LEB PB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XIBN2 XB LE NB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIBN1 NB SOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58

* KEEPERS, X and XB cross-coupled while LE is low
* minimum width, they only hold the pair and are off while the input stages write it
XKAP1 PK XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKAP2 X LE PK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKAN2 X LEB NK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKAN1 NK XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKBP1 PKB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKBP2 XB LE PKB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKBN2 XB LEB NKB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKBN1 NKB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905

* Q DRIVER
* drives a kit inv_1 and about 10 fF of wire, LE to Q within 0.36 ns at ss
XQN Q X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XQP Q X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends
