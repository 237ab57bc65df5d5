#!/usr/bin/env tclsh
# ==============================================================================
# mim.tcl   Capacitance bench of one cap_cmim array cell
# ==============================================================================
#
# Usage: tclsh cells/benches/mim.tcl ?-cells FILE? CELL

namespace eval mim_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # The kit's 55 mOhm series resistor and the wiring leave the phase of
    # a 1 pF unit within 1e-6 rad here
    variable frequency 1e6
}

source [file join $mim_bench::root sizing mim.tcl]
source [file join $mim_bench::root cells benches symmetry.tcl]
source [file join $mim_bench::root cells benches bench.tcl]
set bench::name mim
namespace eval mim_bench {
    namespace import ::bench::*
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# One copy of the cell for each device. The driven top plate carries 1 V
# AC, every other top plate sits on AC ground, and the current into BOT
# gives that device's capacitance alone.
proc mim_bench::circuit {cell devices header netlist} {
    set text [bench::deck_head "Capacitance of $cell" $header $netlist 0 0]
    foreach driven $devices {
        set tag [string tolower $driven]
        append text "\n* $driven driven\n"
        set ports {}
        foreach device $devices {
            set node t${tag}_[string tolower $device]
            lappend ports $node
            set ac [expr {$device eq $driven ? "ac 1" : "ac 0"}]
            append text "V${tag}_[string tolower $device] $node 0 dc 0 $ac\n"
        }
        append text "VBOT_$tag b_$tag 0 dc 0\n"
        append text "XDUT_$tag [join $ports { }] b_$tag $cell\n"
    }
    append text ".end\n"
    return $text
}

# With two devices the current into the held TOPB of the copy that drives
# TOPA gives the coupling of the two top plates
proc mim_bench::control {deck devices} {
    variable frequency
    set text [bench::control_head Capacitance $deck]
    append text "ac lin 1 $frequency $frequency\n"
    foreach device $devices {
        set tag [string tolower $device]
        append text "let c_$tag = abs(i(vbot_$tag)) / (2 * pi * $frequency)\n"
        append text "echo figure c_$tag \$&c_$tag\n"
    }
    if {[llength $devices] == 2} {
        append text "let c_ab = abs(i(va_b)) / (2 * pi * $frequency)\n"
        append text "echo figure c_ab \$&c_ab\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc mim_bench::error_pct {value hand} {
    expr {100.0 * abs($value - $hand) / $hand}
}

# Largest error of any device against its hand value, in percent
proc mim_bench::worst_error_pct {values hands} {
    if {[llength $values] != [llength $hands] || [llength $values] == 0} {
        error "[llength $values] capacitances for [llength $hands] hand values"
    }
    set worst 0.0
    foreach value $values hand $hands {
        set worst [expr {max($worst, [error_pct $value $hand])}]
    }
    return $worst
}

# Distance of C_A / C_B from the ratio of the unit counts, in percent
proc mim_bench::ratio_error_pct {values counts} {
    lassign $values a b
    lassign $counts units_a units_b
    if {$b <= 0 || $units_b <= 0} {
        error "ratio of $a over $b for counts $units_a and $units_b"
    }
    expr {100.0 * abs(($a / $b) / (double($units_a) / $units_b) - 1.0)}
}

# Wiring capacitance of TOPA and of TOPB to BOT, in F, from the capacitors
# of the netlist. The reader of the symmetry bench folds the pieces of a net
# with "rc" parasitics onto the ports it is given.
proc mim_bench::wiring_to_bot {path cell} {
    set ports {TOPA TOPB BOT}
    set netlist [symmetry::read_netlist $path $cell $ports]
    set coupling [dict get [symmetry::sums [dict get $netlist capacitors] $ports] coupling]
    set result {}
    foreach top {TOPA TOPB} {
        set pair [lsort [list $top BOT]]
        set farad [expr {[dict exists $coupling $pair] ? [dict get $coupling $pair] : 0.0}]
        if {$farad <= 0} {
            error "$top has no wiring capacitance to BOT in $path"
        }
        lappend result $farad
    }
    return $result
}

# Larger over smaller of the two plates' wiring capacitance to BOT
proc mim_bench::wiring_ratio {values} {
    lassign $values a b
    if {[llength $values] != 2 || $a <= 0 || $b <= 0} {
        error "wiring ratio of '$values'"
    }
    expr {max($a, $b) / min($a, $b)}
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc mim_bench::main {argv} {
    lassign [bench::arguments mim.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell cap_array $cell $path]

    # Hand values at the header's corner, refused before any deck is written
    if {[catch {mim::hand_at_header $params [read_file $header]} hands]} {
        fail "$cell: $hands"
    }
    set counts [dict get $params multiplier]
    set devices [expr {[llength $counts] == 2 ? {A B} : {T}}]
    bench::subckt_ports $netlist $cell [expr {[llength $devices] + 1}]

    write_file [file join $folder mim.cir] [circuit $cell $devices $header $netlist]
    write_file [file join $folder mim_control.cir] [control mim.cir $devices]

    # The wiring figures are read first, so that a netlist without them
    # fails before any run
    if {[llength $devices] == 2} {
        if {[catch {wiring_to_bot $netlist $cell} wiring]} {
            fail "$cell: $wiring"
        }
    }

    set names [lmap device $devices {string cat c_ [string tolower $device]}]
    if {[llength $devices] == 2} {
        lappend names c_ab
    }
    set log [bench::ngspice $folder mim_control.cir mim.log]
    set found [bench::figures $log $names]
    set values {}
    foreach name [lrange $names 0 [llength $devices]-1] {
        set farad [dict get $found $name]
        if {$farad <= 0} {
            fail "$name is $farad F"
        }
        lappend values [expr {$farad * 1e12}]
    }

    foreach device $devices value $values {
        puts "c_[string tolower $device]_pf = [format %.5f $value]"
    }
    puts "c_err_pct = [format %.4f [worst_error_pct $values $hands]]"
    if {[llength $devices] == 2} {
        puts "ratio_err_pct = [format %.4f [ratio_error_pct $values $counts]]"
        lassign $wiring wiring_a wiring_b
        puts "cwire_a_ff = [format %.4f [expr {$wiring_a * 1e15}]]"
        puts "cwire_b_ff = [format %.4f [expr {$wiring_b * 1e15}]]"
        puts "cwire_ratio = [format %.5f [wiring_ratio $wiring]]"
        puts "ccouple_ff = [format %.4f [expr {[dict get $found c_ab] * 1e15}]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mim_bench::main $argv
}
