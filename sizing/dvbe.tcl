#!/usr/bin/env tclsh
# ==============================================================================
# dvbe.tcl   Hand delta-V_BE of the npn13G2 pair cells
# ==============================================================================
#
# Usage: tclsh sizing/dvbe.tcl ?-cells FILE?

namespace eval dvbe {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Physical constants (SI, exact since 2019)
    variable boltzmann  1.380649e-23
    variable charge     1.602176634e-19
    variable zero_c     273.15

    # Bench temperatures in C, with the tag of each in a figure name, and the
    # span of the slope
    variable temperatures {-40 m40 27 27 85 85}
    variable span_k       125.0
}

source [file join $dvbe::root cells cell_list.tcl]

# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

proc dvbe::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name must be a number, not '$value'"
    }
}

proc dvbe::ratio {multiplier} {
    if {![string is integer -strict $multiplier] || $multiplier < 1} {
        error "multiplier must be a positive integer, not '$multiplier'"
    }
    return $multiplier
}

# k T / q at a temperature in C, in mV
proc dvbe::thermal_mv {celsius} {
    variable boltzmann
    variable charge
    variable zero_c
    number temperature $celsius
    if {$celsius + $zero_c <= 0} {
        error "temperature $celsius C is below absolute zero"
    }
    expr {1e3 * $boltzmann * ($celsius + $zero_c) / $charge}
}

# V_T ln(m) between a device at unit current density and m devices sharing
# the same current, in mV
proc dvbe::hand_mv {multiplier celsius} {
    set multiplier [ratio $multiplier]
    expr {[thermal_mv $celsius] * log($multiplier)}
}

# (k/q) ln(m), in mV/K
proc dvbe::slope_mv_k {multiplier} {
    variable boltzmann
    variable charge
    set multiplier [ratio $multiplier]
    expr {1e3 * $boltzmann / $charge * log($multiplier)}
}

# ------------------------------------------------------------------------------
# Errors against the hand values
# ------------------------------------------------------------------------------

# Figures of one cell from its delta-V_BE at each bench temperature, a dict
# of temperature in C and value in mV. Multiplier 1 has a hand value of 0,
# so its figure is the largest magnitude in mV. Any other gives the error in
# percent at each temperature (dvbe_err_m40_pct and so on), the largest of
# them and the slope error in percent.
proc dvbe::errors {multiplier values} {
    variable temperatures
    variable span_k
    set multiplier [ratio $multiplier]
    foreach {celsius tag} $temperatures {
        if {![dict exists $values $celsius]} {
            error "no delta-V_BE at $celsius C"
        }
        number "delta-V_BE at $celsius C" [dict get $values $celsius]
    }

    if {$multiplier == 1} {
        set largest 0.0
        foreach {celsius tag} $temperatures {
            set largest [expr {max($largest, abs([dict get $values $celsius]))}]
        }
        return [dict create dvbe_abs_mv $largest]
    }

    set result [dict create]
    set largest 0.0
    foreach {celsius tag} $temperatures {
        set hand [hand_mv $multiplier $celsius]
        set error [expr {100.0 * abs([dict get $values $celsius] - $hand) / $hand}]
        dict set result dvbe_err_${tag}_pct $error
        set largest [expr {max($largest, $error)}]
    }
    set hot  [lindex $temperatures end-1]
    set cold [lindex $temperatures 0]
    set slope [expr {([dict get $values $hot] - [dict get $values $cold]) / $span_k}]
    set hand_slope [slope_mv_k $multiplier]
    dict set result dvbe_err_pct $largest
    dict set result slope_err_pct [expr {100.0 * abs($slope - $hand_slope) / $hand_slope}]
    return $result
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc dvbe::main {argv} {
    variable temperatures
    set cells [cell_list::cells_option $argv "tclsh sizing/dvbe.tcl ?-cells FILE?"]
    set pairs [cell_list::of_kind npn_pair $cells]
    if {[llength $pairs] == 0} {
        error "no npn_pair cell in the cell list"
    }

    # Every row before the first line, so a refused cell prints no table
    set format "%-22s %10s %10s %10s %12s"
    set lines [list [format $format cell m40_mv 27_mv 85_mv slope_mv_k]]
    foreach {name params} $pairs {
        set multiplier [dict get $params multiplier]
        set row [list $name]
        foreach {celsius tag} $temperatures {
            lappend row [format %.3f [hand_mv $multiplier $celsius]]
        }
        lappend row [format %.5f [slope_mv_k $multiplier]]
        lappend lines [format $format {*}$row]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dvbe::main $argv} message]} {
        puts stderr "dvbe: $message"
        exit 1
    }
}
