Auto-zero loop stability bench

.include "@HEADER@"
.include "@NETLIST@"
.include "@OPENED@"

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vss vss 0 0
vcomparator vdd_comparator 0 {vdd}

* bias, released
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbias pd vbn vbc vbp vdd vss bias

* switch gates through kit buffers, az and azh closed, tail held, latch in reset
vaz az_source 0 {vdd}
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_source 0 {vdd}
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vsettle settle_source 0 0
xsettlebuf settle_source vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
vlatchen latch_en_source 0 0
xclkgate vdd latch_en_source vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* column through the follower impedance, ramp through 1 kOhm
vcol column_source 0 0.45
rcol column_source col 30k
ccolumn col vss 2p
vramp ramp_source 0 0.6
rramp ramp_source ramp 1k

* comparator opened at the gcol side of its az switch, and its next stage
xdut col ramp az azh clkb pd settle q vbp vdd_comparator vss gcol probe @OPENED_NAME@
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* held tail bias
* The held node floats with settle low, so a bench resistor to vbp sets its operating point.
* It is 10 MOhm, because through 10 GOhm the gmin on the node's junctions lifts it 15 to 30 mV
* above vbp, which cuts the tail current by a fifth and adds 5 deg of margin at ss, 105 C.
* Its pole on the hold capacitance is near 30 kHz, far below the unity-gain frequency.
rholdtail xdut.vhold vbp 10meg

* loop-breaking probe
vprobe gcol probe dc 0 ac 1
iprobe vss gcol dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* supply current with the latch in reset
* With clkb high and settle low, only the preamp draws a steady current from vdd_comparator.
* The supply current is its tail current plus leakage, which stays below 0.1 uA at ff, 105 C.
op
let supply_current = -i(vcomparator)
let hold_error = v(xdut.vhold) - v(vbp)
print supply_current hold_error

* voltage injection
ac dec @POINTS@ @START@ @STOP@
let probe_re = real(v(probe))
let probe_im = imag(v(probe))
let gate_re = real(v(gcol))
let gate_im = imag(v(gcol))
wrdata voltage.txt probe_re probe_im gate_re gate_im

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec @POINTS@ @START@ @STOP@
let switch_re = real(i(vprobe))
let switch_im = imag(i(vprobe))
wrdata current.txt switch_re switch_im
.endc
.end
