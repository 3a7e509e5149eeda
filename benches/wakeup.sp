dryreset wake-up from power-down, two pixel levels
.include "$ROOT/ip/dryreset.spice"

* The previous row left each column at its reset level. The first macro's
* pixel is exposed to the bottom of the swing and the second's to mid-swing.
* The two share the sequencer, the clock, the ramp and the row lines (vrst, rst,
* sel). In power-down the column sink is off, so each column stays high until
* the discharge pulse.
.param row1=1.505u
.param ramp0=0.6
.param iph_bottom=5.2n
.param iph_mid=1.4n

.include "$ROOT/benches/macro_bench.inc"

* second macro, its pixel at mid-swing
xmid vrst rst sel fdmid ramp clk pd settle discharge az azh latch_en qmid vdd 0 dryreset
cqmid qmid 0 3f
xphotomid 0 fdmid sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* previous row's reset, then the exposures
vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 1.05u {vdd} 1.0501u 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
iphoto fd 0 pwl(0 0 1.1u 0 1.101u {iph_bottom} 1.4u {iph_bottom} 1.401u 0)
iphotomid fdmid 0 pwl(0 0 1.1u 0 1.101u {iph_mid} 1.4u {iph_mid} 1.401u 0)

* ramp drops 10 mV below the zeroed level once azh has opened, then steps 10 mV above it
* The drop clears whatever the latch decided while Chold tracked, because at
* the zeroed level the decision is only the residual offset's. The step waits
* six cycles for the preamp's lag, which counts against the wake-up time.
vrampsrc rampsrc 0 pwl(0 {ramp0} {row1+1481n} {ramp0} {row1+1482n} {ramp0-10m} {row1+1545n} {ramp0-10m} {row1+1546n} {ramp0+10m})

* enable
venable enable 0 pwl(0 0 {row1-4n} 0 {row1-3.9n} {vdd})

* tail replicas, one on each held node and one on each bias line
* Small units of the tail's own length, so that they load vhold and vbp little.
* Their currents compare the held tail with the settled bias without device names.
xreplicahold replica_hold xdut.xcomparator.vhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreplicahold replica_hold 0 0.6
xreplicabias replica_bias xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreplicabias replica_bias 0 0.6
xreplicaholdmid replica_hold_mid xmid.xcomparator.vhold vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreplicaholdmid replica_hold_mid 0 0.6
xreplicabiasmid replica_bias_mid xmid.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vreplicabiasmid replica_bias_mid 0 0.6

* solver settings
* ngspice cuts trtol to 1 for the d_cosim sequencer, which keeps the steps short
* at every clock and switch edge, so the step between edges can grow to 1 ns.
.option klu
.tran 100p {row1+2.6u} 0 1n
.save v(xdut.pd) v(xdut.settle) v(xdut.az) v(xdut.azh) v(qout) v(xdut.col) v(vdd) i(vreplicahold) i(vreplicabias)
.save v(xmid.az) v(xmid.azh) v(qmid) v(xmid.col) i(vreplicaholdmid) i(vreplicabiasmid)

.control
set wr_singlescale
set wr_vecnames
run
let pd = v(xdut.pd)
let az = v(xdut.az)
let azh = v(xdut.azh)
let q = v(qout)
let col = v(xdut.col)
let settle = v(xdut.settle)
let tail_hold = i(vreplicahold)
let tail_bias = i(vreplicabias)
let az_mid = v(xmid.az)
let azh_mid = v(xmid.azh)
let q_mid = v(qmid)
let col_mid = v(xmid.col)
let tail_hold_mid = i(vreplicaholdmid)
let tail_bias_mid = i(vreplicabiasmid)
wrdata wakeup.txt pd settle az azh q col tail_hold tail_bias az_mid azh_mid q_mid col_mid tail_hold_mid tail_bias_mid v(vdd)
.endc
.end
