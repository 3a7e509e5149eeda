* Column discharge at wake-up
.include ../../../../ip/bias.spice
.include ../../../../ip/column_load.spice
.include ../../../../ip/pixel3t.spice
.param supply=1.62 colstart=0.385 fdlow=0.67
.temp -40

* bias, load and pixel with fd held at the bottom of the swing
vsup vdd 0 {supply}
vpd pd 0 0
xbias pd vbn vbc vbp vdd 0 bias
xload col vbn vbc discharge 0 vdd vdd 0 column_load
vrst vrst 0 1.0
vrstg rst 0 0
vsel sel 0 {supply}
vfd fd 0 {fdlow}
xpixel vrst rst fd sel col vdd 0 pixel3t
ccol col 0 2.4p

* 20 ns discharge pulse at 100 ns, 100 ps edges
vdis discharge 0 pwl(0 0 100n 0 100.1n {supply} 120n {supply} 120.1n 0)
.ic v(col)={colstart}

.control
tran 0.2n 1.2u 0 1n
meas tran col_after_pulse_v find v(col) at=120.2n
meas tran col_min_v min v(col) from=100n to=200n
meas tran col_final_v find v(col) at=1.19u
meas tran col_settle_ns when v(col)=$&col_final_v cross=last
.endc
.end
