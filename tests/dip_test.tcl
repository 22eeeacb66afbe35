# ------------------------------------------------------------------------------
# dip_test.tcl   tests of the supply-dip recovery measurement
# ------------------------------------------------------------------------------

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches dip.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# the printed recover_us, which must be the only output
proc printed_recovery {stdout} {
    set lines [split [string trim $stdout] \n]
    if {[llength $lines] != 1 || ![regexp {^recover_us = (\S+)$} [lindex $lines 0] -> value]
            || ![string is double -strict $value]} {
        error "script prints '[string trim $stdout]' instead of one recover_us"
    }
    return $value
}

# measure through the procs and through the script, which must agree
proc measure_both {paths} {
    set recovery [dict get [dip::measure $paths] recover_us]

    lassign [run_script $paths] status stdout stderr
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    if {[string trim $stderr] ne ""} {
        error "script writes to stderr: [string trim $stderr]"
    }
    near "printed recover_us" [printed_recovery $stdout] $recovery 1e-3
    return $recovery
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

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

case slow {
    near recover_us [measure_both [list [case_file dip_slow.dat]]] $::slow_us 0.2
}

case fast {
    near recover_us [measure_both [list [case_file dip_fast.dat]]] $::fast_us 0.2
}

# VREF enters the band about 12 us after VDD returns, overshoots to 0.56 V
# and leaves the band for the last time on its upper edge.
case overshoot {
    near recover_us [measure_both [list [case_file dip_ring.dat]]] $::ring_us 0.2

    set record [wake::read_record [case_file dip_ring.dat] {time v(vdd) v(vref)}]
    set entry  [wake::crossing [dict get $record time] [dict get $record vref] 0.495 751e-6]
    if {($entry - 751.88e-6) * 1e6 > 20.0} {
        error [format "first entry at %.1f us is too late for this case" [expr {$entry * 1e6}]]
    }
}

case worst_first {
    near recover_us [measure_both [list [case_file dip_slow.dat] [case_file dip_fast.dat]]] $::slow_us 0.2
}

case worst_second {
    near recover_us [measure_both [list [case_file dip_fast.dat] [case_file dip_slow.dat]]] $::slow_us 0.2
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
case garbled   { reject [list [case_file dip_garbled.dat]] "*garbled line 201*" }
case missing   { reject [list [case_file dip_slow.dat] [case_file dip_absent.dat]] "*no such file*" }

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

run_cases
