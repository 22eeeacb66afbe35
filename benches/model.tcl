# ------------------------------------------------------------------------------
# model.tcl   model bench: fits, Verilator model and wake-up error
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] wake.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # fit windows, as shares of the final value
    variable slew_low       0.3
    variable slew_high      0.7
    variable tail_high      0.02
    variable tail_low       0.005

    # slew window top as a share of the knee, and its refits
    variable slew_top       0.9
    variable slew_passes    20

    # last approach: least raw samples, least error ratio, resampled points
    variable tail_least     4
    variable tail_ratio     1.2
    variable tail_points    50

    # knee scan and golden sections
    variable knee_low       0.2
    variable knee_high      1.5
    variable knee_step      0.01
    variable knee_points    1000
    variable knee_tolerance 1e-6
    variable golden_steps   100

    # largest residuals of the dc fits
    variable vref_residual  0.2e-3
    variable idd_residual   0.02

    variable record_step_ns 200
    variable model_sources  {model/lavref.sv model/lavref_tb.sv}
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# One of the project's bench decks under a title of its own, after the
# corner's header and the signoff netlist. The leaf schematics that the deck
# includes through ip/lavref.spice come after that netlist, so ngspice keeps
# the configured blocks and ignores the redefinitions.
proc model::bench_deck {title bench} {
    variable root
    set lines [split [slurp [file join $root benches $bench.sp]] \n]
    return [join [list \
        "lavref model $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        {*}[lrange $lines 1 end]] \n]
}

proc model::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Run one deck in the run folder. ngspice finds its start-up file through
# SPICE_USERINIT_DIR, which the sign-off tool sets.
proc model::simulate {folder name text record} {
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    file delete -force [file join $folder $record]
    write_file $deck $text

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "cannot run ngspice on $name.sp: $message"
    }
    set text [slurp $log]
    if {$status} {
        set reason "exit status [lindex [dict get $options -errorcode] 2]"
        regexp -line {^.*[Ee]rror.*$} $text reason
        error "ngspice fails on $name.sp: $reason"
    }
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $text line]} {
        error "ngspice reports on $name.sp: $line"
    }
    if {![file isfile [file join $folder $record]]} {
        error "ngspice wrote no $record for $name.sp"
    }
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

# least-squares polynomial, coefficients from the constant term up
proc model::polyfit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < $degree + 2} {
        error "a fit of degree $degree needs [expr {$degree + 2}] points, it has $count"
    }
    set size [expr {$degree + 1}]

    # normal equations
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** ($row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * $x ** $row}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $pivot] == 0.0} {
            error "the fit of degree $degree is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

proc model::polyval {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

proc model::largest_residual {xs ys coefficients} {
    set largest 0.0
    foreach x $xs y $ys {
        set largest [expr {max($largest, abs($y - [polyval $coefficients $x]))}]
    }
    return $largest
}

# Fit y against x - reference with the given degree, and refuse a fit whose
# largest residual is over limit. Gives the coefficients padded to degree 2.
proc model::checked_fit {what xs ys reference degree limit} {
    set shifted {}
    foreach x $xs {
        lappend shifted [expr {$x - $reference}]
    }
    set coefficients [polyfit $shifted $ys $degree]
    set residual [largest_residual $shifted $ys $coefficients]
    if {$residual > $limit} {
        error [format "the fit of %s leaves a residual of %.4g, over %.4g" $what $residual $limit]
    }
    while {[llength $coefficients] < 3} {
        lappend coefficients 0.0
    }
    return $coefficients
}

# VREF and supply current against temperature (quadratic) and supply (line)
proc model::static_fit {temperature_path supply_path temp_ref vdd_ref} {
    variable vref_residual
    variable idd_residual

    set sweep [wake::read_record $temperature_path {temp-sweep v(vref) i(vdd)}]
    set temps [dict get $sweep temp-sweep]
    set vrefs [dict get $sweep vref]
    set idds  [lmap current [dict get $sweep i(vdd)] {expr {-$current}}]
    set mean_idd [expr {[tcl::mathfunc::abs [wake::mean $temps $idds [lindex $temps 0]]]}]
    lassign [checked_fit "VREF against temperature" $temps $vrefs $temp_ref 2 $vref_residual] \
        vref_0 vref_t1 vref_t2
    lassign [checked_fit "the supply current against temperature" $temps $idds $temp_ref 2 \
        [expr {$idd_residual * $mean_idd}]] idd_0 idd_t1 idd_t2

    set sweep [wake::read_record $supply_path {v-sweep v(vref) i(vdd)}]
    set vdds  [dict get $sweep v-sweep]
    set vrefs [dict get $sweep vref]
    set idds  [lmap current [dict get $sweep i(vdd)] {expr {-$current}}]
    set vref_line [lindex [checked_fit "VREF against VDD" $vdds $vrefs $vdd_ref 1 $vref_residual] 1]
    set idd_line  [lindex [checked_fit "the supply current against VDD" $vdds $idds $vdd_ref 1 \
        [expr {$idd_residual * $mean_idd}]] 1]

    foreach {name value} [list vref_0 $vref_0 idd_0 $idd_0] {
        if {$value <= 0} {
            error [format "the fit gives %s = %.4g at the corner, not positive" $name $value]
        }
    }
    return [dict create temp_ref $temp_ref vdd_ref $vdd_ref \
        vref_0 $vref_0 vref_t1 $vref_t1 vref_t2 $vref_t2 vref_line $vref_line \
        idd_0 $idd_0 idd_t1 $idd_t1 idd_t2 $idd_t2 idd_line $idd_line]
}

# straight line a + b (t - origin) through ln y by least squares
proc model::log_fit {times values origin} {
    set xs {}
    set ys {}
    foreach time $times value $values {
        lappend xs [expr {$time - $origin}]
        lappend ys [expr {log($value)}]
    }
    return [polyfit $xs $ys 1]
}

# count values evenly spaced from first to last, read off the record
proc model::resample {times values first last count} {
    set step [expr {($last - $first) / ($count - 1)}]
    set grid {}
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$first + $index * $step}]
        lappend grid $time
        lappend samples [wake::value_at $times $values $time]
    }
    return [list $grid $samples]
}

