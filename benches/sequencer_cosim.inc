* Sequencer in Icarus through d_cosim

* Set every delay, because bridges and d_cosim default to 1 ns
.subckt sequencer_cosim clk rst_n enable mode sample pd settle discharge colhigh az azh latch_en ready
ain [clk rst_n enable mode sample] [clk_d rst_n_d enable_d mode_d sample_d] sequencer_in
aseq [clk_d rst_n_d enable_d mode_d sample_d] [pd_d settle_d discharge_d colhigh_d az_d azh_d latch_en_d ready_d]
+ null sequencer_rtl
aout [pd_d settle_d discharge_d colhigh_d az_d azh_d latch_en_d ready_d]
+ [pd settle discharge colhigh az azh latch_en ready] sequencer_out
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends
