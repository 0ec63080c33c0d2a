* GATES
* Contacted diffusion 0.29 um, uncontacted stack node 0.21 um, as in the layout plan.
* Each size is a subcircuit of its own with numbers, not parameters: ngspice expands a
* subcircuit with parameters once for every instance, which cost about 36 CPU-s of every
* whole-macro run.
.subckt ctrl_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
.ends

* twice the unit inverter
.subckt ctrl_inv2 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619
.ends

* four times the unit inverter
.subckt ctrl_inv4 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863095 nrs=0.0863095
.ends

* six times the unit inverter
.subckt ctrl_inv6 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.115079 nrs=0.115079
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 nrd=0.0575397 nrs=0.0575397
.ends

* ten times the unit inverter, for the control lines across the columns
.subckt ctrl_inv10 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0.0690476 nrs=0.0690476
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 nrd=0.0345238 nrs=0.0345238
.ends

* series NMOS at twice the unit width, so the pull-down matches the unit inverter
.subckt ctrl_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=2.1 nrd=0.35 nrs=0.25
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=2.1 ps=2.26 nrd=0.25 nrs=0.35
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
.ends

.subckt ctrl_nand3 A B C Y VDD VSS
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.265 pd=3.1 ps=2.94 nrd=0.23 nrs=0.17
XNB M1 B M2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.265 as=0.265 pd=2.94 ps=2.94 nrd=0.17 nrs=0.17
XNC M2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.265 as=0.365 pd=2.94 ps=3.1 nrd=0.17 nrs=0.23
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
.ends

* series PMOS at twice the unit width
.subckt ctrl_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.353 as=0.487 pd=3.78 ps=3.94 nrd=0.13 nrs=0.17
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.353 pd=3.94 ps=3.78 nrd=0.17 nrs=0.13
.ends

* Y = not ((A or B) and C), unit strength
.subckt ctrl_oai21 A B C Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=2.1 nrd=0.35 nrs=0.25
XNB Y B M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=2.1 nrd=0.35 nrs=0.25
XNC M C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=2.1 ps=2.26 nrd=0.25 nrs=0.35
XPA N A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.353 as=0.487 pd=3.78 ps=3.94 nrd=0.13 nrs=0.17
XPB Y B N VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.353 pd=3.94 ps=3.78 nrd=0.17 nrs=0.13
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
.ends

* Static latch, transparent while G is high (GB low). Q and QB are buffered
* so the storage node never sees the load.
.subckt ctrl_latch D G GB Q QB VDD VSS
XTN D G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XTP D GB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XF S SB VDD VSS ctrl_inv
* weak clocked feedback, off while transparent, so the input never fights it
XKN1 S GB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 nrd=0.69 nrs=0.5
XKN2 KN SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42 nrd=0.5 nrs=0.69
XKP1 S G KP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 nrd=0.69 nrs=0.5
XKP2 KP SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42 nrd=0.5 nrs=0.69
XQ SB Q VDD VSS ctrl_inv
XQB S QB VDD VSS ctrl_inv
.ends

* The same latch with Q alone, for the inputs whose complement nothing reads
* (EN, WA and the data): an unused QB buffer switched with every data change.
.subckt ctrl_latchq D G GB Q VDD VSS
XTN D G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XTP D GB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XF S SB VDD VSS ctrl_inv
* weak clocked feedback, off while transparent, so the input never fights it
XKN1 S GB KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 nrd=0.69 nrs=0.5
XKN2 KN SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42 nrd=0.5 nrs=0.69
XKP1 S G KP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 nrd=0.69 nrs=0.5
XKP2 KP SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=1.26 ps=1.42 nrd=0.5 nrs=0.69
XQ SB Q VDD VSS ctrl_inv
.ends

* CONTROL
.subckt zm_ctrl CLK EN WE TM WA A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ PREB WLEN WP SAE LE TML TMW TMF AW VDD VSS

* clock input
XCK0 CLK CLKN VDD VSS ctrl_inv
XCK1 CLKN CLKI VDD VSS ctrl_inv2 $ fans out to the PREB, WLEN, CLKAB and HOLD gates