# Slew line through the crossings of the window levels, scaled by scale.
# Gives the slew and the time where the line leaves VREF = 0.
proc model::slew_fit {times vrefs start final scale} {
    variable slew_low
    variable slew_high

    set low_level  [expr {$slew_low * $scale}]
    set high_level [expr {$slew_high * $scale}]
    set low  [wake::crossing $times $vrefs [expr {$low_level * $final}] $start]
    set high [wake::crossing $times $vrefs [expr {$high_level * $final}] $start]
    if {$low eq "" || $high eq ""} {
        error [format "VREF never rises through %.0f%% and %.0f%% of its final value" \
            [expr {$low_level * 100}] [expr {$high_level * 100}]]
    }
    set slew [expr {($high_level - $low_level) * $final / ($high - $low)}]
    return [list $slew [expr {$low - $low_level * $final / $slew}]]
}

# Last approach, as {begin finish sign}. It ends where the error last leaves
# tail_low and starts where it last leaves tail_high before that. An error
# that never reaches tail_high after its last change of sign starts at its
# peak instead.
proc model::tail_window {times errors start final} {
    variable tail_high
    variable tail_low
    variable tail_least
    variable tail_ratio

    set last [expr {[llength $times] - 1}]
    for {set exit $last} {$exit >= 0} {incr exit -1} {
        if {abs([lindex $errors $exit]) > $tail_low * $final} {
            break
        }
    }
    if {$exit == $last || $exit < 0 || [lindex $times $exit] <= $start} {
        error [format "VREF never settles within %.1f%% of its final value" [expr {$tail_low * 100}]]
    }
    set sign [expr {[lindex $errors $exit] > 0 ? 1.0 : -1.0}]
    set low_level  [expr {$tail_low * $final}]
    set high_level [expr {$tail_high * $final}]
    set finish [wake::interpolate [expr {$sign * [lindex $errors $exit]}] [lindex $times $exit] \
        [expr {$sign * [lindex $errors $exit+1]}] [lindex $times $exit+1] $low_level]

    set first $exit
    set reached 0
    while {$first > 0} {
        set before [expr {$sign * [lindex $errors $first-1]}]
        if {$before <= 0} {
            break
        }
        if {$before >= $high_level} {
            set reached 1
            break
        }
        incr first -1
    }
    if {$reached} {
        set begin [wake::interpolate $before [lindex $times $first-1] \
            [expr {$sign * [lindex $errors $first]}] [lindex $times $first] $high_level]
        set peak $high_level
    } else {
        set peak 0.0
        for {set index $first} {$index <= $exit} {incr index} {
            if {$sign * [lindex $errors $index] > $peak} {
                set peak  [expr {$sign * [lindex $errors $index]}]
                set begin [lindex $times $index]
            }
        }
    }

    set count [expr {$exit - $first + 1}]
    set span  [expr {$peak / $low_level}]
    if {$count < $tail_least || $span < $tail_ratio} {
        error [format "the last approach has %d samples over an error ratio of %.2f, under %d and %.2f" \
            $count $span $tail_least $tail_ratio]
    }
    return [list $begin $finish $sign]
}

