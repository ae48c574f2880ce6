SAR place and route
===================

The SAR logic (``rtl/sar.sv``) goes through the kit's stock OpenROAD flow on
sg13g2_stdcell. ``make sar-flow`` runs ``flow/sar_flow.tcl``, which empties
``build/flow``, runs the flow there from synthesis to the final layout, times
that layout at the slow and the fast corner in one OpenROAD session each and
prints three figures. The sign-off runs the same command as the bench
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
   * - ``flow/post_cts.tcl``
     - Timing repair once the clock tree is built
   * - ``flow/fill.tcl``
     - Fill cells placed before detailed routing
   * - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - Routing tracks on the cells' grid and the global router's layer adjustment
   * - ``flow/sta.tcl``
     - One corner's timing of the final layout, with only that corner's Liberty loaded
   * - ``flow/sar_flow.tcl``
     - Runs the flow and both timing sessions, then reads and prints the figures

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
   * - ``PLACE_PINS_ARGS``
     - pins on the top and bottom edges only
     - On the left and right edges the router spent minutes on one spacing
       violation beside the ring's via stacks.
   * - ``DONT_BUFFER_PORTS``
     - 1
     - The code flops drive their pins directly, since the code is due early.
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
every port budget counts from the clock edge at the port, and the clock is
propagated through the built tree to the registers.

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
     - arrives 1.0 ns after the rising edge, driven by sg13g2_nor2_1
     - The comparator fires on the falling edge, and its NOR latch drives the pin.
       The comparator's own decision time is not included.
   * - ``rst_n``
     - in
     - at most 2 ns to the synchroniser, no hold check
     - Reset release is asynchronous and meets the two-flop synchroniser.
   * - ``code[4:0]``
     - out
     - due 0.9 ns before the falling edge, 5 fF
     - The DAC, the LO drive and the detector settle in that time, and each bit
       drives one DAC inverter.
   * - ``done``
     - out
     - due 1.0 ns after the rising edge, 10 fF
     - It is read on a later rising edge outside the channel.

Figures
-------

``sar_flow.tcl`` reads the detailed router's violation count from its metrics
(``logs/ihp-sg13g2/sar/base/5_2_route.json``). It then loads the final layout
(``6_final.odb``) and its extracted parasitics (``6_final.spef``) in one
OpenROAD session for each corner, with that corner's Liberty alone and
``flow/sar.sdc`` read again, and writes ``build/flow/timing_slow.rpt`` and
``build/flow/timing_fast.rpt``. The flow extracts the parasitics once, with
the platform's nominal rules, and both corners use them. A session stops if
any driven net has no parasitics. The setup figure is the worst max slack at the slow corner and the
hold figure the worst min slack at the fast corner, each covering every path
group (register paths, ports, recovery and removal). A missing report, a
report of the wrong corner, or a figure that is not one plain finite number
stops the script with no figure printed. ``tests/test_sar_flow.py`` checks
this reading on the reports in ``tests/cases/sar_flow``.

The figures below come from one run of ``make -s sar-flow`` on the development
machine, timed by ``/usr/bin/time``. ``signoff sim signoff/downconverter.toml
sar_flow`` gave the same three figures.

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
     - -0.5864 ns
     - missed
   * - ``sar_flow.hold_slack_ns``, fast corner
     - at least 0
     - 0.1239 ns
     - met

.. list-table::
   :header-rows: 1

   * - Record
     - Value
   * - Standard cells
     - 145 (21 flops, 23 repair buffers, 5 clock buffers), 2201 um2
   * - Fill cells
     - 1079
   * - Die
     - 115.3 um by 115.3 um, core 77.6 um by 77.6 um, 37 % of the core used
   * - Routing
     - 3267 um of wire, 905 vias, 0 violations
   * - Time of one run
     - 215 CPU seconds (190 user, 25 system), 3 minutes 34 seconds

Every register path meets setup at the slow corner. The worst is 0.011 ns,
from ``cmp`` to ``code[3]``. The code pins miss. The SAR's clock tree and
the flop take 0.686 ns at the slow corner from the edge at ``clk`` to the
code at its pins, against the 0.1 ns that the 0.9 ns budget leaves. No corner
of the library meets that budget.

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Clock tree
     - Edge at ``clk`` to code at the pins
     - Slack of the code pins
   * - slow (1.08 V, 125 C)
     - 0.356 ns
     - 0.686 ns
     - -0.586 ns
   * - typical (1.20 V, 25 C)
     - 0.224 ns
     - 0.432 ns
     - -0.332 ns
   * - fast (1.32 V, -40 C)
     - 0.151 ns
     - 0.288 ns
     - -0.188 ns

The 0.9 ns is what the analog loop needs. The settle bench at ss_hot, with
its code step moved later than the 20 ps after the edge that the SAR's
bridges give, left this residue on the hold node 0.1 ns before the falling
edge, against the specification's 0.5 mV.

.. list-table::
   :header-rows: 1

   * - Step before the falling edge
     - Residue at ss_hot
   * - 0.98 ns (the bench as committed, the datasheet's figure)
     - 0.006 mV
   * - 0.78 ns
     - 1.30 mV
   * - 0.68 ns
     - 3.41 mV
   * - 0.58 ns
     - 8.21 mV
   * - 0.38 ns
     - 32.75 mV

With the code arriving 0.69 ns after the edge, the loop has about 0.31 ns,
which leaves more than the 32.75 mV of the last row. The flow can't close
this, since the flop alone takes 0.33 ns at the slow corner, and the row
sar_setup_slack stays open until the clocking of the comparator, the DAC and
the SAR is planned with the SAR's real delay.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Setup slack, slow corner
     - Cause
   * - Port budgets from the mean clock arrival at the registers, code due
       0.5 ns before the falling edge, ports buffered
     - -0.25 ns
     - This counts ``cmp`` from the SAR's tree, 0.36 ns later than the
       comparator fires, so the path from ``cmp`` to the code flops missed. The
       code pins met their budget only because the same 0.36 ns was left out.
   * - Budgets from the ``clk`` port, code due 0.9 ns before the falling edge,
       ports buffered
     - -0.699 ns
     - The output buffer adds 0.11 ns to the code.
   * - Synthesis aimed at 1.0 ns and 0.7 ns in place of 2 ns
     - no change
     - ABC gave the same netlist, since it sees no late input.
   * - As above with no port buffers (committed)
     - -0.586 ns
     - The clock tree and the flop's clock-to-output remain.

Layout
------

``make sar-layout-png`` draws ``doc/sar_layout.png`` from the last run's
``6_final.gds``. The pins sit on the top and bottom edges, inside the
platform's power ring on TopMetal1 and TopMetal2.

.. image:: sar_layout.png
