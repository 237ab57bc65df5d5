#!/usr/bin/env tclsh
# ==============================================================================
# check_views.tcl   Every listed cell has its built views
# ==============================================================================
#
# Usage: tclsh cells/check_views.tcl ?-cells FILE? ?-build DIR?
# after cells/build.tcl. TAGCELLS_CELLS names another cell list, as for
# cells/build.tcl.

namespace eval check_views {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # First record of a GDS stream: length 6, HEADER
    variable gds_header "\x00\x06\x00\x02"
}

source [file join $check_views::root cells cell_list.tcl]

# Problems of one cell's views, one message each. Magic without the kit's
# technology writes a GDS of 0 bytes, so every view must hold something and
# a GDS must begin with a stream header.
proc check_views::problems {name build} {
    variable gds_header
    set found {}
    foreach view [list mag/$name.mag spice/$name.spice gds/$name.gds] {
        set path [file join $build $view]
        if {![file isfile $path]} {
            lappend found "$name: $view is missing"
        } elseif {[file size $path] == 0} {
            lappend found "$name: $view is empty"
        }
    }
    set gds [file join $build gds $name.gds]
    if {[file isfile $gds] && [file size $gds] > 0} {
        set channel [open $gds rb]
        set head [read $channel 4]
        close $channel
        if {$head ne $gds_header} {
            lappend found "$name: gds/$name.gds is no GDS stream"
        }
    }
    return $found
}

proc check_views::main {argv} {
    variable root
    set cells [file join $root cells primitives.tcl]
    if {[info exists ::env(TAGCELLS_CELLS)] && $::env(TAGCELLS_CELLS) ne ""} {
        set cells $::env(TAGCELLS_CELLS)
    }
    set build build
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {[llength $argv] == 0} {
            error "usage: tclsh cells/check_views.tcl ?-cells FILE? ?-build DIR?"
        }
        switch -- $option {
            -cells  { set argv [lassign $argv cells] }
            -build  { set argv [lassign $argv build] }
            default { error "usage: tclsh cells/check_views.tcl ?-cells FILE? ?-build DIR?" }
        }
    }

    set listed [cell_list::read $cells]
    if {[llength $listed] == 0} {
        error "no cell in $cells"
    }
    set found {}
    foreach {kind name params} $listed {
        lappend found {*}[problems $name $build]
    }
    if {[llength $found]} {
        error "[llength $found] views are missing or broken:\n  [join $found "\n  "]"
    }
    puts "check_views: [expr {[llength $listed] / 3}] cells, each with its .mag, .spice and GDS"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check_views::main $argv} message]} {
        puts stderr "check_views: $message"
        exit 1
    }
}
