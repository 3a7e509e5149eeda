* dryreset pair top level
* Two pixels on one row, each on its own 2 pF column, into one readout.
.subckt dryreset_pair vrst rst sel fd_a fd_b ramp clk pd_in settle_in discharge_in colhigh_in az_in azh_in latch_en qout_a qout_b vdd vss

* pixels and column lines
xpixel_a vrst rst fd_a sel col_a vdd vss pixel3t
xpixel_b vrst rst fd_b sel col_b vdd vss pixel3t
* column lines of the array, estimated wire capacitance
ccolumn_a col_a vss 2p
ccolumn_b col_b vss 2p

* readout
xreadout col_a col_b ramp clk pd_in settle_in discharge_in colhigh_in az_in azh_in latch_en qout_a qout_b vdd vss readout_pair
.ends dryreset_pair
