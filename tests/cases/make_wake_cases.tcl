# ------------------------------------------------------------------------------
# make_wake_cases.tcl   writes the wake.dat test records
# ------------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
source [file join $folder records.tcl]

set tau       40e-6
set settle    0.5
set overshoot 0.55

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

proc ramp {time begin length high} {
    if {$time <= $begin} {
        return 0.0
    }
    if {$time >= $begin + $length} {
        return $high
    }
    return [expr {$high * ($time - $begin) / $length}]
}

proc rise {time begin} {
    if {$time <= $begin} {
        return 0.0
    }
    return [expr {$::settle * (1.0 - exp(-($time - $begin) / $::tau))}]
}

# Quarter sine up to the peak 20 us after EN, then an exponential decay of
# 100 us back to the final value.
proc ring {time begin} {
    set peak [expr {$begin + 20e-6}]
    if {$time <= $begin} {
        return 0.0
    }
    if {$time <= $peak} {
        return [expr {$::overshoot * sin(acos(-1) / 2.0 * ($time - $begin) / 20e-6)}]
    }
    return [expr {$::settle + ($::overshoot - $::settle) * exp(-($time - $peak) / 100e-6)}]
}

set en_edge    {{time} {ramp $time 100e-6 10e-9 1.8}}
set en_slow    {{time} {ramp $time 300e-6 100e-6 1.62}}
set en_low     {{time} {return 0.0}}
set en_high    {{time} {return 1.8}}
set vref_rise  {{time} {rise $time 100e-6}}
set vref_ring  {{time} {ring $time 100e-6}}
set vref_late  {{time} {rise $time 350e-6}}
set vref_dead  {{time} {return 0.0}}
set vref_drift {{time} {
    expr {[rise $time 100e-6] + ($time > 1.5e-3 ? 2e-3 * ($time - 1.5e-3) / 500e-6 : 0.0)}
}}

set edge_marks {100e-6 100.01e-6}

# ------------------------------------------------------------------------------
# Records that measure
# ------------------------------------------------------------------------------

set times [grid $edge_marks 2e-3]
write_record wake_rise.dat $times $en_edge $vref_rise

write_record wake_overshoot.dat [grid {100e-6 100.01e-6 120e-6} 2e-3] $en_edge $vref_ring

write_record wake_ven_low.dat [grid {300e-6 350e-6 400e-6} 2.2e-3] $en_slow $vref_late

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

write_record wake_drift.dat   [grid [concat $edge_marks 1.5e-3] 2e-3] $en_edge $vref_drift
write_record wake_no_edge.dat $times $en_low  $vref_rise
write_record wake_en_high.dat $times $en_high $vref_rise
write_record wake_dead.dat    $times $en_edge $vref_dead
write_record wake_short.dat   [grid $edge_marks 1.1e-3] $en_edge $vref_rise
write_record wake_header.dat  $times $en_edge $vref_rise {time v(en) v(out)}

# damaged copies of wake_rise.dat
set lines [read_lines wake_rise.dat]

# one value replaced by a non-number
write_lines wake_garbled.dat [garbled $lines 150 "4.99x1e-01 "]

# last line cut short, as a run killed while writing leaves it
set channel [open [file join $folder wake_truncated.dat] w]
puts -nonewline $channel [string range [join $lines \n] 0 end-20]
close $channel

# two rows swapped
write_lines wake_time_order.dat [lreplace $lines 40 41 [lindex $lines 41] [lindex $lines 40]]

close [open [file join $folder wake_empty.dat] w]
