#!/usr/bin/env tclsh
# SAR through the stock OpenROAD flow

# tclsh flow/sar_flow.tcl runs the flow in build/flow and prints the figures, with
# -read ROUTE SLOW FAST it prints them from reports already written, and with
# -record SLOW TYPICAL FAST it prints the clock plan's figures of each corner.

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

# one clock plan figure from a corner's report, in ns or as a count
proc record_figure {text path name} {
    set found [regexp -all -line -inline "^$name (\\S*)\$" $text]
    if {[llength $found] != 2 || ![finite [lindex $found 1]]} {
        fail "$path has no single $name"
    }
    return [lindex $found 1]
}

# clock plan figures of each corner, printed once all of them are read
proc record {slow typical fast} {
    set names {{code delay late} {clock latency early} {clock latency late} {cmp path late} {cmp pins}}
    set rows {}
    foreach corner {slow typical fast} path [list $slow $typical $fast] {
        set text [slurp $path "$corner timing report"]
        if {![regexp -line {^corner (\S+)$} $text -> named] || $named ne $corner} {
            fail "$path is not the $corner corner's report"
        }
        set row [list $corner]
        foreach name $names {
            lappend row [record_figure $text $path $name]
        }
        if {![string is digit -strict [lindex $row end]]} {
            fail "$path has no single cmp pins"
        }
        lappend rows $row
    }
    set lines [list "corner t_code_ns L_early_ns L_late_ns t_in_ns cmp_pins"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    return [join $lines "\n"]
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
set usage "usage: sar_flow.tcl \[-read ROUTE_METRICS SLOW_REPORT FAST_REPORT | -record SLOW_REPORT TYPICAL_REPORT FAST_REPORT\]"
if {[lindex $argv 0] in {-read -record}} {
    if {[llength $argv] != 4} {
        puts stderr $usage
        exit 1
    }
    if {[lindex $argv 0] eq "-read"} {
        report {*}[lrange $argv 1 end]
    } else {
        puts [record {*}[lrange $argv 1 end]]
    }
    exit 0
}
if {[llength $argv] != 0} {
    puts stderr $usage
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
# The typical corner is timed for the clock plan's record only.
foreach corner {slow typical fast} name {SLOW_LIB_FILES TYP_LIB_FILES FAST_LIB_FILES} {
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

# write the clock plan's record, then read and print the figures
set timing [lmap corner {slow typical fast} {file join $work timing_$corner.rpt}]
set channel [open [file join $work timing_record.txt] w]
puts $channel [record {*}$timing]
close $channel
report [file join $logs 5_2_route.json] [lindex $timing 0] [lindex $timing 2]
