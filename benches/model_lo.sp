LO path parameters of the channel model
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sources.inc

.param lo_start=0

* The bench sets settle_window, the code's arrival to the strobe, and gives no default.
.csparam settle_window={settle_window}

.include $ROOT/benches/lo_loop.inc

* comparator held between decisions
vclkb clkb 0 0

* code 31, then 16 from 2 ns, then 0 from 3.5 ns, through 1k with 20 ps edges
vcode4 code4_src 0 pwl(0 {vdd_logic} 3.5n {vdd_logic} 3.52n 0)
vcode3 code3_src 0 pwl(0 {vdd_logic} 2n {vdd_logic} 2.02n 0)
vcode2 code2_src 0 pwl(0 {vdd_logic} 2n {vdd_logic} 2.02n 0)
vcode1 code1_src 0 pwl(0 {vdd_logic} 2n {vdd_logic} 2.02n 0)
vcode0 code0_src 0 pwl(0 {vdd_logic} 2n {vdd_logic} 2.02n 0)
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

.control
save quad_p quad_n det_main det_replica

* codes 31, 16 and 0 at -3 dBm
tran 0.4p 5n 0 0.4p
let quad = v(quad_p) - v(quad_n)
let gap = v(det_main) - v(det_replica)
meas tran gap_idle find gap at=0
meas tran max31 max quad from=1.8n to=2n
meas tran min31 min quad from=1.8n to=2n
meas tran gap31 avg gap from=1.8n to=2n
meas tran max16 max quad from=3.3n to=3.5n
meas tran min16 min quad from=3.3n to=3.5n
meas tran gap16 avg gap from=3.3n to=3.5n
meas tran max0 max quad from=4.8n to=5n
meas tran min0 min quad from=4.8n to=5n
meas tran gap0 avg gap from=4.8n to=5n

* residue at the strobe, settle_window after the step from code 31 down to 16
* The hold node first slews on its bleed current and then settles faster, so the
* 63 % point would overstate the residue at the strobe. The gap is averaged over
* the LO cycle that ends at the strobe, as the settle bench reads it.
let strobe = 2e-9 + settle_window
let decision_from = strobe - 1/65e9
meas tran gap_decision avg gap from=$&decision_from to=$&strobe
let settle_window_ns = 1e9*settle_window
let step_mv = 1000*abs(gap31 - gap16)
let residue_mv = 1000*abs(gap_decision - gap16)
echo "settle_window_ns = $&settle_window_ns"
echo "step_mv = $&step_mv"
echo "residue_mv = $&residue_mv"

let idle_gap_mv = 1000*gap_idle
let swing_code16_mv = 1000*(max16 - min16)/2
let swing_code31_mv = 1000*(max31 - min31)/2
let swing_code0_mv = 1000*(max0 - min0)/2
let rise_code16_mv = 1000*(gap16 - gap_idle)
let rise_code31_mv = 1000*(gap31 - gap_idle)
let rise_code0_mv = 1000*(gap0 - gap_idle)
echo "idle_gap_mv = $&idle_gap_mv"
echo "swing_code0_mv = $&swing_code0_mv"
echo "swing_code16_mv = $&swing_code16_mv"
echo "swing_code31_mv = $&swing_code31_mv"
echo "rise_code0_mv = $&rise_code0_mv"
echo "rise_code16_mv = $&rise_code16_mv"
echo "rise_code31_mv = $&rise_code31_mv"

* code 31 at two lower LO levels, -9 and -15 dBm
foreach level 9 15
  destroy all
  let amplitude = 0.3162*10^(($level - 3)/(-20))
  alterparam lo_amp=$&amplitude
  reset
  tran 0.4p 2n 0 0.4p
  let quad = v(quad_p) - v(quad_n)
  meas tran lowmax max quad from=1.8n to=2n
  meas tran lowmin min quad from=1.8n to=2n
  let swing_low_mv = 1000*(lowmax - lowmin)/2
  echo "swing_code31_minus{$level}dbm_mv = $&swing_low_mv"
end
.endc
.end
