LO swing at the quad against DAC code
.include $ROOT/cells/mixer.spice
.include lo_path.inc
.param code=0 det_ref=1.65

.control
save quad_p quad_n det_main det_replica

* run each code for 2 ns, reading the last 13 LO cycles
foreach code 0 16 31
  alterparam code=$code
  reset
  tran 0.2p 2n 0 0.4p
  let quad = v(quad_p) - v(quad_n)
  meas tran quad_max max quad from=1.8n to=2n
  meas tran quad_min min quad from=1.8n to=2n
  let rise = v(det_main) - v(det_replica)
  meas tran rise_avg avg rise from=1.8n to=2n
  let swing_mv = 1000*(quad_max - quad_min)/2
  let rise_mv = 1000*rise_avg
  echo "swing_code{$code}_mv = $&swing_mv"
  echo "rise_code{$code}_mv = $&rise_mv"
  destroy all
end
.endc
.end
