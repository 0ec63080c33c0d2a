.subckt zm_vwl TM TMW VWL VDD VSS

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

* RAIL SELECT
* Cross-coupled NANDs give break-before-make: the tap switch closes only after
* the header gate HOFF is high, and the header opens only after SWB is high.
* Overlap would dump VDD charge onto the tap.
XIN TMWB TMW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XIP TMWB TMW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ minimum inverter, two gate loads

XSWNA SWB TMW SWM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1764 pd=2.26 ps=2.1 nrd=0.3452 nrs=0.25 $ drives the 8 um switch gate
XSWNB SWM HOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1764 as=0.2436 pd=2.1 ps=2.26 nrd=0.25 nrs=0.3452
XSWPA SWB TMW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
XSWPB SWB HOFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452

XHDNA HOFF TMWB HDM VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.3528 pd=3.94 ps=3.78 nrd=0.1726 nrs=0.125 $ twice as wide, drives the 16 um header gate
XHDNB HDM SWB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.3528 as=0.4872 pd=3.78 ps=3.94 nrd=0.125 nrs=0.1726
XHDPA HOFF TMWB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726
XHDPB HOFF SWB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726

* RAIL SWITCHES
XH VWL HOFF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 $ rail dips about 0.1 V on a read edge and the wordline still ends at VDD
XT VWL SWB TAP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 $ PMOS because the tap is 0.3 V under VDD
.ends
