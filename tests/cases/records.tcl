# ------------------------------------------------------------------------------
# records.tcl   time grid and wrdata writer for the test records
# ------------------------------------------------------------------------------
# The generator that sources this file sets ::folder, where the records go.

# Steps restart at 2 ns on every breakpoint and grow by 1.6 up to the largest
# step. A repeating jitter scales every step, so that the grid is never uniform.
proc grid {breakpoints end {largest 8e-6}} {
    set jitter {1.0 0.7 1.3 0.9 1.1 0.8}
    set times  {0.0}
    set time   0.0
    set count  0
    foreach mark [lsort -real -unique [concat $breakpoints [list $end]]] {
        set step 2e-9
        while {$time < $mark} {
            set scale  [lindex $jitter [expr {[incr count] % [llength $jitter]}]]
            set length [expr {min($step, $largest) * $scale}]
            if {$time + 1.5 * $length >= $mark} {
                set time $mark
            } else {
                set time [expr {$time + $length}]
            }
            lappend times $time
            set step [expr {$step * 1.6}]
        }
    }

    # round to the printed precision, so that values match the written times
    set rounded {}
    foreach time $times {
        set time [expr {double([format %.7e $time])}]
        if {$rounded eq {} || $time > [lindex $rounded end]} {
            lappend rounded $time
        }
    }
    return $rounded
}

proc field {value} {
    return [format "%s%.7e " [expr {$value >= 0 ? " " : ""}] $value]
}

# Each row is written as wrdata does under wr_singlescale and wr_vecnames.
proc write_record {name times first_wave second_wave {names {time v(en) v(vref)}}} {
    set channel [open [file join $::folder $name] w]
    set header " "
    foreach column $names {
        append header [format %-15s $column]
    }
    puts $channel $header
    foreach time $times {
        puts $channel "[field $time][field [apply $first_wave $time]][field [apply $second_wave $time]]"
    }
    close $channel
}

proc write_lines {name lines} {
    set channel [open [file join $::folder $name] w]
    puts $channel [join $lines \n]
    close $channel
}

proc read_lines {name} {
    set channel [open [file join $::folder $name] r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# lines with the last value of one row replaced by a non-number
proc garbled {lines index text} {
    return [lreplace $lines $index $index [regsub {\S+\s*$} [lindex $lines $index] $text]]
}
