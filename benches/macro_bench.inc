* dryreset bench supplies, clock and sequencer

* supplies
* The bench logic and clock drivers sit on their own supply, so the macro's
* vdd current is the macro's alone.
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vreset vreset 0 {vrst}
rreset vreset vrst 50

* clock through a kit buffer on the bench supply
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclock clock 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4

* sequencer reset
* It starts high and falls at 0.5 ns, because Icarus sees no reset edge at time zero.
vrstn rstn 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 20n 0 20.1n {vdd})

* sequencer
.include "$ROOT/benches/sequencer_cosim.inc"
xsequencer clk rstn enable 0 0 pd settle discharge colhigh_unused az azh latch_en ready sequencer_cosim

* macro
xdut vrst rst sel fd ramp clk pd settle discharge az azh latch_en qout vdd 0 dryreset
* counter input
cqout qout 0 3f

* select through a kit buffer, on for the whole run
vselsrc selsrc 0 {vdd}
xsel selsrc 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2

* photodiode
xphoto 0 fd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* ramp through its 1 kOhm source
rramp rampsrc ramp 1k
