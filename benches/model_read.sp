Pixel with reset off, capacitance on fd and follower gain

.include "@HEADER@"
.include "@NETLIST@"

* supplies and reset drain
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreset reset_source 0 {vrst}
rreset reset_source vrst 50

* controls through kit buffers, reset off and select on
vrstin rst_source 0 0
xrstbuf rst_source 0 0 bench bench rst sky130_fd_sc_hd__buf_2
vselin sel_source 0 {vdd}
xselbuf sel_source 0 0 bench bench sel sky130_fd_sc_hd__buf_2
vlowin low_source 0 0
xlowbuf low_source 0 0 bench bench low sky130_fd_sc_hd__buf_2

* pixel on its column
xbias low vbn vbc vbp vdd 0 bias
xload col vbn vbc low 0 vdd vdd 0 column_load
xpixel vrst rst fd sel col vdd 0 pixel3t
xphoto 0 fd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
ccol col 0 2p

* fd held at its released level
* 1 GOhm sets the level against gmin within a few mV, and its conductance
* falls in phase with v(fd), out of the capacitive part.
vhold hold_source 0 @FD_LEVEL@
rhold hold_source fd 1g

* AC probe on fd
iprobe 0 probe dc 0 ac 1
vsense probe fd dc 0

.control
op
let fd_read_v = v(fd)
let col_read_v = v(col)
print fd_read_v col_read_v

* low frequency, follower tracking
ac lin 1 @LOW@ @LOW@
let low_i_re = real(i(vsense))
let low_i_im = imag(i(vsense))
let low_v_re = real(v(fd))
let low_v_im = imag(v(fd))
let low_col_re = real(v(col))
let low_col_im = imag(v(col))
print low_i_re low_i_im low_v_re low_v_im low_col_re low_col_im

* high frequency, column held by its load
ac lin 1 @HIGH@ @HIGH@
let high_i_re = real(i(vsense))
let high_i_im = imag(i(vsense))
let high_v_re = real(v(fd))
let high_v_im = imag(v(fd))
print high_i_re high_i_im high_v_re high_v_im

* sweep of the column against fd, for the follower's pole
ac dec @SWEEP_DECADE@ @FOLLOWER_START@ @FOLLOWER_STOP@
let follower_re = real(v(col) / v(fd))
let follower_im = imag(v(col) / v(fd))
set wr_singlescale
set wr_vecnames
wrdata @FOLLOWER@ follower_re follower_im
.endc
.end
