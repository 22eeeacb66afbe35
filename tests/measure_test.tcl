# ------------------------------------------------------------------------------
# measure_test.tcl   tests of the measurements written in the benches
# ------------------------------------------------------------------------------

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set misses [file join $root tests misses]

if {[auto_execok ngspice] eq ""} {
    puts stderr "measure_test.tcl: ngspice is not on PATH"
    exit 2
}

# figures printed by one case deck
proc figures {deck} {
    set work [file tempfile path]
    close $work
    file delete $path
    file mkdir $path
    set channel [open [file join $path .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set code [catch {exec sh -c "cd '$path' && ngspice -b '[file join $::cases $deck]' 2>&1"} output]
    file delete -force $path
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc near {what values name expected tolerance} {
    if {![dict exists $values $name]} {
        error "$what: no $name printed"
    }
    set value [dict get $values $name]
    if {abs($value - $expected) > $tolerance} {
        error [format "%s: %s is %.6g, expected %.6g within %.3g" $what $name $value $expected $tolerance]
    }
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

proc absent {what values name} {
    if {[dict exists $values $name]} {
        error "$what: $name printed as [dict get $values $name]"
    }
}

# loop gain and phase margin, tian.inc
proc case_tian_one_pole {} {
    set values [figures tian_one_pole.sp]
    near "one pole" $values pm_deg 90.06 0.3
    near "one pole" $values ugf_hz 1.0e6 1.0e4
}

proc case_tian_two_pole {} {
    set values [figures tian_two_pole.sp]
    near "two poles" $values pm_deg 51.90 0.3
    near "two poles" $values ugf_hz 786.2e3 7.9e3
}

proc case_tian_no_crossing {} {
    absent "no crossing" [figures tian_no_crossing.sp] pm_deg
}

# box-method temperature coefficient, ppm.inc
proc case_ppm_rising {} {
    near "rising" [figures ppm_rising.sp] ppm 199.68 0.2
}

proc case_ppm_falling {} {
    near "falling" [figures ppm_falling.sp] ppm 200.32 0.2
}

proc case_ppm_bow {} {
    near "bow" [figures ppm_bow.sp] ppm 34.967 0.05
}

proc case_ppm_no_vref {} {
    absent "no vref" [figures ppm_no_vref.sp] ppm
}

# line, dvref.inc
proc case_dvref_rising {} {
    near "rising" [figures dvref_rising.sp] dvref_mv 3.6 0.01
}

proc case_dvref_falling {} {
    near "falling" [figures dvref_falling.sp] dvref_mv 7.2 0.01
}

# enable figures, figures.inc
proc case_figures_known {} {
    set values [figures figures_known.sp]
    near "known" $values idd_na 150 0.5
    near "known" $values vref_mv 500 0.1
    near "known" $values ia_peak_ratio 2.0 0.01
    near "known" $values ikick_na 0.05 0.001
}

proc case_figures_no_edge {} {
    absent "no edge" [figures figures_no_edge.sp] ia_peak_ratio
}

# error after the supply ramps, ramp_error.inc
proc case_ramp_error_known {} {
    set values [figures ramp_error_known.sp]
    near "known" $values err10u_pct 0.5 0.001
    near "known" $values err10m_pct 2.0 0.001
}

# supply rejection, db1k.inc
proc case_db1k_lowpass {} {
    near "low-pass" [figures db1k_lowpass.sp] db_1k 40.00 0.05
}

proc case_db1k_gain {} {
    near "gain" [figures db1k_gain.sp] db_1k -20.00 0.05
}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

set expected_misses {}
if {[file exists $misses]} {
    set channel [open $misses r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend expected_misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set status 0
set names {
    tian_one_pole tian_two_pole tian_no_crossing
    ppm_rising ppm_falling ppm_bow ppm_no_vref
    dvref_rising dvref_falling
    figures_known figures_no_edge
    ramp_error_known
    db1k_lowpass db1k_gain
}
foreach name $names {
    if {[catch {case_$name} message]} {
        incr failed
        if {[lsearch -exact $expected_misses $name] >= 0} {
            puts "miss $name"
        } else {
            puts "FAIL $name: $message"
            set status 1
        }
    } else {
        incr passed
        puts "pass $name"
    }
}
puts "$passed passed, $failed failed"
exit $status
