#!/usr/bin/env tclsh
# ==============================================================================
# detector.tcl   Hand sizing of the envelope detector and ripple filter
# ==============================================================================
#
# Usage: tclsh sizing/detector.tcl ?-inputs FILE? ?-ohm OHM? ?-farad FARAD? ...
# Each -ohm or -farad adds a column for a detector split with the same tau.

namespace eval detector {
    # Paper, sections "Rectifier and envelope detector" and "Low-pass filter",
    # and the ANT peaks at the ends of the specification's range. The printed
    # corner is kept only to show why it differs from 1/(2 pi R C).
    variable inputs {
        carrier_hz         13.56e6
        data_hz            106e3
        detector_ohm       5e3
        detector_farad     30e-12
        filter_ohm         10e3
        filter_farad       6e-12
        printed_corner_hz  3.2e6
        peaks_v            {1.5 3.3}
    }

    variable pi 3.14159265358979323846
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc detector::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$name must be a positive number, not '$value'"
    }
    return [expr {double($value)}]
}

proc detector::number {inputs key} {
    if {![dict exists $inputs $key]} {
        error "inputs lack '$key'"
    }
    return [positive $key [dict get $inputs $key]]
}

# Inputs from a file holding key value pairs, '#' lines being comments
proc detector::read_inputs {path} {
    if {![file readable $path]} {
        error "inputs file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set kept {}
    foreach line [split $text \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            lappend kept $line
        }
    }
    set pairs [join $kept \n]
    if {![string is list $pairs] || [llength $pairs] % 2 != 0} {
        error "$path is not a list of key value pairs"
    }
    set result [dict create]
    foreach {key value} $pairs {
        if {[dict exists $result $key]} {
            error "$path gives '$key' twice"
        }
        dict set result $key $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Envelope detector
# ------------------------------------------------------------------------------

proc detector::tau_s {inputs} {
    return [expr {[number $inputs detector_ohm] * [number $inputs detector_farad]}]
}

# 1/fc << tau << 1/fm. Returns tau and the factor by which each side holds;
# fails when either factor is 1 or less.
proc detector::check_tau {inputs} {
    set tau     [tau_s $inputs]
    set carrier [expr {$tau * [number $inputs carrier_hz]}]
    set data    [expr {1.0 / ($tau * [number $inputs data_hz])}]

    set misses {}
    if {!($carrier > 1.0)} {
        lappend misses "not above 1/fc"
    }
    if {!($data > 1.0)} {
        lappend misses "not below 1/fm"
    }
    if {[llength $misses]} {
        error [format "tau %.4g us is %s (tau fc = %.4g, 1/(tau fm) = %.4g)" \
                   [expr {$tau * 1e6}] [join $misses " and "] $carrier $data]
    }
    return [dict create tau_s $tau carrier_factor $carrier data_factor $data]
}

# Ripple after one carrier period of discharge: the paper's linear V_pk T/tau
# and the exact V_pk (1 - exp(-T/tau)), for each peak of the inputs
proc detector::ripple {inputs} {
    set ratio [expr {1.0 / ([number $inputs carrier_hz] * [tau_s $inputs])}]
    if {![dict exists $inputs peaks_v]} {
        error "inputs lack 'peaks_v'"
    }
    set peaks [dict get $inputs peaks_v]
    if {![string is list $peaks] || [llength $peaks] == 0} {
        error "peaks_v must list one or more peaks, not '$peaks'"
    }

    set rows {}
    set seen {}
    foreach peak $peaks {
        set peak [positive "peak" $peak]
        if {$peak in $seen} {
            error "peaks_v gives $peak V twice"
        }
        lappend seen $peak
        lappend rows [dict create peak_v $peak period_over_tau $ratio \
                          linear_v [expr {$peak * $ratio}] \
                          exact_v  [expr {$peak * (1.0 - exp(-$ratio))}]]
    }
    return $rows
}

# Copy of the inputs with the detector's R (detector_ohm) or C
# (detector_farad) set to VALUE and the other chosen for the same tau
proc detector::same_tau {inputs key value} {
    set tau [tau_s $inputs]
    set value [positive $key $value]
    switch -- $key {
        detector_ohm {
            return [dict replace $inputs detector_ohm $value detector_farad [expr {$tau / $value}]]
        }
        detector_farad {
            return [dict replace $inputs detector_farad $value detector_ohm [expr {$tau / $value}]]
        }
        default {
            error "a split sets detector_ohm or detector_farad, not '$key'"
        }
    }
}

# ------------------------------------------------------------------------------
# Ripple filter
# ------------------------------------------------------------------------------

proc detector::corner_hz {inputs} {
    variable pi
    return [expr {1.0 / (2.0 * $pi * [number $inputs filter_ohm] * [number $inputs filter_farad])}]
}

# fm << f_corner << fc, with the factor of each side and the single-pole gain
# at the carrier. Fails when either factor is 1 or less.
proc detector::check_corner {inputs} {
    set corner  [corner_hz $inputs]
    set carrier [number $inputs carrier_hz]
    set data    [expr {$corner / [number $inputs data_hz]}]
    set above   [expr {$carrier / $corner}]

    set misses {}
    if {!($data > 1.0)} {
        lappend misses "not above fm"
    }
    if {!($above > 1.0)} {
        lappend misses "not below fc"
    }
    if {[llength $misses]} {
        error [format "filter corner %.4g MHz is %s (f_corner / fm = %.4g, fc / f_corner = %.4g)" \
                   [expr {$corner / 1e6}] [join $misses " and "] $data $above]
    }
    return [dict create corner_hz $corner data_factor $data carrier_factor $above \
                carrier_gain [expr {1.0 / sqrt(1.0 + $above * $above)}]]
}

# Capacitance that the printed corner needs with the filter's R, the nearest
# whole picofarad, and the corner that capacitance gives
proc detector::printed_corner {inputs} {
    variable pi
    set resistance [number $inputs filter_ohm]
    set needed [expr {1.0 / (2.0 * $pi * $resistance * [number $inputs printed_corner_hz])}]
    set whole  [expr {round($needed * 1e12)}]
    if {$whole < 1} {
        error [format "printed corner needs %.4g pF, which rounds to no whole picofarad" [expr {$needed * 1e12}]]
    }
    set round [expr {$whole * 1e-12}]
    return [dict create needed_farad $needed round_farad $round \
                round_corner_hz [expr {1.0 / (2.0 * $pi * $resistance * $round)}]]
}

# ------------------------------------------------------------------------------
# Loaded ladder
# ------------------------------------------------------------------------------

# Time constants of the detector R1 || C1 feeding R2 into C2 with the
# rectifier off, as during a pause. Their sum is R1 C1 + (R1 + R2) C2 and
# their product R1 C1 R2 C2. Returns the slow one first, in s.
proc detector::ladder_s {inputs} {
    set first  [expr {[number $inputs detector_ohm] * [number $inputs detector_farad]}]
    set second [expr {[number $inputs filter_ohm] * [number $inputs filter_farad]}]
    set cross  [expr {[number $inputs detector_ohm] * [number $inputs filter_farad]}]

    set sum     [expr {$first + $second + $cross}]
    set product [expr {$first * $second}]
    set slow    [expr {($sum + sqrt($sum * $sum - 4.0 * $product)) / 2.0}]

    # The fast root from the product, because the difference form cancels
    return [list $slow [expr {$product / $slow}]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Figures of one column as sections of name value pairs, checks included
proc detector::figures {inputs} {
    set tau    [check_tau $inputs]
    set filter [check_corner $inputs]
    set rows   [ripple $inputs]
    lassign [ladder_s $inputs] slow fast

    set detector [list \
        R_kohm      [format %.3f [expr {[number $inputs detector_ohm] / 1e3}]] \
        C_pf        [format %.3f [expr {[number $inputs detector_farad] * 1e12}]] \
        tau_us      [format %.4f [expr {[dict get $tau tau_s] * 1e6}]] \
        tau_fc      [format %.3f [dict get $tau carrier_factor]] \
        1/(tau_fm)  [format %.2f [dict get $tau data_factor]] \
        T/tau       [format %.4f [dict get [lindex $rows 0] period_over_tau]]]

    set ripple {}
    foreach row $rows {
        set peak [dict get $row peak_v]
        lappend ripple "linear_v at $peak V" [format %.4f [dict get $row linear_v]] \
            "exact_v at $peak V" [format %.4f [dict get $row exact_v]]
    }

    set corner [list \
        R_kohm        [format %.3f [expr {[number $inputs filter_ohm] / 1e3}]] \
        C_pf          [format %.3f [expr {[number $inputs filter_farad] * 1e12}]] \
        corner_mhz    [format %.4f [expr {[dict get $filter corner_hz] / 1e6}]] \
        f_corner/fm   [format %.2f [dict get $filter data_factor]] \
        fc/f_corner   [format %.3f [dict get $filter carrier_factor]] \
        carrier_gain  [format %.4f [dict get $filter carrier_gain]]]

    set ladder [list \
        slow_us  [format %.4f [expr {$slow * 1e6}]] \
        fast_us  [format %.4f [expr {$fast * 1e6}]]]

    return [list "Envelope detector" $detector "Carrier ripple" $ripple \
                "Ripple filter" $corner "Loaded ladder" $ladder]
}

# Tables of the inputs and of each split (a list of key value pairs for
# detector::same_tau), then the notes. Every figure is made before the first
# line, so a failed check prints nothing.
proc detector::report {inputs {splits {}} {name paper}} {
    set columns [list [figures $inputs]]
    set headers [list $name]
    set number 0
    foreach {key value} $splits {
        lappend columns [figures [same_tau $inputs $key $value]]
        lappend headers "split [incr number]"
    }
    set printed [printed_corner $inputs]
    set tau     [check_tau $inputs]
    set filter  [check_corner $inputs]
    set first   [lindex [ripple $inputs] 0]

    set width 20
    foreach {title rows} [lindex $columns 0] {
        foreach {row value} $rows {
            set width [expr {max($width, [string length $row] + 4)}]
        }
    }
    set cell "%10s"

    set lines {}
    set section 0
    foreach {title rows} [lindex $columns 0] {
        set header [format "%-*s" $width "[incr section] $title"]
        foreach heading $headers {
            append header [format $cell $heading]
        }
        lappend lines $header
        foreach row [dict keys $rows] {
            set line [format "  %-*s" [expr {$width - 2}] $row]
            foreach figures $columns {
                append line [format $cell [dict get $figures $title $row]]
            }
            lappend lines $line
        }
        lappend lines ""
    }

    lappend lines [format "Note that 1/fc << tau holds by a factor of only %.2f (tau fc)." \
                       [dict get $tau carrier_factor]]
    set ratio [dict get $first period_over_tau]
    lappend lines [format "T/tau is %.3f%s, so the paper's V_pk T/tau exceeds the exact\
                           V_pk (1 - exp(-T/tau)) by %.1f %%." $ratio \
                       [expr {$ratio > 0.1 ? " and not small" : ""}] \
                       [expr {100.0 * ([dict get $first linear_v] / [dict get $first exact_v] - 1.0)}]]
    lappend lines "Both ripple figures assume a discharge over the whole carrier period."
    lappend lines [format "The corner 1/(2 pi R C) is %.4f MHz. The printed %.4g MHz would need %.3f pF\
                           with %.4g kOhm, and %.0f pF, the nearest whole picofarad, gives %.4f MHz." \
                       [expr {[dict get $filter corner_hz] / 1e6}] \
                       [expr {[number $inputs printed_corner_hz] / 1e6}] \
                       [expr {[dict get $printed needed_farad] * 1e12}] \
                       [expr {[number $inputs filter_ohm] / 1e3}] \
                       [expr {[dict get $printed round_farad] * 1e12}] \
                       [expr {[dict get $printed round_corner_hz] / 1e6}]]
    lappend lines "The ladder's time constants take the rectifier as off and leave out the trigger's\
                   input capacitance."
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc detector::main {argv} {
    variable inputs
    set usage "usage: tclsh sizing/detector.tcl ?-inputs FILE? ?-ohm OHM? ?-farad FARAD? ..."
    set given $inputs
    set name paper
    set splits {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option ni {-inputs -ohm -farad}} {
            error $usage
        }
        if {[llength $argv] == 0} {
            error "$option needs a value; $usage"
        }
        set argv [lassign $argv value]
        switch -- $option {
            -inputs { set given [read_inputs $value]; set name inputs }
            -ohm    { lappend splits detector_ohm $value }
            -farad  { lappend splits detector_farad $value }
        }
    }
    puts [report $given $splits $name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {detector::main $argv} message]} {
        puts stderr "detector: $message"
        exit 1
    }
}
