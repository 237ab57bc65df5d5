#!/usr/bin/env tclsh
# ==============================================================================
# kit_fit.tcl   Threshold and current factor of the kit's MOS devices
# ==============================================================================
#
# Usage: tclsh sizing/kit_fit.tcl ?-check? ?-table FILE? ?-fresh FILE? ?-work DIR?
# Writes sizing/kit_fit.txt. With -check it writes nothing and fails when a
# fresh fit (or the table FILE given with -fresh) differs from the committed
# table by more than the tolerances below.

source [file join [file dirname [file normalize [info script]]] .. cells config_file.tcl]
source [file join [file dirname [file normalize [info script]]] .. cells crossing_corners.tcl]

namespace eval kit_fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable limits_files {signoff/primitives.limits.toml signoff/demod.limits.toml}
    variable table_name   sizing/kit_fit.txt

    # Reference sizes in um. W 10 um is the width of the kit's own process
    # control devices and lies clear of the narrow-width effect. The hv
    # devices use L 1 um, above the 0.6 um down to which the process
    # specification rates the hv gate and near the longer gates of the
    # demodulator's trigger. The lv threshold rises from 0.20 V at L 10 um to
    # 0.50 V at 0.13 um (halo implant), and every lv cell of the library is
    # drawn at 0.13 um, so lv is fitted there. Fitted at L 0.5 um instead, the
    # hand on-resistance of stack_lvn_w1_l0p13_f2 read 1.76 times low at tt.
    #
    # Ratings are the largest voltage across any two terminals. SG13G2
    # Process Specification Rev. 1.2, sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS),
    # gives "VGS <= 3,3V (Maximum)", and the header of the kit's ngspice corner
    # library of the hv devices gives "Maximum drain-source voltage: 3.3".
    # For the thin oxide, section 2.1 (NMOS) gives "VGS <= 1,65 V @ 125 C" and
    # the lv corner library "Maximum drain-source voltage: 1.5". The lower
    # figure is used.
    variable devices {
        sg13_hv_nmos {sign  1 library cornerMOShv.lib W 10 L 1   rating 3.3 oxide hv}
        sg13_hv_pmos {sign -1 library cornerMOShv.lib W 10 L 1   rating 3.3 oxide hv}
        sg13_lv_nmos {sign  1 library cornerMOSlv.lib W 10 L 0.13 rating 1.5 oxide lv}
    }

    # The corners' VDD is the 3.3 V rail of the hv devices. A thin-oxide gate
    # is driven at the kit's lv nominal scaled with that rail, so it sees
    # 1.09 to 1.31 V and stays under its rating.
    variable lv_nominal 1.2
    variable hv_nominal 3.3

    # Sweeps
    variable linear_vds 0.05
    variable sweep_steps 600

    # Tolerances of -check
    variable vth_tolerance 0.001
    variable kp_tolerance  0.005

    variable columns [list device corner process temp_c vdd_v drive_v w_um l_um \
                          vth_v kp_ua_v2 vth_sat_v kp_sat_ua_v2]
}

# ------------------------------------------------------------------------------
# Gate drive
# ------------------------------------------------------------------------------

# Gate-source voltage of an on switch, and the drain-source voltage of the
# saturation sweep. The hv drive is the rail, but it is held at the 3.3 V
# rating at the 3.6 V corners, because no deck of the project may put more
# than the rating across a device.
proc kit_fit::drive {device vdd} {
    variable devices
    variable lv_nominal
    variable hv_nominal
    if {![dict exists $devices $device]} {
        error "no kit fit for device '$device' (known: [join [dict keys $devices] {, }])"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "VDD must be a positive number, not '$vdd'"
    }
    set rating [dict get $devices $device rating]
    if {[dict get $devices $device oxide] eq "lv"} {
        set value [expr {$lv_nominal * $vdd / $hv_nominal}]
    } else {
        set value $vdd
    }
    return [expr {min($value, $rating)}]
}

# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------

