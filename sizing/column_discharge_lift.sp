* Column discharge from the lift in switched mode
.include ../../../../ip/bias.spice
.include ../../../../ip/column_load.spice
.include ../../../../ip/pixel3t.spice
.param supply=1.62 fdlow=0.67
.temp -40

* bias, load and pixel with fd held at the bottom of the swing
vsup vdd 0 {supply}
vpd pd 0 0
xbias pd vbn vbc vbp vdd 0 bias
xload col vbn vbc discharge lift vdd vdd 0 column_load
vrst vrst 0 1.0
vrstg rst 0 0
vsel sel 0 {supply}
vfd fd 0 {fdlow}
xpixel vrst rst fd sel col vdd 0 pixel3t
ccol col 0 2.85p

* lift for 800 ns, then a long discharge pulse
vlift lift 0 pwl(0 {supply} 800n {supply} 800.1n 0)
vdis discharge 0 pwl(0 0 800n 0 800.1n {supply} 1000n {supply} 1000.1n 0)

.control
tran 0.2n 1.0u 0 1n
meas tran col_lifted_v find v(col) at=799n
meas tran col_final_v find v(col) at=799n
let level = v(col)
meas tran t_below when v(col)=0.3 fall=1
meas tran t_below2 when v(col)=0.15 fall=1
meas tran t_below3 when v(col)=0.05 fall=1
meas tran col_at_10 find v(col) at=900.1n
meas tran col_at_14 find v(col) at=940.1n
meas tran col_at_20 find v(col) at=1000n
.endc
.end
