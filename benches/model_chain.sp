LNA and mixer gains of the channel model, in the channel's wiring
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sources.inc

* RF tones at -50 dBm, 100 ohm differential, and 1 V differential for the AC run
.param tone=1.4142m code=16
vrf_p1 rf_p1 0 sin(0 {tone} 75g) ac 0.5
vrf_p2 rf_p2 rf_p1 sin(0 {tone} 78g)
vrf_p3 rf_p3 rf_p2 sin(0 {tone} 82g)
vrf_p4 rf_p4 rf_p3 sin(0 {tone} 86g)
vrf_p5 rf_p5 rf_p4 sin(0 {tone} 90g)
rrf_p rf_p5 rf_p 50
vrf_n1 rf_n1 0 sin(0 {-tone} 75g) ac 0.5 180
vrf_n2 rf_n2 rf_n1 sin(0 {-tone} 78g)
vrf_n3 rf_n3 rf_n2 sin(0 {-tone} 82g)
vrf_n4 rf_n4 rf_n3 sin(0 {-tone} 86g)
vrf_n5 rf_n5 rf_n4 sin(0 {-tone} 90g)
rrf_n rf_n5 rf_n 50

* LO, -3 dBm from 100 ohm differential
vlo_p lo_p_source 0 sin(0 0.3162 65g)
rlo_p lo_p_source lo_in_p 50
vlo_n lo_n_source 0 sin(0 -0.3162 65g)
rlo_n lo_n_source lo_in_n 50

* static code through 1k
.include $ROOT/benches/static_code.inc

* The blocks are wired as in cells/downconverter.spice, with ammeters at the mixer's
* input so that the mixer sees the LNA's output network as its source. The comparator
* and clock buffer are left out: they load only the hold nodes.
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias
xlna rf_p rf_n lna_p lna_n vcc 0 i_lna lna
vmix_p lna_p mix_in_p 0
vmix_n lna_n mix_in_n 0
xmixer mix_in_p mix_in_n drive_p drive_n quad_p quad_n mix_p mix_n vcc 0 i_mix mixer
xif_amp mix_p mix_n amp_p amp_n vcc 0 i_if if_amp
xif_driver amp_p amp_n if_p if_n vcc 0 i_if if_driver
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc 0 i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic 0 i_dac lo_dac
xdet_main quad_p quad_n det_main vcc 0 det_ref_n i_det_main peak_detector
xdet_replica 0 0 det_replica vcc 0 det_ref_p i_det_replica peak_detector

* the channel's wire loads
xw_lna_p lna_p 0 cparasitic c=8f
xw_lna_n lna_n 0 cparasitic c=8f
xw_drive_p drive_p 0 cparasitic c=10f
xw_drive_n drive_n 0 cparasitic c=10f
xw_mix_p mix_p 0 cparasitic c=6f
xw_mix_n mix_n 0 cparasitic c=6f
xw_amp_p amp_p 0 cparasitic c=6f
xw_amp_n amp_n 0 cparasitic c=6f
xw_tail tail 0 cparasitic c=15f
xw_det_main det_main 0 cparasitic c=5f
xw_det_replica det_replica 0 cparasitic c=5f

* IF load, no ground reference
rif if_p if_n 100

.control
* LNA gain into the mixer at the operating point, differential power over the
* 1/800 W available from 1 V behind 100 ohm, 75 to 90 GHz in 0.5 GHz steps
ac lin 31 75g 90g
let voltage = v(mix_in_p) - v(mix_in_n)
let current = (i(vmix_p) - i(vmix_n))/2
let lna_gain = 10*log10(0.5*real(voltage*conj(current))*800)
let lna_gain_75_db = lna_gain[0]
let lna_gain_78_db = lna_gain[6]
let lna_gain_82_db = lna_gain[14]
let lna_gain_86_db = lna_gain[22]
let lna_gain_90_db = lna_gain[30]
echo "lna_gain_75_db = $&lna_gain_75_db"
echo "lna_gain_78_db = $&lna_gain_78_db"
echo "lna_gain_82_db = $&lna_gain_82_db"
echo "lna_gain_86_db = $&lna_gain_86_db"
echo "lna_gain_90_db = $&lna_gain_90_db"

* mixer and IF chain with the LO acting
save v(if_p) v(if_n) v(mix_in_p) v(mix_in_n) vmix_p#branch vmix_n#branch
tran 0.4p 3n 0 0.4p

* records for the tone powers, read over 2 to 3 ns
let if_diff = v(if_p) - v(if_n)
let in_p = v(mix_in_p)
let in_n = v(mix_in_n)
let current_p = vmix_p#branch
let current_n = vmix_n#branch
wrdata if_wave.txt if_diff
wrdata mixer_in_p.txt in_p
wrdata mixer_in_n.txt in_n
wrdata mixer_current_p.txt current_p
wrdata mixer_current_n.txt current_n
.endc
.end
