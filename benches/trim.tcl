# ------------------------------------------------------------------------------
# trim.tcl   trim bench: VREF at every code and the trimmed sweep
# ------------------------------------------------------------------------------

namespace eval trim {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable target 0.5
    variable codes  16
    variable slope_codes {0 8 15}

    # temperature sweeps, the box figure at the best code and the slopes
    variable sweep_first -40
    variable sweep_last  85
    variable sweep_step  5
    variable slope_step  25

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

proc trim::slurp {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# VREF at each code, from the lines "trim_code K VALUE" of the ngspice log,
# as a list indexed by code. Every code must appear exactly once.
proc trim::read_codes {path} {
    variable codes
    variable number

    set values [dict create]
    set line_number 0
    foreach line [split [slurp $path] \n] {
        incr line_number
        if {![regexp {^\s*trim_code\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> code value
        if {[llength $fields] != 3 || ![string is integer -strict $code]
                || ![regexp $number $value]} {
            error "garbled line $line_number: [string trim $line]"
        }
        if {$code < 0 || $code >= $codes} {
            error "code $code out of range on line $line_number"
        }
        if {[dict exists $values $code]} {
            error "code $code recorded twice"
        }
        dict set values $code $value
    }
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $values $code]} {
            error "no record of code $code in $path"
        }
        lappend result [dict get $values $code]
    }
    return $result
}

# temperature and VREF of one wrdata record of a dc temp sweep
proc trim::read_sweep {path} {
    variable number

    set lines [split [slurp $path] \n]
    set names {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] ne ""} {
            set names [string tolower [regexp -all -inline {\S+} $line]]
            break
        }
    }
    if {$names eq {}} {
        error "empty file: $path"
    }
    set temp_column [lsearch -exact $names temp-sweep]
    set vref_column [lsearch -exact $names v(vref)]
    if {$temp_column < 0 || $vref_column < 0} {
        error "header lacks temp-sweep or v(vref): $path"
    }

    set temps {}
    set vrefs {}
    foreach line [lrange $lines $line_number end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "garbled line $line_number of $path"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "garbled line $line_number of $path"
            }
        }
        set temp [lindex $fields $temp_column]
        if {[llength $temps] && $temp <= [lindex $temps end]} {
            error "temperature does not increase on line $line_number of $path"
        }
        lappend temps $temp
        lappend vrefs [lindex $fields $vref_column]
    }
    return [list $temps $vrefs]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# code with the least |VREF - target|, the lower code on a tie
proc trim::best_code {values target} {
    set best -1
    set least Inf
    set code 0
    foreach value $values {
        set error [expr {abs($value - $target)}]
        if {$error < $least} {
            set least $error
            set best $code
        }
        incr code
    }
    if {$best < 0} {
        error "no code to pick from"
    }
    return $best
}

# signed VREF(k+1) - VREF(k)
proc trim::steps {values} {
    if {[llength $values] < 2} {
        error "steps need two codes or more"
    }
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {$high - $low}]
    }
    return $result
}

