# ==============================================================================
# build.tcl   Draw every primitive cell and write its GDS
# ==============================================================================

# The cells are drawn into build/ of the working folder. TAGCELLS_CELLS
# names another cell list, for tests that draw cells of their own.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require tagcells

set cells [file join $root cells primitives.tcl]
if {[info exists ::env(TAGCELLS_CELLS)] && $::env(TAGCELLS_CELLS) ne ""} {
    set cells $::env(TAGCELLS_CELLS)
}

set tagcells::build_dir build

# Magic exits with status 0 when a script fails, so every failure ends the
# run here with status 1.
proc build_failed {message} {
    puts stderr "tagcells: build failed: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Cells of the library's parameter sets
# ------------------------------------------------------------------------------

set made {}
rename tagcells::cell tagcells::draw_one
proc tagcells::cell {kind name params} {
    lappend ::made [tagcells::draw_one $kind $name $params]
}
if {[catch {source $cells} message]} {
    build_failed $message
}

# ------------------------------------------------------------------------------
# GDS from each saved cell
# ------------------------------------------------------------------------------

file mkdir build/gds
foreach name $made {
    set gds build/gds/$name.gds
    if {[catch {
        load build/mag/$name -silent
        gds write $gds
    } message]} {
        build_failed "$name: $message"
    }
    if {![file isfile $gds] || [file size $gds] == 0} {
        build_failed "Magic wrote no GDS for $name"
    }
}
puts "tagcells: built [llength $made] cells"
quit -noprompt
