dhawband-downconverter LNA common-mode stability
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sources.inc
.param code=8

* common-mode kick at the RF input, 20 mV with a 20 ps edge on both sides
vkick kick 0 pwl(0 0 50p 0 70p 20m)
rrf_p kick rf_p 50
rrf_n kick rf_n 50

* LO input terminated, no LO
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

* static code near the trimmed codes, through 1k
.include $ROOT/benches/static_code.inc

* the channel's blocks and wire loads as in cells/downconverter.spice, with no SAR
* The LO driver sets the quad's base impedance, which the common mode reaches.
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias
xlna rf_p rf_n lna_p lna_n vcc 0 i_lna lna
xmixer lna_p lna_n drive_p drive_n quad_p quad_n mix_p mix_n vcc 0 i_mix mixer
xif_amp mix_p mix_n amp_p amp_n vcc 0 i_if if_amp
xif_driver amp_p amp_n if_p if_n vcc 0 i_if if_driver
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc 0 i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic 0 i_dac lo_dac
xdet_main quad_p quad_n det_main vcc 0 det_ref_n i_det_main peak_detector
xdet_replica 0 0 det_replica vcc 0 det_ref_p i_det_replica peak_detector
xw_lna_p lna_p 0 cparasitic c=8f
xw_lna_n lna_n 0 cparasitic c=8f
xw_drive_p drive_p 0 cparasitic c=10f
xw_drive_n drive_n 0 cparasitic c=10f
xw_mix_p mix_p 0 cparasitic c=6f
xw_mix_n mix_n 0 cparasitic c=6f
xw_amp_p amp_p 0 cparasitic c=6f
xw_amp_n amp_n 0 cparasitic c=6f
xw_tail tail 0 cparasitic c=15f
rif if_p if_n 100

.control
save v(lna_p) v(lna_n)
tran 0.4p 3n 0 0.4p

* ringing left at the end against the kick's first response
let lna_cm = (v(lna_p) + v(lna_n))/2
meas tran cm_early pp lna_cm from=0.05n to=0.6n
meas tran cm_late pp lna_cm from=2n to=3n
let cm_early_mv = 1000*cm_early
let cm_late_mv = 1000*cm_late
let cm_decay = cm_late/cm_early
print cm_early_mv cm_late_mv cm_decay
.endc
.end
