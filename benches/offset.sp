Comparator offset bench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* sequence
* The operating point is solved with settle, az and azh closed, as in a row
* before settle falls. The transient then opens them in the sequencer's order.
* az opens 10 cycles after settle where the sequencer waits 46, because the
* zeroing loop has long settled by then. The 46-cycle gap read every crossing
* within one clock on the same seeds (doc/failures/offset-bench-tolerance.md).
.param tsettle=25n gap=100n
.param taz={tsettle+gap} tazh={taz+114.5n} tstart={tazh+25n}
.csparam taz={taz}

* bias
xbias pd vbn vbc vbp vdd vss bias

* clock and sequence through kit buffers
vclk clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclkbuf clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vlatchen latch_en_source 0 pwl(0 0 {taz} 0 {taz+0.1n} {vdd})
xlatchenbuf latch_en_source vss vss vdd vdd latch_en sky130_fd_sc_hd__buf_2
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1
vaz az_source 0 pwl(0 {vdd} {taz} {vdd} {taz+0.1n} 0)
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_source 0 pwl(0 {vdd} {tazh} {vdd} {tazh+0.1n} 0)
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
vsettle settle_source 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle+0.1n} 0)
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2

* column through the follower impedance
vcol column_source 0 0.45
rcol column_source col 30k
ccolumn col vss 2p

* ramp controller in Icarus
* It seeks the trip point at 0.03 mV/ns, holds, and crosses it once each way
* at 0.01 mV/ns. Each slope change falls on a rising clock edge.
vstart start 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd})
aramp_in [clk start q_next] [clk_d start_d q_d] ramp_in
aramp [clk_d start_d q_d] [rise_d fall_d fast_d done_d] null ramp_rtl
aramp_out [rise_d fall_d fast_d done_d] [rise fall fast done] ramp_out
.model ramp_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ramp_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_ramp.vvp"] delay=100p
.model ramp_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* ramp integrator, 10 nA into 1 pF for 0.01 mV/ns, through 1 kOhm
bslope 0 slope i = 10n*(v(rise)-v(fall))*(1+2*v(fast))
cslope slope 0 1p
rslope slope 0 1e15
bramp ramp_source 0 v = 0.6 + v(slope)
rramp ramp_source ramp 1k

* comparator and its next stage
xdut col ramp az azh clkb pd settle q vbp vdd vss comparator
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* accuracy
* ref floats on Chold from azh opening, so it integrates the current error
* of every time step. The default abstol of 1 pA moved a crossing by up to
* seven clocks of ramp over a microsecond.
.option abstol=1e-14

* record
* The 0.05 ns print step caps the time step, which the latch's kickback on the
* floating ref needs. The stop ends the run once the second crossing is seen,
* and ngspice reports it as "Too many iterations without convergence".
.control
set wr_singlescale
set wr_vecnames
save v(ramp_source) v(q) v(rise) v(fall) v(fast) v(done) v(xdut.vhold) v(vbp)
stop when v(done) > 0.5
tran 0.05n 1.5u
* held tail against the bias line as az opens
let tail_at_az = v(xdut.vhold) - v(vbp)
meas tran tail_hold find tail_at_az at=$&taz
let tail_hold_mv = 1e3*tail_hold
echo "tail_hold_mv = $&tail_hold_mv"
wrdata offset.txt v(ramp_source) v(q) v(rise) v(fall) v(fast) v(done)
.endc
.end
