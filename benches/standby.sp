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

.tran 100p 2.005u
.save i(vdd)

.control
run
* average over exactly 100 clock periods
meas tran idd avg i(vdd) from=1.005u to=2.005u
let ipd = -idd * 1e9
echo "ipd_na = $&ipd"
.endc
.end
