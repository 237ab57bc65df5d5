# ==============================================================================
# pelgrom.test   Hand sigma of the pair offset and its limit rule
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root sizing pelgrom.tcl]
set cases  [file join $here cases offset]

source $script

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

proc with_models {folder body} {
    set saved $pelgrom::models
    set pelgrom::models $folder
    try {
        uplevel 1 $body
    } finally {
        set pelgrom::models $saved
    }
}

set hvn {device sg13_hv_nmos W 2 L 0.5 fingers 2 multiplier 1}
set lvn {device sg13_lv_nmos W 1 L 1   fingers 1 multiplier 4}

# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

# Made-up coefficients of cases/offset/models for sg13_hv_nmos: delvto 0.010 V um,
# factuo 0.02 um, dw 0.02 um, dl 0.005 um. W 2, L 0.5, 2 fingers: n = 2, A = 2 um2.
#   delvto^2/A              = 1e-4 / 2               = 5.0e-5 V2
#   factuo^2/A              = 4e-4 / 2               = 2.0e-4
#   ((dw/W)^2 + (dl/L)^2)/n = (1e-4 + 1e-4) / 2      = 1.0e-4
#   (Vov/2)^2 * beta        = 0.015625 * 3.0e-4      = 4.6875e-6 V2
#   sigma = sqrt(2 * (5.0e-5 + 4.6875e-6))           = 10.458 mV
test pelgrom-1.1 {hand sigma with every term, worked above} -body {
    with_models [file join $cases models] {
        format %.3f [pelgrom::sigma_mv $hvn]
    }
} -result 10.458

# sg13_lv_nmos has delvto 0.004 V um alone: A = 4 * 1 * 1 = 4 um2, so
# sigma = sqrt(2 * 1.6e-5 / 4) = 2.828 mV.
test pelgrom-1.2 {multiplier counts in the area} -body {
    with_models [file join $cases models] {
        format %.3f [pelgrom::sigma_mv $lvn]
    }
} -result 2.828

test pelgrom-1.3 {sigma falls as the square root of the area} -body {
    with_models [file join $cases models] {
        set small [pelgrom::sigma_mv $lvn]
        set large [pelgrom::sigma_mv [dict replace $lvn multiplier 16]]
        format %.3f [expr {$small / $large}]
    }
} -result 2.000

test pelgrom-1.4 {a dict without L is refused} -body {
    with_models [file join $cases models] {
        pelgrom::sigma_mv [dict remove $hvn L]
    }
} -returnCodes error -result {parameter dict lacks 'L'}

test pelgrom-1.5 {a device with no mismatch library is refused} -body {
    with_models [file join $cases models] {
        pelgrom::sigma_mv [dict replace $hvn device nokit_nmos]
    }
} -returnCodes error -match glob -result {no mismatch library for device 'nokit_nmos'*}

# ------------------------------------------------------------------------------
# Limit rule
# ------------------------------------------------------------------------------

test pelgrom-2.1 {limit is 1.4 times the hand sigma, rounded up} -body {
    pelgrom::limit_mv 10.458250
} -result 14.65

test pelgrom-2.2 {a limit already on the 0.01 mV grid is kept} -body {
    pelgrom::limit_mv 5.0
} -result 7.00

# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

test pelgrom-3.1 {missing kit file fails} -body {
    with_models [file join $cases nokit] {
        pelgrom::sigma_mv $hvn
    }
} -returnCodes error -match glob -result {kit mismatch library missing: *nokit/sg13g2_moshv_mismatch.lib}

test pelgrom-3.2 {missing coefficient fails} -body {
    with_models [file join $cases models_partial] {
        pelgrom::sigma_mv $hvn
    }
} -returnCodes error -match glob -result {coefficient sg13g2_hv_nmos_factuo_mm missing from *}

test pelgrom-3.3 {coefficient that is no number fails} -body {
    with_models [file join $cases models_garbled] {
        pelgrom::sigma_mv $hvn
    }
} -returnCodes error -match glob -result {coefficient sg13g2_hv_nmos_delvto_mm in * is not a number: *}

test pelgrom-3.4 {without PDK_ROOT the kit cannot be found} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        pelgrom::coefficients sg13_hv_nmos
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test pelgrom-3.5 {the kit under PDK_ROOT has all four coefficients of every device} -body {
    set found {}
    foreach device {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos} {
        set kit [pelgrom::coefficients $device]
        foreach key {delvto factuo dw dl} {
            if {[dict get $kit $key] > 0} {
                lappend found $device.$key
            }
        }
    }
    llength $found
} -result 12

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test pelgrom-4.1 {table has one row per pair cell and skips other primitives} -body {
    lassign [run [info nameofexecutable] $script -cells [file join $cases cells.tcl] \
                 -models [file join $cases models]] status output
    set rows [lrange [split [string trim $output] \n] 1 end]
    list $status [lmap row $rows {lindex $row 0}] [lmap row $rows {lrange $row end-1 end}]
} -result {0 {pair_hvn_w2_l0p5_f2_cc pair_lvn_w1_l1_m4_id} {{10.458 14.65} {2.828 3.96}}}

test pelgrom-4.2 {script exits non-zero on a missing kit file} -body {
    lassign [run [info nameofexecutable] $script -cells [file join $cases cells.tcl] \
                 -models [file join $cases nokit]] status output
    list $status [string match "*kit mismatch library missing*" $output]
} -result {1 1}

test pelgrom-4.3 {script exits non-zero on a missing coefficient} -body {
    lassign [run [info nameofexecutable] $script -cells [file join $cases cells.tcl] \
                 -models [file join $cases models_partial]] status output
    list $status [string match "*factuo_mm missing*" $output]
} -result {1 1}

test pelgrom-4.4 {script exits non-zero without a pair cell} -body {
    lassign [run [info nameofexecutable] $script -cells [file join $cases cells_none.tcl] \
                 -models [file join $cases models]] status output
    list $status [string trim $output]
} -result {1 {pelgrom: no pair cell in the cell list}}

test pelgrom-4.5 {script exits non-zero on a missing cell list} -body {
    lassign [run [info nameofexecutable] $script -cells [file join $cases nothere.tcl] \
                 -models [file join $cases models]] status output
    list $status [string match "*cell list missing*" $output]
} -result {1 1}

cleanupTests
