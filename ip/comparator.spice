* Auto-zeroed column comparator
.include "preamp.spice"
.include "strongarm.spice"

.subckt comparator col ramp az azh clkb pd settle q vbp vdd vss

* input capacitors, eight 7 um units each, 826 fF
* Eight units a side lift the column divider from 0.60 to 0.75 at ff, which
* divides the latch's offset and every noise term referred through the gain.
* The top plate (first terminal) goes on the gate, because the met3 bottom plate
* carries the larger substrate parasitic and belongs on the driven side.
* The units are drawn as a checkerboard inside a ring of dummies.
xccol1 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol2 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol3 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol4 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol5 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol6 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol7 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccol8 gcol col sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp1 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp2 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp3 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp4 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp5 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp6 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp7 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcramp8 gramp ramp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* tail-bias hold
* The tail gates follow vbp while settle is high and are then held on xcbias,
* so the bias line's noise is frozen before az closes and cancels in the row.
* Every device on vhold is off while held and has L of 0.5 um for leakage.
xsettlen vbp settle vhold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low vbp at ss
xsettlep vbp settleb vhold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high vbp at ff
xsettleinvp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for leakage
xsettleinvn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xholdpd vhold pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off in power-down
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for leakage
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* Ten tail units put less gate capacitance on vhold than fourteen did, so the
* settle switch's charge moved the held tail by 1.01% at ss with low passives.
* 12.4 um brings vhold's capacitance back to what it was with fourteen units.
xcbias vhold vdd sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4 $ 310 fF, sized from the settle switch's charge step

* auto-zero switches
* L 0.5 holds the off leakage near 0.01 nA at ff, 105 C, far below the gcol droop limit.
xazcol gcol az out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ its Ron with Ccol sets the second pole
xazramp gramp az mirror vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xazcol

* output hold, Chold of 25 fF
* Chold is balanced against the capacitance that out carries of its own: the
* pair's and the sink's drains and out's wiring in the extracted core, so that
* out and ref take the latch's kickback alike. That leaves no room for a Cout
* on out, whose every femtofarad adds about 0.5 ns to the preamp's lag behind
* the ramp at ss, 1.62 V, 105 C (one 12.7 fF unit on out cost 6 ns).
* The shorted dummy takes back the channel charge that xazh leaves on Chold.
* It is a little over half of xazh, which brings the trip with mismatch off to
* +0.10, +0.15 and -0.05 mV at tt, ss and ff on the extracted core.
xazh out azh ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, so that the dummy can be near half
xazhdummy ref azhb ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trims the trip with mismatch off across the corners
xazhinvp azhb azh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 for leakage
xazhinvn azhb azh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* Chold is two units of 12.7 fF side by side.
xchold1 ref vss sky130_fd_pr__cap_mim_m3_1 w=2.335 l=2.335
xchold2 ref vss sky130_fd_pr__cap_mim_m3_1 w=2.335 l=2.335

* preamp and latch
xpreamp gcol gramp mirror out vhold vdd vss preamp
xlatch out ref clkb pd q vdd vss strongarm
.ends comparator
