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
       -6.2 mV at ss_hot, and the row is open.
   * - 2
     - The comparator's input gates load the hold nodes. With 200 fF and a
       50 uA bleed, about 2.4 to 3 mV remained at the decision after a 16 to 8
       code step at ss_hot.
     - moderate
     - The hold node counts the gate, about 400 fF in all, with a 100 uA
       bleed (0.25 V/ns, 125 ps time constant at 85 C).
     - ``settle`` holds the code at 16, steps it to 8 and prints
       ``residue_mv`` 0.9 ns later, held below 0.5 mV at ss_hot by the project
       row ``trim_residue``, which is open.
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
       in ``doc/lo_sweep.rst``. Its largest step at ff_cold is 18.2 mV, over
       the 18 mV rule, and is open.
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
     - The channel bench prints its lowest gain as
       ``gain_min_schematic_db`` until the Gilbert core's layout is entered
       in the sign-off configuration, so ``conversion_gain`` can't pass on
       the schematic.
     - Row ``conversion_gain`` stays open in ``signoff/pending``. The layout,
       its extraction and the extracted channel run are *not built yet*.
