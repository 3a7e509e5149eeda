dryreset pair power-down current with the clock running
.include "$ROOT/ip/readout_pair.spice"
.include "$ROOT/ip/dryreset_pair.spice"

* Enable stays low, so the sequencer holds the pair in power-down while the
* 100 MHz clock keeps toggling the latch clock gate. The pixels are left as a
* row leaves them, just reset, with both columns floating high on their
* followers.
.include "$ROOT/benches/pair_bench.inc"

vrstsrc rstsrc 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
vrampsrc rampsrc 0 0.6
venable enable 0 0
vmode mode 0 {vdd}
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

.tran 5n 2.005u
.save v(supply_charge)

.control
* drop the transient fallback of the operating point
optran 1 1 1 0 10u 0
run

* average over exactly 100 clock periods
meas tran charge_start find v(supply_charge) at=1.005u
meas tran charge_stop find v(supply_charge) at=2.005u
let ipd = (charge_start - charge_stop)/1e-6*1e9
echo "ipd_na = $&ipd"
.endc
.end
