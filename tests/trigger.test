# ==============================================================================
# trigger.test   Hand sizing and schematic simulation of the Schmitt trigger
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

lappend auto_path [file join $root lib]
package require tagcells
source [file join $root sizing trigger_sim.tcl]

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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Made-up corner row of the sizing
proc row {corner vdd vth1 vth4 {kp4 30.0}} {
    dict create corner $corner process tt temp_c 27 vdd_v $vdd \
        vth1_v $vth1 kp1_ua_v2 120.0 vth4_v $vth4 kp4_ua_v2 $kp4
}

# Made-up row of the simulation table, all in agreement
proc sim_row {args} {
    set row [dict create corner tt vih_hand 0.8 vih_sim 0.8 vih_free 0.8 \
                 vil_hand 0.4 vil_sim 0.4 vil_free 0.4 \
                 i_hand_ua 5.0 i_sim_ua 5.0 i_free_ua 5.0 slope_vih_mv 0.1 slope_vil_mv 0.1]
    return [dict merge $row $args]
}

set window_text "# made-up window\ncarrier_min_v  0.93\nresidue_max_v  0.20\nripple_max_v   0.10\n"
set kit_table [kit_fit::read_table [file join $root sizing kit_fit.txt]]
set corners [dict keys [kit_fit::corners]]
set rows [trigger::rows $kit_table $corners]
lassign [trigger::fresh] design
set share [dict get $trigger::current_split trigger]

# ------------------------------------------------------------------------------
# Window file
# ------------------------------------------------------------------------------

