LO swing trim with the LO arriving 10 ns after reset release
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sar_cosim.inc
.include $ROOT/benches/sources.inc

.param lo_start=10.5n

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
save quad_p quad_n det_main det_replica vdd_logic done code4 code3 code2 code1 code0

* the trim bench's setting
option method=trap reltol=5e-4 trtol=0.5
tran 0.4p 35n 0 0.4p

* swing one clock after done, over the last 26 LO cycles
let quad = v(quad_p) - v(quad_n)
meas tran quad_max max quad from=34.6n to=35n
meas tran quad_min min quad from=34.6n to=35n
let swing_mv = 1000*(quad_max - quad_min)/2
echo "swing_mv = $&swing_mv"

* final code and the comparator's input gap on it
meas tran code4_end find v(code4) at=34.9n
meas tran code3_end find v(code3) at=34.9n
meas tran code2_end find v(code2) at=34.9n
meas tran code1_end find v(code1) at=34.9n
meas tran code0_end find v(code0) at=34.9n
meas tran logic_end find v(vdd_logic) at=34.9n
let code = floor((16*code4_end + 8*code3_end + 4*code2_end + 2*code1_end + code0_end)/logic_end + 0.5)
echo "code = $&code"
let gap = v(det_main) - v(det_replica)
meas tran trip_gap avg gap from=34.6n to=35n
let trip_gap_mv = 1000*trip_gap
echo "trip_gap_mv = $&trip_gap_mv"

* the first search, whose decisions mostly ran with no LO, must end without done at the
* tenth edge and start again at code 16
meas tran done_first find v(done) at=19.9n
meas tran code4_restart find v(code4) at=19.9n
meas tran code3_restart find v(code3) at=19.9n
meas tran code2_restart find v(code2) at=19.9n
meas tran code1_restart find v(code1) at=19.9n
meas tran code0_restart find v(code0) at=19.9n
let restart_code = floor((16*code4_restart + 8*code3_restart + 4*code2_restart + 2*code1_restart + code0_restart)/logic_end + 0.5)
let first_done = floor(done_first/logic_end + 0.5)
echo "first_done = $&first_done"
echo "restart_code = $&restart_code"

* clock edges from reset release until done
* Edge k after the release at 0.5 ns rises at 2k - 1 ns.
meas tran done_end find v(done) at=34.9n
if done_end > logic_end/2
  meas tran done_time when v(done)=0.6 rise=1
  let done_clocks = floor((done_time + 1n)/2n + 0.5)
else
  let done_clocks = 99
end
echo "done_clocks = $&done_clocks"
.endc
.end
