* 3T pixel
.subckt pixel3t vrst rst fd sel col vdd vss

* reset, follower and select
* reset at minimum width to keep its charge and leakage off fd small
xreset vrst rst fd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide follower so its gate-source drop stays low at 1.5 uA
xfollow vdd fd src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* select sized to drop a few mV
xselect src sel col vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwire_src src vss 2f
.ends pixel3t
