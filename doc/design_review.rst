Design review
=============

The channel plan was reviewed against the specification before design work
started, by hand calculation and by reading the kit's models. Each failing case
below changed the plan. The last column names the bench or run that now holds
the fix, and whether that bench exists yet. Rows marked *not built yet* are on
the open list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The comparator's reference input sat at a fixed bench voltage while the
       signal input sat at a V_BE below the detector bias. V_BE drift over
       temperature and HBT corner moved the trimmed swing by +19 % at ss_cold
       and -13 % at ss_hot.
     - serious
     - Both detectors are biased through equal rppd, the main one from
       det_ref_n and the replica from det_ref_p. The two-input StrongARM
       compares them, so both inputs share one common mode and drift.
     - ``trim`` at every corner with four seeds (row ``lo_swing``). The bench
       also prints ``cm_gap_mv``, the comparator inputs' common-mode gap at
       the trip point, held to 5 mV by the project row ``trim_cm_gap``.
       Without mismatch the gap is -0.09 mV. One mismatch seed gives
       5.03 mV at ss_hot, and the row is open.
   * - 2
     - The comparator's input gates load the hold nodes. With 200 fF and a
       50 uA bleed, about 2.4 to 3 mV remained at the decision after a 16 to 8
       code step at ss_hot.
     - moderate
     - The hold node counts the gate, about 300 fF in all with a 110 fF
       capacitor, and a 100 uA bleed (about 0.1 ns time constant with wcs
       capacitors at 85 C).
     - ``settle`` holds the code at 16, steps it to 8 and prints
       ``residue_mv`` 0.9 ns later, held below 0.5 mV at ss_hot by the project
       row ``trim_residue`` and at ff_wcs_hot by ``trim_residue_crossed`` in
       ``signoff/crossed_corners.toml``. With 3 kohm base resistors the
       detector's base level follows a step, and ``settle`` gives 0.005 mV at
       ss_hot, 0.08 mV at tt, 0.03 mV at ss_cold and 0.23 mV at ff_wcs_hot.
   * - 3
     - The mixer stack summed to 2.90 V with a 0.45 V tail. With
       ground-referred biases the quad took the slack, 1.91 V at ff_cold,
       above the npn13G2's 1.6 V.
     - serious
     - The stack is 0.65 V tail, 0.8 V transconductor, 0.95 V quad and
       0.4 V load at 3.135 V. quad_bias is referred to vcc. The mixer as
       built also refers gm_bias to vcc, so the tail rather than the
       transconductor takes the supply spread (0.65 V at ss_cold to 1.28 V at
       ff_cold), still inside the window.
     - ``headroom`` prints every HBT's V_CE from the whole channel's
       operating point (rows ``hbt_vce_max`` at ff_cold and ``hbt_vce_min`` at
       ss_cold). The tables are in ``doc/operating_points.rst``.
   * - 4
     - With no LO at reset release, every decision is low, the code ends at
       31 with done high, and the SAR never runs again. The quad then swings
       at full scale when the LO arrives.
     - serious
     - Code 31 with every decision low is a failed trim. done stays low and
       the search starts again.
     - ``rtl/sar.sv`` holds the rule, and checks the comparator two codes
       below the result, so that an LO arriving part-way through a search
       also starts it again (done then rises at the 9th clock edge). ``trim_late_lo`` starts the
       LO 10 ns after reset release and is held to the swing window by the
       project row ``late_lo_swing``. The SAR logic bench around the model is
       *not built yet*.
   * - 5
     - The DAC range bounded only the top. With an 18 mV step and
       I_max/I_min of 2, code 0 gave 558 mV at ff_cold, so every seed ended at
       code 0 out of range.
     - serious
     - Code 0 gives at most 240 mV at ff_cold, code 31 at least 400 mV at
       ss_hot, and one code at most 18 mV at ff_cold.
     - ``lo_codes`` prints the swing at codes 0, 16 and 31. The project rows
       ``dac_code0_swing`` (ff_cold) and ``dac_code31_swing`` (ss_hot) hold
       the range. The full sweep of 32 codes is ``make lo-sweep``, recorded
       in ``doc/lo_sweep.rst``. On the extracted core, with the quad drive
       retuned for it, code 31 gives 491 mV at ss_hot and code 0 183 mV at
       ff_cold (``lo_codes``), and ``dac_code31_swing_crossed`` holds code 31
       at ss_bcs_hot.
   * - 6
     - The IF low-pass rolls off in the same direction as the RF path, 1.45 dB
       across the band at tt and 1.8 dB at ss_hot, which the ladders' tilt did
       not cover.
     - moderate
     - The output ladder's tilt also covers the IF slope. The ripple budget
       gives 1 dB to residual slope.
     - ``channel`` at every corner (row ``gain_ripple``).
   * - 7
     - The CPU estimates contradicted each other, so CI could take 25 to 45
       minutes. Repeating the trim in the model bench doubled the largest
       cost.
     - moderate
     - Estimates restated at 3 ns of simulated time per CPU minute. The model
       bench runs the channel for 3 ns at the model's trim code.
     - The measured CPU times of one ``trim`` and one ``channel`` run at tt
       and of the whole CI run are in ``doc/cpu_time.rst``.
   * - 8
     - The conversion-gain row asks for the extracted mixer core, but the
       channel bench simulates the schematic. A layout that costs 2 dB would
       pass unseen.
     - serious
     - The channel bench printed its lowest gain under another name until
       the Gilbert core's layout was entered in the sign-off configuration,
       so ``conversion_gain`` could not pass on the schematic.
     - The core is drawn (``layout/gilbert_core.py``), and
       ``signoff/downconverter.toml`` lists its layout, so every channel run
       simulates the extracted core and prints its lowest gain as
       ``gain_min_db`` for row ``conversion_gain``. ``signoff/gilbert_core.toml``
       holds the core's DRC, LVS and ``core_function``.

