# ==============================================================================
# pending_guard.test   Wildcard pending rows against existing configurations
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set guard  [file join [file dirname $here] .ci pending_guard.tcl]
set cases  [file join $here cases pending]

# Runs the guard on one case folder and returns its exit status and output.
proc guard {case {pending pending}} {
    set folder [file join $::cases $case]
    set channel [open |[list [info nameofexecutable] $::guard \
            [file join $folder $pending] $folder 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS"
                ? [lindex $errorcode 2] : "error: $message"}]
    }
    return [list $status $output]
}

proc offending {output} {
    llength [regexp -all -inline -line {^pending guard: .*:[0-9]+: .*$} $output]
}

# ------------------------------------------------------------------------------
# Wildcards of existing configurations
# ------------------------------------------------------------------------------

test check-wildcard {primitives:drc:* with primitives.toml fails} -body {
    lassign [guard check_wildcard] status output
    list $status [offending $output] [string match {*pending:1: primitives:drc:\* *} $output]
} -result {1 1 1}

test bare-wildcard {primitives:* with primitives.toml fails} -body {
    lassign [guard bare_wildcard] status output
    list $status [offending $output] [string match {*primitives:\* has a wildcard*} $output]
} -result {1 1 1}

test name-wildcard {a wildcard NAME matching primitives fails} -body {
    lassign [guard name_wildcard] status output
    list $status [offending $output]
} -result {1 1}

test variant-wildcard {primitives-dense:drc:* belongs to primitives.toml} -body {
    lassign [guard variant] status output
    list $status [offending $output]
} -result {1 1}

test declared-name {a wildcard on the declared name fails} -body {
    lassign [guard renamed] status output
    list $status [offending $output] [string match {*tagcells-prims:lvs:\**} $output]
} -result {1 1 1}

test every-row {each offending row gets its own line} -body {
    lassign [guard two_rows] status output
    list $status [offending $output] \
            [string match {*pending:1: *} $output] [string match {*pending:3: *} $output]
} -result {1 2 1 1}

# ------------------------------------------------------------------------------
# Rows that pass
# ------------------------------------------------------------------------------

test explicit-rows {explicit rows of an existing configuration pass} -body {
    lassign [guard explicit] status output
    list $status [offending $output]
} -result {0 0}

test new-config {demod:* passes while demod.toml does not exist} -body {
    lassign [guard new_config] status output
    list $status [offending $output]
} -result {0 0}

test limits-only {a limits file alone is no configuration} -body {
    lassign [guard limits_only] status output
    list $status [offending $output]
} -result {0 0}

# ------------------------------------------------------------------------------
# Inputs that can't be read
# ------------------------------------------------------------------------------

test missing-pending {a missing pending file fails} -body {
    lassign [guard explicit absent] status output
    list $status [string match {*no pending file*} $output]
} -result {1 1}

test missing-folder {a missing configuration folder fails} -body {
    lassign [guard absent] status output
    list $status [string match {*no configuration folder*} $output]
} -result {1 1}

test garbled-line {a key without a colon fails} -body {
    lassign [guard garbled] status output
    list $status [offending $output] [string match {*pending:2: can't parse key "primitives"*} $output]
} -result {1 1 1}

test empty-part {a key with an empty part fails} -body {
    lassign [guard empty_part] status output
    list $status [offending $output]
} -result {1 1}

cleanupTests
