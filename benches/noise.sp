Comparator input-referred noise bench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, released
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbias pd vbn vbc vbp vdd vss bias

* switch gates through kit buffers, set for each phase below
vaz az_source 0 {vdd}
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_source 0 {vdd}
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vlatchen latch_en_source 0 0
xclkgate vdd latch_en_source vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* column through the follower impedance, ramp through 1 kOhm
vcol column_source 0 dc 0.45 ac 0
rcol column_source col 30k
ccolumn col vss 2p
vramp ramp_source 0 dc 0.6 ac 0
rramp ramp_source ramp 1k

* comparator and its next stage
xdut col ramp az azh clkb pd q vbp vdd vss comparator
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* operating-point holders for the open phases
* With az open the gates float, and gmin on the switch junctions would pull them off their
* auto-zero levels. These 10 GOhm resistors hold the levels, and their pole at about 30 Hz
* lies far below the 100 kHz start of the noise integrals.
rholdcol xdut.gcol xdut.out 10g
rholdramp xdut.gramp xdut.mirror 10g

.control
echo "noise figures are estimates from .noise, because ngspice has no periodic noise analysis"

* phase az, charge sampled on the two gates
* The difference is integrated, because bias and tail noise reach both gates
* alike and cancel at the preamp's input.
noise v(xdut.gcol, xdut.gramp) vcol dec 20 100k 10g
let sample = onoise_total
set gate_difference = "$&sample"

* phase azh, open-loop output frozen on Chold
alter vaz dc = 0
noise v(xdut.out) vcol dec 20 100k 10g
let sample = onoise_total
set hold = "$&sample"

* phase compare, output with both switches open
alter vazh dc = 0
noise v(xdut.out) vcol dec 20 100k 10g
let sample = onoise_total
set compare = "$&sample"

* gains in compare mode, az and azh open
alter @vcol[acmag] = 1
ac lin 1 100k 100k
let gain_col = abs(v(xdut.out))
let divider_col = abs(v(xdut.gcol))
set gain = "$&gain_col"
set divcol = "$&divider_col"
alter @vcol[acmag] = 0
alter @vramp[acmag] = 1
ac lin 1 100k 100k
let divider_ramp = abs(v(xdut.gramp))
set divramp = "$&divider_ramp"
alter @vramp[acmag] = 0
echo "preamp_gain_col = $gain"
echo "divider_col = $divcol"
echo "divider_ramp = $divramp"

* refer each term to the column line
* The gate sample goes through the column divider, the smaller of the two, because the
* column-to-output gain sets the threshold against which every term is compared.
let az_uv = 1e6*$gate_difference/$divcol
let azh_uv = 1e6*$hold/$gain
let compare_uv = 1e6*$compare/$gain
let vn_uv = sqrt(az_uv^2 + azh_uv^2 + compare_uv^2)
echo "az_uv = $&az_uv"
echo "azh_uv = $&azh_uv"
echo "compare_uv = $&compare_uv"
echo "vn_uv = $&vn_uv"
.endc
.end
