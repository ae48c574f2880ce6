dhawband-downconverter bias loop step response

.include ../cells/mixer.spice
.include ../cells/downconverter.spice
.include sources.inc

* defaults for a run by hand
.param vdd=3.3 vdd_logic=1.2

* terminations
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
rif if_p if_n 100

* bias currents stepped up 10 %
iib_rf_step 0 ib_rf pulse(0 20u 0.1n 20p 20p 10n 20n)
iib_lo_step 0 ib_lo pulse(0 20u 0.1n 20p 20p 10n 20n)

* clock low, code 16
rclk clk 0 50
vcode_high code_high 0 {vdd_logic}
rcode4 code_high code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

xdut rf_p rf_n if_p if_n lo_in_p lo_in_n lo_out_p lo_out_n vcc vdd_logic 0 ib_rf ib_lo
+ det_ref_p det_ref_n clk clk_logic cmp code4 code3 code2 code1 code0 downconverter

.control
save v(xdut.i_lna) v(xdut.i_lo)
tran 1p 4n 0 2p

* overshoot of each line past its final value
meas tran rf_start find v(xdut.i_lna) at=0.1n
meas tran rf_peak max v(xdut.i_lna) from=0.1n to=4n
meas tran rf_end find v(xdut.i_lna) at=4n
meas tran lo_start find v(xdut.i_lo) at=0.1n
meas tran lo_peak max v(xdut.i_lo) from=0.1n to=4n
meas tran lo_end find v(xdut.i_lo) at=4n
let overshoot_rf_pct = 100*(rf_peak - rf_end)/(rf_end - rf_start)
let overshoot_lo_pct = 100*(lo_peak - lo_end)/(lo_end - lo_start)
let step_rf_mv = 1000*(rf_end - rf_start)
let step_lo_mv = 1000*(lo_end - lo_start)
print step_rf_mv step_lo_mv overshoot_rf_pct overshoot_lo_pct
.endc
.end
