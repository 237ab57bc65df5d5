# ==============================================================================
# extract.tcl   Flat Magic extraction of every built cell
# ==============================================================================

# Run inside Magic with the kit's magicrc, in the folder that holds build/.
# TAGCELLS_CELLS names another cell list, as for cells/build.tcl.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cell_list.tcl]

set cells [file join $root cells primitives.tcl]
if {[info exists ::env(TAGCELLS_CELLS)] && $::env(TAGCELLS_CELLS) ne ""} {
    set cells $::env(TAGCELLS_CELLS)
}

# Magic exits with status 0 when a script fails, so every failure ends the
# run here with status 1.
proc extract_failed {message} {
    puts stderr "extract: $message"
    exit 1
}

if {[catch {cell_list::read $cells} listed]} {
    extract_failed $listed
}
if {[llength $listed] == 0} {
    extract_failed "no cell in $cells"
}

# ------------------------------------------------------------------------------
# One flat extraction per cell
# ------------------------------------------------------------------------------

# The npn13G2 units, the rppd bars and the MIM units are subcells, so each
# cell is flattened first and its devices come out with their positions in
# the cell's own coordinates. The flat copy takes another name, because the
# cell itself stays loaded, and its .ext is written under the cell's name.
set folder [file normalize build/ext]
file delete -force $folder
file mkdir $folder
addpath [file normalize build/mag]
set count 0
foreach {kind name params} $listed {
    set mag [file join build mag $name.mag]
    if {![file isfile $mag]} {
        extract_failed "$name is not built ($mag is missing)"
    }
    set flat ${name}__flat
    if {[catch {
        load $name -silent
        select top cell
        flatten $flat
        load $flat -silent
        select top cell
        extract cell [file join $folder $name]
    } message]} {
        extract_failed "$name: $message"
    }
    set written [file join $folder $name.ext]
    if {![file isfile $written] || [file size $written] == 0} {
        extract_failed "Magic wrote no extraction of $name"
    }
    incr count
}
puts "extract: $count cells extracted into build/ext"
quit -noprompt
