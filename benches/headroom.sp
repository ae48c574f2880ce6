dhawband-downconverter HBT operating points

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

* clock low, code 31
* Full-scale code gives the LO drive pair its largest current and least V_CE.
rclk clk 0 50
vcode code_source 0 {vdd_logic}
rcode4 code_source code4 1k
rcode3 code_source code3 1k
rcode2 code_source code2 1k
rcode1 code_source code1 1k
rcode0 code_source code0 1k

xdut rf_p rf_n if_p if_n lo_in_p lo_in_n lo_out_p lo_out_n vcc vdd_logic 0 ib_rf ib_lo
+ det_ref_p det_ref_n clk clk_logic cmp code4 code3 code2 code1 code0 downconverter

.control
op
show q : vbe vbc
.endc
.end
