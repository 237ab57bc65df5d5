# ==============================================================================
# offset_check.test   Simulated pair offset sigma against the hand value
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

# Runs the check on one report of cases/offset, against the cells and made-up
# coefficients there. Hand sigmas: pair_hvn_w2_l0p5_f2_cc 10.458 mV and
# pair_lvn_w1_l1_m4_id 2.828 mV (worked in pelgrom.test).
proc check {report {cells cells.tcl} {models models} {built ""}} {
    if {$built eq ""} {
        set built $::old_stamp
    }
    run [info nameofexecutable] $::script \
        -report [file join $::cases $report] \
        -built  $built \
        -cells  [file join $::cases $cells] \
        -models [file join $::cases $models]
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
    list [lmap line [lrange $lines 0 end-1] {lindex $line 0}] [lindex $lines end]
}

# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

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

test offset_check-3.6 {cell list without a pair fails} -body {
    lassign [check pass.json cells_none.tcl] status output
    list $status [string trim $output]
} -result {1 {offset_check: no pair cell to check}}

test offset_check-3.7 {missing kit file fails} -body {
    lassign [check pass.json cells.tcl nokit] status output
    list $status [string match "offset_check: kit mismatch library missing: *" [string trim $output]]
} -result {1 1}

test offset_check-3.8 {unknown option fails} -body {
    lassign [run [info nameofexecutable] $script -seeds 40] status output
    list $status [string trim $output]
} -result {1 {offset_check: unknown option '-seeds'}}

file delete -force $stamps
cleanupTests
