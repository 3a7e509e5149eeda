dryreset pair follower off state in switched mode
.include "$ROOT/ip/readout_pair.spice"
.include "$ROOT/ip/dryreset_pair.spice"

* Both pixels dark. Each off phase is read over its second half, where the
* pull-up holds the column, and the run stops at the end of the second.
.include "$ROOT/benches/pair_row.inc"
.csparam row1={row1} off={off}

vrampsrc rampsrc 0 {ramp0}
rramp rampsrc ramp 1k
xdut vrst rst sel fd_a fd_b ramp idle pd settle discharge colhigh az azh idle qout_a qout_b vdd 0 dryreset_pair
xphoto_a 0 fd_a sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xphoto_b 0 fd_b sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

.option klu
.tran 1n {sample1+off+10n} 0 2n
.save v(xdut.col_a) v(xdut.col_b)
+ @m.xdut.xpixel_a.xfollow.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xpixel_a.xfollow.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xpixel_b.xfollow.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xpixel_b.xfollow.msky130_fd_pr__nfet_01v8_lvt[vth]

.control
optran 1 1 1 0 10u 0
run

* overdrive over the second half of each off phase
let overdrive_a = @m.xdut.xpixel_a.xfollow.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xpixel_a.xfollow.msky130_fd_pr__nfet_01v8_lvt[vth]
let overdrive_b = @m.xdut.xpixel_b.xfollow.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xpixel_b.xfollow.msky130_fd_pr__nfet_01v8_lvt[vth]
let from1 = row1 + off/2
let to1 = row1 + off
let from2 = sample1 + off/2
let to2 = sample1 + off
meas tran off1_a max overdrive_a from=$&from1 to=$&to1
meas tran off1_b max overdrive_b from=$&from1 to=$&to1
meas tran off2_a max overdrive_a from=$&from2 to=$&to2
meas tran off2_b max overdrive_b from=$&from2 to=$&to2
meas tran column_lifted_v min v(xdut.col_a) from=$&from2 to=$&to2
let worst = off1_a
if off1_b > worst
  let worst = off1_b
end
if off2_a > worst
  let worst = off2_a
end
if off2_b > worst
  let worst = off2_b
end
echo "follower_off_v = $&worst"
.endc
.end
