* comparator with its az switch split into two fingers
.subckt comparator col ramp az azh clkb pd settle q vbp vdd vss
xccol gcol col sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xazcol1 gcol az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xazcol2 out az gcol vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xpreamp gcol gramp mirror out vhold vdd vss preamp
.ends comparator
