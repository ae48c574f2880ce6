LO pass-through gain at 65 GHz
.include $ROOT/cells/mixer.spice
.param code=0

* supplies
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bench bias currents, 200 uA Norton
iib_rf 0 ib_rf dc 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo dc 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias

* park the detector bleed sinks (200 uA each) near 0.9 V, the detectors are not part of this bench
rdet_main vcc i_det_main 12k
rdet_replica vcc i_det_replica 12k

* LO source, -3 dBm available from 100 ohm differential
vlo_p lo_src_p 0 sin(0 0.3162 65g)
vlo_n lo_src_n 0 sin(0 -0.3162 65g)
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* LO path
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc 0 i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic 0 i_dac lo_dac

* pass-through load, 100 ohm differential
rout_p lo_out_p 0 50
rout_n lo_out_n 0 50

* mixer with its RF input terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50
xmixer rf_p rf_n drive_p drive_n quad_p quad_n if_p if_n vcc 0 i_mix mixer

* static code levels through 1k
.include $ROOT/benches/static_code.inc

.control
save lo_out_p lo_out_n

* run code 0, then code 31, and record the output of each
* The gain window holds 13 whole LO cycles after the coupling networks have settled.
alterparam code=0
reset
tran 0.2p 1.4n 0 0.4p
let out = v(lo_out_p) - v(lo_out_n)
wrdata code0.txt out

alterparam code=31
reset
tran 0.2p 1.4n 0 0.4p
let out = v(lo_out_p) - v(lo_out_n)
wrdata code31.txt out
.endc
.end
