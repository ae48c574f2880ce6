* Routed SAR timing at the paired Liberty corner

* The logic supply names the pairing: ss_hot and ss_cold run the slow Liberty,
* tt the typical one and ff_cold the fast one. Figures are from make sar-flow
* (doc/sar_flow.rst): the clock edge at the SAR's clk port to the code at its pins
* (late), the clock tree to the flops (early), and cmp through the input gates to
* a flop's D with its setup (late).
.param sar_liberty = {vdd_logic < 1.17 ? 0 : vdd_logic > 1.23 ? 2 : 1}
.param sar_code_delay = {sar_liberty == 0 ? 0.700n : sar_liberty == 1 ? 0.441n : 0.294n}
.param sar_tree_early = {sar_liberty == 0 ? 0.321n : sar_liberty == 1 ? 0.202n : 0.136n}
.param sar_cmp_path = {sar_liberty == 0 ? 0.449n : sar_liberty == 1 ? 0.273n : 0.180n}

* The SAR samples cmp this long after the edge at its port, before the edge when negative.
.param sar_cmp_sample = {sar_tree_early - sar_cmp_path}

* The clock plan's contract with the routed SAR, as flow/sar.sdc constrains it: the code
* is due this long after the rising edge, and cmp arrives by this time.
.param sar_code_due = 0.70n
.param sar_cmp_arrival = 1.85n
