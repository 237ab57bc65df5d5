# ==============================================================================
# offset_check.test   Simulated mismatch sigmas against their hand values
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root sizing offset_check.tcl]
set cases  [file join $here cases offset]

# Runs a command and returns its exit status and output.
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS"
                ? [lindex $errorcode 2] : "error: $message"}]
    }
    return [list $status $output]
}

# Runs the check on one report of cases/offset, against the cells, sign-off
# rows and made-up coefficients there. Hand sigmas: pair_hvn_w2_l0p5_f2_cc
# 10.458 mV, pair_lvn_w1_l1_m4_id 2.828 mV, mirror_hvn_w2_l0p5_f1x2_id 10.247 %
# and mirror_lvn_w1_l1_f2x2_cc 3.200 % at the made-up gm/I_D of 8 per volt
# (worked in pelgrom.test).
proc check {report {cells cells.tcl} {models models} {built ""} {config config.toml}} {
    if {$built eq ""} {
        set built $::old_stamp
    }
    run [info nameofexecutable] $::script \
        -report [file join $::cases $report] \
        -built  $built \
        -cells  [file join $::cases $cells] \
        -config [file join $::cases $config] \
        -models [file join $::cases $models] \
        -gm_id  [file join $::here cases gm_id made_up.txt]
}

# Build stamps dated before and after every case report
set stamps [file join [temporaryDirectory] offset_check_stamps]
file mkdir $stamps
set old_stamp [file join $stamps old.stamp]
set new_stamp [file join $stamps new.stamp]
close [open $old_stamp w]
close [open $new_stamp w]
file mtime $old_stamp 0
file mtime $new_stamp [expr {[clock seconds] + 3600}]

# Verdict word of each cell line and the summary line
proc verdicts {output} {
    set lines [split [string trim $output] \n]
    set cells [lmap line [lrange $lines 0 end-1] {
        if {[lindex $line 1] eq "pooled"} continue
        lindex $line 0
    }]
    list $cells [lindex $lines end]
}

# Verdict words of the geometric mean and the spread
proc pooled {output} {
    set words {}
    foreach line [split [string trim $output] \n] {
        if {[lindex $line 1] eq "pooled"} {
            lappend words [lindex $line 0]
        }
    }
    return $words
}

# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

# The other cell of each inside case stands at 1.2 or 0.85, where the pooled
# checks pass, so that the exit status judges the band alone.

test offset_check-1.1 {simulated equal to hand passes} -body {
    lassign [check pass.json] status output
    list $status {*}[verdicts $output]
} -result {0 {pass pass} {PASS: 2 of 2 pairs within 0.70 to 1.43, worst pair_lvn_w1_l1_m4_id at ratio 1.000}}

test offset_check-1.2 {ratio 0.705, just inside the low end, passes} -body {
    lassign [check low_inside.json] status output
    list $status [lindex [verdicts $output] 0]
} -result {0 {pass pass}}

test offset_check-1.3 {ratio 0.695, just outside the low end, fails} -body {
    lassign [check low_outside.json] status output
    list $status [lindex [verdicts $output] 0]
} -result {1 {miss pass}}

test offset_check-1.4 {ratio 1.425, just inside the high end, passes} -body {
    lassign [check high_inside.json] status output
    list $status [lindex [verdicts $output] 0]
} -result {0 {pass pass}}

test offset_check-1.5 {ratio 1.435, just outside the high end, fails} -body {
    lassign [check high_outside.json] status output
    list $status [lindex [verdicts $output] 0]
} -result {1 {pass miss}}

# ------------------------------------------------------------------------------
# Worst cell
# ------------------------------------------------------------------------------

test offset_check-2.1 {ratios 1.1 and 0.8: the 0.8 cell is the worst} -body {
    lassign [check worst_pass_ab.json] status output
    list $status [lindex [verdicts $output] 1]
} -result {0 {PASS: 2 of 2 pairs within 0.70 to 1.43, worst pair_lvn_w1_l1_m4_id at ratio 0.800}}

