# ==============================================================================
# all_runner.test   Counting and verdicts of the suite runner
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set runner  [file join $here all.tcl]
set cases   [file join $here cases runner]
set scratch [file join [file dirname $here] build tests all_runner]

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

# Copies the named fake suites into a folder of their own and runs all.tcl
# on it with the given misses file.
proc run_all {case suites misses} {
    set folder [file join $::scratch $case]
    file delete -force $folder
    file mkdir $folder
    foreach suite $suites {
        file copy [file join $::cases suites $suite.test] $folder
    }
    run [info nameofexecutable] $::runner $folder [file join $::cases $misses]
}

proc last_line {output} {
    lindex [split [string trimright $output \n] \n] end
}

# Lines of the report block under a title, up to the next blank line.
proc block {output title} {
    set lines {}
    set inside 0
    foreach line [split $output \n] {
        if {$inside && $line eq ""} {
            break
        }
        if {$inside} {
            lappend lines [string trim $line]
        }
        if {$line eq $title} {
            set inside 1
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# One kind of suite each
# ------------------------------------------------------------------------------

test passing {a passing suite passes the run} -body {
    lassign [run_all passing {good} none.txt] status output
    list $status [last_line $output] [regexp -all -line {^\d+ passed, \d+ failed$} $output]
} -result {0 {2 passed, 0 failed} 1}

test failing {a failing test fails the run and is named} -body {
    lassign [run_all failing {good bad} none.txt] status output
    list $status [last_line $output] [string match {*bad.test bad-2: failed*} $output]
} -result {1 {3 passed, 1 failed} 1}

test crashing {a suite that stops before its summary fails the run} -body {
    lassign [run_all crashing {good crash} none.txt] status output
    list $status [last_line $output] [string match {*crash.test: crashed (exit status 1)*} $output]
} -result {1 {2 passed, 1 failed} 1}

test listed-miss {a listed failing test neither passes nor fails} -body {
    lassign [run_all listed_miss {good known} known.txt] status output
    set misses [block $output "listed misses"]
    list $status [last_line $output] [llength $misses] \
            [regexp {^known\.test +known-2 +sum kept wrong on purpose$} [lindex $misses 0]] \
            [llength [block $output failures]]
} -result {0 {3 passed, 0 failed} 1 1 0}

test miss-passes {a listed test that passes fails the run} -body {
    lassign [run_all miss_passes {good fixed} fixed.txt] status output
    list $status [last_line $output] [string match {*fixed.test fixed-1: miss now passes*} $output]
} -result {1 {2 passed, 1 failed} 1}

test skipped {a skipped test fails the run} -body {
    lassign [run_all skipped {good skip} none.txt] status output
    list $status [last_line $output] [string match {*skip.test: skipped 1 (skip-2)*} $output]
} -result {1 {3 passed, 1 failed} 1}

test silent {a suite without a summary fails the run} -body {
    lassign [run_all silent {good silent} none.txt] status output
    list $status [last_line $output] [string match {*silent.test: printed no tcltest summary*} $output]
} -result {1 {2 passed, 1 failed} 1}

# ------------------------------------------------------------------------------
# Whole folder
# ------------------------------------------------------------------------------

test whole-folder {every kind together adds up} -body {
    lassign [run [info nameofexecutable] $runner [file join $cases suites] \
            [file join $cases listed.txt]] status output
    list $status [last_line $output] \
            [llength [block $output "listed misses"]] [llength [block $output failures]]
} -result {1 {5 passed, 5 failed} 1 5}

test empty-folder {a folder without suites fails the run} -body {
    lassign [run_all empty {} none.txt] status output
    list $status [last_line $output] [string match {*no suites*} $output]
} -result {1 {0 passed, 1 failed} 1}

# ------------------------------------------------------------------------------
# Misses file
# ------------------------------------------------------------------------------

test misses-absent {a missing misses file fails the run} -body {
    lassign [run_all misses_absent {good} absent.txt] status output
    list $status [last_line $output] [string match {*no misses file*} $output]
} -result {1 {2 passed, 1 failed} 1}

test misses-garbled {a row without a reason fails the run} -body {
    lassign [run_all misses_garbled {good known} garbled.txt] status output
    list $status [last_line $output] [string match {*garbled.txt:5: can't parse*} $output]
} -result {1 {3 passed, 2 failed} 1}

test misses-unknown {rows for a test or suite that never ran fail the run} -body {
    lassign [run_all misses_unknown {good} unknown.txt] status output
    list $status [last_line $output] \
            [string match {*good.test good-9: listed miss did not run*} $output] \
            [string match {*gone.test gone-1: listed miss of a suite that does not exist*} $output]
} -result {1 {2 passed, 2 failed} 1 1}

file delete -force $scratch
cleanupTests
