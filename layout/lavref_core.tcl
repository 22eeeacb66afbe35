# ------------------------------------------------------------------------------
# lavref_core.tcl   draws lavref_bias and lavref_out into build/layout
# ------------------------------------------------------------------------------
# Run from the project's root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lavref_core.tcl
# LAVREF_CELLS may name a subset of the cells. Each cell's device cells and
# .mag files go into a folder of its own, and its GDS into build/layout.

set source_folder [file normalize [file dirname [info script]]]
set build_folder  [file normalize build/layout]
source [file join $source_folder lavref_lib.tcl]

set cells {lavref_bias lavref_out}
if {[info exists env(LAVREF_CELLS)]} {
    set cells $env(LAVREF_CELLS)
}

set status 0
foreach cell $cells {
    # a stale .mag would be read in under the new drawing
    file delete -force [file join $build_folder $cell]
    file mkdir [file join $build_folder $cell]
    cd [file join $build_folder $cell]
    set lavref::prefix ${cell}_
    set lavref::top $cell
    if {[catch {
        load $cell -quiet
        select clear
        source [file join $source_folder $cell.tcl]
        lavref::draw_$cell
        lavref::finish $cell [file join $build_folder $cell.gds]
    } message]} {
        puts stderr "lavref_core.tcl: $cell: $message"
        set status 1
    }
}
exit $status
