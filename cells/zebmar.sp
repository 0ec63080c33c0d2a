* Typed out by cells/zebmar.py; edit that script, not this file.
.subckt zebmar CLK EN WE TM WA A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS SLEEP

* SLEEP, header and isolation; the periphery runs from VDDP
XSLP SLEEP CLK EN WE TM WA A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CLKP ENP WEP TMP WAP AP0 AP1 AP2 AP3
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ AWAKE VDDP VDD VSS zm_sleep

* CONTROL
XCTRL CLKP ENP WEP TMP WAP AP0 AP1 AP2 AP3 DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15
+ AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ PREB WLEN WP SAE LE TML TMW TMF AW VDDP VSS zm_ctrl

* ROWS
XDEC AL0 AL1 AL2 AL3 ALB0 ALB1 ALB2 ALB3 WLEN
+ SEL0B SEL1B SEL2B SEL3B SEL4B SEL5B SEL6B SEL7B SEL8B SEL9B SEL10B SEL11B SEL12B SEL13B SEL14B SEL15B VDDP VSS zm_rowdec
XVWL TMF TMW AW WLEN VWL VDDP VSS zm_vwl c_replica=13.72f
* the drivers' n-well stays on VDD, reverse biased when VWL is at the tap or collapsed
XWL0 SEL0B VWL WL0 VDD VSS zm_wldrv
XWL1 SEL1B VWL WL1 VDD VSS zm_wldrv
XWL2 SEL2B VWL WL2 VDD VSS zm_wldrv
XWL3 SEL3B VWL WL3 VDD VSS zm_wldrv
XWL4 SEL4B VWL WL4 VDD VSS zm_wldrv
XWL5 SEL5B VWL WL5 VDD VSS zm_wldrv
XWL6 SEL6B VWL WL6 VDD VSS zm_wldrv
XWL7 SEL7B VWL WL7 VDD VSS zm_wldrv
XWL8 SEL8B VWL WL8 VDD VSS zm_wldrv
XWL9 SEL9B VWL WL9 VDD VSS zm_wldrv
XWL10 SEL10B VWL WL10 VDD VSS zm_wldrv
XWL11 SEL11B VWL WL11 VDD VSS zm_wldrv
XWL12 SEL12B VWL WL12 VDD VSS zm_wldrv
XWL13 SEL13B VWL WL13 VDD VSS zm_wldrv
XWL14 SEL14B VWL WL14 VDD VSS zm_wldrv
XWL15 SEL15B VWL WL15 VDD VSS zm_wldrv

* ARRAY
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS zm_array

