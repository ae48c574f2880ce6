#!/usr/bin/env tclsh
# HBT headroom from an operating point

package require cmdline

set options {
    {log.arg   ""    "ngspice log holding the output of 'show q : vbe vbc'"}
    {table.arg ""    "file for the per-device table"}
    {on.arg    0.5   "V_BE above which a device counts as conducting, V"}
}
set usage "headroom.tcl -log FILE ?-table FILE? ?-on V?"

proc fail {message} {
    puts stderr "headroom: $message"
    exit 1
}

if {[catch {array set opt [cmdline::getoptions argv $options $usage]} message]} {
    fail $message
}
if {$opt(log) eq ""} {fail "-log is required"}
if {![string is double -strict $opt(on)]} {fail "-on is not a number: $opt(on)"}

# collect the VBIC blocks of the log
# Each block names up to three devices, then one row for each quantity. Long
# names are cut to the column width, so devices are kept by position.
if {[catch {open $opt(log)} channel]} {fail "cannot read $opt(log)"}
set rows {}
set inside 0
set number 0
proc close_block {} {
    upvar names names block block rows rows
    if {![info exists names] || [llength $names] == 0} return
    foreach quantity {vbe vbc} {
        if {![dict exists $block $quantity]} {fail "devices [lindex $names 0] and on have no $quantity"}
    }
    foreach name $names vbe [dict get $block vbe] vbc [dict get $block vbc] {
        lappend rows [list $name $vbe $vbc [expr {$vbe - $vbc}]]
    }
    set names {}
}
while {[gets $channel line] >= 0} {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[string match "*VBIC: Vertical Bipolar*" $line]} {
        close_block
        set inside 1
        set names {}
        set block {}
        continue
    }
    if {!$inside} continue
    switch -- [lindex $words 0] {
        device {
            set names [lrange $words 1 end]
        }
        model {}
        vbe - vbc {
            set quantity [lindex $words 0]
            set values [lrange $words 1 end]
            if {[llength $values] != [llength $names]} {
                close $channel
                fail "line $number of $opt(log) has [llength $values] values for [llength $names] devices"
            }
            foreach name $names value $values {
                if {![string is double -strict $value]} {
                    close $channel
                    fail "line $number of $opt(log): $quantity of $name is not a number: $value"
                }
            }
            dict set block $quantity $values
        }
        default {
            close_block
            set inside 0
        }
    }
}
close_block
close $channel
if {[llength $rows] == 0} {fail "no VBIC operating point in $opt(log)"}

# write the table
if {$opt(table) ne ""} {
    set out [open $opt(table) w]
    puts $out [format "%-40s %9s %9s %9s" device vbe_v vbc_v vce_v]
    foreach row [lsort -index 3 -real -decreasing $rows] {
        puts $out [format "%-40s %9.3f %9.3f %9.3f" {*}$row]
    }
    close $out
}

# band figures
# V_CE of a device that is off says nothing about saturation, so the lowest
# V_CE is taken over conducting devices only; the highest over all of them.
set highest -Inf
set lowest Inf
set conducting 0
foreach row $rows {
    lassign $row name vbe vbc vce
    set highest [expr {max($highest, $vce)}]
    if {$vbe >= $opt(on)} {
        incr conducting
        set lowest [expr {min($lowest, $vce)}]
    }
}
if {$conducting == 0} {fail "no device conducts in $opt(log)"}
puts [format "hbt_count = %d" [llength $rows]]
puts [format "hbt_conducting = %d" $conducting]
puts [format "vce_max_v = %.4f" $highest]
puts [format "vce_min_v = %.4f" $lowest]
