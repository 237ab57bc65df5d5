#!/usr/bin/env tclsh
# ==============================================================================
# offset_check.tcl   Simulated mismatch sigmas against their hand values
# ==============================================================================
#
# Usage: tclsh sizing/offset_check.tcl ?-report FILE? ?-built FILE? ?-cells FILE?
#        ?-config FILE? ?-models DIR? ?-gm_id FILE?
# after `signoff run signoff/primitives.toml`.

package require json

source [file join [file dirname [info script]] pelgrom.tcl]
source [file join [file dirname [info script]] .. cells config_file.tcl]

namespace eval offset_check {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A 40-sample sigma has a relative standard error of 1/sqrt(2 * 39), about
    # 11 %. The band is 3.2 such errors either side of 1 on a log scale, so a
    # factor of 2 either way lies 3 errors past its edge.
    variable band_low  0.70
    variable band_high 1.43

    # Pooled over every cell. A common error of the hand formula moves the
    # geometric mean, and the library's 8 pairs and 4 mirrors put 12 % at 3.5
    # standard errors of it.
    # Errors that cancel in the mean show in the spread, held at the 99.9 %
    # point of the chi-square of the cells' log ratios in standard errors.
    variable mean_low  0.88
    variable mean_high 1.12
    variable spread_z  3.09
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
    if {![string is double -strict $value] || $value <= 0} {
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
# Configuration
# ------------------------------------------------------------------------------

# Samples of every [[spec]] row of the sign-off configuration, empty for a
# row without them
proc offset_check::configured {path} {
    if {![file readable $path]} {
        error "configuration missing: $path"
    }
    set rows [dict create]
    foreach {table fields} [config_file::load $path] {
        if {$table ne "spec"} {
            continue
        }
        if {![dict exists $fields name]} {
            error "\[\[spec\]\] entry without a name in $path"
        }
        set name [dict get $fields name]
        if {[dict exists $rows $name]} {
            error "row $name is configured twice in $path"
        }
        set samples ""
        if {[dict exists $fields samples]} {
            set samples [dict get $fields samples]
            if {![regexp {^[1-9][0-9]*$} $samples]} {
                error "$path: samples of row $name is not a whole number: '$samples'"
            }
        }
        dict set rows $name $samples
    }
    return $rows
}

proc offset_check::check_samples {configuration config_path row samples} {
    if {![dict exists $configuration $row]} {
        error "row $row is not in the configuration $config_path"
    }
    set wanted [dict get $configuration $row]
    if {$wanted eq ""} {
        error "row $row has no samples in the configuration $config_path"
    }
    if {$samples != $wanted} {
        error "row $row ran $samples samples, the configuration asks for $wanted"
    }
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Pair and mirror cells of a cell list, as kind, name and dict
proc offset_check::cells {path} {
    variable root
    if {$path eq ""} {
        set path [file join $root cells primitives.tcl]
    }
    set result {}
    foreach {kind name params} [cell_list::read $path] {
        if {$kind in {pair mirror}} {
            lappend result $kind $name $params
        }
    }
    return $result
}

# Row, hand sigma and unit of one cell
proc offset_check::hand {kind cell params} {
    if {$kind eq "pair"} {
        return [list [cell_list::offset_row $cell] [pelgrom::sigma_mv $params] mV]
    }
    return [list [cell_list::ratio_row $cell] [pelgrom::ratio_sigma_pct $params] %]
}

# Chi-square point of a probability given by its normal quantile z, after
# Wilson and Hilferty, over the degrees of freedom
proc offset_check::chi_square_point {z freedom} {
    set term [expr {2.0 / (9.0 * $freedom)}]
    return [expr {$freedom * (1.0 - $term + $z * sqrt($term)) ** 3}]
}

# Returns the pooled lines and the number of their misses
proc offset_check::pooled {logs errors} {
    variable mean_low
    variable mean_high
    variable spread_z

    set count [llength $logs]
    set sum 0.0
    set squares 0.0
    foreach log $logs error $errors {
        set sum [expr {$sum + $log}]
        set squares [expr {$squares + ($log / $error) ** 2}]
    }
    set mean [expr {exp($sum / $count)}]
    set spread [expr {sqrt($squares / $count)}]
    set spread_max [expr {sqrt([chi_square_point $spread_z $count] / $count)}]

    set lines {}
    set misses 0
    set verdict [expr {$mean >= $mean_low && $mean <= $mean_high ? "pass" : "miss"}]
    incr misses [expr {$verdict eq "miss"}]
    lappend lines [format "%-4s pooled geometric mean of %d ratios %.3f, within %.2f to %.2f" \
                       $verdict $count $mean $mean_low $mean_high]
    set verdict [expr {$spread <= $spread_max ? "pass" : "miss"}]
    incr misses [expr {$verdict eq "miss"}]
    lappend lines [format "%-4s pooled spread of %d ratios %.2f standard errors rms, at most %.2f" \
                       $verdict $count $spread $spread_max]
    return [list $lines $misses]
}

# Returns the result lines and the number of misses. The worst cell is the one
# farthest from 1 on a log scale.
proc offset_check::compare {report cells configuration config_path} {
    variable band_low
    variable band_high
    if {[llength $cells] == 0} {
        error "no pair or mirror cell to check"
    }

    set lines {}
    set misses 0
    set worst ""
    set worst_distance -1.0
    set logs {}
    set errors {}
    set totals [dict create pair 0 mirror 0]
    set passed [dict create pair 0 mirror 0]
    foreach {kind cell params} $cells {
        lassign [hand $kind $cell $params] row sigma unit
        lassign [simulated $report $row] value samples
        check_samples $configuration $config_path $row $samples
        set ratio [expr {$value / $sigma}]
        dict incr totals $kind
        if {$ratio >= $band_low && $ratio <= $band_high} {
            set verdict pass
            dict incr passed $kind
        } else {
            set verdict miss
            incr misses
        }
        lappend lines [format "%-4s %-28s simulated %8.3f %-2s (%s samples)  hand %8.3f %-2s  ratio %.3f" \
                           $verdict $cell $value $unit $samples $sigma $unit $ratio]

        set distance [expr {abs(log($ratio))}]
        if {$distance > $worst_distance} {
            set worst_distance $distance
            set worst [list $cell $ratio]
        }
        lappend logs [expr {log($ratio)}]
        lappend errors [expr {1.0 / sqrt(2.0 * ($samples - 1))}]
    }

    lassign [pooled $logs $errors] pooled_lines pooled_misses
    lappend lines {*}$pooled_lines

    set counts {}
    foreach kind {pair mirror} {
        if {[dict get $totals $kind]} {
            lappend counts "[dict get $passed $kind] of [dict get $totals $kind] ${kind}s"
        }
    }
    lassign $worst cell ratio
    set status [expr {$misses + $pooled_misses ? "FAIL" : "PASS"}]
    lappend lines [format "%s: %s within %.2f to %.2f, worst %s at ratio %.3f" \
                       $status [join $counts " and "] $band_low $band_high $cell $ratio]
    return [list $lines [expr {$misses + $pooled_misses}]]
}

proc offset_check::main {argv} {
    variable root
    set report_path [file join $root build signoff primitives report.json]
    set built_path [file join $root build primitives.stamp]
    set config_path [file join $root signoff primitives.toml]
    set cells_path ""
    foreach {option value} $argv {
        switch -- $option {
            -report { set report_path $value }
            -built  { set built_path $value }
            -cells  { set cells_path $value }
            -config { set config_path $value }
            -models { set pelgrom::models $value }
            -gm_id  { set pelgrom::gm_table $value }
            default { error "unknown option '$option'" }
        }
    }
    if {[llength $argv] % 2} {
        error "option [lindex $argv end] has no value"
    }

    set report [read_report $report_path]
    check_fresh $report_path $built_path
    set configuration [configured $config_path]
    lassign [compare $report [cells $cells_path] $configuration $config_path] lines misses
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