test trigger-1.1 {a window file is read as its three keys} -body {
    trigger::read_window [makeFile $window_text trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -result {carrier_min_v 0.93 residue_max_v 0.20 ripple_max_v 0.10}

test trigger-1.2 {a missing window file is refused} -body {
    trigger::read_window [file join $here cases none_window.txt]
} -returnCodes error -match glob -result {window file missing: *none_window.txt}

test trigger-1.3 {a window file without a key is refused} -body {
    trigger::read_window [makeFile "carrier_min_v 0.93\nresidue_max_v 0.20\n" trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -match glob -result {*trigger_window.txt lacks ripple_max_v}

test trigger-1.4 {a garbled value is refused} -body {
    trigger::read_window [makeFile [string map {0.93 0.9x3} $window_text] trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -match glob -result {*trigger_window.txt:2: carrier_min_v is '0.9x3', not a voltage}

test trigger-1.5 {a negative value is refused} -body {
    trigger::read_window [makeFile [string map {0.20 -0.20} $window_text] trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -match glob -result {*:3: residue_max_v is '-0.20', not a voltage}

test trigger-1.6 {a line of three fields is refused} -body {
    trigger::read_window [makeFile [string map {"0.10" "0.10 V"} $window_text] trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -match glob -result {*:4: garbled line 'ripple_max_v   0.10 V', not a key and a value}

test trigger-1.7 {a key given twice is refused} -body {
    trigger::read_window [makeFile "$window_text\nripple_max_v 0.12\n" trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -match glob -result {*: ripple_max_v is given twice}

test trigger-1.8 {an unknown key is refused} -body {
    trigger::read_window [makeFile "$window_text\ncarrier_max_v 3.0\n" trigger_window.txt]
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -match glob -result {*: unknown key 'carrier_max_v' *}

test trigger-1.9 {carrier levels are read by corner} -body {
    dict get [trigger::read_window [makeFile "$window_text\ncarrier_v tt 0.86\ncarrier_v ss_slow 0.83\n" trigger_window.txt]] carrier_v
} -cleanup {
    removeFile trigger_window.txt
} -result {tt 0.86 ss_slow 0.83}

test trigger-1.10 {a corner's carrier level given twice or garbled is refused} -body {
    list [catch {trigger::read_window [makeFile "$window_text\ncarrier_v tt 0.86\ncarrier_v tt 0.85\n" trigger_window.txt]} one] \
         [string match {*carrier_v at tt is given twice} $one] \
         [catch {trigger::read_window [makeFile "$window_text\ncarrier_v tt 0,86\n" trigger_window.txt]} two] \
         [string match {*carrier_v at tt is '0,86', not a voltage} $two]
} -cleanup {
    removeFile trigger_window.txt
} -result {1 1 1 1}

test trigger-1.11 {a window without carrier levels has no V_IH bound} -body {
    trigger::bounds [trigger::read_window [makeFile $window_text trigger_window.txt]] {vih 0.02 vil 0.02 hysteresis 0.02}
} -cleanup {
    removeFile trigger_window.txt
} -returnCodes error -result {window gives no carrier_v line}

# Row a binds at 0.80 V, row b at 0.90 V: r = (3.0 - 0.8) / 0.2 = 11 and
# (3.6 - 0.9) / 0.3 = 9, so a sets r whichever comes first
test trigger-1.12 {per-corner V_IH targets are taken by corner, in either order} -body {
    set made_rows [list [row a 3.0 0.6 0.6] [row b 3.6 0.6 0.6]]
    list [format %.4f [trigger::ratio_ih $made_rows {a 0.8 b 0.9}]] \
         [format %.4f [trigger::ratio_ih [lreverse $made_rows] {b 0.9 a 0.8}]]
} -result {11.0000 11.0000}

test trigger-1.13 {a row without a V_IH target is refused} -body {
    trigger::ratio_ih [list [row a 3.0 0.6 0.6] [row b 3.6 0.6 0.6]] {a 0.8 c 0.9}
} -returnCodes error -result {no V_IH target at b}

test trigger-1.14 {the V_IH closest to its corner's bound is found in either order} -body {
    set made_rows [list [dict create corner a vih_v 0.70] [dict create corner b vih_v 0.85]]
    set made_bounds {vih {a 0.75 b 0.88}}
    list [dict get [trigger::closest_vih $made_rows $made_bounds] corner] \
         [dict get [trigger::closest_vih [lreverse $made_rows] $made_bounds] corner]
} -result {b b}

test trigger-1.15 {a V_IH 0.1 mV over its own corner's bound is a problem, under another corner's it is none} -body {
    set made_up [list [dict create corner a vih_v 0.8001 vil_v 0.4 hysteresis_v 0.4 current_ua 1] \
                      [dict create corner b vih_v 0.8500 vil_v 0.4 hysteresis_v 0.45 current_ua 1]]
    trigger::problems $made_up {vih {a 0.8 b 0.9} vil 0.2 hysteresis 0.3} 10
} -result {{V_IH 0.8001 V at a is above 0.8000 V}}

# ------------------------------------------------------------------------------
# Kit fit rows
# ------------------------------------------------------------------------------

test trigger-2.1 {the six corners and the seven crossings, with the kit fit's values} -body {
    set tt [lindex $rows 0]
    list [llength $rows] [lmap row $rows {dict get $row corner}] \
        [dict get $tt vdd_v] [dict get $tt vth1_v] [dict get $tt vth4_v] [dict get $tt kp4_ua_v2]
} -result {13 {tt ss_slow ff_fast sf_fast fs_slow ff_leak ss_cold_3v0 ss_cold_3v6 sf_cold_3v0 sf_cold_3v6 ff_hot_3v0 ff_passive_wcs ss_passive_bcs} 3.30 0.6278 0.6261 28.61}

test trigger-2.2 {a kit fit table without a crossing row is refused} -body {
    set text [read_text [file join $root sizing kit_fit.txt]]
    set kept [lsearch -all -inline -not -regexp [split $text \n] {^sg13_hv_pmos\s+ss_cold_3v6\s}]
    set table [kit_fit::read_table [makeFile [join $kept \n] trigger_kit_fit.txt]]
    trigger::rows $table $corners
} -cleanup {
    removeFile trigger_kit_fit.txt
} -returnCodes error -result {kit fit table has no row for sg13_hv_pmos at ss_cold_3v6}

test trigger-2.3 {a kit fit row without vth_sat_v is refused} -body {
    set table $kit_table
    dict unset table {sg13_hv_nmos ff_leak} vth_sat_v
    trigger::rows $table $corners
} -returnCodes error -result {kit fit row of sg13_hv_nmos at ff_leak lacks vth_sat_v}

test trigger-2.4 {a kit fit value that is no number is refused} -body {
    set table $kit_table
    dict set table {sg13_hv_pmos tt} kp_sat_ua_v2 n/a
    trigger::rows $table $corners
} -returnCodes error -result {kit fit row of sg13_hv_pmos at tt has kp_sat_ua_v2 'n/a', not a number}

test trigger-2.5 {no corner is refused} -body {
    trigger::rows $kit_table {}
} -returnCodes error -result {no corner to size at}

# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

# (3.3 + 3 x 0.7) / 4, 1 x (3.3 - 0.7) / 2, 2 / 2 x (3.3 - 1.0 - 0.3)^2
test trigger-3.1 {V_IH, V_IL and crowbar current of known values} -body {
    lmap value [list [trigger::vih 3.3 0.7 3.0] [trigger::vil 3.3 0.7 1.0] [trigger::crowbar 3.3 1.0 0.3 2.0]] {
        format %.6f $value
    }
} -result {1.350000 1.300000 4.000000}

test trigger-3.2 {no crowbar current with M4 off} -body {
    trigger::crowbar 3.0 1.0 2.0 5.0
} -result 0.0

test trigger-3.3 {a V_IH target at V_TH1 is refused} -body {
    trigger::ratio_ih [list [row a 3.3 0.7 0.6]] 0.7
} -returnCodes error -result {V_IH target 0.7000 V is at or below V_TH1 0.7000 V at a}

test trigger-3.4 {a V_IH target 1 mV above V_TH1 gives r} -body {
    format %.1f [trigger::ratio_ih [list [row a 3.3 0.7 0.6]] 0.701]
} -result 2599.0

# r = 1.9 for a and 3.0 for b, so b binds in either order
test trigger-3.5 {r is set by the row of highest V_IH, that row first} -body {
    set r [trigger::ratio_ih [list [row b 3.6 0.6 0.6] [row a 3.0 0.6 0.6]] 0.9]
    list [format %.4f $r] [format %.4f [trigger::vih 3.6 0.6 $r]] [format %.4f [trigger::vih 3.0 0.6 $r]]
} -result {9.0000 0.9000 0.8400}

test trigger-3.6 {r is set by the row of highest V_IH, that row last} -body {
    format %.4f [trigger::ratio_ih [list [row a 3.0 0.6 0.6] [row b 3.6 0.6 0.6]] 0.9]
} -result 9.0000

# Row a: V_IH 1.08 V, headroom 2.4 V. Row b: V_IH 1.2 V, headroom 3.1 V.
# The hysteresis of 0.3 V holds r'/(1+r') to 0.78 / 2.4 = 0.325 at a and
# 0.9 / 3.1 = 0.2903 at b, so b binds and r' = 0.4091.
test trigger-3.7 {r' is set by the row of least hysteresis, that row first} -body {
    format %.4f [trigger::ratio_il [list [row b 3.6 0.6 0.5] [row a 3.0 0.6 0.6]] 4.0 0.2 0.3]
} -result 0.4091

test trigger-3.8 {r' is set by the row of least hysteresis, that row last} -body {
    format %.4f [trigger::ratio_il [list [row a 3.0 0.6 0.6] [row b 3.6 0.6 0.5]] 4.0 0.2 0.3]
} -result 0.4091

test trigger-3.9 {a V_IL floor at VDD - |V_TH4| is refused} -body {
    trigger::ratio_il [list [row a 3.0 0.6 0.6]] 4.0 2.4 0.3
} -returnCodes error -result {V_IL floor 2.4000 V is at or above VDD - |V_TH4| = 2.4000 V at a}

test trigger-3.10 {a V_IL floor 1 mV below VDD - |V_TH4| passes that check} -body {
    trigger::ratio_il [list [row a 3.0 0.6 0.6]] 4.0 2.399 0.3
} -returnCodes error -match glob -result {empty window: *}

# V_IH 1.08 V and headroom 0.5 V, so a hysteresis of 0.58 V asks for V_IL
# at 0.5 V
test trigger-3.11 {a V_IL target at VDD - |V_TH4| is refused} -body {
    trigger::ratio_il [list [row a 3.0 0.6 2.5]] 4.0 0.2 0.58
} -returnCodes error -result {V_IL target 0.5000 V is at or above VDD - |V_TH4| = 0.5000 V at a}

test trigger-3.12 {a V_IL target 1 mV below VDD - |V_TH4| gives r'} -body {
    format %.0f [trigger::ratio_il [list [row a 3.0 0.6 2.5]] 4.0 0.2 0.581]
} -result 499

# The hysteresis allows V_IL up to 0.78 V at row a
test trigger-3.13 {a V_IL floor 1 mV above the hysteresis' ceiling is an empty window} -body {
    trigger::ratio_il [list [row a 3.0 0.6 0.6]] 4.0 0.781 0.3
} -returnCodes error -result {empty window: the hysteresis at a allows r'/(1+r') up to 0.3250,\
               the V_IL floor at a needs at least 0.3254}

test trigger-3.14 {a V_IL floor 1 mV below the hysteresis' ceiling gives r'} -body {
    format %.4f [trigger::ratio_il [list [row a 3.0 0.6 0.6]] 4.0 0.779 0.3]
} -result 0.4815

test trigger-3.15 {a hysteresis wider than V_IH is an empty window} -body {
    trigger::ratio_il [list [row a 3.0 0.6 0.6]] 4.0 0.0 1.1
} -returnCodes error -match glob -result {empty window: *}

# V_IH 1.35 V, so 40 x 0.4 / 2 x 1.45^2 = 16.82 uA at L 1 um, and L 100 um
# meets 0.1682 uA
test trigger-3.16 {a share just under what L 100 um meets is refused} -body {
    trigger::crowbar_length [list [row a 3.3 0.7 0.5 40.0]] 3.0 [expr {0.16820 * 0.999}] 0.0
} -returnCodes error -match glob -result {the crowbar current at a needs M4 of L 100.1 um at W 0.4 um*beyond the library's largest L of 100.0 um}

test trigger-3.17 {a share just over what L 100 um meets gives L under 100 um} -body {
    trigger::crowbar_length [list [row a 3.3 0.7 0.5 40.0]] 3.0 [expr {0.16820 * 1.001}] 0.0
} -result 99.905

test trigger-3.18 {the longest M4 of two rows is kept, in either order} -body {
    set one [trigger::crowbar_length [list [row a 3.3 0.7 0.5 40.0] [row b 3.0 0.7 0.5 20.0]] 3.0 10.0 0.0]
    set two [trigger::crowbar_length [list [row b 3.0 0.7 0.5 20.0] [row a 3.3 0.7 0.5 40.0]] 3.0 10.0 0.0]
    list $one $two
} -result {1.685 1.685}

test trigger-3.19 {M4 is sized with the input lowered by the V_IH margin} -body {
    expr {[trigger::crowbar_length [list [row a 3.3 0.7 0.5 40.0]] 3.0 10.0 0.02] > 1.685}
} -result 1

# ------------------------------------------------------------------------------
# Picks, margins and limits
# ------------------------------------------------------------------------------

test trigger-4.1 {the greatest and least of a column, in either order} -body {
    set low  [dict create corner low value 0.3]
    set high [dict create corner high value 0.5]
    list [dict get [trigger::extreme [list $low $high] value 1] corner] \
         [dict get [trigger::extreme [list $high $low] value 1] corner] \
         [dict get [trigger::extreme [list $low $high] value -1] corner] \
         [dict get [trigger::extreme [list $high $low] value -1] corner]
} -result {high high low low}

test trigger-4.2 {a margin is 20 mV while 3 sigma is less} -body {
    trigger::margin 0.0066
} -result 0.02

test trigger-4.3 {a margin is 3 sigma once that is more than 20 mV} -body {
    format %.4f [trigger::margin 0.0067]
} -result 0.0201

test trigger-4.4 {an nmos gate of 0.595 um is refused} -body {
    trigger::check_devices [dict create M1 [trigger::stack sg13_hv_nmos 1.0 0.595 2 1]]
} -returnCodes error -result {M1: L 0.595 um lies outside 0.6 to 100.0 um}

test trigger-4.5 {a pmos gate of 0.495 um is refused} -body {
    trigger::check_devices [dict create M4 [trigger::stack sg13_hv_pmos 1.0 0.495 2 1]]
} -returnCodes error -result {M4: L 0.495 um lies outside 0.5 to 100.0 um}

test trigger-4.6 {a gate of 100.005 um is refused} -body {
    trigger::check_devices [dict create M3 [trigger::stack sg13_hv_nmos 0.4 100.005 1 1]]
} -returnCodes error -result {M3: L 100.005 um lies outside 0.6 to 100.0 um}

test trigger-4.7 {a width of 0.395 um is refused} -body {
    trigger::check_devices [dict create M6 [trigger::stack sg13_hv_pmos 0.395 1.0 1 1]]
} -returnCodes error -result {M6: W 0.395 um is below 0.4 um}

test trigger-4.8 {a size off the 5 nm grid is refused} -body {
    trigger::check_devices [dict create M6 [trigger::stack sg13_hv_pmos 0.402 1.0 1 1]]
} -returnCodes error -result {M6: 0.402 um is off the 5 nm grid}

test trigger-4.9 {the least legal sizes pass} -body {
    trigger::check_devices [dict create M1 [trigger::stack sg13_hv_nmos 0.4 0.6 2 1] \
                                M4 [trigger::stack sg13_hv_pmos 0.4 0.5 2 1] \
                                M3 [trigger::stack sg13_hv_nmos 0.4 100.0 1 1]]
} -result {}

test trigger-4.10 {a static current 1 nA over the share is a problem} -body {
    set made_up [list [dict create corner a vih_v 0.8 vil_v 0.4 hysteresis_v 0.4 current_ua 10.001]]
    trigger::problems $made_up {vih 0.9 vil 0.2 hysteresis 0.3} 10
} -result {{static current 10.001 uA at a exceeds the trigger's 10 uA}}

test trigger-4.11 {a static current 1 nA under the share is none} -body {
    set made_up [list [dict create corner a vih_v 0.8 vil_v 0.4 hysteresis_v 0.4 current_ua 9.999]]
    trigger::problems $made_up {vih 0.9 vil 0.2 hysteresis 0.3} 10
} -result {}

test trigger-4.12 {thresholds 0.1 mV past each bound are problems} -body {
    set made_up [list [dict create corner a vih_v 0.9001 vil_v 0.1999 hysteresis_v 0.7002 current_ua 1] \
                   [dict create corner b vih_v 0.8 vil_v 0.5 hysteresis_v 0.2999 current_ua 1]]
    trigger::problems $made_up {vih 0.9 vil 0.2 hysteresis 0.3} 10
} -result {{V_IH 0.9001 V at a is above 0.9000 V} {V_IL 0.1999 V at a is below 0.2000 V} {hysteresis 0.2999 V at b is below 0.3000 V}}

# ------------------------------------------------------------------------------
# Committed sizing
# ------------------------------------------------------------------------------

test trigger-5.1 {every stack is a valid dict of the library} -body {
    set result {}
    dict for {name params} [dict get $design devices] {
        set checked [tagcells::validate stack $params]
        lappend result $name [dict get $checked device] [dict get $checked series] [dict get $checked ring]
    }
    set result
} -result {M1/M2 sg13_hv_nmos 2 ptap M3 sg13_hv_nmos 1 ptap M4/M5 sg13_hv_pmos 2 ntap M6 sg13_hv_pmos 1 ntap}

test trigger-5.2 {gate lengths hold the V_GS rating and the library's bounds} -body {
    set result {}
    dict for {name params} [dict get $design devices] {
        dict with params {}
        set least [expr {$device eq "sg13_hv_nmos" ? 0.6 : 0.5}]
        if {$L < $least || $L > 100.0 || $W < 0.4} {
            lappend result "$name W $W L $L"
        }
    }
    set result
} -result {}

test trigger-5.3 {the hand thresholds lie inside the window with their margins} -body {
    set window [dict get $design window]
    set margins [dict get $design margins]
    set evaluated [dict get $design rows]
    set over {}
    foreach row $evaluated {
        if {[dict get $row vih_v] > [dict get $window carrier_v [dict get $row corner]] - [dict get $margins vih] + 1e-9} {
            lappend over [dict get $row corner]
        }
    }
    set low [dict get [trigger::extreme $evaluated vil_v -1] vil_v]
    set narrow [dict get [trigger::extreme $evaluated hysteresis_v -1] hysteresis_v]
    list [expr {$over eq ""}] \
         [expr {$low >= [dict get $window residue_max_v] + [dict get $margins vil] - 1e-9}] \
         [expr {$narrow >= max(0.3, [dict get $window ripple_max_v]) + [dict get $margins hysteresis] - 1e-9}]
} -result {1 1 1}

test trigger-5.4 {each margin is at least 3 sigma and 20 mV} -body {
    set result {}
    dict for {name margin} [dict get $design margins] {
        set sigma [dict get $design sigmas $name]
        lappend result $name [expr {$margin >= 3 * $sigma - 1e-12 && $margin >= 0.020 - 1e-12}]
    }
    set result
} -result {vih 1 vil 1 hysteresis 1}

test trigger-5.5 {the static current stays inside the share at every row} -body {
    set over {}
    foreach row [dict get $design rows] {
        if {[dict get $row current_ua] > $share} {
            lappend over [dict get $row corner]
        }
    }
    list $share $over
} -result {10 {}}

test trigger-5.6 {the rail current split adds up to the rail} -body {
    set total 0
    dict for {name value} $trigger::current_split {
        set total [expr {$total + $value}]
    }
    list $total $trigger::rail_current
} -result {20 20}

test trigger-5.7 {the hand thresholds follow the corrected equations at ss_cold_3v6} -body {
    lassign [dict get $design ratios] r rp
    set row [lindex [dict get $design rows] 7]
    dict with row {}
    set sqrt_ratio [expr {sqrt([trigger::aspect [dict get $design devices M1/M2]] / [trigger::aspect [dict get $design devices M3]])}]
    list $corner [expr {abs($vih_v - (3.6 + 0.7374 * $sqrt_ratio) / (1 + $sqrt_ratio)) < 1e-12}] \
        [expr {abs($vil_v - $rp * (3.6 - 0.7492) / (1 + $rp)) < 1e-12}]
} -result {ss_cold_3v6 1 1}

test trigger-5.8 {M3 at the library's weakest size takes the hand hysteresis below 0.3 V} -body {
    set fault [trigger::fault_hysteresis [dict get $design rows] [dict get $design devices]]
    expr {[dict get $fault hysteresis_v] < 0.3}
} -result 1

test trigger-5.9 {sizing/trigger.txt agrees with a fresh sizing} -body {
    run [info nameofexecutable] [file join $root sizing trigger.tcl] -check
} -match glob -result {0 {trigger: * agrees with a fresh sizing}}

test trigger-5.10 {a changed sizing table fails the check} -body {
    set text [string map {"ss_cold_3v6" "ss_cold_3v9"} [read_text [file join $root sizing trigger.txt]]]
    lassign [run [info nameofexecutable] [file join $root sizing trigger.tcl] -check \
                 -table [makeFile $text trigger_table.txt]] status output
    list $status [string match "*differs from a fresh sizing at line *" $output]
} -cleanup {
    removeFile trigger_table.txt
} -result {1 1}

test trigger-5.11 {a missing sizing table fails the check} -body {
    lassign [run [info nameofexecutable] [file join $root sizing trigger.tcl] -check \
                 -table [file join $here cases none_trigger.txt]] status output
    list $status [string match "*sizing table missing: *" $output]
} -result {1 1}

test trigger-5.12 {the committed sizing table names its generator} -body {
    lindex [split [read_text [file join $root sizing trigger.txt]] \n] 1
} -result {# trigger.txt   Generated by sizing/trigger.tcl; do not edit}

# ------------------------------------------------------------------------------
# Simulation checks
# ------------------------------------------------------------------------------

test trigger-6.1 {agreeing rows have no problem} -body {
    trigger_sim::problems [list [sim_row]] 10
} -result {}

test trigger-6.2 {a simulated V_IH 0.749 times its hand value is a problem} -body {
    trigger_sim::problems [list [sim_row vih_sim 0.5992]] 10
} -match glob -result {{tt: sim V_IH 0.5992 V is 0.749 times the hand 0.8000 V, outside 0.75 to 1.33}}

test trigger-6.3 {a simulated V_IH 0.751 times its hand value is none} -body {
    trigger_sim::problems [list [sim_row vih_sim 0.6008]] 10
} -result {}

test trigger-6.4 {a body-free V_IL 1.331 times its hand value is a problem} -body {
    trigger_sim::problems [list [sim_row vil_free 0.5324]] 10
} -result {{tt: free V_IL 0.5324 V is 1.331 times the hand 0.4000 V, outside 0.75 to 1.33}}

test trigger-6.5 {a simulated V_IL 1.329 times its hand value is none} -body {
    trigger_sim::problems [list [sim_row vil_sim 0.5316]] 10
} -result {}

test trigger-6.6 {thresholds off by a factor of 2 either way are problems} -body {
    llength [trigger_sim::problems [list [sim_row vih_sim 1.6 vil_sim 0.2]] 10]
} -result 2

test trigger-6.7 {swapped thresholds are a problem} -body {
    trigger_sim::problems [list [sim_row vih_sim 0.62 vil_sim 0.63 vil_hand 0.6 vil_free 0.6 vih_hand 0.65]] 10
} -result {{tt: sim V_IH 0.62 V is not above V_IL 0.63 V}}

test trigger-6.8 {equal thresholds are a problem} -body {
    trigger_sim::problems [list [sim_row vih_free 0.6 vil_free 0.6 vil_hand 0.6 vih_hand 0.6 vih_sim 0.61 vil_sim 0.59]] 10
} -result {{tt: free V_IH 0.6 V is not above V_IL 0.6 V}}

test trigger-6.9 {a simulated current 1 nA over the share is a problem} -body {
    trigger_sim::problems [list [sim_row i_sim_ua 10.001]] 10
} -result {{tt: sim static current 10.001 uA exceeds the trigger's 10 uA}}

test trigger-6.10 {a hand current 1 nA over the share is a problem} -body {
    trigger_sim::problems [list [sim_row i_hand_ua 10.001]] 10
} -result {{tt: hand static current 10.001 uA exceeds the trigger's 10 uA}}

test trigger-6.11 {a current 1 nA under the share is none} -body {
    trigger_sim::problems [list [sim_row i_hand_ua 9.999 i_sim_ua 9.999 i_free_ua 9.999]] 10
} -result {}

test trigger-6.12 {a threshold that moves by 2 mV at half the slope is a problem} -body {
    trigger_sim::problems [list [sim_row slope_vil_mv 2.00]] 10
} -result {{tt: V_IL moves by 2.00 mV at half the slope, not less than 2.0 mV}}

test trigger-6.13 {a threshold that moves by 1.99 mV at half the slope is none} -body {
    trigger_sim::problems [list [sim_row slope_vih_mv 1.99]] 10
} -result {}

# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------

test trigger-7.1 {figures are read from ngspice's measurement lines} -body {
    trigger_sim::figures "vih                 =  7.627184e-01\nsupply = -5.8e-06 from=  3.2e-05 to=  5.2e-05\n" {vih supply}
} -result {vih 7.627184e-01 supply -5.8e-06}

test trigger-7.2 {a figure that is not printed is refused} -body {
    trigger_sim::figures "vih = 7.6e-01\nError: measure vil failed\n" {vih vil}
} -returnCodes error -result {ngspice printed no vil}

test trigger-7.3 {a garbled figure is refused} -body {
    trigger_sim::figures "vih = 7.6e-0x\n" {vih}
} -returnCodes error -result {figure vih is '7.6e-0x', not a number}

test trigger-7.4 {a figure printed twice is refused} -body {
    trigger_sim::figures "vih = 0.76\nvih = 0.77\n" {vih}
} -returnCodes error -result {figure vih is printed twice}

set sim_text "# made up\n[join $trigger_sim::columns { }]\ntt 0.7889 0.7621 0.7596 0.3371 0.3946 0.4062 5.648 5.719 5.747 0.32 0.87\n"

test trigger-7.5 {a simulation table is read as rows} -body {
    set made_up [trigger_sim::parse_table $sim_text made_up]
    list [llength $made_up] [dict get [lindex $made_up 0] vil_free]
} -result {1 0.4062}

test trigger-7.6 {a missing simulation table is refused} -body {
    trigger_sim::read_table [file join $here cases none_trigger_sim.txt]
} -returnCodes error -match glob -result {simulation table missing: *}

test trigger-7.7 {a simulation table line with a column missing is refused} -body {
    trigger_sim::parse_table [string map {" 0.87" ""} $sim_text] made_up
} -returnCodes error -match glob -result {made_up:3: garbled line *}

test trigger-7.8 {a simulation table value that is no number is refused} -body {
    trigger_sim::parse_table [string map {5.719 5.7l9} $sim_text] made_up
} -returnCodes error -result {made_up:3: i_sim_ua is '5.7l9', not a number}

test trigger-7.9 {a simulation table with a renamed column is refused} -body {
    trigger_sim::parse_table [string map {vil_free vil_nobody} $sim_text] made_up
} -returnCodes error -match glob -result {made_up:2: header is not *}

test trigger-7.10 {a simulation table without rows is refused} -body {
    trigger_sim::parse_table "[join $trigger_sim::columns { }]\n" made_up
} -returnCodes error -result {made_up holds no row}

test trigger-7.11 {a corner listed twice is refused} -body {
    trigger_sim::parse_table "$sim_text[lindex [split $sim_text \n] 2]\n" made_up
} -returnCodes error -result {made_up: tt is listed twice}

test trigger-7.12 {a simulated threshold 0.6 mV off fails the table check, 0.4 mV passes} -body {
    set old [list [sim_row]]
    list [trigger_sim::compare $old [list [sim_row vil_sim 0.4006]]] \
         [trigger_sim::compare $old [list [sim_row vil_sim 0.4004]]]
} -result {{{tt: vil_sim moved by 0.0006 V}} {}}

test trigger-7.13 {a simulated current 1.1 % off fails the table check, 0.9 % passes} -body {
    set old [list [sim_row]]
    list [trigger_sim::compare $old [list [sim_row i_free_ua 5.055]]] \
         [trigger_sim::compare $old [list [sim_row i_free_ua 5.045]]]
} -result {{{tt: i_free_ua moved by 1.10 %}} {}}

test trigger-7.14 {a corner missing from the fresh table fails the table check} -body {
    trigger_sim::compare [list [sim_row] [sim_row corner ff_leak]] [list [sim_row]]
} -result {{corners tt, ff_leak are now tt}}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test trigger-8.1 {the threshold deck has a title, the corner library and kit devices} -body {
    set text [trigger_sim::threshold_deck [lindex $rows 7] [dict get $design devices] drawn 0.32]
    set lines [split $text \n]
    list [string match {\* Schmitt trigger thresholds, drawn, ss_cold_3v6 *} [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] \
        [llength [lsearch -all -regexp $lines {^XM[1-6] .* sg13_hv_(n|p)mos w=}]] \
        [expr {"set num_threads=1" in $lines}] \
        [lsearch -inline -regexp $lines {^tran }]
} -result {1 {.lib cornerMOShv.lib mos_ss} {.temp -40} {VDD VDD 0 dc=3.60} 6 1 {tran 8e-05 0.64 0 8e-05}}

test trigger-8.2 {drawn bulks are the rails, body-free bulks the sources of M2, M3, M5, M6} -body {
    set result {}
    foreach variant {drawn body_free} {
        set bulks {}
        foreach line [split [trigger_sim::devices [dict get $design devices] $variant] \n] {
            lappend bulks [lindex $line 4]
        }
        lappend result $bulks
    }
    set result
} -result {{VSS VSS VSS VDD VDD VDD} {VSS X1 X1 VDD X2 X2}}

test trigger-8.3 {a stack's width is its finger width times its fingers} -body {
    set params [dict get $design devices M1/M2]
    set line [lindex [split [trigger_sim::devices [dict get $design devices] drawn] \n] 0]
    expr {$line eq [format "XM1 X1 IN VSS VSS sg13_hv_nmos w=%.3fu l=%.3fu ng=%d m=1" \
                        [expr {[dict get $params W] * [dict get $params fingers]}] [dict get $params L] [dict get $params fingers]]
          ? "equal" : $line}
} -result equal

test trigger-8.4 {an unknown variant is refused} -body {
    trigger_sim::devices [dict get $design devices] nobody
} -returnCodes error -result {variant must be one of drawn, body_free, not 'nobody'}

# ------------------------------------------------------------------------------
# Simulator against the hand square law
# ------------------------------------------------------------------------------

# The kit fit's saturation line at tt gives 117.83 / 2 x 10 x (1.5 -
# 0.6278)^2 = 448.2 uA for W 10 um, L 1 um at V_GS 1.5 V and V_DS 3.3 V.
test trigger-9.1 {ngspice's drain current of one device lies within 5 % of the square law} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] trigger_test_[pid]]
    trigger_sim::prepare $folder
    set fit [kit_fit::row $kit_table sg13_hv_nmos tt]
    set deck "* One sg13_hv_nmos at a fixed gate voltage, tt\n.lib cornerMOShv.lib mos_tt\n.temp 27\n"
    append deck "VG G 0 dc=1.5\nVD D 0 dc=3.3\nXM1 D G 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1\n"
    append deck ".control\nset num_threads=1\nop\nlet drain = -i(VD)\nprint drain\n.endc\n.end\n"
    set simulated [dict get [trigger_sim::run_deck $folder square_law $deck drain] drain]
    set hand [expr {[dict get $fit kp_sat_ua_v2] * 1e-6 / 2 * 10 * (1.5 - [dict get $fit vth_sat_v]) ** 2}]
    expr {abs($simulated / $hand - 1.0) < 0.05}
} -cleanup {
    file delete -force $folder
} -result 1

test trigger-9.2 {an ngspice error line fails the run} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] trigger_test_[pid]]
    trigger_sim::prepare $folder
    set deck "* Deck with a missing model\n.lib cornerMOShv.lib mos_tt\nXM1 D G 0 0 nokit_nmos w=1u l=1u\nVD D 0 dc=1\nVG G 0 dc=1\n"
    append deck ".control\nop\nlet drain = -i(VD)\nprint drain\n.endc\n.end\n"
    trigger_sim::run_deck $folder no_model $deck drain
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {ngspice*}

# ------------------------------------------------------------------------------
# Committed simulation table
# ------------------------------------------------------------------------------

set sim_rows [trigger_sim::read_table [file join $root sizing trigger_sim.txt]]

test trigger-10.1 {the simulation table holds every corner of the sizing with its hand values} -body {
    set result {}
    foreach sim $sim_rows hand [dict get $design rows] {
        if {[dict get $sim corner] ne [dict get $hand corner]
                || [dict get $sim vih_hand] ne [format %.4f [dict get $hand vih_v]]
                || [dict get $sim vil_hand] ne [format %.4f [dict get $hand vil_v]]
                || [dict get $sim i_hand_ua] ne [format %.3f [dict get $hand current_ua]]} {
            lappend result [dict get $sim corner]
        }
    }
    list [llength $sim_rows] $result
} -result {13 {}}

test trigger-10.2 {the simulated V_IL lies within 0.75 to 1.33 of the hand value at every corner} -body {
    lsearch -all -inline -regexp [trigger_sim::problems $sim_rows $share] {V_IL \S+ V is \S+ times the hand}
} -result {}

test trigger-10.4 {every other check of the simulation holds at every corner} -body {
    lsearch -all -inline -not -regexp [trigger_sim::problems $sim_rows $share] {V_IL \S+ V is \S+ times the hand}
} -result {}

test trigger-10.3 {the simulation table names its generator, command and commit} -body {
    set lines [split [read_text [file join $root sizing trigger_sim.txt]] \n]
    list [lindex $lines 1] [regexp {^# Run: tclsh sizing/trigger_sim.tcl.* at commit [0-9a-f]{7,}} [lindex $lines 4]]
} -result {{# trigger_sim.txt   Generated by sizing/trigger_sim.tcl; do not edit} 1}

cleanupTests
