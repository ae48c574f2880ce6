LNA S-parameters and stability
.include ../cells/mixer.spice

.param vdd=3.3 vdd_logic=1.2

* supplies
vvcc vcc 0 {vdd}

* bias currents
iib_rf 0 ib_rf 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias
rdet_main vcc i_det_main 5k
rdet_replica vcc i_det_replica 5k

* port 1, 100 ohm differential
vport1_p src1_p 0 dc 0 ac 0.5
vport1_n src1_n 0 dc 0 ac 0.5 180
rport1_p src1_p rf_p 50
rport1_n src1_n rf_n 50

* port 2, 100 ohm differential, beside the mixer
* Its resistors are opened for the run into the mixer alone.
vport2_p src2_p 0 dc 0 ac 0
vport2_n src2_n 0 dc 0 ac 0 180
rport2_p src2_p out_p 50
rport2_n src2_n out_n 50

* LNA into the mixer and its input wires, with ammeters at the mixer input
xlna rf_p rf_n out_p out_n vcc 0 i_lna lna
vmix_p out_p mix_rf_p 0
vmix_n out_n mix_rf_n 0
xw_mix_p mix_rf_p 0 cparasitic c=8f
xw_mix_n mix_rf_n 0 cparasitic c=8f
xmix mix_rf_p mix_rf_n lo_p lo_n quad_p quad_n if_p if_n vcc 0 i_mix mixer

* lo port at rest, 50 ohm a side
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
* S11 and gain into the mixer alone, 75 to 90 GHz in 0.5 GHz steps
alter rport2_p 1e12
alter rport2_n 1e12
ac lin 31 75g 90g
let s11 = (v(rf_p) - v(rf_n)) * 2 - 1
let s11_db = db(s11)
let s11_max_db = vecmax(s11_db)
* Power into both sides, because the drawn core's two bases differ.
let p_mix = 0.5 * real(v(out_p) * conj(i(vmix_p)) + v(out_n) * conj(i(vmix_n)))
let gain_db = 10 * log10(p_mix / (1 / (8 * 100)))
let gain_75_db = gain_db[0]
let gain_78_db = gain_db[6]
let gain_82_db = gain_db[14]
let gain_86_db = gain_db[22]
let gain_90_db = gain_db[30]
let s11_82_db = s11_db[14]

* S11 curve for the datasheet
set wr_vecnames
wrdata lna_s11.txt s11_db

* Two-port S-parameters with both ports at 100 ohm differential; the mixer input
* stays at port 2 as part of the two-port, so mu covers the LNA as it is loaded.
alter rport2_p 50
alter rport2_n 50
ac lin 399 1g 200g
let s11_f = (v(rf_p) - v(rf_n)) * 2 - 1
let s21_f = (v(out_p) - v(out_n)) * 2
alter vport1_p acmag=0
alter vport1_n acmag=0
alter vport2_p acmag=0.5
alter vport2_n acmag=0.5
ac lin 399 1g 200g
let s22_f = (v(out_p) - v(out_n)) * 2 - 1
let s12_f = (v(rf_p) - v(rf_n)) * 2
let s11_f = ac2.s11_f
let s21_f = ac2.s21_f
let delta = s11_f * s22_f - s12_f * s21_f
let mu = (1 - mag(s11_f)^2) / (mag(s22_f - delta * conj(s11_f)) + mag(s12_f * s21_f))
let mu_min = vecmin(mu)

echo "s11_max_db = $&ac1.s11_max_db"
echo "s11_82_db = $&ac1.s11_82_db"
echo "gain_75_db = $&ac1.gain_75_db"
echo "gain_78_db = $&ac1.gain_78_db"
echo "gain_82_db = $&ac1.gain_82_db"
echo "gain_86_db = $&ac1.gain_86_db"
echo "gain_90_db = $&ac1.gain_90_db"
echo "mu_min = $&mu_min"
.endc
.end
