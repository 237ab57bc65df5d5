#!/usr/bin/env tclsh
# ==============================================================================
# dvbe.tcl   Delta-V_BE bench of one npn13G2 pair cell
# ==============================================================================
#
# Usage: tclsh cells/benches/dvbe.tcl ?-cells FILE? CELL

namespace eval dvbe_bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Collector current of each side
    variable current 1e-6

    # Plausible V_BE of a forward-biased npn13G2 at the bench current
    variable vbe_range {0.3 1.2}
}

source [file join $dvbe_bench::root sizing dvbe.tcl]
source [file join $dvbe_bench::root cells benches bench.tcl]
set bench::name dvbe
namespace eval dvbe_bench {
    namespace import ::bench::*
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# Each collector takes its current from an ideal source, and a unity VCVS
# drives the base from the collector. V_CB is then zero on both sides and
# the base current comes from the VCVS, so both collector currents are
# exactly the bench current.
proc dvbe_bench::circuit {cell header netlist} {
    variable current
    set text [bench::deck_head "Delta-V_BE of $cell" $header $netlist 0 0]
    append text "\n* Pair, emitters on ground\n"
    append text "XDUT CA CB BA BB 0 $cell\n"
    append text "IA 0 CA dc=$current\n"
    append text "IB 0 CB dc=$current\n"
    append text "EA BA 0 CA 0 1\n"
    append text "EB BB 0 CB 0 1\n"
    append text ".end\n"
    return $text
}

# One operating point at each bench temperature. The header's .temp sets
# the corner's own temperature, and option temp overrides it here for every
# point, at the corner's models. The kit's VBIC prints "The temperature
# limiting function received NaN" once while the first Newton attempt
# diverges, and gmin stepping then finds the same point as a lone run at
# that .temp, so the line does not void the run. A point that stays NaN
# fails as a figure.
proc dvbe_bench::control {deck} {
    set text [bench::control_head Delta-V_BE $deck]
    foreach {celsius tag} $dvbe::temperatures {
        append text "\n* $celsius C\n"
        append text "option temp=$celsius\n"
        append text "op\n"
        append text "echo figure vbe_a_$tag \$&v(ba)\n"
        append text "echo figure vbe_b_$tag \$&v(bb)\n"
        append text "let dvbe_$tag = v(ba) - v(bb)\n"
        append text "echo figure dvbe_$tag \$&dvbe_$tag\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Delta-V_BE in mV at each temperature from the log's figures. A V_BE outside
# the plausible range means a device that is off or open, and A's V_BE must
# be the larger when B has more devices.
proc dvbe_bench::differences {found multiplier} {
    variable vbe_range
    lassign $vbe_range low high
    set values [dict create]
    foreach {celsius tag} $dvbe::temperatures {
        foreach side {a b} {
            set vbe [dict get $found vbe_${side}_$tag]
            if {$vbe < $low || $vbe > $high} {
                error "V_BE of [string toupper $side] is $vbe V at $celsius C, outside $low to $high V"
            }
        }
        set difference [expr {1e3 * [dict get $found dvbe_$tag]}]
        if {$multiplier > 1 && $difference <= 0} {
            error "wrong sign: V_BE(A) - V_BE(B) is $difference mV at $celsius C, A must be the larger"
        }
        dict set values $celsius $difference
    }
    return $values
}

# Four decimals, and no sign on a value that rounds to zero
proc dvbe_bench::printed {value} {
    set text [format %.4f $value]
    expr {$text == 0 ? "0.0000" : $text}
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc dvbe_bench::main {argv} {
    lassign [bench::arguments dvbe.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell npn_pair $cell $path]

    # Cell parameters
    if {![dict exists $params multiplier]} {
        fail "$cell has no 'multiplier'"
    }
    set multiplier [dict get $params multiplier]
    if {[catch {dvbe::ratio $multiplier} message]} {
        fail "$cell: $message"
    }
    bench::subckt_ports $netlist $cell 5

    # Emission coefficient of the corner's own model section
    if {[catch {
        lassign [dvbe::header_library [read_file $header]] library section
        dvbe::model_facts $library $section
    } model]} {
        fail $model
    }

    # Decks, in the run folder only
    write_file [file join $folder dvbe.cir] [circuit $cell $header $netlist]
    write_file [file join $folder dvbe_control.cir] [control dvbe.cir]

    # Simulation and figures
    set names {}
    foreach {celsius tag} $dvbe::temperatures {
        lappend names vbe_a_$tag vbe_b_$tag dvbe_$tag
    }
    set log [bench::ngspice $folder dvbe_control.cir dvbe.log]
    set found [bench::figures $log $names]
    if {[catch {differences $found $multiplier} values]} {
        fail $values
    }
    if {[catch {dvbe::errors $multiplier $values $model} errors]} {
        fail $errors
    }

    foreach {celsius tag} $dvbe::temperatures {
        puts "dvbe_${tag}_mv = [printed [dict get $values $celsius]]"
    }
    dict for {name value} $errors {
        puts "$name = [printed $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dvbe_bench::main $argv
}