* Sense delay. CLKB rises once a copy of the cell, on a copy of the wordline
* driver at a fourteenth of a row's load, has pulled a half-size bitline
* through the NAND's threshold, so it follows the wordlines and the cells' read
* current across supply and process. CLKB falls once the copy bitline is
* precharged again and four inverters have passed it on, and stays high while
* WP is, so HOLD waits for the write pulse to end.
XNO1 CLKI PREB CLKAB VDD VSS ctrl_nand2
XSDP SDWL CLKAB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 $ a fourteenth of the 6 um driver
XSDN SDWL CLKAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 $ minimum, it only resets the copy after CLK falls
XSDG VSS SDWL VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.3 ad=0.302 as=0.302 pd=2.66 ps=2.66 nrd=0.279 nrs=0.279 $ with the copy's pass gate, 1.88 um of the 26.88 um on a wordline
CSDW SDWL VSS 1.96f $ a fourteenth of the wordline wire
XSBP SDBL SDWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 $ minimum, it restores about 8 fF in the CLK-low phase
XSBG SDBL SDWL SDBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1176 as=0.1953 pd=1.12 ps=1.305 nrd=0.3452 nrs=0.3452 $ the cell's pass gate
XSBD SDBN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1953 as=0.2226 pd=1.305 ps=1.37 nrd=0.3452 nrs=0.3452 $ and pull-down
CSDB SDBL VSS 3f $ with the gates below, half of a bitline's 17 fF
XSD4 SDBL SD4 VDD VSS ctrl_inv
XSD5 SD4 SD5 VDD VSS ctrl_inv
XSD6 SD5 SD6 VDD VSS ctrl_inv
XSD7 SD6 SD7 VDD VSS ctrl_inv
XSD3 SDBL SD7 WP2 CLKB VDD VSS ctrl_nand3

* Write time. A read ends its wordline at CLKB, and a write about 1 ns later at
* tt, 1.62 V: SW2 rises through a long always-on PMOS, so the written wordline
* stays above VDD/2 for 1.98 ns. The weak cell of the test-mode screen (normal
* trip 50 mV) crosses VDD/2 0.84 ns after its wordline rises; four plain gates
* held the wordline for 0.85 ns, too short for it to finish. SW2 falls through
* its own NMOS, so the chain is reset a gate after CLKB falls. Reads leave it.
XSW1 CLKB WEL SW1 VDD VSS ctrl_nand2
XSWP SWK SW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 nrd=0.69 nrs=0.5
XSWL SW2 VSS SWK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.088 pd=1.42 ps=1.26 nrd=0.69 nrs=0.5 $ l=2: 1.3 ns to SW3's threshold at tt, 1.62 V, 0.63 ns at ff, 1.98 V, 0 C; gate at VSS, so it never switches
XSWN SW2 SW1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XSW3 SW2 SW3 VDD VSS ctrl_inv
XSW4 SW3 WEL SWX VDD VSS ctrl_nand2

* HOLD rises with CLK and falls with CLKB, after every wordline and WP are
* low, so the latched inputs and TMW never move under a live wordline.
XHO1 CLKI CLKB HOLDB VDD VSS ctrl_nor2
XHO2 HOLDB HOLD VDD VSS ctrl_inv2
XLG1 HOLD OPEN VDD VSS ctrl_inv4 $ 24 latches, two clock gates each per phase
XLG2 OPEN OPENB VDD VSS ctrl_inv4 $ same load as OPEN

* input latches
XLEN EN OPEN OPENB ENL VDD VSS ctrl_latchq
XLWE WE OPEN OPENB WEL WELB VDD VSS ctrl_latch
XLTM TM OPEN OPENB TML TMLB VDD VSS ctrl_latch
XLWA WA OPEN OPENB WAL VDD VSS ctrl_latchq
XLA0 A0 OPEN OPENB AL0 ALB0 VDD VSS ctrl_latch
XLA1 A1 OPEN OPENB AL1 ALB1 VDD VSS ctrl_latch
XLA2 A2 OPEN OPENB AL2 ALB2 VDD VSS ctrl_latch
XLA3 A3 OPEN OPENB AL3 ALB3 VDD VSS ctrl_latch
XLD0 D0 OPEN OPENB DL0 VDD VSS ctrl_latchq
XLD1 D1 OPEN OPENB DL1 VDD VSS ctrl_latchq
XLD2 D2 OPEN OPENB DL2 VDD VSS ctrl_latchq
XLD3 D3 OPEN OPENB DL3 VDD VSS ctrl_latchq
XLD4 D4 OPEN OPENB DL4 VDD VSS ctrl_latchq
XLD5 D5 OPEN OPENB DL5 VDD VSS ctrl_latchq
XLD6 D6 OPEN OPENB DL6 VDD VSS ctrl_latchq
XLD7 D7 OPEN OPENB DL7 VDD VSS ctrl_latchq
XLD8 D8 OPEN OPENB DL8 VDD VSS ctrl_latchq
XLD9 D9 OPEN OPENB DL9 VDD VSS ctrl_latchq
XLD10 D10 OPEN OPENB DL10 VDD VSS ctrl_latchq
XLD11 D11 OPEN OPENB DL11 VDD VSS ctrl_latchq
XLD12 D12 OPEN OPENB DL12 VDD VSS ctrl_latchq
XLD13 D13 OPEN OPENB DL13 VDD VSS ctrl_latchq
XLD14 D14 OPEN OPENB DL14 VDD VSS ctrl_latchq
XLD15 D15 OPEN OPENB DL15 VDD VSS ctrl_latchq

