* dryreset pair row, logic as the sequencer drives it, latch idle

* A bench starts in the previous row, with the bias up and the pixels in
* reset, and releases the pixels while the followers carry their row current.
* A pixel released in power-down, with its follower's source floating high,
* drops by the bootstrap once the sink turns on, and reads 150 mV of signal
* at tt while dark.

* row timing, the pair sequencer's counts at 10 ns a cycle
* off 80, discharge 14, az open at 148, azh open at 160, ready at 162,
* and the second preparation's off, discharge and on counts after sample.
.param release0=100n down0=400n row1=605n cycle=10n
.param off={80*cycle} discharge={14*cycle} ontime={68*cycle}
.param azopen={row1+148*cycle} azhopen={row1+160*cycle} ready1={row1+162*cycle}
.param reset1={ready1+530n} sample1={reset1+1050n}
.param ready2={sample1+off+discharge+ontime}
.param ramp0=0.6
.csparam azhopen={azhopen} sample1={sample1} ready2={ready2}

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vreset vreset 0 {vrst}
rreset vreset vrst 50

* row lines through kit buffers on the bench supply
vrstsrc rstsrc 0 pwl(0 {vdd} {release0} {vdd} {release0+0.1n} 0 {reset1} 0 {reset1+0.1n} {vdd} {reset1+1000n} {vdd} {reset1+1000.1n} 0)
xrst rstsrc 0 0 vbench vbench rst sky130_fd_sc_hd__buf_4
vselsrc selsrc 0 {vdd}
xsel selsrc 0 0 vbench vbench sel sky130_fd_sc_hd__buf_4

* row logic, as the sequencer drives it
* The operating point is solved in the previous row, with settle, az and azh
* closed and colhigh low.
vpd pd 0 pwl(0 0 {down0} 0 {down0+0.1n} {vdd} {row1} {vdd} {row1+0.1n} 0)
vcolhigh colhigh 0 pwl(0 0 {row1} 0 {row1+0.1n} {vdd} {row1+off} {vdd} {row1+off+0.1n} 0
+ {sample1} 0 {sample1+0.1n} {vdd} {sample1+off} {vdd} {sample1+off+0.1n} 0)
vsettle settle 0 pwl(0 {vdd} {down0} {vdd} {down0+0.1n} 0 {row1} 0 {row1+0.1n} {vdd} {row1+90*cycle} {vdd} {row1+90*cycle+0.1n} 0)
vdischarge discharge 0 pwl(0 0 {row1+off} 0 {row1+off+0.1n} {vdd} {row1+off+discharge} {vdd} {row1+off+discharge+0.1n} 0
+ {sample1+off} 0 {sample1+off+0.1n} {vdd} {sample1+off+discharge} {vdd} {sample1+off+discharge+0.1n} 0)
vaz az 0 pwl(0 {vdd} {down0} {vdd} {down0+0.1n} 0 {row1+off} 0 {row1+off+0.1n} {vdd} {azopen} {vdd} {azopen+0.1n} 0)
vazh azh 0 pwl(0 {vdd} {down0} {vdd} {down0+0.1n} 0 {row1+off} 0 {row1+off+0.1n} {vdd} {azhopen} {vdd} {azhopen+0.1n} 0)
vidle idle 0 0

