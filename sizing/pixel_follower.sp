* Pixel follower level
.include ../../../../ip/pixel3t.spice
.param supply=1.62 sink=1.1u
.temp -40

* pixel with the reset off, sunk by the column load current
vsup vdd 0 {supply}
vrst vrst 0 1.0
vrstg rst 0 0
vsel sel 0 {supply}
vfd fd 0 0.977
xpixel vrst rst fd sel col vdd 0 pixel3t
isink col 0 {sink}

.control
dc vfd 0.4 1.0 0.002

* column level at the released level and follower gain there
meas dc col_release_v find v(col) at=0.977
let gain = deriv(v(col))
meas dc gain_release find gain at=0.977
.endc
.end
