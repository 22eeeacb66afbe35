# ------------------------------------------------------------------------------
# datasheet.tcl   writes doc/datasheet.rst from a whole sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh doc/datasheet.tcl ?RUN_ROOT?
# RUN_ROOT (default the project) is a checkout where `make test` and
# `make duty` ran. The script reads its build/signoff folders of lavref,
# lavref_core, lavref_support and lavref_macro, build/layout/lavref.lef,
# build/lavref_duty.csv and signoff/pending, names its commit, and fills the
# placeholders of doc/datasheet.rst.in into doc/datasheet.rst here.

package require csv
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ff_hot}
set configurations {lavref lavref_core lavref_support lavref_macro}
set models {model_wake}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc slurp {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of spec/values.csv as dicts keyed by the header
proc read_values {folder} {
    set path [file join $folder spec values.csv]
    set lines [split [string trim [slurp $path]] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path: unexpected header: $header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line: $line"
        }
        set row [dict create]
        foreach key $header field $fields {
            dict set row $key $field
        }
        if {![string is double -strict [dict get $row value]]} {
            error "$path: not a number: $line"
        }
        lappend rows $row
    }
    return $rows
}

proc read_report {folder} {
    return [json::json2dict [slurp [file join $folder report.json]]]
}

# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

proc number {value} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 1000 && $magnitude < 1e6} {
        return [format %.0f $value]
    }
    if {$magnitude >= 100 && $magnitude < 1000} {
        return [format %.1f $value]
    }
    if {$magnitude >= 1e-3 && $magnitude < 100} {
        return [format %.4g $value]
    }
    return [format %.2e $value]
}

# RST simple table from a header and rows of cells
proc table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# limit of a row from its item text, "(at least 0.4, at most 0.6)"
proc limit {text} {
    if {![regexp {\(((at least|at most)[^)]*)\)} $text -> words]} {
        error "no limit in: $text"
    }
    return $words
}

proc stretch_rows {report} {
    set names {}
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+),} $note -> name]} {
            lappend names $name
        }
    }
    return $names
}

# The worst value of a row at one corner: over the temperatures, supplies or
# samples of that corner, the largest against a max and the smallest against
# a min.
proc worst {values row corner words} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] ne $row} {
            continue
        }
        set where [dict get $entry where]
        if {$where eq $corner || [string match "$corner *" $where] || [string match "$corner,*" $where]} {
            lappend found [dict get $entry value]
        }
    }
    if {$found eq {}} {
        return {}
    }
    if {[string match "at least*" $words] && ![string match "*at most*" $words]} {
        return [tcl::mathfunc::min {*}$found]
    }
    if {[string match "at most*" $words] && [llength $found] > 1} {
        return [tcl::mathfunc::max {*}$found]
    }
    return [lindex $found 0]
}

proc unit_of {values row} {
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            return [dict get $entry unit]
        }
    }
    return ""
}

# The netlist column of values.csv in the datasheet's words. A command
# bench's figure is the model's.
proc source_of {values row} {
    set words {configured {extracted leaf cells} extracted {extracted macro} schematic schematic}
    set sources {}
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            set netlist [dict get $entry netlist]
            if {![dict exists $words $netlist]} {
                error "unknown netlist in values.csv: $netlist"
            }
            lappend sources [dict get $words $netlist]
        }
    }
    return [join [lsort -unique $sources] ", "]
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

proc rows_table {folder} {
    global corners models
    set values [read_values $folder]
    set report [read_report $folder]
    set stretch [stretch_rows $report]
    set lines {}
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        if {$name eq "corners"} {
            continue
        }
        set words [limit [dict get $item text]]
        if {$name in $stretch} {
            set words "stretch, $words"
        }
        set unit [unit_of $values $name]
        set cells [list $name "$words $unit"]
        foreach corner $corners {
            set value [worst $values $name $corner $words]
            lappend cells [expr {$value eq {} ? "-" : [number $value]}]
        }
        set source [source_of $values $name]
        if {$name in $models} {
            set source "model against $source"
        }
        lappend cells [dict get $item status] $source
        lappend lines $cells
    }
    return "[table {Row Limit tt ss_cold ff_hot Status Source} $lines]\n\nA dash marks a corner outside the row's own corners."
}

proc drawn_table {run} {
    global corners
    set lines {}
    foreach name {lavref_core lavref_support lavref_macro} {
        set folder [file join $run $name]
        set report [read_report $folder]
        set values [read_values $folder]
        set cells_drc {}
        foreach item [dict get $report checks drc items] {
            lappend cells_drc [dict get $item name]
        }
        set drc [dict get $report checks drc status]
        set lvs [dict get $report checks lvs status]
        foreach item [dict get $report checks spec items] {
            set row [dict get $item name]
            if {$row eq "corners"} {
                continue
            }
            set words [limit [dict get $item text]]
            set cells [list $name $row "$words [unit_of $values $row]"]
            foreach corner $corners {
                set value [worst $values $row $corner $words]
                lappend cells [expr {$value eq {} ? "-" : [number $value]}]
            }
            lappend cells $drc $lvs [dict get $report verdict]
            lappend lines $cells
        }
    }
    return [table {Configuration Row Limit tt ss_cold ff_hot DRC LVS Verdict} $lines]
}

