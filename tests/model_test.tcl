# ------------------------------------------------------------------------------
# model_test.tcl   tests of the lavref model and its fits
# ------------------------------------------------------------------------------

set script [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source $script

set work [file join $root build model_test]
file delete -force $work
file mkdir $work
set binary [model::build [file join $work verilator]]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Run the model at one supply and temperature with EN rising at 20 us, and
# measure its record as the bench does.
proc wake_run {parameters vdd temp {extra {}}} {
    set path [file join $::work [file rootname [file tail $parameters]]_${vdd}_${temp}.dat]
    model::run $::binary [case_file $parameters] [dict merge \
        [dict create vdd $vdd temp $temp rise_us 20 stop_us 1560 sample_ns 200 record $path] $extra]
    return $path
}

proc settled_idd {path} {
    set record [wake::read_record $path {time v(en) v(vref) idd}]
    set times  [dict get $record time]
    return [wake::mean $times [dict get $record idd] [expr {[lindex $times end] - 100e-6}]]
}

proc value_after_edge {path column microseconds} {
    set record [wake::read_record $path [list time v(en) $column]]
    set times  [dict get $record time]
    set start  [wake::crossing $times [dict get $record en] 0.9]
    set key    [regsub {^v\((.*)\)$} $column {\1}]
    return [wake::value_at $times [dict get $record $key] [expr {$start + $microseconds * 1e-6}]]
}

# The final value is the record's own, or the one given for a record that
# does not settle.
proc read_fit {name {final ""}} {
    set record [wake::read_record [case_file $name] {time v(en) v(vref) i(vdd)}]
    set times  [dict get $record time]
    set start  [wake::crossing $times [dict get $record en] 0.9]
    set supplies [lmap current [dict get $record i(vdd)] {expr {-$current}}]
    if {$final eq ""} {
        set final [wake::mean $times [dict get $record vref] [expr {[lindex $times end] - 100e-6}]]
    }
    return [list $times [dict get $record vref] $supplies $start $final]
}

proc check_fit {name expected} {
    set phases [model::wake_fit {*}[read_fit $name]]
    dict for {key value} $expected {
        near $key [dict get $phases $key] $value [expr {0.01 * abs($value)}]
    }
}

# The model must stop with a reason matching pattern.
proc model_refuses {parameters pattern} {
    if {![catch {model::run $::binary $parameters {vdd 1.8 temp 27}} message]} {
        error "the model runs on [file tail $parameters]"
    }
    if {![string match -nocase $pattern $message]} {
        error "the model stops for another reason: $message"
    }
}

proc fit_refuses {call pattern} {
    if {![catch {uplevel 1 $call} message]} {
        error "the fit gives [list $message] instead of failing"
    }
    if {![string match -nocase $pattern $message]} {
        error "the fit fails for another reason: $message"
    }
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# delay 20 us, slew to 0.45 V at 10 mV/us (45 us), then tau 20 us from 10%:
# 20 + 45 + 20 ln 10 = 111.05 us
case known_wake {
    set path [wake_run model_known.params 1.8 27]
    set figures [wake::measure $path]
    near wake_us [dict get $figures wake_us] 111.0517 0.3
    near vref_v  [dict get $figures vref_v]  0.5 1e-6
    near "settled IDD" [settled_idd $path] 135e-9 0.01e-9
    near "IDD in the delay"    [value_after_edge $path idd 10] 400e-9 1e-12
    near "IDD in the slew"     [value_after_edge $path idd 40] 150e-9 1e-12
    near "VREF in the delay"   [value_after_edge $path v(vref) 10] 0.0 1e-12
    near "VREF in the slew"    [value_after_edge $path v(vref) 40] 0.2 1e-3

    # 20 us after the knee: 135 nA + 50 nA / e
    near "IDD after the knee"  [value_after_edge $path idd 85] 153.394e-9 0.1e-9
}

# knee 1.04: slew to 0.52 V by 62 us, then down with 15 us to within 1% at
# 62 + 15 ln 4 = 82.79 us
case overshoot_wake {
    set path [wake_run model_overshoot.params 1.8 27]
    near wake_us [dict get [wake::measure $path] wake_us] 82.7944 0.3
    set record [wake::read_record $path]
    near "peak VREF" [tcl::mathfunc::max {*}[dict get $record vref]] 0.52 1e-3
}

# 70 C, 1.98 V: 0.5 + 2e-5 (43) - 3e-7 (43^2) + 0.01 (0.18) = 0.5021053 V and
# 135 + 0.5 (43) + 0.002 (43^2) + 20 (0.18) = 163.798 nA
case curve_hot_high {
    set path [wake_run model_known.params 1.98 70]
    near vref_v [dict get [wake::measure $path] vref_v] 0.5021053 2e-6
    near "settled IDD" [settled_idd $path] 163.798e-9 0.01e-9
}

# 0 C, 1.62 V: 0.5 - 0.00054 - 0.0002187 - 0.0018 = 0.4974413 V and
# 135 - 13.5 + 1.458 - 3.6 = 119.358 nA
case curve_cold_low {
    set path [wake_run model_known.params 1.62 0]
    near vref_v [dict get [wake::measure $path] vref_v] 0.4974413 2e-6
    near "settled IDD" [settled_idd $path] 119.358e-9 0.01e-9
}

# EN high from 20 to 300 us only
case en_low {
    set path [file join $::work en_low.dat]
    set mean [model::run $::binary [case_file model_known.params] [dict create vdd 1.8 temp 27 \
        rise_us 20 fall_us 300 stop_us 800 mean_from_us 400 sample_ns 200 record $path]]
    near "mean IDD with EN low" $mean 0.2e-9 1e-15

    set record [wake::read_record $path {time v(en) v(vref) idd}]
    foreach time [dict get $record time] vref [dict get $record vref] idd [dict get $record idd] \
            en [dict get $record en] {
        if {$time < 20e-6 || $time > 300.0005e-6} {
            if {$en != 0.0 || $vref != 0.0 || $idd != 0.2e-9} {
                error [format "at %.4f us EN %g, VREF %g V and IDD %g A, not 0, 0 and 0.2 nA" \
                    [expr {$time * 1e6}] $en $vref $idd]
            }
        }
    }
    near "VREF before EN falls" [wake::value_at [dict get $record time] [dict get $record vref] 299e-6] \
        0.5 1e-4
}

case params_missing { model_refuses [case_file model_absent.params]   "*cannot open*" }
case params_garbled { model_refuses [case_file model_garbled.params]  "*line 17 is garbled*" }
case params_short   { model_refuses [case_file model_short.params]    "*lacks the parameter tau*" }
case params_none {
    if {![catch {exec $::binary +verilator+quiet +vdd=1.8 +temp=27 2>@1} message]} {
        error "the model runs without a parameter file"
    }
    if {![string match "*no parameter file*" $message]} {
        error "the model stops for another reason: $message"
    }
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

case polyfit {
    set xs {-2.0 -1.0 0.0 1.0 2.0 3.0}
    set ys [lmap x $xs {expr {3.0 - 2.0 * $x + 0.5 * $x * $x}}]
    foreach coefficient [model::polyfit $xs $ys 2] expected {3.0 -2.0 0.5} {
        near coefficient $coefficient $expected 1e-9
    }
    foreach coefficient [model::polyfit $xs [lmap x $xs {expr {1.0 + 4.0 * $x}}] 1] expected {1.0 4.0} {
        near coefficient $coefficient $expected 1e-9
    }
    fit_refuses {model::polyfit {1.0 2.0} {1.0 2.0} 1} "*needs 3 points*"
}

case static_fit {
    set fit [model::static_fit [case_file model_tc.dat] [case_file model_line.dat] 27 1.8]
    near vref_0    [dict get $fit vref_0]    0.5     1e-7
    near vref_t1   [dict get $fit vref_t1]   -2e-5   1e-8
    near vref_t2   [dict get $fit vref_t2]   8e-7    1e-9
    near vref_line [dict get $fit vref_line] 5e-3    1e-6
    near idd_0     [dict get $fit idd_0]     135e-9  1e-12
    near idd_t1    [dict get $fit idd_t1]    3e-10   1e-13
    near idd_t2    [dict get $fit idd_t2]    5e-13   1e-14
    near idd_line  [dict get $fit idd_line]  -7e-10  1e-12
}

case static_step {
    fit_refuses {model::static_fit [case_file model_tc_step.dat] [case_file model_line.dat] 27 1.8} \
        "*fit of VREF against temperature leaves a residual*"
}

case fit_overshoot {
    check_fit model_fit_over.dat {delay 10e-6 slew 1e4 tau 15e-6 knee 1.04
        idd_kick 450e-9 idd_slew 400e-9 idd_excess 20e-9}
}

case fit_undershoot {
    check_fit model_fit_under.dat {delay 12e-6 slew 6e3 tau 60e-6 knee 0.95
        idd_kick 320e-9 idd_slew 260e-9 idd_excess -25e-9}
}

# The 70% crossing lies past the knee, so the slew window must come down.
case fit_low_knee {
    check_fit model_fit_low_knee.dat {delay 12e-6 slew 5e3 tau 25e-6 knee 0.6
        idd_kick 300e-9 idd_slew 240e-9 idd_excess 30e-9}
}

# The window holds about eight ripple periods, and the part period at its
# edges moves the log-linear tau by about 2%.
case fit_ripple {
    set phases [model::wake_fit {*}[read_fit model_fit_ripple.dat]]
    near tau  [dict get $phases tau]  60e-6 3e-6
    near knee [dict get $phases knee] 0.95  0.01
    near slew [dict get $phases slew] 6e3   60
}

case fit_flat {
    fit_refuses {model::wake_fit {*}[read_fit model_fit_flat.dat 0.5]} "*never rises through 30% and 70%*"
}

case fit_late {
    fit_refuses {model::wake_fit {*}[read_fit model_fit_late.dat 0.5]} "*never settles within 0.5%*"
}

case fit_knee_range {
    fit_refuses {model::wake_fit {*}[read_fit model_fit_peak.dat]} "*knee lies at the edge of its range*"
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

case bench_outside_signoff {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    lassign [run_script {}] status stdout stderr
    if {$status == 0 || [string trim $stdout] ne ""} {
        error "the bench exits $status and prints '[string trim $stdout]' outside a sign-off run"
    }
    if {![string match "*SIGNOFF_DIR is not set*" $stderr]} {
        error "the bench fails for another reason: [string trim $stderr]"
    }
}

# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

run_cases
