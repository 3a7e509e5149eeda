* Readout for a pair of columns
* Two column loads and comparator cores share one bias, one set of switch
* drivers and one latch clock. colhigh lifts both columns for switched biasing,
* and power-down parks them at vdd.
.subckt readout_pair col_a col_b ramp clk pd_in settle_in discharge_in colhigh_in az_in azh_in latch_en qout_a qout_b vdd vss

* column loads
xload_a col_a vbn vbc discharge lift parkb vdd vss column_load
xload_b col_b vbn vbc discharge lift parkb vdd vss column_load

* bias, shared, at twice the single column's core current
xbias pd vbn vbc vbp vdd vss bias_pair

* comparator cores
xcomparator_a col_a ramp az azh clkb pd settle q_a vbp vdd vss comparator
xcomparator_b col_b ramp az azh clkb pd settle q_b vbp vdd vss comparator

* switch and power-down drivers, each for two loads
xdrvpd pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_4
xdrvdis discharge_in vss vss vdd vdd discharge sky130_fd_sc_hd__buf_2
xdrvaz az_in vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xdrvazh azh_in vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
xdrvsettle settle_in vss vss vdd vdd settle sky130_fd_sc_hd__buf_2

* lift and park gates
xdrvlift colhigh_in vss vss vdd vdd lift sky130_fd_sc_hd__buf_2
xdrvpark pd_in vss vss vdd vdd parkb sky130_fd_sc_hd__inv_2

* latch clock
* clk goes on the top of the nand2 stack, so with latch_en low the clock
* only moves a floating internal node and draws no current in power-down.
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_2

* output drivers
xdrvq_a q_a vss vss vdd vdd qout_a sky130_fd_sc_hd__buf_1
xdrvq_b q_b vss vss vdd vdd qout_b sky130_fd_sc_hd__buf_1

* wire loads, twice the single column's on the shared lines
cwpd pd vss 10f
cwdis discharge vss 4f
cwlift lift vss 4f
cwparkb parkb vss 4f
cwaz az vss 6f
cwazh azh vss 4f
cwsettle settle vss 4f
cwclkb clkb vss 8f
cwvbp vbp vss 6f
cwvbn vbn vss 6f
cwvbc vbc vss 4f
cwq_a q_a vss 2f
cwq_b q_b vss 2f
.ends readout_pair
