Comparator input-referred noise bench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, released
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbias pd vbn vbc vbp vdd vss bias

* switch gates and latch clock through kit buffers
* Each control is a DC source for the .noise phases in series with a PWL source
* for the redistribution transients. The PWL sources start at zero, so they
* leave the operating points of the .noise phases alone.
vclk clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
xclkbuf clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vsettle settle_dc 0 0
vsettlestep settle_source settle_dc pwl(0 0 1n 0 1.1n {vdd} 580n {vdd} 580.1n 0)
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
vaz az_dc 0 0
vazstep az_source az_dc pwl(0 0 600n 0 600.1n {vdd} 1145n {vdd} 1145.1n 0)
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_dc 0 0
vazhstep azh_source azh_dc pwl(0 0 600n 0 600.1n {vdd} 1259.5n {vdd} 1259.6n 0)
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vlatchen latch_en_dc 0 0
vlatchenstep latch_en_source latch_en_dc pwl(0 0 1145n 0 1145.1n {vdd} 1267n {vdd} 1267.1n 0)
xlatchenbuf latch_en_source vss vss vdd vdd latch_en sky130_fd_sc_hd__buf_2
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* column through the follower impedance, ramp through 1 kOhm
vcol column_dc 0 dc 0.45 ac 0
vcolstep column_source column_dc pwl(0 0 1300n 0 1350n -8m 1450n -8m 2450n 8m)
rcol column_source col 30k
ccolumn col vss 2p
vramp ramp_source 0 dc 0.6 ac 0
rramp ramp_source ramp 1k

* comparator and its next stage
xdut col ramp az azh clkb pd settle q vbp vdd vss comparator
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* known charge for the redistribution step, 2 fF stepped by 0.5 V
vinject inject 0 pwl(0 0)
cinject inject xdut.gcol 2f

* operating-point holders for the open phases and the held tail bias
* With az open the gates float, and gmin on the switch junctions would pull them off their
* auto-zero levels. The 10 GOhm holders keep the levels, with their pole far below the
* 100 kHz start of the noise integrals. gmin would lift the held tail node 15 to 30 mV
* through 10 GOhm, so that holder is 10 MOhm. All three are noiseless bench elements.
rholdcol xdut.gcol xdut.out 10g noisy=0
rholdramp xdut.gramp xdut.mirror 10g noisy=0
rholdtail xdut.vhold vbp 10meg noisy=0

.control
echo "noise figures are estimates from .noise, because ngspice has no periodic noise analysis"

* redistribution step, sequence as in a row
* settle opens before az and azh close, az opens with latch_en rising, azh opens at
* the end of a reset half-period, then the clock stops and the column sweeps up slowly.
save v(vdd) v(col) v(xdut.gcol) v(xdut.out) v(xdut.ref)
tran 0.1n 2.45u
meas tran trip_time when v(xdut.out)=v(xdut.ref) cross=1 from=1450n
meas tran trip_col find v(col) at=trip_time
meas tran gate_before find v(xdut.gcol) at=1151n
set trip_plain = "$&trip_col"
set gate_plain = "$&gate_before"

* same sequence with the charge placed on gcol 5 ns after az opens
alter @vinject[pwl] = [ 0 0 1150n 0 1150.1n 0.5 ]
tran 0.1n 2.45u
meas tran trip_time when v(xdut.out)=v(xdut.ref) cross=1 from=1450n
meas tran trip_col find v(col) at=trip_time
meas tran gate_before find v(xdut.gcol) at=1151n
let gate_step = gate_before - $gate_plain
let trip_shift = trip_col - $trip_plain
let redistribution = trip_shift/gate_step
let gate_step_mv = 1e3*gate_step
let trip_shift_mv = 1e3*trip_shift
echo "gate_step_mv = $&gate_step_mv"
echo "trip_shift_mv = $&trip_shift_mv"
echo "redistribution = $&redistribution"
set redistribution_gain = "$&redistribution"

* same charge placed after azh opens, where nothing stores it, as a check
alter @vinject[pwl] = [ 0 0 1280n 0 1280.1n 0.5 ]
tran 0.1n 2.45u
meas tran trip_time when v(xdut.out)=v(xdut.ref) cross=1 from=1450n
meas tran trip_col find v(col) at=trip_time
meas tran gate_late_before find v(xdut.gcol) at=1279n
meas tran gate_late_after find v(xdut.gcol) at=1281n
let redistribution_unstored = (trip_col - $trip_plain)/(gate_late_after - gate_late_before)
echo "redistribution_unstored = $&redistribution_unstored"

* close az and azh for the first phase
save all
op
let supply = v(vdd)
set supply_level = "$&supply"
alter vaz dc = $supply_level
alter vazh dc = $supply_level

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
let az_uv = 1e6*$gate_difference*abs($redistribution_gain)
let az_ac_uv = 1e6*$gate_difference/$divcol
let azh_uv = 1e6*$hold/$gain
let compare_uv = 1e6*$compare/$gain
let vn_uv = sqrt(az_uv^2 + azh_uv^2 + compare_uv^2)
echo "az_uv = $&az_uv"
echo "az_ac_uv = $&az_ac_uv"
echo "azh_uv = $&azh_uv"
echo "compare_uv = $&compare_uv"
echo "vn_uv = $&vn_uv"
.endc
.end
