* Bias start-up
.subckt bias_under_test pd vbn vbc vbp vdd vss
xbias pd vbn vbc vbp vdd vss bias
.ends bias_under_test

.include "$ROOT/benches/startup_runs.inc"