# Mean square of the model's VREF against the record's samples, with the
# knee given and the times counted from the start of the slew line.
proc model::knee_cost {grid samples slew final tau knee} {
    set knee_time [expr {$knee * $final / $slew}]
    set step      [expr {($knee - 1.0) * $final}]
    set sum 0.0
    foreach time $grid sample $samples {
        if {$time < $knee_time} {
            set model [expr {$slew * $time}]
        } else {
            set model [expr {$final + $step * exp(($knee_time - $time) / $tau)}]
        }
        set sum [expr {$sum + ($model - $sample) ** 2}]
    }
    return [expr {$sum / [llength $grid]}]
}

# Knee of least squares over the last approach, scanned over knee_low to
# knee_high and refined by golden sections. A fit from the start of the slew
# line alone is ruled by the rounded corner at the knee and misses the
# overshoot that sets the wake-up time. Under 1, two knees can give the same
# exponential through the last approach, so of the scan's minima the one
# that fits better from the start of the slew line is taken.
proc model::knee_fit {times vrefs slew_start begin finish slew final tau} {
    variable knee_low
    variable knee_high
    variable knee_step
    variable knee_points
    variable knee_tolerance
    variable golden_steps

    lassign [resample $times $vrefs $begin $finish $knee_points] grid samples
    set grid [lmap time $grid {expr {$time - $slew_start}}]
    set cost [list model::knee_cost $grid $samples $slew $final $tau]
    lassign [resample $times $vrefs $slew_start $finish $knee_points] grid samples
    set grid [lmap time $grid {expr {$time - $slew_start}}]
    set whole [list model::knee_cost $grid $samples $slew $final $tau]

    # scan
    set steps [expr {int(round(($knee_high - $knee_low) / $knee_step))}]
    set costs {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend costs [{*}$cost [expr {$knee_low + $index * $knee_step}]]
    }
    set best ""
    set best_whole Inf
    for {set index 1} {$index < $steps} {incr index} {
        set here [lindex $costs $index]
        if {$here < [lindex $costs $index-1] && $here <= [lindex $costs $index+1]} {
            set value [{*}$whole [expr {$knee_low + $index * $knee_step}]]
            if {$value < $best_whole} {
                set best $index
                set best_whole $value
            }
        }
    }
    if {$best eq ""} {
        error [format "the least-squares knee lies at the edge of its range, %.2f to %.2f" \
            $knee_low $knee_high]
    }

    # golden sections
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set below [expr {$knee_low + ($best - 1) * $knee_step}]
    set above [expr {$knee_low + ($best + 1) * $knee_step}]
    set inner [expr {$above - $ratio * ($above - $below)}]
    set outer [expr {$below + $ratio * ($above - $below)}]
    set inner_cost [{*}$cost $inner]
    set outer_cost [{*}$cost $outer]
    for {set step 0} {$step < $golden_steps && $above - $below > $knee_tolerance} {incr step} {
        if {$inner_cost < $outer_cost} {
            set above $outer
            set outer $inner
            set outer_cost $inner_cost
            set inner [expr {$above - $ratio * ($above - $below)}]
            set inner_cost [{*}$cost $inner]
        } else {
            set below $inner
            set inner $outer
            set inner_cost $outer_cost
            set outer [expr {$below + $ratio * ($above - $below)}]
            set outer_cost [{*}$cost $outer]
        }
    }
    if {$above - $below > $knee_tolerance} {
        error "the least-squares knee does not converge in $golden_steps golden sections"
    }
    return [expr {0.5 * ($below + $above)}]
}

