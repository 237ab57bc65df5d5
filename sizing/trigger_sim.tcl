#!/usr/bin/env tclsh
# ==============================================================================
# trigger_sim.tcl   Schematic simulation of the hand-sized Schmitt trigger
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] trigger.tcl]
source [file join [file dirname [file normalize [info script]]] table_file.tcl]

namespace eval trigger_sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable table_name sizing/trigger_sim.txt

    # Triangle, one ramp each way. Near the V_IL fold the trigger switches
    # late by an amount that falls only with the square root of the slope:
    # V_IL lies 130 mV low at 20 us a ramp at tt, and still moves by 2.4 mV
    # from 80 ms to 160 ms a ramp at ss_cold_3v0, so the ramp is 320 ms. The
    # step limit is a count per ramp, the same at both slopes.
    variable ramp_s        320e-3
    variable steps_per_ramp 4000
    variable load_f        10e-15

    # Static current: input held high, brought down to V_IH + 20 mV, held
    variable current_offset  0.020
    variable current_high_s  2e-6
    variable current_ramp_s  10e-6
    variable current_hold_s  40e-6
    variable current_steps   2000

    # Checks
    variable slope_most  0.002
    variable ratio_least 0.75
    variable ratio_most  1.33

    # Tolerances of -check
    variable vth_tolerance     0.0005
    variable current_tolerance 0.01

    variable variants {drawn body_free}
    variable columns [list corner \
        vih_hand vih_sim vih_free vil_hand vil_sim vil_free \
        i_hand_ua i_sim_ua i_free_ua slope_vih_mv slope_vil_mv]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The six devices. The stacks' row-end dummies are left out: their gates sit
# on the bulk, so they are off. Without body effect the bulks of M2, M3, M5
# and M6 go to their own sources.
proc trigger_sim::devices {devices variant} {
    variable variants
    if {$variant ni $variants} {
        error "variant must be one of [join $variants {, }], not '$variant'"
    }
    set free [expr {$variant eq "body_free"}]
    set lines {}
    foreach {name drain gate source bulk free_bulk params} [list \
            M1 X1  IN  VSS VSS VSS [dict get $devices M1/M2] \
            M2 OUT IN  X1  VSS X1  [dict get $devices M1/M2] \
            M3 VDD OUT X1  VSS X1  [dict get $devices M3] \
            M4 X2  IN  VDD VDD VDD [dict get $devices M4/M5] \
            M5 OUT IN  X2  VDD X2  [dict get $devices M4/M5] \
            M6 VSS OUT X2  VDD X2  [dict get $devices M6]] {
        set fingers [dict get $params fingers]
        set width [expr {[dict get $params W] * $fingers}]
        lappend lines [format "X%s %s %s %s %s %s w=%.3fu l=%.3fu ng=%d m=%d" \
                           $name $drain $gate $source [expr {$free ? $free_bulk : $bulk}] \
                           [dict get $params device] $width [dict get $params L] \
                           $fingers [dict get $params multiplier]]
    }
    return [join $lines \n]
}

proc trigger_sim::header {title row} {
    dict with row {}
    set text "* $title, $corner (mos_$process, $temp_c C, VDD $vdd_v V)\n"
    append text ".lib cornerMOShv.lib mos_$process\n"
    append text ".temp $temp_c\n\n"
    append text "VDD VDD 0 dc=$vdd_v\n"
    append text "VVSS VSS 0 dc=0\n"
    return $text
}

# Triangle 0 to VDD and back over two ramps; V_IH where OUT falls through
# VDD/2 on the rise, V_IL where it rises on the fall
proc trigger_sim::threshold_deck {row devices variant ramp} {
    variable steps_per_ramp
    variable load_f
    set vdd [dict get $row vdd_v]
    set text [header "Schmitt trigger thresholds, $variant" $row]
    append text [format "VIN IN 0 pwl(0 0 %g %s %g 0)\n" $ramp $vdd [expr {2 * $ramp}]]
    append text [devices $devices $variant]\n
    append text [format "CL OUT 0 %g\n\n" $load_f]
    append text ".control\nset num_threads=1\nset rndseed=1\n"
    append text [format "tran %g %g 0 %g\n" [expr {$ramp / $steps_per_ramp}] [expr {2 * $ramp}] \
                     [expr {$ramp / $steps_per_ramp}]]
    append text "meas tran vih find v(in) when v(out)=[expr {$vdd / 2.0}] fall=1\n"
    append text "meas tran vil find v(in) when v(out)=[expr {$vdd / 2.0}] rise=1\n"
    append text ".endc\n.end\n"
    return $text
}

