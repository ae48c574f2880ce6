#!/usr/bin/env tclsh
# Solver setting against a reference

package require cmdline

source [file join [file dirname [info script]] .. benches model_lib.tcl]

set options {
    {runs.arg    ""                         "a sign-off run's folder of one bench (spec/BENCH)"}
    {options.arg "method=gear reltol=1e-5"  "the reference's solver options"}
    {out.arg     ""                         "folder for the reference runs"}
    {table.arg   ""                         "reStructuredText table to write"}
    {pick.arg    "near_trip_mv"             "per corner, rerun the sample with the least of this figure; 'all' reruns every run"}
    {post.arg    ""                         "command run after each reference, in its folder, as the bench's post"}
    {jobs.arg    2                          "reference runs at once"}
    {reuse                                  "compare with references already run in -out, running none"}
    {figures.arg ""                         "compare only these figures, by name"}
}
set usage "solver_study.tcl -runs DIR -out DIR -table FILE ?options?"

# the corner of a run folder, tt or tt_sample_3
proc corner_of {folder} {
    set name [file tail $folder]
    if {[regexp {^(.+)_sample_(\d+)$} $name -> corner sample]} {return [list $corner $sample]}
    return [list $name 0]
}

# the runs to repeat, one a corner at the least figure, or all of them
proc pick_runs {folders figureName} {
    set chosen [dict create]
    foreach folder [lsort $folders] {
        lassign [corner_of $folder] corner sample
        if {$figureName eq "all"} {
            dict set chosen "$corner $sample" $folder
            continue
        }
        set value [figure [read_figures [file join $folder run.log]] $figureName $folder]
        if {![dict exists $chosen $corner] || $value < [lindex [dict get $chosen $corner] 1]} {
            dict set chosen $corner [list $folder $value]
        }
    }
    set runs {}
    dict for {key entry} $chosen {
        lappend runs [lindex $entry 0]
    }
    return $runs
}

# the deck with its solver line replaced by the reference's
proc reference_deck {text options} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines {^\s*option\s+.*method\s*=}]
    if {[llength $found] != 1} {
        fail "the deck has [llength $found] solver option lines in its control section, one wanted"
    }
    set index [lindex $found 0]
    return [join [lreplace $lines $index $index "option $options"] \n]
}

# figures the two runs share, with their differences
# A figure in dB is compared in dB, any other as a fraction of the reference.
proc compare {setting reference} {
    set rows {}
    foreach name [lsort [dict keys $reference]] {
        if {![dict exists $setting $name]} continue
        set a [dict get $setting $name]
        set b [dict get $reference $name]
        if {![finite $a] || ![finite $b]} continue
        if {[string match *_db $name]} {
            lappend rows [list $name $a $b [format "%+.3f dB" [expr {double($a) - $b}]] [expr {abs($a - $b) <= 0.1}]]
        } elseif {$b != 0} {
            set fraction [expr {(double($a) - $b) / abs($b)}]
            lappend rows [list $name $a $b [format "%+.2f %%" [expr {100 * $fraction}]] [expr {abs($fraction) <= 0.01}]]
        } else {
            lappend rows [list $name $a $b "reference 0" [expr {$a == 0}]]
        }
    }
    return $rows
}

# a solver stop or an error voids a run
proc run_failed {log} {
    if {[catch {open $log} channel]} {return "no log"}
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small|\merror\M|aborted} $line]} {return [string trim $line]}
    }
    return ""
}

