dryreset pair in both modes, latch idle
.include "$ROOT/ip/readout_pair.spice"
.include "$ROOT/ip/dryreset_pair.spice"

* Three pairs run one row with the same timing. The switched and plain pairs
* see column a at full scale and column b dark, and differ only in colhigh.
* The dark pair is the switched pair with column a dark, for the crosstalk.
* The latch clock is held in reset, so nothing but the row's own switches moves.

.param iph=7n
.include "$ROOT/benches/pair_row.inc"

* ramp held at the zeroed level
vrampsrc rampsrc 0 {ramp0}
rramp rampsrc ramp 1k

* pairs
xswitched vrst rst sel fd_sa fd_sb ramp idle pd settle discharge colhigh az azh idle q_sa q_sb vdd 0 dryreset_pair
xplain vrst rst sel fd_pa fd_pb ramp idle pd settle discharge idle az azh idle q_pa q_pb vdd 0 dryreset_pair
xdark vrst rst sel fd_da fd_db ramp idle pd settle discharge colhigh az azh idle q_da q_db vdd 0 dryreset_pair

* photodiodes, column a exposed to the bottom of the swing after the release
xphoto_sa 0 fd_sa sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xphoto_sb 0 fd_sb sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xphoto_pa 0 fd_pa sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xphoto_pb 0 fd_pb sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xphoto_da 0 fd_da sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xphoto_db 0 fd_db sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
iphoto_sa fd_sa 0 pwl(0 0 {release0+10n} 0 {release0+10.1n} {iph} {release0+310n} {iph} {release0+310.1n} 0)
iphoto_pa fd_pa 0 pwl(0 0 {release0+10n} 0 {release0+10.1n} {iph} {release0+310n} {iph} {release0+310.1n} 0)

* solver settings
* The gates float on Ccol and Cramp from az opening, so abstol is that of the
* offset bench.
.option klu abstol=1e-14 reltol=1e-4
.tran 1n {ready2+20n} 0 2n
.save v(vdd) v(xswitched.col_a) v(xswitched.col_b) v(xplain.col_a) v(xplain.col_b) v(xdark.col_b)
+ v(xswitched.xreadout.xcomparator_a.gcol) v(xswitched.xreadout.xcomparator_b.gcol)
+ v(xplain.xreadout.xcomparator_a.gcol) v(xplain.xreadout.xcomparator_b.gcol)

.control
optran 1 1 1 0 10u 0
run

* column levels at the two sample instants, azh opening and the second ready
let first = azhopen - 1n
let second = ready2
meas tran switched_a1 find v(xswitched.col_a) at=$&first
meas tran switched_a2 find v(xswitched.col_a) at=$&second
let column_a_mv = 1e3*(switched_a2 - switched_a1)
echo "column_a_mv = $&column_a_mv"
meas tran switched_b1 find v(xswitched.col_b) at=$&first
meas tran switched_b2 find v(xswitched.col_b) at=$&second
meas tran plain_a1 find v(xplain.col_a) at=$&first
meas tran plain_a2 find v(xplain.col_a) at=$&second
meas tran plain_b1 find v(xplain.col_b) at=$&first
meas tran plain_b2 find v(xplain.col_b) at=$&second
meas tran dark_b1 find v(xdark.col_b) at=$&first
meas tran dark_b2 find v(xdark.col_b) at=$&second

* switched minus plain, each column, in steps of 1 mV
let agreement_a = 1e3*((switched_a2 - switched_a1) - (plain_a2 - plain_a1))
let agreement_b = 1e3*((switched_b2 - switched_b1) - (plain_b2 - plain_b1))
echo "switched_agreement_steps = $&agreement_a"
echo "switched_agreement_steps = $&agreement_b"

* gates at the two instants, switched minus plain
meas tran gate_sa1 find v(xswitched.xreadout.xcomparator_a.gcol) at=$&first
meas tran gate_sa2 find v(xswitched.xreadout.xcomparator_a.gcol) at=$&second
meas tran gate_pa1 find v(xplain.xreadout.xcomparator_a.gcol) at=$&first
meas tran gate_pa2 find v(xplain.xreadout.xcomparator_a.gcol) at=$&second
meas tran gate_sb1 find v(xswitched.xreadout.xcomparator_b.gcol) at=$&first
meas tran gate_sb2 find v(xswitched.xreadout.xcomparator_b.gcol) at=$&second
meas tran gate_pb1 find v(xplain.xreadout.xcomparator_b.gcol) at=$&first
meas tran gate_pb2 find v(xplain.xreadout.xcomparator_b.gcol) at=$&second
let gate_agreement_a = 1e3*((gate_sa2 - gate_sa1) - (gate_pa2 - gate_pa1))
let gate_agreement_b = 1e3*((gate_sb2 - gate_sb1) - (gate_pb2 - gate_pb1))
echo "gate_agreement_mv = $&gate_agreement_a"
echo "gate_agreement_mv = $&gate_agreement_b"

* column b's difference with column a bright against column a dark
let crosstalk = 1e6*((switched_b2 - switched_b1) - (dark_b2 - dark_b1))
echo "crosstalk_uv = $&crosstalk"

* gates through the second preparation, bright column a and dark column b
meas tran gate_a_low min v(xswitched.xreadout.xcomparator_a.gcol) from=$&sample1 to=$&second
meas tran gate_a_high max v(xswitched.xreadout.xcomparator_a.gcol) from=$&sample1 to=$&second
meas tran gate_b_low min v(xswitched.xreadout.xcomparator_b.gcol) from=$&sample1 to=$&second
meas tran gate_b_high max v(xswitched.xreadout.xcomparator_b.gcol) from=$&sample1 to=$&second
let supply = v(vdd)[0]
let gate_low = gate_a_low
if gate_b_low < gate_low
  let gate_low = gate_b_low
end
let gate_high = gate_a_high
if gate_b_high > gate_high
  let gate_high = gate_b_high
end
let gate_above_vdd = gate_high - supply
echo "gate_low_v = $&gate_low"
echo "gate_above_vdd_v = $&gate_above_vdd"
.endc
.end