* COLUMNS
XPRE0 BL0 BLB0 PREB VDDP zm_pre
XWD0 DL0 WP BL0 BLB0 VDDP VSS zm_wdrv
XSA0 BL0 BLB0 SAE SO0 SOB0 VDDP VSS zm_sa
XDO0 SO0 SOB0 LE AWAKE Q0 VDD VSS zm_dout
XPRE1 BL1 BLB1 PREB VDDP zm_pre
XWD1 DL1 WP BL1 BLB1 VDDP VSS zm_wdrv
XSA1 BL1 BLB1 SAE SO1 SOB1 VDDP VSS zm_sa
XDO1 SO1 SOB1 LE AWAKE Q1 VDD VSS zm_dout
XPRE2 BL2 BLB2 PREB VDDP zm_pre
XWD2 DL2 WP BL2 BLB2 VDDP VSS zm_wdrv
XSA2 BL2 BLB2 SAE SO2 SOB2 VDDP VSS zm_sa
XDO2 SO2 SOB2 LE AWAKE Q2 VDD VSS zm_dout
XPRE3 BL3 BLB3 PREB VDDP zm_pre
XWD3 DL3 WP BL3 BLB3 VDDP VSS zm_wdrv
XSA3 BL3 BLB3 SAE SO3 SOB3 VDDP VSS zm_sa
XDO3 SO3 SOB3 LE AWAKE Q3 VDD VSS zm_dout
XPRE4 BL4 BLB4 PREB VDDP zm_pre
XWD4 DL4 WP BL4 BLB4 VDDP VSS zm_wdrv
XSA4 BL4 BLB4 SAE SO4 SOB4 VDDP VSS zm_sa
XDO4 SO4 SOB4 LE AWAKE Q4 VDD VSS zm_dout
XPRE5 BL5 BLB5 PREB VDDP zm_pre
XWD5 DL5 WP BL5 BLB5 VDDP VSS zm_wdrv
XSA5 BL5 BLB5 SAE SO5 SOB5 VDDP VSS zm_sa
XDO5 SO5 SOB5 LE AWAKE Q5 VDD VSS zm_dout
XPRE6 BL6 BLB6 PREB VDDP zm_pre
XWD6 DL6 WP BL6 BLB6 VDDP VSS zm_wdrv
XSA6 BL6 BLB6 SAE SO6 SOB6 VDDP VSS zm_sa
XDO6 SO6 SOB6 LE AWAKE Q6 VDD VSS zm_dout
XPRE7 BL7 BLB7 PREB VDDP zm_pre
XWD7 DL7 WP BL7 BLB7 VDDP VSS zm_wdrv
XSA7 BL7 BLB7 SAE SO7 SOB7 VDDP VSS zm_sa
XDO7 SO7 SOB7 LE AWAKE Q7 VDD VSS zm_dout
XPRE8 BL8 BLB8 PREB VDDP zm_pre
XWD8 DL8 WP BL8 BLB8 VDDP VSS zm_wdrv
XSA8 BL8 BLB8 SAE SO8 SOB8 VDDP VSS zm_sa
XDO8 SO8 SOB8 LE AWAKE Q8 VDD VSS zm_dout
XPRE9 BL9 BLB9 PREB VDDP zm_pre
XWD9 DL9 WP BL9 BLB9 VDDP VSS zm_wdrv
XSA9 BL9 BLB9 SAE SO9 SOB9 VDDP VSS zm_sa
XDO9 SO9 SOB9 LE AWAKE Q9 VDD VSS zm_dout
XPRE10 BL10 BLB10 PREB VDDP zm_pre
XWD10 DL10 WP BL10 BLB10 VDDP VSS zm_wdrv
XSA10 BL10 BLB10 SAE SO10 SOB10 VDDP VSS zm_sa
XDO10 SO10 SOB10 LE AWAKE Q10 VDD VSS zm_dout
XPRE11 BL11 BLB11 PREB VDDP zm_pre
XWD11 DL11 WP BL11 BLB11 VDDP VSS zm_wdrv
XSA11 BL11 BLB11 SAE SO11 SOB11 VDDP VSS zm_sa
XDO11 SO11 SOB11 LE AWAKE Q11 VDD VSS zm_dout
XPRE12 BL12 BLB12 PREB VDDP zm_pre
XWD12 DL12 WP BL12 BLB12 VDDP VSS zm_wdrv
XSA12 BL12 BLB12 SAE SO12 SOB12 VDDP VSS zm_sa
XDO12 SO12 SOB12 LE AWAKE Q12 VDD VSS zm_dout
XPRE13 BL13 BLB13 PREB VDDP zm_pre
XWD13 DL13 WP BL13 BLB13 VDDP VSS zm_wdrv
XSA13 BL13 BLB13 SAE SO13 SOB13 VDDP VSS zm_sa
XDO13 SO13 SOB13 LE AWAKE Q13 VDD VSS zm_dout
XPRE14 BL14 BLB14 PREB VDDP zm_pre
XWD14 DL14 WP BL14 BLB14 VDDP VSS zm_wdrv
XSA14 BL14 BLB14 SAE SO14 SOB14 VDDP VSS zm_sa
XDO14 SO14 SOB14 LE AWAKE Q14 VDD VSS zm_dout
XPRE15 BL15 BLB15 PREB VDDP zm_pre
XWD15 DL15 WP BL15 BLB15 VDDP VSS zm_wdrv
XSA15 BL15 BLB15 SAE SO15 SOB15 VDDP VSS zm_sa
XDO15 SO15 SOB15 LE AWAKE Q15 VDD VSS zm_dout

* CONTROL WIRES
CWPREB PREB VSS 8.928f
CWWP WP VSS 8.928f
CWSAE SAE VSS 8.928f
CWLE LE VSS 8.928f
CWVWL VWL VSS 8.928f
CWWLEN WLEN VSS 8.928f
.ends
