LNA noise figure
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

* source, 100 ohm differential at 290 K
* The resistors carry their own temperature, so the figure is referred to 290 K
* whatever the corner's temperature.
vsource src_p src_n dc 0 ac 1
rsource_p src_p rf_p 50 temp=16.85
rsource_n src_n rf_n 50 temp=16.85

* LNA into the mixer
xlna rf_p rf_n out_p out_n vcc 0 i_lna lna
xmix out_p out_n lo_p lo_n quad_p quad_n if_p if_n vcc 0 i_mix mixer

* lo port at rest, 50 ohm a side
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
* Leave the solver at its default: KLU breaks .noise.
noise v(out_p, out_n) vsource lin 31 75g 90g
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
let nf_max_db = vecmax(nf_db)
let nf_75_db = nf_db[0]
let nf_78_db = nf_db[6]
let nf_82_db = nf_db[14]
let nf_86_db = nf_db[22]
let nf_90_db = nf_db[30]
echo "nf_max_db = $&nf_max_db"
echo "nf_75_db = $&nf_75_db"
echo "nf_78_db = $&nf_78_db"
echo "nf_82_db = $&nf_82_db"
echo "nf_86_db = $&nf_86_db"
echo "nf_90_db = $&nf_90_db"

* curve for the datasheet
set wr_vecnames
wrdata lna_nf.txt nf_db
.endc
.end