# a figure printed as "name = number" in a run's log
proc printed {path name} {
    if {![regexp -line "^$name = (\\S+)\$" [slurp $path] -> value] || ![string is double -strict $value]} {
        error "no $name in $path"
    }
    return $value
}

# enabled supply current printed by the enable run of each corner
proc current_table {folder} {
    global corners
    set cells {}
    foreach corner $corners {
        lappend cells "[number [printed [file join $folder spec enable $corner run.log] idd_na]] nA"
    }
    return [table $corners [list $cells]]
}

# the enable bench on the whole macro extracted flat
proc macro_table {folder} {
    global corners
    set rows {}
    foreach {name words log} {
        vref_v  {VREF (V)}            post.log
        wake_us {Wake-up (us)}        post.log
        idd_na  {Supply current (nA)} run.log
    } {
        set cells [list $words]
        foreach corner $corners {
            lappend cells [number [printed [file join $folder spec enable $corner $log] $name]]
        }
        lappend rows $cells
    }
    return [table [list Figure {*}$corners] $rows]
}

# Figures of the model bench at each corner, the model's beside the
# transistors' of the same run, then the fitted parameters with their units.
proc model_table {folder} {
    global corners
    set units {
        temp_ref C vdd_ref V vref_0 V vref_t1 V/C vref_t2 V/C2 vref_line V/V
        idd_0 A idd_t1 A/C idd_t2 A/C2 idd_line A/V idd_off A delay s slew V/s
        knee - tau s idd_kick A idd_slew A idd_excess A
    }
    set compared {
        wake_us {Wake-up (us)} vref_v {VREF (V)} idd_na {Supply current (nA)}
        idd_off_na {Power-down current (nA)}
    }
    set figures [dict create]
    foreach corner $corners {
        set path [file join $folder spec model $corner command.log]
        foreach line [split [slurp $path] \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                if {![string is double -strict $value]} {
                    error "$path: not a number: $line"
                }
                dict set figures $corner $name $value
            }
        }
    }
    set lines {}
    dict for {name words} $compared {
        set cells [list $words]
        foreach corner $corners {
            foreach key [list $name tran_$name] {
                if {![dict exists $figures $corner $key]} {
                    error "the model bench at $corner printed no $key"
                }
            }
            lappend cells "[number [dict get $figures $corner $name]] / [number [dict get $figures $corner tran_$name]]"
        }
        lappend lines $cells
    }
    set cells [list {wake_err_pct (%)}]
    foreach corner $corners {
        lappend cells [number [dict get $figures $corner wake_err_pct]]
    }
    lappend lines $cells
    set result "The model's figures are given beside the transistors' of the same run\n(model / transistors).\n\n"
    append result [table [list Figure {*}$corners] $lines]

    set parameters [dict create]
    set names {}
    foreach corner $corners {
        set path [file join $folder spec model $corner model.params]
        foreach line [split [slurp $path] \n] {
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} {
                continue
            }
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
                error "$path: garbled line: $line"
            }
            lassign $line name value
            if {$name ni $names} {
                lappend names $name
            }
            dict set parameters $name $corner $value
        }
    }
    set lines {}
    foreach name $names {
        if {![dict exists $units $name]} {
            error "no unit for the model parameter $name"
        }
        set cells [list $name [dict get $units $name]]
        foreach corner $corners {
            if {![dict exists $parameters $name $corner]} {
                error "the model bench at $corner lacks $name"
            }
            lappend cells [number [dict get $parameters $name $corner]]
        }
        lappend lines $cells
    }
    append result "\n\nThe fitted parameters are listed below in SI units.\n\n"
    append result [table [list Parameter Unit {*}$corners] $lines]
    return $result
}

# mean supply current of the model against the off time, a column a corner
proc duty_table {path} {
    global corners
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "corner,off_ms,on_us,duty_pct,idd_mean_na"} {
        error "$path: unexpected header: [lindex $lines 0]"
    }
    set offs {}
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line: $line"
        }
        lassign $fields corner off on duty mean
        foreach value [list $off $on $duty $mean] {
            if {![string is double -strict $value]} {
                error "$path: not a number: $line"
            }
        }
        if {$off ni $offs} {
            lappend offs $off
        }
        dict set table $off $corner [list $on $duty $mean]
    }
    set header {{Off time (ms)}}
    foreach corner $corners {
        lappend header "$corner duty (%)" "$corner mean (nA)"
    }
    set rows {}
    foreach off $offs {
        set row [list $off]
        foreach corner $corners {
            if {![dict exists $table $off $corner]} {
                error "$path: no $corner row for $off ms"
            }
            lassign [dict get $table $off $corner] on duty mean
            lappend row [number $duty] [number $mean]
        }
        lappend rows $row
    }
    set ons [lmap corner $corners {
        format "%s %.0f us" $corner [lindex [dict get $table [lindex $offs 0] $corner] 0]
    }]
    return "[table $header $rows]\n\nThe on-times, the model's wake-up plus 1 ms, are [join $ons {, }]."
}

