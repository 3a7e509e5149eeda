* comparator from before the tail-bias hold, with the tail gate on vbp
.subckt comparator col ramp az azh clkb pd q vbp vdd vss
xccol col gcol sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xazcol gcol az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xpreamp gcol gramp mirror out vbp vdd vss preamp
.ends comparator
