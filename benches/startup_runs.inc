* Bias start-up runs, around the bias that a deck names bias_under_test

* Integrate with gear, because trap leaves a slowly decaying error
* on the supply currents after the fast pd edges.
.option method=gear

* supplies ramping from zero
vsup1 vdd1 0 pwl(0 0 20n {vdd})
vsup2 vdd2 0 pwl(0 0 20n {vdd})
vsup3 vdd3 0 pwl(0 0 20n {vdd})

* pair gates at the zeroed level
vgate gate 0 0.5

* run 1, release from power-down at 1 us
vpdin1 pdin1 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xbuf1 pdin1 0 0 vdd1 vdd1 pd1 sky130_fd_sc_hd__buf_2
vcore1 vdd1 biassup1 0
xbias1 pd1 vbn1 vbc1 vbp1 biassup1 0 bias_under_test

* preamp tail copy, six units into a pfet_01v8_lvt pair
vtail1 vdd1 tailsup1 0
xtail1_1 common1 vbp1 tailsup1 tailsup1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_2 common1 vbp1 tailsup1 tailsup1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_3 common1 vbp1 tailsup1 tailsup1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_4 common1 vbp1 tailsup1 tailsup1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_5 common1 vbp1 tailsup1 tailsup1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1_6 common1 vbp1 tailsup1 tailsup1 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair1a 0 gate common1 tailsup1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair1b 0 gate common1 tailsup1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column sink at a mid-swing column level
vcol1 col1 0 0.4
xload1 col1 vbn1 vbc1 0 0 vdd1 vdd1 0 column_load

* run 2, cold start, pd low
vpdin2 pdin2 0 0
xbuf2 pdin2 0 0 vdd2 vdd2 pd2 sky130_fd_sc_hd__buf_2
vcore2 vdd2 biassup2 0
xbias2 pd2 vbn2 vbc2 vbp2 biassup2 0 bias_under_test

* preamp tail copy, six units into a pfet_01v8_lvt pair
vtail2 vdd2 tailsup2 0
xtail2_1 common2 vbp2 tailsup2 tailsup2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_2 common2 vbp2 tailsup2 tailsup2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_3 common2 vbp2 tailsup2 tailsup2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_4 common2 vbp2 tailsup2 tailsup2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_5 common2 vbp2 tailsup2 tailsup2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2_6 common2 vbp2 tailsup2 tailsup2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair2a 0 gate common2 tailsup2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair2b 0 gate common2 tailsup2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column sink at a mid-swing column level
vcol2 col2 0 0.4
xload2 col2 vbn2 vbc2 0 0 vdd2 vdd2 0 column_load

* run 3, release, then a 50 ns pd pulse at 1.1 us
vpdin3 pdin3 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 1.1u 0 1.1001u {vdd} 1.15u {vdd} 1.1501u 0)
xbuf3 pdin3 0 0 vdd3 vdd3 pd3 sky130_fd_sc_hd__buf_2
vcore3 vdd3 biassup3 0
xbias3 pd3 vbn3 vbc3 vbp3 biassup3 0 bias_under_test

* preamp tail copy, six units into a pfet_01v8_lvt pair
vtail3 vdd3 tailsup3 0
xtail3_1 common3 vbp3 tailsup3 tailsup3 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3_2 common3 vbp3 tailsup3 tailsup3 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3_3 common3 vbp3 tailsup3 tailsup3 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3_4 common3 vbp3 tailsup3 tailsup3 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3_5 common3 vbp3 tailsup3 tailsup3 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3_6 common3 vbp3 tailsup3 tailsup3 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair3a 0 gate common3 tailsup3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair3b 0 gate common3 tailsup3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* column sink at a mid-swing column level
vcol3 col3 0 0.4
xload3 col3 vbn3 vbc3 0 0 vdd3 vdd3 0 column_load

.control
save v(pd1) v(pd2) v(pd3) i(vcore1) i(vcore2) i(vcore3) i(vtail1) i(vtail2) i(vtail3) i(vcol1) i(vcol2) i(vcol3)
tran 1n 3u 0 1n uic

* name the currents, positive into each load
let core_1 = i(vcore1)
let core_2 = i(vcore2)
let core_3 = i(vcore3)
let tail_1 = i(vtail1)
let tail_2 = i(vtail2)
let tail_3 = i(vtail3)
let sink_1 = -i(vcol1)
let sink_2 = -i(vcol2)
let sink_3 = -i(vcol3)

* write the record
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(pd1) v(pd2) v(pd3) core_1 core_2 core_3 tail_1 tail_2 tail_3 sink_1 sink_2 sink_3
.endc
.end
