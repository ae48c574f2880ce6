# Worst slack of the routed SAR at one corner

# inputs from the calling script
foreach name {SAR_RESULTS SAR_CORNER SAR_LIBERTY SAR_SDC SAR_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(SAR_RESULTS)
set report $::env(SAR_REPORT)

# load the final layout with this corner's Liberty alone
read_db $results/6_final.odb
read_liberty $::env(SAR_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
read_spef $results/6_final.spef

# stop unless every driven net carries extracted parasitics
# The clock tree's dummy loads drive no net and are listed as unannotated.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> name]} continue
    set pin [sta::find_pin $name]
    if {$pin eq "NULL" || $pin eq "" || [$pin net] ne "NULL"} {
        puts stderr "sta.tcl: $name drives a net with no extracted parasitics"
        exit 1
    }
}

# write the slacks first
file delete $report
set channel [open $report w]
puts $channel "corner $::env(SAR_CORNER)"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# ns from the timer's seconds
proc in_ns {seconds} {
    return [format %.4f [sta::time_sta_ui $seconds]]
}

# clock tree latency to the flops, early from setup checks and late from hold checks
set early {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    if {[$path_end is_check]} {lappend early [$path_end target_clk_delay]}
}
set late {}
foreach path_end [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1] {
    if {[$path_end is_check]} {lappend late [$path_end target_clk_delay]}
}

# edge at clk to code at the pins, late
set code {}
foreach path_end [find_timing_paths -path_delay max -to [get_ports code*] -group_path_count 100 -endpoint_path_count 1] {
    lappend code [$path_end data_arrival_time]
}

# cmp to a flop's D with its setup, counted from cmp's input delay
set cmp_input [sta::time_ui_sta $::cmp_arrival]
set cmp_path {}
set cmp_pins 0
foreach path_end [find_timing_paths -path_delay max -from [get_ports cmp] -group_path_count 100 -endpoint_path_count 1] {
    if {![$path_end is_check]} continue
    lappend cmp_path [expr {[$path_end data_arrival_time] - $cmp_input + [$path_end margin]}]
    incr cmp_pins
}

# stop unless every clock plan figure has paths
foreach {name values} [list early $early late $late code $code cmp $cmp_path] {
    if {[llength $values] == 0} {
        puts stderr "sta.tcl: no paths for the $name figure"
        exit 1
    }
}

# add the clock plan figures
set channel [open $report a]
puts $channel "clock latency early [in_ns [tcl::mathfunc::min {*}$early]]"
puts $channel "clock latency late [in_ns [tcl::mathfunc::max {*}$late]]"
puts $channel "code delay late [in_ns [tcl::mathfunc::max {*}$code]]"
puts $channel "cmp path late [in_ns [tcl::mathfunc::max {*}$cmp_path]]"
puts $channel "cmp pins $cmp_pins"
close $channel

# then the paths behind them
check_setup -verbose >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay max -from [get_ports cmp] -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay max -to [get_ports code*] -format full_clock_expanded -digits 4 >> $report
