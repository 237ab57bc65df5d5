# ==============================================================================
# kit_fit.test   Threshold and k' extraction and the table check
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root sizing kit_fit.tcl]
set cases  [file join $here cases kit_fit]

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
    return [list $status [string trim $output]]
}

# Checks the made-up committed table, or another one, against a fresh table
# of cases/kit_fit
proc check {fresh {committed committed.txt}} {
    run [info nameofexecutable] $::script -check \
        -table [file join $::cases $committed] -fresh [file join $::cases $fresh]
}

# Triode square law behind a source resistance, V_TH 0.7 V, k' 120 uA/V^2,
# W/L 10, 5 Ohm, at V_DS 50 mV, swept to 3.3 V in 600 steps. The internal
# V_GS and V_DS are found by bisection on the current.
proc triode_table {{vth 0.7} {kp 120e-6} {ratio 10.0} {resistance 5.0} {vds 0.05}} {
    set beta [expr {$kp * $ratio}]
    set vgs {}
    set id {}
    for {set step 0} {$step <= 600} {incr step} {
        set gate [expr {3.3 * $step / 600.0}]
        set low 0.0
        set high [expr {$resistance > 0 ? $vds / $resistance : $beta * 3.3 * $vds}]
        for {set pass 0} {$pass < 80} {incr pass} {
            set current [expr {($low + $high) / 2.0}]
            set overdrive [expr {$gate - $current * $resistance - $vth}]
            set drain [expr {$vds - $current * $resistance}]
            if {$overdrive <= 0} {
                set model 0.0
            } elseif {$drain < $overdrive} {
                set model [expr {$beta * ($overdrive - $drain / 2.0) * $drain}]
            } else {
                set model [expr {$beta / 2.0 * $overdrive ** 2}]
            }
            if {$model > $current} {
                set low $current
            } else {
                set high $current
            }
        }
        lappend vgs $gate
        lappend id $current
    }
    return [list $vgs $id]
}

# Saturation square law with mobility falling as 1 / (1 + 0.1 V_ov), V_TH
# 0.6 V, k' 100 uA/V^2, W/L 10
proc saturation_table {} {
    set vgs {}
    set id {}
    for {set step 0} {$step <= 600} {incr step} {
        set gate [expr {3.3 * $step / 600.0}]
        set overdrive [expr {max($gate - 0.6, 0.0)}]
        lappend vgs $gate
        lappend id [expr {100e-6 * 10.0 / 2.0 * $overdrive ** 2 / (1.0 + 0.1 * $overdrive)}]
    }
    return [list $vgs $id]
}

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

test kit_fit-1.1 {V_TH of a made-up triode table is found within 0.5 mV} -body {
    lassign [triode_table] vgs id
    set vth [kit_fit::linear_threshold $vgs $id 0.05]
    expr {abs($vth - 0.7) < 0.0005}
} -result 1

# At 3.3 V the current is 152.1 uA, which leaves 49.24 mV across the channel
# and an overdrive of 2.5992 V, so R = 328.7 Ohm and
# k' = 1 / (10 * 328.7 * 2.6) = 117.0 uA/V^2, 2.5 % under the table's 120.
test kit_fit-1.2 {k' of a made-up triode table within 3 % of the known value} -body {
    lassign [triode_table] vgs id
    set vth [kit_fit::linear_threshold $vgs $id 0.05]
    set kp [kit_fit::linear_factor $vgs $id 0.05 10 1 $vth]
    list [expr {abs($kp / 120.0 - 1.0) < 0.03}] [format %.1f $kp]
} -result {1 117.0}

test kit_fit-1.3 {the fitted k' gives back the table's on-resistance at the drive} -body {
    lassign [triode_table] vgs id
    set vth [kit_fit::linear_threshold $vgs $id 0.05]
    set kp [kit_fit::linear_factor $vgs $id 0.05 10 1 $vth]
    set hand [expr {1.0 / ($kp * 1e-6 * 10 * (3.3 - $vth))}]
    set table [expr {0.05 / [lindex $id end]}]
    expr {abs($hand / $table - 1.0) < 1e-9}
} -result 1

test kit_fit-1.4 {without series resistance k' is within V_DS / 2 V_ov of the known value} -body {
    lassign [triode_table 0.7 120e-6 10.0 0.0] vgs id
    set vth [kit_fit::linear_threshold $vgs $id 0.05]
    set kp [kit_fit::linear_factor $vgs $id 0.05 10 1 $vth]
    format %.2f [expr {$kp / 120.0 / (1.0 - 0.025 / 2.6)}]
} -result 1.00