test offset_check-2.2 {ratios 0.8 and 1.1: the 0.8 cell is the worst} -body {
    lassign [check worst_pass_ba.json] status output
    list $status [lindex [verdicts $output] 1]
} -result {0 {PASS: 2 of 2 pairs within 0.70 to 1.43, worst pair_hvn_w2_l0p5_f2_cc at ratio 0.800}}

test offset_check-2.3 {ratios 1.2 and 1.6: the 1.6 cell fails the check} -body {
    lassign [check worst_fail_ab.json] status output
    list $status {*}[verdicts $output]
} -result {1 {pass miss} {FAIL: 1 of 2 pairs within 0.70 to 1.43, worst pair_lvn_w1_l1_m4_id at ratio 1.600}}

test offset_check-2.4 {ratios 1.6 and 1.2: the 1.6 cell fails the check} -body {
    lassign [check worst_fail_ba.json] status output
    list $status {*}[verdicts $output]
} -result {1 {miss pass} {FAIL: 1 of 2 pairs within 0.70 to 1.43, worst pair_hvn_w2_l0p5_f2_cc at ratio 1.600}}

test offset_check-2.5 {ratios 1.25 and 0.78: the log distance names the 0.78 cell} -body {
    lassign [check worst_log_ab.json] status output
    list $status [lindex [verdicts $output] 1]
} -result {0 {PASS: 2 of 2 pairs within 0.70 to 1.43, worst pair_lvn_w1_l1_m4_id at ratio 0.780}}

test offset_check-2.6 {ratios 0.78 and 1.25: the log distance names the 0.78 cell} -body {
    lassign [check worst_log_ba.json] status output
    list $status [lindex [verdicts $output] 1]
} -result {0 {PASS: 2 of 2 pairs within 0.70 to 1.43, worst pair_hvn_w2_l0p5_f2_cc at ratio 0.780}}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test offset_check-3.9 {report older than the build fails} -body {
    lassign [check pass.json cells.tcl models $new_stamp] status output
    list $status [string match "offset_check: report is older than the build: *" [string trim $output]]
} -result {1 1}

test offset_check-3.10 {missing build stamp fails} -body {
    lassign [check pass.json cells.tcl models [file join $stamps none.stamp]] status output
    list $status [string match "offset_check: build stamp missing: *" [string trim $output]]
} -result {1 1}

test offset_check-3.1 {missing report fails} -body {
    lassign [check nothere.json] status output
    list $status [string match "offset_check: report missing: *nothere.json" [string trim $output]]
} -result {1 1}

test offset_check-3.2 {report without the figure of one row fails} -body {
    lassign [check no_figure.json] status output
    list $status [string trim $output]
} -result {1 {offset_check: report has no figure spec.offset_lvn_w1_l1_m4_id}}

test offset_check-3.3 {garbled report fails} -body {
    lassign [check garbled.json] status output
    list $status [string match "offset_check: report is not JSON: *" [string trim $output]]
} -result {1 1}

test offset_check-3.4 {report of a run without benches fails} -body {
    lassign [check no_spec.json] status output
    list $status [string match "offset_check: report holds no spec check*" [string trim $output]]
} -result {1 1}

test offset_check-3.5 {row judged on single runs, not on a sigma, fails} -body {
    lassign [check not_sigma.json] status output
    list $status [string match "offset_check: spec item offset_hvn_w2_l0p5_f2_cc is no sigma*" [string trim $output]]
} -result {1 1}

test offset_check-3.6 {cell list without a pair or a mirror fails} -body {
    lassign [check pass.json cells_none.tcl] status output
    list $status [string trim $output]
} -result {1 {offset_check: no pair or mirror cell to check}}

test offset_check-3.7 {missing kit file fails} -body {
    lassign [check pass.json cells.tcl nokit] status output
    list $status [string match "offset_check: kit mismatch library missing: *" [string trim $output]]
} -result {1 1}

test offset_check-3.8 {unknown option fails} -body {
    lassign [run [info nameofexecutable] $script -seeds 40] status output
    list $status [string trim $output]
} -result {1 {offset_check: unknown option '-seeds'}}

