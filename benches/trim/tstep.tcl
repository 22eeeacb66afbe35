# ------------------------------------------------------------------------------
# tstep.tcl   VREF settling and excursion after trim code steps
# ------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] wake.tcl]

namespace eval tstep {
    variable record_name  tstep.dat
    variable pin_high     0.5
    variable before       100e-6
    variable guard        1e-6
    variable settle_limit 0.5e-3
    variable after_least  400e-6
    variable band         0.01
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# VREF settled over the window before the time at, checked for drift
proc tstep::settled {times vrefs at what} {
    variable before
    variable settle_limit

    set drift [wake::span $times $vrefs [expr {$at - $before}] $at]
    if {$drift > $settle_limit} {
        error [format "VREF moves by %.3f mV over the %.0f us %s, so it is not settled" \
            [expr {$drift * 1e3}] [expr {$before * 1e6}] $what]
    }
    set value [wake::mean $times $vrefs [expr {$at - $before}] $at]
    if {$value <= 0} {
        error [format "VREF %.6f V %s is not positive" $value $what]
    }
    return $value
}

# settling time and excursion of one step from old to new, between the TRIM
# edge (less the guard) and the end of the window that gave the new value
proc tstep::step {times vrefs edge finish old new what} {
    variable band
    variable guard

    set start [expr {$edge - $guard}]
    lassign [wake::window $times $vrefs $start $finish] step_times step_vrefs
    set width [expr {$band * $new}]
    if {abs([lindex $step_vrefs end] - $new) > $width} {
        error [format "VREF is not within %.0f%% of its new value at the end of the %s" \
            [expr {$band * 100}] $what]
    }
    set exit [expr {max($edge, [wake::last_exit $step_times $step_vrefs $start $new $width])}]

    # excursion beyond the span between the old and new values
    set high [expr {max($old, $new)}]
    set low  [expr {min($old, $new)}]
    set over [expr {max(0.0, [tcl::mathfunc::max {*}$step_vrefs] - $high,
                        $low - [tcl::mathfunc::min {*}$step_vrefs])}]

    return [list [expr {($exit - $edge) * 1e6}] [expr {$over * 1e3}]]
}

# The record holds one rise of TRIM3 (code 7 to 8) and one fall (8 to 7).
proc tstep::measure {path} {
    variable pin_high
    variable before
    variable guard
    variable after_least

    set record [wake::read_record $path {time v(trim3) v(vref)}]
    set times  [dict get $record time]
    set pins   [dict get $record trim3]
    set vrefs  [dict get $record vref]

    # TRIM edges
    set ven [tcl::mathfunc::max {*}$pins]
    if {$ven < $pin_high} {
        error [format "TRIM3 never goes high (maximum %.3f V)" $ven]
    }
    set level [expr {$ven / 2.0}]
    set rise [wake::crossing $times $pins $level "" rise]
    if {$rise eq ""} {
        error [format "missing rising TRIM edge: TRIM3 never rises through %.3f V" $level]
    }
    set fall [wake::crossing $times $pins $level $rise fall]
    if {$fall eq ""} {
        error [format "missing falling TRIM edge: TRIM3 never falls through %.3f V after %.1f us" \
            $level [expr {$rise * 1e6}]]
    }
    set end [lindex $times end]
    if {$rise - [lindex $times 0] < $before + $guard} {
        error [format "TRIM3 rises %.0f us into the record, under %.0f us" \
            [expr {($rise - [lindex $times 0]) * 1e6}] [expr {($before + $guard) * 1e6}]]
    }
    foreach {from to what} [list $rise $fall "rise to the fall" $fall $end "fall to the end"] {
        if {$to - $from < $after_least} {
            error [format "%.0f us from the TRIM %s, under %.0f us" \
                [expr {($to - $from) * 1e6}] $what [expr {$after_least * 1e6}]]
        }
    }

    # settled values, code 7, 8 and 7 again
    # The windows stop short of each edge, because the other bits' drivers
    # switch a few ns before TRIM3 crosses its midpoint and VREF can move
    # with them.
    set first  [settled $times $vrefs [expr {$rise - $guard}] "before the rise"]
    set middle [settled $times $vrefs [expr {$fall - $guard}] "before the fall"]
    set last   [settled $times $vrefs $end "at the end"]

    lassign [step $times $vrefs $rise $fall $first $middle "step up"]   up_us   up_mv
    lassign [step $times $vrefs $fall $end  $middle $last  "step down"] down_us down_mv

    return [dict create settle_us [expr {max($up_us, $down_us)}] \
        excursion_mv [expr {max($up_mv, $down_mv)}] \
        step_mv [expr {($middle - $first) * 1e3}]]
}

proc tstep::main {arguments} {
    global env
    variable record_name

    switch [llength $arguments] {
        0 {
            if {![info exists env(SIGNOFF_DIR)]} {
                error "no file given and SIGNOFF_DIR is not set"
            }
            set path [file join $env(SIGNOFF_DIR) $record_name]
        }
        1 {
            set path [lindex $arguments 0]
        }
        default {
            error "usage: tclsh tstep.tcl ?FILE?"
        }
    }

    set figures [measure $path]
    puts [format "settle_us = %.3f"    [dict get $figures settle_us]]
    puts [format "excursion_mv = %.4f" [dict get $figures excursion_mv]]
    puts [format "step_mv = %.4f"      [dict get $figures step_mv]]
}

# Run main only as a script, so that the tests can source the procs.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tstep::main $argv} message]} {
        puts stderr "tstep.tcl: [string map {\n { }} $message]"
        exit 1
    }
}
