* core, extracted by Magic
.subckt core pad gndi slew_en ground_en run clk vdd vss
X0 xvco_n1 xvco_n15 xvco_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X1 xvco_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X2 vdd vgp xvco_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X3 vss vsn xvco_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X4 xvco_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X5 xvco_nr run xvco_nv vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X6 xvco_n1 xvco_n15 xvco_nr vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw0 xvco_pv vdd 3e-15
Cw1 xvco_pv xvco_n1 1e-15
Cw2 xvco_nv vss 2e-15
Cw3 xvco_nv xvco_n1 1e-15
Cw4 xvco_pv xvco_nv 1e-15
X7 xvco_n2 xvco_n1 xvco_x2_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X8 xvco_x2_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X9 vdd vgp xvco_x2_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X10 vss vsn xvco_x2_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X11 xvco_x2_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X12 xvco_n2 xvco_n1 xvco_x2_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw5 xvco_x2_pv vdd 3e-15
Cw6 xvco_x2_pv xvco_n2 1e-15
Cw7 xvco_x2_nv vss 2e-15
Cw8 xvco_x2_nv xvco_n2 1e-15
X13 xvco_n3 xvco_n2 xvco_x3_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X14 xvco_x3_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X15 vdd vgp xvco_x3_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X16 vss vsn xvco_x3_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X17 xvco_x3_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X18 xvco_n3 xvco_n2 xvco_x3_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw9 xvco_x3_pv vdd 3e-15
Cw10 xvco_x3_pv xvco_n3 1e-15
Cw11 xvco_x3_nv vss 2e-15
Cw12 xvco_x3_nv xvco_n3 1e-15
X19 xvco_n4 xvco_n3 xvco_x4_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X20 xvco_x4_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X21 vdd vgp xvco_x4_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X22 vss vsn xvco_x4_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X23 xvco_x4_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X24 xvco_n4 xvco_n3 xvco_x4_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw13 xvco_x4_pv vdd 3e-15
Cw14 xvco_x4_pv xvco_n4 1e-15
Cw15 xvco_x4_nv vss 2e-15
Cw16 xvco_x4_nv xvco_n4 1e-15
X25 xvco_n5 xvco_n4 xvco_x5_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X26 xvco_x5_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X27 vdd vgp xvco_x5_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X28 vss vsn xvco_x5_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X29 xvco_x5_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X30 xvco_n5 xvco_n4 xvco_x5_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw17 xvco_x5_pv vdd 3e-15
Cw18 xvco_x5_pv xvco_n5 1e-15
Cw19 xvco_x5_nv vss 2e-15
Cw20 xvco_x5_nv xvco_n5 1e-15
X31 xvco_n6 xvco_n5 xvco_x6_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X32 xvco_x6_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X33 vdd vgp xvco_x6_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X34 vss vsn xvco_x6_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X35 xvco_x6_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X36 xvco_n6 xvco_n5 xvco_x6_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw21 xvco_x6_pv vdd 3e-15
Cw22 xvco_x6_pv xvco_n6 1e-15
Cw23 xvco_x6_nv vss 2e-15
Cw24 xvco_x6_nv xvco_n6 1e-15
X37 xvco_n7 xvco_n6 xvco_x7_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X38 xvco_x7_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X39 vdd vgp xvco_x7_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X40 vss vsn xvco_x7_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X41 xvco_x7_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X42 xvco_n7 xvco_n6 xvco_x7_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw25 xvco_x7_pv vdd 3e-15
Cw26 xvco_x7_pv xvco_n7 1e-15
Cw27 xvco_x7_nv vss 2e-15
Cw28 xvco_x7_nv xvco_n7 1e-15
X43 xvco_n8 xvco_n7 xvco_x8_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X44 xvco_x8_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X45 vdd vgp xvco_x8_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X46 vss vsn xvco_x8_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X47 xvco_x8_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X48 xvco_n8 xvco_n7 xvco_x8_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw29 xvco_x8_pv vdd 3e-15
Cw30 xvco_x8_pv xvco_n8 1e-15
Cw31 xvco_x8_nv vss 2e-15
Cw32 xvco_x8_nv xvco_n8 1e-15
X49 xvco_n10 xvco_n9 xvco_x10_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X50 xvco_x10_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X51 vdd vgp xvco_x10_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X52 vss vsn xvco_x10_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X53 xvco_x10_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X54 xvco_n10 xvco_n9 xvco_x10_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw33 xvco_x10_pv vdd 3e-15
Cw34 xvco_x10_pv xvco_n10 1e-15
Cw35 xvco_x10_nv vss 2e-15
Cw36 xvco_x10_nv xvco_n10 1e-15
X55 xvco_n11 xvco_n10 xvco_x11_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X56 xvco_x11_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X57 vdd vgp xvco_x11_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X58 vss vsn xvco_x11_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X59 xvco_x11_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X60 xvco_n11 xvco_n10 xvco_x11_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw37 xvco_x11_pv vdd 3e-15
Cw38 xvco_x11_pv xvco_n11 1e-15
Cw39 xvco_x11_nv vss 2e-15
Cw40 xvco_x11_nv xvco_n11 1e-15
X61 xvco_n12 xvco_n11 xvco_x12_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X62 xvco_x12_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X63 vdd vgp xvco_x12_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X64 vss vsn xvco_x12_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X65 xvco_x12_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X66 xvco_n12 xvco_n11 xvco_x12_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw41 xvco_x12_pv vdd 3e-15
Cw42 xvco_x12_pv xvco_n12 1e-15
Cw43 xvco_x12_nv vss 2e-15
Cw44 xvco_x12_nv xvco_n12 1e-15
X67 xvco_n13 xvco_n12 xvco_x13_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X68 xvco_x13_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X69 vdd vgp xvco_x13_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X70 vss vsn xvco_x13_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X71 xvco_x13_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X72 xvco_n13 xvco_n12 xvco_x13_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw45 xvco_x13_pv vdd 3e-15
Cw46 xvco_x13_pv xvco_n13 1e-15
Cw47 xvco_x13_nv vss 2e-15
Cw48 xvco_x13_nv xvco_n13 1e-15
X73 xvco_n14 xvco_n13 xvco_x14_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X74 xvco_x14_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X75 vdd vgp xvco_x14_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X76 vss vsn xvco_x14_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X77 xvco_x14_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X78 xvco_n14 xvco_n13 xvco_x14_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw49 xvco_x14_pv vdd 3e-15
Cw50 xvco_x14_pv xvco_n14 1e-15
Cw51 xvco_x14_nv vss 2e-15
Cw52 xvco_x14_nv xvco_n14 1e-15
X79 xvco_n15 xvco_n14 xvco_x15_pv vdd sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.348 ps=2.98 w=1.2 l=0.15
X80 xvco_x15_pv vsp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X81 vdd vgp xvco_x15_pv vdd sky130_fd_pr__pfet_01v8 ad=1.044 pd=7.78 as=1.044 ps=7.78 w=3.6 l=0.15
X82 vss vsn xvco_x15_nv vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X83 xvco_x15_nv vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.15
X84 xvco_n15 xvco_n14 xvco_x15_nv vss sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
Cw53 xvco_x15_pv vdd 3e-15
Cw54 xvco_x15_pv xvco_n15 1e-15
Cw55 xvco_x15_nv vss 2e-15
Cw56 xvco_x15_nv xvco_n15 1e-15
.ends
