* comparator whose az switch on gcol goes to ref instead of out
.subckt comparator col ramp az azh clkb pd settle q vbp vdd vss
xccol gcol col sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xazcol gcol az ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xazh gcol azh out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpreamp gcol gramp mirror out vhold vdd vss preamp
.ends comparator
