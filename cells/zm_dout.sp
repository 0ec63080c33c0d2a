* GATES
* One subcircuit for each size, without parameters, as in zm_ctrl.
* Same always-on NAND as zm_sleep's, kept here so the block stands alone in a column slice
* B is the gating input and sits next to VSS
.subckt dout_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0.345238 nrs=0.25
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0.25 nrs=0.345238
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* minimum devices
.subckt dout_nand2_min A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.690476 nrs=0.5
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.690476
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
.ends

.subckt zm_dout SO SOB LE AWAKE Q VDD VSS
* Always-on: the latch keeps Q through sleep, so every PMOS is high-threshold, and SO, SOB
* and LE reach the latch through NAND gates with AWAKE.

* ISOLATION
* SOI and SOBI are SO and SOB once the sense amplifier has resolved, and both are high
* while AWAKE is low. Before SAE they are both low, which the closed latch ignores.
XIS1 SOB AWAKE SOI VDD VSS dout_nand2_min $ two stack gates, and it toggles on every read
XIS2 SO AWAKE SOBI VDD VSS dout_nand2_min
* LEB is high while AWAKE is low. LE itself falls with VDDP in sleep, which is the latch's
* closed state, so the devices it drives need no isolation of their own.
XIS3 LE AWAKE LEB VDD VSS dout_nand2_min $ four stack gates

* INPUT STAGES, X = not SOI and XB = not SOBI while LE is high
* Both inputs see the same gate load. The PMOS are 0.5 um: LE stays high for about 5 ns, and
* LEB and SOI toggle on every read.
XIAP1 PA SOI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XIAP2 X LEB PA VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIAN2 X LE NA VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIAN1 NA SOI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XIBP1 PB SOBI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58
XIBP2 XB LEB PB VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIBN2 XB LE NB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.105 pd=1.58 ps=1.42 nrd=0.58 nrs=0.42
XIBN1 NB SOBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.105 as=0.145 pd=1.42 ps=1.58 nrd=0.42 nrs=0.58

* KEEPERS, X and XB cross-coupled while LE is low
* minimum width, they only hold the pair and are off while the input stages write it
XKAP1 PK XB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKAP2 X LE PK VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKAN2 X LEB NK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKAN1 NK XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKBP1 PKB X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905
XKBP2 XB LE PKB VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKBN2 XB LEB NKB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.6905 nrs=0.5
XKBN1 NKB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.6905

* Q DRIVER
* Drives a kit inv_1 and about 10 fF of wire. The hvt pull-up is three times the NMOS to rise
* about as fast as the fall. It is kept small, because X and Q swing on every read that changes
* the bit and access has time to spare. At l = 0.25 um the pull-up would leak less under the
* binned models at fs, but X would carry more gate.
XQN Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XQP Q X VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
.ends
