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

    # Kit model of the npn13G2 and its corner library
    variable device   npn13G2
    variable library  cornerHBT.lib
    variable cases    {typ bcs wcs}
}

source [file join $dvbe::root cells cell_list.tcl]
source [file join $dvbe::root sizing kit_fit.tcl]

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
# Kit model
# ------------------------------------------------------------------------------

proc dvbe::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "kit file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Logical lines of a SPICE file, continuations joined and comments dropped
proc dvbe::logical_lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $result]} {
            lset result end "[lindex $result end] $rest"
            continue
        }
        lappend result $line
    }
    return $result
}

# The kit's corner library of the corner header TEXT, and its section
proc dvbe::header_library {text} {
    variable library
    variable cases
    set case [kit_fit::header_case $text $library hbt $cases]
    set pattern "^\\s*\\.lib\\s+\"?(\\S*[string map {. \\.} $library])\"?\\s"
    regexp -nocase -line $pattern $text -> path
    return [list $path hbt_$case]
}

# The corner library under $PDK_ROOT and the typical section
proc dvbe::kit_library {} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's npn13G2 model cannot be found"
    }
    return [list [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models $library] hbt_typ]
}

# Value of a model parameter, a number or a quoted expression of numbers
# and the section's parameters
proc dvbe::model_value {name text parameters where} {
    set text [string trim $text]
    set value $text
    if {[regexp {^'(.*)'$} $text -> rest] || [regexp {^\{(.*)\}$} $text -> rest]} {
        set body ""
        while {[regexp -indices {\m[A-Za-z_]\w*\M} $rest span]} {
            lassign $span first last
            set word [string range $rest $first $last]
            set key [string tolower $word]
            if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                error "$name in $where uses $word, which its section does not set to a number: $text"
            }
            append body [string range $rest 0 [expr {$first - 1}]] "([dict get $parameters $key])"
            set rest [string range $rest [expr {$last + 1}] end]
        }
        append body $rest

        # Leading zeros go, so that Tcl never reads a number as octal
        set body [regsub -all {(^|[^0-9.eE])0+([0-9])} $body {\1\2}]
        if {![regexp {^[-+*/(). 0-9eE]+$} $body] || [catch {expr $body} value]} {
            error "$name in $where is not a number: $text"
        }
    }
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name in $where is not a number: $text"
    }
    return [expr {double($value)}]
}

# Emission coefficient NF, its temperature coefficient TNF and the model's
# TNOM for the npn13G2 of one section of the corner library. The section's
# own .param lines count in the model's expressions, so a section that
# scaled NF would be read as such.
proc dvbe::model_facts {path section} {
    variable device
    set lines [logical_lines [read_text $path]]

    # Section of the corner library
    set inside 0
    set found 0
    set parameters [dict create]
    set includes {}
    foreach line $lines {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && [string equal -nocase $name $section]} {
                if {$found} {
                    error "$path holds section $section twice"
                }
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.endl} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
                dict set parameters [string tolower $name] $value
            }
        } elseif {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend includes [file join [file dirname $path] $file]
        }
    }
    if {!$found} {
        error "$path has no section $section"
    }
    if {$inside} {
        error "$path: section $section has no .endl"
    }

    # Model card of the device in the included files
    set cards {}
    foreach file $includes {
        set within 0
        foreach line [logical_lines [read_text $file]] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set within [string equal -nocase $name $device]
            } elseif {[regexp -nocase {^\s*\.ends} $line]} {
                set within 0
            } elseif {$within && [regexp -nocase {^\s*\.model\s+\S+\s+npn\M(.*)$} $line -> rest]} {
                lappend cards $file $rest
            }
        }
    }
    if {[llength $cards] == 0} {
        error "no npn model of subcircuit $device in section $section of $path"
    }
    if {[llength $cards] > 2} {
        error "subcircuit $device has [expr {[llength $cards] / 2}] npn models in section $section of $path"
    }
    lassign $cards file card

    set values [dict create]
    foreach {- key text} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s']+)} $card] {
        dict set values [string tolower $key] $text
    }
    set result [dict create]
    foreach key {nf tnf tnom} {
        if {![dict exists $values $key]} {
            error "the $device model in $file has no $key"
        }
        dict set result $key [model_value $key [dict get $values $key] $parameters "the $device model in $file"]
    }
    if {[dict get $result nf] <= 0} {
        error "nf in the $device model in $file is not positive: [dict get $result nf]"
    }
    return $result
}

