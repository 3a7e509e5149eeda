* dryreset top level
* Logic inputs come from the sequencer at logic level. Kit cells drive the
* switch gates and make the latch clock, so clkb rests high whenever
* latch_en is low.
.subckt dryreset vrst rst sel fd ramp clk pd_in settle_in discharge_in az_in azh_in latch_en qout vdd vss

* pixel and column line
xpixel vrst rst fd sel col vdd vss pixel3t
* lift and park tied off, since the single column never lifts its follower
xload col vbn vbc discharge vss vdd vdd vss column_load
* column line of the array, estimated wire capacitance
ccolumn col vss 2p

* bias
xbias pd vbn vbc vbp vdd vss bias

* comparator core
xcomparator col ramp az azh clkb pd settle q vbp vdd vss comparator

* switch and power-down drivers
xdrvpd pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xdrvdis discharge_in vss vss vdd vdd discharge sky130_fd_sc_hd__buf_2
xdrvaz az_in vss vss vdd vdd az sky130_fd_sc_hd__buf_1
xdrvazh azh_in vss vss vdd vdd azh sky130_fd_sc_hd__buf_1
xdrvsettle settle_in vss vss vdd vdd settle sky130_fd_sc_hd__buf_1

* latch clock
* clk goes on the top of the nand2 stack, so with latch_en low the clock
* only moves a floating internal node and draws no current in power-down.
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* output driver
xdrvq q vss vss vdd vdd qout sky130_fd_sc_hd__buf_1

* wire loads
cwpd pd vss 5f
cwdis discharge vss 2f
cwaz az vss 3f
cwazh azh vss 2f
cwsettle settle vss 2f
cwclkb clkb vss 4f
cwvbp vbp vss 3f
cwvbn vbn vss 3f
cwvbc vbc vss 2f
cwq q vss 2f
.ends dryreset
