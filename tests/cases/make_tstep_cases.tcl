# ------------------------------------------------------------------------------
# make_tstep_cases.tcl   writes the tstep.dat test records
# ------------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
source [file join $folder records.tcl]

set rise_at 600e-6
set fall_at 1200e-6
set end_at  1800e-6
set low     0.500
set high    0.506
set lead    5e-6

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

proc pin {time {rise 600e-6} {fall 1200e-6}} {
    set edge 10e-9
    if {$time <= $rise} {
        return 0.0
    }
    if {$time < $rise + $edge} {
        return [expr {1.8 * ($time - $rise) / $edge}]
    }
    if {$time <= $fall} {
        return 1.8
    }
    if {$time < $fall + $edge} {
        return [expr {1.8 * (1.0 - ($time - $fall) / $edge)}]
    }
    return 0.0
}

# One step from old at the edge. VREF moves along a quarter sine to the peak
# within lead, then decays to new with tau. A peak equal to new gives a
# first-order step with tau.
proc move {time edge old new peak tau} {
    set after [expr {$time - $edge}]
    if {$peak == $new} {
        return [expr {$new + ($old - $new) * exp(-$after / $tau)}]
    }
    if {$after <= $::lead} {
        return [expr {$old + ($peak - $old) * sin(acos(-1) / 2.0 * $after / $::lead)}]
    }
    return [expr {$new + ($peak - $new) * exp(-($after - $::lead) / $tau)}]
}

# VREF over both steps, {peak tau} of the rise and of the fall
proc steps {time up down {first 0.500} {middle 0.506} {last 0.500}} {
    if {$time <= $::rise_at} {
        return $first
    }
    if {$time <= $::fall_at} {
        return [move $time $::rise_at $first $middle {*}$up]
    }
    return [move $time $::fall_at [move $::fall_at $::rise_at $first $middle {*}$up] $last {*}$down]
}

set pin_edges {{time} {pin $time}}
set pin_late  {{time} {pin $time 600.2e-6 1200.2e-6}}
set pin_low   {{time} {return 0.0}}
set pin_high  {{time} {return 1.8}}
set pin_stuck {{time} {pin $time 600e-6 2.0}}

# the rise worse: 14 mV over, settles in 5 + 40 ln(14/5.06) us
set vref_up_worse   {{time} {steps $time {0.520 40e-6} {0.490 20e-6}}}
# the fall worse: 18 mV under, settles in 5 + 60 ln(18/5) us
set vref_down_worse {{time} {steps $time {0.512 20e-6} {0.482 60e-6}}}
# first order from 0.45 to 0.5 V and back, tau 30 and 15 us, no excursion
set vref_monotonic  {{time} {steps $time {0.500 30e-6} {0.450 15e-6} 0.450 0.500 0.450}}
# the fall never settles (tau 1 ms)
set vref_late       {{time} {steps $time {0.520 40e-6} {0.490 1e-3}}}
# VREF still rising by 1 mV over the 100 us before the rise
set vref_drift {{time} {
    set creep [expr {min(1.0, max(0.0, ($time - $::rise_at + 100e-6) / 100e-6))}]
    expr {[steps $time {0.520 40e-6} {0.490 20e-6}] + 1e-3 * $creep}
}}

set marks [list $rise_at [expr {$rise_at + 10e-9}] [expr {$rise_at + $lead}] \
               $fall_at [expr {$fall_at + 10e-9}] [expr {$fall_at + $lead}]]
set names {time v(trim3) v(vref)}

# ------------------------------------------------------------------------------
# Records that measure
# ------------------------------------------------------------------------------

set times [grid $marks $end_at 4e-6]
write_record tstep_up_worse.dat   $times $pin_edges $vref_up_worse   $names
write_record tstep_down_worse.dat $times $pin_edges $vref_down_worse $names
write_record tstep_monotonic.dat  $times $pin_edges $vref_monotonic  $names

# VREF starts each step 200 ns before TRIM3 crosses its midpoint
set late_marks [concat $marks 600.2e-6 600.21e-6 1200.2e-6 1200.21e-6]
write_record tstep_lead.dat [grid $late_marks $end_at 4e-6] $pin_late $vref_up_worse $names

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

write_record tstep_no_pin.dat   $times $pin_low   $vref_up_worse $names
write_record tstep_pin_high.dat $times $pin_high  $vref_up_worse $names
write_record tstep_no_fall.dat  $times $pin_stuck $vref_up_worse $names
write_record tstep_late.dat     $times $pin_edges $vref_late     $names
write_record tstep_drift.dat    $times $pin_edges $vref_drift    $names
write_record tstep_short.dat    [grid [lrange $marks 0 end-1] 1500e-6 4e-6] $pin_edges $vref_up_worse $names
write_record tstep_header.dat   $times $pin_edges $vref_up_worse {time v(trim2) v(vref)}

# one value of tstep_up_worse.dat replaced by a non-number
set lines [read_lines tstep_up_worse.dat]
write_lines tstep_garbled.dat [garbled $lines 200 "5.06x1e-01 "]
