* preamp
.subckt preamp gcol gramp mirror out vbp vdd vss
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xcol out gcol tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=1.2
xramp mirror gramp tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=1.2
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xsink out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
.ends preamp

* a switch of the same shape in another cell, which must be left alone
.subckt decoy gcol az out vss
xdecoy gcol az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends decoy

* comparator
.subckt comparator col ramp az azh clkb pd settle q vbp vdd vss
xccol gcol col sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcramp gramp ramp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsettlen vbp settle vhold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xazcol gcol az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 $ L 0.5 for leakage
xazramp gramp az mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xazh out azh ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpreamp gcol gramp mirror out vhold vdd vss preamp
cgcol gcol vss 3f
cout out vss 3f
.ends comparator
