dryreset wake-up from power-down
.include "$ROOT/ip/dryreset.spice"

* The previous row left the column at its reset level, and this row's pixel
* sits at the bottom of the swing. In power-down the column sink is off, so
* the column stays high until the discharge pulse.
.param row1=1.505u
.param ramp0=0.6
.param iph1=5.2n

.include "$ROOT/benches/macro_bench.inc"

* previous row's reset, then the exposure down to the bottom of the swing
vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 1.05u {vdd} 1.0501u 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2
iphoto fd 0 pwl(0 0 1.1u 0 1.101u {iph1} 1.4u {iph1} 1.401u 0)

* ramp steps 10 mV above the zeroed level once azh has opened
vrampsrc rampsrc 0 pwl(0 {ramp0} {row1+1285n} {ramp0} {row1+1286n} {ramp0+10m})

* enable
venable enable 0 pwl(0 0 {row1-4n} 0 {row1-3.9n} {vdd})

.tran 100p {row1+2.6u}
.save v(xdut.pd) v(xdut.az) v(xdut.azh) v(qout) v(xdut.col) v(vdd)

.control
set wr_singlescale
set wr_vecnames
run
let pd = v(xdut.pd)
let az = v(xdut.az)
let azh = v(xdut.azh)
let q = v(qout)
let col = v(xdut.col)
wrdata wakeup.txt pd az azh q col v(vdd)
.endc
.end
