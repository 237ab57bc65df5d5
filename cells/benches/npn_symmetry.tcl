#!/usr/bin/env tclsh
# ==============================================================================
# npn_symmetry.tcl   Wiring capacitance symmetry of one npn13G2 pair cell
# ==============================================================================
#
# Usage: tclsh cells/benches/npn_symmetry.tcl CELL

source [file join [file dirname [file normalize [info script]]] symmetry.tcl]

namespace eval npn_symmetry {
    # Limits of the spec rows
    variable ccollector_max 1.05
    variable cbase_max      1.05
    variable ccb_max_ff     0.02

    variable ports {CA CB BA BB E}
}

proc npn_symmetry::fail {message} {
    puts stderr "npn_symmetry: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Larger over smaller total wiring capacitance of the two collectors and of
# the two bases, and the difference of each device's own collector-to-base
# coupling in fF
proc npn_symmetry::figures {capacitors} {
    variable ports
    set sums [symmetry::sums $capacitors $ports]
    set total [dict get $sums total]
    set coupling [dict get $sums coupling]

    foreach net {CA CB BA BB} {
        if {![dict exists $total $net]} {
            error "net $net has no capacitor"
        }
        if {[dict get $total $net] <= 0} {
            error "net $net has a total capacitance of zero"
        }
    }

    set result [symmetry::ratios $total {ccollector_ratio CA CB cbase_ratio BA BB}]
    set own {}
    foreach pair {{BA CA} {BB CB}} {
        lappend own [expr {[dict exists $coupling $pair] ? [dict get $coupling $pair] : 0.0}]
    }
    dict set result ccb_ff [expr {abs([lindex $own 0] - [lindex $own 1]) * 1e15}]
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc npn_symmetry::main {argv} {
    variable ports
    if {[llength $argv] != 1} {
        fail "usage: tclsh cells/benches/npn_symmetry.tcl CELL"
    }
    set cell [lindex $argv 0]
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
        fail "SIGNOFF_NETLIST is not set; this bench runs under signoff"
    }

    if {[catch {symmetry::read_netlist $::env(SIGNOFF_NETLIST) $cell $ports} netlist]} {
        fail $netlist
    }
    if {[catch {figures [dict get $netlist capacitors]} figures]} {
        fail "$cell: $figures"
    }
    dict for {name number} $figures {
        puts "$name = [format %.6g $number]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    npn_symmetry::main $argv
}
