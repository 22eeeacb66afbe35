# ------------------------------------------------------------------------------
# trim_test.tcl   tests of the trim measurement
# ------------------------------------------------------------------------------

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches trim.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source $script

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A run folder built from case files: the log (none for an empty name), the
# box sweeps by code and the slope sweeps by code.
proc trim_folder {log sweeps {slopes ""}} {
    if {$slopes eq ""} {
        set slopes $::slope_sweeps
    }
    close [file tempfile folder]
    file delete $folder
    file mkdir $folder
    if {$log ne ""} {
        file copy [case_file $log] [file join $folder trim.log]
    }
    foreach {code name} $sweeps {
        file copy [case_file $name] [file join $folder sweep_$code.dat]
    }
    foreach {code name} $slopes {
        file copy [case_file $name] [file join $folder slope_$code.dat]
    }
    return $folder
}

# figures through the procs and through the script, which must agree
proc measure_both {log sweeps {slopes ""}} {
    set folder [trim_folder $log $sweeps $slopes]
    try {
        set figures [trim::measure $folder]
        lassign [run_script [list $folder]] status stdout stderr
    } finally {
        file delete -force $folder
    }
    if {$status != 0} {
        error "script exits $status: [string trim $stderr]"
    }
    set printed [dict create]
    foreach line [split [string trim $stdout] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "script prints a line that is not a figure: '$line'"
        }
        dict set printed $name $value
    }
    foreach name {code error_pct min_step_mv max_step_mv tc_ppm slope_delta_uvk} {
        if {![dict exists $printed $name]} {
            error "script does not print $name"
        }
        near "printed $name" [dict get $printed $name] [dict get $figures $name] 1e-3
    }
    return $figures
}

# both routes must fail with a reason matching pattern and print no figure
proc reject {log sweeps pattern {slopes ""}} {
    set folder [trim_folder $log $sweeps $slopes]
    try {
        refuse [list trim::measure $folder] [list $folder] $pattern
    } finally {
        file delete -force $folder
    }
}

set slope_sweeps {0 trim_slope_tilt.dat 8 trim_slope_line.dat 15 trim_slope_bowl.dat}
set box_sweep    {8 trim_sweep_line.dat}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# 4.6 mV a step from 462 mV, with code 8 lifted 1.1 mV to 499.9 mV
case known {
    set figures [measure_both trim_known.log $::box_sweep]
    near code            [dict get $figures code] 8 0
    near error_pct       [dict get $figures error_pct] 0.02 1e-6
    near min_step_mv     [dict get $figures min_step_mv] 3.5 1e-6
    near max_step_mv     [dict get $figures max_step_mv] 5.7 1e-6
    near tc_ppm          [dict get $figures tc_ppm] 40.0 1e-6
    near slope_delta_uvk [dict get $figures slope_delta_uvk] 24.0 1e-6
}

# code 6 reads 1.2 mV under code 5, which must read as a negative step
case reversed {
    set figures [measure_both trim_reversed.log $::box_sweep]
    near min_step_mv [dict get $figures min_step_mv] -1.2 1e-6
    near max_step_mv [dict get $figures max_step_mv] 10.4 1e-6
}

# the largest step first, then last, with the smallest at the other end
case large_first {
    set figures [measure_both trim_large_first.log {9 trim_sweep_line.dat}]
    near max_step_mv [dict get $figures max_step_mv] 12.3 1e-6
    near min_step_mv [dict get $figures min_step_mv] 5.0 1e-6
    near code        [dict get $figures code] 9 0
}

case large_last {
    set figures [measure_both trim_large_last.log {10 trim_sweep_line.dat}]
    near max_step_mv [dict get $figures max_step_mv] 12.3 1e-6
    near min_step_mv [dict get $figures min_step_mv] 5.0 1e-6
    near code        [dict get $figures code] 10 0
}

