Mixer and IF chain operating point
.include ../cells/mixer.spice

.param vdd=3.3 vdd_logic=1.2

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

* rf and lo sources at rest, 50 ohm a side
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* chain
xmix rf_p rf_n lo_p lo_n quad_p quad_n mix_if_p mix_if_n vcc_mix 0 i_mix mixer
xifa mix_if_p mix_if_n amp_out_p amp_out_n vcc_ifa 0 i_if if_amp
xdrv amp_out_p amp_out_n if_p if_n vcc_drv 0 i_if if_driver

* IF load, no ground reference
rload if_p if_n 100

.control
op

* stop when the operating point failed, which leaves no new plot
strcmp no_new_plot $curplot "const"
if $no_new_plot eq 0
  echo op_converged = 0
  quit 1
end
echo op_converged = 1

* supply currents
let i_total_ma = -1000*i(vvcc)
let i_mixer_ma = 1000*i(vamm_mix)
let i_if_amp_ma = 1000*i(vamm_ifa)
let i_if_driver_ma = 1000*i(vamm_drv)
let i_bias_ma = 1000*i(vamm_bias)
print i_total_ma i_mixer_ma i_if_amp_ma i_if_driver_ma i_bias_ma

* terminal voltages of every HBT
let vce_mix_gm_p = v(xmix.xcore.gm_coll_p) - v(xmix.xcore.gm_emit_p1)
let vbc_mix_gm_p = v(xmix.xcore.gm_base_p) - v(xmix.xcore.gm_coll_p)
let vce_mix_gm_n = v(xmix.xcore.gm_coll_n) - v(xmix.xcore.gm_emit_n1)
let vbc_mix_gm_n = v(xmix.xcore.gm_base_n) - v(xmix.xcore.gm_coll_n)
let vce_mix_quad1 = v(mix_if_p) - v(xmix.xcore.gm_coll_p)
let vbc_mix_quad1 = v(quad_p) - v(mix_if_p)
let vce_mix_quad2 = v(mix_if_n) - v(xmix.xcore.gm_coll_p)
let vbc_mix_quad2 = v(quad_n) - v(mix_if_n)
let vce_mix_quad3 = v(mix_if_p) - v(xmix.xcore.gm_coll_n)
let vbc_mix_quad3 = v(quad_n) - v(mix_if_p)
let vce_mix_quad4 = v(mix_if_n) - v(xmix.xcore.gm_coll_n)
let vbc_mix_quad4 = v(quad_p) - v(mix_if_n)
let vce_mix_tail1 = v(xmix.xcore.tail) - v(xmix.xcore.tail_emit1)
let vbc_mix_tail1 = v(i_mix) - v(xmix.xcore.tail)
let vce_mix_tail2 = v(xmix.xcore.tail) - v(xmix.xcore.tail_emit2)
let vbc_mix_tail2 = v(i_mix) - v(xmix.xcore.tail)
let vce_mix_tail3 = v(xmix.xcore.tail) - v(xmix.xcore.tail_emit3)
let vbc_mix_tail3 = v(i_mix) - v(xmix.xcore.tail)
let vce_mix_tail4 = v(xmix.xcore.tail) - v(xmix.xcore.tail_emit4)
let vbc_mix_tail4 = v(i_mix) - v(xmix.xcore.tail)
let vce_mix_bias = v(xmix.bias_coll) - v(xmix.bias_emit)
let vbc_mix_bias = v(i_mix) - v(xmix.bias_coll)
let vce_ifa_amp_p = v(amp_out_n) - v(xifa.emit_p)
let vbc_ifa_amp_p = v(xifa.base_p) - v(amp_out_n)
let vce_ifa_amp_n = v(amp_out_p) - v(xifa.emit_n)
let vbc_ifa_amp_n = v(xifa.base_n) - v(amp_out_p)
let vce_ifa_bias = v(xifa.bias_coll) - v(xifa.bias_emit)
let vbc_ifa_bias = v(i_if) - v(xifa.bias_coll)
let vce_ifa_tail1 = v(xifa.sink) - v(xifa.tail_emit1)
let vbc_ifa_tail1 = v(i_if) - v(xifa.sink)
let vce_ifa_tail2 = v(xifa.sink) - v(xifa.tail_emit2)
let vbc_ifa_tail2 = v(i_if) - v(xifa.sink)
let vce_ifa_tail3 = v(xifa.sink) - v(xifa.tail_emit3)
let vbc_ifa_tail3 = v(i_if) - v(xifa.sink)
let vce_ifa_tail4 = v(xifa.sink) - v(xifa.tail_emit4)
let vbc_ifa_tail4 = v(i_if) - v(xifa.sink)
let vce_drv_follow_p = v(vcc_drv) - v(if_p)
let vbc_drv_follow_p = v(amp_out_p) - v(vcc_drv)
let vce_drv_follow_n = v(vcc_drv) - v(if_n)
let vbc_drv_follow_n = v(amp_out_n) - v(vcc_drv)
let vce_drv_sink_p1 = v(xdrv.sink_p) - v(xdrv.sink_emit_p1)
let vbc_drv_sink_p1 = v(i_if) - v(xdrv.sink_p)
let vce_drv_sink_p2 = v(xdrv.sink_p) - v(xdrv.sink_emit_p2)
let vbc_drv_sink_p2 = v(i_if) - v(xdrv.sink_p)
let vce_drv_sink_p3 = v(xdrv.sink_p) - v(xdrv.sink_emit_p3)
let vbc_drv_sink_p3 = v(i_if) - v(xdrv.sink_p)
let vce_drv_sink_n1 = v(xdrv.sink_n) - v(xdrv.sink_emit_n1)
let vbc_drv_sink_n1 = v(i_if) - v(xdrv.sink_n)
let vce_drv_sink_n2 = v(xdrv.sink_n) - v(xdrv.sink_emit_n2)
let vbc_drv_sink_n2 = v(i_if) - v(xdrv.sink_n)
let vce_drv_sink_n3 = v(xdrv.sink_n) - v(xdrv.sink_emit_n3)
let vbc_drv_sink_n3 = v(i_if) - v(xdrv.sink_n)

