* The LO loop as the whole channel wires it (cells/downconverter.spice): bias, LO
* source, LO driver, DAC, mixer with its RF input terminated, both detectors, the
* comparator, and the channel's wire loads on these nets. The deck sets lo_start
* and supplies the supplies, bias currents, detector references, LO-out loads and clkb.

* bias
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias

* LO source, -3 dBm available from 100 ohm differential
.param lo_amp=0.3162
vlo_p lo_src_p 0 sin(0 {lo_amp} 65g {lo_start})
vlo_n lo_src_n 0 sin(0 {-lo_amp} 65g {lo_start})
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* LO path
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc 0 i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic 0 i_dac lo_dac

* mixer with its RF input terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50
xmixer rf_p rf_n drive_p drive_n quad_p quad_n if_p if_n vcc 0 i_mix mixer

* detectors and comparator
xdet_main quad_p quad_n det_main vcc 0 det_ref_n i_det_main peak_detector
xdet_replica 0 0 det_replica vcc 0 det_ref_p i_det_replica peak_detector
xcomparator det_main det_replica clkb cmp vdd_logic 0 comparator

* the channel's wire loads on the loop's nets
xw_drive_p drive_p 0 cparasitic c=10f
xw_drive_n drive_n 0 cparasitic c=10f
xw_tail tail 0 cparasitic c=15f
xw_det_main det_main 0 cparasitic c=5f
xw_det_replica det_replica 0 cparasitic c=5f
