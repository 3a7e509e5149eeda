* Auto-zero preamp
.subckt preamp gcol gramp mirror out vbp vdd vss

* tail, ten bias units of 2 uA each at tt
* Ten units rather than six keep the ramp lag inside the delay row at ss.
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, wells tied to the tail
xcol out gcol tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/ID near 15, gain above 30 at ff
xramp mirror gramp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.9 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xcol

* mirror
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low gm/ID for noise, out near 0.65 V
xsink out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xdiode

* wire load
ctail tail vss 5f
.ends preamp
