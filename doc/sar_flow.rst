SAR place and route
===================

The SAR logic (``rtl/sar.sv``) goes through the kit's stock OpenROAD flow on
sg13g2_stdcell. ``make sar-flow`` runs ``flow/sar_flow.tcl``, which empties
``build/flow``, runs the flow there from synthesis to the final layout, times
that layout at the slow, typical and fast corner in one OpenROAD session each
and prints three figures. The sign-off runs the same command as the bench
``sar_flow``, once and with no corner, and holds the figures to the rows
sar_route, sar_setup_slack and sar_hold_slack.

You need the flow under ``$FLOW_HOME`` (the ``flow`` folder of
OpenROAD-flow-scripts), ``make``, ``yosys``, ``openroad`` and ``klayout`` on
your path. Nothing is written under ``$FLOW_HOME``. The flow runs on one
thread, and every step that fails stops the script with a message on standard
error and no figure.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - What it holds
   * - ``flow/config.mk``
     - The flow's settings for the SAR
   * - ``flow/sar.sdc``
     - Clock, derates, port budgets, drivers and loads
   * - ``flow/io.tcl``
     - Pin sides
   * - ``flow/isolate_code.tcl``
     - One buffer between each code flop and the logic, before global placement
   * - ``flow/post_cts.tcl``
     - Timing repair once the clock tree is built
   * - ``flow/fill.tcl``
     - Fill cells placed before detailed routing
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - Routing tracks on the cells' grid and the global router's layer adjustment
   * - ``flow/sta.tcl``
     - One corner's timing of the final layout, with only that corner's Liberty loaded
   * - ``flow/sar_flow.tcl``
     - Runs the flow and the three timing sessions, then reads and prints the figures

Settings
--------

The flow reads the RTL through the slang front end of Yosys
(``SYNTH_HDL_FRONTEND = slang``), which is built into Yosys. The table lists
the settings that differ from the platform's defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - slow fast (1.08 V and 125 C, 1.32 V and -40 C)
     - The flow repairs both corners, not only the typical one.
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns each
     - Repair aims a little past zero, so that the final extraction keeps the slack.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 30 %, 0.60
     - The SAR has a few dozen cells, so the die is set by the platform's power ring.
   * - ``TYP_LIB_FILES``
     - typical (1.20 V and 25 C)
     - Timed for the record only, never repaired.
   * - ``PLACE_PINS_ARGS``, ``IO_CONSTRAINTS``
     - pins on the top and bottom edges only, with ``clk``, ``cmp`` and
       ``code`` on the bottom edge and ``rst_n`` and ``done`` on the top
     - On the left and right edges the router spent minutes on one spacing
       violation beside the ring's via stacks. With the code pins on the far
       edge from ``cmp`` the code flops sat 80 um from their pins.
   * - ``DONT_BUFFER_PORTS``, ``PRE_GLOBAL_PLACE_TCL``
     - 1, ``flow/isolate_code.tcl``
     - Each code flop drives its pin and one sg13g2_buf_2 that feeds the logic.
       The pin's net and that buffer are marked dont_touch, because the
       timing-driven placement otherwise put a buffer of its own in front of a
       pin (0.14 ns at the slow corner).
   * - ``MAKE_TRACKS``
     - 0.48 um across, 0.42 um up, Metal1 to Metal5
     - The platform's tracks miss the cells' grid.
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - The global router leaves 30 % of every layer to the detailed router.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - Timing repair runs once the tree is built, against the SDC read again.
   * - ``FILL_CELLS``, ``PRE_DETAIL_ROUTE_TCL``
     - sg13g2_fill_1 and sg13g2_fill_2, ``flow/fill.tcl``
     - No decap cells. The fill is placed before detailed routing, so the
       router's count covers it.
   * - ``NUM_CORES``
     - 1
     - One thread, so that a run is repeatable and fits beside the benches.

Constraints
-----------

