* comparator, flat as extracted, with the switch written source first
.SUBCKT comparator col ramp az azh clkb pd settle q vbp vdd vss
X0 out az gcol vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=0.5
X1 a_10_20# az mirror vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=0.5
X2 out gcol a_30_40# a_30_40# sky130_fd_pr__pfet_01v8_lvt w=36 l=1.2
X3 a_30_40# vhold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X4 gcol az out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
C0 gcol vss 4.2f
C1 out vss 3.1f
.ENDS
