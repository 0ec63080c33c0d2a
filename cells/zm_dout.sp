* GATES
* Same always-on gates as zm_sleep's, kept here so the block stands alone in a column slice
.subckt dout_inv A Y VDD VSS wn=0.42 wp=0.84 lnmos=0.35
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnmos} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nrd={0.29/wn} nrs={0.29/wn}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nrd={0.29/wp} nrs={0.29/wp}
.ends

* B is the gating input and sits next to VSS
.subckt dout_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.176 pd=2.26 ps=2.1 nrd=0.35 nrs=0.25
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.176 as=0.244 pd=2.1 ps=2.26 nrd=0.25 nrs=0.35
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
.ends

.subckt zm_dout SO SOB LE AWAKE Q VDD VSS
* Always-on: the latch keeps Q through sleep, so every PMOS is high-threshold and every
* input from the periphery passes a NAND with AWAKE.

* ISOLATION
* SOI and SOBI are SO and SOB once the sense amplifier has resolved, and both are high
* while AWAKE is low. Before SAE they are both low, which the closed latch ignores.
XIS1 SOB AWAKE SOI VDD VSS dout_nand2
XIS2 SO AWAKE SOBI VDD VSS dout_nand2
* LEB is high, the latch closed, while AWAKE is low
XIS3 LE AWAKE LEB VDD VSS dout_nand2
XLEL LEB LEL VDD VSS dout_inv wn=0.5 wp=1 $ loads four stack gates

* INPUT STAGES, X = not SOI and XB = not SOBI while LEL is high
* both inputs see the same gate load
XIAP1 PA SOI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XIAP2 X LEB PA VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XIAN2 X LEL NA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIAN1 NA SOI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XIBP1 PB SOBI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XIBP2 XB LEB PB VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XIBN2 XB LEL NB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIBN1 NB SOBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58

* KEEPERS, X and XB cross-coupled while LEL is low
* minimum width, they only hold the pair and are off while the input stages write it
XKAP1 PK XB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKAP2 X LEL PK VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKAN2 X LEB NK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKAN1 NK XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKBP1 PKB X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKBP2 XB LEL PKB VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKBN2 XB LEB NKB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKBN1 NKB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905

* Q DRIVER
* Drives a kit inv_1 and about 10 fF of wire. The hvt pull-up is l = 0.25 um, where the binned
* models' fs leak is the junction's, and 4 um wide to rise about as fast as the fall.
XQN Q X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XQP Q X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends
