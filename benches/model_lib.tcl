# Channel model parameters from block runs

source [file join [file dirname [info script]] waveform.tcl]

set model_tones {75e9 78e9 82e9 86e9 90e9}
set model_lo_hz 65e9

# the comparator's offset sigma, an area estimate for its 16 um by 0.5 um preamplifier pair
# (cells/comparator.spice) and not a measured sigma; area scaling underestimates it
set model_offset_sigma_mv 2.0

# the two lower LO levels of benches/model_lo.sp
set model_lo_levels {-9 -15}

# figures printed as name = number
# Every value is kept as printed; figure checks that it is a finite number.
proc read_figures {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
    set found [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    close $channel
    return $found
}

proc finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# one figure of a block run, which must be there and finite
proc figure {found name {where "the block run"}} {
    if {![dict exists $found $name]} {fail "$where printed no $name"}
    set value [dict get $found $name]
    if {![finite $value]} {fail "$name of $where is not a finite number: $value"}
    return $value
}

# least-squares line through points, as {intercept slope}
proc line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {fail "a line needs two or more points, one y for each x"}
    set xMean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set yMean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $ys {
        set numerator [expr {$numerator + ($x - $xMean) * ($y - $yMean)}]
        set denominator [expr {$denominator + ($x - $xMean) ** 2}]
    }
    if {$denominator == 0} {fail "a line needs two different x"}
    set slope [expr {$numerator / $denominator}]
    return [list [expr {$yMean - $slope * $xMean}] $slope]
}

# largest distance of the points from a line, in steps of its slope
proc line_error {xs ys intercept slope} {
    if {$slope == 0} {fail "a line with no slope has no step"}
    set largest 0.0
    foreach x $xs y $ys {
        set largest [expr {max($largest, abs($y - $intercept - $slope * $x))}]
    }
    return [expr {double($largest) / abs($slope)}]
}

# detector efficiency at the trip point
# The rise is interpolated against the swing between the measured codes to the
# swing at which it equals the threshold, and eta is the rise there over the
# single-ended peak (half the differential swing).
proc trip_eta {swings rises threshold} {
    if {[llength $swings] < 2 || [llength $swings] != [llength $rises]} {fail "the detector needs two or more swings, one rise for each"}
    set points [lsort -real -index 0 [lmap swing $swings rise $rises {list $swing $rise}]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] lowSwing lowRise
        lassign [lindex $points $index] highSwing highRise
        if {$highSwing <= $lowSwing || $highRise <= $lowRise} {fail "the detector's rise does not grow with the swing"}
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] lowSwing lowRise
        lassign [lindex $points $index] highSwing highRise
        if {$threshold >= $lowRise && $threshold <= $highRise} {
            set swing [expr {$lowSwing + ($highSwing - $lowSwing) * double($threshold - $lowRise) / ($highRise - $lowRise)}]
            return [expr {$threshold / ($swing / 2.0)}]
        }
    }
    fail "the threshold $threshold mV lies outside the detector's measured rises"
}

# first-order time constant that leaves a residue of a step after a time
# A residue under a thousandth of the step is read as a thousandth, because
# the hold node's ripple over one LO cycle hides anything smaller.
proc settle_tau {time step residue} {
    if {$time <= 0 || $step <= 0 || $residue < 0} {fail "settling needs a positive time and step, and a residue: $time $step $residue"}
    if {$residue >= $step} {fail "the residue $residue is no smaller than the step $step"}
    set residue [expr {max(double($residue), 1e-3 * $step)}]
    return [expr {$time / log($step / $residue)}]
}

# time from the code's arrival to the strobe, ns
# The code arrives t_code after the rising edge and the strobe fires delta after
# the falling edge, 1 ns later at 500 MHz. model_lo.sp reads the settled level
# from 1.3 ns after its step, so a longer window has nothing to compare against.
proc settle_window {strobeDelay codeDelay} {
    set window [expr {1.0 + $strobeDelay - $codeDelay}]
    if {$window <= 0} {fail "the code arrives $codeDelay ns after the edge, after the strobe at [expr {1.0 + $strobeDelay}] ns"}
    if {$window > 1.2} {fail "the settle window of $window ns is longer than model_lo.sp can read"}
    return $window
}

# strobe delay and code delay of the clock plan at the corner, as {delta t_code} in ns
# delta is the comparator's own at this corner. t_code is the routed SAR's at the
# Liberty corner that sar_timing.inc pairs with the corner's vdd_logic.
proc clock_plan {work} {
    set deck benches/comparator_timing.sp
    if {![file readable $deck]} {fail "$deck is missing, so the strobe delay cannot be measured"}
    set comparator [run_deck $deck [file join $work comparator_timing]]
    set strobeDelay [figure $comparator delta_ns comparator_timing]
    if {$strobeDelay < 0 || $strobeDelay >= 1.0} {fail "delta_ns $strobeDelay of comparator_timing is outside 0 to 1 ns"}
    set sar [run_deck benches/sar_timing.sp [file join $work sar_timing]]
    set codeDelay [figure $sar code_delay_ns sar_timing]
    if {$codeDelay <= 0 || $codeDelay >= 2.0} {fail "code_delay_ns $codeDelay of sar_timing is outside 0 to 2 ns"}
    return [list $strobeDelay $codeDelay]
}

# swing at a lower LO level over the swing at the reference level
proc lo_scale {swing reference} {
    if {$reference <= 0} {fail "no swing at the reference LO level"}
    set scale [expr {double($swing) / $reference}]
    if {$scale <= 0 || $scale > 1.05} {fail "swing ratio $scale at a lower LO level is out of range"}
    return [expr {min($scale, 1.0)}]
}

# differential-mode power into a port from its two sides' voltage and current phasors, W
# The common mode is left out: the quad rejects it, and at ff_cold the LNA's
# output carries enough of it at 82 GHz to swamp the total.
proc port_power {voltageP currentP voltageN currentN} {
    lassign $voltageP vpr vpi
    lassign $currentP ipr ipi
    lassign $voltageN vnr vni
    lassign $currentN inr ini
    set vr [expr {$vpr - $vnr}]
    set vi [expr {$vpi - $vni}]
    set ir [expr {($ipr - $inr) / 2.0}]
    set ii [expr {($ipi - $ini) / 2.0}]
    return [expr {0.5 * ($vr * $ir + $vi * $ii)}]
}

# IF power into the load over the power into the mixer's input, dB
proc chain_gain_db {peak load power} {
    if {$power <= 0} {fail "no power into the mixer's input"}
    if {$peak <= 0} {fail "no IF output"}
    return [expr {10.0 * log10($peak * $peak / (2.0 * $load) / $power)}]
}

# parameter file of the model
# Names and order follow model/downconverter.sv's reader, which rejects a
# missing, repeated or unknown name.
proc write_params {path values comments} {
    set channel [open $path w]
    foreach line $comments {puts $channel "# $line"}
    dict for {name value} $values {
        if {![finite $value]} {close $channel; fail "parameter $name is not a finite number: $value"}
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel
}

# run one bench deck on the corner's header and netlist
# The deck's own title and .end are replaced, its includes are made absolute,
# and the corner's parameters are repeated after it, as sign-off does, so a
# default of the deck cannot override them. Extra parameters come last.
proc run_deck {deck folder {parameters {}}} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {fail "$name is not set to a readable file"}
    }
    set root [pwd]
    if {[catch {open $deck} channel]} {fail "cannot read $deck"}
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $env(SIGNOFF_HEADER)]
    set header [read $channel]
    close $channel
    set cornerParameters [lsearch -all -inline -regexp [split $header \n] {^\.param\s}]

    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.end\s*$} $line]} break
        set line [string map [list {$ROOT} $root {../cells/} "$root/cells/"] $line]
        lappend body $line
    }
    file mkdir $folder
    set deckPath [file join $folder run.sp]
    set channel [open $deckPath w]
    puts $channel [string trimright $header]
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [join $body \n]
    puts $channel [join $cornerParameters \n]
    dict for {name value} $parameters {puts $channel ".param $name=$value"}
    puts $channel ".end"
    close $channel

    set log [file join $folder run.log]
    puts "running [file tail $deck] in $folder"
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        fail "[file tail $deck] failed: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|timestep too small|aborted} $line]} {
            fail "[file tail $deck] reported '[string trim $line]' (see $log)"
        }
    }
    return [read_figures $log]
}

# the model's parameters from the LNA noise, LO path and comparator runs
# The LNA and mixer gains are measured later, in the channel's wiring at the
# code that the model's trim finds, because the quad drive's operating point
# sets the mixer's input.
proc block_parameters {work} {
    global model_tones model_lo_hz model_offset_sigma_mv model_lo_levels model_line_error_lsb model_settle_window_ns
    set values [dict create lo_hz $model_lo_hz]
    foreach frequency $model_tones index {0 1 2 3 4} {
        dict set values rf_hz_$index $frequency
    }

    # clock plan
    lassign [clock_plan $work] strobeDelay codeDelay
    dict set values strobe_delay_ns $strobeDelay
    dict set values code_delay_ns $codeDelay
    set model_settle_window_ns [settle_window $strobeDelay $codeDelay]

    # LNA noise figure
    set noise [run_deck benches/lna_noise.sp [file join $work lna_noise]]
    foreach frequency $model_tones index {0 1 2 3 4} {
        set tone [expr {round($frequency / 1e9)}]
        dict set values lna_nf_db_$index [figure $noise nf_${tone}_db lna_noise]
    }

    # LO swing against code, detector, LO level and the residue at the strobe
    set lo [run_deck benches/model_lo.sp [file join $work lo] [dict create settle_window ${model_settle_window_ns}n]]
    set swings {}
    set rises {}
    foreach code {0 16 31} {
        lappend swings [figure $lo swing_code${code}_mv model_lo]
        lappend rises [figure $lo rise_code${code}_mv model_lo]
    }
    lassign [line_fit {0 16 31} $swings] intercept slope
    set model_line_error_lsb [line_error {0 16 31} $swings $intercept $slope]
    set threshold [expr {-[figure $lo idle_gap_mv model_lo]}]
    if {$threshold <= 0} {fail "the detectors idle with no threshold between them ($threshold mV)"}
    dict set values swing_code0_mv $intercept
    dict set values swing_lsb_mv $slope
    dict set values lo_ref_dbm -3
    set reference [lindex $swings 2]
    foreach level $model_lo_levels index {1 2} {
        dict set values lo_low_dbm_$index $level
        dict set values lo_scale_$index [lo_scale [figure $lo swing_code31_minus[expr {-$level}]dbm_mv model_lo] $reference]
    }
    set window [figure $lo settle_window_ns model_lo]
    if {abs($window - $model_settle_window_ns) > 1e-4} {fail "model_lo read its residue $window ns after the step, not $model_settle_window_ns"}
    dict set values settle_tau_ns [settle_tau $window [figure $lo step_mv model_lo] [figure $lo residue_mv model_lo]]
    dict set values detector_eta [trip_eta $swings $rises $threshold]
    dict set values threshold_mv $threshold

    # comparator noise and offset
    set comparator [run_deck benches/comparator_noise.sp [file join $work comparator]]
    dict set values noise_sigma_mv [figure $comparator noise_sigma_mv comparator_noise]
    dict set values offset_sigma_mv $model_offset_sigma_mv
    return $values
}

# the run folder and corner that sign-off sets, once a testbench is built
proc model_run {bench} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set"}
    if {![file exists $bench]} {fail "$bench is not built (make model-rtl)"}
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
    return [list $env(SIGNOFF_DIR) $corner]
}

# LO and trim parameters of a corner, written with the gains at zero
# Only the model bench measures the gains, at the code that this file's trim finds.
proc trim_parameters {work corner path} {
    set values [block_parameters $work]
    foreach index {0 1 2 3 4} {
        dict set values lna_gain_db_$index 0
        dict set values mixer_gain_db_$index 0
    }
    write_params $path $values [list \
        "Generated by benches/[file tail $::argv0] from block runs at $corner. Do not edit." \
        "LO and trim parameters only. The LNA and mixer gains are zero, because they" \
        "are not measured for this file."]
    return $values
}

# run a model testbench in Icarus on a parameter file
proc run_trim {bench parameters log} {
    puts "running [file tail $bench] on [file tail $parameters]"
    if {[catch {exec vvp -n $bench +params=$parameters > $log 2>@1} message]} {
        fail "[file tail $bench] failed: $message (see $log)"
    }
    return [read_figures $log]
}
