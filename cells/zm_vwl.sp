* GATES
* One subcircuit for each size, without parameters, as in zm_ctrl.
.subckt vwl_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* 4 and 8 um, for the boost plate
.subckt vwl_inv10 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
.ends

* series NMOS at twice the unit width
.subckt vwl_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0.345238 nrs=0.25
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0.25 nrs=0.345238
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* three times the unit NAND, for the plate driver
.subckt vwl_nand2_x3 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.5292 pd=5.62 ps=5.46 nrd=0.115079 nrs=0.0833333
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.5292 as=0.7308 pd=5.46 ps=5.62 nrd=0.0833333 nrs=0.115079
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.115079 nrs=0.115079
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.115079 nrs=0.115079
.ends

.subckt vwl_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.353 as=0.487 pd=3.78 ps=3.94 nrd=0.13 nrs=0.17
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.353 pd=3.94 ps=3.78 nrd=0.17 nrs=0.13
.ends

.subckt zm_vwl TM TMW AW WLEN VWL VDD VSS c_replica=13.7f

* TEST-MODE STACK
* Five equal diodes share VDD - V(FOOT), so TAP sits VDD/5 below VDD at every corner.
* Each PMOS has its own n-well tied to its source to avoid body effect.
* Fingers of 3 um, because wider fingers fall in a bin with half the current.
* 2.7 uA at sf, 1.62 V, 0 C, the slowest PMOS case: the tap's small-signal conductance must
* bring it back within 0.2 us after a wordline takes its 140 fC (drawn wordline, extracted);
* 54 fingers gave 2.0 uA and 0.204 us. w l = 76 um2 puts the tap's mismatch under 1 mV.
XS1 VDD TAP TAP VDD sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=72 ad=31.32 as=32.19 pd=236.88 ps=243.46 nrd=0.0018 nrs=0.0018
XS2 TAP N2 N2 TAP sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=72 ad=31.32 as=32.19 pd=236.88 ps=243.46 nrd=0.0018 nrs=0.0018
XS3 N2 N3 N3 N2 sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=72 ad=31.32 as=32.19 pd=236.88 ps=243.46 nrd=0.0018 nrs=0.0018
XS4 N3 N4 N4 N3 sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=72 ad=31.32 as=32.19 pd=236.88 ps=243.46 nrd=0.0018 nrs=0.0018
XS5 N4 FOOT FOOT N4 sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=72 ad=31.32 as=32.19 pd=236.88 ps=243.46 nrd=0.0018 nrs=0.0018
XF FOOT TM VSS VSS sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 nrd=0.0107 nrs=0.0107 $ FOOT stays near VSS at the 1.04 mA of fs, 1.98 V, 70 C

* RESERVOIR
* NMOS gate capacitors, 0.62 pF each and 6.2 pF in all, for a droop near 10 mV a
* write against 20 mV allowed. Short 4 um channels keep the channel RC near 50 ps,
* so the charge is there within a wordline edge.
XC1 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC2 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC3 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC4 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC5 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC6 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC7 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC8 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC9 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC10 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* GATE SUPPLY
* The rail-select gates run from VG. It is VDD, and follows VWL while the assist holds the
* rail, so the header and the tap switch keep their gates at VWL when the boost lifts VWL
* above VDD. Wells at VG, which is never below either source.
XGA VG VGON VDD VG sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 $ twice the header gate's pull-up, so VG holds while HOFF rises
XGB VG VGSELB VWL VG sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ VG follows the kick within tens of ps
XGIN VGON VGSELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XGIP VGON VGSELB VG VG sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* RAIL SELECT
* Cross-coupled NANDs give break-before-make: the tap switch closes only after
* the header gate HOFF is high, and the header opens only after SWB is high.
* Overlap would dump VDD charge onto the tap. AHOLDB low also holds the header off.
XIN TMWB TMW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XIP TMWB TMW VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ minimum inverter, two gate loads

XSWNA SWB TMW SWM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0.3452 nrs=0.25 $ drives the 8 um switch gate
XSWNB SWM HOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0.25 nrs=0.3452
XSWPA SWB TMW VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
XSWPB SWB HOFF VG VG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

