* Zebmar test mode: {w0} {r0 w1} {r1} on eight words, inputs late
* Typed out by benches/make_benches.py; edit that script, not this file.
.include $ROOT/cells/zm_cell.sp
.include $ROOT/cells/zm_array.sp
.include $ROOT/cells/zebmar.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

* INPUTS
Ven en_s 0 pwl(0 {vdd})
XBen en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vwe we_s 0 pwl(0 {vdd}
+ 1101.600n {vdd} 1101.700n 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1293.600n {vdd} 1293.700n 0)
XBwe we_s 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
Vtm tm_s 0 pwl(0 {vdd})
XBtm tm_s 0 0 vdd vdd tm sky130_fd_sc_hd__buf_2
Va0 a0_s 0 pwl(0 0
+ 1017.600n 0 1017.700n {vdd}
+ 1029.600n {vdd} 1029.700n 0
+ 1041.600n 0 1041.700n {vdd}
+ 1053.600n {vdd} 1053.700n 0
+ 1065.600n 0 1065.700n {vdd}
+ 1077.600n {vdd} 1077.700n 0
+ 1089.600n 0 1089.700n {vdd}
+ 1101.600n {vdd} 1101.700n 0
+ 1125.600n 0 1125.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1173.600n 0 1173.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1221.600n 0 1221.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1269.600n 0 1269.700n {vdd}
+ 1293.600n {vdd} 1293.700n 0
+ 1305.600n 0 1305.700n {vdd}
+ 1317.600n {vdd} 1317.700n 0
+ 1329.600n 0 1329.700n {vdd}
+ 1341.600n {vdd} 1341.700n 0
+ 1353.600n 0 1353.700n {vdd}
+ 1365.600n {vdd} 1365.700n 0
+ 1377.600n 0 1377.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBa0 a0_s 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Va1 a1_s 0 pwl(0 0
+ 1029.600n 0 1029.700n {vdd}
+ 1053.600n {vdd} 1053.700n 0
+ 1077.600n 0 1077.700n {vdd}
+ 1101.600n {vdd} 1101.700n 0
+ 1149.600n 0 1149.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1245.600n 0 1245.700n {vdd}
+ 1293.600n {vdd} 1293.700n 0
+ 1317.600n 0 1317.700n {vdd}
+ 1341.600n {vdd} 1341.700n 0
+ 1365.600n 0 1365.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBa1 a1_s 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Va2 a2_s 0 pwl(0 0
+ 1053.600n 0 1053.700n {vdd}
+ 1101.600n {vdd} 1101.700n 0
+ 1197.600n 0 1197.700n {vdd}
+ 1293.600n {vdd} 1293.700n 0
+ 1341.600n 0 1341.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBa2 a2_s 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Va3 a3_s 0 pwl(0 {vdd}
+ 1005.600n {vdd} 1005.700n 0
+ 1389.600n 0 1389.700n {vdd})
XBa3 a3_s 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
Vd0 d0_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd0 d0_s 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 d1_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 d2_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd2 d2_s 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 d3_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd3 d3_s 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 d4_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd4 d4_s 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 d5_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd5 d5_s 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 d6_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd6 d6_s 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vd7 d7_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd7 d7_s 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
Vd8 d8_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd8 d8_s 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
Vd9 d9_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd9 d9_s 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2
Vd10 d10_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd10 d10_s 0 0 vdd vdd d10 sky130_fd_sc_hd__buf_2
Vd11 d11_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd11 d11_s 0 0 vdd vdd d11 sky130_fd_sc_hd__buf_2
Vd12 d12_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd12 d12_s 0 0 vdd vdd d12 sky130_fd_sc_hd__buf_2
Vd13 d13_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd13 d13_s 0 0 vdd vdd d13 sky130_fd_sc_hd__buf_2
Vd14 d14_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd14 d14_s 0 0 vdd vdd d14 sky130_fd_sc_hd__buf_2
Vd15 d15_s 0 pwl(0 0
+ 1113.600n 0 1113.700n {vdd}
+ 1125.600n {vdd} 1125.700n 0
+ 1137.600n 0 1137.700n {vdd}
+ 1149.600n {vdd} 1149.700n 0
+ 1161.600n 0 1161.700n {vdd}
+ 1173.600n {vdd} 1173.700n 0
+ 1185.600n 0 1185.700n {vdd}
+ 1197.600n {vdd} 1197.700n 0
+ 1209.600n 0 1209.700n {vdd}
+ 1221.600n {vdd} 1221.700n 0
+ 1233.600n 0 1233.700n {vdd}
+ 1245.600n {vdd} 1245.700n 0
+ 1257.600n 0 1257.700n {vdd}
+ 1269.600n {vdd} 1269.700n 0
+ 1281.600n 0 1281.700n {vdd}
+ 1389.600n {vdd} 1389.700n 0)
XBd15 d15_s 0 0 vdd vdd d15 sky130_fd_sc_hd__buf_2
Vclk clk_s 0 pwl(0 0
+ 1005.000n 0 1005.100n {vdd}
+ 1011.000n {vdd} 1011.100n 0
+ 1017.000n 0 1017.100n {vdd}
+ 1023.000n {vdd} 1023.100n 0
+ 1029.000n 0 1029.100n {vdd}
+ 1035.000n {vdd} 1035.100n 0
+ 1041.000n 0 1041.100n {vdd}
+ 1047.000n {vdd} 1047.100n 0
+ 1053.000n 0 1053.100n {vdd}
+ 1059.000n {vdd} 1059.100n 0
+ 1065.000n 0 1065.100n {vdd}
+ 1071.000n {vdd} 1071.100n 0
+ 1077.000n 0 1077.100n {vdd}
+ 1083.000n {vdd} 1083.100n 0
+ 1089.000n 0 1089.100n {vdd}
+ 1095.000n {vdd} 1095.100n 0
+ 1101.000n 0 1101.100n {vdd}
+ 1107.000n {vdd} 1107.100n 0
+ 1113.000n 0 1113.100n {vdd}
+ 1119.000n {vdd} 1119.100n 0
+ 1125.000n 0 1125.100n {vdd}
+ 1131.000n {vdd} 1131.100n 0
+ 1137.000n 0 1137.100n {vdd}
+ 1143.000n {vdd} 1143.100n 0
+ 1149.000n 0 1149.100n {vdd}
+ 1155.000n {vdd} 1155.100n 0
+ 1161.000n 0 1161.100n {vdd}
+ 1167.000n {vdd} 1167.100n 0
+ 1173.000n 0 1173.100n {vdd}
+ 1179.000n {vdd} 1179.100n 0
+ 1185.000n 0 1185.100n {vdd}
+ 1191.000n {vdd} 1191.100n 0
+ 1197.000n 0 1197.100n {vdd}
+ 1203.000n {vdd} 1203.100n 0
+ 1209.000n 0 1209.100n {vdd}
+ 1215.000n {vdd} 1215.100n 0
+ 1221.000n 0 1221.100n {vdd}
+ 1227.000n {vdd} 1227.100n 0
+ 1233.000n 0 1233.100n {vdd}
+ 1239.000n {vdd} 1239.100n 0
+ 1245.000n 0 1245.100n {vdd}
+ 1251.000n {vdd} 1251.100n 0
+ 1257.000n 0 1257.100n {vdd}
+ 1263.000n {vdd} 1263.100n 0
+ 1269.000n 0 1269.100n {vdd}
+ 1275.000n {vdd} 1275.100n 0
+ 1281.000n 0 1281.100n {vdd}
+ 1287.000n {vdd} 1287.100n 0
+ 1293.000n 0 1293.100n {vdd}
+ 1299.000n {vdd} 1299.100n 0
+ 1305.000n 0 1305.100n {vdd}
+ 1311.000n {vdd} 1311.100n 0
+ 1317.000n 0 1317.100n {vdd}
+ 1323.000n {vdd} 1323.100n 0
+ 1329.000n 0 1329.100n {vdd}
+ 1335.000n {vdd} 1335.100n 0
+ 1341.000n 0 1341.100n {vdd}
+ 1347.000n {vdd} 1347.100n 0
+ 1353.000n 0 1353.100n {vdd}
+ 1359.000n {vdd} 1359.100n 0
+ 1365.000n 0 1365.100n {vdd}
+ 1371.000n {vdd} 1371.100n 0
+ 1377.000n 0 1377.100n {vdd}
+ 1383.000n {vdd} 1383.100n 0
+ 1389.000n 0 1389.100n {vdd}
+ 1395.000n {vdd} 1395.100n 0
+ 1401.000n 0 1401.100n {vdd}
+ 1407.000n {vdd} 1407.100n 0)
XBclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* MACRO
XM clk en we tm a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddm 0 zebmar

* LOADS
XL0 q0 0 0 vdd vdd ql0 sky130_fd_sc_hd__inv_1
XL1 q1 0 0 vdd vdd ql1 sky130_fd_sc_hd__inv_1
XL2 q2 0 0 vdd vdd ql2 sky130_fd_sc_hd__inv_1
XL3 q3 0 0 vdd vdd ql3 sky130_fd_sc_hd__inv_1
XL4 q4 0 0 vdd vdd ql4 sky130_fd_sc_hd__inv_1
XL5 q5 0 0 vdd vdd ql5 sky130_fd_sc_hd__inv_1
XL6 q6 0 0 vdd vdd ql6 sky130_fd_sc_hd__inv_1
XL7 q7 0 0 vdd vdd ql7 sky130_fd_sc_hd__inv_1
XL8 q8 0 0 vdd vdd ql8 sky130_fd_sc_hd__inv_1
XL9 q9 0 0 vdd vdd ql9 sky130_fd_sc_hd__inv_1
XL10 q10 0 0 vdd vdd ql10 sky130_fd_sc_hd__inv_1
XL11 q11 0 0 vdd vdd ql11 sky130_fd_sc_hd__inv_1
XL12 q12 0 0 vdd vdd ql12 sky130_fd_sc_hd__inv_1
XL13 q13 0 0 vdd vdd ql13 sky130_fd_sc_hd__inv_1
XL14 q14 0 0 vdd vdd ql14 sky130_fd_sc_hd__inv_1
XL15 q15 0 0 vdd vdd ql15 sky130_fd_sc_hd__inv_1

.options klu
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(vdd)
.tran 0.02n 1417.000n 0 0.5n

.control
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let bits_wrong = 0
meas tran s9_0 find v(q0) at=1123.000n
let bits_wrong = bits_wrong + ((s9_0 gt vh) ne 0)
meas tran s9_1 find v(q1) at=1123.000n
let bits_wrong = bits_wrong + ((s9_1 gt vh) ne 0)
meas tran s9_2 find v(q2) at=1123.000n
let bits_wrong = bits_wrong + ((s9_2 gt vh) ne 0)
meas tran s9_3 find v(q3) at=1123.000n
let bits_wrong = bits_wrong + ((s9_3 gt vh) ne 0)
meas tran s9_4 find v(q4) at=1123.000n
let bits_wrong = bits_wrong + ((s9_4 gt vh) ne 0)
meas tran s9_5 find v(q5) at=1123.000n
let bits_wrong = bits_wrong + ((s9_5 gt vh) ne 0)
meas tran s9_6 find v(q6) at=1123.000n
let bits_wrong = bits_wrong + ((s9_6 gt vh) ne 0)
meas tran s9_7 find v(q7) at=1123.000n
let bits_wrong = bits_wrong + ((s9_7 gt vh) ne 0)
meas tran s9_8 find v(q8) at=1123.000n
let bits_wrong = bits_wrong + ((s9_8 gt vh) ne 0)
meas tran s9_9 find v(q9) at=1123.000n
let bits_wrong = bits_wrong + ((s9_9 gt vh) ne 0)
meas tran s9_10 find v(q10) at=1123.000n
let bits_wrong = bits_wrong + ((s9_10 gt vh) ne 0)
meas tran s9_11 find v(q11) at=1123.000n
let bits_wrong = bits_wrong + ((s9_11 gt vh) ne 0)
meas tran s9_12 find v(q12) at=1123.000n
let bits_wrong = bits_wrong + ((s9_12 gt vh) ne 0)
meas tran s9_13 find v(q13) at=1123.000n
let bits_wrong = bits_wrong + ((s9_13 gt vh) ne 0)
meas tran s9_14 find v(q14) at=1123.000n
let bits_wrong = bits_wrong + ((s9_14 gt vh) ne 0)
meas tran s9_15 find v(q15) at=1123.000n
let bits_wrong = bits_wrong + ((s9_15 gt vh) ne 0)
meas tran s11_0 find v(q0) at=1147.000n
let bits_wrong = bits_wrong + ((s11_0 gt vh) ne 0)
meas tran s11_1 find v(q1) at=1147.000n
let bits_wrong = bits_wrong + ((s11_1 gt vh) ne 0)
meas tran s11_2 find v(q2) at=1147.000n
let bits_wrong = bits_wrong + ((s11_2 gt vh) ne 0)
meas tran s11_3 find v(q3) at=1147.000n
let bits_wrong = bits_wrong + ((s11_3 gt vh) ne 0)
meas tran s11_4 find v(q4) at=1147.000n
let bits_wrong = bits_wrong + ((s11_4 gt vh) ne 0)
meas tran s11_5 find v(q5) at=1147.000n
let bits_wrong = bits_wrong + ((s11_5 gt vh) ne 0)
meas tran s11_6 find v(q6) at=1147.000n
let bits_wrong = bits_wrong + ((s11_6 gt vh) ne 0)
meas tran s11_7 find v(q7) at=1147.000n
let bits_wrong = bits_wrong + ((s11_7 gt vh) ne 0)
meas tran s11_8 find v(q8) at=1147.000n
let bits_wrong = bits_wrong + ((s11_8 gt vh) ne 0)
meas tran s11_9 find v(q9) at=1147.000n
let bits_wrong = bits_wrong + ((s11_9 gt vh) ne 0)
meas tran s11_10 find v(q10) at=1147.000n
let bits_wrong = bits_wrong + ((s11_10 gt vh) ne 0)
meas tran s11_11 find v(q11) at=1147.000n
let bits_wrong = bits_wrong + ((s11_11 gt vh) ne 0)
meas tran s11_12 find v(q12) at=1147.000n
let bits_wrong = bits_wrong + ((s11_12 gt vh) ne 0)
meas tran s11_13 find v(q13) at=1147.000n
let bits_wrong = bits_wrong + ((s11_13 gt vh) ne 0)
meas tran s11_14 find v(q14) at=1147.000n
let bits_wrong = bits_wrong + ((s11_14 gt vh) ne 0)
meas tran s11_15 find v(q15) at=1147.000n
let bits_wrong = bits_wrong + ((s11_15 gt vh) ne 0)
meas tran s13_0 find v(q0) at=1171.000n
let bits_wrong = bits_wrong + ((s13_0 gt vh) ne 0)
meas tran s13_1 find v(q1) at=1171.000n
let bits_wrong = bits_wrong + ((s13_1 gt vh) ne 0)
meas tran s13_2 find v(q2) at=1171.000n
let bits_wrong = bits_wrong + ((s13_2 gt vh) ne 0)
meas tran s13_3 find v(q3) at=1171.000n
let bits_wrong = bits_wrong + ((s13_3 gt vh) ne 0)
meas tran s13_4 find v(q4) at=1171.000n
let bits_wrong = bits_wrong + ((s13_4 gt vh) ne 0)
meas tran s13_5 find v(q5) at=1171.000n
let bits_wrong = bits_wrong + ((s13_5 gt vh) ne 0)
meas tran s13_6 find v(q6) at=1171.000n
let bits_wrong = bits_wrong + ((s13_6 gt vh) ne 0)
meas tran s13_7 find v(q7) at=1171.000n
let bits_wrong = bits_wrong + ((s13_7 gt vh) ne 0)
meas tran s13_8 find v(q8) at=1171.000n
let bits_wrong = bits_wrong + ((s13_8 gt vh) ne 0)
meas tran s13_9 find v(q9) at=1171.000n
let bits_wrong = bits_wrong + ((s13_9 gt vh) ne 0)
meas tran s13_10 find v(q10) at=1171.000n
let bits_wrong = bits_wrong + ((s13_10 gt vh) ne 0)
meas tran s13_11 find v(q11) at=1171.000n
let bits_wrong = bits_wrong + ((s13_11 gt vh) ne 0)
meas tran s13_12 find v(q12) at=1171.000n
let bits_wrong = bits_wrong + ((s13_12 gt vh) ne 0)
meas tran s13_13 find v(q13) at=1171.000n
let bits_wrong = bits_wrong + ((s13_13 gt vh) ne 0)
meas tran s13_14 find v(q14) at=1171.000n
let bits_wrong = bits_wrong + ((s13_14 gt vh) ne 0)
meas tran s13_15 find v(q15) at=1171.000n
let bits_wrong = bits_wrong + ((s13_15 gt vh) ne 0)
meas tran s15_0 find v(q0) at=1195.000n
let bits_wrong = bits_wrong + ((s15_0 gt vh) ne 0)
meas tran s15_1 find v(q1) at=1195.000n
let bits_wrong = bits_wrong + ((s15_1 gt vh) ne 0)
meas tran s15_2 find v(q2) at=1195.000n
let bits_wrong = bits_wrong + ((s15_2 gt vh) ne 0)
meas tran s15_3 find v(q3) at=1195.000n
let bits_wrong = bits_wrong + ((s15_3 gt vh) ne 0)
meas tran s15_4 find v(q4) at=1195.000n
let bits_wrong = bits_wrong + ((s15_4 gt vh) ne 0)
meas tran s15_5 find v(q5) at=1195.000n
let bits_wrong = bits_wrong + ((s15_5 gt vh) ne 0)
meas tran s15_6 find v(q6) at=1195.000n
let bits_wrong = bits_wrong + ((s15_6 gt vh) ne 0)
meas tran s15_7 find v(q7) at=1195.000n
let bits_wrong = bits_wrong + ((s15_7 gt vh) ne 0)
meas tran s15_8 find v(q8) at=1195.000n
let bits_wrong = bits_wrong + ((s15_8 gt vh) ne 0)
meas tran s15_9 find v(q9) at=1195.000n
let bits_wrong = bits_wrong + ((s15_9 gt vh) ne 0)
meas tran s15_10 find v(q10) at=1195.000n
let bits_wrong = bits_wrong + ((s15_10 gt vh) ne 0)
meas tran s15_11 find v(q11) at=1195.000n
let bits_wrong = bits_wrong + ((s15_11 gt vh) ne 0)
meas tran s15_12 find v(q12) at=1195.000n
let bits_wrong = bits_wrong + ((s15_12 gt vh) ne 0)
meas tran s15_13 find v(q13) at=1195.000n
let bits_wrong = bits_wrong + ((s15_13 gt vh) ne 0)
meas tran s15_14 find v(q14) at=1195.000n
let bits_wrong = bits_wrong + ((s15_14 gt vh) ne 0)
meas tran s15_15 find v(q15) at=1195.000n
let bits_wrong = bits_wrong + ((s15_15 gt vh) ne 0)
meas tran s17_0 find v(q0) at=1219.000n
let bits_wrong = bits_wrong + ((s17_0 gt vh) ne 0)
meas tran s17_1 find v(q1) at=1219.000n
let bits_wrong = bits_wrong + ((s17_1 gt vh) ne 0)
meas tran s17_2 find v(q2) at=1219.000n
let bits_wrong = bits_wrong + ((s17_2 gt vh) ne 0)
meas tran s17_3 find v(q3) at=1219.000n
let bits_wrong = bits_wrong + ((s17_3 gt vh) ne 0)
meas tran s17_4 find v(q4) at=1219.000n
let bits_wrong = bits_wrong + ((s17_4 gt vh) ne 0)
meas tran s17_5 find v(q5) at=1219.000n
let bits_wrong = bits_wrong + ((s17_5 gt vh) ne 0)
meas tran s17_6 find v(q6) at=1219.000n
let bits_wrong = bits_wrong + ((s17_6 gt vh) ne 0)
meas tran s17_7 find v(q7) at=1219.000n
let bits_wrong = bits_wrong + ((s17_7 gt vh) ne 0)
meas tran s17_8 find v(q8) at=1219.000n
let bits_wrong = bits_wrong + ((s17_8 gt vh) ne 0)
meas tran s17_9 find v(q9) at=1219.000n
let bits_wrong = bits_wrong + ((s17_9 gt vh) ne 0)
meas tran s17_10 find v(q10) at=1219.000n
let bits_wrong = bits_wrong + ((s17_10 gt vh) ne 0)
meas tran s17_11 find v(q11) at=1219.000n
let bits_wrong = bits_wrong + ((s17_11 gt vh) ne 0)
meas tran s17_12 find v(q12) at=1219.000n
let bits_wrong = bits_wrong + ((s17_12 gt vh) ne 0)
meas tran s17_13 find v(q13) at=1219.000n
let bits_wrong = bits_wrong + ((s17_13 gt vh) ne 0)
meas tran s17_14 find v(q14) at=1219.000n
let bits_wrong = bits_wrong + ((s17_14 gt vh) ne 0)
meas tran s17_15 find v(q15) at=1219.000n
let bits_wrong = bits_wrong + ((s17_15 gt vh) ne 0)
meas tran s19_0 find v(q0) at=1243.000n
let bits_wrong = bits_wrong + ((s19_0 gt vh) ne 0)
meas tran s19_1 find v(q1) at=1243.000n
let bits_wrong = bits_wrong + ((s19_1 gt vh) ne 0)
meas tran s19_2 find v(q2) at=1243.000n
let bits_wrong = bits_wrong + ((s19_2 gt vh) ne 0)
meas tran s19_3 find v(q3) at=1243.000n
let bits_wrong = bits_wrong + ((s19_3 gt vh) ne 0)
meas tran s19_4 find v(q4) at=1243.000n
let bits_wrong = bits_wrong + ((s19_4 gt vh) ne 0)
meas tran s19_5 find v(q5) at=1243.000n
let bits_wrong = bits_wrong + ((s19_5 gt vh) ne 0)
meas tran s19_6 find v(q6) at=1243.000n
let bits_wrong = bits_wrong + ((s19_6 gt vh) ne 0)
meas tran s19_7 find v(q7) at=1243.000n
let bits_wrong = bits_wrong + ((s19_7 gt vh) ne 0)
meas tran s19_8 find v(q8) at=1243.000n
let bits_wrong = bits_wrong + ((s19_8 gt vh) ne 0)
meas tran s19_9 find v(q9) at=1243.000n
let bits_wrong = bits_wrong + ((s19_9 gt vh) ne 0)
meas tran s19_10 find v(q10) at=1243.000n
let bits_wrong = bits_wrong + ((s19_10 gt vh) ne 0)
meas tran s19_11 find v(q11) at=1243.000n
let bits_wrong = bits_wrong + ((s19_11 gt vh) ne 0)
meas tran s19_12 find v(q12) at=1243.000n
let bits_wrong = bits_wrong + ((s19_12 gt vh) ne 0)
meas tran s19_13 find v(q13) at=1243.000n
let bits_wrong = bits_wrong + ((s19_13 gt vh) ne 0)
meas tran s19_14 find v(q14) at=1243.000n
let bits_wrong = bits_wrong + ((s19_14 gt vh) ne 0)
meas tran s19_15 find v(q15) at=1243.000n
let bits_wrong = bits_wrong + ((s19_15 gt vh) ne 0)
meas tran s21_0 find v(q0) at=1267.000n
let bits_wrong = bits_wrong + ((s21_0 gt vh) ne 0)
meas tran s21_1 find v(q1) at=1267.000n
let bits_wrong = bits_wrong + ((s21_1 gt vh) ne 0)
meas tran s21_2 find v(q2) at=1267.000n
let bits_wrong = bits_wrong + ((s21_2 gt vh) ne 0)
meas tran s21_3 find v(q3) at=1267.000n
let bits_wrong = bits_wrong + ((s21_3 gt vh) ne 0)
meas tran s21_4 find v(q4) at=1267.000n
let bits_wrong = bits_wrong + ((s21_4 gt vh) ne 0)
meas tran s21_5 find v(q5) at=1267.000n
let bits_wrong = bits_wrong + ((s21_5 gt vh) ne 0)
meas tran s21_6 find v(q6) at=1267.000n
let bits_wrong = bits_wrong + ((s21_6 gt vh) ne 0)
meas tran s21_7 find v(q7) at=1267.000n
let bits_wrong = bits_wrong + ((s21_7 gt vh) ne 0)
meas tran s21_8 find v(q8) at=1267.000n
let bits_wrong = bits_wrong + ((s21_8 gt vh) ne 0)
meas tran s21_9 find v(q9) at=1267.000n
let bits_wrong = bits_wrong + ((s21_9 gt vh) ne 0)
meas tran s21_10 find v(q10) at=1267.000n
let bits_wrong = bits_wrong + ((s21_10 gt vh) ne 0)
meas tran s21_11 find v(q11) at=1267.000n
let bits_wrong = bits_wrong + ((s21_11 gt vh) ne 0)
meas tran s21_12 find v(q12) at=1267.000n
let bits_wrong = bits_wrong + ((s21_12 gt vh) ne 0)
meas tran s21_13 find v(q13) at=1267.000n
let bits_wrong = bits_wrong + ((s21_13 gt vh) ne 0)
meas tran s21_14 find v(q14) at=1267.000n
let bits_wrong = bits_wrong + ((s21_14 gt vh) ne 0)
meas tran s21_15 find v(q15) at=1267.000n
let bits_wrong = bits_wrong + ((s21_15 gt vh) ne 0)
meas tran s23_0 find v(q0) at=1291.000n
let bits_wrong = bits_wrong + ((s23_0 gt vh) ne 0)
meas tran s23_1 find v(q1) at=1291.000n
let bits_wrong = bits_wrong + ((s23_1 gt vh) ne 0)
meas tran s23_2 find v(q2) at=1291.000n
let bits_wrong = bits_wrong + ((s23_2 gt vh) ne 0)
meas tran s23_3 find v(q3) at=1291.000n
let bits_wrong = bits_wrong + ((s23_3 gt vh) ne 0)
meas tran s23_4 find v(q4) at=1291.000n
let bits_wrong = bits_wrong + ((s23_4 gt vh) ne 0)
meas tran s23_5 find v(q5) at=1291.000n
let bits_wrong = bits_wrong + ((s23_5 gt vh) ne 0)
meas tran s23_6 find v(q6) at=1291.000n
let bits_wrong = bits_wrong + ((s23_6 gt vh) ne 0)
meas tran s23_7 find v(q7) at=1291.000n
let bits_wrong = bits_wrong + ((s23_7 gt vh) ne 0)
meas tran s23_8 find v(q8) at=1291.000n
let bits_wrong = bits_wrong + ((s23_8 gt vh) ne 0)
meas tran s23_9 find v(q9) at=1291.000n
let bits_wrong = bits_wrong + ((s23_9 gt vh) ne 0)
meas tran s23_10 find v(q10) at=1291.000n
let bits_wrong = bits_wrong + ((s23_10 gt vh) ne 0)
meas tran s23_11 find v(q11) at=1291.000n
let bits_wrong = bits_wrong + ((s23_11 gt vh) ne 0)
meas tran s23_12 find v(q12) at=1291.000n
let bits_wrong = bits_wrong + ((s23_12 gt vh) ne 0)
meas tran s23_13 find v(q13) at=1291.000n
let bits_wrong = bits_wrong + ((s23_13 gt vh) ne 0)
meas tran s23_14 find v(q14) at=1291.000n
let bits_wrong = bits_wrong + ((s23_14 gt vh) ne 0)
meas tran s23_15 find v(q15) at=1291.000n
let bits_wrong = bits_wrong + ((s23_15 gt vh) ne 0)
meas tran s25_0 find v(q0) at=1315.000n
let bits_wrong = bits_wrong + ((s25_0 gt vh) ne 1)
meas tran s25_1 find v(q1) at=1315.000n
let bits_wrong = bits_wrong + ((s25_1 gt vh) ne 1)
meas tran s25_2 find v(q2) at=1315.000n
let bits_wrong = bits_wrong + ((s25_2 gt vh) ne 1)
meas tran s25_3 find v(q3) at=1315.000n
let bits_wrong = bits_wrong + ((s25_3 gt vh) ne 1)
meas tran s25_4 find v(q4) at=1315.000n
let bits_wrong = bits_wrong + ((s25_4 gt vh) ne 1)
meas tran s25_5 find v(q5) at=1315.000n
let bits_wrong = bits_wrong + ((s25_5 gt vh) ne 1)
meas tran s25_6 find v(q6) at=1315.000n
let bits_wrong = bits_wrong + ((s25_6 gt vh) ne 1)
meas tran s25_7 find v(q7) at=1315.000n
let bits_wrong = bits_wrong + ((s25_7 gt vh) ne 1)
meas tran s25_8 find v(q8) at=1315.000n
let bits_wrong = bits_wrong + ((s25_8 gt vh) ne 1)
meas tran s25_9 find v(q9) at=1315.000n
let bits_wrong = bits_wrong + ((s25_9 gt vh) ne 1)
meas tran s25_10 find v(q10) at=1315.000n
let bits_wrong = bits_wrong + ((s25_10 gt vh) ne 1)
meas tran s25_11 find v(q11) at=1315.000n
let bits_wrong = bits_wrong + ((s25_11 gt vh) ne 1)
meas tran s25_12 find v(q12) at=1315.000n
let bits_wrong = bits_wrong + ((s25_12 gt vh) ne 1)
meas tran s25_13 find v(q13) at=1315.000n
let bits_wrong = bits_wrong + ((s25_13 gt vh) ne 1)
meas tran s25_14 find v(q14) at=1315.000n
let bits_wrong = bits_wrong + ((s25_14 gt vh) ne 1)
meas tran s25_15 find v(q15) at=1315.000n
let bits_wrong = bits_wrong + ((s25_15 gt vh) ne 1)
meas tran s26_0 find v(q0) at=1327.000n
let bits_wrong = bits_wrong + ((s26_0 gt vh) ne 1)
meas tran s26_1 find v(q1) at=1327.000n
let bits_wrong = bits_wrong + ((s26_1 gt vh) ne 1)
meas tran s26_2 find v(q2) at=1327.000n
let bits_wrong = bits_wrong + ((s26_2 gt vh) ne 1)
meas tran s26_3 find v(q3) at=1327.000n
let bits_wrong = bits_wrong + ((s26_3 gt vh) ne 1)
meas tran s26_4 find v(q4) at=1327.000n
let bits_wrong = bits_wrong + ((s26_4 gt vh) ne 1)
meas tran s26_5 find v(q5) at=1327.000n
let bits_wrong = bits_wrong + ((s26_5 gt vh) ne 1)
meas tran s26_6 find v(q6) at=1327.000n
let bits_wrong = bits_wrong + ((s26_6 gt vh) ne 1)
meas tran s26_7 find v(q7) at=1327.000n
let bits_wrong = bits_wrong + ((s26_7 gt vh) ne 1)
meas tran s26_8 find v(q8) at=1327.000n
let bits_wrong = bits_wrong + ((s26_8 gt vh) ne 1)
meas tran s26_9 find v(q9) at=1327.000n
let bits_wrong = bits_wrong + ((s26_9 gt vh) ne 1)
meas tran s26_10 find v(q10) at=1327.000n
let bits_wrong = bits_wrong + ((s26_10 gt vh) ne 1)
meas tran s26_11 find v(q11) at=1327.000n
let bits_wrong = bits_wrong + ((s26_11 gt vh) ne 1)
meas tran s26_12 find v(q12) at=1327.000n
let bits_wrong = bits_wrong + ((s26_12 gt vh) ne 1)
meas tran s26_13 find v(q13) at=1327.000n
let bits_wrong = bits_wrong + ((s26_13 gt vh) ne 1)
meas tran s26_14 find v(q14) at=1327.000n
let bits_wrong = bits_wrong + ((s26_14 gt vh) ne 1)
meas tran s26_15 find v(q15) at=1327.000n
let bits_wrong = bits_wrong + ((s26_15 gt vh) ne 1)
meas tran s27_0 find v(q0) at=1339.000n
let bits_wrong = bits_wrong + ((s27_0 gt vh) ne 1)
meas tran s27_1 find v(q1) at=1339.000n
let bits_wrong = bits_wrong + ((s27_1 gt vh) ne 1)
meas tran s27_2 find v(q2) at=1339.000n
let bits_wrong = bits_wrong + ((s27_2 gt vh) ne 1)
meas tran s27_3 find v(q3) at=1339.000n
let bits_wrong = bits_wrong + ((s27_3 gt vh) ne 1)
meas tran s27_4 find v(q4) at=1339.000n
let bits_wrong = bits_wrong + ((s27_4 gt vh) ne 1)
meas tran s27_5 find v(q5) at=1339.000n
let bits_wrong = bits_wrong + ((s27_5 gt vh) ne 1)
meas tran s27_6 find v(q6) at=1339.000n
let bits_wrong = bits_wrong + ((s27_6 gt vh) ne 1)
meas tran s27_7 find v(q7) at=1339.000n
let bits_wrong = bits_wrong + ((s27_7 gt vh) ne 1)
meas tran s27_8 find v(q8) at=1339.000n
let bits_wrong = bits_wrong + ((s27_8 gt vh) ne 1)
meas tran s27_9 find v(q9) at=1339.000n
let bits_wrong = bits_wrong + ((s27_9 gt vh) ne 1)
meas tran s27_10 find v(q10) at=1339.000n
let bits_wrong = bits_wrong + ((s27_10 gt vh) ne 1)
meas tran s27_11 find v(q11) at=1339.000n
let bits_wrong = bits_wrong + ((s27_11 gt vh) ne 1)
meas tran s27_12 find v(q12) at=1339.000n
let bits_wrong = bits_wrong + ((s27_12 gt vh) ne 1)
meas tran s27_13 find v(q13) at=1339.000n
let bits_wrong = bits_wrong + ((s27_13 gt vh) ne 1)
meas tran s27_14 find v(q14) at=1339.000n
let bits_wrong = bits_wrong + ((s27_14 gt vh) ne 1)
meas tran s27_15 find v(q15) at=1339.000n
let bits_wrong = bits_wrong + ((s27_15 gt vh) ne 1)
meas tran s28_0 find v(q0) at=1351.000n
let bits_wrong = bits_wrong + ((s28_0 gt vh) ne 1)
meas tran s28_1 find v(q1) at=1351.000n
let bits_wrong = bits_wrong + ((s28_1 gt vh) ne 1)
meas tran s28_2 find v(q2) at=1351.000n
let bits_wrong = bits_wrong + ((s28_2 gt vh) ne 1)
meas tran s28_3 find v(q3) at=1351.000n
let bits_wrong = bits_wrong + ((s28_3 gt vh) ne 1)
meas tran s28_4 find v(q4) at=1351.000n
let bits_wrong = bits_wrong + ((s28_4 gt vh) ne 1)
meas tran s28_5 find v(q5) at=1351.000n
let bits_wrong = bits_wrong + ((s28_5 gt vh) ne 1)
meas tran s28_6 find v(q6) at=1351.000n
let bits_wrong = bits_wrong + ((s28_6 gt vh) ne 1)
meas tran s28_7 find v(q7) at=1351.000n
let bits_wrong = bits_wrong + ((s28_7 gt vh) ne 1)
meas tran s28_8 find v(q8) at=1351.000n
let bits_wrong = bits_wrong + ((s28_8 gt vh) ne 1)
meas tran s28_9 find v(q9) at=1351.000n
let bits_wrong = bits_wrong + ((s28_9 gt vh) ne 1)
meas tran s28_10 find v(q10) at=1351.000n
let bits_wrong = bits_wrong + ((s28_10 gt vh) ne 1)
meas tran s28_11 find v(q11) at=1351.000n
let bits_wrong = bits_wrong + ((s28_11 gt vh) ne 1)
meas tran s28_12 find v(q12) at=1351.000n
let bits_wrong = bits_wrong + ((s28_12 gt vh) ne 1)
meas tran s28_13 find v(q13) at=1351.000n
let bits_wrong = bits_wrong + ((s28_13 gt vh) ne 1)
meas tran s28_14 find v(q14) at=1351.000n
let bits_wrong = bits_wrong + ((s28_14 gt vh) ne 1)
meas tran s28_15 find v(q15) at=1351.000n
let bits_wrong = bits_wrong + ((s28_15 gt vh) ne 1)
meas tran s29_0 find v(q0) at=1363.000n
let bits_wrong = bits_wrong + ((s29_0 gt vh) ne 1)
meas tran s29_1 find v(q1) at=1363.000n
let bits_wrong = bits_wrong + ((s29_1 gt vh) ne 1)
meas tran s29_2 find v(q2) at=1363.000n
let bits_wrong = bits_wrong + ((s29_2 gt vh) ne 1)
meas tran s29_3 find v(q3) at=1363.000n
let bits_wrong = bits_wrong + ((s29_3 gt vh) ne 1)
meas tran s29_4 find v(q4) at=1363.000n
let bits_wrong = bits_wrong + ((s29_4 gt vh) ne 1)
meas tran s29_5 find v(q5) at=1363.000n
let bits_wrong = bits_wrong + ((s29_5 gt vh) ne 1)
meas tran s29_6 find v(q6) at=1363.000n
let bits_wrong = bits_wrong + ((s29_6 gt vh) ne 1)
meas tran s29_7 find v(q7) at=1363.000n
let bits_wrong = bits_wrong + ((s29_7 gt vh) ne 1)
meas tran s29_8 find v(q8) at=1363.000n
let bits_wrong = bits_wrong + ((s29_8 gt vh) ne 1)
meas tran s29_9 find v(q9) at=1363.000n
let bits_wrong = bits_wrong + ((s29_9 gt vh) ne 1)
meas tran s29_10 find v(q10) at=1363.000n
let bits_wrong = bits_wrong + ((s29_10 gt vh) ne 1)
meas tran s29_11 find v(q11) at=1363.000n
let bits_wrong = bits_wrong + ((s29_11 gt vh) ne 1)
meas tran s29_12 find v(q12) at=1363.000n
let bits_wrong = bits_wrong + ((s29_12 gt vh) ne 1)
meas tran s29_13 find v(q13) at=1363.000n
let bits_wrong = bits_wrong + ((s29_13 gt vh) ne 1)
meas tran s29_14 find v(q14) at=1363.000n
let bits_wrong = bits_wrong + ((s29_14 gt vh) ne 1)
meas tran s29_15 find v(q15) at=1363.000n
let bits_wrong = bits_wrong + ((s29_15 gt vh) ne 1)
meas tran s30_0 find v(q0) at=1375.000n
let bits_wrong = bits_wrong + ((s30_0 gt vh) ne 1)
meas tran s30_1 find v(q1) at=1375.000n
let bits_wrong = bits_wrong + ((s30_1 gt vh) ne 1)
meas tran s30_2 find v(q2) at=1375.000n
let bits_wrong = bits_wrong + ((s30_2 gt vh) ne 1)
meas tran s30_3 find v(q3) at=1375.000n
let bits_wrong = bits_wrong + ((s30_3 gt vh) ne 1)
meas tran s30_4 find v(q4) at=1375.000n
let bits_wrong = bits_wrong + ((s30_4 gt vh) ne 1)
meas tran s30_5 find v(q5) at=1375.000n
let bits_wrong = bits_wrong + ((s30_5 gt vh) ne 1)
meas tran s30_6 find v(q6) at=1375.000n
let bits_wrong = bits_wrong + ((s30_6 gt vh) ne 1)
meas tran s30_7 find v(q7) at=1375.000n
let bits_wrong = bits_wrong + ((s30_7 gt vh) ne 1)
meas tran s30_8 find v(q8) at=1375.000n
let bits_wrong = bits_wrong + ((s30_8 gt vh) ne 1)
meas tran s30_9 find v(q9) at=1375.000n
let bits_wrong = bits_wrong + ((s30_9 gt vh) ne 1)
meas tran s30_10 find v(q10) at=1375.000n
let bits_wrong = bits_wrong + ((s30_10 gt vh) ne 1)
meas tran s30_11 find v(q11) at=1375.000n
let bits_wrong = bits_wrong + ((s30_11 gt vh) ne 1)
meas tran s30_12 find v(q12) at=1375.000n
let bits_wrong = bits_wrong + ((s30_12 gt vh) ne 1)
meas tran s30_13 find v(q13) at=1375.000n
let bits_wrong = bits_wrong + ((s30_13 gt vh) ne 1)
meas tran s30_14 find v(q14) at=1375.000n
let bits_wrong = bits_wrong + ((s30_14 gt vh) ne 1)
meas tran s30_15 find v(q15) at=1375.000n
let bits_wrong = bits_wrong + ((s30_15 gt vh) ne 1)
meas tran s31_0 find v(q0) at=1387.000n
let bits_wrong = bits_wrong + ((s31_0 gt vh) ne 1)
meas tran s31_1 find v(q1) at=1387.000n
let bits_wrong = bits_wrong + ((s31_1 gt vh) ne 1)
meas tran s31_2 find v(q2) at=1387.000n
let bits_wrong = bits_wrong + ((s31_2 gt vh) ne 1)
meas tran s31_3 find v(q3) at=1387.000n
let bits_wrong = bits_wrong + ((s31_3 gt vh) ne 1)
meas tran s31_4 find v(q4) at=1387.000n
let bits_wrong = bits_wrong + ((s31_4 gt vh) ne 1)
meas tran s31_5 find v(q5) at=1387.000n
let bits_wrong = bits_wrong + ((s31_5 gt vh) ne 1)
meas tran s31_6 find v(q6) at=1387.000n
let bits_wrong = bits_wrong + ((s31_6 gt vh) ne 1)
meas tran s31_7 find v(q7) at=1387.000n
let bits_wrong = bits_wrong + ((s31_7 gt vh) ne 1)
meas tran s31_8 find v(q8) at=1387.000n
let bits_wrong = bits_wrong + ((s31_8 gt vh) ne 1)
meas tran s31_9 find v(q9) at=1387.000n
let bits_wrong = bits_wrong + ((s31_9 gt vh) ne 1)
meas tran s31_10 find v(q10) at=1387.000n
let bits_wrong = bits_wrong + ((s31_10 gt vh) ne 1)
meas tran s31_11 find v(q11) at=1387.000n
let bits_wrong = bits_wrong + ((s31_11 gt vh) ne 1)
meas tran s31_12 find v(q12) at=1387.000n
let bits_wrong = bits_wrong + ((s31_12 gt vh) ne 1)
meas tran s31_13 find v(q13) at=1387.000n
let bits_wrong = bits_wrong + ((s31_13 gt vh) ne 1)
meas tran s31_14 find v(q14) at=1387.000n
let bits_wrong = bits_wrong + ((s31_14 gt vh) ne 1)
meas tran s31_15 find v(q15) at=1387.000n
let bits_wrong = bits_wrong + ((s31_15 gt vh) ne 1)
meas tran s32_0 find v(q0) at=1399.000n
let bits_wrong = bits_wrong + ((s32_0 gt vh) ne 1)
meas tran s32_1 find v(q1) at=1399.000n
let bits_wrong = bits_wrong + ((s32_1 gt vh) ne 1)
meas tran s32_2 find v(q2) at=1399.000n
let bits_wrong = bits_wrong + ((s32_2 gt vh) ne 1)
meas tran s32_3 find v(q3) at=1399.000n
let bits_wrong = bits_wrong + ((s32_3 gt vh) ne 1)
meas tran s32_4 find v(q4) at=1399.000n
let bits_wrong = bits_wrong + ((s32_4 gt vh) ne 1)
meas tran s32_5 find v(q5) at=1399.000n
let bits_wrong = bits_wrong + ((s32_5 gt vh) ne 1)
meas tran s32_6 find v(q6) at=1399.000n
let bits_wrong = bits_wrong + ((s32_6 gt vh) ne 1)
meas tran s32_7 find v(q7) at=1399.000n
let bits_wrong = bits_wrong + ((s32_7 gt vh) ne 1)
meas tran s32_8 find v(q8) at=1399.000n
let bits_wrong = bits_wrong + ((s32_8 gt vh) ne 1)
meas tran s32_9 find v(q9) at=1399.000n
let bits_wrong = bits_wrong + ((s32_9 gt vh) ne 1)
meas tran s32_10 find v(q10) at=1399.000n
let bits_wrong = bits_wrong + ((s32_10 gt vh) ne 1)
meas tran s32_11 find v(q11) at=1399.000n
let bits_wrong = bits_wrong + ((s32_11 gt vh) ne 1)
meas tran s32_12 find v(q12) at=1399.000n
let bits_wrong = bits_wrong + ((s32_12 gt vh) ne 1)
meas tran s32_13 find v(q13) at=1399.000n
let bits_wrong = bits_wrong + ((s32_13 gt vh) ne 1)
meas tran s32_14 find v(q14) at=1399.000n
let bits_wrong = bits_wrong + ((s32_14 gt vh) ne 1)
meas tran s32_15 find v(q15) at=1399.000n
let bits_wrong = bits_wrong + ((s32_15 gt vh) ne 1)
meas tran s33_0 find v(q0) at=1411.000n
let bits_wrong = bits_wrong + ((s33_0 gt vh) ne 0)
meas tran s33_1 find v(q1) at=1411.000n
let bits_wrong = bits_wrong + ((s33_1 gt vh) ne 0)
meas tran s33_2 find v(q2) at=1411.000n
let bits_wrong = bits_wrong + ((s33_2 gt vh) ne 0)
meas tran s33_3 find v(q3) at=1411.000n
let bits_wrong = bits_wrong + ((s33_3 gt vh) ne 0)
meas tran s33_4 find v(q4) at=1411.000n
let bits_wrong = bits_wrong + ((s33_4 gt vh) ne 0)
meas tran s33_5 find v(q5) at=1411.000n
let bits_wrong = bits_wrong + ((s33_5 gt vh) ne 0)
meas tran s33_6 find v(q6) at=1411.000n
let bits_wrong = bits_wrong + ((s33_6 gt vh) ne 0)
meas tran s33_7 find v(q7) at=1411.000n
let bits_wrong = bits_wrong + ((s33_7 gt vh) ne 0)
meas tran s33_8 find v(q8) at=1411.000n
let bits_wrong = bits_wrong + ((s33_8 gt vh) ne 0)
meas tran s33_9 find v(q9) at=1411.000n
let bits_wrong = bits_wrong + ((s33_9 gt vh) ne 0)
meas tran s33_10 find v(q10) at=1411.000n
let bits_wrong = bits_wrong + ((s33_10 gt vh) ne 0)
meas tran s33_11 find v(q11) at=1411.000n
let bits_wrong = bits_wrong + ((s33_11 gt vh) ne 0)
meas tran s33_12 find v(q12) at=1411.000n
let bits_wrong = bits_wrong + ((s33_12 gt vh) ne 0)
meas tran s33_13 find v(q13) at=1411.000n
let bits_wrong = bits_wrong + ((s33_13 gt vh) ne 0)
meas tran s33_14 find v(q14) at=1411.000n
let bits_wrong = bits_wrong + ((s33_14 gt vh) ne 0)
meas tran s33_15 find v(q15) at=1411.000n
let bits_wrong = bits_wrong + ((s33_15 gt vh) ne 0)
echo "bits_wrong = $&bits_wrong"
.endc
.end