# macro size and pins from the LEF, and the blocks' areas from the runs
proc layout_tables {run lef} {
    set text [slurp $lef]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$lef has no SIZE"
    }
    set pins {}
    foreach {match name body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1} $text] {
        if {![regexp {LAYER (\S+) ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;} $body -> layer x1 y1 x2 y2]} {
            error "$lef: pin $name has no rectangle"
        }
        if {![regexp {DIRECTION (\S+) ;} $body -> direction]} {
            error "$lef: pin $name has no direction"
        }
        if {$x1 == 0} {
            set place [format "left edge, y %.2f" [expr {($y1 + $y2) / 2.0}]]
        } elseif {$x2 == $width} {
            set place [format "right edge, y %.2f" [expr {($y1 + $y2) / 2.0}]]
        } elseif {$y1 == 0} {
            set place [format "lower edge, x %.2f" [expr {($x1 + $x2) / 2.0}]]
        } elseif {$y2 == $height} {
            set place [format "upper edge, x %.2f" [expr {($x1 + $x2) / 2.0}]]
        } else {
            error "$lef: pin $name does not reach an edge"
        }
        lappend pins [list $name [string tolower $direction] $layer $place \
            [format "%.2f x %.2f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]]
    }
    set area [format %.0f [expr {$width * $height}]]
    set result "The macro measures [format %.2f $width] x [format %.2f $height] um ($area um2). Its pins are listed\nbelow, in um from the lower left corner, with the size of each pin shape.\n\n"
    append result [table {Pin Direction Layer Position Shape} $pins]

    set blocks {}
    foreach name {lavref_core lavref_support lavref_macro} {
        set report [read_report [file join $run $name]]
        dict for {figure entry} [dict get $report checks lvs figures] {
            if {[regexp {^(\S+)\.area_um2$} $figure -> cell] && ![dict exists $blocks $cell]} {
                set wiring ""
                if {[dict exists $report checks pex figures $cell.wiring_fF value]} {
                    set wiring [number [dict get $report checks pex figures $cell.wiring_fF value]]
                }
                dict set blocks $cell [list [format %.0f [dict get $entry value]] $wiring $name]
            }
        }
    }
    set lines {}
    foreach cell [lsort [dict keys $blocks]] {
        lappend lines [list $cell {*}[dict get $blocks $cell]]
    }
    append result "\n\nThe drawn cells and their extracted wiring are listed below.\n\n"
    append result [table {Cell {Area (um2)} {Wiring (fF)} Configuration} $lines]
    return $result
}

proc pending_text {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lappend rows [list [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]]
    }
    set text "11. Open items\n==============\n\n"
    if {$rows eq {}} {
        append text "signoff/pending is empty: every row is met, no row is recorded as out of\nreach, and every part is built."
    } else {
        append text "The rows below stand in signoff/pending and are printed by CI.\n\n"
        append text [table {Key Reason} $rows]
    }
    return $text
}

proc run_text {checkout run} {
    global configurations
    set commit [exec git -C $checkout rev-parse --short HEAD]
    if {[exec git -C $checkout status --porcelain --untracked-files=no] ne ""} {
        error "$checkout has uncommitted changes, so no commit names its run"
    }
    set verdicts {}
    foreach name $configurations {
        lappend verdicts "$name [dict get [read_report [file join $run $name]] verdict]"
    }
    return "The figures of this datasheet come from one run of ``make test`` (``signoff run``\non each configuration) on commit $commit, with the verdicts\n[join $verdicts {, }]."
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    global root
    set checkout $root
    if {[llength $arguments] == 1} {
        set checkout [file normalize [lindex $arguments 0]]
    } elseif {[llength $arguments] > 1} {
        error "usage: tclsh doc/datasheet.tcl ?RUN_ROOT?"
    }
    set run [file join $checkout build signoff]

    set sections [dict create \
        @GENERATED@ ".. Generated by doc/datasheet.tcl from doc/datasheet.rst.in and a sign-off run.\n   Edit those two and run make datasheet, not this file." \
        @RUN@     [run_text $checkout $run] \
        @ROWS@    [rows_table [file join $run lavref]] \
        @DRAWN@   [drawn_table $run] \
        @CURRENT@ [current_table [file join $run lavref]] \
        @MACRO@   [macro_table [file join $run lavref_macro]] \
        @DUTY@    [duty_table [file join $checkout build lavref_duty.csv]] \
        @MODEL@   [model_table [file join $run lavref]] \
        @LAYOUT@  [layout_tables $run [file join $checkout build layout lavref.lef]] \
        @PENDING@ [pending_text [file join $checkout signoff pending]]]

    set text [slurp [file join $root doc datasheet.rst.in]]
    dict for {key value} $sections {
        if {[string first $key $text] < 0} {
            error "the template has no $key"
        }
        set text [string map [list $key $value] $text]
    }
    set channel [open [file join $root doc datasheet.rst] w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote doc/datasheet.rst"
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}
