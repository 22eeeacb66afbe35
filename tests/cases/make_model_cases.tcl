# ------------------------------------------------------------------------------
# make_model_cases.tcl   writes the model fit test records
# ------------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
source [file join $folder records.tcl]

set edge    100e-6
set start   100.005e-6
set final   0.5
set ion     135e-9

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# EN rises in 10 ns from edge, so it crosses half of 1.8 V at start.
proc enable {time} {
    if {$time <= $::edge} {
        return 0.0
    }
    return [expr {min(1.8, 1.8 * ($time - $::edge) / 10e-9)}]
}

# The model's own wake-up, with the supply current of each phase. A record
# settles at $::final unless its phases give their own final.
# A ripple scales the error after the knee by 1 + ripple sin(2 pi t / period).
proc wake_vref {phases time} {
    set final $::final
    set ripple 0.0
    set period 1.0
    dict with phases {}
    set elapsed [expr {$time - $::start}]
    set knee_time [expr {$delay + $knee * $final / $slew}]
    if {$elapsed < $delay} {
        return 0.0
    }
    if {$elapsed < $knee_time} {
        return [expr {$slew * ($elapsed - $delay)}]
    }
    set after [expr {$elapsed - $knee_time}]
    return [expr {$final + ($knee - 1.0) * $final * exp(-$after / $tau)
                  * (1.0 + $ripple * sin(2.0 * acos(-1.0) * $after / $period))}]
}

proc wake_supply {phases time} {
    set final $::final
    dict with phases {}
    set elapsed [expr {$time - $::start}]
    set knee_time [expr {$delay + $knee * $final / $slew}]
    if {$time < $::start} {
        return 0.1e-9
    }
    if {$elapsed < $delay} {
        return $idd_kick
    }
    if {$elapsed < $knee_time} {
        return $idd_slew
    }
    return [expr {$::ion + $idd_excess * exp(-($elapsed - $knee_time) / $tau)}]
}

proc breakpoints {phases end} {
    set final $::final
    dict with phases {}
    set marks [list $::edge [expr {$::edge + 10e-9}] $::start [expr {$::start + $delay}] \
        [expr {$::start + $delay + $knee * $final / $slew}]]
    return [lmap mark $marks {expr {$mark < $end ? $mark : [continue]}}]
}

# Rows as ngspice writes them, with i(vdd) the current out of the supply.
proc write_wake {name phases end} {
    set channel [open [file join $::folder $name] w]
    puts $channel " [format %-15s time][format %-15s v(en)][format %-15s v(vref)][format %-15s i(vdd)]"
    foreach time [grid [breakpoints $phases $end] $end 1e-6] {
        puts $channel "[field $time][field [enable $time]][field [wake_vref $phases $time]][field [expr {-[wake_supply $phases $time]}]]"
    }
    close $channel
}

# dc sweep of VREF and current, quadratic in x - reference
proc write_sweep {name scale xs reference vref_terms idd_terms {step_at ""}} {
    set channel [open [file join $::folder $name] w]
    puts $channel " [format %-15s $scale][format %-15s v(vref)][format %-15s i(vdd)]"
    foreach x $xs {
        set dx [expr {$x - $reference}]
        lassign $vref_terms v0 v1 v2
        lassign $idd_terms i0 i1 i2
        set vref [expr {$v0 + $v1 * $dx + $v2 * $dx * $dx}]
        if {$step_at ne "" && $x >= $step_at} {
            set vref [expr {$vref + 1e-3}]
        }
        set idd [expr {$i0 + $i1 * $dx + $i2 * $dx * $dx}]
        puts $channel "[field $x][field $vref][field [expr {-$idd}]]"
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Wake-up records
# ------------------------------------------------------------------------------

set overshoot [dict create delay 10e-6 slew 1e4 knee 1.04 tau 15e-6 \
    idd_kick 450e-9 idd_slew 400e-9 idd_excess 20e-9]
set undershoot [dict create delay 12e-6 slew 6e3 knee 0.95 tau 60e-6 \
    idd_kick 320e-9 idd_slew 260e-9 idd_excess -25e-9]

write_wake model_fit_over.dat  $overshoot  1.7e-3
write_wake model_fit_under.dat $undershoot 1.7e-3

# Slow slew with a low knee and a fast last approach. Run back in time, the
# exponential never meets the slew line.
set low_knee [dict create delay 12e-6 slew 5e3 knee 0.6 tau 25e-6 final 0.47 \
    idd_kick 300e-9 idd_slew 240e-9 idd_excess 30e-9]
write_wake model_fit_low_knee.dat $low_knee 1.7e-3

# The error rises and falls again on its way down, so the last approach
# is not a monotonic fall.
write_wake model_fit_ripple.dat [dict merge $undershoot {ripple 0.3 period 10e-6}] 1.7e-3

# overshoot past the top of the knee scan
write_wake model_fit_peak.dat [dict replace $overshoot knee 1.7] 1.7e-3

# VREF ramps too slowly to pass 70% of its final value
write_wake model_fit_flat.dat [dict replace $undershoot slew 1e2] 1.7e-3

# The approach is too slow to come within 0.5% by the end.
write_wake model_fit_late.dat [dict replace $undershoot knee 0.97 tau 1e-3] 1.7e-3

# ------------------------------------------------------------------------------
# dc sweep records
# ------------------------------------------------------------------------------

set temps {}
for {set temp 0} {$temp <= 70} {incr temp 5} {
    lappend temps $temp.0
}
set vdds {}
for {set index 0} {$index <= 18} {incr index} {
    lappend vdds [expr {1.62 + 0.02 * $index}]
}

write_sweep model_tc.dat   temp-sweep $temps 27 {0.5 -2e-5 8e-7} {135e-9 3e-10 5e-13}
write_sweep model_line.dat v-sweep    $vdds  1.8 {0.5 5e-3 0}   {135e-9 -7e-10 0}

# VREF steps by 1 mV at 40 C, which no quadratic follows
write_sweep model_tc_step.dat temp-sweep $temps 27 {0.5 -2e-5 8e-7} {135e-9 3e-10 5e-13} 40