# Case of the one line of a corner header that takes a section of the kit
# library LIBRARY (cornerRES.lib, cornerCAP.lib), whose sections are named
# PREFIX_CASE for the cases given
proc kit_fit::header_case {text library prefix cases} {
    set pattern "^\\s*\\.lib\\s+\\S*[string map {. \\.} $library](\\s.*)?\$"
    set sections {}
    foreach line [split $text \n] {
        if {[regexp -nocase $pattern $line -> rest]} {
            lappend sections [string trim $rest]
        }
    }
    if {[llength $sections] != 1} {
        error "header has [llength $sections] $library lines, not one"
    }
    set section [lindex $sections 0]
    if {![regexp "^${prefix}_(\\w+)\$" $section -> case] || $case ni $cases} {
        error "header's $library section is '$section', not one of ${prefix}_[join $cases ", ${prefix}_"]"
    }
    return $case
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Returns name and dict of every [[corner]] table of one limits file
proc kit_fit::read_corners {path} {
    if {![file readable $path]} {
        error "limits file missing: $path"
    }
    set corners [dict values [config_file::entries [config_file::load $path] corner]]

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner lacks '$key'"
            }
        }
        if {![string is double -strict [dict get $corner vdd]] || ![string is double -strict [dict get $corner temp]]} {
            error "$path: corner [dict get $corner name] has a vdd or temp that is no number"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner [dict get $corner name] has unknown process '[dict get $corner process]'"
        }
        lappend result [dict get $corner name] $corner
    }
    return $result
}

