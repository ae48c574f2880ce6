Comparator decision timing with the delayed strobe
.include $ROOT/benches/sources.inc

* detectors idle, for the hold level
xbias ib_rf ib_lo i_lna i_mix i_if i_lo i_dac i_det_main i_det_replica vcc 0 bias
xdet_main 0 0 det_main vcc 0 det_ref_n i_det_main peak_detector
xdet_replica 0 0 det_replica vcc 0 det_ref_p i_det_replica peak_detector

* clock, rising at 1 ns and every 2 ns after
vclk clk_src 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
rclk clk_src clk_in 50
xclock clk_in clk clkb vdd_logic 0 clock_buffer
* the SAR's clock port, a few flop pins beside the buffer's own wire
xw_clk_pins clk 0 cparasitic c=10f

* input pattern, one step 0.2 ns after each clock edge
* Decisions 0 to 8: +0.5 +0.5 -0.5 -0.5 +0.5 +0.25 -0.25 -0.25 +0.25 mV, which meets every
* 0.5 and 0.25 mV case after a high and after a low decision.
vhold hold 0 dc 0.85
vpattern_p large_p hold pwl(0 0.25m 3.2n 0.25m 3.25n 0.25m 5.2n 0.25m 5.25n -0.25m 7.2n -0.25m
+ 7.25n -0.25m 9.2n -0.25m 9.25n 0.25m 11.2n 0.25m 11.25n 0.125m 13.2n 0.125m 13.25n -0.125m
+ 15.2n -0.125m 15.25n -0.125m 17.2n -0.125m 17.25n 0.125m 19.2n 0.125m 19.25n 0)
vpattern_n hold large_n pwl(0 0.25m 3.2n 0.25m 3.25n 0.25m 5.2n 0.25m 5.25n -0.25m 7.2n -0.25m
+ 7.25n -0.25m 9.2n -0.25m 9.25n 0.25m 11.2n 0.25m 11.25n 0.125m 13.2n 0.125m 13.25n -0.125m
+ 15.2n -0.125m 15.25n -0.125m 17.2n -0.125m 17.25n 0.125m 19.2n 0.125m 19.25n 0)

* large steps as the trim loop makes them
* Decisions 9 to 12 start from a hold level of -50, +50, +50 and -50 mV, reached 0.2 ns after
* the clock edge, and jump to +0.5, -0.5, -0.5 and +0.5 mV shortly before the strobe. The
* control section places the jumps once it has timed the strobe.
vlarge_p input_p large_p dc 0 ac 0.5 pwl(0 0)
vlarge_n large_n input_n dc 0 ac 0.5 pwl(0 0)

* hold nodes through 250 ohm, with the detector's hold capacitor and wire
rsource_p input_p inp 250
rsource_n input_n inn 250
xhold_p inp 0 cap_cmim w=8.5u l=8.5u
xhold_n inn 0 cap_cmim w=8.5u l=8.5u
xw_inp inp 0 cparasitic c=5f
xw_inn inn 0 cparasitic c=5f

* comparator on its own supply source, for its current
vcomparator_supply vdd_comparator 0 {vdd_logic}
xcomparator inp inn clkb cmp vdd_comparator 0 comparator
* the SAR's cmp pins and wire
xw_cmp cmp 0 cparasitic c=20f

.control
* hold level of the idle replica detector
op
let hold_level = v(det_replica)
alter vhold dc = $&hold_level
echo "hold_v = $&hold_level"

* preamplifier gain at the hold level, for its output referred to the input
ac lin 1 1meg 1meg
let preamp_gain = real(v(xcomparator.pre_p) - v(xcomparator.pre_n))
if preamp_gain < 1
  echo "the preamplifier gain could not be read"
  quit 1
end
set gain_value = "$&preamp_gain"
echo "preamp_gain = $&preamp_gain"

* time the first strobe, to place the large steps
save clk clkb vdd_logic
tran 1p 2.9n 0 5p
let half = vdd_logic / 2
let first_strobe = -1
meas tran first_strobe when v(clkb)=$&half rise=1
if first_strobe < 0
  echo "the first strobe could not be timed"
  quit 1
end
set first_strobe_value = "$&first_strobe"

* large steps, each 0.35 ns before its strobe
* The hold node settles through 250 ohm into the hold capacitor and the preamplifier's gate.
* With the comparator's 16 um input pair it comes within 0.34 mV of a 50 mV step about 0.28 ns
* after the step at tt, so the preamplifier still lags at the strobe, as in the loop.
set step_lead = 0.35n
* Each side moves by half the differential step.
compose large_high values 1 0 0 1
set large_pwl = "0 0"
let previous = 0
let case = 0
while case < 4
  let decision_rise = 1n + 2n * (case + 9)
  let level_start = decision_rise + 0.2n
  let level_end = level_start + 50p
  let step_time = first_strobe + 2n * (case + 9) - $step_lead
  let step_end = step_time + 10p
  let level = 25m - 50m * large_high[case]
  let final = 0.5m * large_high[case] - 0.25m
  set large_pwl = "$large_pwl $&level_start $&previous $&level_end $&level $&step_time $&level $&step_end $&final"
  let previous = final
  let case = case + 1
end
alter @vlarge_p[pwl] = [ $large_pwl ]
alter @vlarge_n[pwl] = [ $large_pwl ]

