Auto-zero loop stability bench

.include "@HEADER@"
.include "@NETLIST@"
.include "@OPENED@"

* surroundings of one comparator
* Each comparator below gets its own copy, so that the two share only ideal
* sources and an injection into one cannot reach the other.
.subckt surroundings col ramp az azh clkb pd settle q vbp vdd vss

* bias, released
vpd pd_source vss 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbias pd vbn vbc vbp vdd vss bias

* switch gates through kit buffers, az and azh closed, tail held, latch in reset
vaz az_source vss {vdd}
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_source vss {vdd}
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vsettle settle_source vss 0
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
vlatchen latch_en_source vss 0
xclkgate vdd latch_en_source vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* column through the follower impedance, ramp through 1 kOhm
vcol column_source vss 0.45
rcol column_source col 30k
ccolumn col vss 2p
vramp ramp_source vss 0.6
rramp ramp_source ramp 1k

* next stage
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2
.ends surroundings

* supplies, each comparator on its own
vdd vdd 0 {vdd}
vss vss 0 0
vopened vdd_opened 0 {vdd}
vclosed vdd_closed 0 {vdd}

* comparator opened at the gcol side of its az switch
xopened_around opened_col opened_ramp opened_az opened_azh opened_clkb opened_pd opened_settle
+ opened_q opened_vbp vdd vss surroundings
xopened opened_col opened_ramp opened_az opened_azh opened_clkb opened_pd opened_settle
+ opened_q opened_vbp vdd_opened vss gcol probe @OPENED_NAME@

* comparator as supplied, loop closed
xclosed_around closed_col closed_ramp closed_az closed_azh closed_clkb closed_pd closed_settle
+ closed_q closed_vbp vdd vss surroundings
xclosed closed_col closed_ramp closed_az closed_azh closed_clkb closed_pd closed_settle
+ closed_q closed_vbp vdd_closed vss comparator

* held tail bias
* The held node floats with settle low, so a bench resistor to vbp sets its operating point.
* It is 10 MOhm, because through 10 GOhm the gmin on the node's junctions lifts it 15 to 30 mV
* above vbp, which cuts the tail current by a fifth and adds 5 deg of margin at ss, 105 C.
* Its pole on the hold capacitance is near 30 kHz, far below the unity-gain frequency.
ropenedhold xopened.vhold opened_vbp 10meg
rclosedhold xclosed.vhold closed_vbp 10meg

* loop-breaking probe
vprobe gcol probe dc 0 ac 1
iprobe vss gcol dc 0 ac 0

* closed-loop injections, off until their own sweeps
igate vss xclosed.gcol dc 0 ac 0
iout vss xclosed.out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* supply current with the latch in reset
* With clkb high and settle low, only the preamp draws a steady current from vdd_closed.
* The supply current is its tail current plus leakage, which stays below 0.1 uA at ff, 105 C.
op
let supply_current = -i(vclosed)
let hold_error = v(xclosed.vhold) - v(closed_vbp)
let opened_hold_error = v(xopened.vhold) - v(opened_vbp)
print supply_current hold_error opened_hold_error

* voltage injection through the probe
ac dec @POINTS@ @START@ @STOP@
let probe_re = real(v(probe))
let probe_im = imag(v(probe))
let gate_re = real(v(gcol))
let gate_im = imag(v(gcol))
wrdata voltage.txt probe_re probe_im gate_re gate_im

* current injection beside the probe
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec @POINTS@ @START@ @STOP@
let switch_re = real(i(vprobe))
let switch_im = imag(i(vprobe))
wrdata current.txt switch_re switch_im

* closed loop, current into gcol
alter @iprobe[acmag] = 0
alter @igate[acmag] = 1
ac dec @POINTS@ @START@ @STOP@
let gcol_re = real(v(xclosed.gcol))
let gcol_im = imag(v(xclosed.gcol))
let out_re = real(v(xclosed.out))
let out_im = imag(v(xclosed.out))
wrdata gcol_injection.txt gcol_re gcol_im out_re out_im

* closed loop, current into out
alter @igate[acmag] = 0
alter @iout[acmag] = 1
ac dec @POINTS@ @START@ @STOP@
let gcol_re = real(v(xclosed.gcol))
let gcol_im = imag(v(xclosed.gcol))
let out_re = real(v(xclosed.out))
let out_im = imag(v(xclosed.out))
wrdata out_injection.txt gcol_re gcol_im out_re out_im
.endc
.end
