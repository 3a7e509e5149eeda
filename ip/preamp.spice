* Auto-zero preamp
.subckt preamp gcol gramp mirror out vbp vdd vss

* tail, ten bias units of 2 uA each at tt
* Ten units hold delay_slow_hot near 34 ns now that out carries no Cout, and
* bring the active power at tt under 90 uW (twelve and fourteen units drew 93
* and 100 uW on the extracted core).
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
xcol out gcol tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=1.2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ L 1.2 for gain at ff
xramp mirror gramp tail tail sky130_fd_pr__pfet_01v8_lvt w=36 l=1.2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to xcol

* mirror
* The gates are zeroed to this diode's Vgs, so it sits near weak inversion to
* leave the tail in saturation when both gates rise 200 mV at ss.
xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ zeroed level 0.60 V at ss
xsink out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xdiode
.ends preamp