# ------------------------------------------------------------------------------
# Sample counts
# ------------------------------------------------------------------------------

test offset_check-4.1 {report with fewer samples than configured fails} -body {
    lassign [check samples_30.json] status output
    list $status [string trim $output]
} -result {1 {offset_check: row offset_lvn_w1_l1_m4_id ran 30 samples, the configuration asks for 40}}

test offset_check-4.2 {report with more samples than configured fails} -body {
    lassign [check pass.json cells.tcl models "" config_30.toml] status output
    list $status [string trim $output]
} -result {1 {offset_check: row offset_lvn_w1_l1_m4_id ran 40 samples, the configuration asks for 30}}

test offset_check-4.3 {row missing from the configuration fails} -body {
    lassign [check pass.json cells.tcl models "" config_no_row.toml] status output
    list $status [string match "offset_check: row offset_lvn_w1_l1_m4_id is not in the configuration *config_no_row.toml" [string trim $output]]
} -result {1 1}

test offset_check-4.4 {configured row without samples fails} -body {
    lassign [check pass.json cells.tcl models "" config_no_samples.toml] status output
    list $status [string match "offset_check: row offset_lvn_w1_l1_m4_id has no samples in the configuration *" [string trim $output]]
} -result {1 1}

test offset_check-4.5 {samples that are no count fail} -body {
    lassign [check pass.json cells.tcl models "" config_garbled.toml] status output
    list $status [string match {offset_check: *config_garbled.toml: samples of row * is not a whole number: 'forty'} [string trim $output]]
} -result {1 1}

test offset_check-4.5a {a row configured twice fails} -body {
    lassign [check pass.json cells.tcl models "" config_twice.toml] status output
    list $status [string match "offset_check: row offset_lvn_w1_l1_m4_id is configured twice in *config_twice.toml" [string trim $output]]
} -result {1 1}

test offset_check-4.6 {missing configuration fails} -body {
    lassign [check pass.json cells.tcl models "" nothere.toml] status output
    list $status [string match "offset_check: configuration missing: *nothere.toml" [string trim $output]]
} -result {1 1}

# ------------------------------------------------------------------------------
# Pooled checks
# ------------------------------------------------------------------------------

# With two cells of 40 samples the spread may reach 2.66 standard errors rms,
# a ratio of 1.351 and its inverse.

test offset_check-5.1 {pooled lines of the pass case} -body {
    lassign [check pass.json] status output
    lrange [split [string trim $output] \n] 2 3
} -result {{pass pooled geometric mean of 2 ratios 1.000, within 0.88 to 1.12} {pass pooled spread of 2 ratios 0.00 standard errors rms, at most 2.66}}

test offset_check-5.2 {ratios 1.414 and 0.707: the spread fails though both cells pass} -body {
    lassign [check sqrt2_split.json] status output
    list $status {*}[verdicts $output] [pooled $output]
} -result {1 {pass pass} {FAIL: 2 of 2 pairs within 0.70 to 1.43, worst pair_lvn_w1_l1_m4_id at ratio 0.707} {pass miss}}

test offset_check-5.3 {1.414 in every cell fails the geometric mean} -body {
    lassign [check sqrt2_high.json] status output
    list $status [lindex [verdicts $output] 0] [pooled $output]
} -result {1 {pass pass} {miss miss}}

test offset_check-5.4 {0.707 in every cell fails the geometric mean} -body {
    lassign [check sqrt2_low.json] status output
    list $status [lindex [verdicts $output] 0] [pooled $output]
} -result {1 {pass pass} {miss miss}}

test offset_check-5.5 {geometric mean 1.119, just inside the high end, passes} -body {
    lassign [check mean_high_inside.json] status output
    list $status [pooled $output]
} -result {0 {pass pass}}

test offset_check-5.6 {geometric mean 1.121, just outside the high end, fails} -body {
    lassign [check mean_high_outside.json] status output
    list $status [pooled $output]
} -result {1 {miss pass}}