XHDNA HOFF TMWB HDM VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.5292 pd=5.62 ps=5.46 nrd=0.1151 nrs=0.0833 $ three in series, as strong as the two at 1.68 um
XHDNB HDM SWB HDN VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.5292 as=0.5292 pd=5.46 ps=5.46 nrd=0.0833 nrs=0.0833
XHDNC HDN AHOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.5292 as=0.7308 pd=5.46 ps=5.62 nrd=0.0833 nrs=0.1151
XHDPA HOFF TMWB VG VG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
XHDPB HOFF SWB VG VG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
XHDPC HOFF AHOLDB VG VG sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863 $ turns the header off within the replica's margin at ss, 1.2 V

* RAIL SWITCHES
XH VWL HOFF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 $ rail dips about 0.1 V on a read edge and the wordline still ends at VDD
XT VWL SWB TAP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 $ PMOS because the tap is 0.3 V under VDD

* ASSIST TIMING
* A replica row tells when the selected wordline is up: the WLEN predecode NAND, PA line driver
* and row NAND as in zm_rowdec, a driver of half the width and half a wordline (half the pass
* gates and half the extracted wire), so it rises with the real one at every corner and supply
* for half the energy.
XRNA RPAB WLEN RN2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.315 pd=3.58 ps=3.42 nrd=0.1933 nrs=0.14
XRNB RN2 AW RN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.315 pd=3.42 ps=3.42 nrd=0.14 nrs=0.14
XRNC RN1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.315 as=0.435 pd=3.42 ps=3.58 nrd=0.14 nrs=0.1933
XRPA RPAB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XRPB RPAB AW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XRIN RPA RPAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XRIP RPA RPAB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* the gates of the three other row NANDs on a PA line
XRLN VSS RPA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
XRLP VDD RPA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
XRSA RSELB RPA RS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 nrd=0.29 nrs=0.21
XRSB RS1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58 nrd=0.21 nrs=0.29
XRSP RSELB RPA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XRSQ RSELB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XRDP RWL RSELB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
XRDN RWL RSELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* sixteen pass gates with their channels formed, so the replica is never lighter than half a row
XRG VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.3 nf=16 ad=1.88 as=3.12 pd=17.92 ps=20.88 nrd=0.0216 nrs=0.0216
CRW RWL VSS {c_replica}

* D1 rises with the replica wordline, D5 four gate pairs later
XDT RWL RUPB VDD VSS vwl_inv
XD1 RUPB D1 VDD VSS vwl_inv
XD2A D1 D2B VDD VSS vwl_inv
XD2B D2B D2 VDD VSS vwl_inv
XD3A D2 D3B VDD VSS vwl_inv
XD3B D3B D3 VDD VSS vwl_inv
XD4A D3 D4B VDD VSS vwl_inv
XD4B D4B D4 VDD VSS vwl_inv
XD5A D4 D5B VDD VSS vwl_inv
XD5B D5B D5 VDD VSS vwl_inv

* Header off from D1 to D5 falling. The replica only runs on assisted writes, so D1 and D5
* need no AW. VG follows VWL only once HOFF is seen high, so its gate charge comes from VDD and
* not from the rail. The plate rises one gate after VGSELB falls and falls at D3 falling,
* before the header comes back. In a test-mode write HOFF is high too, but AW and the replica are off.
XHL D1 D5 AHOLDB VDD VSS vwl_nor2
XHU1 HOFF HUB VDD VSS vwl_inv
XHU2 HUB HUP VDD VSS vwl_inv
XVS HUP AW VGSELB VDD VSS vwl_nand2
XBS1 D3 HUP BSTB VDD VSS vwl_nand2_x3
XBS2 BSTB PLATE VDD VSS vwl_inv10 $ the plate edge is the kick: 8 um swings it in 0.34 ns, 10 to 90%, at fs, 1.2 V, 0 C (the run of doc/assist.png)

* BOOST CAPACITOR
* The kick is VDD times Cb over Cb plus the rail, the selected wordline and the 16 drivers.
XCB PLATE VWL sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends
