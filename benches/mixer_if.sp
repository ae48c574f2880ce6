Mixer and IF chain conversion gain
.include ../cells/mixer.spice

.param vdd=3.3 vdd_logic=1.2
* -50 dBm available per tone from 100 ohm differential is 1.414 mV open-circuit peak a side
.param arf=1.4142m
* lo per side open-circuit amplitude, sized for 300 mV differential peak at the quad at tt
.param flo=65g alo=0.205

* supplies, one ammeter a block
vvcc vcc 0 {vdd}
vamm_bias vcc vcc_bias 0
vamm_mix vcc vcc_mix 0
vamm_ifa vcc vcc_ifa 0
vamm_drv vcc vcc_drv 0

* bias currents
iib_rf 0 ib_rf 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc_bias 0 bias

* Stand-in loads for the detector bleed sinks, which belong to the peak detectors.
rdet_main vcc i_det_main 5k
rdet_replica vcc i_det_replica 5k

* rf tones, -50 dBm each from 100 ohm differential
* A plain 100 ohm differential source stands in for the LNA output network, which
* will present its own impedance to the mixer.
vrf_p1 rf_p1 0 sin(0 {arf} 75g)
vrf_p2 rf_p2 rf_p1 sin(0 {arf} 82g)
vrf_p3 rf_p3 rf_p2 sin(0 {arf} 90g)
rrf_p rf_p3 rf_p 50
vrf_n1 rf_n1 0 sin(0 {-arf} 75g)
vrf_n2 rf_n2 rf_n1 sin(0 {-arf} 82g)
vrf_n3 rf_n3 rf_n2 sin(0 {-arf} 90g)
rrf_n rf_n3 rf_n 50

* lo source
* A 100 ohm differential source stands in for the lo_driver quad drive.
vlo_p lo_src_p 0 sin(0 {alo} {flo} 0 0 0)
vlo_n lo_src_n 0 sin(0 {alo} {flo} 0 0 180)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* chain
xmix rf_p rf_n lo_p lo_n quad_p quad_n mix_if_p mix_if_n vcc_mix 0 i_mix mixer
xifa mix_if_p mix_if_n amp_out_p amp_out_n vcc_ifa 0 i_if if_amp
xdrv amp_out_p amp_out_n if_p if_n vcc_drv 0 i_if if_driver

* IF load, no ground reference
rload if_p if_n 100

.control
save v(if_p) v(if_n) v(quad_p) v(quad_n) vvcc#branch vamm_mix#branch vamm_ifa#branch vamm_drv#branch
tran 0.4p 1.5n 0 0.4p

* LO swing at the quad
let quad_diff = v(quad_p) - v(quad_n)
meas tran quad_max max quad_diff from=0.5n to=1.5n
meas tran quad_min min quad_diff from=0.5n to=1.5n
let lo_swing_mv = 1000*(quad_max - quad_min)/2
print lo_swing_mv

* supply currents
meas tran i_total avg vvcc#branch from=0.5n to=1.5n
meas tran i_mixer avg vamm_mix#branch from=0.5n to=1.5n
meas tran i_if_amp avg vamm_ifa#branch from=0.5n to=1.5n
meas tran i_if_driver avg vamm_drv#branch from=0.5n to=1.5n
let i_total_ma = -1000*i_total
let i_mixer_ma = 1000*i_mixer
let i_if_amp_ma = 1000*i_if_amp
let i_if_driver_ma = 1000*i_if_driver
print i_total_ma i_mixer_ma i_if_amp_ma i_if_driver_ma

* IF record for the tone gains
let if_diff = v(if_p) - v(if_n)
wrdata if_wave.txt if_diff
.endc
.end
