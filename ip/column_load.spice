* Column load sink
.subckt column_load col vbn vbc discharge colhighb vdd vss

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
* lifts the column above the follower's gate so that the follower turns off;
* 1/0.5 um takes 2.85 pF to vdd well inside the 80 off cycles at ss, and at
* L of 0.5 um it leaks a few pA in power-down
xpullup col colhighb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwire_mid1 mid1 vss 1f
cwire_mid2 mid2 vss 1f
cwire_mid3 mid3 vss 1f
.ends column_load
