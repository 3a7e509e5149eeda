Sequencer d_cosim smoke test

.param vdd=1.8
.include "$ROOT/benches/sequencer_cosim.inc"

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bench clock through a kit buffer
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clock 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* Pulse rst_n low just after the start, because Icarus sees no reset edge at time zero
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 20n 0 20.1n {vdd})

* two rows
ven enable 0 pwl(0 0 52n 0 52.1n {vdd} 1652n {vdd} 1652.1n 0 1852n 0 1852.1n {vdd})

* sequencer and its drivers
xseq clk rst_n enable 0 0 pd_q settle_q discharge_q colhigh_unused az_q azh_q latch_en_q ready_q sequencer_cosim
xpd pd_q 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xsettle settle_q 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
xdischarge discharge_q 0 0 vdd vdd discharge sky130_fd_sc_hd__buf_2
xaz az_q 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xazh azh_q 0 0 vdd vdd azh sky130_fd_sc_hd__buf_2
xlatch latch_en_q 0 0 vdd vdd latch_en sky130_fd_sc_hd__buf_2
xready ready_q 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2

* latch clock
xclkb clk latch_en 0 0 vdd vdd clkb sky130_fd_sc_hd__nand2_1

.save v(vdd) v(enable) v(clkb) v(pd) v(settle) v(discharge) v(az) v(azh) v(latch_en) v(ready)
* edges of the first row
.meas tran t_enable when v(enable)={vdd/2} rise=1
.meas tran t_pd_fall when v(pd)={vdd/2} fall=1
.meas tran t_settle_rise when v(settle)={vdd/2} rise=1
.meas tran t_settle_fall when v(settle)={vdd/2} fall=1
.meas tran t_discharge_rise when v(discharge)={vdd/2} rise=1
.meas tran t_discharge_fall when v(discharge)={vdd/2} fall=1
.meas tran t_az_rise when v(az)={vdd/2} rise=1
.meas tran t_az_fall when v(az)={vdd/2} fall=1
.meas tran t_azh_fall when v(azh)={vdd/2} fall=1
.meas tran t_latch_en_rise when v(latch_en)={vdd/2} rise=1
.meas tran t_ready_rise when v(ready)={vdd/2} rise=1
.meas tran pd_fall_ns param={(t_pd_fall - t_enable) * 1e9}
.meas tran settle_rise_ns param={(t_settle_rise - t_pd_fall) * 1e9}
.meas tran settle_fall_ns param={(t_settle_fall - t_pd_fall) * 1e9}
.meas tran settle_fall_before_az_open_ns param={(t_az_fall - t_settle_fall) * 1e9}
.meas tran discharge_rise_ns param={(t_discharge_rise - t_pd_fall) * 1e9}
.meas tran discharge_fall_ns param={(t_discharge_fall - t_pd_fall) * 1e9}
.meas tran az_rise_ns param={(t_az_rise - t_pd_fall) * 1e9}
.meas tran az_fall_ns param={(t_az_fall - t_pd_fall) * 1e9}
.meas tran azh_fall_ns param={(t_azh_fall - t_pd_fall) * 1e9}
.meas tran latch_en_rise_ns param={(t_latch_en_rise - t_pd_fall) * 1e9}
.meas tran ready_rise_ns param={(t_ready_rise - t_pd_fall) * 1e9}

* power-down and the second row
.meas tran t_enable_fall when v(enable)={vdd/2} fall=1
.meas tran t_pd_rise when v(pd)={vdd/2} rise=2
.meas tran t_latch_en_fall when v(latch_en)={vdd/2} fall=1
.meas tran t_pd_fall2 when v(pd)={vdd/2} fall=2
.meas tran t_ready_rise2 when v(ready)={vdd/2} rise=2
.meas tran pd_rise_ns param={(t_pd_rise - t_enable_fall) * 1e9}
.meas tran latch_en_fall_ns param={(t_latch_en_fall - t_pd_rise) * 1e9}
.meas tran row2_ready_rise_ns param={(t_ready_rise2 - t_pd_fall2) * 1e9}

.control

* Run exactly once, because a VVP simulation can't be started twice and batch
* ngspice runs a deck with .meas lines again after its control block
tran 50p 3.6u

* Count clkb falls unless latch_en was high 2 ns before, so that a latch_en
* rising while clk is high counts too
linearize v(vdd) v(clkb) v(latch_en)
let step = time[1] - time[0]
let lead = floor(2e-9 / step + 0.5)
let half = v(vdd)[0] / 2
let clkb_low = v(clkb) lt half
let latch_low = v(latch_en) lt half
let last = length(clkb_low) - 1
let falls = clkb_low[lead,last] * (1 - clkb_low[lead-1,last-1]) * latch_low[0,last-lead]
let clkb_low_before_latch_en = floor(mean(falls) * length(falls) + 0.5)
echo "clkb_low_before_latch_en = $&clkb_low_before_latch_en"
quit
.endc

.end
