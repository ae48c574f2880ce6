LO swing trim with the SAR acting
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sar_cosim.inc

* The threshold is the main detector's rise at 300 mV differential peak plus half an LSB.
.param det_ref=1.6 threshold=0.065 lo_start=0

* supplies
vcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* bench bias currents, 200 uA Norton
iib_rf 0 ib_rf dc 200u
rib_rf ib_rf 0 100k
iib_lo 0 ib_lo dc 200u
rib_lo ib_lo 0 100k
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias

* LO source, -3 dBm available from 100 ohm differential
vlo_p lo_src_p 0 sin(0 0.3162 65g {lo_start})
vlo_n lo_src_n 0 sin(0 -0.3162 65g {lo_start})
rlo_p lo_src_p lo_in_p 50
rlo_n lo_src_n lo_in_n 50

* LO path with its pass-through load
xlo_driver lo_in_p lo_in_n lo_out_p lo_out_n drive_p drive_n tail vcc 0 i_lo lo_driver
xlo_dac tail code4 code3 code2 code1 code0 vcc vdd_logic 0 i_dac lo_dac
rout_p lo_out_p 0 50
rout_n lo_out_n 0 50

* mixer with its RF input terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50
xmixer rf_p rf_n drive_p drive_n quad_p quad_n if_p if_n vcc 0 i_mix mixer

* detector references, 1k each
vref_p ref_src_p 0 {det_ref + threshold/2}
vref_n ref_src_n 0 {det_ref - threshold/2}
rref_p ref_src_p det_ref_p 1k
rref_n ref_src_n det_ref_n 1k

* detectors, comparator and clock
xdet_main quad_p quad_n det_main vcc 0 det_ref_n i_det_main peak_detector
xdet_replica 0 0 det_replica vcc 0 det_ref_p i_det_replica peak_detector
xcomparator det_main det_replica clkb cmp vdd_logic 0 comparator
xclock clk_in clk clkb vdd_logic 0 clock_buffer

* 500 MHz clock, rising at 1 ns and every 2 ns after, and reset released at 2 ns
vclk clk_src 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 2n 0 2.02n {vdd_logic})
rrst rst_src rst_n 50

* SAR
xsar clk rst_n cmp code4 code3 code2 code1 code0 done vdd_logic 0 sar_cosim

.control
save quad_p quad_n det_main det_replica det_ref_p det_ref_n vdd_logic done code4 code3 code2 code1 code0
tran 0.4p 26n 0 0.4p

* comparator inputs before the LO reaches the detectors
* Both detectors idle here, so any gap beyond the reference difference shifts the trip point.
meas tran main_idle find v(det_main) at=5p
meas tran replica_idle find v(det_replica) at=5p
meas tran ref_p_idle find v(det_ref_p) at=5p
meas tran ref_n_idle find v(det_ref_n) at=5p
let cm_gap_mv = 1000*((replica_idle - main_idle) - (ref_p_idle - ref_n_idle))
echo "cm_gap_mv = $&cm_gap_mv"

* swing 12 clocks after reset release, over the last 26 LO cycles
let quad = v(quad_p) - v(quad_n)
meas tran quad_max max quad from=25.6n to=26n
meas tran quad_min min quad from=25.6n to=26n
let swing_mv = 1000*(quad_max - quad_min)/2
echo "swing_mv = $&swing_mv"

* final code and the comparator's input gap on it
meas tran code4_end find v(code4) at=25.9n
meas tran code3_end find v(code3) at=25.9n
meas tran code2_end find v(code2) at=25.9n
meas tran code1_end find v(code1) at=25.9n
meas tran code0_end find v(code0) at=25.9n
meas tran logic_end find v(vdd_logic) at=25.9n
let code = floor((16*code4_end + 8*code3_end + 4*code2_end + 2*code1_end + code0_end)/logic_end + 0.5)
echo "code = $&code"
let gap = v(det_main) - v(det_replica)
meas tran trip_gap avg gap from=25.6n to=26n
let trip_gap_mv = 1000*trip_gap
echo "trip_gap_mv = $&trip_gap_mv"

* clock edges from reset release until done
* Rising edges fall at 2k + 1 ns, so edge k after the release at 2 ns sets done at 2k + 1 ns.
meas tran done_end find v(done) at=25.9n
if done_end > logic_end/2
  meas tran done_time when v(done)=0.6 rise=1
  let done_clocks = floor((done_time - 1n)/2n + 0.5)
else
  let done_clocks = 99
end
echo "done_clocks = $&done_clocks"
.endc
.end
