* LO path at a static DAC code

* supplies
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bench bias currents, 200 uA Norton
iib_rf 0 ib_rf dc 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo dc 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias

* LO source, -3 dBm available from 100 ohm differential
vlo_p lo_src_p 0 sin(0 0.3162 65g)
vlo_n lo_src_n 0 sin(0 -0.3162 65g)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* LO path with its pass-through load
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc 0 i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic 0 i_dac lo_dac
rout_p lo_out_p 0 50
rout_n lo_out_n 0 50

* mixer with its RF input terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50
xmixer rf_p rf_n drive_p drive_n quad_p quad_n if_p if_n vcc 0 i_mix mixer

* detectors at equal reference, so their difference is the main detector's rise
vref ref_src 0 {det_ref}
rref_p ref_src det_ref_p 1k
rref_n ref_src det_ref_n 1k
xdet_main quad_p quad_n det_main vcc 0 det_ref_n i_det_main peak_detector
xdet_replica 0 0 det_replica vcc 0 det_ref_p i_det_replica peak_detector

* comparator gate load on both hold nodes
xcomparator det_main det_replica clkb cmp vdd_logic 0 comparator
vclkb clkb 0 0

* static code levels through 1k
vcode4 code4_src 0 {vdd_logic*floor(code/16)}
vcode3 code3_src 0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
vcode2 code2_src 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
vcode1 code1_src 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd_logic*(code-2*floor(code/2))}
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
