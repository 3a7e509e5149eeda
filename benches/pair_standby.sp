dryreset pair power-down current with the clock running
.include "$ROOT/ip/readout_pair.spice"
.include "$ROOT/ip/dryreset_pair.spice"

* A short row leaves the pair as a row ends, with both pixels reset, select on
* and both columns at their loaded levels. The short row runs in plain mode,
* because a switched row also ends with its columns at their levels, while a
* row cut short in its first off phase would leave them at vdd with the
* followers off. Enable then falls, the sequencer asserts pd and the 100 MHz
* clock keeps toggling the latch clock gate. With the sinks off the followers
* lift the columns for tens of microseconds, so the current is averaged over
* the second microsecond of power-down, as in the single column's bench.
.include "$ROOT/benches/pair_bench.inc"

vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 0.5u {vdd} 0.5001u 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
vrampsrc rampsrc 0 0.6
venable enable 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.85u {vdd} 0.8501u 0)
vmode mode 0 0
vsample sample 0 0

xdut vrst rst sel fd_a fd_b ramp clk pd settle discharge colhigh az azh latch_en qout_a qout_b vdd 0 dryreset_pair
cqout_a qout_a 0 3f
cqout_b qout_b 0 3f

* supply charge meter
* The vdd current is integrated on 1 F by the simulator's own integration
* rule, so the clock gate's charge spikes add up exactly at any step.
fsupply 0 supply_charge vdd 1
csupply supply_charge 0 1
.ic v(supply_charge)=0

.tran 5n 2.855u
.save v(supply_charge)

.control
* drop the transient fallback of the operating point
optran 1 1 1 0 10u 0
run

* average over exactly 100 clock periods, from 1 us after pd
meas tran charge_start find v(supply_charge) at=1.855u
meas tran charge_stop find v(supply_charge) at=2.855u
let ipd = (charge_start - charge_stop)/1e-6*1e9
echo "ipd_na = $&ipd"
.endc
.end
