* Auto-zeroed column comparator
.include "preamp.spice"
.include "strongarm.spice"

.subckt comparator col ramp az azh clkb pd q vbp vdd vss

* input capacitors, 14 um squares of 400 fF
xccol col gcol sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcramp ramp gramp sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* auto-zero switches
* L 0.5 holds the off leakage near 0.01 nA at ff, 105 C, far below the gcol droop limit.
xazcol gcol az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazramp gramp az mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xazcol

* output hold, Chold and Cout as a matched pair of 50 fF
* The shorted dummy, half of xazh, takes back the channel charge that xazh
* leaves on Chold. xazh is twice the minimum width so that the dummy can be minimum.
xazh out azh ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the dummy
xazhdummy ref azhb ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of xazh
xazhinvp azhb azh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for leakage
xazhinvn azhb azh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xchold ref vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* preamp and latch
xpreamp gcol gramp mirror out vbp vdd vss preamp
xlatch out ref clkb pd q vdd vss strongarm

* wire load
cgcol gcol vss 3f
cgramp gramp vss 3f
cmirror mirror vss 3f
cout out vss 3f
cref ref vss 2f
cazhb azhb vss 1f
.ends comparator
