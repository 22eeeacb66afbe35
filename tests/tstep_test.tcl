# ------------------------------------------------------------------------------
# tstep_test.tcl   tests of the trim step measurement
# ------------------------------------------------------------------------------

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches trim tstep.tcl]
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
    if {[lsort [dict keys $figures]] ne {excursion_mv settle_us step_mv}} {
        error "script prints [list [dict keys $figures]] instead of excursion_mv, settle_us and step_mv"
    }
    return $figures
}

# measure through the procs and through the script, which must agree
proc measure_both {name} {
    set path    [case_file $name]
    set figures [tstep::measure $path]

    lassign [run_script [list $path]] status stdout stderr
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    if {[string trim $stderr] ne ""} {
        error "script writes to stderr: [string trim $stderr]"
    }
    set printed [printed_figures $stdout]
    foreach {figure tolerance} {settle_us 1e-3 excursion_mv 1e-4 step_mv 1e-4} {
        near "printed $figure" [dict get $printed $figure] [dict get $figures $figure] $tolerance
    }
    return $figures
}

# both routes must fail with a reason matching pattern and print no figure
proc reject {name pattern} {
    set path [case_file $name]
    refuse [list tstep::measure $path] [list $path] $pattern
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# The rise overshoots 14 mV past 0.506 V and settles in 5 + 40 ln(14/5.06) us,
# the fall undershoots 10 mV and settles in 5 + 20 ln(10/5) us.
case up_worse {
    set figures [measure_both tstep_up_worse.dat]
    set expected [expr {5.0 + 40.0 * log(14.0 / 5.06)}]
    near settle_us    [dict get $figures settle_us]    $expected [expr {0.01 * $expected}]
    near excursion_mv [dict get $figures excursion_mv] 14.0 0.01
    near step_mv      [dict get $figures step_mv]      6.0 0.01
}

# The rise overshoots 6 mV and settles in 5 + 20 ln(6/5.06) us, the fall
# undershoots 18 mV and settles in 5 + 60 ln(18/5) us.
case down_worse {
    set figures [measure_both tstep_down_worse.dat]
    set expected [expr {5.0 + 60.0 * log(18.0 / 5.0)}]
    near settle_us    [dict get $figures settle_us]    $expected [expr {0.01 * $expected}]
    near excursion_mv [dict get $figures excursion_mv] 18.0 0.01
    near step_mv      [dict get $figures step_mv]      6.0 0.01
}

# First-order steps between 0.45 and 0.5 V stay inside the span, and the
# rise (tau 30 us) settles later than the fall (tau 15 us).
case monotonic {
    set figures [measure_both tstep_monotonic.dat]
    set expected [expr {30.0 * log(10.0)}]
    near settle_us    [dict get $figures settle_us]    $expected [expr {0.01 * $expected}]
    near excursion_mv [dict get $figures excursion_mv] 0.0 0.001
    near step_mv      [dict get $figures step_mv]      50.0 0.01
}

# VREF moves 1.3 mV in the 200 ns before TRIM3 crosses its midpoint, as the
# other bits' drivers switch first. The settled windows must stop short of
# that, and the settling time still runs from the crossing.
case lead {
    set figures [measure_both tstep_lead.dat]
    set expected [expr {5.0 + 40.0 * log(14.0 / 5.06) - 0.205}]
    near settle_us    [dict get $figures settle_us]    $expected [expr {0.01 * $expected}]
    near excursion_mv [dict get $figures excursion_mv] 14.0 0.01
    near step_mv      [dict get $figures step_mv]      6.0 0.01
}

case signoff_dir {
    set stdout [run_in_signoff_dir {tstep_up_worse.dat tstep.dat}]
    set expected [expr {5.0 + 40.0 * log(14.0 / 5.06)}]
    near settle_us [dict get [printed_figures $stdout] settle_us] $expected [expr {0.01 * $expected}]
}

case no_pin   { reject tstep_no_pin.dat   "*TRIM3 never goes high*" }
case pin_high { reject tstep_pin_high.dat "*missing rising TRIM edge*" }
case no_fall  { reject tstep_no_fall.dat  "*missing falling TRIM edge*" }
case late     { reject tstep_late.dat     "*not settled*" }
case drift    { reject tstep_drift.dat    "*before the rise, so it is not settled*" }
case short    { reject tstep_short.dat    "*from the TRIM fall to the end*" }
case header   { reject tstep_header.dat   "*lacks the column v(trim3)*" }
case garbled  { reject tstep_garbled.dat  "*garbled line 201*" }
case missing  { reject tstep_absent.dat   "*no such file*" }

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

run_cases
