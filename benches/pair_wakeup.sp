dryreset pair wake-up from power-down in switched mode
.include "$ROOT/ip/readout_pair.spice"
.include "$ROOT/ip/dryreset_pair.spice"

* The previous row left both columns at their reset levels. This row's pixel
* a sits at the bottom of the swing and pixel b at mid-swing. In power-down
* the column sinks are off, and the row lifts both columns to vdd before the
* discharge brings them below their levels.
.param row1=1.505u
.param ramp0=0.6
.param iph_a=5.2n iph_b=2.6n

.include "$ROOT/benches/pair_bench.inc"

* previous row's reset, then the exposure
vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 1.05u {vdd} 1.0501u 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
iphoto_a fd_a 0 pwl(0 0 1.1u 0 1.101u {iph_a} 1.4u {iph_a} 1.401u 0)
iphoto_b fd_b 0 pwl(0 0 1.1u 0 1.101u {iph_b} 1.4u {iph_b} 1.401u 0)

* ramp drops 10 mV below the zeroed level once azh has opened, then steps 10 mV above it
* The drop clears whatever the latches decided while Chold tracked. The step
* waits six cycles for the preamp's lag, which counts against the wake-up time.
vrampsrc rampsrc 0 pwl(0 {ramp0} {row1+1601n} {ramp0} {row1+1602n} {ramp0-10m} {row1+1665n} {ramp0-10m} {row1+1666n} {ramp0+10m})

* row in switched mode
vmode mode 0 {vdd}
venable enable 0 pwl(0 0 {row1-4n} 0 {row1-3.9n} {vdd})
vsample sample 0 0

xdut vrst rst sel fd_a fd_b ramp clk pd settle discharge colhigh az azh latch_en qout_a qout_b vdd 0 dryreset_pair
cqout_a qout_a 0 3f
cqout_b qout_b 0 3f

* tail replicas, one on column a's held node and one on the bias line
* Small units of the tail's own length, so that they load vhold and vbp little.
xreplicahold replica_hold xdut.xreadout.xcomparator_a.vhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreplicahold replica_hold 0 0.6
xreplicabias replica_bias xdut.xreadout.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreplicabias replica_bias 0 0.6

* solver settings
* ngspice cuts trtol to 1 for the d_cosim sequencer, which keeps the steps short
* at every clock and switch edge, so the step between edges can grow to 1 ns.
.option klu
.tran 100p {row1+2.7u} 0 1n
.save v(xdut.xreadout.pd) v(xdut.xreadout.settle) v(xdut.xreadout.az) v(xdut.xreadout.azh) v(qout_a) v(qout_b)
+ v(xdut.col_a) v(xdut.col_b) v(vdd) i(vreplicahold) i(vreplicabias) v(colhigh)

.control
set wr_singlescale
set wr_vecnames
run
let pd = v(xdut.xreadout.pd)
let settle = v(xdut.xreadout.settle)
let az = v(xdut.xreadout.az)
let azh = v(xdut.xreadout.azh)
let q_a = v(qout_a)
let q_b = v(qout_b)
let col_a = v(xdut.col_a)
let col_b = v(xdut.col_b)
let tail_hold = i(vreplicahold)
let tail_bias = i(vreplicabias)
wrdata pair_wakeup.txt pd settle az azh q_a q_b col_a col_b tail_hold tail_bias v(colhigh) v(vdd)
.endc
.end
