Pixel reset release, fd's final level against fd and the column at release

.include "@HEADER@"
.include "@NETLIST@"

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reset drains, the held column's a step above the reference from the start
vreset reset_source 0 {vrst}
vheld held_source 0 {vrst+@STEP@}

* kick under the kicked column's load, a step just before the release
* The column jumps by the step while fd moves by the C2 share of it, so this column's
* state at release is unlike the held column's, in which the column follows fd.
vkick kick_source 0 pwl(0 0 @KICK@ 0 @KICK_END@ @STEP@)
rkick kick_source kick 50

* controls through kit buffers, reset released together on all three columns
vrstin rst_source 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vselin sel_source 0 {vdd}
xselbuf sel_source 0 0 bench bench sel sky130_fd_sc_hd__buf_2
vlowin low_source 0 0
xlowbuf low_source 0 0 bench bench low sky130_fd_sc_hd__buf_2
xbias low vbn vbc vbp vdd 0 bias

* reference column
rreset reset_source vrst 50
xrstbuf rst_source 0 0 bench bench rst sky130_fd_sc_hd__buf_2
xload col vbn vbc low 0 vdd vdd 0 column_load
xpixel vrst rst fd sel col vdd 0 pixel3t
xphoto 0 fd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
ccol col 0 2p

* held column, fd and the column settled a step up
rresetheld held_source vrst_held 50
xrstbufheld rst_source 0 0 bench bench rst_held sky130_fd_sc_hd__buf_2
xloadheld col_held vbn vbc low 0 vdd vdd 0 column_load
xpixelheld vrst_held rst_held fd_held sel col_held vdd 0 pixel3t
xphotoheld 0 fd_held sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
ccolheld col_held 0 2p

* kicked column
rresetkick reset_source vrst_kick 50
xrstbufkick rst_source 0 0 bench bench rst_kick sky130_fd_sc_hd__buf_2
xloadkick col_kick vbn vbc low 0 vdd vdd 0 column_load
xpixelkick vrst_kick rst_kick fd_kick sel col_kick vdd 0 pixel3t
xphotokick 0 fd_kick sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
ccolkick col_kick kick 2p

* the reset gate at 90% of vdd marks the release
vopen open_level 0 {0.9*vdd}

.control
tran @TSTEP@ @STOP@ 0 @TMAX@
meas tran t_open when v(rst)=v(open_level) fall=1
meas tran fd_open find v(fd) at=$&t_open
meas tran col_open find v(col) at=$&t_open
meas tran fd_held_open find v(fd_held) at=$&t_open
meas tran col_held_open find v(col_held) at=$&t_open
meas tran fd_kick_open find v(fd_kick) at=$&t_open
meas tran col_kick_open find v(col_kick) at=$&t_open
meas tran fd_after find v(fd) at=@SETTLED@
meas tran fd_held_after find v(fd_held) at=@SETTLED@
meas tran fd_kick_after find v(fd_kick) at=@SETTLED@
let held_fd_v = fd_held_open - fd_open
let held_col_v = col_held_open - col_open
let held_after_v = fd_held_after - fd_after
let kick_fd_v = fd_kick_open - fd_open
let kick_col_v = col_kick_open - col_open
let kick_after_v = fd_kick_after - fd_after
let fd_release_v = fd_after
print t_open held_fd_v held_col_v held_after_v kick_fd_v kick_col_v kick_after_v fd_release_v
.endc
.end
