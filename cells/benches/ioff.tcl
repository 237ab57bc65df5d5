#!/usr/bin/env tclsh
# ==============================================================================
# ioff.tcl   Off-current bench of one stacked switch cell
# ==============================================================================
#
# Usage: tclsh cells/benches/ioff.tcl ?-cells FILE? CELL

namespace eval ioff {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

source [file join $ioff::root sizing kit_fit.tcl]
source [file join $ioff::root cells benches bench.tcl]
set bench::name ioff
namespace eval ioff {
    namespace import ::bench::*
    variable devices $::bench::devices
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

# Drain and source rail of the off switch. Gates and bulk sit on the source.
# |V_DS| is the corner's VDD, held at the 3.3 V rating of the hv devices at
# the 3.6 V corners and scaled to the lv rail for a thin-oxide device, as in
# kit_fit::drive, because no deck of the project puts more than a device's
# rating across it.
proc ioff::bias {device vdd} {
    variable devices
    if {![dict exists $devices $device]} {
        fail "no bias for device '$device'"
    }
    if {[catch {kit_fit::drive $device $vdd} vds]} {
        fail $vds
    }
    if {[dict get $devices $device sign] > 0} {
        return [dict create source 0.0 drain $vds]
    }
    return [dict create source $vds drain 0.0]
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# Kit device lines of the stack without dummies, from the dict alone, with
# every node name given the suffix N and every gate on the source
proc ioff::bare_lines {params} {
    dict with params {}
    set width [expr {round($W * $fingers * 1000.0) / 1000.0}]
    set lines {}
    for {set k 1} {$k <= $series} {incr k} {
        set drain  [expr {$k == 1 ? "DN" : "XN[expr {$k - 1}]"}]
        set source [expr {$k == $series ? "S" : "XN$k"}]
        lappend lines "XN$k $drain S $source S $device w=${width}u l=${L}u ng=$fingers m=$multiplier"
    }
    return $lines
}

proc ioff::circuit {cell params header netlist bias} {
    set series [dict get $params series]
    set text [bench::deck_head "Off current of $cell" $header $netlist 0 0]

    set inner {}
    set gates {}
    for {set k 1} {$k <= $series} {incr k} {
        if {$k < $series} {
            lappend inner X$k
        }
        lappend gates S
    }
    append text "\n* Extracted switch, gates and bulk on the source\n"
    append text "XDUT D [join [concat $inner $gates] { }] S S $cell\n"
    append text "VD D 0 dc=[dict get $bias drain]\n"

    append text "\n* The same devices without dummies\n"
    append text [join [bare_lines $params] \n] \n
    append text "VDN DN 0 dc=[dict get $bias drain]\n"

    append text "\nVS S 0 dc=[dict get $bias source]\n"
    append text ".end\n"
    return $text
}

# Current into the drain for an NMOS and out of it for a PMOS, so that an
# off current is positive
proc ioff::control {deck sign} {
    set text [bench::control_head "Off current" $deck]
    append text "op\n"
    append text "let ioff = [expr {-$sign}] * i(vd) * 1e15\n"
    append text "let bare = [expr {-$sign}] * i(vdn) * 1e15\n"
    append text "echo figure ioff_fa \$&ioff\n"
    append text "echo figure bare_fa \$&bare\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc ioff::main {argv} {
    variable devices
    lassign [bench::arguments ioff.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell stack $cell $path]

    # Cell parameters
    foreach key {device W L series fingers multiplier} {
        if {![dict exists $params $key]} {
            fail "$cell has no '$key'"
        }
    }
    set device [dict get $params device]
    set series [dict get $params series]
    if {![string is integer -strict $series] || $series < 1} {
        fail "$cell has series '$series'"
    }
    foreach key {W L fingers multiplier} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$cell has $key '$value'"
        }
    }
    bench::subckt_ports $netlist $cell [expr {2 * $series + 2}]

    # Refused before any deck is written
    set bias [bias $device $vdd]
    set across [expr {abs([dict get $bias drain] - [dict get $bias source])}]
    set rating [dict get $devices $device rating]
    if {$across > $rating + 1e-9} {
        fail "$device would see $across V, above its $rating V rating"
    }

    # Decks, in the run folder only
    write_file [file join $folder ioff.cir] [circuit $cell $params $header $netlist $bias]
    write_file [file join $folder ioff_control.cir] \
        [control ioff.cir [dict get $devices $device sign]]

    # Simulation and figures
    set log [bench::ngspice $folder ioff_control.cir ioff.log]
    set found [bench::figures $log {ioff_fa bare_fa}]
    dict with found {}
    foreach name {ioff_fa bare_fa} {
        if {[set $name] <= 0} {
            fail "ngspice printed $name as '[set $name]', not an off current into the drain"
        }
    }
    # ngspice prints a whole number of fA without a decimal point
    set error [expr {100.0 * (double($ioff_fa) / $bare_fa - 1.0)}]
    puts "ioff_fa = $ioff_fa"
    puts "bare_fa = $bare_fa"
    puts "err_pct = [format %.4f $error]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ioff::main $argv
}
