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

* dithered conversions of row two
* After its first conversion each level of row two is converted 6 times
* more, the k-th of them starting k/6 of a step lower (k from 0 to 5), so
* that the crossings step through one clock period. An uncounted ramp goes
* ahead of them, so that the first of them follows a short ramp as the others
* do. The windows end 25 and 80 steps after they start, above every code of
* that row, and the pixel reset and the reset conversions move later by the
* signal level's extra ramps.
.param ndither=6
.param dither={slope*10n/ndither}
.param short1=250n short2=800n
.param pitch1=310n pitch2=880n
.param shift={(ndither+1)*pitch1}
.param sig0={row2+2045n} sig1={sig0+pitch1} sig2={sig1+pitch1} sig3={sig2+pitch1} sig4={sig3+pitch1} sig5={sig4+pitch1} sig6={sig5+pitch1}
.param res0={row2+4435n+shift} res1={res0+pitch2} res2={res1+pitch2} res3={res2+pitch2} res4={res3+pitch2} res5={res4+pitch2} res6={res5+pitch2}

.include "$ROOT/benches/macro_bench.inc"

* pixel reset through a kit buffer
vrstsrc rstsrc 0 pwl(0 0 50n 0 50.1n {vdd} 1.05u {vdd} 1.0501u 0
+ {row1+2000n} 0 {row1+2000.1n} {vdd} {row1+3000n} {vdd} {row1+3000.1n} 0
+ {row2+2000n+shift} 0 {row2+2000.1n+shift} {vdd} {row2+3000n+shift} {vdd} {row2+3000.1n+shift} 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2

* exposure
* Light falls only between the conversions, so each level holds while it is converted.
iphoto fd 0 pwl(0 0 1.1u 0 1.101u {iph1} 1.4u {iph1} 1.401u 0
+ 7.26u 0 7.261u {iph2} 7.5u {iph2} 7.501u 0)

* ramp
* It steps 8 mV below the zeroed level once azh has opened, rises through the
* signal window, returns, and does the same for the reset window.
vshape shape 0 pwl(0 {ramp0}
+ {row1+1485n} {ramp0} {row1+1486n} {ramp0-8m} {row1+1505n} {ramp0-8m}
+ {row1+1985n} {ramp0-8m+slope*480n} {row1+1995n} {ramp0}
+ {row1+3100n} {ramp0} {row1+3101n} {ramp0-8m} {row1+3155n} {ramp0-8m}
+ {row1+3155n+window1} {ramp0-8m+slope*window1} {row1+3165n+window1} {ramp0}
+ {row2+1485n} {ramp0} {row2+1486n} {ramp0-8m} {row2+1505n} {ramp0-8m}
+ {row2+1985n} {ramp0-8m+slope*480n} {row2+1995n} {ramp0}
+ {sig0-40n} {ramp0} {sig0-39n} {ramp0-8m} {sig0} {ramp0-8m}
+ {sig0+short1} {ramp0-8m+slope*short1} {sig0+short1+10n} {ramp0}
+ {sig1-40n} {ramp0} {sig1-39n} {ramp0-8m} {sig1} {ramp0-8m}
+ {sig1+short1} {ramp0-8m+slope*short1} {sig1+short1+10n} {ramp0}
+ {sig2-40n} {ramp0} {sig2-39n} {ramp0-8m-1*dither} {sig2} {ramp0-8m-1*dither}
+ {sig2+short1} {ramp0-8m-1*dither+slope*short1} {sig2+short1+10n} {ramp0}
+ {sig3-40n} {ramp0} {sig3-39n} {ramp0-8m-2*dither} {sig3} {ramp0-8m-2*dither}
+ {sig3+short1} {ramp0-8m-2*dither+slope*short1} {sig3+short1+10n} {ramp0}
+ {sig4-40n} {ramp0} {sig4-39n} {ramp0-8m-3*dither} {sig4} {ramp0-8m-3*dither}
+ {sig4+short1} {ramp0-8m-3*dither+slope*short1} {sig4+short1+10n} {ramp0}
+ {sig5-40n} {ramp0} {sig5-39n} {ramp0-8m-4*dither} {sig5} {ramp0-8m-4*dither}
+ {sig5+short1} {ramp0-8m-4*dither+slope*short1} {sig5+short1+10n} {ramp0}
+ {sig6-40n} {ramp0} {sig6-39n} {ramp0-8m-5*dither} {sig6} {ramp0-8m-5*dither}
+ {sig6+short1} {ramp0-8m-5*dither+slope*short1} {sig6+short1+10n} {ramp0}
+ {row2+3100n+shift} {ramp0} {row2+3101n+shift} {ramp0-8m} {row2+3155n+shift} {ramp0-8m}
+ {row2+3155n+shift+window2} {ramp0-8m+slope*window2} {row2+3165n+shift+window2} {ramp0}
+ {res0-55n} {ramp0} {res0-54n} {ramp0-8m} {res0} {ramp0-8m}
+ {res0+short2} {ramp0-8m+slope*short2} {res0+short2+10n} {ramp0}
+ {res1-55n} {ramp0} {res1-54n} {ramp0-8m} {res1} {ramp0-8m}
+ {res1+short2} {ramp0-8m+slope*short2} {res1+short2+10n} {ramp0}
+ {res2-55n} {ramp0} {res2-54n} {ramp0-8m-1*dither} {res2} {ramp0-8m-1*dither}
+ {res2+short2} {ramp0-8m-1*dither+slope*short2} {res2+short2+10n} {ramp0}
+ {res3-55n} {ramp0} {res3-54n} {ramp0-8m-2*dither} {res3} {ramp0-8m-2*dither}
+ {res3+short2} {ramp0-8m-2*dither+slope*short2} {res3+short2+10n} {ramp0}
+ {res4-55n} {ramp0} {res4-54n} {ramp0-8m-3*dither} {res4} {ramp0-8m-3*dither}
+ {res4+short2} {ramp0-8m-3*dither+slope*short2} {res4+short2+10n} {ramp0}
+ {res5-55n} {ramp0} {res5-54n} {ramp0-8m-4*dither} {res5} {ramp0-8m-4*dither}
+ {res5+short2} {ramp0-8m-4*dither+slope*short2} {res5+short2+10n} {ramp0}
+ {res6-55n} {ramp0} {res6-54n} {ramp0-8m-5*dither} {res6} {ramp0-8m-5*dither}
+ {res6+short2} {ramp0-8m-5*dither+slope*short2} {res6+short2+10n} {ramp0})

* column tracking of the dithered ramps
* The dithered ramps, and the ramp between them, move with the column's change
* since the first of them. At ff the column falls by about a step from one
* signal conversion to the next, which would otherwise bunch the crossings in
* part of the clock period. The column is read through a 20 ns low-pass, below
* the clock's steps, at the same place after each short ramp. The ramp rests
* at the moved level between them, because the column keeps a few percent of
* each ramp step for hundreds of nanoseconds.
ecolumn colcopy 0 xdut.col 0 1
rcolumn colcopy colslow 20k
ccolumn colslow 0 1p
ebuffer colbuffer 0 colslow 0 1
sfirst colbuffer colfirst firstgate 0 sample
cfirst colfirst 0 1p
snext colbuffer colnext nextgate 0 sample
cnext colnext 0 1p
.model sample sw vt={vdd/2} vh=0.1 ron=10 roff=1e18
vfirstgate firstgate 0 pwl(0 0
+ {sig1-48n} 0 {sig1-47.9n} {vdd} {sig1-43n} {vdd} {sig1-42.9n} 0
+ {res1-63n} 0 {res1-62.9n} {vdd} {res1-58n} {vdd} {res1-57.9n} 0)
vnextgate nextgate 0 pwl(0 0
+ {sig1-48n} 0 {sig1-47.9n} {vdd} {sig1-43n} {vdd} {sig1-42.9n} 0
+ {sig2-48n} 0 {sig2-47.9n} {vdd} {sig2-43n} {vdd} {sig2-42.9n} 0
+ {sig3-48n} 0 {sig3-47.9n} {vdd} {sig3-43n} {vdd} {sig3-42.9n} 0
+ {sig4-48n} 0 {sig4-47.9n} {vdd} {sig4-43n} {vdd} {sig4-42.9n} 0
+ {sig5-48n} 0 {sig5-47.9n} {vdd} {sig5-43n} {vdd} {sig5-42.9n} 0
+ {sig6-48n} 0 {sig6-47.9n} {vdd} {sig6-43n} {vdd} {sig6-42.9n} 0
+ {res1-63n} 0 {res1-62.9n} {vdd} {res1-58n} {vdd} {res1-57.9n} 0
+ {res2-63n} 0 {res2-62.9n} {vdd} {res2-58n} {vdd} {res2-57.9n} 0
+ {res3-63n} 0 {res3-62.9n} {vdd} {res3-58n} {vdd} {res3-57.9n} 0
+ {res4-63n} 0 {res4-62.9n} {vdd} {res4-58n} {vdd} {res4-57.9n} 0
+ {res5-63n} 0 {res5-62.9n} {vdd} {res5-58n} {vdd} {res5-57.9n} 0
+ {res6-63n} 0 {res6-62.9n} {vdd} {res6-58n} {vdd} {res6-57.9n} 0)
vtrack track 0 pwl(0 0
+ {sig1-40n} 0 {sig1-39n} 1 {sig6+short1+10n} 1 {sig6+short1+11n} 0
+ {res1-55n} 0 {res1-54n} 1 {res6+short2+10n} 1 {res6+short2+11n} 0)
brampsrc rampsrc 0 v=v(shape)+v(track)*(v(colnext)-v(colfirst))

* counter enable, high while a ramp rises
vcount count 0 pwl(0 0
+ {row1+1505n} 0 {row1+1505.1n} {vdd} {row1+1985n} {vdd} {row1+1985.1n} 0
+ {row1+3155n} 0 {row1+3155.1n} {vdd} {row1+3155n+window1} {vdd} {row1+3155.1n+window1} 0
+ {row2+1505n} 0 {row2+1505.1n} {vdd} {row2+1985n} {vdd} {row2+1985.1n} 0
+ {sig1} 0 {sig1+0.1n} {vdd} {sig1+short1} {vdd} {sig1+short1+0.1n} 0
+ {sig2} 0 {sig2+0.1n} {vdd} {sig2+short1} {vdd} {sig2+short1+0.1n} 0
+ {sig3} 0 {sig3+0.1n} {vdd} {sig3+short1} {vdd} {sig3+short1+0.1n} 0
+ {sig4} 0 {sig4+0.1n} {vdd} {sig4+short1} {vdd} {sig4+short1+0.1n} 0
+ {sig5} 0 {sig5+0.1n} {vdd} {sig5+short1} {vdd} {sig5+short1+0.1n} 0
+ {sig6} 0 {sig6+0.1n} {vdd} {sig6+short1} {vdd} {sig6+short1+0.1n} 0
+ {row2+3155n+shift} 0 {row2+3155.1n+shift} {vdd} {row2+3155n+shift+window2} {vdd} {row2+3155.1n+shift+window2} 0
+ {res1} 0 {res1+0.1n} {vdd} {res1+short2} {vdd} {res1+short2+0.1n} 0
+ {res2} 0 {res2+0.1n} {vdd} {res2+short2} {vdd} {res2+short2+0.1n} 0
+ {res3} 0 {res3+0.1n} {vdd} {res3+short2} {vdd} {res3+short2+0.1n} 0
+ {res4} 0 {res4+0.1n} {vdd} {res4+short2} {vdd} {res4+short2+0.1n} 0
+ {res5} 0 {res5+0.1n} {vdd} {res5+short2} {vdd} {res5+short2+0.1n} 0
+ {res6} 0 {res6+0.1n} {vdd} {res6+short2} {vdd} {res6+short2+0.1n} 0)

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

* run end, 30 ns after the last ramp returns
.tran 0.25n 20.33u
.save v(clk) v(count) v(rampsrc) v(xdut.col) v(qout) v(ready) v(xdut.az) v(xdut.azh) v(xdut.clkb) v(xdut.pd)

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
wrdata conversion.txt v(clk) v(count) ramp col q v(ready) az azh clkb pd
.endc
.end