# Corners of every limits file, each name once, then the crossing corners.
# The resistor, capacitor and HBT corners move no MOS parameter, so only
# process, vdd and temp enter the fit. A name met twice must agree on those
# three.
proc kit_fit::corners {} {
    variable root
    variable limits_files
    set result [dict create]
    set sources {}
    foreach name $limits_files {
        lappend sources $name [read_corners [file join $root $name]]
    }
    lappend sources "the crossing corners" $crossing_corners::corners
    foreach {name corners} $sources {
        foreach {corner values} $corners {
            set key [dict create process [dict get $values process] \
                         vdd [expr {double([dict get $values vdd])}] \
                         temp [expr {double([dict get $values temp])}]]
            if {[dict exists $result $corner] && [dict get $result $corner] ne $key} {
                error "corner $corner differs between $name and the files before it"
            }
            dict set result $corner $key
        }
    }
    if {[dict size $result] == 0} {
        error "no corner in [join $limits_files {, }]"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Extraction from one sweep
# ------------------------------------------------------------------------------

# Central-difference slope of y against x at every inner point, as index and
# slope pairs
proc kit_fit::slopes {x y} {
    set result {}
    for {set i 1} {$i < [llength $x] - 1} {incr i} {
        set run [expr {double([lindex $x $i+1] - [lindex $x $i-1])}]
        if {$run <= 0} {
            error "sweep is not in rising order at point $i"
        }
        lappend result $i [expr {([lindex $y $i+1] - [lindex $y $i-1]) / $run}]
    }
    return $result
}

proc kit_fit::steepest {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 5} {
        error "sweep has too few points ([llength $x] and [llength $y])"
    }
    foreach value [concat $x $y] {
        if {![string is double -strict $value]} {
            error "sweep holds '$value', which is no number"
        }
    }
    set best -1
    set largest 0.0
    foreach {i slope} [slopes $x $y] {
        if {$slope > $largest} {
            set best $i
            set largest $slope
        }
    }
    if {$best < 0} {
        error "sweep never rises"
    }
    if {$best == 1 || $best == [llength $x] - 2} {
        error "steepest point lies at the end of the sweep"
    }
    return [list $best $largest]
}

# Linear extrapolation at the largest gm of I_D(V_GS), magnitudes, at drain
# voltage vds. The intercept is lowered by vds/2, the mean channel potential
# of the triode square law.
proc kit_fit::linear_threshold {vgs id vds} {
    lassign [steepest $vgs $id] i gm
    return [expr {[lindex $vgs $i] - [lindex $id $i] / $gm - $vds / 2.0}]
}

# The triode k' is set so that L / (k' W (V_GS - V_TH)) equals the simulated
# V_DS / I_D at the drive point. The slope at the largest gm gives k' at peak
# mobility, 1.07 to 1.43 times this value over the kit's corners, because
# mobility falls with the vertical field and the source and drain resistance
# takes a growing share as the gate is driven to the rail. Matched at the drive
# point, the hand on-resistance is exact at the reference size and only the
# device's dependence on size is left to the square law.
proc kit_fit::linear_factor {vgs id vds width length vth} {
    set drive [lindex $vgs end]
    set current [lindex $id end]
    if {$current <= 0 || $drive <= $vth} {
        error "no on current at the drive point ($drive V, $current A)"
    }
    set resistance [expr {$vds / $current}]
    return [expr {1e6 * $length / ($width * $resistance * ($drive - $vth))}]
}

# sqrt(I_D) against V_GS in saturation: k' = 2 (L/W) slope^2 at the largest
# slope, and V_TH of that line's intercept
proc kit_fit::saturation {vgs id width length} {
    set root_id [lmap value $id {expr {sqrt(max($value, 0.0))}}]
    lassign [steepest $vgs $root_id] i slope
    set vth [expr {[lindex $vgs $i] - [lindex $root_id $i] / $slope}]
    set kp [expr {1e6 * 2.0 * $length / $width * $slope ** 2}]
    return [list $vth $kp]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

proc kit_fit::deck {process temp vdd} {
    variable devices
    variable linear_vds
    variable sweep_steps

    set text "* Kit fit sweeps, mos_$process at $temp C and VDD $vdd V\n"
    foreach library [lsort -unique [lmap {device values} $devices {dict get $values library}]] {
        append text ".lib $library mos_$process\n"
    }
    append text ".temp $temp\n\n"

    set index 0
    foreach {device values} $devices {
        incr index
        set sign [dict get $values sign]
        append text "VG$index G$index 0 dc=0\n"
        append text "VD$index D$index 0 dc=[expr {$sign * $linear_vds}]\n"
        append text "X$index D$index G$index 0 0 $device w=[dict get $values W]u l=[dict get $values L]u ng=1 m=1\n"
    }

    append text "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    set index 0
    foreach {device values} $devices {
        incr index
        set sign  [dict get $values sign]
        set limit [expr {$sign * [drive $device $vdd]}]
        set step  [expr {$limit / $sweep_steps}]
        append text "alter VD$index dc = [expr {$sign * $linear_vds}]\n"
        append text "dc VG$index 0 $limit $step\n"
        append text "wrdata linear_$index.txt i(VD$index)\n"
        append text "alter VD$index dc = $limit\n"
        append text "dc VG$index 0 $limit $step\n"
        append text "wrdata saturation_$index.txt i(VD$index)\n"
        append text "alter VD$index dc = 0\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Sweep file of wrdata, a name line and then V_GS and the drain source's
# current. Returned as magnitudes of V_GS and drain current.
proc kit_fit::read_sweep {path} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set vgs {}
    set id {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "cannot read sweep line '$line' of $path"
        }
        lappend vgs [expr {abs([lindex $line 0])}]
        lappend id [expr {abs([lindex $line 1])}]
    }
    return [list $vgs $id]
}

proc kit_fit::simulate {folder corner process temp vdd} {
    variable devices
    variable linear_vds

    set deck [file join $folder kit_fit_$corner.cir]
    set channel [open $deck w]
    puts -nonewline $channel [kit_fit::deck $process $temp $vdd]
    close $channel

    set log [file join $folder kit_fit_$corner.log]
    set here [pwd]
    cd $folder
    foreach name [glob -nocomplain linear_*.txt saturation_*.txt] {
        file delete $name
    }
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

    set result [dict create]
    set index 0
    foreach {device values} $devices {
        incr index
        set width  [dict get $values W]
        set length [dict get $values L]
        set drive  [drive $device $vdd]

        lassign [read_sweep [file join $folder linear_$index.txt]] vgs id
        if {abs([lindex $vgs end] - $drive) > 1e-6} {
            error "linear sweep of $device ends at [lindex $vgs end] V, not $drive V"
        }
        set vth [linear_threshold $vgs $id $linear_vds]
        set kp  [linear_factor $vgs $id $linear_vds $width $length $vth]

        lassign [read_sweep [file join $folder saturation_$index.txt]] vgs id
        lassign [saturation $vgs $id $width $length] vth_sat kp_sat

        dict set result $device [dict create drive $drive w_um $width l_um $length \
                                     vth_v $vth kp_ua_v2 $kp vth_sat_v $vth_sat kp_sat_ua_v2 $kp_sat]
    }
    return $result
}

# Every device at every corner, as rows of the table's columns
proc kit_fit::fit {folder} {
    variable devices
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set ::env(PDK) ihp-sg13g2
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "kit .spiceinit missing: $init"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]

    set corners [corners]
    set results [dict create]
    dict for {corner values} $corners {
        dict with values {}
        dict set results $corner [simulate $folder $corner $process $temp $vdd]
    }

    set rows {}
    foreach device [dict keys $devices] {
        dict for {corner values} $corners {
            set fit [dict get $results $corner $device]
            lappend rows [list $device $corner [dict get $values process] \
                              [format %.0f [dict get $values temp]] \
                              [format %.2f [dict get $values vdd]] \
                              [format %.3f [dict get $fit drive]] \
                              [dict get $fit w_um] [dict get $fit l_um] \
                              [format %.4f [dict get $fit vth_v]] \
                              [format %.2f [dict get $fit kp_ua_v2]] \
                              [format %.4f [dict get $fit vth_sat_v]] \
                              [format %.2f [dict get $fit kp_sat_ua_v2]]]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc kit_fit::format_table {rows} {
    variable columns
    variable linear_vds
    set banner "# [string repeat = 78]"
    set text "$banner\n# kit_fit.txt   Generated by sizing/kit_fit.tcl; do not edit\n$banner\n"
    append text "#\n"
    append text "# Voltages are magnitudes and k' is in uA/V^2. drive_v is the V_GS of an on\n"
    append text "# switch and the |V_DS| of the saturation sweep. vth_v is extrapolated at the\n"
    append text "# largest gm at |V_DS| = $linear_vds V, and kp_ua_v2 makes L / (k' W (drive_v - vth_v))\n"
    append text "# equal the simulated on-resistance. vth_sat_v and kp_sat_ua_v2 come from the\n"
    append text "# steepest point of sqrt(I_D) against V_GS at |V_DS| = drive_v. Body effect is\n"
    append text "# not fitted.\n\n"
    set format "%-13s %-14s %-7s %6s %5s %7s %4s %4s %7s %8s %9s %12s"
    append text [format $format {*}$columns] \n
    foreach row $rows {
        append text [format $format {*}$row] \n
    }
    return $text
}

# Reads a table as a dict keyed by device and corner. Every line after the
# header must hold every column, with numbers where numbers belong.
proc kit_fit::read_table {path} {
    if {![file readable $path]} {
        error "kit fit table missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse_table $text $path]
}

proc kit_fit::parse_table {text path} {
    variable columns
    set header ""
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header [regexp -inline -all {\S+} $line]
            if {$header ne $columns} {
                error "$path:$number: header is not '$columns'"
            }
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: garbled line '$line'"
        }
        set row [dict create]
        foreach column $columns value $fields {
            if {$column ni {device corner process} && ![string is double -strict $value]} {
                error "$path:$number: $column is '$value', not a number"
            }
            dict set row $column $value
        }
        set key [list [dict get $row device] [dict get $row corner]]
        if {[dict exists $table $key]} {
            error "$path:$number: [join $key { at }] is listed twice"
        }
        dict set table $key $row
    }
    if {$header eq ""} {
        error "$path holds no table"
    }
    if {[dict size $table] == 0} {
        error "$path holds no row"
    }
    return $table
}

# One row of the table, with a missing row an error
proc kit_fit::row {table device corner} {
    if {![dict exists $table [list $device $corner]]} {
        error "kit fit table has no row for $device at $corner"
    }
    return [dict get $table [list $device $corner]]
}

# Differences between a committed and a fresh table, one message each
proc kit_fit::compare {committed fresh} {
    variable vth_tolerance
    variable kp_tolerance
    set problems {}
    foreach key [dict keys $committed] {
        if {![dict exists $fresh $key]} {
            lappend problems "[join $key { at }] is not in the fresh fit"
        }
    }
    foreach key [dict keys $fresh] {
        if {![dict exists $committed $key]} {
            lappend problems "[join $key { at }] is missing from the committed table"
            continue
        }
        set old [dict get $committed $key]
        set new [dict get $fresh $key]
        foreach column {process temp_c vdd_v drive_v w_um l_um} {
            if {[dict get $old $column] ne [dict get $new $column]} {
                lappend problems "[join $key { at }]: $column [dict get $old $column] is now [dict get $new $column]"
            }
        }
        foreach column {vth_v vth_sat_v} {
            set change [expr {[dict get $new $column] - [dict get $old $column]}]
            if {abs($change) > $vth_tolerance + 1e-9} {
                lappend problems "[join $key { at }]: $column moved by [format %.4f $change] V"
            }
        }
        foreach column {kp_ua_v2 kp_sat_ua_v2} {
            set change [expr {[dict get $new $column] / [dict get $old $column] - 1.0}]
            if {abs($change) > $kp_tolerance + 1e-9} {
                lappend problems "[join $key { at }]: $column moved by [format %.2f [expr {100 * $change}]] %"
            }
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc kit_fit::main {argv} {
    variable root
    variable table_name
    variable vth_tolerance
    variable kp_tolerance

    set check 0
    set table [file join $root $table_name]
    set fresh ""
    set work ""
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -check { set check 1 }
            -table { set argv [lassign $argv table] }
            -fresh { set argv [lassign $argv fresh] }
            -work  { set argv [lassign $argv work] }
            default {
                error "usage: tclsh sizing/kit_fit.tcl ?-check? ?-table FILE? ?-fresh FILE? ?-work DIR?"
            }
        }
    }
    if {$fresh ne "" && !$check} {
        error "-fresh needs -check"
    }

    # The run folder lies outside the source tree, because ngspice needs the
    # kit's .spiceinit in its working folder.
    if {$fresh eq ""} {
        set keep [expr {$work ne ""}]
        if {!$keep} {
            set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
            set work [file join $base kit_fit_[pid]]
        }
        set work [file normalize $work]
        if {[string first $root/ $work/] == 0} {
            error "run folder $work lies inside the source tree"
        }
        set text [format_table [fit $work]]
        if {!$keep} {
            file delete -force $work
        }
    }

    if {!$check} {
        set channel [open $table w]
        puts -nonewline $channel $text
        close $channel
        puts "kit_fit: wrote $table"
        return
    }

    set committed [read_table $table]
    if {$fresh ne ""} {
        set new [read_table $fresh]
    } else {
        set new [parse_table $text "fresh fit"]
    }
    set problems [compare $committed $new]
    if {[llength $problems]} {
        error "$table differs from a fresh fit beyond [expr {$vth_tolerance * 1e3}] mV or\
               [expr {$kp_tolerance * 100}] %:\n  [join $problems "\n  "]"
    }
    puts "kit_fit: $table agrees with a fresh fit within [expr {$vth_tolerance * 1e3}] mV and [expr {$kp_tolerance * 100}] %"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_fit::main $argv} message]} {
        puts stderr "kit_fit: $message"
        exit 1
    }
}
