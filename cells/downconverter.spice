* W-band receive channel

* The SAR sits outside this cell: it reads clk_logic and cmp and drives code4..code0.
.subckt downconverter rf_p rf_n if_p if_n lo_in_p lo_in_n lo_out_p lo_out_n vcc vdd_logic gnd
+ ib_rf ib_lo det_ref_p det_ref_n clk clk_logic cmp code4 code3 code2 code1 code0

* references
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc gnd bias

* signal path
xlna rf_p rf_n lna_p lna_n vcc gnd i_lna lna
xmixer lna_p lna_n drive_p drive_n quad_p quad_n mix_p mix_n vcc gnd i_mix mixer
xif_amp mix_p mix_n amp_p amp_n vcc gnd i_if if_amp
xif_driver amp_p amp_n if_p if_n vcc gnd i_if if_driver

* LO path
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc gnd i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic gnd i_dac lo_dac

* trim loop
* The replica's inputs sit at AC ground, so only det_ref_p - det_ref_n separates the two outputs.
xdet_main quad_p quad_n det_main vcc gnd det_ref_n i_det_main peak_detector
xdet_replica gnd gnd det_replica vcc gnd det_ref_p i_det_replica peak_detector
xcomparator det_main det_replica clkb cmp vdd_logic gnd comparator
xclock clk clk_logic clkb vdd_logic gnd clock_buffer

* wire loads
xw_lna_p lna_p gnd cparasitic c=8f
xw_lna_n lna_n gnd cparasitic c=8f
xw_drive_p drive_p gnd cparasitic c=10f
xw_drive_n drive_n gnd cparasitic c=10f
xw_mix_p mix_p gnd cparasitic c=6f
xw_mix_n mix_n gnd cparasitic c=6f
xw_amp_p amp_p gnd cparasitic c=6f
xw_amp_n amp_n gnd cparasitic c=6f
xw_tail tail gnd cparasitic c=15f
xw_det_main det_main gnd cparasitic c=5f
xw_det_replica det_replica gnd cparasitic c=5f
.ends downconverter
