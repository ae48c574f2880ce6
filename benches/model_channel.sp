Whole channel at a fixed DAC code, for the model's agreement
.include $ROOT/cells/mixer.spice
.include $ROOT/cells/downconverter.spice
.include $ROOT/benches/sources.inc

* RF tones at -50 dBm, 100 ohm differential
.param tone=1.4142m code=16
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

* LO, -3 dBm from 100 ohm differential
vlo_p lo_p_source 0 sin(0 0.3162 65g)
rlo_p lo_p_source lo_in_p 50
vlo_n lo_n_source 0 sin(0 -0.3162 65g)
rlo_n lo_n_source lo_in_n 50

* static code through 1k, in place of the SAR
.include $ROOT/benches/static_code.inc

* clock held low
rclk clk 0 50

* IF load, no ground reference
rif if_p if_n 100

xdut rf_p rf_n if_p if_n lo_in_p lo_in_n lo_out_p lo_out_n vcc vdd_logic 0 ib_rf ib_lo
+ det_ref_p det_ref_n clk clk_logic cmp code4 code3 code2 code1 code0 downconverter

.control
save v(if_p) v(if_n) v(xdut.quad_p) v(xdut.quad_n)
tran 0.4p 3n 0 0.4p

* swing at the quad over the gain window
let quad = v(xdut.quad_p) - v(xdut.quad_n)
meas tran quad_max max quad from=2n to=3n
meas tran quad_min min quad from=2n to=3n
let swing_mv = 1000*(quad_max - quad_min)/2
echo "swing_mv = $&swing_mv"

* IF record, read over 2 to 3 ns
let if_diff = v(if_p) - v(if_n)
wrdata if_wave.txt if_diff
.endc
.end
