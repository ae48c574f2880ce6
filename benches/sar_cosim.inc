* SAR under d_cosim

* The bridges touch only vdd_logic CMOS gates, at 10 ps rather than the 1 ns default.
* One input threshold, because a bridge between its two thresholds reads unknown and
* the SAR then took two steps on one clock edge.
.subckt sar_cosim clk rst_n cmp code4 code3 code2 code1 code0 done vdd_logic gnd
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_in
asar [clk_d rst_n_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d] sar_rtl
aout [code4_d code3_d code2_d code1_d code0_d done_d] [code4 code3 code2 code1 code0 done] sar_out
.model sar_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"] delay=10p
.model sar_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=10p t_fall=10p
.ends sar_cosim
