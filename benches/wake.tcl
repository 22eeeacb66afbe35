# ------------------------------------------------------------------------------
# wake.tcl   final value and wake-up time of VREF
# ------------------------------------------------------------------------------

namespace eval wake {
    variable en_high       0.5
    variable record_least  1.5e-3
    variable drift_window  500e-6
    variable drift_limit   0.5e-3
    variable final_window  100e-6
    variable band          0.01
    variable number        {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# Columns are named as in the header, and each list in the result is keyed
# by its name without the v( ) of a node voltage (time, en, vref, vdd).
proc wake::read_record {path {wanted {time v(en) v(vref)}}} {
    variable number

    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # header
    set lines [split $text \n]
    set line_number 0
    set names {}
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set names [string tolower [regexp -all -inline {\S+} $line]]
            break
        }
    }
    if {$names eq {}} {
        error "empty file: $path"
    }
    set columns {}
    set keys    {}
    foreach name $wanted {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "header lacks the column $name: $path"
        }
        lappend columns $column
        lappend keys [regsub {^v\((.*)\)$} $name {\1}]
    }
    set time_column [lindex $columns 0]

    # rows
    set times  {}
    set record [dict create]
    foreach key $keys {
        dict set record $key {}
    }
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "garbled line $line_number: [llength $fields] fields, [llength $names] expected"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "garbled line $line_number: '$field' is not a number"
            }
        }
        set time [lindex $fields $time_column]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            error "time does not increase at line $line_number"
        }
        lappend times $time
        foreach key $keys column $columns {
            dict lappend record $key [lindex $fields $column]
        }
    }
    if {[llength $times] < 2} {
        error "fewer than two data rows: $path"
    }

    return $record
}

# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

proc wake::interpolate {x0 y0 x1 y1 x} {
    return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

proc wake::value_at {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    return [interpolate [lindex $times $index] [lindex $values $index] \
        [lindex $times $index+1] [lindex $values $index+1] $at]
}

# first crossing of level in direction (rise or fall) at or after the time
# from, or "" when there is none
proc wake::crossing {times values level {from ""} {direction rise}} {
    set first 1
    if {$from ne ""} {
        set first [expr {max(1, [lsearch -sorted -real -bisect $times $from] + 1)}]
    }
    set previous [lindex $values $first-1]
    for {set index $first} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {$direction eq "rise" ? ($previous < $level && $value >= $level)
                                 : ($previous > $level && $value <= $level)} {
            return [interpolate $previous [lindex $times $index-1] \
                $value [lindex $times $index] $level]
        }
        set previous $value
    }
    return ""
}

# samples from start to finish (the end of the record by default), with the
# values at both edges interpolated
proc wake::window {times values start {finish ""}} {
    if {$finish eq ""} {
        set finish [lindex $times end]
    }
    set first [expr {[lsearch -sorted -real -bisect $times $start] + 1}]
    set last  [lsearch -sorted -real -bisect $times $finish]
    if {$last >= 0 && [lindex $times $last] == $finish} {
        incr last -1
    }
    set window_times  [list $start]
    set window_values [list [value_at $times $values $start]]
    if {$last >= $first} {
        lappend window_times  {*}[lrange $times $first $last]
        lappend window_values {*}[lrange $values $first $last]
    }
    if {$finish > $start} {
        lappend window_times  $finish
        lappend window_values [value_at $times $values $finish]
    }
    return [list $window_times $window_values]
}

# trapezoidal mean from start to finish (the end of the record by default)
proc wake::mean {times values start {finish ""}} {
    lassign [window $times $values $start $finish] window_times window_values
    set time  [lindex $window_times 0]
    set value [lindex $window_values 0]
    set area  0.0
    foreach next_time [lrange $window_times 1 end] next_value [lrange $window_values 1 end] {
        set area  [expr {$area + 0.5 * ($value + $next_value) * ($next_time - $time)}]
        set time  $next_time
        set value $next_value
    }
    return [expr {$area / ($time - $start)}]
}

# max minus min from start to finish (the end of the record by default)
proc wake::span {times values start {finish ""}} {
    lassign [window $times $values $start $finish] window_times window_values
    return [expr {[tcl::mathfunc::max {*}$window_values] - [tcl::mathfunc::min {*}$window_values]}]
}

# time of the last exit from final +- band after start, or start when
# every sample from start on is inside the band
proc wake::last_exit {times values start final band} {
    set last [expr {[llength $times] - 1}]
    for {set index $last} {$index >= 0 && [lindex $times $index] >= $start} {incr index -1} {
        set value [lindex $values $index]
        if {abs($value - $final) <= $band} {
            continue
        }
        if {$index == $last} {
            error "VREF is outside the band at the end of the record"
        }
        set edge [expr {$value > $final ? $final + $band : $final - $band}]
        return [interpolate $value [lindex $times $index] \
            [lindex $values $index+1] [lindex $times $index+1] $edge]
    }
    return $start
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

proc wake::measure {path} {
    variable en_high
    variable record_least
    variable drift_window
    variable drift_limit
    variable final_window
    variable band

    set record [read_record $path]
    set times  [dict get $record time]
    set ens    [dict get $record en]
    set vrefs  [dict get $record vref]

    # EN edge
    set ven [tcl::mathfunc::max {*}$ens]
    if {$ven < $en_high} {
        error [format "EN never goes high (maximum %.3f V)" $ven]
    }
    set start [crossing $times $ens [expr {$ven / 2.0}]]
    if {$start eq ""} {
        error [format "missing EN edge: EN never rises through %.3f V" [expr {$ven / 2.0}]]
    }
    set end [lindex $times end]
    if {$end - $start < $record_least} {
        error [format "record ends %.3f ms after EN, under %.3f ms" \
            [expr {($end - $start) * 1e3}] [expr {$record_least * 1e3}]]
    }

    # final value
    set drift [span $times $vrefs [expr {$end - $drift_window}]]
    if {$drift > $drift_limit} {
        error [format "VREF drifts by %.3f mV over the last %.0f us, so it has no final value" \
            [expr {$drift * 1e3}] [expr {$drift_window * 1e6}]]
    }
    set final [mean $times $vrefs [expr {$end - $final_window}]]
    if {$final <= 0} {
        error [format "final VREF %.6f V is not positive" $final]
    }

    # wake-up time
    set exit [last_exit $times $vrefs $start $final [expr {$band * $final}]]

    return [dict create vref_v $final wake_us [expr {($exit - $start) * 1e6}]]
}

proc wake::main {arguments} {
    global env

    switch [llength $arguments] {
        0 {
            if {![info exists env(SIGNOFF_DIR)]} {
                error "no file given and SIGNOFF_DIR is not set"
            }
            set path [file join $env(SIGNOFF_DIR) wake.dat]
        }
        1 {
            set path [lindex $arguments 0]
        }
        default {
            error "usage: tclsh wake.tcl ?FILE?"
        }
    }

    set figures [measure $path]
    puts [format "vref_v = %.6f"  [dict get $figures vref_v]]
    puts [format "wake_us = %.3f" [dict get $figures wake_us]]
}

# Run main only as a script, so that the tests can source the procs.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wake::main $argv} message]} {
        puts stderr "wake.tcl: [string map {\n { }} $message]"
        exit 1
    }
}