* range over every HBT
let vce_all = vector(26)
let vce_all[0] = vce_mix_gm_p
let vce_all[1] = vce_mix_gm_n
let vce_all[2] = vce_mix_quad1
let vce_all[3] = vce_mix_quad2
let vce_all[4] = vce_mix_quad3
let vce_all[5] = vce_mix_quad4
let vce_all[6] = vce_mix_tail1
let vce_all[7] = vce_mix_tail2
let vce_all[8] = vce_mix_tail3
let vce_all[9] = vce_mix_tail4
let vce_all[10] = vce_mix_bias
let vce_all[11] = vce_ifa_amp_p
let vce_all[12] = vce_ifa_amp_n
let vce_all[13] = vce_ifa_bias
let vce_all[14] = vce_ifa_tail1
let vce_all[15] = vce_ifa_tail2
let vce_all[16] = vce_ifa_tail3
let vce_all[17] = vce_ifa_tail4
let vce_all[18] = vce_drv_follow_p
let vce_all[19] = vce_drv_follow_n
let vce_all[20] = vce_drv_sink_p1
let vce_all[21] = vce_drv_sink_p2
let vce_all[22] = vce_drv_sink_p3
let vce_all[23] = vce_drv_sink_n1
let vce_all[24] = vce_drv_sink_n2
let vce_all[25] = vce_drv_sink_n3
let vce_max = maximum(vce_all)
let vce_min = minimum(vce_all)

* print the table
print vce_mix_gm_p vbc_mix_gm_p
print vce_mix_gm_n vbc_mix_gm_n
print vce_mix_quad1 vbc_mix_quad1
print vce_mix_quad2 vbc_mix_quad2
print vce_mix_quad3 vbc_mix_quad3
print vce_mix_quad4 vbc_mix_quad4
print vce_mix_tail1 vbc_mix_tail1
print vce_mix_tail2 vbc_mix_tail2
print vce_mix_tail3 vbc_mix_tail3
print vce_mix_tail4 vbc_mix_tail4
print vce_mix_bias vbc_mix_bias
print vce_ifa_amp_p vbc_ifa_amp_p
print vce_ifa_amp_n vbc_ifa_amp_n
print vce_ifa_bias vbc_ifa_bias
print vce_ifa_tail1 vbc_ifa_tail1
print vce_ifa_tail2 vbc_ifa_tail2
print vce_ifa_tail3 vbc_ifa_tail3
print vce_ifa_tail4 vbc_ifa_tail4
print vce_drv_follow_p vbc_drv_follow_p
print vce_drv_follow_n vbc_drv_follow_n
print vce_drv_sink_p1 vbc_drv_sink_p1
print vce_drv_sink_p2 vbc_drv_sink_p2
print vce_drv_sink_p3 vbc_drv_sink_p3
print vce_drv_sink_n1 vbc_drv_sink_n1
print vce_drv_sink_n2 vbc_drv_sink_n2
print vce_drv_sink_n3 vbc_drv_sink_n3
print vce_max vce_min

* print the bias nodes
let v_quad_bias = v(xmix.quad_bias)
let v_gm_bias = v(xmix.gm_bias)
let v_mixer_tail = v(xmix.xcore.tail)
let v_mixer_out = v(mix_if_p)
let v_if_amp_out = v(amp_out_p)
let v_if_out = v(if_p)
print v_quad_bias v_gm_bias v_mixer_tail v_mixer_out v_if_amp_out v_if_out
.endc
.end
