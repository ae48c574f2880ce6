dhawband-downconverter whole channel with the SAR acting

.include ../cells/mixer.spice
.include ../cells/downconverter.spice
.include sources.inc
.include sar_cosim.inc

* defaults for a run by hand
.param vdd=3.3 vdd_logic=1.2

* bench levels
* -50 dBm available per tone from 100 ohm differential is 2.83 mV open-circuit peak, half on each side.
* -3 dBm of LO is 632 mV open-circuit peak.
.param tone=1.4142m lo_half=0.3162

* RF tones, 100 ohm differential
vrf_p1 rf_p1 0 sin(0 {tone} 75g)
vrf_p2 rf_p2 rf_p1 sin(0 {tone} 78g)
vrf_p3 rf_p3 rf_p2 sin(0 {tone} 82g)
vrf_p4 rf_p4 rf_p3 sin(0 {tone} 86g)
vrf_p5 rf_p5 rf_p4 sin(0 {tone} 90g)
rrf_p rf_p5 rf_p 50
vrf_n1 rf_n1 0 sin(0 {-tone} 75g)
vrf_n2 rf_n2 rf_n1 sin(0 {-tone} 78g)
vrf_n3 rf_n3 rf_n2 sin(0 {-tone} 82g)
vrf_n4 rf_n4 rf_n3 sin(0 {-tone} 86g)
vrf_n5 rf_n5 rf_n4 sin(0 {-tone} 90g)
rrf_n rf_n5 rf_n 50

* LO, 100 ohm differential
vlo_p lo_p_source 0 sin(0 {lo_half} 65g)
rlo_p lo_p_source lo_in_p 50
vlo_n lo_n_source 0 sin(0 {-lo_half} 65g)
rlo_n lo_n_source lo_in_n 50

* loads
rif if_p if_n 100

* clock and reset
vclk clk_source 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 0.5n 0 0.52n {vdd_logic})
rrst rst_source rst_n 50

* channel and SAR
xdut rf_p rf_n if_p if_n lo_in_p lo_in_n lo_out_p lo_out_n vcc vdd_logic 0 ib_rf ib_lo
+ det_ref_p det_ref_n clk clk_logic cmp code4 code3 code2 code1 code0 downconverter
xsar clk_logic rst_n cmp code4 code3 code2 code1 code0 done vdd_logic 0 sar_cosim

.control
save v(if_p) v(if_n) v(vcc) v(vdd_logic) vcc#branch vlogic#branch v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(xdut.quad_p) v(xdut.quad_n)
* Gear at reltol 1e-4, the first cut's setting, held against a gear reltol 1e-5 reference
option method=gear reltol=1e-4
tran 0.4p 20.75n 0 0.4p

* trim result, after done at the tenth edge
meas tran code4_v find v(code4) at=20.7n
meas tran code3_v find v(code3) at=20.7n
meas tran code2_v find v(code2) at=20.7n
meas tran code1_v find v(code1) at=20.7n
meas tran code0_v find v(code0) at=20.7n
meas tran done_v find v(done) at=20.7n
meas tran logic_v find v(vdd_logic) at=20.7n
let trim_code = floor((16*code4_v + 8*code3_v + 4*code2_v + 2*code1_v + code0_v)/logic_v + 0.5)
let trim_done = floor(done_v/logic_v + 0.5)
print trim_code trim_done

* LO swing at the quad over the gain window
let quad_diff = v(xdut.quad_p) - v(xdut.quad_n)
meas tran quad_max max quad_diff from=19.75n to=20.75n
meas tran quad_min min quad_diff from=19.75n to=20.75n
let swing_mv = 1000*(quad_max - quad_min)/2
print swing_mv

* power after trim
let supply_power = -(v(vcc)*vcc#branch + v(vdd_logic)*vlogic#branch)
meas tran power_w avg supply_power from=19.75n to=20.75n
let power_mw = 1000*power_w
print power_mw

* IF record for the tone gains
let if_diff = v(if_p) - v(if_n)
wrdata if_wave.txt if_diff
.endc
.end
