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
* for the redistribution transients. The PWL sources carry dc 0, so the .noise
* phases see the DC sources alone, while each transient starts from the PWL
* values at time zero: settle, az and azh closed, latch_en low.
* The clock runs only from 160 to 305 ns, around the latch_en window. Outside it
* the nand2 holds clkb high, and idle edges would only cut the ramp into short steps.
vclk clock_source 0 pulse(0 {vdd} 160n 100p 100p 4.9n 10n 15)
xclkbuf clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vsettle settle_dc 0 0
vsettlestep settle_source settle_dc dc 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
vaz az_dc 0 0
vazstep az_source az_dc dc 0 pwl(0 {vdd} 175n {vdd} 175.1n 0)
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_dc 0 0
vazhstep azh_source azh_dc dc 0 pwl(0 {vdd} 289.5n {vdd} 289.6n 0)
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vlatchen latch_en_dc 0 0
vlatchenstep latch_en_source latch_en_dc pwl(0 0 175n 0 175.1n {vdd} 297n {vdd} 297.1n 0)
xlatchenbuf latch_en_source vss vss vdd vdd latch_en sky130_fd_sc_hd__buf_2
xclkgate clk latch_en vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* column through the follower impedance, ramp through 1 kOhm
vcol column_dc 0 dc 0.45 ac 0
vcolstep column_source column_dc pwl(0 0 330n 0 380n -8m 480n -8m 1480n 8m)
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

* drop the transient fallback of the operating point
* A failed operating point then prints an error and voids the run, instead of
* starting from the end of a silent 10 us transient.
optran 1 1 1 0 10u 0

* solve the transients with KLU
option klu

* redistribution step, sequence as in a row
* Settle opens before az, az opens with latch_en rising, azh opens at the end of
* a reset half-period, then the clock stops and the column sweeps up slowly.
* Settle opens 16 cycles before az rather than the sequencer's 46, which moves the
* held tail by 0.07 mV and the trip by under 0.01 mV.
* The step is held at 0.1 ns. At tt the trip shift is about 1.4 ns of ramp, and
* the latch kickback that Chold keeps once azh opens must be resolved well below
* that. At 0.25 ns the shift grows by 60%.
save v(col) v(vbp) v(xdut.vhold) v(xdut.gcol) v(xdut.out) v(xdut.ref)
tran 0.1n 1.48u

* held tail against vbp as az opens
meas tran tail_held find v(xdut.vhold) at=175n
meas tran tail_bias find v(vbp) at=175n
let held_tail_mv = 1e3*(tail_held - tail_bias)
echo "held_tail_mv = $&held_tail_mv"

* trip of the plain sequence
meas tran trip_time when v(xdut.out)=v(xdut.ref) cross=1 from=480n
meas tran trip_col find v(col) at=trip_time
meas tran gate_before find v(xdut.gcol) at=181n
set trip_plain = "$&trip_col"
set gate_plain = "$&gate_before"

* same sequence with the charge placed on gcol 5 ns after az opens
alter @vinject[pwl] = [ 0 0 180n 0 180.1n 0.5 ]
tran 0.1n 1.48u
meas tran trip_time when v(xdut.out)=v(xdut.ref) cross=1 from=480n
meas tran trip_col find v(col) at=trip_time
meas tran gate_before find v(xdut.gcol) at=181n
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
alter @vinject[pwl] = [ 0 0 310n 0 310.1n 0.5 ]
tran 0.1n 1.48u
meas tran trip_time when v(xdut.out)=v(xdut.ref) cross=1 from=480n
meas tran trip_col find v(col) at=trip_time
meas tran gate_late_before find v(xdut.gcol) at=309n
meas tran gate_late_after find v(xdut.gcol) at=311n
let redistribution_unstored = (trip_col - $trip_plain)/(gate_late_after - gate_late_before)
echo "redistribution_unstored = $&redistribution_unstored"

* close az and azh for the first phase
* Switch back to the default solver, because ngspice runs .noise only with it.
option sparse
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

* phase azh, preamp output and the azh switch's own noise frozen on Chold
alter vaz dc = 0
noise v(xdut.ref) vcol dec 20 100k 10g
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
