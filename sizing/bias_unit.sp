* Bias mirror unit current
.include ../../../../ip/bias.spice
.param supply=1.62
.temp -40

* bias with one consumer unit into a 1.1 V drain
vsup vdd 0 {supply}
vpd pd 0 0
xbias pd vbn vbc vbp vdd 0 bias
vdrain drain 0 1.1
xunit drain vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let unit_ua = i(vdrain) * 1e6
let vbp_v = v(vbp)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
echo "unit_ua = $&unit_ua"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
.endc
.end
