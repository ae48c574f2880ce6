#!/usr/bin/env tclsh
# Conversion gain per tone

package require cmdline

set options {
    {data.arg   ""    "two-column files of time and differential output voltage"}
    {from.arg   ""    "window start, s"}
    {span.arg   1e-9  "window length, s"}
    {rf.arg     ""    "RF tones, Hz"}
    {lo.arg     65e9  "LO frequency, Hz; 0 reads each tone at its own frequency"}
    {source.arg -50   "available power per tone, dBm"}
    {load.arg   100   "differential IF load, ohm"}
    {lowest.arg gain_min_db "name of the lowest gain over the tones"}
}
set usage "tones.tcl -data FILE -from T -rf {F ...} ?options?"

source [file join [file dirname [info script]] waveform.tcl]

# read options
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} message]} {
    fail $message
}
foreach key {data from rf} {
    if {$opt($key) eq ""} {fail "-$key is required"}
}
foreach key {from span lo source load} {
    if {![string is double -strict $opt($key)]} {fail "-$key is not a number: $opt($key)"}
}
if {$opt(span) <= 0 || $opt(load) <= 0} {fail "-span and -load must be positive"}
if {[llength $opt(rf)] < 1} {fail "no RF tone given"}
foreach frequency $opt(rf) {
    if {![string is double -strict $frequency] || $frequency <= 0} {fail "bad RF tone: $frequency"}
}

# gain of each tone in each record
# With more than one record, each figure carries its record's name, and the
# lowest gain and the ripple are taken over every record.
set start $opt(from)
set stop [expr {$opt(from) + $opt(span)}]
set gains {}
foreach path $opt(data) {
    lassign [read_window $path $start $stop] times values
    set prefix ""
    if {[llength $opt(data)] > 1} {
        set prefix "[regsub -all {\W} [file rootname [file tail $path]] _]_"
    }
    foreach frequency $opt(rf) {
        set intermediate [expr {abs($frequency - $opt(lo))}]
        set peak [amplitude $intermediate $times $values $start $stop]
        if {$peak <= 0} {fail "no output at [expr {$intermediate / 1e9}] GHz in $path"}
        set gain [gain_db $peak $opt(load) $opt(source)]
        lappend gains $gain
        puts [format "%sgain_%s_db = %.4f" $prefix [expr {round($frequency / 1e9)}] $gain]
    }
}

# band figures
set lowest [tcl::mathfunc::min {*}$gains]
set highest [tcl::mathfunc::max {*}$gains]
if {![regexp {^[A-Za-z_]\w*$} $opt(lowest)]} {fail "-lowest is not a figure name: $opt(lowest)"}
puts [format "%s = %.4f" $opt(lowest) $lowest]
puts [format "ripple_db = %.4f" [expr {$highest - $lowest}]]
