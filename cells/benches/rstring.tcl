#!/usr/bin/env tclsh
# ==============================================================================
# rstring.tcl   Resistance and tap bench of one rppd string cell
# ==============================================================================
#
# Usage: tclsh cells/benches/rstring.tcl ?-cells FILE? CELL

namespace eval rstring_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Forced current from B to A, about 0.1 V across the largest string
    variable current 10e-6
}

source [file join $rstring_bench::root sizing rppd.tcl]
source [file join $rstring_bench::root cells benches bench.tcl]
set bench::name rstring
namespace eval rstring_bench {
    namespace import ::bench::*
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

proc rstring_bench::taps {fingers} {
    set names {}
    for {set index 1} {$index < $fingers} {incr index} {
        lappend names T$index
    }
    return $names
}

# A is on ground and the current enters B, so tap Tk sits at k / fingers of
# V(B). The bench connects the ports alone and leaves the body to the cell.
proc rstring_bench::circuit {cell fingers header netlist} {
    variable current
    set text [bench::deck_head "Resistance of $cell" $header $netlist 0 0]
    append text "\n* String, A on ground\n"
    append text "XDUT [join [concat 0 B [taps $fingers]] { }] $cell\n"
    append text "IB 0 B dc=$current\n"
    append text ".end\n"
    return $text
}

proc rstring_bench::control {deck fingers} {
    set text [bench::control_head Resistance $deck]
    append text "op\n"
    foreach node [concat B [taps $fingers]] {
        append text "echo figure v_[string tolower $node] \$&v($node)\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Largest distance, in percent of V(AB), of a tap from its share k / fingers.
# Fractions are V(Tk) / V(AB) in the order of the taps, T1 first.
proc rstring_bench::tap_error_pct {fractions fingers} {
    if {[llength $fractions] != $fingers - 1} {
        error "[llength $fractions] tap fractions for $fingers fingers"
    }
    set largest 0.0
    set index 0
    foreach fraction $fractions {
        incr index
        set largest [expr {max($largest, abs($fraction - double($index) / $fingers))}]
    }
    return [expr {100.0 * $largest}]
}

proc rstring_bench::error_pct {value hand} {
    expr {100.0 * abs($value - $hand) / $hand}
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc rstring_bench::main {argv} {
    variable current
    lassign [bench::arguments rstring.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell res_string $cell $path]

    # Hand value at the header's corner, refused before any deck is written
    if {[catch {rppd::hand_at_header $params [read_file $header]} hand]} {
        fail "$cell: $hand"
    }
    set fingers [dict get $params fingers]
    bench::subckt_ports $netlist $cell [expr {$fingers + 1}]

    # Decks, in the run folder only
    write_file [file join $folder rstring.cir] [circuit $cell $fingers $header $netlist]
    write_file [file join $folder rstring_control.cir] [control rstring.cir $fingers]

    # Simulation and figures
    set names {v_b}
    foreach node [taps $fingers] {
        lappend names v_[string tolower $node]
    }
    set log [bench::ngspice $folder rstring_control.cir rstring.log]
    set found [bench::figures $log $names]
    set drop [dict get $found v_b]
    if {$drop <= 0} {
        fail "V(AB) is $drop V with the current into B"
    }
    set resistance [expr {$drop / $current}]
    set fractions {}
    foreach node [taps $fingers] {
        lappend fractions [expr {[dict get $found v_[string tolower $node]] / $drop}]
    }

    puts "r_kohm = [format %.5f [expr {$resistance / 1e3}]]"
    puts "r_err_pct = [format %.4f [error_pct $resistance $hand]]"

    # A single segment has no tap, so no tap figure is printed, and no spec
    # row reads one
    if {$fingers > 1} {
        puts "tap_err_pct = [format %.4f [tap_error_pct $fractions $fingers]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rstring_bench::main $argv
}
