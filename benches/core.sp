Comparator core trip point bench

* sequence
* The bench bias is at its operating point from the start, so settle falls
* early. az stays closed for 800 ns, because closing it kicks col by about
* 90 mV, which must settle through 30 kOhm and 2.4 pF to microvolts.
* The ramp's corners fall 2.5 ns after a clock edge, because a corner on a
* repeated clock edge stops ngspice with a time step too small.
.param tsettle=20n
.param tclose=40n
.param topen=840n
.param tclock={topen+5n}
.param tazh={topen+114.5n}
.param tdown={tazh+43n}
.param tsweep={tdown+30n+100n}
.param span=1m
.param rate=0.005m
.param tleg={2*span/rate*1n}

* supplies, the core on its own
vdd vdd 0 {vdd}
vss vss 0 0
vcore vdd_core 0 {vdd}

* tail bias, one diode-connected tail unit at 2 uA
* The bias block gives each unit 2 uA at tt, so the tail carries about 28 uA.
* The bench source does not follow the corner, so the tail stays at 26 to 28 uA
* where the bias block gives 20 uA at ss and 38 uA at ff.
xbiasunit vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vbp vss 2u

* switch gates and latch clock through 50 Ohm
vsettle settle_source 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle+0.1n} 0)
rsettle settle_source settle 50
vaz az_source 0 pwl(0 0 {tclose} 0 {tclose+0.1n} {vdd} {topen} {vdd} {topen+0.1n} 0)
raz az_source az 50
vpd pd_source 0 0
rpd pd_source pd 50

* azh opens at the end of a reset half-period, 0.5 ns ahead of an evaluation
vazh azh_source 0 pwl(0 0 {tclose} 0 {tclose+0.1n} {vdd} {tazh} {vdd} {tazh+0.1n} 0)
razh azh_source azh 50

* clkb rests high and runs at 100 MHz from az opening, low to evaluate
vclkb clkb_source 0 pwl(0 {vdd} {tclock} {vdd} {tclock+0.1n} 0 {tclock+5n} 0 {tclock+5.1n} {vdd}
+ {tclock+10n} {vdd}) r={tclock}
rclkb clkb_source clkb 50

* column through the follower impedance
vcol column_source 0 0.45
rcol column_source col 30k
ccolumn col vss 2p

* ramp through 1 kOhm, down, a dwell at the bottom, then up and down by 1 mV
* The dwell lets the preamp catch up before the sweep starts. At 0.005 mV/ns a
* decision comes every 0.05 mV of ramp, which bounds the clock's share of the
* trip point to 0.025 mV whatever the ramp's phase.
vramp ramp_source 0 pwl(0 0.6 {tdown} 0.6 {tdown+30n} {0.6-span} {tsweep} {0.6-span}
+ {tsweep+tleg} {0.6+span} {tsweep+2*tleg} {0.6-span})
rramp ramp_source ramp 1k

* core and its next stage
xdut col ramp az azh clkb pd settle q vbp vdd_core vss comparator
xloadp q_next q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadn q_next q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core supply current before az opens
* The latch is in reset and every gate is static while az is closed, so the
* core's supply current is the preamp tail plus leakage.
.csparam supply_from={topen-100n}
.csparam supply_to={topen-10n}

.tran 0.05n {tsweep+2*tleg+10n}
.control
set wr_singlescale
set wr_vecnames
save v(ramp_source) v(q) i(vcore)
run
meas tran core_supply avg i(vcore) from=$&supply_from to=$&supply_to
let tail_current_ua = -core_supply*1e6
print tail_current_ua

* record the sweep
wrdata core.txt v(ramp_source) v(q)
.endc
.end