# Input held at VDD, so OUT is low, then brought down to the level and held.
# The mean supply current is taken over the second half of the hold.
proc trigger_sim::current_deck {row devices variant level} {
    variable load_f
    variable current_high_s
    variable current_ramp_s
    variable current_hold_s
    variable current_steps
    set vdd [dict get $row vdd_v]
    set start [expr {$current_high_s + $current_ramp_s}]
    set stop  [expr {$start + $current_hold_s}]
    set text [header "Schmitt trigger static current, $variant" $row]
    append text [format "VIN IN 0 pwl(0 %s %g %s %g %.6f)\n" $vdd $current_high_s $vdd $start $level]
    append text [devices $devices $variant]\n
    append text [format "CL OUT 0 %g\n\n" $load_f]
    append text ".control\nset num_threads=1\nset rndseed=1\n"
    append text [format "tran %g %g 0 %g\n" [expr {$stop / $current_steps}] $stop [expr {$stop / $current_steps}]]
    append text [format "meas tran supply avg i(VDD) from=%g to=%g\n" [expr {$start + $current_hold_s / 2.0}] $stop]
    append text [format "meas tran out_high max v(out) from=%g to=%g\n" $start $stop]
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

# Figures printed as "name = number", each of the names exactly once. A
# measurement may follow the number with the window it was taken over.
proc trigger_sim::figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)(\s.*)?$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        if {[dict exists $result $name]} {
            error "figure $name is printed twice"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "ngspice printed no $name"
        }
    }
    return $result
}

proc trigger_sim::prepare {folder} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set ::env(PDK) ihp-sg13g2
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "kit .spiceinit missing: $init"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
}

# Runs one deck in the folder and returns its figures
proc trigger_sim::run_deck {folder name text names} {
    set deck [file join $folder $name.cir]
    set log  [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    if {![file readable $log]} {
        error "ngspice left no log for $name: $message"
    }
    set output [config_file::read_text $log]
    if {$status} {
        error "ngspice failed on $name (see $log): $message"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp -nocase {simulation\(s\) aborted|failed} $line]} {
            error "ngspice on $name: [string trim $line] (see $log)"
        }
    }
    return [figures $output $names]
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Thresholds at the slope and at half of it, then the static current just
# above the simulated V_IH
proc trigger_sim::simulate_row {folder row devices variant} {
    variable ramp_s
    variable current_offset
    set corner [dict get $row corner]
    set vdd [dict get $row vdd_v]

    set full [run_deck $folder ${corner}_${variant}_full \
                  [threshold_deck $row $devices $variant $ramp_s] {vih vil}]
    set half [run_deck $folder ${corner}_${variant}_half \
                  [threshold_deck $row $devices $variant [expr {2.0 * $ramp_s}]] {vih vil}]

    set level [expr {[dict get $full vih] + $current_offset}]
    set supply [run_deck $folder ${corner}_${variant}_current \
                    [current_deck $row $devices $variant $level] {supply out_high}]
    if {[dict get $supply out_high] > $vdd / 2.0} {
        error "$corner, $variant: OUT rose to [dict get $supply out_high] V with the input at $level V"
    }
    # The supply delivers current, which ngspice counts negative
    set current [expr {-1e6 * [dict get $supply supply]}]
    if {$current < 0} {
        error "$corner, $variant: the supply takes in [format %.3f [expr {-$current}]] uA"
    }

    return [dict create vih [dict get $full vih] vil [dict get $full vil] current $current \
                slope_vih [expr {abs([dict get $half vih] - [dict get $full vih])}] \
                slope_vil [expr {abs([dict get $half vil] - [dict get $full vil])}]]
}

