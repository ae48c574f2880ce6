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

# write the figures first, then the paths behind them
file delete $report
set channel [open $report w]
puts $channel "corner $::env(SAR_CORNER)"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
