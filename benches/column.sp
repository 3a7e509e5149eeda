* Column line swing

* supplies and reset drain
vsup vdd 0 {vdd}
vbench bench 0 {vdd}
vreset vrst 0 {vrst}

* controls through kit buffers
* rst is asserted for 1 us, then released
vrstin rstin 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xbufrst rstin 0 0 bench bench rst sky130_fd_sc_hd__buf_2
vlowin lowin 0 0
xbufoff lowin 0 0 bench bench off sky130_fd_sc_hd__buf_2
vselin selin 0 {vdd}
xbufsel selin 0 0 bench bench sel sky130_fd_sc_hd__buf_2

* column with its photodiode pixel, for the reset release
xbias off vbn vbc vbp vdd 0 bias
xload col vbn vbc off 0 vdd vdd 0 column_load
xpixel vrst rst fd sel col vdd 0 pixel3t
xdiode 0 fd sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
iphoto fd 0 1f
ccol col 0 2p
xinput col 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* same column with fd driven, for the sweep
vfd drive 0 1.0
rfd drive fdswept 1k
xbiasswept off vbns vbcs vbps vdd 0 bias
vsink colswept loadswept 0
xloadswept loadswept vbns vbcs off 0 vdd vdd 0 column_load
xpixelswept vrst off fdswept sel colswept vdd 0 pixel3t
ccolswept colswept 0 2p
xinputswept colswept 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
set wr_singlescale
set wr_vecnames

* reset and release
save v(rst) v(fd) v(col)
tran 2n 2u 0 5n
wrdata column_reset.txt v(rst) v(fd) v(col)

* sweep fd down from the released level
meas tran sweep_start_v find v(fd) at=1.5u
alter vfd dc = $&sweep_start_v
save v(fdswept) v(colswept) i(vsink)
dc vfd $&sweep_start_v 0.2 -0.002
let sink = i(vsink)
wrdata column_sweep.txt v(fdswept) v(colswept) sink
.endc
.end
