# ==============================================================================
# cap.test   cap_cmim side bounds, cross-quad placement and drawing
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases cap]

lappend auto_path [file join $root lib]
package require tagcells
source [file join $root cells cell_list.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        cap_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set one {device cap_cmim W 10 L 10 multiplier 6 rows 1 dummies 1}
set two {device cap_cmim W 10 L 10 multiplier {2 2} rows 2 dummies 1}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc message_of {params} {
    if {[catch {tagcells::validate cap_array $params} message]} {
        return $message
    }
    return accepted
}

proc verdict {params key} {
    set message [message_of $params]
    if {$message eq "accepted"} {
        return accepted
    }
    if {[regexp "^tagcells: key '$key':" $message]} {
        return "refused $key"
    }
    return "refused without naming $key: $message"
}

proc run {args} {
    set status 0
    if {[catch {exec {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Largest centroid offset of any device, in nm
proc worst_offset {params} {
    set worst 0.0
    dict for {device offset} [tagcells::cap_centroids [tagcells::validate cap_array $params]] {
        foreach value $offset {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    return $worst
}

# Tags on the four sides of every unit of a device, sorted per unit and
# over the device, with the other device written as X and the wiring
# channel between the two core rows as C
proc neighbours {grid device} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set split [expr {$rows / 2}]
    set found {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $grid $row $column] ne $device} {
                continue
            }
            set sides {}
            foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
                set r [expr {$row + $dr}]
                set c [expr {$column + $dc}]
                if {($row == $split - 1 && $dr == 1) || ($row == $split && $dr == -1)} {
                    lappend sides C
                } elseif {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns} {
                    lappend sides none
                } else {
                    set tag [lindex $grid $r $c]
                    lappend sides [expr {$tag eq $device ? "S" : ($tag eq "D" ? "D" : "X")}]
                }
            }
            lappend found [lsort $sides]
        }
    }
    return [lsort $found]
}

# ------------------------------------------------------------------------------
# Lower bound of the unit side
# ------------------------------------------------------------------------------

# One device: the TopMetal1 plate stands 0.52 um inside each side of the
# MIM and must be 1.64 um wide (TM1.a), so a side is at least 2.68 um. Two
# devices: a column may hold the Metal5 runs of two lanes, each 1.2 um wide
# and 0.74 um inside a side of the MIM, 0.24 um apart (M5.e), so W is at
# least 2 x (0.74 + 1.2) + 0.24 = 4.12 um. L keeps 2.68 um.
#
# The arrays of tests/cases/cap/bounds.tcl sit at these bounds. Drawn with
# cells/build.tcl and run once outside CI with
# `signoff run tests/cases/cap/bounds.toml --only drc,lvs,pex` (commands in
# that file) on the tree of this test, all seven passed DRC in the kit's
# decks, LVS and extraction, and check/kit_rules.py found no violation.
# Drawn one grid step past the bound with the bound lowered in a copy of
# the library, L 2.67 um failed TM1.a and TM1.b for one and for two
# devices, and W 2.67 um for one device stopped at the generator, which
# widens a plate under 1.64 um. W 4.11 um for two devices brings two
# Metal5 runs 0.23 um apart over a 3.7 um run; neither the kit's M5.e nor
# the project's Mn.e measure flags it, because both compare the layer with
# its own wide part, so the bound rests on M5.e as the layout rules state it.

foreach {name params key bound} [list \
    one-W $one W 2.68 \
    one-L $one L 2.68 \
    two-W $two W 4.12 \
    two-L $two L 2.68] {
    set past [format %.2f [expr {$bound - 0.01}]]
    test bound-$name-inside "$key of $bound um is accepted" -body {
        verdict [dict replace $params $key $bound] $key
    } -result accepted
    test bound-$name-past "$key of $past um is refused naming $key and the bound" -body {
        set message [message_of [dict replace $params $key $past]]
        list [verdict [dict replace $params $key $past] $key] \
             [string match "*$past um is below the lower bound of $bound um*" $message]
    } -result [list "refused $key" 1]
}

test bound-one-message {the one-device bound gives the inset and TM1.a} -body {
    message_of [dict replace $one L 2.5]
} -result {tagcells: key 'L': 2.5 um is below the lower bound of 2.68 um for one device, because the TopMetal1 plate stands 0.52 um inside each side of the MIM and must be 1.64 um wide (TM1.a)}

test bound-two-message {the two-device bound on W gives the Metal5 runs and M5.e} -body {
    message_of [dict replace $two W 4]
} -result {tagcells: key 'W': 4.0 um is below the lower bound of 4.12 um for two devices, because a column may hold the Metal5 crossings of two lanes, each 1.2 um wide and 0.74 um inside a side of the MIM, which must keep the Metal5 space of 0.24 um (M5.e)}

# Sides from the generator's 2 um up to the bound were drawn dirty or
# stopped by the generator without a key
test bound-generator-range {sides from 2 um to the bound are refused naming the key} -body {
    set result {}
    foreach value {2 2.3 2.5 2.67} {
        lappend result [verdict [dict replace $one W $value L 10] W] \
                       [verdict [dict replace $one W 10 L $value] L]
    }
    foreach value {2 3 4.11} {
        lappend result [verdict [dict replace $two W $value] W]
    }
    lsort -unique $result
} -result {{refused L} {refused W}}

test bound-under-generator {a side under the generator's 2 um is still refused naming it} -body {
    verdict [dict replace $two L 1.99] L
} -result {refused L}

# ------------------------------------------------------------------------------
# Cross-quad placement
# ------------------------------------------------------------------------------

set placements {
    {2 2} 1 10    10
    {4 4} 1 10    10
    {4 2} 1 4.12  2.68
    {2 6} 1 25.76 25.76
    {6 2} 2 7.31  3.33
    {8 4} 1 4.12  30
}

test centroid-two {each device's centroid lies within 5 nm of the array centre} -body {
    set far {}
    foreach {counts dummies W L} $placements {
        set offset [worst_offset [dict replace $two multiplier $counts dummies $dummies W $W L $L]]
        if {$offset > 5} {
            lappend far "$counts: $offset nm"
        }
    }
    set far
} -result {}

test centroid-one {the single-device sets are centred too} -body {
    list [worst_offset {device cap_cmim W 25.76 L 25.76 multiplier 30 rows 3 dummies 1}] \
         [worst_offset {device cap_cmim W 25.76 L 25.76 multiplier 6 rows 1 dummies 1}]
} -result {0.0 0.0}

# Deliberate test bug: a copy of the grid with the upper row not turned,
# which moves A and B apart along the row in {2 6}
test centroid-planted {an upper row that is not turned moves a centroid off centre} -setup {
    rename tagcells::cap_grid tagcells::cap_grid_kept
    proc tagcells::cap_grid {params} {
        set grid [tagcells::cap_grid_kept $params]
        set split [expr {[llength $grid] / 2}]
        lset grid $split [lindex $grid [expr {$split - 1}]]
        return $grid
    }
} -body {
    expr {[worst_offset [dict replace $two multiplier {2 6}]] > 5}
} -cleanup {
    rename tagcells::cap_grid {}
    rename tagcells::cap_grid_kept tagcells::cap_grid
} -result 1

test neighbours-2x2 {every unit of A and of B sees the same neighbours in cap_2x2p_cc} -body {
    set params [dict get [cell_list::of_kind cap_array] cap_2x2p_cc]
    set grid [tagcells::cap_grid [tagcells::validate cap_array $params]]
    list [expr {[neighbours $grid A] eq [neighbours $grid B]}] [neighbours $grid A]
} -result {1 {{C D D X} {C D D X}}}

# Deliberate test bug: the old one-row palindrome D B A A B D
test neighbours-planted {the one-row palindrome gives A and B different neighbours} -body {
    expr {[neighbours {{D B A A B D}} A] eq [neighbours {{D B A A B D}} B]}
} -result 0

test ring-two {a two-device array is surrounded by dummies} -body {
    set grid [tagcells::cap_grid [tagcells::validate cap_array [dict replace $two multiplier {4 2} dummies 2]]]
    set rows [llength $grid]
    set open {}
    for {set row 0} {$row < $rows} {incr row} {
        set tags [lindex $grid $row]
        if {$row < 2 || $row >= $rows - 2} {
            if {[lsort -unique $tags] ne "D"} {
                lappend open "row $row"
            }
        } elseif {[lrange $tags 0 1] ne {D D} || [lrange $tags end-1 end] ne {D D}} {
            lappend open "row $row"
        }
    }
    list $rows [llength [lindex $grid 0]] $open
} -result {6 7 {}}

test ring-one {single-device arrays keep dummies at their row ends only} -body {
    lmap name {cap_6p cap_30p_r3} {
        set grid [tagcells::cap_grid [tagcells::validate cap_array \
            [dict get [cell_list::of_kind cap_array] $name]]]
        lsort -unique [lmap tags $grid {
            list [lindex $tags 0] [lindex $tags end] [lsearch -all $tags D]
        }]
    }
} -result {{{D D {0 7}}} {{D D {0 11}}}}

# ------------------------------------------------------------------------------
# Drawing at the bound
# ------------------------------------------------------------------------------

proc draw_cells {folder cells} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set previous [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(TAGCELLS_CELLS) $cells
    try {
        return [run magic -dnull -noconsole -rcfile $rcfile [file join $::root cells build.tcl]]
    } finally {
        unset ::env(TAGCELLS_CELLS)
        cd $previous
    }
}

set bound_folder [makeDirectory bounds]
set bound_cells [cell_list::of_kind cap_array [file join $cases bounds.tcl]]
set bound_run [draw_cells $bound_folder [file join $cases bounds.tcl]]

test draw-bounds {every array at the bound is drawn, with a GDS} -body {
    lassign $bound_run status output
    set missing {}
    foreach {name params} $bound_cells {
        foreach path [list gds/$name.gds spice/$name.spice mag/$name.mag] {
            set file [file join $bound_folder build $path]
            if {![file isfile $file] || [file size $file] == 0} {
                lappend missing $path
            }
        }
    }
    list $status [regexp {tagcells: built 7 cells} $output] $missing
} -result {0 1 {}}

test draw-bounds-spice {each drawn array's subcircuit is the one written from its dict} -body {
    set differ {}
    foreach {name params} $bound_cells {
        set path [file join $bound_folder build spice $name.spice]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {$text ne [tagcells::spice_text cap_array $name [tagcells::validate cap_array $params]]} {
            lappend differ $name
        }
    }
    set differ
} -result {}

cleanupTests
file delete -force $scratch
