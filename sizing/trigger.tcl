#!/usr/bin/env tclsh
# ==============================================================================
# trigger.tcl   Hand sizing of the Schmitt trigger
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] kit_fit.tcl]
source [file join [file dirname [file normalize [info script]]] pelgrom.tcl]

namespace eval trigger {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable table_name  sizing/trigger.txt
    variable window_name sizing/window.txt
    variable window_keys {carrier_min_v residue_max_v ripple_max_v}

    # Rail current split, uA
    variable rail_current 20
    variable current_split {
        trigger          10
        rectifier_bias    4
        output_inverter   1
        reserve           5
    }

    # Specification's hysteresis row, V
    variable hysteresis_least 0.3

    # Margins
    variable sigma_count  3
    variable margin_least 0.020
    variable passes_most  20

    # Drawn sizes, um
    variable width_least  0.4
    variable length_most  100.0
    variable length_least {sg13_hv_nmos 0.6 sg13_hv_pmos 0.5}
    variable free_length  1.0
    variable finger_most  5.0

    # M3 is drawn at the least width and a 10 um gate. The library's weakest
    # M3 (W 0.4 um, L 100 um) is then ten times weaker, which the planted M3
    # fault needs to pull V_IH down far enough to break the hysteresis row.
    variable feedback_length 10.0

    variable devices {M1/M2 M3 M4/M5 M6}
    variable row_columns {corner process temp_c vdd_v vth1_v vth4_v kp4_ua_v2 carrier_v vih_v vil_v hysteresis_v current_ua}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Window file of the rectifier study: '#' comments, one key and value a line,
# and a "carrier_v CORNER VALUE" line for the carrier level at each corner
proc trigger::read_window {path} {
    variable window_keys
    if {![file readable $path]} {
        error "window file missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set window [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        if {[lindex $fields 0] eq "carrier_v" && [llength $fields] == 3} {
            lassign $fields key corner value
            if {[dict exists $window carrier_v $corner]} {
                error "$path:$number: carrier_v at $corner is given twice"
            }
            if {![string is double -strict $value] || $value < 0} {
                error "$path:$number: carrier_v at $corner is '$value', not a voltage"
            }
            dict set window carrier_v $corner $value
            continue
        }
        if {[llength $fields] != 2} {
            error "$path:$number: garbled line '$line', not a key and a value"
        }
        lassign $fields key value
        if {$key ni $window_keys} {
            error "$path:$number: unknown key '$key' (known: [join $window_keys {, }])"
        }
        if {[dict exists $window $key]} {
            error "$path:$number: $key is given twice"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "$path:$number: $key is '$value', not a voltage"
        }
        dict set window $key $value
    }
    foreach key $window_keys {
        if {![dict exists $window $key]} {
            error "$path lacks $key"
        }
    }
    return $window
}

# One number of a kit fit row
proc trigger::fit_value {row column} {
    if {![dict exists $row $column]} {
        error "kit fit row of [dict get $row device] at [dict get $row corner] lacks $column"
    }
    set value [dict get $row $column]
    if {![string is double -strict $value]} {
        error "kit fit row of [dict get $row device] at [dict get $row corner] has $column '$value', not a number"
    }
    return $value
}

