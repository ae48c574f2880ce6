#!/usr/bin/env tclsh
# SAR through the stock OpenROAD flow

# tclsh flow/sar_flow.tcl runs the flow in build/flow and prints the figures, and with
# -read ROUTE SLOW FAST it prints them from reports already written.

# stop with a message and no figure
proc fail {message} {
    puts stderr "sar_flow: $message"
    exit 1
}

# accept a plain finite number only
proc finite {value} {
    if {![string is double -strict $value]} {return 0}
    return [expr {![string match -nocase *inf* $value] && ![string match -nocase *nan* $value]}]
}

# read a whole report, or stop naming it
proc slurp {path what} {
    if {[catch {open $path} channel]} {
        fail "no $what at $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# detailed-route violations of the final route, from the router's metrics
proc route_violations {path} {
    set text [slurp $path "route metrics"]
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\}\s]*)} $text]
    if {[llength $found] != 2 || ![string is digit -strict [lindex $found 1]]} {
        fail "$path has no single detailed-route violation count"
    }
    return [lindex $found 1]
}

# one worst slack, max (setup) or min (hold), from one corner's timing report
proc worst_slack {path corner side} {
    set text [slurp $path "$corner timing report"]
    if {![regexp -line {^corner (\S+)$} $text -> named] || $named ne $corner} {
        fail "$path is not the $corner corner's report"
    }
    set found [regexp -all -line -inline "^worst slack $side (\\S*)\$" $text]
    if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
        fail "$path has no single worst $side slack"
    }
    return [lindex $found 1]
}

# print the three figures once all of them are read
proc report {route slow fast} {
    set violations [route_violations $route]
    set setup [worst_slack $slow slow max]
    set hold [worst_slack $fast fast min]
    puts "route_violations = $violations"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
}

# read existing reports only
if {[lindex $argv 0] eq "-read"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: sar_flow.tcl \[-read ROUTE_METRICS SLOW_REPORT FAST_REPORT\]"
        exit 1
    }
    report {*}[lrange $argv 1 end]
    exit 0
}
if {[llength $argv] != 0} {
    puts stderr "usage: sar_flow.tcl \[-read ROUTE_METRICS SLOW_REPORT FAST_REPORT\]"
    exit 1
}
if {![info exists ::env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set, so the stock flow can't be found"
}

# paths
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set flow_make [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work FLOW_HOME=$::env(FLOW_HOME)]
set results [file join $work results ihp-sg13g2 sar base]
set logs [file join $work logs ihp-sg13g2 sar base]

# Variables of a calling make would reach the flow's own make through MAKEFLAGS.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}

# start from an empty folder, so that no earlier result is read
file delete -force $work
file mkdir $work

# run the flow to the final layout
set log [file join $work flow.log]
if {[catch {exec {*}$flow_make >& $log}]} {
    fail "the flow stopped, see $log"
}

# time the final layout at each corner alone, with that corner's Liberty only
foreach corner {slow fast} {
    set name [string toupper $corner]_LIB_FILES
    if {[catch {exec {*}$flow_make print-$name 2>@1} printed]
        || ![regexp -line "^$name: (\\S+)\$" $printed -> liberty]} {
        fail "the flow names no single Liberty file for the $corner corner"
    }
    set ::env(SAR_RESULTS) $results
    set ::env(SAR_CORNER) $corner
    set ::env(SAR_LIBERTY) $liberty
    set ::env(SAR_SDC) [file join $root flow sar.sdc]
    set ::env(SAR_REPORT) [file join $work timing_$corner.rpt]
    set log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit [file join $root flow sta.tcl] >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
}

# read and print the figures
report [file join $logs 5_2_route.json] [file join $work timing_slow.rpt] [file join $work timing_fast.rpt]
