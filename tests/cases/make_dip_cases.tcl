# ------------------------------------------------------------------------------
# make_dip_cases.tcl   writes the dip.dat test records
# ------------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]
source [file join $folder records.tcl]

set level   1.8
set settle  0.5
set bottom  0.25
set fall    700e-6
set names   {time v(vdd) v(vref) v(xdut.xst.kick)}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# VDD falls to low in 1 us at fall, stays there 50 us and returns in 1 us
proc supply {time low} {
    set edges [list $::fall [expr {$::fall + 1e-6}] [expr {$::fall + 51e-6}] [expr {$::fall + 52e-6}]]
    lassign $edges t0 t1 t2 t3
    if {$time <= $t0 || $time >= $t3} {
        return $::level
    }
    if {$time < $t1} {
        return [expr {$::level + ($low - $::level) * ($time - $t0) / 1e-6}]
    }
    if {$time <= $t2} {
        return $low
    }
    return [expr {$low + ($::level - $low) * ($time - $t2) / 1e-6}]
}

# VREF sits at its settled value, sags linearly to the bottom during the dip,
# then recovers from the bottom with tau once VDD is back at its level.
proc recovery {time tau} {
    set back [expr {$::fall + 52e-6}]
    if {$time <= $::fall} {
        return $::settle
    }
    if {$time < $back} {
        return [expr {$::settle + ($::bottom - $::settle) * ($time - $::fall) / 52e-6}]
    }
    return [expr {$::settle - ($::settle - $::bottom) * exp(-($time - $back) / $tau)}]
}

# After VDD returns VREF rises in 20 us to a peak of 0.56 V (half a cosine)
# and decays with 60 us back to its settled value.
proc overshoot {time} {
    set back [expr {$::fall + 52e-6}]
    set peak [expr {$back + 20e-6}]
    if {$time < $back} {
        return [recovery $time 1.0]
    }
    if {$time <= $peak} {
        set phase [expr {acos(-1) * ($time - $back) / 20e-6}]
        return [expr {$::bottom + (0.56 - $::bottom) * (1.0 - cos($phase)) / 2.0}]
    }
    return [expr {$::settle + 0.06 * exp(-($time - $peak) / 60e-6)}]
}

# drifting by 2 mV over the 200 us before the dip
proc early_drift {time} {
    set value [recovery $time 40e-6]
    if {$time < $::fall && $time > $::fall - 200e-6} {
        set value [expr {$value + 2e-3 * ($time - $::fall + 200e-6) / 200e-6}]
    }
    return $value
}

# KICK at the supply level between on and off, with 0.2 us edges
proc kick {time on off} {
    set edge 0.2e-6
    if {$time <= $on || $time >= $off + $edge} {
        return 0.0
    }
    if {$time < $on + $edge} {
        return [expr {$::level * ($time - $on) / $edge}]
    }
    if {$time <= $off} {
        return $::level
    }
    return [expr {$::level * (1.0 - ($time - $off) / $edge)}]
}

# a kick that stops, starts again and stops for good
proc pulses {time} {
    return [expr {max([kick $time 751.5e-6 760e-6], [kick $time 770e-6 790e-6])}]
}

# Each row holds the supply, VREF and KICK, as dip.sp writes them.
proc write_dip {name times supply vref kick {columns ""}} {
    if {$columns eq ""} {
        set columns $::names
    }
    set channel [open [file join $::folder $name] w]
    set header " "
    foreach column $columns {
        append header [format %-15s $column]
    }
    puts $channel $header
    foreach time $times {
        set row [field $time]
        foreach wave [list $supply $vref $kick] {
            append row [field [apply $wave $time]]
        }
        puts $channel $row
    }
    close $channel
}

set vdd_low   {{time} {supply $time 0.3}}
set vdd_mid   {{time} {supply $time 0.6}}
set vdd_flat  {{time} {return $::level}}
set vdd_stuck {{time} {expr {$time < $::fall ? $::level : 0.3}}}
set vref_slow {{time} {recovery $time 50e-6}}
set vref_fast {{time} {recovery $time 20e-6}}
set vref_late {{time} {recovery $time 400e-6}}
set vref_ring {{time} {overshoot $time}}
set vref_drift {{time} {early_drift $time}}
set kick_none  {{time} {return 0.0}}
set kick_long  {{time} {kick $time 751.5e-6 782e-6}}
set kick_short {{time} {kick $time 751.5e-6 757e-6}}
set kick_early {{time} {kick $time 751.2e-6 751.6e-6}}
set kick_stuck {{time} {kick $time 751.5e-6 2e-3}}
set kick_twice {{time} {pulses $time}}

set marks [list $fall [expr {$fall + 1e-6}] [expr {$fall + 51e-6}] [expr {$fall + 52e-6}]]
foreach edge {751.2e-6 751.4e-6 751.5e-6 751.6e-6 751.7e-6 757e-6 757.2e-6 760e-6 760.2e-6 \
        770e-6 770.2e-6 782e-6 782.2e-6 790e-6 790.2e-6} {
    lappend marks $edge
}
set times [grid $marks 1.8e-3 4e-6]

# ------------------------------------------------------------------------------
# Records that measure
# ------------------------------------------------------------------------------

write_dip dip_slow.dat  $times $vdd_low $vref_slow $kick_long
write_dip dip_fast.dat  $times $vdd_mid $vref_fast $kick_short
write_dip dip_ring.dat  [grid [concat $marks [expr {$fall + 72e-6}]] 1.8e-3 4e-6] $vdd_low $vref_ring $kick_early
write_dip dip_twice.dat $times $vdd_low $vref_slow $kick_twice

# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

write_dip dip_late.dat    $times $vdd_low   $vref_late  $kick_none
write_dip dip_drift.dat   [grid [concat $marks [expr {$fall - 200e-6}]] 1.8e-3 4e-6] $vdd_low $vref_drift $kick_none
write_dip dip_flat.dat    $times $vdd_flat  $vref_slow  $kick_none
write_dip dip_stuck.dat   $times $vdd_stuck $vref_slow  $kick_none
write_dip dip_short.dat   [grid $marks 1.5e-3 4e-6] $vdd_low $vref_slow $kick_long
write_dip dip_header.dat  $times $vdd_low   $vref_slow  $kick_long {time v(vdd) v(out) v(xdut.xst.kick)}
write_dip dip_nokick.dat  $times $vdd_low   $vref_slow  $kick_long {time v(vdd) v(vref) v(kick)}
write_dip dip_kickon.dat  $times $vdd_low   $vref_slow  $kick_stuck

# one value replaced by a non-number
write_lines dip_garbled.dat [garbled [read_lines dip_slow.dat] 200 "2.5o0e-01 "]
