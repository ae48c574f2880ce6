# SAR timing constraints

# clock plan, from the rising edge of clk at the SAR's port
# cmp valid at the slowest analog corner, 1.0 + delta + t_dec
set cmp_arrival 1.85
# earliest cmp change, the fast corner's strobe and decision
set cmp_earliest 1.2
# code due at the DAC, 1.0 + delta - t_settle
set code_due 0.70

# 500 MHz clock from the clock buffer
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads outside the SAR
# The comparator drives cmp through an output buffer of its own, whose delay t_dec already
# counts, so only its last inverter stands here, for the slew and the load it sees.
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_load 0.005 [get_ports code*]
set_load 0.010 [get_ports done]

# time the ports through the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The comparator takes its clock beside the SAR's clk port, not after the SAR's tree, so
# port budgets count from the clock at the port.
set_input_delay -clock clk -max $cmp_arrival [get_ports cmp]
set_input_delay -clock clk -min $cmp_earliest [get_ports cmp]

# code settles through the DAC, LO drive and detector before the delayed strobe
set_output_delay -clock clk -max [expr {$clk_period - $code_due}] [get_ports code*]
set_output_delay -clock clk -min 0.0 [get_ports code*]

# done is read on a later rising edge outside the channel, and half a period covers its wire.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports done]
set_output_delay -clock clk -min 0.0 [get_ports done]

# Reset release is asynchronous and meets the two-flop synchroniser, so it keeps a
# one-period bound and no hold check.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
