#!/usr/bin/env tclsh
# ==============================================================================
# ron.tcl   Hand on-resistance of the stacked switch cells
# ==============================================================================
#
# Usage: tclsh sizing/ron.tcl ?-cells FILE? ?-table FILE?

namespace eval ron {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Drain-source voltage of the on-resistance bench
    variable vds 0.05

    # Spec rows: the hand value at its largest corner times this factor,
    # rounded up to three significant digits. Over the library's stack sets
    # the simulated value lay 0.82 to 1.22 times the hand value, so 1.5 leaves
    # room for that and still fails, at the slow corner, a switch whose
    # resistance has doubled.
    variable limit_factor 1.5
}

source [file join $ron::root cells cell_list.tcl]
source [file join $ron::root sizing kit_fit.tcl]

# ------------------------------------------------------------------------------
# Hand value
# ------------------------------------------------------------------------------

# R_on = series L / (k' W fingers multiplier (V_GS - V_TH)), with V_TH and the
# triode k' of the kit fit at the corner and V_GS the switch's gate drive
proc ron::hand {params table corner} {
    foreach key {device W L series fingers multiplier} {
        if {![dict exists $params $key]} {
            error "parameter dict lacks '$key'"
        }
    }
    dict with params {}
    foreach {key value} [list W $W L $L series $series fingers $fingers multiplier $multiplier] {
        if {![string is double -strict $value] || $value <= 0} {
            error "parameter $key must be a positive number, not '$value'"
        }
    }

    set row [kit_fit::row $table $device $corner]
    set vgs [dict get $row drive_v]
    set vth [dict get $row vth_v]
    set kp  [expr {[dict get $row kp_ua_v2] * 1e-6}]
    if {$vgs <= $vth} {
        error "$device at $corner has no overdrive ($vgs V against V_TH $vth V)"
    }
    return [expr {$series * $L / ($kp * $W * $fingers * $multiplier * ($vgs - $vth))}]
}

# Spec maximum from the largest hand value, rounded up to three significant
# digits
proc ron::limit_ohm {hand} {
    variable limit_factor
    if {![string is double -strict $hand] || $hand <= 0} {
        error "hand value must be a positive number, not '$hand'"
    }
    set value [expr {$limit_factor * $hand}]
    set unit [expr {10.0 ** (floor(log10($value)) - 2)}]
    set digits [expr {ceil($value / $unit - 1e-9)}]
    return [format %.10g [expr {$digits * $unit}]]
}

# ------------------------------------------------------------------------------
# Stack cells of the library
# ------------------------------------------------------------------------------

proc ron::stacks {{path ""}} {
    return [cell_list::of_kind stack $path]
}

# Corners at which the primitives are signed off
proc ron::corners {} {
    variable root
    dict keys [kit_fit::read_corners [file join $root signoff primitives.limits.toml]]
}

# Hand value at every corner, and the spec maximum from the largest of them.
# Returns a dict of corner and hand value, the largest corner and the limit.
proc ron::proposal {params table corners} {
    set values [dict create]
    set largest ""
    foreach corner $corners {
        set value [hand $params $table $corner]
        dict set values $corner $value
        if {$largest eq "" || $value > [dict get $values $largest]} {
            set largest $corner
        }
    }
    if {$largest eq ""} {
        error "no corner to propose a limit at"
    }
    return [list $values $largest [limit_ohm [dict get $values $largest]]]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc ron::main {argv} {
    variable root
    set cells ""
    set path [file join $root $kit_fit::table_name]
    if {[llength $argv] % 2} {
        error "usage: tclsh sizing/ron.tcl ?-cells FILE? ?-table FILE?"
    }
    foreach {option value} $argv {
        switch -- $option {
            -cells { set cells $value }
            -table { set path $value }
            default { error "unknown option '$option'" }
        }
    }

    set stacks [stacks $cells]
    if {[llength $stacks] == 0} {
        error "no stack cell in the cell list"
    }
    set table [kit_fit::read_table $path]
    set limits [kit_fit::read_corners [file join $root signoff primitives.limits.toml]]

    # A table fitted at other corners would give hand values of the wrong rail
    foreach {name params} $stacks {
        dict for {corner values} $limits {
            set row [kit_fit::row $table [dict get $params device] $corner]
            if {abs([dict get $row vdd_v] - [dict get $values vdd]) > 1e-6} {
                error "$path has VDD [dict get $row vdd_v] V at $corner, the limits file\
                       [dict get $values vdd] V; run sizing/kit_fit.tcl"
            }
        }
    }

    set format "%-26s %-8s %7s %7s %9s %11s %10s"
    puts [format $format cell corner vgs_v vth_v kp_ua_v2 hand_ohm limit_ohm]
    foreach {name params} $stacks {
        lassign [proposal $params $table [dict keys $limits]] values largest limit
        dict for {corner value} $values {
            set row [kit_fit::row $table [dict get $params device] $corner]
            puts [format $format $name $corner [dict get $row drive_v] [dict get $row vth_v] \
                      [dict get $row kp_ua_v2] [format %.1f $value] \
                      [expr {$corner eq $largest ? $limit : ""}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ron::main $argv} message]} {
        puts stderr "ron: $message"
        exit 1
    }
}
