# ------------------------------------------------------------------------------
# dip_test.tcl   tests of the supply-dip recovery measurement
# ------------------------------------------------------------------------------

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches dip.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# the printed recover_us and kick_us, which must be the only output
proc printed_figures {stdout} {
    set lines [split [string trim $stdout] \n]
    if {[llength $lines] != 2
            || ![regexp {^recover_us = (\S+)$} [lindex $lines 0] -> recovery]
            || ![regexp {^kick_us = (\S+)$} [lindex $lines 1] -> kick]
            || ![string is double -strict $recovery] || ![string is double -strict $kick]} {
        error "script prints '[string trim $stdout]' instead of recover_us and kick_us"
    }
    return [list $recovery $kick]
}

proc printed_recovery {stdout} {
    return [lindex [printed_figures $stdout] 0]
}

# measure through the procs and through the script, which must agree;
# gives {recover_us kick_us}
proc measure_both {paths} {
    set figures [dip::measure $paths]
    set recovery [dict get $figures recover_us]
    set kick     [dict get $figures kick_us]

    lassign [run_script $paths] status stdout stderr
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    if {[string trim $stderr] ne ""} {
        error "script writes to stderr: [string trim $stderr]"
    }
    lassign [printed_figures $stdout] printed_recovery printed_kick
    near "printed recover_us" $printed_recovery $recovery 1e-3
    near "printed kick_us" $printed_kick $kick 1e-3
    return [list $recovery $kick]
}

# both routes must fail with a reason matching pattern and print no figure
proc reject {paths pattern} {
    refuse [list dip::measure $paths] $paths $pattern
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# VDD is back above 1.62 V 0.88 us into its return edge from 0.3 V (751.88 us)
# and 0.85 us into the edge from 0.6 V (751.85 us). VREF recovers from
# 752 us, so a start at the falling edge (700.12 us) would read 51.76 us long.

set slow_us [expr {752.0 + 50.0 * log(50.0) - 751.88}]
set fast_us [expr {752.0 + 20.0 * log(50.0) - 751.85}]
set ring_us [expr {772.0 + 60.0 * log(12.0) - 751.88}]

# KICK rises with the return edge at 751.5 us and falls through half the
# supply 0.1 us into its 0.2 us edge: at 782.1 us in the slow record and at
# 757.1 us in the fast one. In the ring record it is off again at 751.7 us,
# before VDD is back, and in the twice record it falls at 760.1 us, rises
# again at 770 us and falls for good at 790.1 us.
set slow_kick  [expr {782.1 - 751.88}]
set fast_kick  [expr {757.1 - 751.85}]
set twice_kick [expr {790.1 - 751.88}]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

case slow {
    lassign [measure_both [list [case_file dip_slow.dat]]] recovery kick
    near recover_us $recovery $::slow_us 0.2
    near kick_us $kick $::slow_kick 0.02
}

case fast {
    lassign [measure_both [list [case_file dip_fast.dat]]] recovery kick
    near recover_us $recovery $::fast_us 0.2
    near kick_us $kick $::fast_kick 0.02
}

case kick_twice {
    lassign [measure_both [list [case_file dip_twice.dat]]] recovery kick
    near recover_us $recovery $::slow_us 0.2
    near kick_us $kick $::twice_kick 0.02
}

# VREF enters the band about 12 us after VDD returns, overshoots to 0.56 V
# and leaves the band for the last time on its upper edge.
case overshoot {
    lassign [measure_both [list [case_file dip_ring.dat]]] recovery kick
    near recover_us $recovery $::ring_us 0.2
    near "kick_us of a kick over before the return" $kick 0.0 1e-9

    set record [wake::read_record [case_file dip_ring.dat] {time v(vdd) v(vref)}]
    set entry  [wake::crossing [dict get $record time] [dict get $record vref] 0.495 751e-6]
    if {($entry - 751.88e-6) * 1e6 > 20.0} {
        error [format "first entry at %.1f us is too late for this case" [expr {$entry * 1e6}]]
    }
}

case worst_first {
    lassign [measure_both [list [case_file dip_slow.dat] [case_file dip_fast.dat]]] recovery kick
    near recover_us $recovery $::slow_us 0.2
    near kick_us $kick $::slow_kick 0.02
}

case worst_second {
    lassign [measure_both [list [case_file dip_fast.dat] [case_file dip_slow.dat]]] recovery kick
    near recover_us $recovery $::slow_us 0.2
    near kick_us $kick $::slow_kick 0.02
}

# the longest kick and the slowest recovery come from different records
case worst_apart {
    lassign [measure_both [list [case_file dip_ring.dat] [case_file dip_fast.dat]]] recovery kick
    near recover_us $recovery $::ring_us 0.2
    near kick_us $kick $::fast_kick 0.02
    lassign [measure_both [list [case_file dip_fast.dat] [case_file dip_ring.dat]]] recovery kick
    near recover_us $recovery $::ring_us 0.2
    near kick_us $kick $::fast_kick 0.02
}

case settled_value {
    set record [wake::read_record [case_file dip_slow.dat] {time v(vdd) v(vref)}]
    set times  [dict get $record time]
    near "leaving 99%" [wake::crossing $times [dict get $record vdd] 1.782 "" fall] 700.012e-6 1e-12
    near "VREF before the dip" [wake::mean $times [dict get $record vref] 600e-6 700e-6] 0.5 1e-9
}

case signoff_dir {
    set stdout [run_in_signoff_dir {dip_fast.dat dip1.dat dip_slow.dat dip2.dat}]
    near recover_us [printed_recovery $stdout] $::slow_us 0.2
}

case late      { reject [list [case_file dip_slow.dat] [case_file dip_late.dat]] "*outside the band at the end*" }
case drift     { reject [list [case_file dip_drift.dat]]   "*not settled*" }
case flat      { reject [list [case_file dip_flat.dat]]    "*never dips*" }
case stuck     { reject [list [case_file dip_stuck.dat]]   "*never returns*" }
case short     { reject [list [case_file dip_short.dat]]   "*record ends*" }
case header    { reject [list [case_file dip_header.dat]]  "*lacks the column v(vref)*" }
case no_kick   { reject [list [case_file dip_nokick.dat]]  "*lacks the column v(xdut.xst.kick)*" }
case kick_on   { reject [list [case_file dip_fast.dat] [case_file dip_kickon.dat]] "*KICK is still on at the end*" }
case garbled   { reject [list [case_file dip_garbled.dat]] "*garbled line 201*" }
case missing   { reject [list [case_file dip_slow.dat] [case_file dip_absent.dat]] "*no such file*" }

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

run_cases