# Phases of the wake-up from an EN-rise record with supply current. The
# times are in seconds from the EN edge at start.
proc model::wake_fit {times vrefs supplies start final} {
    variable slew_high
    variable slew_top
    variable slew_passes
    variable tail_points

    # rise, through the full slew window
    set scale 1.0
    lassign [slew_fit $times $vrefs $start $final $scale] slew slew_start

    # last approach
    set errors [lmap vref $vrefs {expr {$vref - $final}}]
    lassign [tail_window $times $errors $start $final] begin finish sign
    set window [resample $times $errors $begin $finish $tail_points]
    set tail_errors [lmap value [lindex $window 1] {expr {$sign * $value}}]
    set rate [lindex [log_fit [lindex $window 0] $tail_errors $begin] 1]
    if {$rate >= 0} {
        error "the last approach does not decay"
    }
    set tau [expr {-1.0 / $rate}]

    # The slew window must stay under the knee, else it reads the last
    # approach as slew. A low knee scales the window down and the knee is
    # fitted again.
    set settled 0
    for {set pass 0} {$pass < $slew_passes} {incr pass} {
        if {$pass > 0} {
            lassign [slew_fit $times $vrefs $start $final $scale] slew slew_start
        }
        if {$slew_start < $start} {
            error [format "the slew line starts %.3f us before the EN edge" \
                [expr {($start - $slew_start) * 1e6}]]
        }
        set knee [knee_fit $times $vrefs $slew_start $begin $finish $slew $final $tau]
        set next [expr {min(1.0, $slew_top * $knee / $slew_high)}]
        if {abs($next - $scale) < 1e-4} {
            set settled 1
            break
        }
        set scale $next
    }
    if {!$settled} {
        error "the slew window and the knee do not settle in $slew_passes passes"
    }
    set delay [expr {$slew_start - $start}]
    set knee_time [expr {$slew_start + $knee * $final / $slew}]

    # supply current of each phase, and the charge above the final current
    # after the knee, which the model releases with tau
    set end [lindex $times end]
    set idd_final [wake::mean $times $supplies [expr {$end - 100e-6}]]
    set idd_kick  [wake::mean $times $supplies $start $slew_start]
    set idd_slew  [wake::mean $times $supplies $slew_start $knee_time]
    set charge [expr {([wake::mean $times $supplies $knee_time] - $idd_final) * ($end - $knee_time)}]

    return [dict create delay $delay slew $slew knee $knee tau $tau \
        idd_kick $idd_kick idd_slew $idd_slew idd_excess [expr {$charge / $tau}]]
}

