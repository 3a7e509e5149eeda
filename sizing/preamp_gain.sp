Preamp compare-mode gain and lag sweep

.param wpair=30 lpair=0.6 wmir=2 lmir=2
.param jp={0.29*wpair} pp={2*(wpair+0.29)} jm={0.29*wmir} pm={2*(wmir+0.29)}

* supply and stand-in bias of one unit diode at 2 uA
vdd vdd 0 1.8
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias vbp 0 2u

* eight tail units
xt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair and mirror
xcol out gcol tail vdd sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={jp} as={jp} pd={pp} ps={pp}
xramp mirror gramp tail vdd sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={jp} as={jp} pd={pp} ps={pp}
xmd mirror mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmir} l={lmir} ad={jm} as={jm} pd={pm} ps={pm}
xmo out mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w={wmir} l={lmir} ad={jm} as={jm} pd={pm} ps={pm}
cload out 0 60f

* gates tied to their drains at DC only
rcol out gcol 1e9
ccol gcol inj 1
rramp mirror gramp 1e9
cramp gramp 0 1
vinj inj 0 dc 0 ac 1

.control
foreach t -40 27 105
  foreach lp 0.5 0.6 0.8
    alterparam lpair = $lp
    reset
    option temp=$t
    op
    let itail = -i(vdd)
    let vout = v(out)
    let vtail = v(tail)
    ac dec 20 1k 1g
    let gain = abs(v(out))
    meas ac a find gain at=10k
    meas ac fu when gain=1 cross=1
    let lag = a/(2*3.14159*fu)
    echo "temp $t lpair $lp itail $&itail out $&vout tail $&vtail gain $&a fu $&fu lag $&lag"
  end
end
.endc
.end
