Comparator delay bench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, released at the start
xbias pd vbn vbc vbp vdd vss bias

* clock and sequence through kit buffers
* The operating point is solved with settle, az and azh closed, as every row
* is before settle opens. settle then opens ten cycles ahead of az rather than
* the sequencer's 46, since the zeroing loop settles on the held tail within six.
vclk clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclkbuf clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vlatchen latch_en_source 0 pwl(0 0 115n 0 115.1n {vdd})
xlatchenbuf latch_en_source vss vss vdd vdd latch_en sky130_fd_sc_hd__buf_2
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1
vaz az_source 0 pwl(0 {vdd} 115n {vdd} 115.1n 0)
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2

* azh opens just ahead of an evaluation edge, at the end of a reset half-period
vazh azh_source 0 pwl(0 {vdd} 229.5n {vdd} 229.6n 0)
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
vsettle settle_source 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2

* column through the follower impedance
vcol column_source 0 0.45
rcol column_source col 30k
ccolumn col vss 2p

* ramp through 1 kOhm
vramp ramp_source 0 pwl(0 0.6 270n 0.6 281n 0.592 471n 0.611 482n 0.592 672n 0.611 683n 0.592 873n 0.611 884n 0.592 1074n 0.611 1085n 0.592 1275n 0.611 1286n 0.592 1476n 0.611 1487n 0.592 1677n 0.611 1688n 0.592 1878n 0.611 1889n 0.592 2079n 0.611 2090n 0.592 2280n 0.611)
rramp ramp_source ramp 1k

* comparator and its next stage
xdut col ramp az azh clkb pd settle q vbp vdd vss comparator
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* solver settings
* ref floats on Chold for two hundred clock cycles and keeps every cycle's
* charge error, so the step stays at 0.1 ns and reltol at 1e-4. A looser
* reltol or a longer step moves the later crossings by tenths of a nanosecond.
.option reltol=1e-4 klu
.tran 0.1n 2.28u

* record
.control
set wr_singlescale
set wr_vecnames
save v(ramp_source) v(q) v(xdut.vhold) v(vbp)
run
wrdata delay.txt v(ramp_source) v(q)

* print the held tail against vbp just before az opens
let tail_at_az = 1e3 * (v(xdut.vhold) - v(vbp))
meas tran tail_hold_mv find tail_at_az at=114n
.endc
.end
