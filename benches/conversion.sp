dryreset whole-circuit conversion, two rows back to back
.include "$ROOT/ip/dryreset.spice"

* row timing
* Row starts are the clock edges at which the sequencer first sees enable.
* Each row converts its signal level with the first ramp, resets the pixel
* and converts the reset level with the second ramp.
.param row1=1.505u row2=7.605u
.param window1=2560n window2=1200n
.param slope=1e5
.param ramp0=0.6
.param iph1=5.2n iph2=1.5n

.include "$ROOT/benches/macro_bench.inc"

* pixel reset through a kit buffer
vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 1.05u {vdd} 1.0501u 0
+ {row1+2000n} 0 {row1+2000.1n} {vdd} {row1+3000n} {vdd} {row1+3000.1n} 0
+ {row2+2000n} 0 {row2+2000.1n} {vdd} {row2+3000n} {vdd} {row2+3000.1n} 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2

* exposure
* Light falls only between the conversions, so each level holds while it is converted.
iphoto fd 0 pwl(0 0 1.1u 0 1.101u {iph1} 1.4u {iph1} 1.401u 0
+ 7.26u 0 7.261u {iph2} 7.5u {iph2} 7.501u 0)

* ramp
* It steps 8 mV below the zeroed level once azh has opened, rises through the
* signal window, returns, and does the same for the reset window.
vrampsrc rampsrc 0 pwl(0 {ramp0}
+ {row1+1485n} {ramp0} {row1+1486n} {ramp0-8m} {row1+1505n} {ramp0-8m}
+ {row1+1985n} {ramp0-8m+slope*480n} {row1+1995n} {ramp0}
+ {row1+3100n} {ramp0} {row1+3101n} {ramp0-8m} {row1+3155n} {ramp0-8m}
+ {row1+3155n+window1} {ramp0-8m+slope*window1} {row1+3165n+window1} {ramp0}
+ {row2+1485n} {ramp0} {row2+1486n} {ramp0-8m} {row2+1505n} {ramp0-8m}
+ {row2+1985n} {ramp0-8m+slope*480n} {row2+1995n} {ramp0}
+ {row2+3100n} {ramp0} {row2+3101n} {ramp0-8m} {row2+3155n} {ramp0-8m}
+ {row2+3155n+window2} {ramp0-8m+slope*window2} {row2+3165n+window2} {ramp0})

* counter enable, high while a ramp rises
vcount count 0 pwl(0 0
+ {row1+1505n} 0 {row1+1505.1n} {vdd} {row1+1985n} {vdd} {row1+1985.1n} 0
+ {row1+3155n} 0 {row1+3155.1n} {vdd} {row1+3155n+window1} {vdd} {row1+3155.1n+window1} 0
+ {row2+1505n} 0 {row2+1505.1n} {vdd} {row2+1985n} {vdd} {row2+1985.1n} 0
+ {row2+3155n} 0 {row2+3155.1n} {vdd} {row2+3155n+window2} {vdd} {row2+3155.1n+window2} 0)

* enable
venable enable 0 pwl(0 0 {row1-4n} 0 {row1-3.9n} {vdd} 7.23u {vdd} 7.2301u 0
+ {row2-4n} 0 {row2-3.9n} {vdd})

* solver settings
* ref floats on Chold through both conversions of a row and keeps every step's
* charge error, so reltol is 1e-4 and abstol 1e-14, as in the offset bench.
* At the default abstol of 1 pA the first reset code at ff moved from 251 to
* 250. A 0.25 ns step reads as a 0.1 ns one within 0.04 steps, where 1 ns is a
* quarter step off at ff.
.options reltol=1e-4
.option abstol=1e-14
.tran 0.25n 12u
.save v(clk) v(count) v(rampsrc) v(xdut.col) v(qout) v(ready) v(xdut.az) v(xdut.azh) v(xdut.clkb) v(xdut.pd) v(fd)
+ v(xdut.xcomparator.out) v(xdut.xcomparator.ref)

.control
set wr_singlescale
set wr_vecnames
run
let col = v(xdut.col)
let q = v(qout)
let az = v(xdut.az)
let azh = v(xdut.azh)
let clkb = v(xdut.clkb)
let pd = v(xdut.pd)
let ramp = v(rampsrc)
let out = v(xdut.xcomparator.out)
let ref = v(xdut.xcomparator.ref)
wrdata conversion.txt v(clk) v(count) ramp col q v(ready) az azh clkb pd v(fd) out ref
.endc
.end
