Pixel reset release, redistribution of a step on fd

.include "@HEADER@"
.include "@NETLIST@"

* supplies
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* reset drains, one stepped before the release
* The step comes a few reset time constants early, so fd tracks it and the
* column follows it about as much as it follows the reset noise itself.
vreset reset_source 0 {vrst}
vstep step_source 0 pwl(0 {vrst} @STEP_TIME@ {vrst} @STEP_END@ {vrst+@STEP@})

* controls through kit buffers, reset released at the end of the step window
vrstin rst_source 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vselin sel_source 0 {vdd}
xselbuf sel_source 0 0 bench bench sel sky130_fd_sc_hd__buf_2
vlowin low_source 0 0
xlowbuf low_source 0 0 bench bench low sky130_fd_sc_hd__buf_2
xbias low vbn vbc vbp vdd 0 bias

* reference column
rreset reset_source vrst 50
xrstbuf rst_source 0 0 bench bench rst sky130_fd_sc_hd__buf_2
xload col vbn vbc low 0 column_load
xpixel vrst rst fd sel col vdd 0 pixel3t
xphoto 0 fd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
ccol col 0 2p

* stepped column
rresetstep step_source vrst_step 50
xrstbufstep rst_source 0 0 bench bench rst_step sky130_fd_sc_hd__buf_2
xloadstep col_step vbn vbc low 0 column_load
xpixelstep vrst_step rst_step fd_step sel col_step vdd 0 pixel3t
xphotostep 0 fd_step sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
ccolstep col_step 0 2p

.control
tran @TSTEP@ @STOP@ 0 @TMAX@
meas tran fd_before find v(fd) at=@RELEASE@
meas tran fd_step_before find v(fd_step) at=@RELEASE@
meas tran fd_after find v(fd) at=@SETTLED@
meas tran fd_step_after find v(fd_step) at=@SETTLED@
let step_before_v = fd_step_before - fd_before
let step_after_v = fd_step_after - fd_after
let fd_release_v = fd_after
print step_before_v step_after_v fd_release_v
.endc
.end