The clock is 500 MHz (2 ns) at the ``clk`` port. Cells and nets carry a 5 %
derate, 0.95 early and 1.05 late. The comparator takes its clock from the
clock buffer beside the SAR's ``clk`` port, not through the SAR's own tree, so
every port budget counts from the rising edge at the port, and the clock is
propagated through the built tree to the registers. The clock plan's port
times are named at the top of ``flow/sar.sdc`` (``cmp_arrival``,
``cmp_earliest`` and ``code_due``). The transistor benches read the latest
``cmp`` and the code's due time from ``benches/sar_timing.inc``
(``sar_cmp_arrival`` and ``sar_code_due``), so if you change one of those two,
change it in both files.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Constraint
     - Reason
   * - ``clk``
     - in
     - 2 ns, driven by sg13g2_buf_4
     - The clock buffer's output stage
   * - ``cmp``
     - in
     - valid 1.85 ns after the rising edge at the latest and 1.2 ns at the
       earliest, driven by sg13g2_inv_2
     - 1.85 ns is 1.0 + δ + t_dec at the slowest analog corner, and 1.2 ns the
       fast corner's strobe and decision. The comparator's output buffer ends
       in an inverter, and t_dec already counts its delay, so only an inverter
       of moderate drive stands for it. Its delay into the cmp net (0.08 ns at
       the slow corner) is still added, a small pessimism.
   * - ``rst_n``
     - in
     - at most 2 ns to the synchroniser, no hold check
     - Reset release is asynchronous and meets the two-flop synchroniser.
   * - ``code[4:0]``
     - out
     - due 0.70 ns after the rising edge, 5 fF
     - 1.0 + δ - t_settle, so the DAC, the LO drive and the detector settle
       before the delayed strobe. Each bit drives one DAC inverter.
   * - ``done``
     - out
     - due 1.0 ns after the rising edge, 10 fF
     - It is read on a later rising edge outside the channel.

The comparator's result enters seven flops (``code[4:0]``, ``found_low`` and
``late``), each through one gate. ``rtl/sar.sv`` computes each flop's next
value for a high and for a low decision from registers only, and gives
synthesis the last gates itself (sg13g2_o21ai_1 for the code and
``found_low``, sg13g2_a21o_1 for ``late``) when ``SYNTHESIS`` is defined,
because ABC otherwise placed ``cmp`` three to five gates from the flops. In
simulation the same gates are written as expressions. A random comparison of
4 x 10^5 clocks against the register-transfer code without the gates gave no
mismatch.

Figures
-------

``sar_flow.tcl`` reads the detailed router's violation count from its metrics
(``logs/ihp-sg13g2/sar/base/5_2_route.json``). It then loads the final layout
(``6_final.odb``) and its extracted parasitics (``6_final.spef``) in one
OpenROAD session for each corner, with that corner's Liberty alone and
``flow/sar.sdc`` read again, and writes ``build/flow/timing_slow.rpt``,
``timing_typical.rpt`` and ``timing_fast.rpt``. The flow extracts the
parasitics once, with the platform's nominal rules, and every corner uses
them. A session stops if any driven net has no parasitics. The setup figure is
the worst max slack at the slow corner and the hold figure the worst min slack
at the fast corner, each covering every path group (register paths, ports,
recovery and removal). A missing report, a report of the wrong corner, or a
figure that is not one plain finite number stops the script with no figure
printed. The typical session is for the record only.

Each report also holds the clock plan's figures of its corner, and the script
writes them to ``build/flow/timing_record.txt``. ``tclsh flow/sar_flow.tcl
-record SLOW TYPICAL FAST`` prints the same table from reports already
written. ``tests/test_sar_flow.py`` checks both readings on the reports in
``tests/cases/sar_flow``.

The figures below come from one run of ``make -s sar-flow`` on this tree,
timed by ``/usr/bin/time``. They are routed and extracted (OpenROAD's own
extraction, nominal rules) at each Liberty corner. ``signoff sim
signoff/downconverter.toml sar_flow`` then ran the same command and gave the
same three figures and the same record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Status
   * - ``sar_flow.route_violations``
     - 0
     - 0
     - met
   * - ``sar_flow.setup_slack_ns``, slow corner
     - at least 0
     - 0.0002 ns
     - met
   * - ``sar_flow.hold_slack_ns``, fast corner
     - at least 0
     - 0.1145 ns
     - met

