Preamp gm/ID sweep
.temp 27

* pair candidates, source at 1.1 V, drain at 0.55 V
vsp sp 0 1.1
vgp gp 0 0.5
vdp dp 0 0.55
xp0 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp3 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp4 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp5 dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=1.0 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror candidates, drain at 0.6 V
vgn gn 0 0.5
vdn dn 0 0.6
xn0 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail unit against its gate voltage
vdd vdd 0 1.8
vgt gt 0 1.0
xtu 0 gt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save all @m.xp0.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp0.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp5.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp5.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xn0.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn0.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn3.msky130_fd_pr__nfet_01v8_lvt[gds]
dc vgp 0 1.1 0.002
let id0 = abs(@m.xp0.msky130_fd_pr__pfet_01v8_lvt[id])
let r0 = @m.xp0.msky130_fd_pr__pfet_01v8_lvt[gm]/id0
let g0 = @m.xp0.msky130_fd_pr__pfet_01v8_lvt[gds]
meas dc gmid_pair_w10_l0p5_4ua find r0 when id0=4e-6 cross=1
meas dc gds_pair_w10_l0p5_4ua find g0 when id0=4e-6 cross=1
meas dc gmid_pair_w10_l0p5_6ua find r0 when id0=6e-6 cross=1
meas dc gds_pair_w10_l0p5_6ua find g0 when id0=6e-6 cross=1
let id1 = abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let r1 = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]/id1
let g1 = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gds]
meas dc gmid_pair_w20_l0p5_4ua find r1 when id1=4e-6 cross=1
meas dc gds_pair_w20_l0p5_4ua find g1 when id1=4e-6 cross=1
meas dc gmid_pair_w20_l0p5_6ua find r1 when id1=6e-6 cross=1
meas dc gds_pair_w20_l0p5_6ua find g1 when id1=6e-6 cross=1
let id2 = abs(@m.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
let r2 = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gm]/id2
let g2 = @m.xp2.msky130_fd_pr__pfet_01v8_lvt[gds]
meas dc gmid_pair_w40_l0p5_4ua find r2 when id2=4e-6 cross=1
meas dc gds_pair_w40_l0p5_4ua find g2 when id2=4e-6 cross=1
meas dc gmid_pair_w40_l0p5_6ua find r2 when id2=6e-6 cross=1
meas dc gds_pair_w40_l0p5_6ua find g2 when id2=6e-6 cross=1
let id3 = abs(@m.xp3.msky130_fd_pr__pfet_01v8_lvt[id])
let r3 = @m.xp3.msky130_fd_pr__pfet_01v8_lvt[gm]/id3
let g3 = @m.xp3.msky130_fd_pr__pfet_01v8_lvt[gds]
meas dc gmid_pair_w20_l0p8_4ua find r3 when id3=4e-6 cross=1
meas dc gds_pair_w20_l0p8_4ua find g3 when id3=4e-6 cross=1
meas dc gmid_pair_w20_l0p8_6ua find r3 when id3=6e-6 cross=1
meas dc gds_pair_w20_l0p8_6ua find g3 when id3=6e-6 cross=1
let id4 = abs(@m.xp4.msky130_fd_pr__pfet_01v8_lvt[id])
let r4 = @m.xp4.msky130_fd_pr__pfet_01v8_lvt[gm]/id4
let g4 = @m.xp4.msky130_fd_pr__pfet_01v8_lvt[gds]
meas dc gmid_pair_w40_l0p8_4ua find r4 when id4=4e-6 cross=1
meas dc gds_pair_w40_l0p8_4ua find g4 when id4=4e-6 cross=1
meas dc gmid_pair_w40_l0p8_6ua find r4 when id4=6e-6 cross=1
meas dc gds_pair_w40_l0p8_6ua find g4 when id4=6e-6 cross=1
let id5 = abs(@m.xp5.msky130_fd_pr__pfet_01v8_lvt[id])
let r5 = @m.xp5.msky130_fd_pr__pfet_01v8_lvt[gm]/id5
let g5 = @m.xp5.msky130_fd_pr__pfet_01v8_lvt[gds]
meas dc gmid_pair_w40_l1p0_4ua find r5 when id5=4e-6 cross=1
meas dc gds_pair_w40_l1p0_4ua find g5 when id5=4e-6 cross=1
meas dc gmid_pair_w40_l1p0_6ua find r5 when id5=6e-6 cross=1
meas dc gds_pair_w40_l1p0_6ua find g5 when id5=6e-6 cross=1
dc vgn 0 1.0 0.002
let jd0 = abs(@m.xn0.msky130_fd_pr__nfet_01v8_lvt[id])
let s0 = @m.xn0.msky130_fd_pr__nfet_01v8_lvt[gm]/jd0
let h0 = @m.xn0.msky130_fd_pr__nfet_01v8_lvt[gds]
meas dc vgs_mirror_w2_l1_4ua find v(gn) when jd0=4e-6 cross=1
meas dc gmid_mirror_w2_l1_4ua find s0 when jd0=4e-6 cross=1
meas dc gds_mirror_w2_l1_4ua find h0 when jd0=4e-6 cross=1
meas dc vgs_mirror_w2_l1_6ua find v(gn) when jd0=6e-6 cross=1
meas dc gmid_mirror_w2_l1_6ua find s0 when jd0=6e-6 cross=1
meas dc gds_mirror_w2_l1_6ua find h0 when jd0=6e-6 cross=1
let jd1 = abs(@m.xn1.msky130_fd_pr__nfet_01v8_lvt[id])
let s1 = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm]/jd1
let h1 = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gds]
meas dc vgs_mirror_w2_l2_4ua find v(gn) when jd1=4e-6 cross=1
meas dc gmid_mirror_w2_l2_4ua find s1 when jd1=4e-6 cross=1
meas dc gds_mirror_w2_l2_4ua find h1 when jd1=4e-6 cross=1
meas dc vgs_mirror_w2_l2_6ua find v(gn) when jd1=6e-6 cross=1
meas dc gmid_mirror_w2_l2_6ua find s1 when jd1=6e-6 cross=1
meas dc gds_mirror_w2_l2_6ua find h1 when jd1=6e-6 cross=1
let jd2 = abs(@m.xn2.msky130_fd_pr__nfet_01v8_lvt[id])
let s2 = @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gm]/jd2
let h2 = @m.xn2.msky130_fd_pr__nfet_01v8_lvt[gds]
meas dc vgs_mirror_w1_l2_4ua find v(gn) when jd2=4e-6 cross=1
meas dc gmid_mirror_w1_l2_4ua find s2 when jd2=4e-6 cross=1
meas dc gds_mirror_w1_l2_4ua find h2 when jd2=4e-6 cross=1
meas dc vgs_mirror_w1_l2_6ua find v(gn) when jd2=6e-6 cross=1
meas dc gmid_mirror_w1_l2_6ua find s2 when jd2=6e-6 cross=1
meas dc gds_mirror_w1_l2_6ua find h2 when jd2=6e-6 cross=1
let jd3 = abs(@m.xn3.msky130_fd_pr__nfet_01v8_lvt[id])
let s3 = @m.xn3.msky130_fd_pr__nfet_01v8_lvt[gm]/jd3
let h3 = @m.xn3.msky130_fd_pr__nfet_01v8_lvt[gds]
meas dc vgs_mirror_w1_l4_4ua find v(gn) when jd3=4e-6 cross=1
meas dc gmid_mirror_w1_l4_4ua find s3 when jd3=4e-6 cross=1
meas dc gds_mirror_w1_l4_4ua find h3 when jd3=4e-6 cross=1
meas dc vgs_mirror_w1_l4_6ua find v(gn) when jd3=6e-6 cross=1
meas dc gmid_mirror_w1_l4_6ua find s3 when jd3=6e-6 cross=1
meas dc gds_mirror_w1_l4_6ua find h3 when jd3=6e-6 cross=1
dc vgt 1.0 0 -0.002
let itu = abs(i(vdd))
meas dc vgs_tail_2ua find v(gt) when itu=2e-6 cross=1
.endc
.end
