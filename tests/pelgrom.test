# ==============================================================================
# pelgrom.test   Hand sigmas of pair offset and mirror ratio, and limits
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root sizing pelgrom.tcl]
set cases  [file join $here cases offset]

source $script

# Made-up gm/I_D of 8 per volt, the square law's 2/Vov, for the mirrors below
set gm_cases [file join $here cases gm_id]
set pelgrom::gm_table [file join $gm_cases made_up.txt]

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
set mirror_hvn {device sg13_hv_nmos W 2 L 0.5 fingers {1 2} multiplier 1}
set mirror_lvn {device sg13_lv_nmos W 1 L 1   fingers {2 2} multiplier 1}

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

# ------------------------------------------------------------------------------
# Mirror ratio
# ------------------------------------------------------------------------------

# The sg13_hv_nmos coefficients of pelgrom-1.1, W 2, L 0.5, fingers {1 2},
# gm/I_D 8 /V: n_a = 1, n_b = 2, A_a = 1 um2, A_b = 2 um2, so
# 1/A_a + 1/A_b = 1/n_a + 1/n_b = 1.5.
#   (gm/I_D)^2 delvto^2 * 1.5     = 64 * 1e-4 * 1.5          = 9.6e-3
#   factuo^2 * 1.5                = 4e-4 * 1.5               = 6.0e-4
#   ((dw/W)^2 + (dl/L)^2) * 1.5   = (1e-4 + 1e-4) * 1.5      = 3.0e-4
#   sigma = 100 * sqrt(1.05e-2)                              = 10.247 %
test pelgrom-5.1 {hand sigma of a 1:2 mirror with every term, worked above} -body {
    with_models [file join $cases models] {
        format %.3f [pelgrom::ratio_sigma_pct $mirror_hvn]
    }
} -result 10.247

# sg13_lv_nmos, delvto 0.004 V um alone, fingers {2 2} of 1 um2:
# sigma = 100 * 8 * 0.004 * sqrt(1/2 + 1/2) = 3.200 %.
test pelgrom-5.2 {threshold term alone} -body {
    with_models [file join $cases models] {
        format %.3f [pelgrom::ratio_sigma_pct $mirror_lvn]
    }
} -result 3.200

# The same at gm/I_D 6 /V: 100 * 6 * 0.004 = 2.400 %
test pelgrom-5.2a {the threshold term follows the table's gm/I_D} -body {
    set pelgrom::gm_table [file join $gm_cases low_gain.txt]
    with_models [file join $cases models] {
        format %.3f [pelgrom::ratio_sigma_pct $mirror_lvn]
    }
} -cleanup {
    set pelgrom::gm_table [file join $gm_cases made_up.txt]
} -result 2.400

test pelgrom-5.2b {a mirror whose size the table lacks is refused} -body {
    with_models [file join $cases models] {
        pelgrom::ratio_sigma_pct [dict replace $mirror_lvn L 2]
    }
} -returnCodes error -match glob -result {*made_up.txt has no row for sg13_lv_nmos W 1 um L 2 um; run sizing/gm_id.tcl}

test pelgrom-5.2c {a garbled table fails the mirror} -body {
    set pelgrom::gm_table [file join $gm_cases not_number.txt]
    with_models [file join $cases models] {
        pelgrom::ratio_sigma_pct $mirror_hvn
    }
} -cleanup {
    set pelgrom::gm_table [file join $gm_cases made_up.txt]
} -returnCodes error -match glob -result {*gm_id_v is '8.0.0', not a number}

test pelgrom-5.3 {four times the fingers of both devices halve the sigma} -body {
    with_models [file join $cases models] {
        set small [pelgrom::ratio_sigma_pct $mirror_hvn]
        set large [pelgrom::ratio_sigma_pct [dict replace $mirror_hvn fingers {4 8}]]
        format %.3f [expr {$small / $large}]
    }
} -result 2.000

test pelgrom-5.4 {the multiplier counts as fingers do} -body {
    with_models [file join $cases models] {
        set fingers [pelgrom::ratio_sigma_pct [dict replace $mirror_hvn fingers {2 4}]]
        set units [pelgrom::ratio_sigma_pct [dict replace $mirror_hvn multiplier 2]]
        expr {abs($fingers - $units) < 1e-12}
    }
} -result 1

