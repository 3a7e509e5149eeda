dryreset active power during a conversion
.include "$ROOT/ip/dryreset.spice"

* One row: wake-up, auto-zero, then a ramp through 48 steps with the latch
* clocked at 100 MHz. Power is averaged over the ramp.
.param row1=0.105u
.param ramp0=0.6
.param slope=1e5

.include "$ROOT/benches/macro_bench.inc"

* pixel at its reset level
vrstsrc rstsrc 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
vrampsrc rampsrc 0 pwl(0 {ramp0} {row1+1485n} {ramp0} {row1+1486n} {ramp0-8m}
+ {row1+1505n} {ramp0-8m} {row1+1985n} {ramp0-8m+slope*480n})
venable enable 0 pwl(0 0 {row1-4n} 0 {row1-3.9n} {vdd})

* The clock edges are breakpoints and set the step, so a larger limit only
* lets the step grow between them.
.tran 5n {row1+1.99u}
.save i(vdd) v(vdd)

.control
* drop the transient fallback of the operating point
* A failed operating point then prints an error and voids the run, instead of
* starting from the end of a silent 10 us transient.
optran 1 1 1 0 10u 0

run

* average over the 48 ramp periods
let supply = v(vdd) * i(vdd)
let start = 1.505u + 0.105u
let stop = start + 480n
meas tran pavg avg supply from=$&start to=$&stop
let power = -pavg * 1e6
echo "power_uw = $&power"
.endc
.end
