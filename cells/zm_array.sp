* Typed out by cells/zm_array.py; edit that script, not this file.
.subckt zm_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* CELLS
X0_0 BL0 BLB0 WL0 VDD VSS zm_cell
X0_1 BL1 BLB1 WL0 VDD VSS zm_cell
X0_2 BL2 BLB2 WL0 VDD VSS zm_cell
X0_3 BL3 BLB3 WL0 VDD VSS zm_cell
X0_4 BL4 BLB4 WL0 VDD VSS zm_cell
X0_5 BL5 BLB5 WL0 VDD VSS zm_cell
X0_6 BL6 BLB6 WL0 VDD VSS zm_cell
X0_7 BL7 BLB7 WL0 VDD VSS zm_cell
X0_8 BL8 BLB8 WL0 VDD VSS zm_cell
X0_9 BL9 BLB9 WL0 VDD VSS zm_cell
X0_10 BL10 BLB10 WL0 VDD VSS zm_cell
X0_11 BL11 BLB11 WL0 VDD VSS zm_cell
X0_12 BL12 BLB12 WL0 VDD VSS zm_cell
X0_13 BL13 BLB13 WL0 VDD VSS zm_cell
X0_14 BL14 BLB14 WL0 VDD VSS zm_cell
X0_15 BL15 BLB15 WL0 VDD VSS zm_cell
X1_0 BL0 BLB0 WL1 VDD VSS zm_cell
X1_1 BL1 BLB1 WL1 VDD VSS zm_cell
X1_2 BL2 BLB2 WL1 VDD VSS zm_cell
X1_3 BL3 BLB3 WL1 VDD VSS zm_cell
X1_4 BL4 BLB4 WL1 VDD VSS zm_cell
X1_5 BL5 BLB5 WL1 VDD VSS zm_cell
X1_6 BL6 BLB6 WL1 VDD VSS zm_cell
X1_7 BL7 BLB7 WL1 VDD VSS zm_cell
X1_8 BL8 BLB8 WL1 VDD VSS zm_cell
X1_9 BL9 BLB9 WL1 VDD VSS zm_cell
X1_10 BL10 BLB10 WL1 VDD VSS zm_cell
X1_11 BL11 BLB11 WL1 VDD VSS zm_cell
X1_12 BL12 BLB12 WL1 VDD VSS zm_cell
X1_13 BL13 BLB13 WL1 VDD VSS zm_cell
X1_14 BL14 BLB14 WL1 VDD VSS zm_cell
X1_15 BL15 BLB15 WL1 VDD VSS zm_cell
X2_0 BL0 BLB0 WL2 VDD VSS zm_cell
X2_1 BL1 BLB1 WL2 VDD VSS zm_cell
X2_2 BL2 BLB2 WL2 VDD VSS zm_cell
X2_3 BL3 BLB3 WL2 VDD VSS zm_cell
X2_4 BL4 BLB4 WL2 VDD VSS zm_cell
X2_5 BL5 BLB5 WL2 VDD VSS zm_cell
X2_6 BL6 BLB6 WL2 VDD VSS zm_cell
X2_7 BL7 BLB7 WL2 VDD VSS zm_cell
X2_8 BL8 BLB8 WL2 VDD VSS zm_cell
X2_9 BL9 BLB9 WL2 VDD VSS zm_cell
X2_10 BL10 BLB10 WL2 VDD VSS zm_cell
X2_11 BL11 BLB11 WL2 VDD VSS zm_cell
X2_12 BL12 BLB12 WL2 VDD VSS zm_cell
X2_13 BL13 BLB13 WL2 VDD VSS zm_cell
X2_14 BL14 BLB14 WL2 VDD VSS zm_cell
X2_15 BL15 BLB15 WL2 VDD VSS zm_cell
X3_0 BL0 BLB0 WL3 VDD VSS zm_cell
X3_1 BL1 BLB1 WL3 VDD VSS zm_cell
X3_2 BL2 BLB2 WL3 VDD VSS zm_cell
X3_3 BL3 BLB3 WL3 VDD VSS zm_cell
X3_4 BL4 BLB4 WL3 VDD VSS zm_cell
X3_5 BL5 BLB5 WL3 VDD VSS zm_cell
X3_6 BL6 BLB6 WL3 VDD VSS zm_cell
X3_7 BL7 BLB7 WL3 VDD VSS zm_cell
X3_8 BL8 BLB8 WL3 VDD VSS zm_cell
X3_9 BL9 BLB9 WL3 VDD VSS zm_cell
X3_10 BL10 BLB10 WL3 VDD VSS zm_cell
X3_11 BL11 BLB11 WL3 VDD VSS zm_cell
X3_12 BL12 BLB12 WL3 VDD VSS zm_cell
X3_13 BL13 BLB13 WL3 VDD VSS zm_cell
X3_14 BL14 BLB14 WL3 VDD VSS zm_cell
X3_15 BL15 BLB15 WL3 VDD VSS zm_cell
X4_0 BL0 BLB0 WL4 VDD VSS zm_cell
X4_1 BL1 BLB1 WL4 VDD VSS zm_cell
X4_2 BL2 BLB2 WL4 VDD VSS zm_cell
X4_3 BL3 BLB3 WL4 VDD VSS zm_cell
X4_4 BL4 BLB4 WL4 VDD VSS zm_cell
X4_5 BL5 BLB5 WL4 VDD VSS zm_cell
X4_6 BL6 BLB6 WL4 VDD VSS zm_cell
X4_7 BL7 BLB7 WL4 VDD VSS zm_cell
X4_8 BL8 BLB8 WL4 VDD VSS zm_cell
X4_9 BL9 BLB9 WL4 VDD VSS zm_cell
X4_10 BL10 BLB10 WL4 VDD VSS zm_cell
X4_11 BL11 BLB11 WL4 VDD VSS zm_cell
X4_12 BL12 BLB12 WL4 VDD VSS zm_cell
X4_13 BL13 BLB13 WL4 VDD VSS zm_cell
X4_14 BL14 BLB14 WL4 VDD VSS zm_cell
X4_15 BL15 BLB15 WL4 VDD VSS zm_cell
X5_0 BL0 BLB0 WL5 VDD VSS zm_cell
X5_1 BL1 BLB1 WL5 VDD VSS zm_cell
X5_2 BL2 BLB2 WL5 VDD VSS zm_cell
X5_3 BL3 BLB3 WL5 VDD VSS zm_cell
X5_4 BL4 BLB4 WL5 VDD VSS zm_cell
X5_5 BL5 BLB5 WL5 VDD VSS zm_cell
X5_6 BL6 BLB6 WL5 VDD VSS zm_cell
X5_7 BL7 BLB7 WL5 VDD VSS zm_cell
X5_8 BL8 BLB8 WL5 VDD VSS zm_cell
X5_9 BL9 BLB9 WL5 VDD VSS zm_cell
X5_10 BL10 BLB10 WL5 VDD VSS zm_cell
X5_11 BL11 BLB11 WL5 VDD VSS zm_cell
X5_12 BL12 BLB12 WL5 VDD VSS zm_cell
X5_13 BL13 BLB13 WL5 VDD VSS zm_cell
X5_14 BL14 BLB14 WL5 VDD VSS zm_cell
X5_15 BL15 BLB15 WL5 VDD VSS zm_cell
X6_0 BL0 BLB0 WL6 VDD VSS zm_cell
X6_1 BL1 BLB1 WL6 VDD VSS zm_cell
X6_2 BL2 BLB2 WL6 VDD VSS zm_cell
X6_3 BL3 BLB3 WL6 VDD VSS zm_cell
X6_4 BL4 BLB4 WL6 VDD VSS zm_cell
X6_5 BL5 BLB5 WL6 VDD VSS zm_cell
X6_6 BL6 BLB6 WL6 VDD VSS zm_cell
X6_7 BL7 BLB7 WL6 VDD VSS zm_cell
X6_8 BL8 BLB8 WL6 VDD VSS zm_cell
X6_9 BL9 BLB9 WL6 VDD VSS zm_cell
X6_10 BL10 BLB10 WL6 VDD VSS zm_cell
X6_11 BL11 BLB11 WL6 VDD VSS zm_cell
X6_12 BL12 BLB12 WL6 VDD VSS zm_cell
X6_13 BL13 BLB13 WL6 VDD VSS zm_cell
X6_14 BL14 BLB14 WL6 VDD VSS zm_cell
X6_15 BL15 BLB15 WL6 VDD VSS zm_cell
X7_0 BL0 BLB0 WL7 VDD VSS zm_cell
X7_1 BL1 BLB1 WL7 VDD VSS zm_cell
X7_2 BL2 BLB2 WL7 VDD VSS zm_cell
X7_3 BL3 BLB3 WL7 VDD VSS zm_cell
X7_4 BL4 BLB4 WL7 VDD VSS zm_cell
X7_5 BL5 BLB5 WL7 VDD VSS zm_cell
X7_6 BL6 BLB6 WL7 VDD VSS zm_cell
X7_7 BL7 BLB7 WL7 VDD VSS zm_cell
X7_8 BL8 BLB8 WL7 VDD VSS zm_cell
X7_9 BL9 BLB9 WL7 VDD VSS zm_cell
X7_10 BL10 BLB10 WL7 VDD VSS zm_cell
X7_11 BL11 BLB11 WL7 VDD VSS zm_cell
X7_12 BL12 BLB12 WL7 VDD VSS zm_cell
X7_13 BL13 BLB13 WL7 VDD VSS zm_cell
X7_14 BL14 BLB14 WL7 VDD VSS zm_cell
X7_15 BL15 BLB15 WL7 VDD VSS zm_cell
X8_0 BL0 BLB0 WL8 VDD VSS zm_cell
X8_1 BL1 BLB1 WL8 VDD VSS zm_cell
X8_2 BL2 BLB2 WL8 VDD VSS zm_cell
X8_3 BL3 BLB3 WL8 VDD VSS zm_cell
X8_4 BL4 BLB4 WL8 VDD VSS zm_cell
X8_5 BL5 BLB5 WL8 VDD VSS zm_cell
X8_6 BL6 BLB6 WL8 VDD VSS zm_cell
X8_7 BL7 BLB7 WL8 VDD VSS zm_cell
X8_8 BL8 BLB8 WL8 VDD VSS zm_cell
X8_9 BL9 BLB9 WL8 VDD VSS zm_cell
X8_10 BL10 BLB10 WL8 VDD VSS zm_cell
X8_11 BL11 BLB11 WL8 VDD VSS zm_cell
X8_12 BL12 BLB12 WL8 VDD VSS zm_cell
X8_13 BL13 BLB13 WL8 VDD VSS zm_cell
X8_14 BL14 BLB14 WL8 VDD VSS zm_cell
X8_15 BL15 BLB15 WL8 VDD VSS zm_cell
X9_0 BL0 BLB0 WL9 VDD VSS zm_cell
X9_1 BL1 BLB1 WL9 VDD VSS zm_cell
X9_2 BL2 BLB2 WL9 VDD VSS zm_cell
X9_3 BL3 BLB3 WL9 VDD VSS zm_cell
X9_4 BL4 BLB4 WL9 VDD VSS zm_cell
X9_5 BL5 BLB5 WL9 VDD VSS zm_cell
X9_6 BL6 BLB6 WL9 VDD VSS zm_cell
X9_7 BL7 BLB7 WL9 VDD VSS zm_cell
X9_8 BL8 BLB8 WL9 VDD VSS zm_cell
X9_9 BL9 BLB9 WL9 VDD VSS zm_cell
X9_10 BL10 BLB10 WL9 VDD VSS zm_cell
X9_11 BL11 BLB11 WL9 VDD VSS zm_cell
X9_12 BL12 BLB12 WL9 VDD VSS zm_cell
X9_13 BL13 BLB13 WL9 VDD VSS zm_cell
X9_14 BL14 BLB14 WL9 VDD VSS zm_cell
X9_15 BL15 BLB15 WL9 VDD VSS zm_cell
X10_0 BL0 BLB0 WL10 VDD VSS zm_cell
X10_1 BL1 BLB1 WL10 VDD VSS zm_cell
X10_2 BL2 BLB2 WL10 VDD VSS zm_cell
X10_3 BL3 BLB3 WL10 VDD VSS zm_cell
X10_4 BL4 BLB4 WL10 VDD VSS zm_cell
X10_5 BL5 BLB5 WL10 VDD VSS zm_cell
X10_6 BL6 BLB6 WL10 VDD VSS zm_cell
X10_7 BL7 BLB7 WL10 VDD VSS zm_cell
X10_8 BL8 BLB8 WL10 VDD VSS zm_cell
X10_9 BL9 BLB9 WL10 VDD VSS zm_cell
X10_10 BL10 BLB10 WL10 VDD VSS zm_cell
X10_11 BL11 BLB11 WL10 VDD VSS zm_cell
X10_12 BL12 BLB12 WL10 VDD VSS zm_cell
X10_13 BL13 BLB13 WL10 VDD VSS zm_cell
X10_14 BL14 BLB14 WL10 VDD VSS zm_cell
X10_15 BL15 BLB15 WL10 VDD VSS zm_cell
X11_0 BL0 BLB0 WL11 VDD VSS zm_cell
X11_1 BL1 BLB1 WL11 VDD VSS zm_cell
X11_2 BL2 BLB2 WL11 VDD VSS zm_cell
X11_3 BL3 BLB3 WL11 VDD VSS zm_cell
X11_4 BL4 BLB4 WL11 VDD VSS zm_cell
X11_5 BL5 BLB5 WL11 VDD VSS zm_cell
X11_6 BL6 BLB6 WL11 VDD VSS zm_cell
X11_7 BL7 BLB7 WL11 VDD VSS zm_cell
X11_8 BL8 BLB8 WL11 VDD VSS zm_cell
X11_9 BL9 BLB9 WL11 VDD VSS zm_cell
X11_10 BL10 BLB10 WL11 VDD VSS zm_cell
X11_11 BL11 BLB11 WL11 VDD VSS zm_cell
X11_12 BL12 BLB12 WL11 VDD VSS zm_cell
X11_13 BL13 BLB13 WL11 VDD VSS zm_cell
X11_14 BL14 BLB14 WL11 VDD VSS zm_cell
X11_15 BL15 BLB15 WL11 VDD VSS zm_cell
X12_0 BL0 BLB0 WL12 VDD VSS zm_cell
X12_1 BL1 BLB1 WL12 VDD VSS zm_cell
X12_2 BL2 BLB2 WL12 VDD VSS zm_cell
X12_3 BL3 BLB3 WL12 VDD VSS zm_cell
X12_4 BL4 BLB4 WL12 VDD VSS zm_cell
X12_5 BL5 BLB5 WL12 VDD VSS zm_cell
X12_6 BL6 BLB6 WL12 VDD VSS zm_cell
X12_7 BL7 BLB7 WL12 VDD VSS zm_cell
X12_8 BL8 BLB8 WL12 VDD VSS zm_cell
X12_9 BL9 BLB9 WL12 VDD VSS zm_cell
X12_10 BL10 BLB10 WL12 VDD VSS zm_cell
X12_11 BL11 BLB11 WL12 VDD VSS zm_cell
X12_12 BL12 BLB12 WL12 VDD VSS zm_cell
X12_13 BL13 BLB13 WL12 VDD VSS zm_cell
X12_14 BL14 BLB14 WL12 VDD VSS zm_cell
X12_15 BL15 BLB15 WL12 VDD VSS zm_cell
X13_0 BL0 BLB0 WL13 VDD VSS zm_cell
X13_1 BL1 BLB1 WL13 VDD VSS zm_cell
X13_2 BL2 BLB2 WL13 VDD VSS zm_cell
X13_3 BL3 BLB3 WL13 VDD VSS zm_cell
X13_4 BL4 BLB4 WL13 VDD VSS zm_cell
X13_5 BL5 BLB5 WL13 VDD VSS zm_cell
X13_6 BL6 BLB6 WL13 VDD VSS zm_cell
X13_7 BL7 BLB7 WL13 VDD VSS zm_cell
X13_8 BL8 BLB8 WL13 VDD VSS zm_cell
X13_9 BL9 BLB9 WL13 VDD VSS zm_cell
X13_10 BL10 BLB10 WL13 VDD VSS zm_cell
X13_11 BL11 BLB11 WL13 VDD VSS zm_cell
X13_12 BL12 BLB12 WL13 VDD VSS zm_cell
X13_13 BL13 BLB13 WL13 VDD VSS zm_cell
X13_14 BL14 BLB14 WL13 VDD VSS zm_cell
X13_15 BL15 BLB15 WL13 VDD VSS zm_cell
X14_0 BL0 BLB0 WL14 VDD VSS zm_cell
X14_1 BL1 BLB1 WL14 VDD VSS zm_cell
X14_2 BL2 BLB2 WL14 VDD VSS zm_cell
X14_3 BL3 BLB3 WL14 VDD VSS zm_cell
X14_4 BL4 BLB4 WL14 VDD VSS zm_cell
X14_5 BL5 BLB5 WL14 VDD VSS zm_cell
X14_6 BL6 BLB6 WL14 VDD VSS zm_cell
X14_7 BL7 BLB7 WL14 VDD VSS zm_cell
X14_8 BL8 BLB8 WL14 VDD VSS zm_cell
X14_9 BL9 BLB9 WL14 VDD VSS zm_cell
X14_10 BL10 BLB10 WL14 VDD VSS zm_cell
X14_11 BL11 BLB11 WL14 VDD VSS zm_cell
X14_12 BL12 BLB12 WL14 VDD VSS zm_cell
X14_13 BL13 BLB13 WL14 VDD VSS zm_cell
X14_14 BL14 BLB14 WL14 VDD VSS zm_cell
X14_15 BL15 BLB15 WL14 VDD VSS zm_cell
X15_0 BL0 BLB0 WL15 VDD VSS zm_cell
X15_1 BL1 BLB1 WL15 VDD VSS zm_cell
X15_2 BL2 BLB2 WL15 VDD VSS zm_cell
X15_3 BL3 BLB3 WL15 VDD VSS zm_cell
X15_4 BL4 BLB4 WL15 VDD VSS zm_cell
X15_5 BL5 BLB5 WL15 VDD VSS zm_cell
X15_6 BL6 BLB6 WL15 VDD VSS zm_cell
X15_7 BL7 BLB7 WL15 VDD VSS zm_cell
X15_8 BL8 BLB8 WL15 VDD VSS zm_cell
X15_9 BL9 BLB9 WL15 VDD VSS zm_cell
X15_10 BL10 BLB10 WL15 VDD VSS zm_cell
X15_11 BL11 BLB11 WL15 VDD VSS zm_cell
X15_12 BL12 BLB12 WL15 VDD VSS zm_cell
X15_13 BL13 BLB13 WL15 VDD VSS zm_cell
X15_14 BL14 BLB14 WL15 VDD VSS zm_cell
X15_15 BL15 BLB15 WL15 VDD VSS zm_cell
.ends
