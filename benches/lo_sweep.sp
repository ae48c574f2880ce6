LO swing at the quad over every DAC code
.include $ROOT/cells/mixer.spice
.include lo_path.inc
.param code=0 det_ref=1.65

.control
save quad_p quad_n

* run each code for 2 ns, reading the last 13 LO cycles
let step_max_mv = 0
let previous_mv = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$code
  reset
  tran 0.2p 2n 0 0.4p
  let quad = v(quad_p) - v(quad_n)
  meas tran quad_max max quad from=1.8n to=2n
  meas tran quad_min min quad from=1.8n to=2n
  let swing_mv = 1000*(quad_max - quad_min)/2
  echo "swing_code{$code}_mv = $&swing_mv"
  if previous_mv >= 0
    let step_mv = swing_mv - previous_mv
    if step_mv > step_max_mv
      let step_max_mv = step_mv
    end
  end
  let previous_mv = swing_mv
  destroy all
end
echo "step_max_mv = $&step_max_mv"
.endc
.end
