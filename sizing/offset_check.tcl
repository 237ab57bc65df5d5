#!/usr/bin/env tclsh
# ==============================================================================
# offset_check.tcl   Simulated pair offset sigma against the hand value
# ==============================================================================
#
# Usage: tclsh sizing/offset_check.tcl ?-report FILE? ?-built FILE? ?-cells FILE?
#        ?-models DIR?
# after `signoff run signoff/primitives.toml`.

package require json

source [file join [file dirname [info script]] pelgrom.tcl]

namespace eval offset_check {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A 40-sample sigma has a relative standard error of 1/sqrt(2 * 39), about
    # 11 %. The band is 3.2 such errors either side of 1 on a log scale, so a
    # factor of 2 either way lies 3 errors past its edge.
    variable band_low  0.70
    variable band_high 1.43
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc offset_check::read_report {path} {
    if {![file readable $path]} {
        error "report missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {[string trim $text] eq "" || ![json::validate $text]} {
        error "report is not JSON: $path"
    }
    set report [json::json2dict $text]
    if {[catch {dict size $report}] || ![dict exists $report checks]} {
        error "report holds no checks: $path"
    }
    if {![dict exists $report checks spec items]} {
        error "report holds no spec check, so signoff ran no benches: $path"
    }
    return $report
}

# Simulated sigma of one row, with the sample count stated in its item
proc offset_check::simulated {report row} {
    set item ""
    foreach candidate [dict get $report checks spec items] {
        if {[dict exists $candidate name] && [dict get $candidate name] eq $row} {
            set item $candidate
        }
    }
    if {$item eq ""} {
        error "no spec item $row in the report"
    }
    set text [expr {[dict exists $item text] ? [dict get $item text] : ""}]
    if {![regexp {sigma of (\d+) samples} $text -> samples]} {
        error "spec item $row is no sigma over samples: '$text'"
    }
    if {![dict exists $report figures spec.$row]} {
        error "report has no figure spec.$row"
    }
    set value [dict get $report figures spec.$row]
    if {![string is double -strict $value] || $value < 0} {
        error "figure spec.$row is not a sigma: '$value'"
    }
    return [list $value $samples]
}

# A report older than the last build judges cells that are no longer drawn
proc offset_check::check_fresh {report_path built_path} {
    if {![file exists $built_path]} {
        error "build stamp missing: $built_path"
    }
    if {[file mtime $report_path] < [file mtime $built_path]} {
        error "report is older than the build: $report_path"
    }
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Returns the result lines and the number of misses. The worst cell is the one
# farthest from 1 on a log scale.
proc offset_check::compare {report cells} {
    variable band_low
    variable band_high
    if {[llength $cells] == 0} {
        error "no pair cell to check"
    }

    set lines {}
    set misses 0
    set worst ""
    set worst_distance -1.0
    foreach {cell params} $cells {
        set row [cell_list::offset_row $cell]
        lassign [simulated $report $row] value samples
        set hand [pelgrom::sigma_mv $params]
        set ratio [expr {$value / $hand}]
        if {$ratio >= $band_low && $ratio <= $band_high} {
            set verdict pass
        } else {
            set verdict miss
            incr misses
        }
        lappend lines [format "%-4s %-26s simulated %8.3f mV (%s samples)  hand %8.3f mV  ratio %.3f" \
                           $verdict $cell $value $samples $hand $ratio]

        set distance [expr {$ratio > 0 ? abs(log($ratio)) : Inf}]
        if {$distance > $worst_distance} {
            set worst_distance $distance
            set worst [list $cell $ratio]
        }
    }

    lassign $worst cell ratio
    set status [expr {$misses ? "FAIL" : "PASS"}]
    lappend lines [format "%s: %d of %d pairs within %.2f to %.2f, worst %s at ratio %.3f" \
                       $status [expr {[llength $cells] / 2 - $misses}] [expr {[llength $cells] / 2}] \
                       $band_low $band_high $cell $ratio]
    return [list $lines $misses]
}

proc offset_check::main {argv} {
    variable root
    set report_path [file join $root build signoff primitives report.json]
    set built_path [file join $root build primitives.stamp]
    set cells_path ""
    foreach {option value} $argv {
        switch -- $option {
            -report { set report_path $value }
            -built  { set built_path $value }
            -cells  { set cells_path $value }
            -models { set pelgrom::models $value }
            default { error "unknown option '$option'" }
        }
    }
    if {[llength $argv] % 2} {
        error "option [lindex $argv end] has no value"
    }

    set report [read_report $report_path]
    check_fresh $report_path $built_path
    lassign [compare $report [pelgrom::pairs $cells_path]] lines misses
    puts [join $lines \n]
    return [expr {$misses > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset_check::main $argv} result]} {
        puts stderr "offset_check: $result"
        exit 1
    }
    exit $result
}