test kit_fit-1.5 {saturation k' and V_TH of a made-up sqrt(I_D) table} -body {
    lassign [saturation_table] vgs id
    lassign [kit_fit::saturation $vgs $id 10 1] vth kp
    list [expr {abs($vth - 0.6) < 0.001}] [expr {abs($kp / 100.0 - 1.0) < 0.01}]
} -result {1 1}

# Central slopes 0.5 2.5 3 1 0 0.5 1.5 1.5 0.5, and the same peaks swapped
test kit_fit-1.6 {the larger of two slopes is taken, larger first} -body {
    kit_fit::steepest {0 1 2 3 4 5 6 7 8 9 10} {0 0 1 5 7 7 7 8 10 11 11}
} -result {3 3.0}

test kit_fit-1.7 {the larger of two slopes is taken, larger last} -body {
    kit_fit::steepest {0 1 2 3 4 5 6 7 8 9 10} {0 0 1 3 4 4 4 5 9 11 11}
} -result {8 3.0}

test kit_fit-1.8 {a sweep that never rises is refused} -body {
    kit_fit::steepest {0 1 2 3 4 5} {1 1 1 1 1 1}
} -returnCodes error -result {sweep never rises}

test kit_fit-1.9 {a sweep whose steepest point is its last inner point is refused} -body {
    kit_fit::steepest {0 1 2 3 4 5} {0 1 2 3 4 9}
} -returnCodes error -result {steepest point lies at the end of the sweep}

test kit_fit-1.10 {a sweep with a value that is no number is refused} -body {
    kit_fit::steepest {0 1 2 3 4 5} {0 1 2 x 4 5}
} -returnCodes error -result {sweep holds 'x', which is no number}

test kit_fit-1.11 {no on current at the drive point is refused} -body {
    kit_fit::linear_factor {0 1 2} {0 0 0} 0.05 10 1 0.7
} -returnCodes error -match glob -result {no on current at the drive point *}

test kit_fit-1.12 {a garbled line of an ngspice sweep is refused} -body {
    kit_fit::read_sweep [makeFile " v-sweep i(vd1)\n 0.0 1e-12\n 0.1 nan x" kit_fit_sweep.txt]
} -cleanup {
    removeFile kit_fit_sweep.txt
} -returnCodes error -match glob -result {cannot read sweep line *}

# ------------------------------------------------------------------------------
# Gate drive and corners
# ------------------------------------------------------------------------------

test kit_fit-2.1 {hv gate drive is VDD up to the 3.3 V rating} -body {
    lmap vdd {3.0 3.3 3.6} {kit_fit::drive sg13_hv_pmos $vdd}
} -result {3.0 3.3 3.3}

test kit_fit-2.2 {lv gate drive is 1.2 V scaled by VDD / 3.3 V} -body {
    lmap vdd {3.0 3.3 3.6} {format %.4f [kit_fit::drive sg13_lv_nmos $vdd]}
} -result {1.0909 1.2000 1.3091}

test kit_fit-2.3 {a device of no kit is refused} -body {
    kit_fit::drive nokit_nmos 3.3
} -returnCodes error -match glob -result {no kit fit for device 'nokit_nmos'*}

test kit_fit-2.4 {six corners from the two limits files, then the seven crossings} -body {
    dict keys [kit_fit::corners]
} -result {tt ss_slow ff_fast sf_fast fs_slow ff_leak ss_cold_3v0 ss_cold_3v6 sf_cold_3v0 sf_cold_3v6 ff_hot_3v0 ff_passive_wcs ss_passive_bcs}