The clock plan's figures are in the next table. t_code is the edge at ``clk``
to the code at the pins (late, worst bit), L the clock tree from ``clk`` to the
flops (early as the minimum over the flops, late as the maximum), and t_in
``cmp`` to a flop's D plus that flop's setup (late, worst flop). t_in counts
from ``cmp``'s input delay, so it includes the 0.05 to 0.08 ns of the driving
inverter into the cmp net.

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - t_code
     - L, early
     - L, late
     - t_in
     - Flop pins that ``cmp`` reaches
   * - slow (1.08 V, 125 C)
     - 0.6998 ns
     - 0.3214 ns
     - 0.3646 ns
     - 0.4487 ns
     - 7
   * - typical (1.20 V, 25 C)
     - 0.4408 ns
     - 0.2020 ns
     - 0.2295 ns
     - 0.2730 ns
     - 7
   * - fast (1.32 V, -40 C)
     - 0.2936 ns
     - 0.1361 ns
     - 0.1549 ns
     - 0.1804 ns
     - 7

At the slow corner the code is due at 0.70 ns and arrives 0.2 ps before it,
through the tree (0.36 ns) and a sg13g2_dfrbpq_2 (0.34 ns) with nothing
between the flop and its pin. ``cmp`` arrives at 1.85 ns and the flops capture
it against 2.0 + L with 0.031 ns to spare, the worst being ``late`` through
its sg13g2_a21o_1. The two sides add to 0.031 ns, and that is the whole
margin of the loop at the SAR: moving the tree earlier or later only moves
the margin from one side to the other.

.. list-table::
   :header-rows: 1

   * - Record
     - Value
   * - Standard cells
     - 189 (21 flops, 40 repair buffers, 5 clock buffers), 2694 um2
   * - Fill cells
     - 1265
   * - Die
     - 121.7 um by 121.7 um, core 86.4 um by 83.2 um, 37.5 % of the core used
   * - Routing
     - 4480 um of wire, 1238 vias, 0 violations
   * - Time of one run
     - 270 CPU seconds (245 user, 25 system), 4 minutes 30 seconds

Attempts
--------

The first cut fired the comparator on the falling edge and asked for the code
0.9 ns before it. Its attempts all missed on the code pins: budgets from the
mean clock arrival (-0.25 ns), budgets from the ``clk`` port with buffered
ports (-0.699 ns), synthesis aimed at a shorter period (no change), and no
port buffers (-0.586 ns, 0.686 ns from the edge to the code). The clock plan
then moved the strobe and set the two port times above. The runs against it
are listed below, each a full ``make -s sar-flow`` on this tree.

.. list-table::
   :header-rows: 1

   * - Change
     - Setup slack, slow corner
     - Cause
   * - The clock plan's port times, ``cmp`` driven by sg13g2_buf_2, the
       register-transfer code as it was
     - -0.713 ns
     - ABC placed ``cmp`` five gates from ``code[1]`` (0.91 ns from the pin
       to D), and the code pins were 0.16 ns late through a placement buffer.
   * - The last gate of each of the seven flops given to synthesis, ``cmp``
       driven by sg13g2_inv_2
     - -0.138 ns
     - Every ``cmp`` path met (0.024 ns on ``late``). The timing-driven
       placement put a sg13g2_buf_8 between ``code[4]``'s flop and its pin
       (0.14 ns), 80 um away on the far edge.
   * - As above, the code pins isolated by one buffer to the logic and placed
       on the edge with ``cmp`` and ``clk`` (committed)
     - 0.0002 ns
     - Met. The code meets its due time by 0.2 ps and ``cmp`` its capture by
       0.031 ns.

More margin needs a faster gate on ``late`` (its sg13g2_a21o_1 costs
0.18 ns, an sg13g2_o21ai_1 0.12 ns), which would let the tree move earlier by
the same amount, or a later code due time or an earlier ``cmp`` from the
analog side.

Layout
------

``make sar-layout-png`` draws ``doc/sar_layout.png`` from the last run's
``6_final.gds``. The pins sit on the top and bottom edges, inside the
platform's power ring on TopMetal1 and TopMetal2, with ``clk``, ``cmp`` and
the code on the bottom edge.

.. image:: sar_layout.png