# NF at a temperature in C, as VBIC scales it: NF (1 + TNF (T - TNOM))
proc dvbe::nf_at {model celsius} {
    number temperature $celsius
    dict with model {}
    expr {$nf * (1.0 + $tnf * ($celsius - $tnom))}
}

# NF(T) V_T ln(m), in mV
proc dvbe::model_mv {multiplier celsius model} {
    expr {[nf_at $model $celsius] * [hand_mv $multiplier $celsius]}
}

# Slope of NF(T) V_T ln(m) between the coldest and hottest bench
# temperatures, in mV/K
proc dvbe::model_slope_mv_k {multiplier model} {
    variable temperatures
    variable span_k
    set hot  [lindex $temperatures end-1]
    set cold [lindex $temperatures 0]
    expr {([model_mv $multiplier $hot $model] - [model_mv $multiplier $cold $model]) / $span_k}
}

# ------------------------------------------------------------------------------
# Errors against the hand values
# ------------------------------------------------------------------------------

# Figures of one cell from its delta-V_BE at each bench temperature, a dict
# of temperature in C and value in mV. Multiplier 1 has a hand value of 0,
# so its figure is the largest magnitude in mV. Any other gives the error in
# percent at each temperature (dvbe_err_m40_pct and so on), the largest of
# them and the slope error in percent. Given the kit model's facts, the same
# errors against NF(T) V_T ln(m) follow as dvbe_nf_err_m40_pct and so on.
proc dvbe::errors {multiplier values {model {}}} {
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
    if {[dict size $model] == 0} {
        return $result
    }

    # Against the kit model's emission coefficient
    set largest 0.0
    foreach {celsius tag} $temperatures {
        set hand [model_mv $multiplier $celsius $model]
        set error [expr {100.0 * abs([dict get $values $celsius] - $hand) / $hand}]
        dict set result dvbe_nf_err_${tag}_pct $error
        set largest [expr {max($largest, $error)}]
    }
    set hand_slope [model_slope_mv_k $multiplier $model]
    dict set result dvbe_nf_err_pct $largest
    dict set result slope_nf_err_pct [expr {100.0 * abs($slope - $hand_slope) / $hand_slope}]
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
    lassign [kit_library] library section
    set model [model_facts $library $section]

    # Every row before the first line, so a refused cell prints no table
    set format "%-22s %10s %10s %10s %12s"
    set lines [list [format $format cell m40_mv 27_mv 85_mv slope_mv_k]]
    set model_lines [list [format $format cell nf_m40_mv nf_27_mv nf_85_mv nf_slope_mv_k]]
    foreach {name params} $pairs {
        set multiplier [dict get $params multiplier]
        set row [list $name]
        set model_row [list $name]
        foreach {celsius tag} $temperatures {
            lappend row [format %.3f [hand_mv $multiplier $celsius]]
            lappend model_row [format %.3f [model_mv $multiplier $celsius $model]]
        }
        lappend row [format %.5f [slope_mv_k $multiplier]]
        lappend model_row [format %.5f [model_slope_mv_k $multiplier $model]]
        lappend lines [format $format {*}$row]
        lappend model_lines [format $format {*}$model_row]
    }
    puts [join $lines \n]
    puts ""
    puts "NF [dict get $model nf], TNF [dict get $model tnf] per K, TNOM [dict get $model tnom] C ($section of $library)"
    puts [join $model_lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dvbe::main $argv} message]} {
        puts stderr "dvbe: $message"
        exit 1
    }
}