proc model::write_parameters {path parameters corner} {
    set channel [open $path w]
    puts $channel "# lavref model parameters at $corner, SI units"
    dict for {name value} $parameters {
        puts $channel [format "%-12s %.10g" $name $value]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Verilator model
# ------------------------------------------------------------------------------

proc model::build {folder} {
    variable root
    variable model_sources

    file mkdir $folder
    set log [file join $folder build.log]
    set sources [lmap source $model_sources {file join $root $source}]
    set command [list verilator --binary --timing --no-sched-zero-delay -Wall -j 2 \
        --Mdir $folder --top-module lavref_tb -o lavref_tb {*}$sources]
    if {[catch {exec {*}$command >& $log}]} {
        set reason "see $log"
        regexp -line {^%Error.*$} [slurp $log] reason
        error "the Verilator build fails: $reason"
    }
    set binary [file join $folder lavref_tb]
    if {![file executable $binary]} {
        error "the Verilator build made no $binary"
    }
    return $binary
}

# Run the model, giving its mean supply current in A over the run or from
# mean_from_us on. settings is a dict of the testbench's plusargs.
proc model::run {binary parameters settings} {
    set arguments [list +verilator+quiet +params=$parameters]
    dict for {name value} $settings {
        lappend arguments +$name=$value
    }
    if {[catch {exec $binary {*}$arguments 2>@1} output]} {
        set reason [string trim $output]
        regexp -line {^.*%Fatal.*$} $output reason
        error "the model stops: $reason"
    }
    if {![regexp -line {^idd_mean_na = (\S+)$} $output -> mean] || ![string is double -strict $mean]} {
        error "the model prints no mean supply current: [string trim $output]"
    }
    return [expr {$mean * 1e-9}]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc model::required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this is not a sign-off run"
    }
    return $::env($name)
}

proc model::main {} {
    variable record_step_ns

    set folder [required SIGNOFF_DIR]
    required SIGNOFF_HEADER
    required SIGNOFF_NETLIST
    required SPICE_USERINIT_DIR
    set corner [required SIGNOFF_CORNER]
    set vdd    [required SIGNOFF_VDD]
    set temp   [required SIGNOFF_TEMP]
    set ven    [required SIGNOFF_VEN]

    # transistor runs of the whole macro
    simulate $folder tc [bench_deck "temperature sweep" tc] tc.dat
    simulate $folder line [bench_deck "supply sweep" line] line.dat
    simulate $folder enable [bench_deck "EN rise" enable] wake.dat
    simulate $folder pd [bench_deck "power-down" pd] pd.dat

    # transistors' figures
    set enable_path [file join $folder wake.dat]
    set transistor [wake::measure $enable_path]
    set record   [wake::read_record $enable_path {time v(en) v(vref) i(vdd)}]
    set times    [dict get $record time]
    set supplies [lmap current [dict get $record i(vdd)] {expr {-$current}}]
    set ens      [dict get $record en]
    set start    [wake::crossing $times $ens [expr {[tcl::mathfunc::max {*}$ens] / 2.0}]]
    set end      [lindex $times end]
    set tran_idd [wake::mean $times $supplies [expr {$end - 100e-6}]]

    set record   [wake::read_record [file join $folder pd.dat] {time v(en) v(vref) i(vdd)}]
    set pd_times [dict get $record time]
    set pd_end   [lindex $pd_times end]
    set pd_supplies [lmap current [dict get $record i(vdd)] {expr {-$current}}]
    set tran_idd_off  [wake::mean $pd_times $pd_supplies [expr {$pd_end - 100e-6}]]
    set tran_vref_off [wake::mean $pd_times [dict get $record vref] [expr {$pd_end - 100e-6}]]

    # parameters
    set parameters [static_fit [file join $folder tc.dat] [file join $folder line.dat] $temp $vdd]
    dict set parameters idd_off $tran_idd_off
    set parameters [dict merge $parameters [wake_fit $times [dict get [wake::read_record \
        $enable_path] vref] $supplies $start [dict get $transistor vref_v]]]
    set parameter_path [file join $folder model.params]
    write_parameters $parameter_path $parameters $corner

    # model with the same EN edge, supply and temperature
    set binary [build [file join $folder verilator]]
    set model_path [file join $folder model_enable.dat]
    set common [dict create vdd $vdd temp $temp ven $ven sample_ns $record_step_ns]
    run $binary $parameter_path [dict merge $common [dict create \
        rise_us [expr {$start * 1e6}] stop_us [expr {$end * 1e6}] record $model_path]]
    set model [wake::measure $model_path]
    set record [wake::read_record $model_path {time v(en) v(vref) idd}]
    set model_times [dict get $record time]
    set model_idd [wake::mean $model_times [dict get $record idd] \
        [expr {[lindex $model_times end] - 100e-6}]]

    set pd_path [file join $folder model_pd.dat]
    set model_idd_off [run $binary $parameter_path [dict merge $common [dict create \
        rise_us 20 fall_us 600 stop_us 1200 mean_from_us 1100 record $pd_path]]]
    set record [wake::read_record $pd_path]
    set model_vref_off [wake::mean [dict get $record time] [dict get $record vref] 1100e-6]

    # figures
    set model_wake [dict get $model wake_us]
    set tran_wake  [dict get $transistor wake_us]
    if {$tran_wake <= 0} {
        error [format "the transistors' wake-up of %.3f us gives no relative error" $tran_wake]
    }
    set figures [list \
        wake_us          [format %.3f $model_wake] \
        vref_v           [format %.6f [dict get $model vref_v]] \
        idd_na           [format %.3f [expr {$model_idd * 1e9}]] \
        idd_off_na       [format %.4f [expr {$model_idd_off * 1e9}]] \
        vref_off_mv      [format %.4f [expr {$model_vref_off * 1e3}]] \
        tran_wake_us     [format %.3f $tran_wake] \
        tran_vref_v      [format %.6f [dict get $transistor vref_v]] \
        tran_idd_na      [format %.3f [expr {$tran_idd * 1e9}]] \
        tran_idd_off_na  [format %.4f [expr {$tran_idd_off * 1e9}]] \
        tran_vref_off_mv [format %.4f [expr {abs($tran_vref_off) * 1e3}]] \
        wake_err_pct     [format %.3f [expr {abs($model_wake - $tran_wake) / $tran_wake * 100}]]]
    return $figures
}

# Run main only as a script, so that the tests can source the procs.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} figures]} {
        puts stderr "model.tcl: [string map {\n { }} $figures]"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