# user and system seconds from /usr/bin/time's file
proc cpu_seconds {path} {
    if {[catch {open $path} channel]} {fail "no CPU time at $path"}
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {(\S+)\s+(\S+)$} $text -> user system] || ![finite $user] || ![finite $system]} {
        fail "unreadable CPU time in $path: $text"
    }
    return [expr {$user + $system}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "solver_study.tcl"} {
    if {[catch {array set opt [cmdline::getoptions argv $options $usage]} message]} {fail $message}
    foreach key {runs out table} {
        if {$opt($key) eq ""} {fail "-$key is required"}
    }
    if {![string is integer -strict $opt(jobs)] || $opt(jobs) < 1} {fail "-jobs must be a whole number"}
    set folders [glob -nocomplain -type d [file join $opt(runs) *]]
    if {[llength $folders] == 0} {fail "no run folders in $opt(runs)"}
    set runs [pick_runs $folders $opt(pick)]

    # the simulator's start-up file that the sign-off run wrote, which loads the kit's device models
    set init [file join [file dirname [file dirname [file normalize $opt(runs)]]] spice .spiceinit]
    if {![file readable $init]} {fail "no simulator start-up file at $init"}

    set targets {}
    foreach folder $runs {
        lappend targets [file normalize [file join $opt(out) [file tail $folder]]]
    }
    if {$opt(reuse)} {
        foreach target $targets {
            if {![file exists [file join $target run.log]]} {fail "no reference run in $target to reuse"}
        }
    } else {
        # copy each chosen run with the reference's solver line
        file mkdir $opt(out)
        foreach folder $runs {
            set target [file normalize [file join $opt(out) [file tail $folder]]]
            file delete -force $target
            file mkdir $target
            # every input of the run (cells, includes, the SAR's compiled RTL), none of its outputs
            foreach path [glob -nocomplain -type f [file join $folder *]] {
                set name [file tail $path]
                if {[string match run.* $name] || [string match *.txt $name]} continue
                file copy $path $target
            }
            file copy $init $target
            set channel [open [file join $folder run.sp]]
            set text [read $channel]
            close $channel
            set channel [open [file join $target run.sp] w]
            puts -nonewline $channel [reference_deck $text $opt(options)]
            close $channel
            puts "reference of [file tail $folder] in $target"
        }

        # run them, a few at a time
        set script {cd "$1" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b run.sp > run.log 2>&1 || true}
        exec sh -c "printf '%s\\n' \"\$@\" | xargs -P $opt(jobs) -I DIR sh -c '$script' sh DIR" sh {*}$targets
    }

    # compare with the bench's own runs
    set lines [list \
        ".. Generated by scripts/solver_study.tcl from $opt(runs)." \
        ".. Do not edit by hand; make solver-study writes it again." \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - Run" \
        "     - Figure" \
        "     - Bench setting" \
        "     - Reference ($opt(options))" \
        "     - Difference" \
        "     - Within 1 % or 0.1 dB"]
    set misses 0
    foreach folder $runs target $targets {
        set name [file tail $folder]
        set stop [run_failed [file join $target run.log]]
        if {$stop ne ""} {
            incr misses
            lappend lines "   * - $name" "     - reference stopped" "     -" "     - $stop" "     -" "     - no"
            puts "$name: the reference stopped: $stop"
            continue
        }
        if {$opt(post) ne "" && !$opt(reuse)} {
            set ::env(SIGNOFF_DIR) $target
            if {[catch {exec sh -c "$opt(post) >> '[file join $target run.log]' 2>&1"} message]} {
                fail "the post command failed in $target: $message"
            }
        }
        set cpu [cpu_seconds [file join $target cpu.txt]]
        # a bench's post command writes its figures to post.log beside the simulator's log
        set setting [read_figures [file join $folder run.log]]
        if {[file exists [file join $folder post.log]]} {
            set setting [dict merge $setting [read_figures [file join $folder post.log]]]
        }
        set reference [read_figures [file join $target run.log]]
        if {$opt(figures) ne ""} {
            foreach wanted $opt(figures) {
                if {![dict exists $reference $wanted]} {fail "the reference in $target prints no $wanted"}
            }
            set reference [dict filter $reference script {key value} {expr {$key in $opt(figures)}}]
        }
        set rows [compare $setting $reference]
        if {[llength $rows] == 0} {fail "$name and its reference share no figure"}
        foreach row $rows {
            lassign $row figureName a b difference within
            if {!$within} {incr misses}
            lappend lines "   * - $name" "     - $figureName" "     - $a" "     - $b" "     - $difference" \
                "     - [expr {$within ? {yes} : {no}}]"
            puts [format "%-22s %-22s %14s %14s %12s %s" $name $figureName $a $b $difference [expr {$within ? "within" : "OUTSIDE"}]]
        }
        lappend lines "   * - $name" "     - reference CPU" "     -" "     - [format %.0f $cpu] s" "     -" "     -"
    }
    set channel [open $opt(table) w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $opt(table)"
    puts "outside_rule = $misses"
}
