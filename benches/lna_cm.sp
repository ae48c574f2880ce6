dhawband-downconverter LNA common-mode stability

.include ../cells/mixer.spice

* defaults for a run by hand
.param vdd=3.3

* supplies
vcc vcc 0 {vdd}

* bias currents
iib_rf 0 ib_rf 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias
rdet_main vcc i_det_main 5k
rdet_replica vcc i_det_replica 5k

* common-mode kick at the RF input, 20 mV with a 20 ps edge on both sides
vkick kick 0 pwl(0 0 50p 0 70p 20m)
rrf_p kick rf_p 50
rrf_n kick rf_n 50

* LNA into the mixer, LO input terminated and IF loaded by the IF amplifier's input
xlna rf_p rf_n lna_p lna_n vcc 0 i_lna lna
rlo_p lo_p 0 50
rlo_n lo_n 0 50
xmix lna_p lna_n lo_p lo_n quad_p quad_n if_p if_n vcc 0 i_mix mixer
xif if_p if_n amp_p amp_n vcc 0 i_if if_amp
ramp amp_p amp_n 200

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
