#!/usr/bin/env tclsh
# Conversion gain per tone

package require cmdline

set options {
    {data.arg   ""    "two-column file of time and differential IF voltage"}
    {from.arg   ""    "window start, s"}
    {span.arg   1e-9  "window length, s"}
    {rf.arg     ""    "RF tones, Hz"}
    {lo.arg     65e9  "LO frequency, Hz"}
    {source.arg -50   "available power per tone, dBm"}
    {load.arg   100   "differential IF load, ohm"}
}
set usage "tones.tcl -data FILE -from T -rf {F ...} ?options?"

proc fail {message} {
    puts stderr "tones: $message"
    exit 1
}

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

# read samples inside the window
# Lines that are not two numbers fail, except one header line of names.
if {[catch {open $opt(data)} channel]} {fail "cannot read $opt(data)"}
set start $opt(from)
set stop [expr {$opt(from) + $opt(span)}]
set times {}
set values {}
set number 0
set previous -Inf
while {[gets $channel line] >= 0} {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
        if {$number == 1 && ![string is double -strict [lindex $words 0]]} continue
        close $channel
        fail "line $number of $opt(data) is not a time and a value: $line"
    }
    lassign $words time value
    if {$time <= $previous} {
        close $channel
        fail "time goes backwards at line $number of $opt(data)"
    }
    set previous $time
    lappend times $time
    lappend values $value
}
close $channel
if {[llength $times] < 2 || [lindex $times 0] > $start || [lindex $times end] < $stop} {
    fail "$opt(data) does not cover the window $start to $stop s"
}

# amplitude of one frequency over the window
# Trapezoids on the simulator's own time points, clipped to the window edges,
# so a non-uniform step needs no resampling.
proc amplitude {frequency times values start stop} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set left [lindex $times [expr {$index - 1}]]
        set right [lindex $times $index]
        if {$right <= $start || $left >= $stop} continue
        set leftValue [lindex $values [expr {$index - 1}]]
        set rightValue [lindex $values $index]
        set slope [expr {($rightValue - $leftValue) / ($right - $left)}]
        set from [expr {max($left, $start)}]
        set to [expr {min($right, $stop)}]
        set fromValue [expr {$leftValue + $slope * ($from - $left)}]
        set toValue [expr {$leftValue + $slope * ($to - $left)}]
        set width [expr {$to - $from}]
        set cosine [expr {$cosine + 0.5 * $width * ($fromValue * cos($omega * $from) + $toValue * cos($omega * $to))}]
        set sine [expr {$sine + 0.5 * $width * ($fromValue * sin($omega * $from) + $toValue * sin($omega * $to))}]
    }
    set span [expr {$stop - $start}]
    return [expr {2.0 / $span * hypot($cosine, $sine)}]
}

# gain of each tone
set gains {}
foreach frequency $opt(rf) {
    set intermediate [expr {abs($frequency - $opt(lo))}]
    set peak [amplitude $intermediate $times $values $start $stop]
    if {$peak <= 0} {fail "no IF at [expr {$intermediate / 1e9}] GHz"}
    set power [expr {10.0 * log10($peak * $peak / (2.0 * $opt(load)) / 1e-3)}]
    set gain [expr {$power - $opt(source)}]
    lappend gains $gain
    puts [format "gain_%s_db = %.4f" [expr {round($frequency / 1e9)}] $gain]
}

# band figures
set lowest [tcl::mathfunc::min {*}$gains]
set highest [tcl::mathfunc::max {*}$gains]
puts [format "gain_min_db = %.4f" $lowest]
puts [format "ripple_db = %.4f" [expr {$highest - $lowest}]]
