dryreset pair conversion in switched mode
.include "$ROOT/ip/readout_pair.spice"
.include "$ROOT/ip/dryreset_pair.spice"

* The bench opens in a plain row, so that the pixels are released while their
* followers carry the row current, and the sequencer takes the change of mode
* at the next row. That row runs in switched mode with column a at full scale
* and column b dark. It converts the signal levels with the first ramp, resets
* the pixels, asks for the second preparation with sample and converts the
* reset levels with the second ramp.
.param row0=45n release0=2000n down0=2050n row1=2405n
.param window1=480n window2=2560n
.param reset1={row1+2150n} sample1={row1+3193n}
.param ramp1={row1+1605n} ramp2={row1+4835n}
.param slope=1e5 ramp0=0.6 iph=7n

.include "$ROOT/benches/pair_bench.inc"

* pixel reset through a kit buffer
* The plain row resets the pixels for as long as the switched row does, and
* only once its columns have settled, so that a dark pixel's soft reset starts
* from below and ends at the same level in both rows. A reset that starts with
* fd lifted above the drain ends higher, and at ss, -40 C the dark column then
* read its reset level 9 mV below its signal level.
vrstsrc rstsrc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 {release0-1000n} 0 {release0-999.9n} {vdd} {release0} {vdd} {release0+0.1n} 0
+ {reset1} 0 {reset1+0.1n} {vdd} {reset1+1000n} {vdd} {reset1+1000.1n} 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_2

* exposure of column a, between the rows
iphoto fd_a 0 pwl(0 0 {release0+10n} 0 {release0+10.1n} {iph} {release0+310n} {iph} {release0+310.1n} 0)

* ramps
* Each steps 8 mV below the zeroed level just after its ready edge, waits,
* rises through its window and returns. Both windows open half a period after
* a rising clock edge, so that the two codes of a level are counted on the same
* grid. The second waits five cycles, because a dark column sits at its zero
* through the second preparation and the preamp needs its lag to turn the
* latch's decision.
vrampsrc rampsrc 0 pwl(0 {ramp0}
+ {ramp1} {ramp0} {ramp1+1n} {ramp0-8m} {ramp1+20n} {ramp0-8m}
+ {ramp1+20n+window1} {ramp0-8m+slope*window1} {ramp1+30n+window1} {ramp0}
+ {ramp2} {ramp0} {ramp2+1n} {ramp0-8m} {ramp2+50n} {ramp0-8m}
+ {ramp2+50n+window2} {ramp0-8m+slope*window2} {ramp2+60n+window2} {ramp0})

* counter enable, high while a ramp rises
vcount count 0 pwl(0 0
+ {ramp1+20n} 0 {ramp1+20.1n} {vdd} {ramp1+20n+window1} {vdd} {ramp1+20.1n+window1} 0
+ {ramp2+50n} 0 {ramp2+50.1n} {vdd} {ramp2+50n+window2} {vdd} {ramp2+50.1n+window2} 0)

* row control: a plain row that is cut short, then a switched row
vmode mode 0 pwl(0 0 {down0+50n} 0 {down0+50.1n} {vdd})
venable enable 0 pwl(0 0 {row0-4n} 0 {row0-3.9n} {vdd} {down0} {vdd} {down0+0.1n} 0
+ {row1-4n} 0 {row1-3.9n} {vdd})
vsample sample 0 pwl(0 0 {sample1} 0 {sample1+0.1n} {vdd} {sample1+100n} {vdd} {sample1+100.1n} 0)

xdut vrst rst sel fd_a fd_b ramp clk pd settle discharge colhigh az azh latch_en qout_a qout_b vdd 0 dryreset_pair
cqout_a qout_a 0 3f
cqout_b qout_b 0 3f

* solver settings
* ref and the gates float on their capacitors through both conversions, so
* the tolerances are those of the offset bench.
.options abstol=1e-14 reltol=1e-4
.tran 0.25n {ramp2+70n+window2}
.save v(clk) v(count) v(rampsrc) v(xdut.col_a) v(xdut.col_b) v(qout_a) v(qout_b) v(ready) v(xdut.xreadout.az)
+ v(xdut.xreadout.azh) v(xdut.xreadout.clkb) v(xdut.xreadout.pd) v(colhigh) v(rst) v(sample) i(vdd) v(vdd)
+ v(xdut.xreadout.xcomparator_a.out) v(xdut.xreadout.xcomparator_a.ref) v(xdut.xreadout.xcomparator_b.out) v(xdut.xreadout.xcomparator_b.ref)

.control
set wr_singlescale
set wr_vecnames
run
let col_a = v(xdut.col_a)
let col_b = v(xdut.col_b)
let q_a = v(qout_a)
let q_b = v(qout_b)
let az = v(xdut.xreadout.az)
let azh = v(xdut.xreadout.azh)
let clkb = v(xdut.xreadout.clkb)
let pd = v(xdut.xreadout.pd)
let ramp = v(rampsrc)
let rst = v(rst)
let supply_power = -v(vdd)*i(vdd)
let out_a = v(xdut.xreadout.xcomparator_a.out)
let ref_a = v(xdut.xreadout.xcomparator_a.ref)
let out_b = v(xdut.xreadout.xcomparator_b.out)
let ref_b = v(xdut.xreadout.xcomparator_b.ref)
wrdata pair_conversion.txt v(clk) v(count) ramp col_a col_b q_a q_b v(ready) az azh clkb pd v(colhigh) rst v(sample) supply_power out_a ref_a out_b ref_b
.endc
.end
