# ==============================================================================
# build.tcl   Draw every primitive cell and write its GDS
# ==============================================================================

lappend auto_path [file normalize lib]
package require tagcells

set tagcells::build_dir build
file mkdir build/gds

# ------------------------------------------------------------------------------
# Cells of the library's parameter sets
# ------------------------------------------------------------------------------

set made {}
rename tagcells::cell tagcells::draw_one
proc tagcells::cell {kind name params} {
    lappend ::made [tagcells::draw_one $kind $name $params]
}
source cells/primitives.tcl

# ------------------------------------------------------------------------------
# GDS from each saved cell
# ------------------------------------------------------------------------------

foreach name $made {
    load build/mag/$name -silent
    gds write build/gds/$name.gds
}
puts "tagcells: built [llength $made] cells"
quit -noprompt