* Precharge, off while CLK or CLKB is high with EN. The chain tapers by about four, so that it
* charges less gate and drain of its own than the 48 precharge gates it drives.
XPR1 CLKI CLKB ENL PREN VDD VSS ctrl_oai21
XPR2 PREN PRE1 VDD VSS ctrl_inv
XPR3 PRE1 PRE2 VDD VSS ctrl_inv2
XPR4 PRE2 PREB VDD VSS ctrl_inv6 $ 32 um of precharge PMOS gate across 16 columns

* Wordline enable. It rises only once PREB is high, so the wordline never
* meets the precharge. Normal cycles end it at CLKB, or SWX on writes.
* Test-mode writes hold it until CLK falls, so the static trip decides the
* write, and assisted writes hold it as well, so the boost has the whole
* CLK-high phase.
XWE0 TMW AW HLDB VDD VSS ctrl_nor2
XWE1 CLKB HLDB SWX ALLOW VDD VSS ctrl_nand3
XWE3 CLKI PREB ALLOW WLENB VDD VSS ctrl_nand3
XWE4 WLENB WLEN VDD VSS ctrl_inv4 $ four predecode NANDs and the assist replica, 12.5 um of gate

* Write pulse, 16 write drivers. WP is taken from WLENB, two gates ahead of the wordline, so
* the low bitline is down before the pass gates open. Otherwise the cell fights the held-high
* bitline until it flips, about 0.3 pJ a write at tt. WP also falls 0.14 to 0.21 ns before the
* wordline, and the bitlines hold their levels until it is down.
XWP1 WLENB WELB WPP VDD VSS ctrl_nor2
XWP2 WPP WP2 VDD VSS ctrl_inv4
XWP3 WP2 WP VDD VSS ctrl_inv10 $ 84 um of write-driver gate, the heaviest control load

* sense enable on reads, held until CLKB falls
XSA1 CLKB ENL WELB SAEB VDD VSS ctrl_nand3
XSA2 SAEB SA1 VDD VSS ctrl_inv2
XSA3 SA1 SA2 VDD VSS ctrl_inv4
XSA4 SA2 SAE VDD VSS ctrl_inv10 $ 93 um of foot, isolation and output gates

* Output latch enable. It opens once the sense amplifier has resolved and
* closes when the copy bitline is precharged after CLK falls, four gates
* before SAE and PREB are released.
XLE1 SAE SD1E VDD VSS ctrl_inv
XLE2 SD1E SAED VDD VSS ctrl_inv
XLE5 SAED SD4 LEB VDD VSS ctrl_nand2
XLE6 LEB LE1 VDD VSS ctrl_inv2
XLE7 LE1 LE2 VDD VSS ctrl_inv4
XLE8 LE2 LE VDD VSS ctrl_inv10 $ 43 um of output-latch gate

* test-mode write select
XTW1 TML WEL ENL TMWB VDD VSS ctrl_nand3
XTW2 TMWB TMW VDD VSS ctrl_inv2

* Assisted write select. TM wins: a test-mode write takes the tap and no boost.
XAW1 WAL WEL TMLB AWB VDD VSS ctrl_nand3
XAW2 AWB AW VDD VSS ctrl_inv

* Test-mode stack foot. It follows the TM pin, not the latch, so the stack
* starts settling when TM rises even with CLK parked high and the latches closed.
XTF1 TM TMFB VDD VSS ctrl_inv
XTF2 TMFB TMF VDD VSS ctrl_inv
.ends
