* LO path at a static DAC code

* supplies
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bench bias currents, 200 uA Norton
iib_rf 0 ib_rf dc 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo dc 200u
rib_lo ib_lo 0 100k

.param lo_start=0
.include $ROOT/benches/lo_loop.inc
rout_p lo_out_p 0 50
rout_n lo_out_n 0 50

* detector references equal, so their difference is the main detector's rise
vref ref_src 0 {det_ref}
rref_p ref_src det_ref_p 1k
rref_n ref_src det_ref_n 1k

* comparator held between decisions
vclkb clkb 0 0

* static code levels through 1k
.include $ROOT/benches/static_code.inc