proc trim::least {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc trim::largest {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [tcl::mathfunc::max {*}$values]
}

# least-squares slope of VREF against temperature
proc trim::slope {temps values} {
    set count [llength $temps]
    if {$count < 3 || $count != [llength $values]} {
        error "a slope needs three points or more, it has $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $temps y $values {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $temps y $values {
        set sum_xy [expr {$sum_xy + ($x - $mean_x) * ($y - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($x - $mean_x) ** 2}]
    }
    return [expr {$sum_xy / $sum_xx}]
}

# box method over the sweep's own span, as ppm.inc computes it
proc trim::box_ppm {temps values} {
    set count [llength $values]
    if {$count < 2 || $count != [llength $temps]} {
        error "a box figure needs two points or more, it has $count"
    }
    set span [expr {[largest $temps] - [least $temps]}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {$span <= 0 || $mean <= 0} {
        error "the sweep has no span or no positive VREF"
    }
    return [expr {([largest $values] - [least $values]) / ($mean * $span) * 1e6}]
}

# a sweep record that must span the whole temperature range
proc trim::read_span {path} {
    variable sweep_first
    variable sweep_last

    lassign [read_sweep $path] temps vrefs
    if {![llength $temps] || [least $temps] > $sweep_first || [largest $temps] < $sweep_last} {
        error "the sweep in [file tail $path] does not span $sweep_first to $sweep_last C"
    }
    return [list $temps $vrefs]
}

# Every figure from the log and the sweeps in folder. The box figure comes
# from sweep_K.dat at the best code, the slopes from slope_K.dat.
proc trim::measure {folder} {
    variable target
    variable slope_codes

    set values [read_codes [file join $folder trim.log]]
    set best   [best_code $values $target]
    set steps  [steps $values]

    set box [read_span [file join $folder sweep_$best.dat]]
    set slopes [dict create]
    foreach code $slope_codes {
        dict set slopes $code [slope {*}[read_span [file join $folder slope_$code.dat]]]
    }
    set centre [dict get $slopes 8]
    set slope_delta [largest [list \
        [expr {abs([dict get $slopes 0] - $centre)}] \
        [expr {abs([dict get $slopes 15] - $centre)}]]]

    return [dict create \
        values          $values \
        code            $best \
        error_pct       [expr {abs([lindex $values $best] - $target) / $target * 100}] \
        min_step_mv     [expr {[least $steps] * 1e3}] \
        max_step_mv     [expr {[largest $steps] * 1e3}] \
        tc_ppm          [box_ppm {*}$box] \
        slope_delta_uvk [expr {$slope_delta * 1e6}] \
        slope_uvk       [dict map {code value} $slopes {expr {$value * 1e6}}]]
}

# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

# checks of every point of a temperature sweep at the code in $code
namespace eval trim {
variable sweep_check {let balance = abs(v(xdut.za) - v(xdut.zb))
if vecmax(balance) > 10m
  echo "Error: a sweep point at code $code is not balanced"
  quit 1
end
if vecmin(abs(i(vdd))) < 20n
  echo "Error: a sweep point at code $code is in the zero-current state"
  quit 1
end
if vecmax(abs(i(vdd))) > 1u
  echo "Error: a sweep point at code $code is in the high-current state"
  quit 1
end}
}

# One ngspice run holds one mismatch sample: the 16 operating points, the
# pick of the best code and the sweeps, each code set by alterparam and reset.
# The slope sweeps take 25 C steps, because a least-squares slope needs few
# points and each point costs a gmin step.
proc trim::deck {} {
    variable root
    variable codes
    variable target
    variable slope_codes
    variable sweep_first
    variable sweep_last
    variable sweep_step
    variable slope_step
    variable sweep_check
    global env

    set code_list {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend code_list $code
    }
    return [string map [list \
        @HEADER@  $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@    $root \
        @CODES@   $code_list \
        @TARGET@  $target \
        @SLOPES@  $slope_codes \
        @SWEEP@   "$sweep_first $sweep_last $sweep_step" \
        @SLOPE@   "$sweep_first $sweep_last $slope_step" \
        @CHECK@   $sweep_check] {lavref_trim trim testbench
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/lavref_trim.spice
.include @ROOT@/benches/trim/pins.inc

* supplies and a static EN high through the driver
vdd  vdd  0 {vdd}
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

.option itl1=1000 itl2=2000
.include @ROOT@/benches/nodeset.inc
.include @ROOT@/benches/opcheck.inc

.control
save v(vref) v(xdut.za) v(xdut.zb) i(vdd)

* operating point at each code
set best_error = 1
set best_code = -1
foreach code @CODES@
  alterparam code = $code
  reset
  optran 0 1 1 0 10u 0
  op
  let vref_now = v(vref)
  let idd_now  = abs(i(vdd))
  let balance  = abs(v(xdut.za) - v(xdut.zb))
  if balance > 10m
    echo "Error: operating point at code $code not balanced"
    quit 1
  end
  if idd_now < 20n
    echo "Error: operating point at code $code in the zero-current state"
    quit 1
  end
  if idd_now > 1u
    echo "Error: operating point at code $code in the high-current state"
    quit 1
  end
  echo "trim_code $code $&vref_now"
  let error_now = abs(vref_now - @TARGET@)
  if error_now < $best_error
    set best_error = "$&error_now"
    set best_code = $code
  end
end
echo "trim_best $best_code"

* slope sweeps at codes 0, 8 and 15
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach code @SLOPES@
  alterparam code = $code
  reset
  optran 0 1 1 0 10u 0
  dc temp @SLOPE@
@CHECK@
  wrdata slope_{$code}.dat v(vref)
end

* box sweep at the best code
set code = $best_code
alterparam code = $code
reset
optran 0 1 1 0 10u 0
dc temp @SWEEP@
@CHECK@
wrdata sweep_{$code}.dat v(vref)
quit 0
.endc
.end}]
}

# Run the deck in the run folder. ngspice finds the start-up file through
# SPICE_USERINIT_DIR, which the sign-off tool sets.
proc trim::simulate {folder} {
    set deck [file join $folder trim.sp]
    set log  [file join $folder trim.log]
    set notes [file join $folder trim.err]
    foreach path [glob -nocomplain -directory $folder sweep_*.dat slope_*.dat] {
        file delete $path
    }
    set channel [open $deck w]
    puts $channel [deck]
    close $channel

    set here [pwd]
    cd $folder
    # stderr apart, so that its notes cannot split a record line
    set status [catch {exec ngspice -b $deck > $log 2> $notes} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "cannot run ngspice on trim.sp: $message"
    }
    set text "[slurp $log]\n[slurp $notes]"
    if {$status} {
        set reason "exit status [lindex [dict get $options -errorcode] 2]"
        regexp -line {^.*[Ee]rror.*$} $text reason
        error "ngspice fails on trim.sp: $reason"
    }
    if {[regexp -line {^(Error|.*[Ff]atal).*$} $text line]} {
        error "ngspice reports on trim.sp: $line"
    }
    if {![regexp -line {^trim_best (-?\d+)\s*$} $text -> best]} {
        error "ngspice gave no best code for trim.sp"
    }
    return $best
}

proc trim::report {figures} {
    set code 0
    foreach value [dict get $figures values] {
        puts [format "vref_code%d_v = %.6f" $code $value]
        incr code
    }
    dict for {code value} [dict get $figures slope_uvk] {
        puts [format "slope%d_uvk = %.3f" $code $value]
    }
    puts [format "code = %d"               [dict get $figures code]]
    puts [format "error_pct = %.4f"        [dict get $figures error_pct]]
    puts [format "min_step_mv = %.4f"      [dict get $figures min_step_mv]]
    puts [format "max_step_mv = %.4f"      [dict get $figures max_step_mv]]
    puts [format "tc_ppm = %.3f"           [dict get $figures tc_ppm]]
    puts [format "slope_delta_uvk = %.3f"  [dict get $figures slope_delta_uvk]]
}

# With no argument the bench simulates in SIGNOFF_DIR. With a folder it only
# reads the log and sweeps already there.
proc trim::main {arguments} {
    global env

    switch [llength $arguments] {
        0 {
            foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
                if {![info exists env($name)]} {
                    error "no folder given and $name is not set"
                }
            }
            set folder $env(SIGNOFF_DIR)
            set picked [simulate $folder]
            set figures [measure $folder]
            if {$picked != [dict get $figures code]} {
                error "ngspice picked code $picked, the records give [dict get $figures code]"
            }
        }
        1 {
            set figures [measure [lindex $arguments 0]]
        }
        default {
            error "usage: tclsh trim.tcl ?FOLDER?"
        }
    }
    report $figures
}

# Run main only as a script, so that the tests can source the procs.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim.tcl: [string map {\n { }} $message]"
        exit 1
    }
}
