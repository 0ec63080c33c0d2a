* GATES
* One subcircuit for each size, without parameters, as in zm_ctrl.
* Always-on logic: every PMOS is high-threshold. The kit has no high-threshold NMOS. An inverter's
* PMOS is off across the full supply in sleep wherever its input is high, so it is 0.35 um long:
* at 0.15 um the kit's binned models leak up to 100 times more at fs and ff (0.87 nA against under
* 15 pA, 1.98 V, 70 C). The NAND gates keep 0.15 um, because AWAKE low turns one of their PMOS
* on in sleep, and their smaller gates save switching energy on every access.
.subckt sleep_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* minimum PMOS
.subckt sleep_inv_min A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
.ends

* starved 4 um NMOS, for the falling stages of the power-good chain
.subckt sleep_inv_l4 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* weak, long NMOS and a 4 um PMOS, for the header gate
.subckt sleep_inv_hgate A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends

* 1 and 2 um, for the clamp and AWAKE lines
.subckt sleep_inv2 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* B is the gating input and sits next to VSS
.subckt sleep_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0.345238 nrs=0.25
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0.25 nrs=0.345238
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* minimum devices
.subckt sleep_nand2_min A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0882 pd=1.42 ps=1.26 nrd=0.690476 nrs=0.5
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 as=0.1218 pd=1.26 ps=1.42 nrd=0.5 nrs=0.690476
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
.ends

* series PMOS at twice the width
.subckt sleep_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPA M A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.353 as=0.487 pd=3.78 ps=3.94 nrd=0.13 nrs=0.17
XPB Y B M VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.487 as=0.353 pd=3.94 ps=3.78 nrd=0.17 nrs=0.13
.ends

* Input held low while AWAKE is low. The pin only ever reaches these gates, so a pin left
* high in sleep has no path into VDDP.
* Minimum gates: every access charges their nodes and the input latch behind them from VDD.
.subckt sleep_force PIN AWAKE OUT VDD VSS
XG PIN AWAKE OUTB VDD VSS sleep_nand2_min
XI OUTB OUT VDD VSS sleep_inv_min
.ends

* SLEEP
.subckt zm_sleep SLEEP CLK EN WE TM WA A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CLKP ENP WEP TMP WAP AP0 AP1 AP2 AP3
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AWAKE VDDP VDD VSS

* SLEEP buffer
XSI SLEEP SLEEPB VDD VSS sleep_inv
* Weak, long pull-down so the header gate falls over a few ns on wake and the inrush
* into VDDP stays near the periphery's own peak current.
XSD SLEEPB HGATE VDD VSS sleep_inv_hgate

* HEADER
* hvt at l = 0.25 um, where the off-current is the drain junction's in both of the kit's model
* sets; at 0.15 um the binned set's fs channel leaks 50 times more. 96 fingers of 5 um hold
* VDDP within 30 mV of VDD during a read at ss (72 fingers gave 30.7 mV).
XH VDDP HGATE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=480 l=0.25 nf=96 ad=69.6 as=71.05 pd=507.84 ps=513.13 nrd=0.0006 nrs=0.0006

* VDDP DISCHARGE
* Pulls the collapsed periphery to VSS in sleep, so every VDDP node has a defined level and
* wake always starts from 0 V. Long channel keeps its off-current small while awake.
XDIS VDDP HGATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* DECOUPLING ON VDDP
* NMOS gate capacitors, about 5 pF in all, for the fast edges of an access that the header
* alone would pass as droop
XC1 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC2 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC3 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC4 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC5 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC6 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC7 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
XC8 VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145

* POWER GOOD
* NOTGOOD is high while SLEEP is high or VDDP is below about half of VDD; awake, the VDDP
* input's PMOS sees only the header drop and stays off. AWAKE rises only after NOTGOOD has
* also passed a slow chain, so the clamps and the isolation hold until the periphery's
* logic has settled from its power-up state, to keep a stray wordline on wake off the cells.
* The chain's falling stages are starved long NMOS; its rising stages are fast.
XPG VDDP SLEEPB NOTGOOD VDD VSS sleep_nand2
XPD1 NOTGOOD PD1 VDD VSS sleep_inv
XPD2 PD1 PD2 VDD VSS sleep_inv_l4
XPD3 PD2 PD3 VDD VSS sleep_inv
XPD4 PD3 PD4 VDD VSS sleep_inv_l4
XAWN NOTGOOD PD4 GOOD VDD VSS sleep_nor2
XAWC GOOD CLAMP VDD VSS sleep_inv2 $ 16 clamp gates
XAWA CLAMP AWAKE VDD VSS sleep_inv2 $ 25 input gates and 48 output isolation gates

* WORDLINE CLAMPS
* The drivers lose their supply in sleep. 2 um holds a wordline under 0.1 V against a driver
* that the periphery's power-up state turns on while VDDP ramps.
XWC0 WL0 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC1 WL1 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC2 WL2 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC3 WL3 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC4 WL4 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC5 WL5 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC6 WL6 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC7 WL7 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC8 WL8 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC9 WL9 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC10 WL10 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC11 WL11 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC12 WL12 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC13 WL13 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC14 WL14 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XWC15 WL15 CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* INPUT ISOLATION
XFCLK CLK AWAKE CLKP VDD VSS sleep_force
XFEN EN AWAKE ENP VDD VSS sleep_force
XFWE WE AWAKE WEP VDD VSS sleep_force
XFTM TM AWAKE TMP VDD VSS sleep_force
XFWA WA AWAKE WAP VDD VSS sleep_force
XFA0 A0 AWAKE AP0 VDD VSS sleep_force
XFA1 A1 AWAKE AP1 VDD VSS sleep_force
XFA2 A2 AWAKE AP2 VDD VSS sleep_force
XFA3 A3 AWAKE AP3 VDD VSS sleep_force
XFD0 D0 AWAKE DP0 VDD VSS sleep_force
XFD1 D1 AWAKE DP1 VDD VSS sleep_force
XFD2 D2 AWAKE DP2 VDD VSS sleep_force
XFD3 D3 AWAKE DP3 VDD VSS sleep_force
XFD4 D4 AWAKE DP4 VDD VSS sleep_force
XFD5 D5 AWAKE DP5 VDD VSS sleep_force
XFD6 D6 AWAKE DP6 VDD VSS sleep_force
XFD7 D7 AWAKE DP7 VDD VSS sleep_force
XFD8 D8 AWAKE DP8 VDD VSS sleep_force
XFD9 D9 AWAKE DP9 VDD VSS sleep_force
XFD10 D10 AWAKE DP10 VDD VSS sleep_force
XFD11 D11 AWAKE DP11 VDD VSS sleep_force
XFD12 D12 AWAKE DP12 VDD VSS sleep_force
XFD13 D13 AWAKE DP13 VDD VSS sleep_force
XFD14 D14 AWAKE DP14 VDD VSS sleep_force
XFD15 D15 AWAKE DP15 VDD VSS sleep_force
.ends
