# ------------------------------------------------------------------------------
# wake_test.tcl   tests of the wake-up measurement
# ------------------------------------------------------------------------------

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches wake.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# figures printed as name = number, which must be the only output
proc printed_figures {stdout} {
    set figures {}
    foreach line [split [string trim $stdout] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "script prints a line that is not a figure: '$line'"
        }
        dict set figures $name $value
    }
    if {[lsort [dict keys $figures]] ne {vref_v wake_us}} {
        error "script prints [list [dict keys $figures]] instead of vref_v and wake_us"
    }
    return $figures
}

# measure through the procs and through the script, which must agree
proc measure_both {arguments} {
    set figures [wake::measure [lindex $arguments end]]

    lassign [run_script $arguments] status stdout stderr
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    if {[string trim $stderr] ne ""} {
        error "script writes to stderr: [string trim $stderr]"
    }
    set printed [printed_figures $stdout]
    near "printed vref_v"  [dict get $printed vref_v]  [dict get $figures vref_v]  1e-6
    near "printed wake_us" [dict get $printed wake_us] [dict get $figures wake_us] 1e-3

    return $figures
}

# both routes must fail with a reason matching pattern and print no figure
proc reject {path pattern} {
    refuse [list wake::measure $path] [list $path] $pattern
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# EN crosses 0.9 V 5 ns into its 10 ns edge, while VREF starts with the edge.
case rise {
    set figures [measure_both [list [case_file wake_rise.dat]]]
    set expected [expr {40.0 * log(100.0) - 0.005}]
    near wake_us [dict get $figures wake_us] $expected [expr {0.01 * $expected}]
    near vref_v  [dict get $figures vref_v]  0.5 1e-4

    set record [wake::read_record [case_file wake_rise.dat]]
    set start  [wake::crossing [dict get $record time] [dict get $record en] 0.9]
    near "EN crossing" $start 100.005e-6 1e-12
}

# VREF peaks at 0.55 V 20 us after EN and decays with 100 us back to 0.5 V.
case overshoot {
    set figures [measure_both [list [case_file wake_overshoot.dat]]]
    set expected [expr {20.0 + 100.0 * log(10.0) - 0.005}]
    near wake_us [dict get $figures wake_us] $expected [expr {0.01 * $expected}]
    near vref_v  [dict get $figures vref_v]  0.5 1e-4

    # the first entry into the band must be far ahead of the last exit
    set record [wake::read_record [case_file wake_overshoot.dat]]
    set entry  [wake::crossing [dict get $record time] [dict get $record vref] 0.495]
    if {($entry - 100.005e-6) * 1e6 > $expected - 100.0} {
        error [format "first entry at %.1f us is too close to the last exit" [expr {$entry * 1e6}]]
    }
}

# EN ramps to 1.62 V over 100 us, so a fixed 0.9 V threshold would start
# 5.6 us late and a start at t = 0 would read 350 us long.
case ven_low {
    set figures [measure_both [list [case_file wake_ven_low.dat]]]
    set expected [expr {40.0 * log(100.0)}]
    near wake_us [dict get $figures wake_us] $expected [expr {0.01 * $expected}]
    near vref_v  [dict get $figures vref_v]  0.5 1e-4

    set record [wake::read_record [case_file wake_ven_low.dat]]
    set ens    [dict get $record en]
    near ven [tcl::mathfunc::max {*}$ens] 1.62 1e-9
    near "EN crossing" [wake::crossing [dict get $record time] $ens 0.81] 350e-6 1e-9
}

case signoff_dir {
    set stdout [run_in_signoff_dir {wake_rise.dat wake.dat}]
    set expected [expr {40.0 * log(100.0) - 0.005}]
    near wake_us [dict get [printed_figures $stdout] wake_us] $expected [expr {0.01 * $expected}]
}

case inside_band {
    set times  {0.0 1e-6 2e-6 3e-6 4e-6}
    set values {0.0 0.499 0.501 0.5 0.5}
    near "last exit" [wake::last_exit $times $values 0.5e-6 0.5 0.005] 0.5e-6 0.0
    near "last exit" [wake::last_exit $times {0.0 0.1 0.5 0.5 0.5} 0.5e-6 0.5 0.005] 1.9875e-6 1e-12
}

case mean {
    near "mean from 0"   [wake::mean {0.0 1.0 3.0} {0.0 2.0 2.0} 0.0] [expr {5.0 / 3.0}] 1e-12
    near "mean from 0.5" [wake::mean {0.0 1.0 3.0} {0.0 2.0 2.0} 0.5] [expr {4.75 / 2.5}] 1e-12
}

case drift      { reject [case_file wake_drift.dat]      "*drifts*" }
case no_edge    { reject [case_file wake_no_edge.dat]    "*EN never goes high*" }
case en_high    { reject [case_file wake_en_high.dat]    "*missing EN edge*" }
case garbled    { reject [case_file wake_garbled.dat]    "*garbled line 151*" }
case truncated  { reject [case_file wake_truncated.dat]  "*garbled line*" }
case missing    { reject [case_file wake_absent.dat]     "*no such file*" }
case empty      { reject [case_file wake_empty.dat]      "*empty file*" }
case header     { reject [case_file wake_header.dat]     "*lacks the column v(vref)*" }
case time_order { reject [case_file wake_time_order.dat] "*time does not increase*" }
case short      { reject [case_file wake_short.dat]      "*record ends*" }
case dead       { reject [case_file wake_dead.dat]       "*not positive*" }

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

run_cases
