dhawband-downconverter input compression at 82 GHz

.include ../cells/mixer.spice
.include ../cells/downconverter.spice
.include sources.inc

* defaults for a run by hand
.param vdd=3.3 vdd_logic=1.2
.param lo_half=0.3162

* RF staircase, 100 ohm differential
* Each source adds one step at a whole number of 82 GHz cycles, so the steps stay in phase.
* Levels (dBm available): -50 -35 -30 -26 -22 -19 -16 -13 -10, 1.5 ns each; benches/p1db.tcl gets the same list.
vrf_p1 rf_p1 0 sin(0 1.414214m 82g 0n)
vrf_p2 rf_p2 rf_p1 sin(0 6.538494m 82g 1.5n)
vrf_p3 rf_p3 rf_p2 sin(0 6.189428m 82g 3n)
vrf_p4 rf_p4 rf_p3 sin(0 8.271639m 82g 4.5n)
vrf_p5 rf_p5 rf_p4 sin(0 13.109664m 82g 6n)
vrf_p6 rf_p6 rf_p5 sin(0 14.654752m 82g 7.5n)
vrf_p7 rf_p7 rf_p6 sin(0 20.700388m 82g 9n)
vrf_p8 rf_p8 rf_p7 sin(0 29.240075m 82g 10.5n)
vrf_p9 rf_p9 rf_p8 sin(0 41.302703m 82g 12n)
vrf_n1 rf_n1 0 sin(0 -1.414214m 82g 0n)
vrf_n2 rf_n2 rf_n1 sin(0 -6.538494m 82g 1.5n)
vrf_n3 rf_n3 rf_n2 sin(0 -6.189428m 82g 3n)
vrf_n4 rf_n4 rf_n3 sin(0 -8.271639m 82g 4.5n)
vrf_n5 rf_n5 rf_n4 sin(0 -13.109664m 82g 6n)
vrf_n6 rf_n6 rf_n5 sin(0 -14.654752m 82g 7.5n)
vrf_n7 rf_n7 rf_n6 sin(0 -20.700388m 82g 9n)
vrf_n8 rf_n8 rf_n7 sin(0 -29.240075m 82g 10.5n)
vrf_n9 rf_n9 rf_n8 sin(0 -41.302703m 82g 12n)
rrf_p rf_p9 rf_p 50
rrf_n rf_n9 rf_n 50

* LO, 100 ohm differential
vlo_p lo_p_source 0 sin(0 {lo_half} 65g)
rlo_p lo_p_source lo_in_p 50
vlo_n lo_n_source 0 sin(0 {-lo_half} 65g)
rlo_n lo_n_source lo_in_n 50

* loads
rif if_p if_n 100

* clock held low, trim code fixed
* The code is the one the SAR settles on at tt; holding it keeps this run free of the trim.
.param code=16
rclk clk 0 50
vcode4 code4_source 0 {vdd_logic*floor(code/16)}
vcode3 code3_source 0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
vcode2 code2_source 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
vcode1 code1_source 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode0 code0_source 0 {vdd_logic*(code-2*floor(code/2))}
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

xdut rf_p rf_n if_p if_n lo_in_p lo_in_n lo_out_p lo_out_n vcc vdd_logic 0 ib_rf ib_lo
+ det_ref_p det_ref_n clk clk_logic cmp code4 code3 code2 code1 code0 downconverter

.control
save v(if_p) v(if_n)
tran 0.4p 13.5n 0 0.4p
let if_diff = v(if_p) - v(if_n)
wrdata if_steps.txt if_diff
.endc
.end