# One table row a corner, hand values from trigger.tcl. The trigger holds
# no passive, so a crossing that differs from a corner only in its
# resistor and capacitor cases takes that corner's runs.
proc trigger_sim::simulate {folder design} {
    variable variants
    prepare $folder
    set devices [dict get $design devices]
    set result {}
    set done [dict create]
    foreach row [dict get $design rows] {
        set key [list [dict get $row process] [dict get $row temp_c] [dict get $row vdd_v]]
        if {![dict exists $done $key]} {
            foreach variant $variants {
                dict set done $key $variant [simulate_row $folder $row $devices $variant]
            }
        }
        set runs [dict get $done $key]
        set drawn [dict get $runs drawn]
        set free  [dict get $runs body_free]
        lappend result [dict create corner [dict get $row corner] \
            vih_hand [dict get $row vih_v] vih_sim [dict get $drawn vih] vih_free [dict get $free vih] \
            vil_hand [dict get $row vil_v] vil_sim [dict get $drawn vil] vil_free [dict get $free vil] \
            i_hand_ua [dict get $row current_ua] i_sim_ua [dict get $drawn current] i_free_ua [dict get $free current] \
            slope_vih_mv [expr {1e3 * max([dict get $drawn slope_vih], [dict get $free slope_vih])}] \
            slope_vil_mv [expr {1e3 * max([dict get $drawn slope_vil], [dict get $free slope_vil])}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Problems of simulated rows: a threshold off its hand value by a ratio
# outside 0.75 to 1.33, V_IH not above V_IL, a current above the share, a
# threshold that moves with the slope
proc trigger_sim::problems {rows share} {
    variable ratio_least
    variable ratio_most
    variable slope_most
    set problems {}
    foreach row $rows {
        dict with row {}
        foreach {name hand values} [list V_IH $vih_hand [list sim $vih_sim free $vih_free] \
                                         V_IL $vil_hand [list sim $vil_sim free $vil_free]] {
            foreach {kind value} $values {
                if {$hand <= 0} {
                    lappend problems "$corner: hand $name is $hand V"
                    continue
                }
                set ratio [expr {$value / $hand}]
                if {$ratio < $ratio_least || $ratio > $ratio_most} {
                    lappend problems "$corner: $kind $name $value V is [format %.3f $ratio] times the hand [format %.4f $hand] V, outside $ratio_least to $ratio_most"
                }
            }
        }
        foreach {kind high low} [list sim $vih_sim $vil_sim free $vih_free $vil_free] {
            if {$high <= $low} {
                lappend problems "$corner: $kind V_IH $high V is not above V_IL $low V"
            }
        }
        foreach {kind value} [list hand $i_hand_ua sim $i_sim_ua free $i_free_ua] {
            if {$value > $share} {
                lappend problems "$corner: $kind static current $value uA exceeds the trigger's $share uA"
            }
        }
        foreach {name value} [list V_IH $slope_vih_mv V_IL $slope_vil_mv] {
            if {$value >= 1e3 * $slope_most} {
                lappend problems "$corner: $name moves by $value mV at half the slope, not less than [expr {1e3 * $slope_most}] mV"
            }
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc trigger_sim::format_row {row} {
    variable columns
    set fields {}
    foreach column $columns {
        set value [dict get $row $column]
        switch -glob -- $column {
            corner  { lappend fields $value }
            *_ua    { lappend fields [format %.3f $value] }
            *_mv    { lappend fields [format %.2f $value] }
            default { lappend fields [format %.4f $value] }
        }
    }
    return [format "%-15s %8s %8s %8s %8s %8s %8s %9s %9s %9s %12s %12s" {*}$fields]
}

proc trigger_sim::format_table {rows run} {
    variable columns
    variable ramp_s
    variable steps_per_ramp
    variable load_f
    set banner "# [string repeat = 78]"
    set text "$banner\n# trigger_sim.txt   Generated by sizing/trigger_sim.tcl; do not edit\n$banner\n#\n"
    append text "# Run: [dict get $run command] at commit [dict get $run commit],\n"
    append text "# [dict get $run cpu] CPU seconds.\n#\n"
    append text "# Schematic-level thresholds and static current of the sizes of\n"
    append text "# sizing/trigger.txt, kit devices at each corner, OUT loaded with\n"
    append text "# [format %g [expr {$load_f * 1e15}]] fF. Triangle ramps of [format %g [expr {$ramp_s * 1e3}]] ms, [expr {$steps_per_ramp}] steps a ramp; slope_*_mv is\n"
    append text "# the larger move of a threshold at half the slope, as drawn or without body\n"
    append text "# effect. _free is without body effect (bulks of M2, M3, M5, M6 on their\n"
    append text "# sources). Currents are the mean supply current with the input 20 mV above\n"
    append text "# the simulated V_IH. Voltages in V, currents in uA.\n\n"
    append text [format "%-15s %8s %8s %8s %8s %8s %8s %9s %9s %9s %12s %12s" {*}$columns]\n
    foreach row $rows {
        append text [format_row $row]\n
    }
    return $text
}

proc trigger_sim::read_table {path} {
    if {![file readable $path]} {
        error "simulation table missing: $path"
    }
    return [parse_table [config_file::read_text $path] $path]
}

proc trigger_sim::parse_table {text path} {
    variable columns
    set rows [table_file::rows $text $path $columns corner]
    set seen {}
    foreach row $rows {
        if {[dict get $row corner] in $seen} {
            error "$path: [dict get $row corner] is listed twice"
        }
        lappend seen [dict get $row corner]
    }
    return $rows
}

# Differences between two tables, one message each
proc trigger_sim::compare {committed fresh} {
    variable vth_tolerance
    variable current_tolerance
    set problems {}
    set old [dict create]
    foreach row $committed {
        dict set old [dict get $row corner] $row
    }
    set new [dict create]
    foreach row $fresh {
        dict set new [dict get $row corner] $row
    }
    if {[dict keys $old] ne [dict keys $new]} {
        lappend problems "corners [join [dict keys $old] {, }] are now [join [dict keys $new] {, }]"
        return $problems
    }
    dict for {corner row} $old {
        foreach column {vih_hand vil_hand i_hand_ua} {
            if {abs([dict get $row $column] - [dict get $new $corner $column]) > 1e-9} {
                lappend problems "$corner: $column [dict get $row $column] is now [dict get $new $corner $column]"
            }
        }
        foreach column {vih_sim vih_free vil_sim vil_free} {
            set change [expr {[dict get $new $corner $column] - [dict get $row $column]}]
            if {abs($change) > $vth_tolerance + 1e-9} {
                lappend problems "$corner: $column moved by [format %.4f $change] V"
            }
        }
        foreach column {i_sim_ua i_free_ua} {
            set change [expr {[dict get $new $corner $column] / [dict get $row $column] - 1.0}]
            if {abs($change) > $current_tolerance + 1e-9} {
                lappend problems "$corner: $column moved by [format %.2f [expr {100 * $change}]] %"
            }
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# CPU seconds of this process and its finished children, from /proc
proc trigger_sim::cpu_seconds {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    set ticks [exec getconf CLK_TCK]
    # Fields after the name: state is 1, utime 12 to cstime 15
    set total 0
    foreach index {12 13 14 15} {
        incr total [lindex $fields $index]
    }
    return [expr {double($total) / $ticks}]
}

proc trigger_sim::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return "unknown (no git)"
    }
    if {[catch {exec git -C $root status --porcelain -- sizing} changes] || $changes ne ""} {
        append hash " with uncommitted changes under sizing/"
    }
    return $hash
}

proc trigger_sim::main {argv} {
    variable root
    variable table_name
    variable vth_tolerance
    variable current_tolerance
    set arguments $argv
    set check 0
    set table [file join $root $table_name]
    set work ""
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -check { set check 1 }
            -table { set argv [lassign $argv table] }
            -work  { set argv [lassign $argv work] }
            default { error "usage: tclsh sizing/trigger_sim.tcl ?-check? ?-table FILE? ?-work DIR?" }
        }
    }

    set keep [expr {$work ne ""}]
    if {!$keep} {
        set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
        set work [file join $base trigger_sim_[pid]]
    }
    set work [file normalize $work]
    if {[string first $root/ $work/] == 0} {
        error "run folder $work lies inside the source tree"
    }

    set start [cpu_seconds]
    lassign [trigger::fresh] design
    set rows [simulate $work $design]
    set cpu [format %.1f [expr {[cpu_seconds] - $start}]]
    if {!$keep} {
        file delete -force $work
    }
    set share [dict get $trigger::current_split trigger]
    set run [dict create command [join [concat tclsh sizing/trigger_sim.tcl $arguments] " "] \
                 commit [commit] cpu $cpu]
    set text [format_table $rows $run]

    if {!$check} {
        set channel [open $table w]
        puts -nonewline $channel $text
        close $channel
        puts "trigger_sim: wrote $table in $cpu CPU seconds"
        set problems [problems $rows $share]
        if {[llength $problems]} {
            error "simulated trigger misses its checks:\n  [join $problems "\n  "]"
        }
        return
    }

    set problems [compare [read_table $table] [parse_table $text "fresh simulation"]]
    if {[llength $problems]} {
        error "$table differs from a fresh simulation beyond [expr {$vth_tolerance * 1e3}] mV or\
               [expr {$current_tolerance * 100}] %:\n  [join $problems "\n  "]"
    }
    puts "trigger_sim: $table agrees with a fresh simulation ($cpu CPU seconds)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trigger_sim::main $argv} message]} {
        puts stderr "trigger_sim: $message"
        exit 1
    }
}
