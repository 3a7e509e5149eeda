* Column load compliance
.include ../../../../ip/bias.spice
.include ../../../../ip/column_load.spice
.param supply=1.62
.temp -40

* bias and load, column driven by a sweep source
vsup vdd 0 {supply}
vpd pd 0 0
xbias pd vbn vbc vbp vdd 0 bias
vcol col 0 0.4
xload col vbn vbc 0 0 vdd vdd 0 column_load

.control
dc vcol 0.4 0 -0.001
let sink = -i(vcol)
let top = sink[0]
let low = 0.99 * top
let top_ua = top * 1e6

* 1% edge, first crossing down from the top of the sweep
meas dc edge_v find v(col) when sink=$&low fall=1
let vbc_v = v(vbc)[0]
let vbn_v = v(vbn)[0]
let drain_v = v(xload.mid1)[0]
echo "sink_ua = $&top_ua"
echo "compliance_v = $&edge_v"
echo "vbc_v = $&vbc_v"
echo "vbn_v = $&vbn_v"
echo "sink_drain_v = $&drain_v"
.endc
.end
