* Sink gm/ID against current density
.param wch=1 lch=1
.temp -40

* nfet_01v8_lvt, 1 um by 1 um, drain at 0.3 V
vd d 0 0.3
vg g 0 0.5
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=wch l=lch ad='0.29*wch' as='0.29*wch' pd='2*(wch+0.29)' ps='2*(wch+0.29)'

.control
dc vg 0.2 0.8 0.005
let id = -i(vd)
let gmid = deriv(id) / id

* density at which gm/ID falls to 25 and 30
meas dc vgs_25 when gmid=25 fall=1
meas dc vgs_30 when gmid=30 fall=1
meas dc density_25_a find id when gmid=25 fall=1
meas dc density_30_a find id when gmid=30 fall=1
.endc
.end
