#!/usr/bin/env tclsh
# SAR bench around the channel model

source [file join [file dirname [info script]] model_lib.tcl]

set bench build/model/sar_bench.vvp
lassign [model_run $bench] work corner

# model parameters from this corner's block runs
# The bench reads no IF figure, so the gains are not measured.
set parameters [file join $work sar_bench.params]
set values [trim_parameters $work $corner $parameters]

# cases around the model
set found [run_trim $bench $parameters [file join $work sar_bench.log]]
set checks [figure $found checks "the SAR bench"]
set failures [figure $found failures "the SAR bench"]
if {$checks < 1} {fail "the SAR bench made no check"}
puts [format "checks = %d" [expr {int($checks)}]]
puts [format "failures = %d" [expr {int($failures)}]]
foreach name {settle_tau_ns strobe_delay_ns code_delay_ns} {
    puts [format "param_%s = %.5g" $name [dict get $values $name]]
}
