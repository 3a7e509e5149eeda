Auto-zero loop stability bench

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, released
vpd pd_source 0 0
xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbias pd vbn vbc vbp vdd vss bias

* switch gates through kit buffers, az and azh closed, latch in reset
vaz az_source 0 {vdd}
xazbuf az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
vazh azh_source 0 {vdd}
xazhbuf azh_source vss vss vdd vdd azh sky130_fd_sc_hd__buf_2
vlatchen latch_en_source 0 0
xclkgate vdd latch_en_source vss vss vdd vdd clkb sky130_fd_sc_hd__nand2_1

* column through the follower impedance, ramp through 1 kOhm
vcol column_source 0 0.45
rcol column_source col 30k
ccolumn col vss 2p
vramp ramp_source 0 0.6
rramp ramp_source ramp 1k

.include "$ROOT/ip/preamp.spice"
.include "$ROOT/ip/strongarm.spice"

* comparator core, built from its own parts so that the probe can sit in the loop
* These devices and wire loads must stay exactly as in the comparator cell.
xccol col gcol sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcramp ramp gramp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xazcol probe az out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazramp gramp az mirror vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazh out azh ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xazhdummy ref azhb ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazhinvp azhb azh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazhinvn azhb azh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchold ref vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xpreamp gcol gramp mirror out vbp vdd vss preamp
xlatch out ref clkb pd q vdd vss strongarm
cgcol gcol vss 3f
cgramp gramp vss 3f
cmirror mirror vss 3f
cout out vss 3f
cref ref vss 2f
cazhb azhb vss 1f
xqbuf q vss vss vdd vdd q_next sky130_fd_sc_hd__buf_2

* loop-breaking probe at the gcol side of the az switch
vprobe gcol probe dc 0 ac 1
iprobe vss gcol dc 0 ac 0

.control
* voltage injection
ac dec 40 1k 10g
let v_switch = v(probe)
let v_gate = v(gcol)
let gain_voltage = -v_switch/v_gate

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let i_switch = -i(vprobe)
let gain_current = -i_switch/(i_switch + 1)

* loop gain from both injections
let loop = (ac1.gain_voltage*gain_current - 1)/(ac1.gain_voltage + gain_current + 2)
let loop_magnitude = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_dc find loop_magnitude at=1k
meas ac unity_gain_hz when loop_magnitude=1 fall=1
meas ac phase_at_unity find loop_phase when loop_magnitude=1 fall=1
let phase_margin_deg = 180 + phase_at_unity
echo "phase_margin_deg = $&phase_margin_deg"

* tail current of fourteen units, for the record
op
let tail_ua = 14e6*abs(@m.xpreamp.xtail1.msky130_fd_pr__pfet_01v8[id])
echo "tail_current_ua = $&tail_ua"
.endc
.end
