* SAR under d_cosim, with the routed SAR's timing

* The bridges touch only vdd_logic CMOS gates. One input threshold, because a bridge
* between its two thresholds reads unknown and the SAR then took two steps on one
* clock edge.
.include $ROOT/benches/sar_timing.inc

* The clock and reset reach the RTL sar_in_delay after the port. cmp reaches it later
* by the input path less the clock tree, so the RTL's edge reads cmp as it stood
* sar_cmp_sample after the port's edge. The code leaves the output bridge, whose
* ramp is centred half its rise after the event, sar_code_delay after the port's edge.
.param sar_in_delay = 10p
.param sar_ramp = 10p
.param sar_cmp_delay = {sar_in_delay - sar_cmp_sample}
.param sar_rtl_delay = {sar_code_delay - sar_in_delay - sar_ramp/2}

.subckt sar_cosim clk rst_n cmp code4 code3 code2 code1 code0 done vdd_logic gnd
ain [clk rst_n] [clk_d rst_n_d] sar_in
acmp [cmp] [cmp_d] sar_cmp
asar [clk_d rst_n_d cmp_d] [code4_d code3_d code2_d code1_d code0_d done_d] sar_rtl
aout [code4_d code3_d code2_d code1_d code0_d done_d] [code4 code3 code2 code1 code0 done] sar_out
.model sar_in adc_bridge in_low=0.6 in_high=0.6 rise_delay={sar_in_delay} fall_delay={sar_in_delay}
.model sar_cmp adc_bridge in_low=0.6 in_high=0.6 rise_delay={sar_cmp_delay} fall_delay={sar_cmp_delay}
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"] delay={sar_rtl_delay}
.model sar_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise={sar_ramp} t_fall={sar_ramp}
.ends sar_cosim
