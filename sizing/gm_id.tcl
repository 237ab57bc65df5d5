#!/usr/bin/env tclsh
# ==============================================================================
# gm_id.tcl   gm/I_D of the mirror devices at the bench bias
# ==============================================================================
#
# Usage: tclsh sizing/gm_id.tcl ?-check? ?-cells FILE? ?-table FILE? ?-work DIR?
# Writes sizing/gm_id.txt. With -check it writes nothing and fails when a
# fresh run differs from the table by more than the tolerances below.

source [file join [file dirname [info script]] pelgrom.tcl]
source [file join [file dirname [info script]] kit_fit.tcl]

namespace eval gm_id {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable table_name sizing/gm_id.txt

    # The mirror rows sample mismatch at the typical corner only
    variable corner tt

    # Servo passes and settling limit, as in cells/benches/mirror.tcl
    variable passes        8
    variable overdrive_tol 1e-3

    # Tolerances of -check
    variable gm_id_tolerance 0.005
    variable vgs_tolerance   0.001
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Device, W and L of every mirror of a cell list, each once, in list order
proc gm_id::sizes {path} {
    set result {}
    foreach {name params} [pelgrom::mirrors $path] {
        set size [list [dict get $params device] [dict get $params W] [dict get $params L]]
        if {$size ni $result} {
            lappend result $size
        }
    }
    if {[llength $result] == 0} {
        error "no mirror cell in the cell list"
    }
    return $result
}

# Name, process, temperature and supply of the typical corner
proc gm_id::typical {} {
    variable root
    variable corner
    set path [file join $root signoff primitives.limits.toml]
    set corners [kit_fit::read_corners $path]
    if {![dict exists $corners $corner]} {
        error "$path has no corner $corner"
    }
    set values [dict get $corners $corner]
    if {[dict get $values process] ne "tt"} {
        error "corner $corner of $path has process [dict get $values process], not tt"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# One finger of each size, diode-connected with source and bulk on ground and
# free of mismatch. Each pass moves every gate to its threshold plus the
# overdrive, as the bench does for its reference device.
proc gm_id::deck {sizes models process temp} {
    variable passes
    set overdrive $pelgrom::overdrive

    set text "* gm/I_D of the mirror devices, mos_$process at $temp C\n"
    foreach library {cornerMOSlv.lib cornerMOShv.lib} {
        append text ".lib [file join $models $library] mos_$process\n"
    }
    append text ".temp $temp\n\n"

    set index 0
    foreach size $sizes {
        lassign $size device W L
        incr index
        set sign [dict get $kit_fit::devices $device sign]
        append text "VG$index G$index 0 dc=[expr {$sign * 0.7}]\n"
        append text "X$index G$index G$index 0 0 $device w=${W}u l=${L}u ng=1 m=1 mm_ok=0\n"
    }

    append text "\n.control\nset num_threads=1\nop\nrepeat $passes\n"
    set index 0
    foreach size $sizes {
        lassign $size device
        incr index
        set sign [dict get $kit_fit::devices $device sign]
        append text "  let vgs_$index = abs(@n.x$index.n$device\[vth\]) + $overdrive\n"
        append text "  alter VG$index dc = $sign*vgs_$index\n"
    }
    append text "  op\nend\n"

    set index 0
    foreach size $sizes {
        lassign $size device
        incr index
        set instance "@n.x$index.n$device"
        append text "let gm_id_$index = abs($instance\[gm\] / i(VG$index))\n"
        append text "let vov_$index = abs(v(g$index)) - abs($instance\[vth\])\n"
        append text "let vgs_$index = abs(v(g$index))\n"
        foreach name {gm_id vov vgs} {
            append text "echo figure ${name}_$index \$&${name}_$index\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Values of the "figure NAME VALUE" lines of a log; every name must be there
# and be a finite number
proc gm_id::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^figure (\S+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "ngspice printed $name as '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
    }
    return $found
}

# Rows of the table's columns for every size
proc gm_id::simulate {folder sizes} {
    variable corner
    variable overdrive_tol
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file readable [file join $kit .spiceinit]]} {
        error "kit .spiceinit missing: [file join $kit .spiceinit]"
    }
    set ::env(PDK) ihp-sg13g2
    file mkdir $folder
    file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]

    set values [typical]
    set deck [file join $folder gm_id.cir]
    set channel [open $deck w]
    puts -nonewline $channel [deck $sizes [file join $kit models] \
        [dict get $values process] [dict get $values temp]]
    close $channel

    set log [file join $folder gm_id.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed (see $log): $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp -nocase {simulation\(s\) aborted} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }

    set names {}
    for {set index 1} {$index <= [llength $sizes]} {incr index} {
        lappend names gm_id_$index vov_$index vgs_$index
    }
    set found [figures $text $names]

    set rows {}
    set index 0
    foreach size $sizes {
        lassign $size device W L
        incr index
        set vov [dict get $found vov_$index]
        if {abs($vov - $pelgrom::overdrive) > $overdrive_tol} {
            error "$device W $W L $L not settled: overdrive $vov V"
        }
        lappend rows [list $device $W $L $corner [format %.0f [dict get $values temp]] \
                          [format %.3f $pelgrom::overdrive] \
                          [format %.4f [dict get $found vgs_$index]] \
                          [format %.4f [dict get $found gm_id_$index]]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc gm_id::format_table {rows} {
    set banner "# [string repeat = 78]"
    set text "$banner\n# gm_id.txt   Generated by sizing/gm_id.tcl; do not edit\n$banner\n"
    append text "#\n"
    append text "# gm/I_D in 1/V of one finger of every mirror device of cells/primitives.tcl,\n"
    append text "# free of mismatch and diode-connected at its threshold plus vov_v, as\n"
    append text "# cells/benches/mirror.tcl biases its reference device. vgs_v is a magnitude.\n\n"
    set format "%-13s %5s %5s %-6s %6s %6s %7s %8s"
    append text [format $format {*}$pelgrom::gm_columns] \n
    foreach row $rows {
        append text [format $format {*}$row] \n
    }
    return $text
}

# Differences between a committed and a fresh table, one message each
proc gm_id::compare {committed fresh} {
    variable gm_id_tolerance
    variable vgs_tolerance
    set problems {}
    foreach key [dict keys $committed] {
        if {![dict exists $fresh $key]} {
            lappend problems "[dict get $committed $key device] W [dict get $committed $key w_um]\
                L [dict get $committed $key l_um] is not in the fresh run"
        }
    }
    foreach key [dict keys $fresh] {
        set new [dict get $fresh $key]
        set label "[dict get $new device] W [dict get $new w_um] L [dict get $new l_um]"
        if {![dict exists $committed $key]} {
            lappend problems "$label is missing from the committed table"
            continue
        }
        set old [dict get $committed $key]
        foreach column {corner temp_c} {
            if {[dict get $old $column] ne [dict get $new $column]} {
                lappend problems "$label: $column [dict get $old $column] is now [dict get $new $column]"
            }
        }
        set change [expr {[dict get $new vgs_v] - [dict get $old vgs_v]}]
        if {abs($change) > $vgs_tolerance + 1e-9} {
            lappend problems "$label: vgs_v moved by [format %.4f $change] V"
        }
        set change [expr {[dict get $new gm_id_v] / [dict get $old gm_id_v] - 1.0}]
        if {abs($change) > $gm_id_tolerance + 1e-9} {
            lappend problems "$label: gm_id_v moved by [format %.2f [expr {100 * $change}]] %"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc gm_id::main {argv} {
    variable root
    variable table_name
    variable gm_id_tolerance
    variable vgs_tolerance

    set check 0
    set cells ""
    set table [file join $root $table_name]
    set work ""
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option ne "-check" && [llength $argv] == 0} {
            error "usage: tclsh sizing/gm_id.tcl ?-check? ?-cells FILE? ?-table FILE? ?-work DIR?"
        }
        switch -- $option {
            -check { set check 1 }
            -cells { set argv [lassign $argv cells] }
            -table { set argv [lassign $argv table] }
            -work  { set argv [lassign $argv work] }
            default {
                error "usage: tclsh sizing/gm_id.tcl ?-check? ?-cells FILE? ?-table FILE? ?-work DIR?"
            }
        }
    }

    # ngspice needs the kit's .spiceinit in its working folder, so the run
    # folder lies outside the source tree.
    set keep [expr {$work ne ""}]
    if {!$keep} {
        set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
        set work [file join $base gm_id_[pid]]
    }
    set work [file normalize $work]
    if {[string first $root/ $work/] == 0} {
        error "run folder $work lies inside the source tree"
    }
    try {
        set text [format_table [simulate $work [sizes $cells]]]
    } finally {
        if {!$keep} {
            file delete -force $work
        }
    }

    if {!$check} {
        set channel [open $table w]
        puts -nonewline $channel $text
        close $channel
        puts "gm_id: wrote $table"
        return
    }

    set fresh_path [file join [file dirname $work] gm_id_fresh_[pid].txt]
    set channel [open $fresh_path w]
    puts -nonewline $channel $text
    close $channel
    try {
        set new [pelgrom::read_gm_table $fresh_path]
    } finally {
        file delete $fresh_path
    }
    set problems [compare [pelgrom::read_gm_table $table] $new]
    if {[llength $problems]} {
        error "$table differs from a fresh run beyond [expr {$gm_id_tolerance * 100}] % or\
               [expr {$vgs_tolerance * 1e3}] mV:\n  [join $problems "\n  "]"
    }
    puts "gm_id: $table agrees with a fresh run within [expr {$gm_id_tolerance * 100}] % and [expr {$vgs_tolerance * 1e3}] mV"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gm_id::main $argv} message]} {
        puts stderr "gm_id: $message"
        exit 1
    }
}
