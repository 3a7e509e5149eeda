dryreset power-down current with the clock running
.include "$ROOT/ip/dryreset.spice"

* Enable stays low, so the sequencer holds the macro in power-down while
* the 100 MHz clock keeps toggling the latch clock gate.
.include "$ROOT/benches/macro_bench.inc"

* pixel idle, photocurrent excluded
vrstsrc rstsrc 0 0
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
vrampsrc rampsrc 0 0.6
venable enable 0 0

* supply charge meter
* The vdd current is integrated on 1 F by the simulator's own integration rule,
* so the clock gate's charge spikes add up exactly at any step. An average of
* i(vdd) over the saved points does not, because ngspice takes a backward Euler
* step after every clock edge: at a 1 ns step it reads 12 nA low.
fsupply 0 supply_charge vdd 1
csupply supply_charge 0 1
.ic v(supply_charge)=0

* The clock edges are breakpoints and set the step, so a larger limit only
* lets the step grow between them.
.tran 5n 2.005u
.save v(supply_charge)

.control
* drop the transient fallback of the operating point
* A failed operating point then prints an error and voids the run, instead of
* starting from the end of a silent 10 us transient.
optran 1 1 1 0 10u 0

run

* average over exactly 100 clock periods
meas tran charge_start find v(supply_charge) at=1.005u
meas tran charge_stop find v(supply_charge) at=2.005u
let idd = (charge_stop - charge_start)/1e-6
let ipd = -idd * 1e9
echo "idd = $&idd"
echo "ipd_na = $&ipd"
.endc
.end