# The corner's supply and the two hv devices' saturation fit, one dict a
# corner
proc trigger::rows {table corners} {
    set rows {}
    foreach corner $corners {
        set nmos [kit_fit::row $table sg13_hv_nmos $corner]
        set pmos [kit_fit::row $table sg13_hv_pmos $corner]
        set row [dict create corner $corner process [dict get $nmos process] \
                     temp_c [fit_value $nmos temp_c] vdd_v [fit_value $nmos vdd_v] \
                     vth1_v [fit_value $nmos vth_sat_v] kp1_ua_v2 [fit_value $nmos kp_sat_ua_v2] \
                     vth4_v [fit_value $pmos vth_sat_v] kp4_ua_v2 [fit_value $pmos kp_sat_ua_v2]]
        if {[fit_value $pmos vdd_v] != [dict get $row vdd_v]} {
            error "kit fit rows at $corner disagree on VDD"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no corner to size at"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

# r = sqrt(beta1/beta3) and r' = sqrt(beta4/beta6)
proc trigger::vih {vdd vth1 r} {
    return [expr {($vdd + $vth1 * $r) / (1.0 + $r)}]
}

proc trigger::vil {vdd vth4 r} {
    return [expr {$r * ($vdd - $vth4) / (1.0 + $r)}]
}

# Crowbar current VDD - M4 - M6 - VSS with the input at V_IH and OUT low, uA
proc trigger::crowbar {vdd vih vth4 beta4} {
    set overdrive [expr {max($vdd - $vih - $vth4, 0.0)}]
    return [expr {$beta4 / 2.0 * $overdrive ** 2}]
}

# Target of one row: the one value given, or that row's entry of a dict of
# corner and value
proc trigger::row_target {targets corner} {
    if {[llength $targets] == 1} {
        return $targets
    }
    if {![dict exists $targets $corner]} {
        error "no V_IH target at $corner"
    }
    return [dict get $targets $corner]
}

# Least r that holds V_IH at or below the target at every row
proc trigger::ratio_ih {rows targets} {
    set ratio 0.0
    foreach row $rows {
        dict with row {}
        set target [row_target $targets $corner]
        if {$target <= $vth1_v} {
            error "V_IH target [format %.4f $target] V is at or below V_TH1 [format %.4f $vth1_v] V at $corner"
        }
        set ratio [expr {max($ratio, ($vdd_v - $target) / ($target - $vth1_v))}]
    }
    return $ratio
}

# Greatest r' that keeps the hysteresis at every row, checked against the
# V_IL floor. With s = r' / (1 + r'), V_IL = s (VDD - |V_TH4|).
proc trigger::ratio_il {rows r floor hysteresis} {
    set most Inf
    set least -Inf
    foreach row $rows {
        dict with row {}
        set headroom [expr {$vdd_v - $vth4_v}]
        set ceiling [expr {[vih $vdd_v $vth1_v $r] - $hysteresis}]
        foreach {name target} [list "V_IL floor" $floor "V_IL target" $ceiling] {
            if {$target >= $headroom} {
                error "$name [format %.4f $target] V is at or above VDD - |V_TH4| = [format %.4f $headroom] V at $corner"
            }
        }
        if {$ceiling / $headroom < $most} {
            set most [expr {$ceiling / $headroom}]
            set binding $corner
        }
        if {$floor / $headroom > $least} {
            set least [expr {$floor / $headroom}]
            set lowest $corner
        }
    }
    if {$most <= 0 || $most < $least} {
        error "empty window: the hysteresis at $binding allows r'/(1+r') up to [format %.4f $most],\
               the V_IL floor at $lowest needs at least [format %.4f $least]"
    }
    return [expr {$most / (1.0 - $most)}]
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

proc trigger::grid_up {value} {
    return [expr {int(ceil($value * 200.0 - 1e-6)) / 200.0}]
}

proc trigger::grid_down {value} {
    return [expr {int(floor($value * 200.0 + 1e-6)) / 200.0}]
}

# Fingers and finger width of a total width, widths rounded up
proc trigger::fingers {width} {
    variable finger_most
    variable width_least
    set count [expr {max(1, int(ceil($width / $finger_most - 1e-9)))}]
    return [list $count [grid_up [expr {max($width / $count, $width_least)}]]]
}

proc trigger::stack {device W L series fingers} {
    set ring [expr {$device eq "sg13_hv_nmos" ? "ptap" : "ntap"}]
    return [dict create device $device W $W L $L series $series fingers $fingers \
                multiplier 1 dummies 1 ring $ring]
}

# W/L of one device of a stack
proc trigger::aspect {params} {
    return [expr {[dict get $params W] * [dict get $params fingers] / [dict get $params L]}]
}

# Device of a given W/L at the free length, or at the least width when it
# would be narrower than that. The length is rounded down there, so the
# device never comes out weaker than asked.
proc trigger::strong_device {device aspect series} {
    variable free_length
    variable width_least
    variable length_least
    set width [expr {$aspect * $free_length}]
    if {$width >= $width_least} {
        lassign [fingers $width] count W
        return [stack $device $W $free_length $series $count]
    }
    set L [grid_down [expr {$width_least / $aspect}]]
    if {$L < [dict get $length_least $device]} {
        error "$device of W/L [format %.3f $aspect] needs L below [dict get $length_least $device] um"
    }
    return [stack $device $width_least $L $series 1]
}

# Least L of M4 at the least width that keeps the crowbar current inside the
# share at every row. The input is taken at V_IH less its margin, so that a
# mismatch sample whose V_IH lies that much lower stays inside the share too.
proc trigger::crowbar_length {rows r share drop} {
    variable width_least
    variable length_most
    variable length_least
    set length [dict get $length_least sg13_hv_pmos]
    foreach row $rows {
        dict with row {}
        set vih [expr {[vih $vdd_v $vth1_v $r] - $drop}]
        set unit [crowbar $vdd_v $vih $vth4_v [expr {$kp4_ua_v2 * $width_least}]]
        set length [expr {max($length, $unit / $share)}]
        if {$length > $length_most} {
            error "the crowbar current at $corner needs M4 of L [format %.1f $length] um at W $width_least um\
                   to stay inside $share uA, beyond the library's largest L of $length_most um"
        }
    }
    return [grid_up $length]
}

# The four stacks from r, r', the trigger's share and the V_IH margin
proc trigger::size {rows r rp share drop} {
    variable width_least
    variable feedback_length

    set L4 [crowbar_length $rows $r $share $drop]
    set pmos [stack sg13_hv_pmos $width_least $L4 2 1]
    set M6 [strong_device sg13_hv_pmos [expr {[aspect $pmos] / $rp ** 2}] 1]

    set M3 [stack sg13_hv_nmos $width_least $feedback_length 1 1]
    set nmos [strong_device sg13_hv_nmos [expr {$r ** 2 * [aspect $M3]}] 2]

    return [dict create M1/M2 $nmos M3 $M3 M4/M5 $pmos M6 $M6]
}

# r and r' of drawn sizes
proc trigger::drawn_ratios {devices} {
    dict with devices {}
    return [list [expr {sqrt([aspect ${M1/M2}] / [aspect $M3])}] \
                 [expr {sqrt([aspect ${M4/M5}] / [aspect $M6])}]]
}

# Every drawn length within the kit's rated and the library's bounds
proc trigger::check_devices {devices} {
    variable width_least
    variable length_most
    variable length_least
    dict for {name params} $devices {
        dict with params {}
        if {$W < $width_least} {
            error "$name: W $W um is below $width_least um"
        }
        if {$L < [dict get $length_least $device] || $L > $length_most} {
            error "$name: L $L um lies outside [dict get $length_least $device] to $length_most um"
        }
        foreach value [list $W $L] {
            if {abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
                error "$name: $value um is off the 5 nm grid"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

proc trigger::sigma_vth {params} {
    dict with params {}
    set delvto [dict get [pelgrom::coefficients $device] delvto]
    return [expr {$delvto / sqrt($W * $L * $fingers * $multiplier)}]
}

# V_IH moves with V_TH1 and V_TH2 - V_TH3, V_IL with V_TH4 and V_TH5 - V_TH6
proc trigger::sigmas {devices} {
    lassign [drawn_ratios $devices] r rp
    dict with devices {}
    set s1 [sigma_vth ${M1/M2}]
    set s3 [sigma_vth $M3]
    set s4 [sigma_vth ${M4/M5}]
    set s6 [sigma_vth $M6]
    set ih [expr {sqrt(($r / (1.0 + $r) * $s1) ** 2 + ($s1 ** 2 + $s3 ** 2) / (1.0 + $r) ** 2)}]
    set il [expr {sqrt(($rp / (1.0 + $rp) * $s4) ** 2 + ($s4 ** 2 + $s6 ** 2) / (1.0 + $rp) ** 2)}]
    return [dict create vih $ih vil $il hysteresis [expr {sqrt($ih ** 2 + $il ** 2)}]]
}

proc trigger::margin {sigma} {
    variable sigma_count
    variable margin_least
    return [expr {max($sigma_count * $sigma, $margin_least)}]
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

# Hand thresholds and current of drawn sizes at every row
proc trigger::evaluate {rows devices} {
    lassign [drawn_ratios $devices] r rp
    set beta4 [aspect [dict get $devices M4/M5]]
    set result {}
    foreach row $rows {
        dict with row {}
        set vih [vih $vdd_v $vth1_v $r]
        set vil [vil $vdd_v $vth4_v $rp]
        dict set row vih_v $vih
        dict set row vil_v $vil
        dict set row hysteresis_v [expr {$vih - $vil}]
        dict set row current_ua [crowbar $vdd_v $vih $vth4_v [expr {$kp4_ua_v2 * $beta4}]]
        lappend result $row
    }
    return $result
}

# Row of the greatest (sign 1) or least (sign -1) value of a column
proc trigger::extreme {evaluated column sign} {
    set best {}
    foreach row $evaluated {
        if {$best eq "" || $sign * [dict get $row $column] > $sign * [dict get $best $column]} {
            set best $row
        }
    }
    return $best
}

# Limits of the window, and the problems of an evaluated design against them
# The V_IH bound is held at every corner against that corner's carrier
# level, because the lowest level (hot) and the highest V_IH (cold) never
# meet on one die.
proc trigger::bounds {window margins} {
    variable hysteresis_least
    dict with window {}
    set spread [expr {max($hysteresis_least, $ripple_max_v)}]
    if {![info exists carrier_v]} {
        error "window gives no carrier_v line"
    }
    return [dict create \
                vih        [dict map {corner level} $carrier_v {expr {$level - [dict get $margins vih]}}] \
                vil        [expr {$residue_max_v + [dict get $margins vil]}] \
                hysteresis [expr {$spread + [dict get $margins hysteresis]}]]
}

# Row whose V_IH lies closest under its bound, with that headroom
proc trigger::closest_vih {evaluated bounds} {
    set rows [lmap row $evaluated {
        dict set row headroom_v [expr {[row_target [dict get $bounds vih] [dict get $row corner]] - [dict get $row vih_v]}]
    }]
    return [extreme $rows headroom_v -1]
}

proc trigger::problems {evaluated bounds share} {
    set problems {}
    set high [closest_vih $evaluated $bounds]
    if {[dict get $high headroom_v] < -1e-9} {
        lappend problems "V_IH [format %.4f [dict get $high vih_v]] V at [dict get $high corner] is above [format %.4f [row_target [dict get $bounds vih] [dict get $high corner]]] V"
    }
    set low [extreme $evaluated vil_v -1]
    if {[dict get $low vil_v] < [dict get $bounds vil] - 1e-9} {
        lappend problems "V_IL [format %.4f [dict get $low vil_v]] V at [dict get $low corner] is below [format %.4f [dict get $bounds vil]] V"
    }
    set narrow [extreme $evaluated hysteresis_v -1]
    if {[dict get $narrow hysteresis_v] < [dict get $bounds hysteresis] - 1e-9} {
        lappend problems "hysteresis [format %.4f [dict get $narrow hysteresis_v]] V at [dict get $narrow corner] is below [format %.4f [dict get $bounds hysteresis]] V"
    }
    set hungry [extreme $evaluated current_ua 1]
    if {[dict get $hungry current_ua] > $share + 1e-9} {
        lappend problems "static current [format %.3f [dict get $hungry current_ua]] uA at [dict get $hungry corner] exceeds the trigger's $share uA"
    }
    return $problems
}

# Margins start at their floor. Each pass sets r and r' from the window less
# the margins, draws the devices and takes the margins from their sigmas,
# until two passes agree.
proc trigger::design {rows window} {
    variable current_split
    variable passes_most
    variable margin_least

    set share [dict get $current_split trigger]
    set margins [dict create vih $margin_least vil $margin_least hysteresis $margin_least]
    for {set pass 1} {$pass <= $passes_most} {incr pass} {
        set bounds [bounds $window $margins]
        set r  [ratio_ih $rows [dict get $bounds vih]]
        set rp [ratio_il $rows $r [dict get $bounds vil] [dict get $bounds hysteresis]]
        set devices [size $rows $r $rp $share [dict get $margins vih]]

        # M1 is rounded up to the grid, which lowers V_IH, so r' is taken
        # again from the drawn r before M6 is drawn
        lassign [drawn_ratios $devices] r
        set rp [ratio_il $rows $r [dict get $bounds vil] [dict get $bounds hysteresis]]
        set devices [size $rows $r $rp $share [dict get $margins vih]]
        check_devices $devices

        set sigmas [sigmas $devices]
        set next [dict map {name sigma} $sigmas {margin $sigma}]
        set settled 1
        dict for {name value} $next {
            if {abs($value - [dict get $margins $name]) > 1e-7} {
                set settled 0
            }
        }
        set margins $next
        if {$settled} {
            set evaluated [evaluate $rows $devices]
            set bounds [bounds $window $margins]
            set problems [problems $evaluated $bounds $share]
            if {[llength $problems]} {
                error "drawn sizes miss the window:\n  [join $problems "\n  "]"
            }
            return [dict create window $window margins $margins sigmas $sigmas bounds $bounds \
                        devices $devices ratios [drawn_ratios $devices] rows $evaluated passes $pass]
        }
    }
    error "margins and sizes still disagree after $passes_most passes"
}

# Least hysteresis with M3 at the library's weakest size, for the planted
# M3 fault
proc trigger::fault_hysteresis {rows devices} {
    variable width_least
    variable length_most
    dict set devices M3 [stack sg13_hv_nmos $width_least $length_most 1 1]
    return [extreme [evaluate $rows $devices] hysteresis_v -1]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc trigger::format_report {design fault} {
    variable hysteresis_least
    variable current_split
    variable rail_current
    variable row_columns
    variable sigma_count
    variable margin_least
    dict with design {}

    set banner "# [string repeat = 78]"
    set text "$banner\n# trigger.txt   Generated by sizing/trigger.tcl; do not edit\n$banner\n#\n"
    append text "# Hand sizing of the Schmitt trigger from sizing/kit_fit.txt and\n"
    append text "# sizing/window.txt. Voltages in V, currents in uA, sizes in um. Each\n"
    append text "# margin is $sigma_count sigma of mismatch or [expr {round($margin_least * 1000)}] mV, the larger, and margins and\n"
    append text "# sizes agreed in pass $passes. M4 is sized for the trigger's share with the\n"
    append text "# input at V_IH less its margin.\n\n"

    append text "Window\n"
    set format "%-20s %8s %9s %9s %8s %8s  %s\n"
    append text [format $format quantity limit_v sigma_mv margin_v bound_v hand_v corner]
    set high [closest_vih $rows $bounds]
    set low [extreme $rows vil_v -1]
    set narrow [extreme $rows hysteresis_v -1]
    set high_corner [dict get $high corner]
    foreach {label limit key row column} [list \
            vih_closest [dict get $window carrier_v $high_corner] vih $high vih_v \
            vil_lowest [dict get $window residue_max_v] vil $low vil_v \
            hysteresis_least [expr {max($hysteresis_least, [dict get $window ripple_max_v])}] hysteresis $narrow hysteresis_v] {
        set bound [dict get $bounds $key]
        if {$key eq "vih"} {
            set bound [dict get $bound $high_corner]
        }
        append text [format $format $label [format %.4f $limit] \
                         [format %.3f [expr {1e3 * [dict get $sigmas $key]}]] \
                         [format %.4f [dict get $margins $key]] \
                         [format %.4f $bound] \
                         [format %.4f [dict get $row $column]] [dict get $row corner]]
    }
    append text "\nV_IH is held under the carrier level of each corner, and vih_closest is the\n"
    append text "corner where it comes closest. The hysteresis limit is the larger of the\n"
    append text "specification's [format %.2f $hysteresis_least] V and the ripple of [format %.2f [dict get $window ripple_max_v]] V.\n\n"

    lassign $ratios r rp
    append text "Ratios of the drawn sizes\n"
    append text [format "%-32s %8.4f\n" "r  = sqrt(beta1/beta3)" $r]
    append text [format "%-32s %8.4f\n\n" "r' = sqrt(beta4/beta6)" $rp]

    append text "Devices\n"
    dict for {name params} $devices {
        append text [format "%-6s %s\n" $name $params]
    }

    append text "\nRows\n"
    set format "%-15s %-7s %6s %5s %7s %7s %9s %9s %7s %7s %12s %10s\n"
    append text [format $format {*}$row_columns]
    foreach row $rows {
        dict with row {}
        append text [format $format $corner $process $temp_c $vdd_v $vth1_v $vth4_v $kp4_ua_v2 \
                         [format %.4f [dict get $window carrier_v $corner]] \
                         [format %.4f $vih_v] [format %.4f $vil_v] [format %.4f $hysteresis_v] \
                         [format %.3f $current_ua]]
    }

    append text "\nCurrent split\n"
    set format "%-16s %10s\n"
    append text [format $format share current_ua]
    dict for {name value} $current_split {
        append text [format $format $name $value]
    }
    append text [format $format rail $rail_current]
    set hungry [extreme $rows current_ua 1]
    append text "\nThe trigger's static current is highest at [dict get $hungry corner],\
                 [format %.3f [dict get $hungry current_ua]] uA.\n"

    append text "\nM3 fault\n"
    append text "With M3 at W 0.4 um and L 100 um the least hand hysteresis is\
                 [format %.4f [dict get $fault hysteresis_v]] V at [dict get $fault corner].\n"
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# Design and report from the committed inputs
proc trigger::fresh {} {
    variable root
    variable window_name
    set window [read_window [file join $root $window_name]]
    set table [kit_fit::read_table [file join $root $kit_fit::table_name]]
    set rows [rows $table [dict keys [kit_fit::corners]]]
    set design [design $rows $window]
    set fault [fault_hysteresis $rows [dict get $design devices]]
    return [list $design [format_report $design $fault]]
}

proc trigger::main {argv} {
    variable root
    variable table_name
    set check 0
    set table [file join $root $table_name]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -check { set check 1 }
            -table { set argv [lassign $argv table] }
            default { error "usage: tclsh sizing/trigger.tcl ?-check? ?-table FILE?" }
        }
    }

    lassign [fresh] design text
    if {!$check} {
        set channel [open $table w]
        puts -nonewline $channel $text
        close $channel
        puts "trigger: wrote $table"
        return
    }

    if {![file readable $table]} {
        error "sizing table missing: $table"
    }
    set channel [open $table r]
    set committed [read $channel]
    close $channel
    if {$committed ne $text} {
        set old [split $committed \n]
        set new [split $text \n]
        for {set line 0} {$line < max([llength $old], [llength $new])} {incr line} {
            if {[lindex $old $line] ne [lindex $new $line]} {
                break
            }
        }
        error "$table differs from a fresh sizing at line [expr {$line + 1}]:\n  committed: [lindex $old $line]\n  fresh:     [lindex $new $line]"
    }
    puts "trigger: $table agrees with a fresh sizing"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trigger::main $argv} message]} {
        puts stderr "trigger: $message"
        exit 1
    }
}
