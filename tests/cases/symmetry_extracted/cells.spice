* comparator, extracted by Magic
.subckt comparator col ramp az azh clkb
+ pd settle q vbp vdd vss
* input capacitors, four 7 um units on gcol and one 14 um square on gramp
X0 gcol col sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X1 gcol col sky130_fd_pr__cap_mim_m3_1 l=7
+ w=7 $ split over two lines
X2 gcol col sky130_fd_pr__cap_mim_m3_1 l=7 w=7 m=2
X3 gramp ramp sky130_fd_pr__cap_mim_m3_1 l = 14 w = 14
X4 ref vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=4.2 w=4.2
X6 vhold vdd sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
X7 gcol az out vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X8 gramp az mirror vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X9 out gcol tail tail sky130_fd_pr__pfet_01v8_lvt ad=10.44 pd=72.58 as=10.44 ps=72.58 w=36 l=1.2
X10 mirror gramp tail tail sky130_fd_pr__pfet_01v8_lvt ad=10.44 pd=72.58 as=10.44 ps=72.58 w=36 l=1.2
X11 tail vhold vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X12 out ref a_n210_1043# vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
Cw0 gcol vss 2.5f
Cw1 gcol gramp 0.5e-15 ; coupling between the gates
Cw2 gramp vss 1.5e-15
Cw3 GRAMP VSUBS 0.25fF
Cw4 gcol out 0.25f
Cw5 out vss 3.1f
Cw6 ref vss 4.2f
Cw7 out ref 0.4f
Cw8 a_n210_1043# vss 1.1f
Cw9 out out 5f
Rtie0 vss VSUBS 1m
.ends comparator
