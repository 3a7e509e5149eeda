Preamp headroom against gate common mode

.param vdd=1.62 dcm=0
.temp -40

* supply and real bias
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd vbn vbc vbp vdd 0 bias
.include "../../../../ip/bias.spice"
.include "../../../../ip/preamp.spice"

* zeroed copy, each gate tied to its own drain
xzero gcolz grampz mirrorz outz vbp vdd 0 preamp
vtiecol outz gcolz 0
vtieramp mirrorz grampz 0

* compare copy, both gates moved by dcm from the zeroed levels
xcomp gcol gramp mirror out vbp vdd 0 preamp
ecol gcol shiftcol gcolz 0 1
vshiftcol shiftcol diff {dcm}
vdiff diff 0 dc 0 ac 1
eramp gramp shiftramp grampz 0 1
vshiftramp shiftramp 0 {dcm}

* out load, Cout, latch input and wire
xcout out 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cload out 0 12f

.control
foreach cm 0 0.08 0.16 0.2 0.24
  alterparam dcm = $cm
  reset
  op
  let vaz = v(gcolz)
  let vout0 = v(outz)
  let vtail = v(xcomp.tail)
  let vsg = v(xcomp.tail) - v(gcol)
  let itail = 14e6*abs(@m.xcomp.xtail1.msky130_fd_pr__pfet_01v8[id])
  let vsd_tail = v(vdd) - v(xcomp.tail)
  let vdsat_tail = abs(@m.xcomp.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
  let gm_pair = @m.xcomp.xcol.msky130_fd_pr__pfet_01v8_lvt[gm]
  let id_pair = abs(@m.xcomp.xcol.msky130_fd_pr__pfet_01v8_lvt[id])
  let gmid_pair = gm_pair/id_pair
  let vdsat_pair = abs(@m.xcomp.xcol.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let gds_pair = @m.xcomp.xcol.msky130_fd_pr__pfet_01v8_lvt[gds]
  let gds_sink = @m.xcomp.xsink.msky130_fd_pr__nfet_01v8_lvt[gds]
  let vth_pair = abs(@m.xcomp.xcol.msky130_fd_pr__pfet_01v8_lvt[vth])
  echo "cm $cm vaz $&vaz out0 $&vout0 tail $&vtail vsg_pair $&vsg vth_pair $&vth_pair vdsat_pair $&vdsat_pair gmid_pair $&gmid_pair gm_pair $&gm_pair"
  echo "cm $cm gds_pair $&gds_pair gds_sink $&gds_sink"
  echo "cm $cm itail_ua $&itail vsd_tail $&vsd_tail vdsat_tail $&vdsat_tail"
  ac dec 20 10k 1g
  let mag = abs(v(out))
  meas ac gain_ac find mag at=10k
  meas ac unity when mag=1 fall=1
  let lag = 1e9*gain_ac/(2*pi*unity)
  echo "cm $cm lag_ns $&lag"
  dc vdiff -0.03 0.03 0.0002
  let err = v(out) - v(outz)
  meas dc trip find v(diff) when err=0 cross=1
  let slope = abs(deriv(v(out)))
  meas dc gain find slope when err=0 cross=1
  echo "cm $cm gain $&gain trip $&trip"
end
.endc
.end