test offset_check-5.7 {geometric mean 0.881, just inside the low end, passes} -body {
    lassign [check mean_low_inside.json] status output
    list $status [pooled $output]
} -result {0 {pass pass}}

test offset_check-5.8 {geometric mean 0.879, just outside the low end, fails} -body {
    lassign [check mean_low_outside.json] status output
    list $status [pooled $output]
} -result {1 {miss pass}}

test offset_check-5.9 {ratios 1.349 and 1/1.349, just inside the spread, pass} -body {
    lassign [check spread_inside.json] status output
    list $status [pooled $output]
} -result {0 {pass pass}}

test offset_check-5.10 {ratios 1.353 and 1/1.353, just outside the spread, fail} -body {
    lassign [check spread_outside.json] status output
    list $status [pooled $output]
} -result {1 {pass miss}}

# ------------------------------------------------------------------------------
# Mirrors
# ------------------------------------------------------------------------------

test offset_check-6.1 {cell list of mirrors alone passes} -body {
    lassign [check mirrors_pass.json cells_mirrors.tcl] status output
    list $status {*}[verdicts $output]
} -result {0 {pass pass} {PASS: 2 of 2 mirrors within 0.70 to 1.43, worst mirror_hvn_w2_l0p5_f1x2_id at ratio 1.000}}

test offset_check-6.2 {mirror line states the ratio sigma in %} -body {
    lassign [check mirrors_pass.json cells_mirrors.tcl] status output
    regsub -all { +} [lindex [split $output \n] 1] " "
} -result {pass mirror_lvn_w1_l1_f2x2_cc simulated 3.200 % (40 samples) hand 3.200 % ratio 1.000}

test offset_check-6.3 {mirror ratio 0.705, just inside the low end, passes} -body {
    lassign [check mirrors_low_inside.json cells_mirrors.tcl] status output
    list $status [lindex [verdicts $output] 0]
} -result {0 {pass pass}}

test offset_check-6.4 {mirror ratio 0.695, just outside the low end, fails} -body {
    lassign [check mirrors_low_outside.json cells_mirrors.tcl] status output
    list $status [lindex [verdicts $output] 0] [pooled $output]
} -result {1 {miss pass} {pass pass}}

test offset_check-6.5 {pairs and mirrors in one list pass} -body {
    lassign [check both_pass.json cells_both.tcl] status output
    lassign [verdicts $output] cells summary
    list $status $cells [string match "PASS: 2 of 2 pairs and 2 of 2 mirrors within 0.70 to 1.43, worst *" $summary]
} -result {0 {pass pass pass pass} 1}

test offset_check-6.6 {a mirror at 1.5 fails a list of both kinds} -body {
    lassign [check both_mirror_miss.json cells_both.tcl] status output
    list $status {*}[verdicts $output]
} -result {1 {pass pass pass miss} {FAIL: 2 of 2 pairs and 1 of 2 mirrors within 0.70 to 1.43, worst mirror_lvn_w1_l1_f2x2_cc at ratio 1.500}}

test offset_check-6.7 {pair 0.8 and mirror 1.3: the mirror is the worst} -body {
    lassign [check both_worst_mirror.json cells_both.tcl] status output
    list $status [lindex [verdicts $output] 1]
} -result {0 {PASS: 2 of 2 pairs and 2 of 2 mirrors within 0.70 to 1.43, worst mirror_lvn_w1_l1_f2x2_cc at ratio 1.300}}

test offset_check-6.8 {pair 1.3 and mirror 0.8: the pair is the worst} -body {
    lassign [check both_worst_pair.json cells_both.tcl] status output
    list $status [lindex [verdicts $output] 1]
} -result {0 {PASS: 2 of 2 pairs and 2 of 2 mirrors within 0.70 to 1.43, worst pair_hvn_w2_l0p5_f2_cc at ratio 1.300}}

test offset_check-6.9 {report without a mirror's row fails} -body {
    lassign [check no_mirror_item.json cells_both.tcl] status output
    list $status [string trim $output]
} -result {1 {offset_check: no spec item ratio_lvn_w1_l1_f2x2_cc in the report}}

file delete -force $stamps
cleanupTests
