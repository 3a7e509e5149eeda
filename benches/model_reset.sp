Pixel with reset on, capacitance and noise on fd

.include "@HEADER@"
.include "@NETLIST@"

* supplies and reset drain
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vreset reset_source 0 dc {vrst} ac 0
rreset reset_source vrst 50

* controls through kit buffers, reset and select on
vrstin rst_source 0 {vdd}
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

* AC probe on fd
iprobe 0 probe dc 0 ac 1
vsense probe fd dc 0

.control
op
let fd_reset_v = v(fd)
print fd_reset_v

* low frequency, follower tracking
ac lin 1 @LOW@ @LOW@
let low_i_re = real(i(vsense))
let low_i_im = imag(i(vsense))
let low_v_re = real(v(fd))
let low_v_im = imag(v(fd))
print low_i_re low_i_im low_v_re low_v_im

* high frequency, column held by its load
ac lin 1 @HIGH@ @HIGH@
let high_i_re = real(i(vsense))
let high_i_im = imag(i(vsense))
let high_v_re = real(v(fd))
let high_v_im = imag(v(fd))
print high_i_re high_i_im high_v_re high_v_im

* sweep for the reset pole
* The pole can sit anywhere from below the follower's pole (a soft reset)
* to the GHz range, so the whole band goes to a file for interpolation.
ac dec @SWEEP_DECADE@ @SWEEP_START@ @SWEEP_STOP@
let sweep_i_re = real(i(vsense))
let sweep_i_im = imag(i(vsense))
let sweep_v_re = real(v(fd))
let sweep_v_im = imag(v(fd))
set wr_singlescale
set wr_vecnames
wrdata @SWEEP@ sweep_i_re sweep_i_im sweep_v_re sweep_v_im

* noise on fd, reset on
noise v(fd) vreset dec 20 10 100g
let noise_on_v = onoise_total
print noise_on_v

* noise on the column and between fd and the column, for how much of fd's noise the column carries
noise v(col) vreset dec 20 10 100g
let noise_col_v = onoise_total
print noise_col_v
noise v(fd,col) vreset dec 20 10 100g
let noise_diff_v = onoise_total
print noise_diff_v
.endc
.end