# With equal devices the ratio variance is the pair's over (Vov/2)^2, so the
# ratio sigma in % is 100 * 2/Vov * 1e-3 = 0.8 times the offset in mV.
test pelgrom-5.5 {a 1:1 mirror agrees with the pair of the same devices} -body {
    with_models [file join $cases models] {
        set ratio [pelgrom::ratio_sigma_pct [dict replace $mirror_hvn fingers {2 2}]]
        set offset [pelgrom::sigma_mv $hvn]
        format %.6f [expr {$ratio / $offset}]
    }
} -result 0.800000

test pelgrom-5.6 {one finger count is refused} -body {
    with_models [file join $cases models] {
        pelgrom::ratio_sigma_pct [dict replace $mirror_hvn fingers 4]
    }
} -returnCodes error -result {mirror fingers must be two counts {reference output}, not '4'}

test pelgrom-5.7 {a zero finger count is refused} -body {
    with_models [file join $cases models] {
        pelgrom::ratio_sigma_pct [dict replace $mirror_hvn fingers {2 0}]
    }
} -returnCodes error -result {mirror fingers must be two counts {reference output}, not '2 0'}

test pelgrom-5.8 {a mirror dict without W is refused} -body {
    with_models [file join $cases models] {
        pelgrom::ratio_sigma_pct [dict remove $mirror_hvn W]
    }
} -returnCodes error -result {parameter dict lacks 'W'}

test pelgrom-5.9 {missing kit file fails the mirror too} -body {
    with_models [file join $cases nokit] {
        pelgrom::ratio_sigma_pct $mirror_hvn
    }
} -returnCodes error -match glob -result {kit mismatch library missing: *}

test pelgrom-5.10 {ratio limit is 1.4 times the hand sigma, rounded up} -body {
    pelgrom::limit_pct 10.246951
} -result 14.35

# 3 * 1.4 * 10.246951 / sqrt(40) = 6.8048
test pelgrom-5.11 {mean limit is three standard errors at the sigma limit} -body {
    pelgrom::mean_limit_pct 10.246951 40
} -result 6.81

test pelgrom-5.12 {mean limit refuses a sample count that is no count} -body {
    pelgrom::mean_limit_pct 1.0 forty
} -returnCodes error -result {samples must be a count of 2 or more, not 'forty'}

test pelgrom-5.13 {mirror rows are ratio_ and the cell name without mirror_} -body {
    list [cell_list::ratio_row mirror_hvn_w2_l1_f4x4_cc] [cell_list::ratio_mean_row mirror_hvn_w2_l1_f4x4_cc]
} -result {ratio_hvn_w2_l1_f4x4_cc ratio_mean_hvn_w2_l1_f4x4_cc}

test pelgrom-5.14 {a pair name has no ratio row} -body {
    cell_list::ratio_row pair_hvn_w2_l1_f4_cc
} -returnCodes error -result {pair_hvn_w2_l1_f4_cc does not begin with mirror_}

test pelgrom-5.15 {mirrors are picked from a list and pairs are not} -body {
    list [dict keys [pelgrom::mirrors [file join $cases cells_mirrors.tcl]]] \
         [pelgrom::mirrors [file join $cases cells.tcl]]
} -result {{mirror_hvn_w2_l0p5_f1x2_id mirror_lvn_w1_l1_f2x2_cc} {}}

test pelgrom-5.16 {mirror table has one row per mirror cell} -body {
    lassign [run [info nameofexecutable] $script -kind mirror -cells [file join $cases cells_mirrors.tcl] \
                 -models [file join $cases models] -gm_id [file join $gm_cases made_up.txt]] status output
    set rows [lrange [split [string trim $output] \n] 1 end]
    list $status [lmap row $rows {lindex $row 0}] [lmap row $rows {lrange $row end-2 end}]
} -result {0 {mirror_hvn_w2_l0p5_f1x2_id mirror_lvn_w1_l1_f2x2_cc} {{10.247 14.35 6.81} {3.200 4.48 2.13}}}

test pelgrom-5.17 {mirror table fails on a list without a mirror} -body {
    lassign [run [info nameofexecutable] $script -kind mirror -cells [file join $cases cells.tcl] \
                 -models [file join $cases models]] status output
    list $status [string trim $output]
} -result {1 {pelgrom: no mirror cell in the cell list}}

test pelgrom-5.18 {unknown kind fails} -body {
    lassign [run [info nameofexecutable] $script -kind stack -cells [file join $cases cells.tcl]] status output
    list $status [string trim $output]
} -result {1 {pelgrom: kind must be pair or mirror, not 'stack'}}

cleanupTests
