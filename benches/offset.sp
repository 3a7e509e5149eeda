Comparator offset bench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, released at the start
xbias pd vbn vbc vbp vdd vss bias

* clock and sequence through kit buffers
vclk clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclkbuf clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vlatchen latch_en_source 0 pwl(0 0 1145n 0 1145.1n {vdd})
xlatchenbuf latch_en_source vss vss vdd vdd latch_en sky130_fd_sc_hd__buf_2
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1
vaz az_source 0 pwl(0 0 600n 0 600.1n {vdd} 1145n {vdd} 1145.1n 0)
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2

* azh opens just ahead of an evaluation edge, at the end of a reset half-period
vazh azh_source 0 pwl(0 0 600n 0 600.1n {vdd} 1259.5n {vdd} 1259.6n 0)
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
vsettle settle_source 0 pwl(0 {vdd} 580n {vdd} 580.1n 0)
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2

* column through the follower impedance
vcol column_source 0 0.45
rcol column_source col 30k
ccolumn col vss 2p

* ramp through 1 kOhm
* It dwells 100 ns at the bottom, so the preamp has caught up before the sweep starts.
vramp ramp_source 0 pwl(0n 0.6 1300n 0.6 1350n 0.595 1450n 0.595 2450n 0.605 3450n 0.595)
rramp ramp_source ramp 1k

* comparator and its next stage
xdut col ramp az azh clkb pd settle q vbp vdd vss comparator
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* record
.tran 0.05n 3.46u
.control
set wr_singlescale
set wr_vecnames
save v(ramp_source) v(q)
run
wrdata offset.txt v(ramp_source) v(q)
.endc
.end
