* Column load sink
.subckt column_load col vbn vbc discharge colhigh parkb vdd vss

* cascodes, one above each sink unit
* 8/2 um keeps gm/ID near 30 and raises the output resistance, long against DIBL
xcasc1 col vbc mid1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc2 col vbc mid2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcasc3 col vbc mid3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink units, three of the four in the bias reference
* 5/1 um for weak inversion at 0.5 uA each and for matching
xsink1 mid1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink2 mid2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink3 mid3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* discharge switch
* 0.42/0.5 um takes 2.4 pF below the lowest row level in 20 ns at ss,
* and stops short of 0 V at ff
xdischarge col discharge vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up for switched biasing
* An nfet from vdd lifts the column to a threshold below vdd, above the
* follower's gate, so the follower turns off. A pfet to vdd lifted it a
* threshold higher, and the gate that follows the column through Ccol rose
* 0.215 V above vdd at ss. 1/0.5 um lvt sources the sink's 1.5 uA a few tens of
* mV below its highest level.
xpullup vdd colhigh col vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park switch for power-down
* A pfet takes the column all the way to vdd, where the follower and the lift
* draw nothing. A column lifted by an nfet or by the follower itself creeps up
* in subthreshold and draws C n Ut / t, about 65 nA a column 1.5 us into
* power-down at ff, 105 C. L of 0.5 um leaks a few pA while the row runs.
xpark col parkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwire_mid1 mid1 vss 1f
cwire_mid2 mid2 vss 1f
cwire_mid3 mid3 vss 1f
.ends column_load
