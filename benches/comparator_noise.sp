Comparator input-referred noise
.include $ROOT/cells/mixer.spice
.include $ROOT/benches/sources.inc

* LO held off for the whole run
.param lo_start=1

.include $ROOT/benches/lo_loop.inc

* The estimate
* ngspice has no periodic noise analysis, so this deck freezes the comparator at the start
* of a decision. The clock sits in the decision phase with the StrongARM pair's drains held
* at vdd_logic, so the latch stays balanced and out of the small-signal path. The
* noise of the pair's differential drain current is weighted by the window of one integration
* and referred to the input through the gain at low frequency. The detectors sit idle with
* both bases at the replica's reference, the level at which the main detector trips. The
* latch's own noise during regeneration is left out, because the preamplifier and the
* integration gain divide it.

* clock
* The op, ac and noise runs take the dc level, clkb high. The tran takes the pwl edge.
xclock clk_in clk clkb vdd_logic 0 clock_buffer
vclk clk_src 0 dc 0 pwl(0 {vdd_logic} 100p {vdd_logic} 120p 0)
rclk clk_src clk_in 50

* code 16, the SAR's first trial
vcode4 code4_src 0 {vdd_logic}
rcode4 code4_src code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* pair drains held at the precharge level
* Noiseless 1 milliohm links, opened for the tran that times the integration
vstart_1 vdd_logic start_1 0
vstart_2 vdd_logic start_2 0
rstart_1 start_1 xcomparator.d1 1m noisy=0
rstart_2 start_2 xcomparator.d2 1m noisy=0

* drain currents as voltages, 1 V per A
hsense_1 sense_1 0 vstart_1 1
hsense_2 sense_2 0 vstart_2 1

* probe current into the main hold node, for the gain
iprobe 0 det_main dc 0 ac 1

.control
* Leave the solver at its default: KLU breaks .noise.
option num_threads=1

* balance the detectors at the replica's level
let ref_level = @vref_p[dc]
alter vref_n dc = $&ref_level

* operating point at the start of evaluation
op
let hold_v = v(det_replica)
let preamp_out_v = (v(xcomparator.pre_n) + v(xcomparator.pre_p)) / 2
let pair_ua = 1e6 * (i(vstart_1) + i(vstart_2)) / 2
echo "hold_v = $&hold_v"
echo "preamp_out_v = $&preamp_out_v"
echo "pair_ua = $&pair_ua"

* gains from the input gap to the preamplifier and to the pair's current
ac dec 100 10meg 1t
set gains = $curplot
let input_gap = v(det_main) - v(det_replica)
let gain_pre = mag((v(xcomparator.pre_n) - v(xcomparator.pre_p)) / input_gap)
let gain_pair = mag((v(sense_1) - v(sense_2)) / input_gap)

* noise at the inputs, the preamplifier output and the pair's current
* The band starts at 10 MHz. Slower noise hardly moves over one trim of 12 clocks and acts
* as an offset of that trim. Each noise run leaves its integrated plot current and its
* spectra one plot back.
noise v(det_main, det_replica) iprobe dec 100 10meg 1t
setplot previous
set hold_noise = $curplot
noise v(xcomparator.pre_n, xcomparator.pre_p) iprobe dec 100 10meg 1t
setplot previous
set preamp_noise = $curplot
noise v(sense_1, sense_2) iprobe dec 100 10meg 1t
setplot previous
set pair_noise = $curplot

* time the integration from the clock edge
* It ends when the outputs have fallen 0.3 V, where the cross-coupled pMOS begin to conduct.
* The strobe reaches clkb about 0.53 ns after the edge at ss_hot, so the run lasts 2 ns.
alter rstart_1 1e12
alter rstart_2 1e12
tran 0.2p 2n 0 0.2p
let half_logic = v(vdd_logic)[0] / 2
let fallen_level = v(vdd_logic)[0] - 0.3
let out_level = (v(xcomparator.outp) + v(xcomparator.outn)) / 2
let edge_time = -1
let end_time = -1
meas tran edge_time when v(clkb)=$&half_logic rise=1
meas tran end_time when out_level=$&fallen_level fall=1
if edge_time < 0 or end_time < edge_time
  echo "the integration could not be timed"
  quit 1
end
let integration = end_time - edge_time
set integration_value = "$&integration"

* window of one integration, sinc squared
* Its noise bandwidth is 1/(2 t_int) for white noise.
setplot $pair_noise
let integration = $integration_value
let phase = pi * real(frequency) * integration
let window = (sin(phase) / phase)^2
let gain_pair = {$gains}.gain_pair
let gain_pre = {$gains}.gain_pre
let gain_low = gain_pair[0]
let last = length(window) - 1

* variances referred to the input gap
let total_var = integ(onoise_spectrum^2 * window) / gain_low^2
let front_var = integ({$preamp_noise}.onoise_spectrum^2 * (gain_pair / gain_pre)^2 * window) / gain_low^2
let source_var = integ({$hold_noise}.onoise_spectrum^2 * (gain_pair / gain_low)^2 * window)

* figures
let noise_sigma_mv = 1000 * sqrt(total_var[last])
let source_noise_mv = 1000 * sqrt(source_var[last])
let preamp_noise_mv = 1000 * sqrt(front_var[last] - source_var[last])
let strongarm_noise_mv = 1000 * sqrt(total_var[last] - front_var[last])
let noise_bandwidth_ghz = 1e-9 / (2 * integration)
let integration_ps = 1e12 * integration
let preamp_gain = gain_pre[0]
echo "noise_sigma_mv = $&noise_sigma_mv"
echo "source_noise_mv = $&source_noise_mv"
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "strongarm_noise_mv = $&strongarm_noise_mv"
echo "noise_bandwidth_ghz = $&noise_bandwidth_ghz"
echo "integration_ps = $&integration_ps"
echo "preamp_gain = $&preamp_gain"
.endc
.end
