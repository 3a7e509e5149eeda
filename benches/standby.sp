dryreset power-down current with the clock running
.include "$ROOT/ip/dryreset.spice"

* A short row leaves the macro as a row ends, with the pixel reset, select on
* and the column at the pixel's loaded level. Enable then falls, the sequencer
* asserts pd and the 100 MHz clock keeps toggling the latch clock gate. With
* the sink off the follower lifts the column for tens of microseconds, so the
* current is averaged over the second microsecond of power-down, as for a row
* that has been powered down for 1 us. Over the first microsecond it reads
* 296 nA, and the same row with the pixel at the bottom of the swing reads
* 254 nA there (this bench at ff, extracted core).
.include "$ROOT/benches/macro_bench.inc"

* pixel reset, then in the dark, photocurrent excluded
vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 0.5u {vdd} 0.5001u 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
vrampsrc rampsrc 0 0.6

* a row from 0.1 to 0.85 us, ended before the discharge pulse
venable enable 0 pwl(0 0 0.1u 0 0.1001u {vdd} 0.85u {vdd} 0.8501u 0)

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
.tran 5n 2.855u
.save v(supply_charge)

.control
* drop the transient fallback of the operating point
* A failed operating point then prints an error and voids the run, instead of
* starting from the end of a silent 10 us transient.
optran 1 1 1 0 10u 0

run

* average over exactly 100 clock periods, from 1 us after pd
meas tran charge_start find v(supply_charge) at=1.855u
meas tran charge_stop find v(supply_charge) at=2.855u
let idd = (charge_stop - charge_start)/1e-6
let ipd = -idd * 1e9
echo "idd = $&idd"
echo "ipd_na = $&ipd"
.endc
.end
