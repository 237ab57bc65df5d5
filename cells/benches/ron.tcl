#!/usr/bin/env tclsh
# ==============================================================================
# ron.tcl   On-resistance bench of one stacked switch cell
# ==============================================================================
#
# Usage: tclsh cells/benches/ron.tcl ?-cells FILE? CELL

namespace eval ron_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable polarity {
        sg13_hv_nmos ground
        sg13_lv_nmos ground
        sg13_hv_pmos supply
    }
}

source [file join $ron_bench::root sizing ron.tcl]
source [file join $ron_bench::root cells benches bench.tcl]
set bench::name ron
namespace eval ron_bench {
    namespace import ::bench::*
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

# Node voltages of the switch. Every gate is at V_GS from the source and the
# drain 50 mV from it. An NMOS has source and bulk on ground, a PMOS on the
# rail. The hv gate drive is the corner's VDD, held at the 3.3 V rating at the
# 3.6 V corners. An lv gate is driven at 1.2 V scaled by VDD / 3.3 V, because
# the corners' VDD is the hv rail and would overstress the thin oxide.
proc ron_bench::bias {device vdd} {
    variable polarity
    if {![dict exists $polarity $device]} {
        fail "no bias for device '$device'"
    }
    set drive [kit_fit::drive $device $vdd]
    if {[dict get $polarity $device] eq "ground"} {
        return [dict create source 0.0 gate $drive drain $ron::vds]
    }
    return [dict create source $vdd gate [expr {$vdd - $drive}] drain [expr {$vdd - $ron::vds}]]
}

# Largest voltage between any two terminals. The inner nodes settle between
# drain and source, so the applied voltages bound them.
proc ron_bench::largest_voltage {bias} {
    set values [dict values $bias]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

proc ron_bench::circuit {cell series header netlist bias} {
    set text "* On-resistance of $cell\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n\n"

    set inner {}
    set gates {}
    for {set index 1} {$index <= $series} {incr index} {
        if {$index < $series} {
            lappend inner X$index
        }
        lappend gates G
    }
    append text "* Switch, every gate on one node\n"
    append text "XDUT D [join [concat $inner $gates] { }] S S $cell\n"
    append text "VS S 0 dc=[dict get $bias source]\n"
    append text "VG G 0 dc=[dict get $bias gate]\n"
    append text "VD D 0 dc=[dict get $bias drain]\n"
    append text ".end\n"
    return $text
}

proc ron_bench::control {deck} {
    set text [bench::control_head On-resistance $deck]
    append text "op\n"
    append text "let ron = $ron::vds / abs(i(vd))\n"
    append text "echo figure ron_ohm \$&ron\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc ron_bench::main {argv} {
    lassign [bench::arguments ron.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell stack $cell $path]

    # Cell parameters
    foreach key {device series} {
        if {![dict exists $params $key]} {
            fail "$cell has no '$key'"
        }
    }
    set device [dict get $params device]
    set series [dict get $params series]
    if {![string is integer -strict $series] || $series < 1} {
        fail "$cell has series '$series'"
    }
    bench::require_subckt $netlist $cell

    # Refused before any deck is written
    set bias [bias $device $vdd]
    set largest [largest_voltage $bias]
    set rating [dict get $kit_fit::devices $device rating]
    if {$largest > $rating + 1e-9} {
        fail "$device would see $largest V, above its $rating V rating"
    }

    # Decks, in the run folder only
    write_file [file join $folder ron.cir] [circuit $cell $series $header $netlist $bias]
    write_file [file join $folder ron_control.cir] [control ron.cir]

    # Simulation and figure
    set log [bench::ngspice $folder ron_control.cir ron.log]
    set value [dict get [bench::figures $log ron_ohm] ron_ohm]
    if {$value <= 0} {
        fail "ngspice printed ron_ohm as '$value'"
    }
    puts "ron_ohm = $value"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ron_bench::main $argv
}
