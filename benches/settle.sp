Detector settling after a 16 to 8 code step
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sources.inc
.include $ROOT/benches/sar_timing.inc

.param lo_start=0

.include $ROOT/benches/lo_loop.inc

* clock
xclock clk_in clk clkb vdd_logic 0 clock_buffer
vclk clk_src 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
rclk clk_src clk_in 50

* code 16, then 8 after the rising edge near 3 ns at the SAR's port
* At the slow pairing the step comes at the code's due time in flow/sar.sdc, which the routed
* SAR meets. The typical and fast pairings take their own routed code time, since their
* strobes come earlier too. A flop clocked from the port takes the step, so the buffer's own
* delay counts as it does for the SAR. Its output bridge drives the DAC's inputs as the SAR's
* does, with a 20 ps ramp centred at the code time.
.param step_ramp=20p
.param step_time={sar_liberty == 0 ? sar_code_due : sar_code_delay}
.csparam step_time_ns={step_time*1e9}
.csparam logic_supply={vdd_logic}
varm arm_src 0 pwl(0 0 2n 0 2.02n {vdd_logic})
* ngspice's d_dff took the falling edge of its clock in an event trace of a plain deck, so it
* is clocked from the inverted port clock, and the run stops if the code time is off.
aarm [arm_src clk] [arm clk_d] step_in
ainv clk_d clk_n step_inv
astep arm clk_n NULL NULL step_q step_qb step_flop
aout [step_qb step_q] [code4 code3] step_out
.model step_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model step_inv d_inverter rise_delay=1e-15 fall_delay=1e-15
.model step_flop d_dff clk_delay={step_time - 10p - step_ramp/2} set_delay=10p reset_delay=10p ic=0
.model step_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise={step_ramp} t_fall={step_ramp}
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

.control
save det_main det_replica clk clkb code3
tran 0.4p 9n 0 0.4p

* clock edge at the SAR's port, the code step and the strobe after the falling edge
let half_logic = logic_supply / 2
meas tran clock_rise when v(clk)=$&half_logic rise=1 td=2.5n
meas tran step_at when v(code3)=$&half_logic rise=1
meas tran clock_fall when v(clk)=$&half_logic fall=1 td=3.5n
meas tran strobe when v(clkb)=$&half_logic rise=1 td=3.5n
if strobe < 4n
  echo "error: no strobe after the falling edge at 4 ns"
  quit 1
end
let strobe_delay_ns = 1e9*(strobe - clock_fall)
let code_time_ns = 1e9*(step_at - clock_rise)
let settle_time_ns = 1e9*(strobe - step_at)
echo "code_time_ns = $&code_time_ns"
if abs(code_time_ns - step_time_ns) > 0.005
  echo "error: the code step came $&code_time_ns ns after the edge, $&step_time_ns wanted"
  quit 1
end
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "settle_time_ns = $&settle_time_ns"

* comparator input gap over the LO cycle before the strobe, and at the same phase later
let lo_cycle = 1/65e9
let decision_from = strobe - lo_cycle
let next_from = decision_from + 2n
let next_to = strobe + 2n
let settled_from = decision_from + 4n
let settled_to = strobe + 4n
let gap = v(det_main) - v(det_replica)
meas tran gap_decision avg gap from=$&decision_from to=$&strobe
meas tran gap_next avg gap from=$&next_from to=$&next_to
meas tran gap_settled avg gap from=$&settled_from to=$&settled_to
let residue_mv = 1000*abs(gap_decision - gap_settled)
let drift_mv = 1000*abs(gap_next - gap_settled)
echo "residue_mv = $&residue_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