test kit_fit-2.5 {a corner line that cannot be read is refused} -body {
    kit_fit::read_corners [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\nvdd = 3.3\ntemp = 27" kit_fit_corners.toml]
} -cleanup {
    removeFile kit_fit_corners.toml
} -returnCodes error -match glob -result {*:3: cannot read value 'tt'}

test kit_fit-2.6 {a missing limits file is refused} -body {
    kit_fit::read_corners [file join $cases none.toml]
} -returnCodes error -match glob -result {limits file missing: *}

# ------------------------------------------------------------------------------
# Table check
# ------------------------------------------------------------------------------

test kit_fit-3.1 {an equal table passes} -body {
    lindex [check committed.txt] 0
} -result 0

test kit_fit-3.2 {V_TH 0.9 mV high, just inside, passes} -body {
    lindex [check vth_inside.txt] 0
} -result 0

test kit_fit-3.3 {V_TH 1.1 mV high, just outside, fails} -body {
    lassign [check vth_outside.txt] status output
    list $status [string match "*sg13_hv_nmos at tt: vth_v moved by 0.0011 V*" $output]
} -result {1 1}

test kit_fit-3.4 {V_TH 0.9 mV low, just inside, passes} -body {
    lindex [check vth_inside_low.txt] 0
} -result 0

test kit_fit-3.5 {V_TH 1.1 mV low, just outside, fails} -body {
    lassign [check vth_outside_low.txt] status output
    list $status [string match "*sg13_hv_pmos at ss_slow: vth_v moved by -0.0011 V*" $output]
} -result {1 1}

test kit_fit-3.6 {k' 0.45 % high, just inside, passes} -body {
    lindex [check kp_inside.txt] 0
} -result 0

test kit_fit-3.7 {k' 0.55 % high, just outside, fails} -body {
    lassign [check kp_outside.txt] status output
    list $status [string match "*sg13_hv_nmos at ss_slow: kp_ua_v2 moved by 0.55 %*" $output]
} -result {1 1}

test kit_fit-3.8 {saturation k' 0.46 % low, just inside, passes} -body {
    lindex [check kp_sat_inside.txt] 0
} -result 0

test kit_fit-3.9 {saturation k' 0.54 % low, just outside, fails} -body {
    lassign [check kp_sat_outside.txt] status output
    list $status [string match "*sg13_hv_pmos at tt: kp_sat_ua_v2 moved by -0.54 %*" $output]
} -result {1 1}

test kit_fit-3.10 {saturation V_TH 1.1 mV high fails} -body {
    lindex [check vth_sat_outside.txt] 0
} -result 1

test kit_fit-3.11 {a changed gate drive fails} -body {
    lassign [check drive_changed.txt] status output
    list $status [string match "*drive_v 3.300 is now 3.200*" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Tables that cannot be judged
# ------------------------------------------------------------------------------

test kit_fit-4.1 {a row missing from the fresh table fails} -body {
    lassign [check missing_line.txt] status output
    list $status [string match "*sg13_hv_pmos at tt is not in the fresh fit*" $output]
} -result {1 1}

test kit_fit-4.2 {a row missing from the committed table fails} -body {
    lassign [check committed.txt missing_line.txt] status output
    list $status [string match "*sg13_hv_pmos at tt is missing from the committed table*" $output]
} -result {1 1}

test kit_fit-4.3 {an extra row of the fresh table fails} -body {
    lassign [check extra_line.txt] status output
    list $status [string match "*sg13_lv_nmos at tt is missing from the committed table*" $output]
} -result {1 1}

test kit_fit-4.4 {a committed line with a column missing fails} -body {
    lassign [check committed.txt garbled_line.txt] status output
    list $status [string match "*garbled_line.txt:8: garbled line *" $output]
} -result {1 1}

test kit_fit-4.5 {a fresh line with a value that is no number fails} -body {
    lassign [check garbled_value.txt] status output
    list $status [string match "*garbled_value.txt:7: vth_sat_v is '0.59x0', not a number*" $output]
} -result {1 1}

test kit_fit-4.6 {a renamed column fails} -body {
    lassign [check header_changed.txt] status output
    list $status [string match "*header_changed.txt:5: header is not *" $output]
} -result {1 1}

test kit_fit-4.7 {a table without rows fails} -body {
    lassign [check committed.txt empty.txt] status output
    list $status [string match "*empty.txt holds no row*" $output]
} -result {1 1}

test kit_fit-4.8 {a row listed twice fails} -body {
    lassign [check twice.txt] status output
    list $status [string match "*sg13_hv_nmos at tt is listed twice*" $output]
} -result {1 1}

test kit_fit-4.9 {a missing committed table fails} -body {
    lassign [check committed.txt none.txt] status output
    list $status [string match "*kit fit table missing: *none.txt*" $output]
} -result {1 1}

test kit_fit-4.10 {a missing row is an error for its reader} -body {
    kit_fit::row [kit_fit::read_table [file join $cases committed.txt]] sg13_lv_nmos tt
} -returnCodes error -result {kit fit table has no row for sg13_lv_nmos at tt}

test kit_fit-4.11 {-fresh without -check is refused} -body {
    lindex [run [info nameofexecutable] $script -fresh [file join $cases committed.txt]] 0
} -result 1

# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

test kit_fit-5.1 {sizing/kit_fit.txt agrees with a fresh fit in ngspice} -body {
    run [info nameofexecutable] $script -check
} -match glob -result {0 {kit_fit: * agrees with a fresh fit within 1.0 mV and 0.5 %}}

test kit_fit-5.2 {the committed table names its generator} -body {
    set channel [open [file join $root sizing kit_fit.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    lindex $lines 1
} -result {# kit_fit.txt   Generated by sizing/kit_fit.tcl; do not edit}

cleanupTests
