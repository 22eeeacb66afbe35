# ------------------------------------------------------------------------------
# make_trim_cases.tcl   records of the trim measurement tests
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

proc write_file {name text} {
    set channel [open [file join $::here $name] w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice log with the 16 code records between other lines
proc code_log {values} {
    set lines {"Circuit: lavref_trim trim testbench" ""}
    set code 0
    foreach value $values {
        lappend lines "No. of Data Rows : 1" [format "trim_code %d %.6f" $code $value]
        incr code
    }
    return "[join $lines \n]\n"
}

# wrdata record of a dc temp sweep, -40 to 85 C in 5 C steps (25 C for slopes)
proc sweep_record {expression {step 5}} {
    set lines [list [format "%-16s %s" temp-sweep v(vref)]]
    for {set temp -40} {$temp <= 85} {incr temp $step} {
        set value [expr [string map [list T $temp] $expression]]
        lappend lines [format " %.7e  %.7e" $temp $value]
    }
    return "[join $lines \n]\n"
}

# evenly spaced codes, 462 mV at code 0 and 4.6 mV a step, best code 8
set even {}
for {set code 0} {$code < 16} {incr code} {
    lappend even [expr {0.462 + 0.0046 * $code + ($code == 8 ? 0.0011 : 0.0)}]
}
write_file trim_known.log [code_log $even]

# code 6 reads below code 5
set reversed $even
lset reversed 6 [expr {[lindex $even 5] - 0.0012}]
write_file trim_reversed.log [code_log $reversed]

# the largest step first and the smallest last, and the other way round
set first {0.450 0.4623}
set last {0.450}
for {set code 2} {$code < 16} {incr code} {
    lappend first [expr {[lindex $first end] + 0.005}]
}
for {set code 1} {$code < 15} {incr code} {
    lappend last [expr {[lindex $last end] + 0.005}]
}
lappend last [expr {[lindex $last end] + 0.0123}]
write_file trim_large_first.log [code_log $first]
write_file trim_large_last.log  [code_log $last]

# code 11 missing, and code 4 garbled
write_file trim_missing.log [string map {"trim_code 11 " "trim_cod"} [code_log $even]]
write_file trim_garbled.log [string map {"trim_code 4 0.480400" "trim_code 4 0.48o400"} [code_log $even]]

# sweeps: a straight line of 20 uV/K, a bowl, and the slope codes 0 and 15
write_file trim_sweep_line.dat  [sweep_record {0.500 + 20e-6 * (T - 22.5)}]
write_file trim_sweep_bowl.dat  [sweep_record {0.500 + 1e-6 * (T - 22.5) ** 2}]
write_file trim_sweep_tilt.dat  [sweep_record {0.470 - 4e-6 * (T - 22.5)}]
write_file trim_sweep_short.dat [join [lrange [split [sweep_record {0.5}] \n] 0 10] \n]

# slope sweeps in 25 C steps, the same lines and bowl
write_file trim_slope_line.dat  [sweep_record {0.500 + 20e-6 * (T - 22.5)} 25]
write_file trim_slope_bowl.dat  [sweep_record {0.500 + 1e-6 * (T - 22.5) ** 2} 25]
write_file trim_slope_tilt.dat  [sweep_record {0.470 - 4e-6 * (T - 22.5)} 25]
write_file trim_slope_steep.dat [sweep_record {0.470 + 30e-6 * (T - 22.5)} 25]
write_file trim_slope_short.dat [join [lrange [split [sweep_record {0.5} 25] \n] 0 4] \n]
