# ==============================================================================
# mirror.test   Current ratio bench of one MOS mirror cell
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root cells benches mirror.tcl]
set cases  [file join $here cases mirror]
set cells  [file join $cases cells.tcl]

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

# Run folder and a header of the kit's tt models without mismatch, as signoff
# would write it for a nominal run
set folder [file join [temporaryDirectory] mirror_bench]
file delete -force $folder
file mkdir $folder
set header [file join $folder header.spice]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set channel [open $header w]
puts $channel "* tt nominal"
puts $channel ".lib $models/cornerMOSlv.lib mos_tt"
puts $channel ".lib $models/cornerMOShv.lib mos_tt"
puts $channel ".temp 27"
close $channel

# Runs the bench on one cell with the signoff environment; netlist "" takes
# the cell's own file in cases/mirror.
proc bench {cell {netlist ""} {unset ""}} {
    if {$netlist eq ""} {
        set netlist [file join $::cases $cell.spice]
    }
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $::folder SIGNOFF_HEADER $::header \
                         SIGNOFF_NETLIST $netlist SIGNOFF_VDD 3.3 SIGNOFF_SEED 1 \
                         SIGNOFF_CORNER tt]
    if {$unset ne ""} {
        unset ::env($unset)
    }
    try {
        run [info nameofexecutable] $::script -cells $::cells $cell
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

# Figures of the last run's log
proc logged {} {
    set channel [open [file join $::folder mirror_figures.log] r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        dict set result {*}$line
    }
    return $result
}

# ------------------------------------------------------------------------------
# Nominal runs
# ------------------------------------------------------------------------------

test mirror-1.1 {1:2 NMOS mirror without mismatch has no ratio error} -body {
    lassign [bench mirror_hvn_w1_l1_f2x4_cc] status output
    set ok [regexp {^ratio_error_pct = (\S+)$} [string trim $output] -> error]
    list $status $ok [expr {$ok && abs($error) < 0.01}]
} -result {0 1 1}

test mirror-1.2 {the NMOS run sits at the bias overdrive and ratio 2} -body {
    bench mirror_hvn_w1_l1_f2x4_cc
    set figures [logged]
    list [format %.3f [dict get $figures overdrive_v]] [format %.4f [dict get $figures ratio]] \
         [dict get $figures nominal_ratio] [expr {[dict get $figures input_a] > 0}]
} -result {0.250 2.0000 2.0 1}

test mirror-1.3 {1:2 PMOS mirror on the supply rail has no ratio error} -body {
    lassign [bench mirror_hvp_w1_l1_f2x4_cc] status output
    set ok [regexp {^ratio_error_pct = (\S+)$} [string trim $output] -> error]
    list $status $ok [expr {$ok && abs($error) < 0.01}]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Inputs that cannot be run
# ------------------------------------------------------------------------------

test mirror-2.1 {cell missing from the cell list fails} -body {
    lassign [bench mirror_hvn_w9_l1_f2x4_cc [file join $cases mirror_hvn_w1_l1_f2x4_cc.spice]] status output
    list $status [string match "mirror: mirror_hvn_w9_l1_f2x4_cc is no mirror cell of *cells.tcl" [string trim $output]]
} -result {1 1}

test mirror-2.2 {pair cell fails} -body {
    lassign [bench pair_hvn_w2_l1_f4_cc [file join $cases mirror_hvn_w1_l1_f2x4_cc.spice]] status output
    list $status [string match "mirror: pair_hvn_w2_l1_f4_cc is no mirror cell of *" [string trim $output]]
} -result {1 1}

test mirror-2.3 {missing netlist fails} -body {
    lassign [bench mirror_hvn_w1_l1_f2x4_cc [file join $cases nothere.spice]] status output
    list $status [string match "mirror: missing: *nothere.spice" [string trim $output]]
} -result {1 1}

test mirror-2.4 {netlist without the cell's subcircuit fails} -body {
    lassign [bench mirror_hvn_w1_l1_f2x4_cc [file join $cases mirror_hvp_w1_l1_f2x4_cc.spice]] status output
    list $status [string match "mirror: *defines no subcircuit mirror_hvn_w1_l1_f2x4_cc" [string trim $output]]
} -result {1 1}

test mirror-2.5 {netlist that ngspice cannot read fails} -body {
    lassign [bench mirror_hvn_w1_l1_f2x4_cc [file join $cases garbled.spice]] status output
    list $status [string match "mirror: ngspice*" [string trim $output]]
} -result {1 1}

test mirror-2.6 {outside signoff the bench fails} -body {
    lassign [bench mirror_hvn_w1_l1_f2x4_cc "" SIGNOFF_DIR] status output
    list $status [string trim $output]
} -result {1 {mirror: SIGNOFF_DIR is not set; this bench runs under signoff}}

test mirror-2.7 {usage without a cell fails} -body {
    lassign [run [info nameofexecutable] $script] status output
    list $status [string trim $output]
} -result {1 {mirror: usage: tclsh cells/benches/mirror.tcl ?-cells FILE? CELL}}

file delete -force $folder
cleanupTests