# the worst pick in both orders, and the slope change taken on either side
case worst_order {
    near least   [trim::least   {3.0 -1.0 2.0}] -1.0 0
    near least   [trim::least   {2.0 3.0 -1.0}] -1.0 0
    near largest [trim::largest {9.0 1.0 2.0}]   9.0 0
    near largest [trim::largest {1.0 2.0 9.0}]   9.0 0
    near best    [trim::best_code {0.49 0.497 0.502 0.51} 0.5] 2 0
    near best    [trim::best_code {0.51 0.502 0.497 0.49} 0.5] 1 0

    set swapped {0 trim_slope_bowl.dat 8 trim_slope_line.dat 15 trim_slope_tilt.dat}
    set folder [trim_folder trim_known.log $::box_sweep $swapped]
    try {
        set figures [trim::measure $folder]
    } finally {
        file delete -force $folder
    }
    near slope_delta_uvk [dict get $figures slope_delta_uvk] 24.0 1e-6
}

# a bowl centred on the sweep has no slope, and its box figure is known
case bowl {
    lassign [trim::read_sweep [case_file trim_sweep_bowl.dat]] temps vrefs
    near slope [expr {[trim::slope $temps $vrefs] * 1e6}] 0.0 1e-6
    set mean 0.0
    foreach temp $temps {
        set mean [expr {$mean + 0.5 + 1e-6 * ($temp - 22.5) ** 2}]
    }
    set mean [expr {$mean / [llength $temps]}]
    set expected [expr {(1e-6 * 62.5 ** 2 - 1e-6 * 2.5 ** 2) / ($mean * 125.0) * 1e6}]
    near tc_ppm [trim::box_ppm $temps $vrefs] $expected 1e-6

    lassign [trim::read_sweep [case_file trim_sweep_tilt.dat]] temps vrefs
    near slope [expr {[trim::slope $temps $vrefs] * 1e6}] -4.0 1e-6
}

# six points in 25 C steps give the same slopes as the 5 C sweeps
case slope_steps {
    foreach {name expected} {trim_slope_line.dat 20.0 trim_slope_tilt.dat -4.0 trim_slope_bowl.dat 0.0 trim_slope_steep.dat 30.0} {
        lassign [trim::read_sweep [case_file $name]] temps vrefs
        near "points of $name" [llength $temps] 6 0
        near "slope of $name" [expr {[trim::slope $temps $vrefs] * 1e6}] $expected 1e-6
    }
}

# The box figure must come from the best code's own sweep and the slopes
# from the slope sweeps: a bowl at code 8 and a line among the slopes.
case own_files {
    set slopes {0 trim_slope_steep.dat 8 trim_slope_line.dat 15 trim_slope_line.dat}
    set figures [measure_both trim_known.log {8 trim_sweep_bowl.dat} $slopes]
    lassign [trim::read_sweep [case_file trim_sweep_bowl.dat]] temps vrefs
    near tc_ppm          [dict get $figures tc_ppm] [trim::box_ppm $temps $vrefs] 1e-9
    near slope_delta_uvk [dict get $figures slope_delta_uvk] 10.0 1e-6
    near slope8_uvk      [dict get $figures slope_uvk 8] 20.0 1e-6
}

case missing_code   { reject trim_missing.log $::box_sweep "*no record of code 11*" }
case garbled_code   { reject trim_garbled.log $::box_sweep "*garbled line*" }
case missing_sweep  { reject trim_known.log {9 trim_sweep_line.dat} "*no such file*sweep_8.dat*" }
case missing_slope  {
    reject trim_known.log $::box_sweep "*no such file*slope_15.dat*" {0 trim_slope_tilt.dat 8 trim_slope_line.dat}
}
case short_sweep    { reject trim_known.log {8 trim_sweep_short.dat} "*sweep_8.dat does not span*" }
case short_slope    {
    reject trim_known.log $::box_sweep "*slope_8.dat does not span*" {0 trim_slope_tilt.dat 8 trim_slope_short.dat 15 trim_slope_bowl.dat}
}
case missing_log    { reject "" $::box_sweep "*no such file*trim.log*" }

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

run_cases