Second review
-------------

The plan's sections on the drawn core, the model, the SAR's flow and the CPU
budget were reviewed the same way after the first cut had landed. The
numbering continues from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The CPU budget did not close. With reltol 1e-3 everywhere, the first
       cut's benches and the model still cost about 49 % of the first cut's
       CPU time on the slower machine, before the core's bench, the layout
       checks and the flow. That is near CI's 2-hour limit on 2 cores.
     - serious
     - The whole CI is held to 40 % of the first cut's CPU time on one
       machine. Each long bench's solver setting is chosen against a
       reference run at reltol 1e-5, within 1 % or 0.1 dB. Reset is released
       0.5 ns after the start, and the channel ends one clock after its
       gain window.
     - ``doc/cpu_time.rst`` records each bench's CPU time at the first cut
       and now, its settings against the reference, and the whole CI as a
       ratio.
   * - 10
     - A SAR bench with no corner reads only committed parameters, so a 20 %
       loss of detector efficiency at ss_hot would move the trimmed swing to
       about 375 mV unseen.
     - serious
     - The SAR bench runs at tt from its own block runs, and the model bench
       runs the model's trim at every corner.
     - ``sar_bench`` at tt (37 checks around the model, on parameters from
       its own block runs) and the project row ``model_trim`` on
       ``model.trim_failures`` at every corner (trims at -3, -1, +1 and +3
       times the model's offset sigma, an area estimate and not a measured
       sigma).
   * - 11
     - The drawn core was budgeted on gain alone. 10 fF on each IF net moves
       the ff_cold ripple from 4.39 to about 4.76 dB while the gain margin
       still passes.
     - serious
     - The extracted capacitance of the IF nets, the transconductor bases
       and the transconductor-to-quad nodes is held against gain and ripple,
       and the IF low-pass capacitor is reduced by the extracted IF
       capacitance.
     - ``channel`` at every corner on the extracted core (rows
       ``conversion_gain`` and ``gain_ripple``). The extracted capacitance of
       each net is in ``doc/datasheet.rst``.
   * - 12
     - The model had no LO input, so its swing was never zero and the SAR's
       restart on a missing or late LO could not be exercised around it.
     - moderate
     - The model takes the LO's available power, and the swing is zero while
       the LO is absent.
     - ``sar_bench`` cases with the LO absent at reset release and switched
       on before the first decision, after the second and fourth, between
       the last decision and the check, and after a whole search. The
       36 ns transistor run ``trim_late_lo`` left CI and is ``make late-lo``,
       with its result in ``doc/datasheet.rst``.
   * - 13
     - The planted fault meant to move a model figure was caught only for the
       two largest DAC bits, because code 31 sits just 25 mV over its 400 mV
       row at ss_hot.
     - moderate
     - The fault halves bit 4's current, and the model bench prints its own
       code-31 swing, held at ss_hot by a project row.
     - ``[[fault]]`` ``lo_dac_bit4_half_missing`` on ``model_code31_swing``
       at ss_hot. It is not caught: the retuned quad drive leaves code 31 87
       mV over the row, and with the fault the model's code-31 swing is
       401.6 mV. The same patch is caught by the project row
       ``model_dac_line`` (``lo_dac_bit4_half_missing_line``), which holds
       the model's line within one step of the swings it is fitted to.
   * - 14
     - The SAR's capture window was empty at the slow corner. The routed SAR
       sets its code 0.686 ns after the edge at its clk port, the comparator
       fired on the falling edge, and cmp then had to pass a multiplexer and
       meet a flop's setup (0.37 to 0.45 ns, derated) before a capture edge
       that the early-derated clock tree brings at 2.322 ns. The transistor
       benches hid it, because their bridges set the code 20 ps after the
       edge and read cmp at the clock pin.
     - serious
     - The clock plan: the comparator's strobe is delayed by delta in the
       clock buffer, the comparator decides faster and drives cmp through
       its own buffer, and ``flow/sar.sdc`` holds the SAR to the plan's code
       due time and cmp arrival. The benches that run the SAR model the
       routed SAR at their paired Liberty corner (``benches/sar_timing.inc``):
       cmp is sampled at the early clock tree less the input path, and the
       code reaches the DAC at the late clock-to-code time.
     - ``sar_flow`` on the new SDC (rows ``sar_setup_slack``,
       ``sar_hold_slack``, ``sar_route``); ``comparator_timing`` at every
       corner (project row ``comparator_cmp_valid``); ``settle`` at every
       corner with its step at the due time (row ``trim_residue``); ``trim``
       and ``channel`` with the routed timing.
   * - 17
     - A late cmp could be read differently by two flops. cmp reached about
       19 flops through the restart logic, so near the trip at the MSB a late
       edge could clear code[4] while the all-low flag stayed clear, and at
       the check done could rise while the search ran on.
     - moderate
     - cmp reaches seven flops (the five code bits, the result's low bit and
       the check), each through one gate. The all-low restart is read from
       the final code, and the check is registered before it decides done
       or a restart, so done rises at the tenth edge.
     - ``sar_reset`` and ``sar_bench`` in Icarus; ``sar_flow``'s setup slack,
       which covers every path from cmp.
   * - 18
     - The clock buffer's inverters run faster at -20 C, so delta at ss_cold
       is shorter while the code still arrives at the slow Liberty's time. A
       single settle check held against one delta would pass at ss_hot and
       miss at ss_cold.
     - moderate
     - Both inequalities of the clock plan are checked at each analog corner
       with its own delta and decision time, and the residue row runs at
       every corner.
     - ``settle`` and ``comparator_timing`` at tt, ss_hot, ss_cold and
       ff_cold (rows ``trim_residue`` and ``comparator_cmp_valid``).
   * - 19
     - The pin table asked for 200 uA into each bias pin; the benches'
       source leaks part of it. The offset sigma was an area estimate.
     - moderate
     - The documents name the source and withdraw the sigma.
     - none; documents only
