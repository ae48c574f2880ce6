# Waveform record and tone amplitude

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# read a record of time and value
# Lines that are not two numbers fail, except one header line of names.
proc read_record {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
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
            fail "line $number of $path is not a time and a value: $line"
        }
        lassign $words time value
        if {$time <= $previous} {
            close $channel
            fail "time goes backwards at line $number of $path"
        }
        set previous $time
        lappend times $time
        lappend values $value
    }
    close $channel
    return [list $times $values]
}

# check that a record covers a window
# A millionth of the window is allowed at either end for rounding of the times.
proc check_window {path times start stop} {
    set slack [expr {1e-6 * ($stop - $start)}]
    if {[llength $times] < 2 || [lindex $times 0] > $start + $slack || [lindex $times end] < $stop - $slack} {
        fail "$path does not cover the window $start to $stop s"
    }
}

# read a record that must cover a window, as {times values}
proc read_window {path start stop} {
    lassign [read_record $path] times values
    check_window $path $times $start $stop
    return [list $times $values]
}

# complex peak amplitude of one frequency over a window
# Trapezoids on the simulator's own time points, clipped to the window edges,
# so a non-uniform step needs no resampling. The record is read as
# re cos(wt) - im sin(wt), so two records' phasors compare in phase.
proc phasor {frequency times values start stop} {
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
    return [list [expr {2.0 / $span * $cosine}] [expr {-2.0 / $span * $sine}]]
}

# amplitude of one frequency over a window
proc amplitude {frequency times values start stop} {
    lassign [phasor $frequency $times $values $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# gain in dB of a peak amplitude into a load, against an available power in dBm
proc gain_db {peak load source} {
    if {$peak <= 0} {return -Inf}
    return [expr {10.0 * log10($peak * $peak / (2.0 * $load) / 1e-3) - $source}]
}