* The 5 ps step cap leaves the error control to place the points on every edge, and each
* crossing is interpolated between them. Against a 2 ps cap it moved the decision times and
* delta by under 1 ps at ss_cold and took half the CPU time. A 10 ps cap read the decisions
* about 2.5 ps early.
save clk clkb cmp vcomparator_supply#branch vdd_logic xcomparator.pre_p xcomparator.pre_n
tran 1p 27.3n 0 5p

* pattern as decided (1 high, 0 low), its size, and the large steps
compose expected_high values 1 1 0 0 1 1 0 0 1 1 0 0 1
compose size_mv values 0.5 0.5 0.5 0.5 0.5 0.25 0.25 0.25 0.25 0.5 0.5 0.5 0.5
let half = vdd_logic[0] / 2
let preamp_error = (v(xcomparator.pre_p) - v(xcomparator.pre_n)) / $gain_value
let delta_worst = 0
let decide_worst = 0
let valid_worst = 0
let settle_worst = 0
let wrong = 0
let failed = 0
let timed = 0
let settled = 0
let index = 0
while index < 13
  let count = index + 1
  let next_count = index + 2
  let high = expected_high[index]
  let input_mv = size_mv[index]

  * edges of this decision
  let clk_rise = -1
  let clk_fall = -1
  let strobe = -1
  let next_rise = -1
  meas tran clk_rise when v(clk)=$&half rise=$&count
  meas tran clk_fall when v(clk)=$&half fall=$&count
  meas tran strobe when v(clkb)=$&half rise=$&count
  meas tran next_rise when v(clk)=$&half rise=$&next_count
  if clk_rise < 0 or clk_fall < 0 or strobe < 0 or next_rise < 0
    echo "decision $&index: a clock edge is missing"
    let failed = failed + 1
  else
    let delta = strobe - clk_fall
    if delta > delta_worst
      let delta_worst = delta
    end

    * preamplifier settling after a large step, referred to the input
    if index > 8
      let start = $first_strobe_value + 2n * index - $step_lead
      let final = high * 1m - 0.5m
      let settle_point = -1
      if final > 0
        let band_edge = final - 0.5m
        meas tran settle_point when preamp_error=$&band_edge rise=1 td=$&start
      else
        let band_edge = final + 0.5m
        meas tran settle_point when preamp_error=$&band_edge fall=1 td=$&start
      end
      if settle_point < start or settle_point > next_rise
        echo "decision $&index: the preamplifier did not settle before the next edge"
        let failed = failed + 1
      else
        let settle = settle_point - start
        let settle_ps = 1e12 * settle
        echo "decision $&index: preamplifier within 0.5 mV $&settle_ps ps after the step"
        let settled = settled + 1
        if settle > settle_worst
          let settle_worst = settle
        end
      end
    end

    * level before the strobe: the previous decision, or the start-up state at first
    if index > 0
      let was_high = expected_high[index - 1]
    else
      let before = -2
      meas tran before find v(cmp) at=$&strobe
      let was_high = before gt half
    end

    * decision read at the next edge
    let level = -2
    meas tran level find v(cmp) at=$&next_rise
    if level < -1
      echo "decision $&index: cmp could not be read"
      let failed = failed + 1
    else
      let late_or_wrong = (level gt half) ne high
      if high ne was_high
        * a change must cross half swing once after the strobe, at whatever time
        let cross = -1
        meas tran cross when v(cmp)=$&half cross=1 td=$&strobe
        if cross < 0
          echo "decision $&index: cmp never changed"
          let failed = failed + 1
        else
          let decide = cross - strobe
          let decide_ps = 1e12 * decide
          echo "decision $&index: $&input_mv mV, decided in $&decide_ps ps"
          * the large steps are judged for their outcome only
          if input_mv > 0.4 and index < 9
            let timed = timed + 1
            if decide > decide_worst
              let decide_worst = decide
            end
            if cross - clk_rise > valid_worst
              let valid_worst = cross - clk_rise
            end
          end
        end
      else
        * a held decision must leave cmp on its side until the next edge
        let low_point = -1
        let high_point = -1
        meas tran low_point min v(cmp) from=$&strobe to=$&next_rise
        meas tran high_point max v(cmp) from=$&strobe to=$&next_rise
        if high > 0 and low_point < half
          let late_or_wrong = 1
        end
        if high < 1 and high_point > half
          let late_or_wrong = 1
        end
      end
      if late_or_wrong > 0
        echo "decision $&index: $&input_mv mV, wrong or late at the next edge"
        let wrong = wrong + 1
      end
    end
  end
  let index = index + 1
end

* average comparator current over the pattern
let supply_current = 1
meas tran supply_current avg i(vcomparator_supply) from=1n to=27n

* Both 0.5 mV changes of the small pattern (decisions 2 and 4) and all four large steps
* must be read.
if failed > 0 or timed < 2 or settled < 4 or supply_current > 0
  echo "comparator timing could not be read ($&failed failures, $&timed timed changes, $&settled settled steps)"
  quit 1
end
let delta_ns = 1e9 * delta_worst
let decide_ns = 1e9 * decide_worst
let cmp_valid_ns = 1e9 * valid_worst
let preamp_settle_ps = 1e12 * settle_worst
let comparator_ua = -1e6 * supply_current
echo "delta_ns = $&delta_ns"
echo "decide_ns = $&decide_ns"
echo "cmp_valid_ns = $&cmp_valid_ns"
echo "wrong_decisions = $&wrong"
echo "preamp_settle_ps = $&preamp_settle_ps"
echo "comparator_ua = $&comparator_ua"
.endc
.end
