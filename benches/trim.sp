LO swing trim with the SAR acting
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sar_cosim.inc
.include $ROOT/benches/sources.inc

.param lo_start=0

.include $ROOT/benches/lo_loop.inc

* clock
xclock clk_in clk clkb vdd_logic 0 clock_buffer

* 500 MHz clock, rising at 1 ns and every 2 ns after, and reset released at 0.5 ns
vclk clk_src 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 0.5n 0 0.52n {vdd_logic})
rrst rst_src rst_n 50

* SAR
xsar clk rst_n cmp code4 code3 code2 code1 code0 done vdd_logic 0 sar_cosim

.control
save quad_p quad_n det_main det_replica det_ref_p det_ref_n vdd_logic clkb done code4 code3 code2 code1 code0

* The trapezoidal rule keeps the 65 GHz waveform that gear damps at coarse steps, and trtol 0.5
* moves its steps off the 0.4 ps grid, where a step after a code update stopped it at reltol 5e-4.
* At each corner's sample nearest the trip it kept the code and the swing within 0.5 % of gear
* at reltol 1e-5 (make solver-study).
option method=trap reltol=5e-4 trtol=0.5
tran 0.4p 21n 0 0.4p

* comparator inputs at the operating point, before the LO reaches the detectors
* Both detectors idle here, so any gap beyond the reference difference shifts the trip point.
meas tran main_idle find v(det_main) at=0
meas tran replica_idle find v(det_replica) at=0
meas tran ref_p_idle find v(det_ref_p) at=0
meas tran ref_n_idle find v(det_ref_n) at=0
let cm_gap_mv = 1000*((replica_idle - main_idle) - (ref_p_idle - ref_n_idle))
echo "cm_gap_mv = $&cm_gap_mv"

* swing one clock after done at the tenth edge, over the last 26 LO cycles
let quad = v(quad_p) - v(quad_n)
meas tran quad_max max quad from=20.6n to=21n
meas tran quad_min min quad from=20.6n to=21n
let swing_mv = 1000*(quad_max - quad_min)/2
echo "swing_mv = $&swing_mv"

* final code and the comparator's input gap on it
meas tran code4_end find v(code4) at=20.9n
meas tran code3_end find v(code3) at=20.9n
meas tran code2_end find v(code2) at=20.9n
meas tran code1_end find v(code1) at=20.9n
meas tran code0_end find v(code0) at=20.9n
meas tran logic_end find v(vdd_logic) at=20.9n
let code = floor((16*code4_end + 8*code3_end + 4*code2_end + 2*code1_end + code0_end)/logic_end + 0.5)
echo "code = $&code"
let gap = v(det_main) - v(det_replica)
meas tran trip_gap avg gap from=20.6n to=21n
let trip_gap_mv = 1000*trip_gap
echo "trip_gap_mv = $&trip_gap_mv"

* comparator input at the five decisions' strobes, after the falling edges at 6 to 14 ns
* The smallest magnitude tells how near the trip the search passed, for the solver study.
let half_logic = logic_end/2
let near_trip_mv = 1e6
let strobe_from = 5.5n
let strobes = 0
repeat 5
  let strobe_at = 0
  meas tran strobe_at when v(clkb)=$&half_logic rise=1 td=$&strobe_from
  if strobe_at > strobe_from
    let strobes = strobes + 1
  end
  let gap_from = strobe_at - 1/65e9
  meas tran gap_at avg gap from=$&gap_from to=$&strobe_at
  let margin_mv = 1000*abs(gap_at)
  if margin_mv < near_trip_mv
    let near_trip_mv = margin_mv
  end
  let strobe_from = strobe_from + 2n
end
if strobes = 5
  echo "near_trip_mv = $&near_trip_mv"
else
  echo "near_trip_mv not read: $&strobes of 5 strobes found"
end

* clock edges from reset release until done
* Edge k after the release at 0.5 ns rises at 2k - 1 ns.
meas tran done_end find v(done) at=20.9n
if done_end > logic_end/2
  meas tran done_time when v(done)=0.6 rise=1
  let done_clocks = floor((done_time + 1n)/2n + 0.5)
else
  let done_clocks = 99
end
echo "done_clocks = $&done_clocks"

* record for the datasheet, one point each 20 ps
* The hold nodes ripple by a few mV at twice the LO frequency, which this spacing aliases.
let record_gap = v(det_main) - v(det_replica)
let record_code = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / v(vdd_logic)
let record_done = v(done) / v(vdd_logic)
set trim_plot = $curplot
setplot new
let time = 20p * vector(1051)
settype time time
setscale time
let gap_mv = 1000 * interpolate({$trim_plot}.record_gap)
let code = floor(interpolate({$trim_plot}.record_code) + 0.5)
let done = floor(interpolate({$trim_plot}.record_done) + 0.5)
set wr_singlescale
set wr_vecnames
set numdgt = 6
wrdata trim_record.txt gap_mv code done
.endc
.end
