Gilbert core in its mixer cell, conversion gain at 82 GHz
.include ../cells/mixer.spice
.include ../cells/if_amp.spice
.include ../cells/bias.spice

.param vdd=3.3 vdd_logic=1.2
* -50 dBm available from 100 ohm differential is 1.414 mV open-circuit peak a side
.param arf=1.4142m
* lo per side open-circuit amplitude, a first guess that the control block resizes
.param flo=65g alo=0.205

vvcc vcc 0 {vdd}

* bias currents
iib_rf 0 ib_rf 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias

* Stand-in loads for the detector bleed sinks, which belong to the peak detectors.
rdet_main vcc i_det_main 5k
rdet_replica vcc i_det_replica 5k

* rf tone from 100 ohm differential
vrf_p rf_src_p 0 sin(0 {arf} 82g)
rrf_p rf_src_p rf_p 50
vrf_n rf_src_n 0 sin(0 {-arf} 82g)
rrf_n rf_src_n rf_n 50

* lo from 100 ohm differential
vlo_p lo_src_p 0 sin(0 {alo} {flo} 0 0 0)
vlo_n lo_src_n 0 sin(0 {alo} {flo} 0 0 180)
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* mixer into the IF amplifier
xmix rf_p rf_n lo_p lo_n quad_p quad_n if_p if_n vcc 0 i_mix mixer
xifa if_p if_n amp_out_p amp_out_n vcc 0 i_if if_amp

.control
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(if_p) v(if_n) v(quad_p) v(quad_n)

* size the LO for 300 mV differential peak at the quad, as the trim would
tran 0.4p 0.5n 0 0.4p
let quad_diff = v(quad_p) - v(quad_n)
meas tran first_max max quad_diff from=0.25n to=0.5n
meas tran first_min min quad_diff from=0.25n to=0.5n
let first_amplitude = 0.205*0.3/((first_max - first_min)/2)
set amplitude = $&first_amplitude
alterparam alo = $amplitude
reset
tran 0.4p 1.5n 0 0.4p
let lo_amplitude = $amplitude

* LO swing at the quad
let quad_diff = v(quad_p) - v(quad_n)
meas tran quad_max max quad_diff from=0.5n to=1.5n
meas tran quad_min min quad_diff from=0.5n to=1.5n
let lo_swing_mv = 1000*(quad_max - quad_min)/2
print lo_amplitude lo_swing_mv

* tone amplitudes over 1 ns, in which 82, 65 and 17 GHz are whole cycles
let src_diff = v(rf_src_p) - v(rf_src_n)
let rf_diff = v(rf_p) - v(rf_n)
let if_diff = v(if_p) - v(if_n)
let src_cos = src_diff*cos(2*pi*82e9*time)
let src_sin = src_diff*sin(2*pi*82e9*time)
let rf_cos = rf_diff*cos(2*pi*82e9*time)
let rf_sin = rf_diff*sin(2*pi*82e9*time)
let if_cos = if_diff*cos(2*pi*17e9*time)
let if_sin = if_diff*sin(2*pi*17e9*time)
meas tran src_c integ src_cos from=0.5n to=1.5n
meas tran src_s integ src_sin from=0.5n to=1.5n
meas tran rf_c integ rf_cos from=0.5n to=1.5n
meas tran rf_s integ rf_sin from=0.5n to=1.5n
meas tran if_c integ if_cos from=0.5n to=1.5n
meas tran if_s integ if_sin from=0.5n to=1.5n
let src_mv = 2e12*sqrt(src_c^2 + src_s^2)
let rf_mv = 2e12*sqrt(rf_c^2 + rf_s^2)
let if_mv = 2e12*sqrt(if_c^2 + if_s^2)
print rf_mv if_mv

* The source reads back its own 2.828 mV open-circuit peak, or no gain is printed.
if abs(src_mv - 2.8284) < 0.03
  let gain_82_db = db(if_mv/rf_mv)
  print gain_82_db
else
  echo "tone read-back failed: source $&src_mv mV against 2.828 mV"
end
.endc
.end
