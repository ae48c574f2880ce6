#!/usr/bin/env tclsh
# Input 1 dB compression from a stepped-level record

package require cmdline

set options {
    {data.arg   ""    "two-column file of time and differential IF voltage"}
    {levels.arg ""    "available RF power of each step, dBm, rising"}
    {step.arg   1.5e-9 "length of each step, s"}
    {span.arg   1e-9  "window at the end of each step, s"}
    {rf.arg     82e9  "RF tone, Hz"}
    {lo.arg     65e9  "LO frequency, Hz"}
    {load.arg   100   "differential IF load, ohm"}
}
set usage "p1db.tcl -data FILE -levels {P ...} ?options?"

source [file join [file dirname [info script]] waveform.tcl]

# read options
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} message]} {
    fail $message
}
foreach key {data levels} {
    if {$opt($key) eq ""} {fail "-$key is required"}
}
foreach key {step span rf lo load} {
    if {![string is double -strict $opt($key)] || $opt($key) <= 0} {fail "-$key is not a positive number: $opt($key)"}
}
if {$opt(span) > $opt(step)} {fail "-span is longer than -step"}
if {[llength $opt(levels)] < 2} {fail "at least two levels are needed"}
set previous -Inf
foreach level $opt(levels) {
    if {![string is double -strict $level] || $level <= $previous} {fail "levels must be numbers that rise: $opt(levels)"}
    set previous $level
}

# gain at each level
lassign [read_record $opt(data)] times values
set intermediate [expr {abs($opt(rf) - $opt(lo))}]
set gains {}
set index 0
foreach level $opt(levels) {
    incr index
    set stop [expr {$index * $opt(step)}]
    set start [expr {$stop - $opt(span)}]
    check_window $opt(data) $times $start $stop
    set gain [gain_db [amplitude $intermediate $times $values $start $stop] $opt(load) $level]
    if {$gain == -Inf} {fail "no IF at step $index"}
    puts [format "step %d: %.2f dBm in, gain %.3f dB" $index $level $gain]
    lappend gains $gain
}

# first crossing of 1 dB below the small-signal gain
set small [lindex $gains 0]
set found ""
for {set index 1} {$index < [llength $gains]} {incr index} {
    set compression [expr {$small - [lindex $gains $index]}]
    if {$compression >= 1.0} {
        set lowLevel [lindex $opt(levels) [expr {$index - 1}]]
        set highLevel [lindex $opt(levels) $index]
        set lowCompression [expr {$small - [lindex $gains [expr {$index - 1}]]}]
        set found [expr {$lowLevel + (1.0 - $lowCompression) * ($highLevel - $lowLevel) / ($compression - $lowCompression)}]
        break
    }
}
if {$found eq ""} {fail "no 1 dB compression up to [lindex $opt(levels) end] dBm"}
puts [format "gain_small_db = %.4f" $small]
puts [format "input_p1db_dbm = %.4f" $found]
