#!/usr/bin/env tclsh
# ==============================================================================
# rectifier.tcl   Rectifier study into the detector and filter
# ==============================================================================
#
# Usage: tclsh sizing/rectifier.tcl ?-jobs N? ?-work DIR? ?-table FILE?
#        ?-window FILE? ?-from DIR?
# Simulates every candidate and writes sizing/rectifier.txt and
# sizing/window.txt. With -from it reads the logs of an earlier run folder
# instead of simulating.

source [file join [file dirname [file normalize [info script]]] kit_fit.tcl]
source [file join [file dirname [file normalize [info script]]] rppd.tcl]
source [file join [file dirname [file normalize [info script]]] mim.tcl]
source [file join [file dirname [file normalize [info script]]] table_file.tcl]

namespace eval rectifier {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable table_name  sizing/rectifier.txt
    variable window_name sizing/window.txt

    # Carrier and pauses
    variable carrier_hz  13.56e6
    variable clamp_v     -0.3
    variable residue_v   0.375
    variable vpk_low     1.5
    variable vpk_high    3.3

    # The carrier is held for settle_us before anything is measured, and a
    # run whose mean over the last two microseconds differs from the mean
    # two microseconds earlier by more than settled_v is refused.
    variable settle_us   10.0
    variable window_us   2.0
    variable settled_v   0.002
    variable step_ns     0.5

    # Trigger-input level that the fall time of the split study is taken
    # at, in the lower part of the trigger's planned V_IL
    variable fall_level_v 0.3

    # rppd segment and MIM unit of the library's res_5k_w2_f4 and cap_6p
    # sets, so every split is a whole number of both
    variable segment {device rppd W 2 L 9.38 fingers 1 multiplier 1}
    variable unit    {device cap_cmim W 25.76 L 25.76 multiplier 1}
    variable filter  {ohm 10000 farad 6e-12}

    # Detector splits, each with tau = 0.15 us; paper is the paper's
    variable splits {
        paper {ohm 5000  farad 30e-12}
        mid   {ohm 10000 farad 15e-12}
        high  {ohm 25000 farad 6e-12}
    }

    # Candidates between ANT and the detector node DET. Each device lists
    # its terminals, which the stress figure takes pairs of. The compensated
    # PMOS conducts from ANT once ANT passes DET, because its gate G sits a
    # PMOS threshold below DET. In reverse its V_SG stays at that threshold,
    # so the leak is a multiple of the bias current. Its N-well is DET,
    # so the well diode from ANT conducts in the rectifying direction only.
    # pmos_svc_vdd ties the sink's gate to VDD. ANT's trough couples G below
    # VSS during a pause, so that gate sees more than VDD, and pmos_svc
    # mirrors its sink from a VDD branch instead.
    variable candidates {
        nmos_diode {
            about "diode-connected sg13_hv_nmos, W 40 um (4 fingers), L 0.6 um"
            devices {
                XN1 {nodes {ANT ANT DET VSS} model sg13_hv_nmos params "w=40u l=0.6u ng=4 m=1"}
            }
        }
        npn_diode {
            about "four npn13G2 diodes (Nx 1), base and collector on ANT"
            devices {
                XQ1 {nodes {ANT ANT DET VSS} model npn13G2 params "Nx=1"}
                XQ2 {nodes {ANT ANT DET VSS} model npn13G2 params "Nx=1"}
                XQ3 {nodes {ANT ANT DET VSS} model npn13G2 params "Nx=1"}
                XQ4 {nodes {ANT ANT DET VSS} model npn13G2 params "Nx=1"}
            }
        }
        pmos_svc_vdd {
            about "the same compensated sg13_hv_pmos with its sink's gate on VDD"
            devices {
                XP1 {nodes {DET G ANT DET}    model sg13_hv_pmos params "w=40u l=0.5u ng=4 m=1"}
                XP2 {nodes {G G DET DET}      model sg13_hv_pmos params "w=10u l=0.5u ng=1 m=1"}
                XN1 {nodes {BIAS VDD VSS VSS} model sg13_hv_nmos params "w=0.5u l=40u ng=1 m=1"}
            }
            meter {VBIAS G BIAS}
        }
        pmos_svc {
            about "threshold-compensated sg13_hv_pmos, W 40 um (4 fingers), L 0.5 um, gate held a threshold below DET by a 10 um diode and a sink mirrored from VDD"
            devices {
                XP1 {nodes {DET G ANT DET}   model sg13_hv_pmos params "w=40u l=0.5u ng=4 m=1"}
                XP2 {nodes {G G DET DET}     model sg13_hv_pmos params "w=10u l=0.5u ng=1 m=1"}
                XN1 {nodes {BIAS NB VSS VSS} model sg13_hv_nmos params "w=1u l=4u ng=1 m=1"}
                XN2 {nodes {NB NB VSS VSS}   model sg13_hv_nmos params "w=1u l=4u ng=1 m=1"}
                XP3 {nodes {NB VSS VDD VDD}  model sg13_hv_pmos params "w=0.4u l=20u ng=1 m=1"}
            }
            meter {VBIAS G BIAS}
        }
    }

    # Corners of the study: the two of the plan, then the rest of the
    # demodulator's corners and the crossings for the chosen design
    variable study_corners {sf_fast ss_slow}
    variable limits_file signoff/demod.limits.toml

    # Splits are compared at ss_slow, where R and C are highest, and a
    # split is kept only when the trigger input falls to fall_level_v
    # within 70 % of the fall_delay row of 1.0 us. The rest is left to a
    # lower V_IL at other corners, the trigger's and the inverter's delays
    # and the layout's parasitics.
    variable fall_limit_us 0.7
    variable fall_corner   ss_slow

    variable jobs 2
    variable from_folder ""

    variable columns {candidate split corner kind vpk trig_mean trig_min trig_max det_max
                      pause_min fall_us vmax_v vmax_pair i_vdd_ua i_bias_ua}
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Every corner of the demodulator's limits file, then every crossing, as
# name and dict with process, res, cap, hbt, vdd and temp
proc rectifier::corners {} {
    variable root
    variable limits_file
    set result [dict create]
    foreach {name values} [kit_fit::read_corners [file join $root $limits_file]] {
        foreach key {res cap hbt} {
            if {![dict exists $values $key]} {
                dict set values $key typ
            }
        }
        dict set result $name $values
    }
    foreach {name values} $crossing_corners::corners {
        if {[dict exists $result $name]} {
            error "crossing $name is also a corner of $limits_file"
        }
        dict set result $name $values
    }
    return $result
}

proc rectifier::corner {name} {
    set all [corners]
    if {![dict exists $all $name]} {
        error "no corner '$name' (known: [join [dict keys $all] {, }])"
    }
    return [dict get $all $name]
}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# Whole count of parts of hand value part_value that make target, refused
# when the count misses the target by more than 1 %
proc rectifier::whole_count {target part_value what} {
    if {![string is double -strict $target] || $target <= 0} {
        error "$what must be a positive number, not '$target'"
    }
    set count [expr {max(1, round($target / $part_value))}]
    set error [expr {abs($count * $part_value / $target - 1.0)}]
    if {$error > 0.01} {
        error "$what of $target is [format %.1f [expr {100 * $error}]] % from a whole number of parts of $part_value"
    }
    return $count
}

proc rectifier::segment_ohm {} {
    variable segment
    return [rppd::hand_ohm $segment typ 27.0 27.0]
}

proc rectifier::unit_farad {} {
    variable unit
    return [expr {[lindex [mim::hand_pf $unit typ] 0] * 1e-12}]
}

# Netlist lines of a string of rppd segments from node a to node b
proc rectifier::resistor_lines {prefix a b ohm} {
    variable segment
    set count [whole_count $ohm [segment_ohm] "resistance"]
    set W [dict get $segment W]
    set L [dict get $segment L]
    set text ""
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? $a : "${prefix}_$index"}]
        set to [expr {$index == $count ? $b : "${prefix}_[expr {$index + 1}]"}]
        append text "X${prefix}$index $from $to VSS rppd w=${W}u l=${L}u b=0 m=1\n"
    }
    return $text
}

# Netlist lines of whole MIM units from node top to VSS
proc rectifier::capacitor_lines {prefix top farad} {
    variable unit
    set count [whole_count $farad [unit_farad] "capacitance"]
    set text ""
    for {set index 1} {$index <= $count} {incr index} {
        append text "X${prefix}$index $top VSS cap_cmim w=[dict get $unit W]u l=[dict get $unit L]u\n"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Envelope of the carrier as PWL pairs of time in s and peak in V. kind is
# carrier, pause (28/fc at zero with edges of two periods), slow_pause
# (a linear fall to the residue over 18/fc, 10/fc of residue, a two-period
# rise) or residue (the residue only).
proc rectifier::envelope {kind vpk} {
    variable carrier_hz
    variable residue_v
    variable settle_us
    set period [expr {1.0 / $carrier_hz}]
    set start [expr {$settle_us * 1e-6}]
    switch -- $kind {
        carrier {
            return [list 0 $vpk]
        }
        residue {
            return [list 0 $residue_v]
        }
        pause {
            set low [expr {$start + 2 * $period}]
            set high [expr {$start + 28 * $period}]
            return [list 0 $vpk $start $vpk $low 0 $high 0 [expr {$high + 2 * $period}] $vpk]
        }
        slow_pause {
            set fall [expr {$start + 18 * $period}]
            set rise [expr {$start + 28 * $period}]
            return [list 0 $vpk $start $vpk $fall $residue_v $rise $residue_v \
                         [expr {$rise + 2 * $period}] $vpk]
        }
        default {
            error "no envelope of kind '$kind'"
        }
    }
}

# Every terminal pair of every device of a candidate, each pair once. The
# rail itself is left out, because a device from VDD to VSS sees VDD by
# design and the stress rows allow it.
proc rectifier::terminal_pairs {name} {
    variable candidates
    set pairs {}
    dict for {device values} [dict get $candidates $name devices] {
        set nodes [lsort -unique [dict get $values nodes]]
        foreach a $nodes {
            foreach b $nodes {
                if {[string compare $a $b] < 0 && [list $a $b] ni $pairs && [list $a $b] ne {VDD VSS}} {
                    lappend pairs [list $a $b]
                }
            }
        }
    }
    return $pairs
}

proc rectifier::node_vector {node} {
    return [expr {$node eq "VSS" ? "0" : "v($node)"}]
}

# One deck: candidate, detector split and filter, at one corner, with one
# envelope. Figures are printed as "figure NAME VALUE".
proc rectifier::deck {candidate split corner_name kind vpk} {
    variable candidates
    variable splits
    variable filter
    variable carrier_hz
    variable clamp_v
    variable settle_us
    variable window_us
    variable step_ns
    variable fall_level_v

    if {![dict exists $candidates $candidate]} {
        error "no candidate '$candidate' (known: [join [dict keys $candidates] {, }])"
    }
    if {![dict exists $splits $split]} {
        error "no split '$split' (known: [join [dict keys $splits] {, }])"
    }
    set corner [corner $corner_name]
    set detector [dict get $splits $split]
    set period [expr {1.0 / $carrier_hz}]

    set text "* Rectifier study: $candidate, $split split, $kind at vpk $vpk V, $corner_name\n"
    append text ".lib cornerMOShv.lib mos_[dict get $corner process]\n"
    append text ".lib cornerRES.lib res_[dict get $corner res]\n"
    append text ".lib cornerCAP.lib cap_[dict get $corner cap]\n"
    append text ".lib cornerHBT.lib hbt_[dict get $corner hbt]\n"
    append text ".temp [dict get $corner temp]\n\n"

    # Bench sources
    append text "VDD VDD 0 dc=[dict get $corner vdd]\n"
    append text "VSS VSS 0 dc=0\n"
    append text "VENV ENV 0 pwl([join [envelope $kind $vpk] { }])\n"
    append text "BANT ANT 0 V = max(v(ENV) * sin(2 * pi * $carrier_hz * time), $clamp_v)\n\n"

    # Candidate
    dict for {device values} [dict get $candidates $candidate devices] {
        append text "$device [join [dict get $values nodes] { }] [dict get $values model] [dict get $values params]\n"
    }
    if {[dict exists $candidates $candidate meter]} {
        lassign [dict get $candidates $candidate meter] meter plus minus
        append text "$meter $plus $minus dc=0\n"
    }
    append text "\n"

    # Detector and ripple filter
    append text [resistor_lines RD DET VSS [dict get $detector ohm]]
    append text [capacitor_lines CD DET [dict get $detector farad]]
    append text [resistor_lines RF DET TRIG [dict get $filter ohm]]
    append text [capacitor_lines CF TRIG [dict get $filter farad]]

    # Measurements
    set start [expr {$settle_us * 1e-6}]
    set width [expr {$window_us * 1e-6}]
    switch -- $kind {
        carrier - residue {
            set stop [expr {$start + $width}]
        }
        pause - slow_pause {
            set stop [expr {$start + 28 * $period + 3e-6}]
        }
    }
    append text "\n.control\nset num_threads=1\n"
    append text "tran [expr {$step_ns * 1e-9}] $stop 0 [expr {$step_ns * 1e-9}]\n"

    set index 0
    foreach pair [terminal_pairs $candidate] {
        lassign $pair a b
        incr index
        append text "let stress$index = vecmax(abs([node_vector $a] - [node_vector $b]))\n"
        append text "echo figure vmax_${a}_$b \$&stress$index\n"
    }

    switch -- $kind {
        carrier - residue {
            set early [expr {$start - $width}]
            append text "meas tran trig_mean avg v(TRIG) from=$start to=$stop\n"
            append text "meas tran trig_early avg v(TRIG) from=$early to=$start\n"
            append text "meas tran trig_min min v(TRIG) from=$start to=$stop\n"
            append text "meas tran trig_max max v(TRIG) from=$start to=$stop\n"
            append text "meas tran det_max max v(DET) from=$start to=$stop\n"
            append text "meas tran i_vdd avg i(VDD) from=$start to=$stop\n"
            set names {trig_mean trig_early trig_min trig_max det_max i_vdd}
            if {[dict exists $candidates $candidate meter]} {
                append text "meas tran i_bias avg i([lindex [dict get $candidates $candidate meter] 0]) from=$start to=$stop\n"
                lappend names i_bias
            }
        }
        pause {
            append text "meas tran trig_mean avg v(TRIG) from=[expr {$start - $width}] to=$start\n"
            append text "meas tran t_level when v(TRIG)=$fall_level_v fall=1 from=$start\n"
            append text "let fall_us = (t_level - $start) * 1e6\n"
            set names {trig_mean fall_us}
        }
        slow_pause {
            append text "meas tran trig_pause_min min v(TRIG) from=$start to=$stop\n"
            set names {trig_pause_min}
        }
    }
    foreach name $names {
        append text "echo figure $name \$&$name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Name of one run, which is also its deck's and log's stem
proc rectifier::run_name {candidate split corner kind vpk} {
    return [join [list $candidate $split $corner $kind [string map {. p} $vpk]] _]
}

# Every run of the study, as name and dict. The second and third stages
# depend on the choices, which are made from the first stages' figures.
proc rectifier::stage_runs {stage choice} {
    variable candidates
    variable splits
    variable study_corners
    variable vpk_low
    variable vpk_high
    variable fall_corner
    set crossings [dict keys $crossing_corners::corners]
    set runs {}
    switch -- $stage {
        candidates {
            foreach candidate [dict keys $candidates] {
                foreach corner [concat $study_corners $crossings] {
                    foreach vpk [list $vpk_low $vpk_high] {
                        lappend runs [list $candidate paper $corner carrier $vpk]
                    }
                    lappend runs [list $candidate paper $corner slow_pause $vpk_high]
                }
            }
        }
        splits {
            set candidate [dict get $choice candidate]
            foreach split [dict keys $splits] {
                foreach corner $study_corners {
                    lappend runs [list $candidate $split $corner carrier $vpk_low]
                }
                lappend runs [list $candidate $split $fall_corner pause $vpk_high]
            }
        }
        chosen {
            set candidate [dict get $choice candidate]
            set split [dict get $choice split]
            foreach corner [dict keys [corners]] {
                foreach vpk [list $vpk_low $vpk_high] {
                    lappend runs [list $candidate $split $corner carrier $vpk]
                    lappend runs [list $candidate $split $corner slow_pause $vpk]
                }
                lappend runs [list $candidate $split $corner residue $vpk_low]
            }
        }
        default {
            error "no stage '$stage'"
        }
    }
    set result [dict create]
    foreach run $runs {
        dict set result [run_name {*}$run] $run
    }
    return $result
}

# Writes every deck of runs into folder and runs ngspice on them, jobs at
# a time. Every log must end with its figures.
proc rectifier::simulate {folder runs} {
    variable jobs
    file mkdir $folder
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "kit .spiceinit missing: $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    set list_path [file join $folder decks.txt]
    set channel [open $list_path w]
    dict for {name run} $runs {
        set deck [open [file join $folder $name.cir] w]
        puts -nonewline $deck [deck {*}$run]
        close $deck
        puts $channel $name
    }
    close $channel

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {
        exec xargs -P $jobs -I @ sh -c {ngspice -b @.cir > @.log 2>&1} < decks.txt
    } message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
}

# Figures of one log. ngspice lines that report an error void the run.
proc rectifier::read_log {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set text [config_file::read_text $path]
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|measurement .* failed} $line]} {
            error "$path: [string trim $line]"
        }
        if {[regexp {^figure (\S+)\s*(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "$path: figure $name is '$value', not a number"
            }
            if {[dict exists $figures $name]} {
                error "$path: figure $name printed twice"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figure"
    }
    return $figures
}

# Figures of every run of a stage, with the settling check
proc rectifier::results {folder runs} {
    variable settled_v
    set result [dict create]
    dict for {name run} $runs {
        set figures [read_log [file join $folder $name.log]]
        lassign $run candidate split corner kind vpk
        switch -- $kind {
            carrier - residue { set needed {trig_mean trig_early trig_min trig_max det_max i_vdd} }
            pause             { set needed {trig_mean fall_us} }
            slow_pause        { set needed {trig_pause_min} }
        }
        if {$kind in {carrier residue} && [dict exists $rectifier::candidates $candidate meter]} {
            lappend needed i_bias
        }
        foreach key $needed {
            if {![dict exists $figures $key]} {
                error "$name: no figure $key"
            }
        }
        set stress {}
        set expected [lmap pair [terminal_pairs $candidate] {join $pair _}]
        foreach key [dict keys $figures vmax_*] {
            if {[string range $key 5 end] ni $expected} {
                error "$name: stress figure $key is of no terminal pair of $candidate"
            }
        }
        foreach pair $expected {
            if {![dict exists $figures vmax_$pair]} {
                error "$name: no stress figure vmax_$pair"
            }
            lappend stress [dict create vmax_v [dict get $figures vmax_$pair] pair [string map {_ -} $pair]]
        }
        lassign [greatest $stress vmax_v] value worst
        dict set figures vmax_v $value
        dict set figures vmax_pair [dict get $worst pair]

        # ngspice gives a source's current as flowing into its positive
        # node, so the rail delivers -i(VDD). The meter sits from G to the
        # sink, so its current is the bias current as printed.
        if {[dict exists $figures i_vdd]} {
            dict set figures i_vdd_ua [expr {0.0 - 1e6 * [dict get $figures i_vdd]}]
        }
        if {[dict exists $figures i_bias]} {
            dict set figures i_bias_ua [expr {1e6 * [dict get $figures i_bias]}]
        }
        if {$kind in {carrier residue}} {
            set drift [expr {abs([dict get $figures trig_mean] - [dict get $figures trig_early])}]
            if {$drift > $settled_v} {
                error "$name: not settled, the trigger input moved [format %.1f [expr {$drift * 1e3}]] mV between the last two windows"
            }
        }
        dict set result $name [dict merge [dict create candidate $candidate split $split \
                                               corner $corner kind $kind vpk $vpk] $figures]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------------

# Rows of results that match every key and value given
proc rectifier::select {results args} {
    set rows {}
    dict for {name row} $results {
        set keep 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend rows $row
        }
    }
    return $rows
}

# Least (sign -1) or greatest (sign 1) value of key over rows, with the row
# that holds it
proc rectifier::extreme {rows key sign} {
    if {[llength $rows] == 0} {
        error "no row to take the [expr {$sign > 0 ? "greatest" : "least"}] $key of"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {$sign * [dict get $row $key] > $sign * [dict get $best $key]} {
            set best $row
        }
    }
    return [list [dict get $best $key] $best]
}

proc rectifier::least {rows key} {
    return [extreme $rows $key -1]
}

proc rectifier::greatest {rows key} {
    return [extreme $rows $key 1]
}

# Largest voltage that the stress rows allow between two terminals of a
# device at a corner: 3.3 V on a rail of 3.3 V or less, the rail above it
proc rectifier::stress_limit {corner} {
    set vdd [dict get [corner $corner] vdd]
    return [expr {$vdd <= 3.3 ? 3.3 : $vdd}]
}

# Candidates whose every run keeps within the stress limit of its corner
proc rectifier::within_stress {results candidate} {
    foreach row [select $results candidate $candidate] {
        if {[dict get $row vmax_v] > [stress_limit [dict get $row corner]]} {
            return 0
        }
    }
    return 1
}

# Name of the group of rows whose lowest trigger-input level at the low
# input peak is highest, of groups given as name and select pairs; empty
# when no group is given
proc rectifier::highest_level {results groups} {
    variable vpk_low
    set best ""
    set best_level ""
    foreach {name match} $groups {
        set level [lindex [least [select $results {*}$match kind carrier vpk $vpk_low] trig_min] 0]
        if {$best eq "" || $level > $best_level} {
            set best $name
            set best_level $level
        }
    }
    return $best
}

# The candidate within the stress limits whose lowest level, over every
# corner of the first stage, is highest
proc rectifier::choose_candidate {results} {
    variable candidates
    set groups {}
    foreach candidate [dict keys $candidates] {
        if {[within_stress $results $candidate]} {
            lappend groups $candidate [list candidate $candidate]
        }
    }
    set best [highest_level $results $groups]
    if {$best eq ""} {
        error "no candidate keeps within the stress limits"
    }
    return $best
}

# The split with the highest lowest level among those whose trigger input
# falls to the level in time; none in time is an error
proc rectifier::choose_split {results candidate} {
    variable splits
    variable fall_limit_us
    set groups {}
    foreach split [dict keys $splits] {
        set fall [lindex [greatest [select $results candidate $candidate split $split kind pause] fall_us] 0]
        if {$fall <= $fall_limit_us} {
            lappend groups $split [list candidate $candidate split $split]
        }
    }
    set best [highest_level $results $groups]
    if {$best eq ""} {
        error "no split of $candidate brings the trigger input down within $fall_limit_us us"
    }
    return $best
}

# Window figures of the chosen design, with the corner that sets each
proc rectifier::window {results} {
    variable vpk_low
    variable vpk_high
    lassign [least [select $results kind carrier vpk $vpk_low] trig_min] carrier carrier_row
    lassign [greatest [select $results kind slow_pause] trig_pause_min] residue residue_row
    set ripples {}
    foreach row [select $results kind carrier vpk $vpk_high] {
        dict set row ripple [expr {[dict get $row trig_max] - [dict get $row trig_min]}]
        lappend ripples $row
    }
    lassign [greatest $ripples ripple] ripple ripple_row
    set levels [dict create]
    foreach row [select $results kind carrier vpk $vpk_low] {
        dict set levels [dict get $row corner] [dict get $row trig_min]
    }
    return [dict create \
        carrier_v $levels \
        carrier_min_v [list $carrier [dict get $carrier_row corner]] \
        residue_max_v [list $residue [dict get $residue_row corner] [dict get $residue_row vpk]] \
        ripple_max_v  [list $ripple [dict get $ripple_row corner]]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc rectifier::banner {name} {
    set rule "# [string repeat = 78]"
    return "$rule\n# $name   Generated by sizing/rectifier.tcl; do not edit\n$rule\n"
}

# Commit of the run, and whether a file that the study reads differs from it
proc rectifier::git_state {} {
    variable root
    variable limits_file
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "no git commit"
    }
    set inputs [list sizing/rectifier.tcl sizing/kit_fit.tcl sizing/rppd.tcl sizing/mim.tcl \
                    cells/crossing_corners.tcl cells/config_file.tcl cells/cell_list.tcl $limits_file]
    if {[catch {exec git -C $root status --porcelain -- {*}$inputs} changes] || $changes ne ""} {
        append commit " with uncommitted changes to the study's inputs"
    }
    return $commit
}

# One line per run, in the order given
proc rectifier::table_text {results choice} {
    variable candidates
    variable splits
    set text [banner rectifier.txt]
    append text "#\n# Run: [run_words] at [git_state].\n#\n"
    append text "# Volts at the trigger input (TRIG) unless named. vmax_v is the largest\n"
    append text "# voltage between two terminals of one rectifier device over the run.\n"
    append text "# i_vdd_ua is the mean VDD current, i_bias_ua the bias branch's mean\n"
    append text "# current (drawn from DET), both positive into the block.\n#\n"
    foreach candidate [dict keys $candidates] {
        append text "# candidate $candidate: [dict get $candidates $candidate about]\n"
    }
    foreach split [dict keys $splits] {
        set values [dict get $splits $split]
        append text "# split $split: detector [format %g [expr {[dict get $values ohm] / 1e3}]] kOhm, [format %g [expr {[dict get $values farad] * 1e12}]] pF\n"
    }
    append text "# chosen: candidate [dict get $choice candidate], split [dict get $choice split]\n\n"

    variable columns
    set format "%-10s %-5s %-14s %-10s %4s %9s %9s %9s %9s %9s %9s %9s %-9s %9s %9s"
    append text [format $format {*}$columns] \n
    dict for {name row} $results {
        set cells {}
        foreach key {trig_mean trig_min trig_max det_max trig_pause_min fall_us vmax_v} {
            lappend cells [expr {[dict exists $row $key] ? [format %.4f [dict get $row $key]] : "-"}]
        }
        lappend cells [dict get $row vmax_pair]
        foreach key {i_vdd_ua i_bias_ua} {
            lappend cells [expr {[dict exists $row $key] ? [format %.4f [dict get $row $key]] : "-"}]
        }
        append text [format $format [dict get $row candidate] [dict get $row split] \
                         [dict get $row corner] [dict get $row kind] [dict get $row vpk] {*}$cells] \n
    }
    return $text
}

proc rectifier::window_text {window choice} {
    set text [banner window.txt]
    append text "#\n# Run: [run_words] at [git_state], candidate\n"
    append text "# [dict get $choice candidate] with the [dict get $choice split] split.\n#\n"
    lassign [dict get $window carrier_min_v] value corner
    append text "# carrier_min_v: lowest trigger-input level at vpk 1.5 V, at $corner.\n"
    lassign [dict get $window residue_max_v] value corner vpk
    append text "# residue_max_v: highest of the lowest trigger-input levels during the\n"
    append text "# slow pause, at $corner and vpk $vpk V.\n"
    lassign [dict get $window ripple_max_v] value corner
    append text "# ripple_max_v: largest peak-to-peak trigger-input ripple at vpk 3.3 V,\n"
    append text "# at $corner.\n"
    append text "# carrier_v: lowest trigger-input level at vpk 1.5 V at each corner, which\n"
    append text "# the trigger's V_IH at that corner is held below.\n\n"
    foreach key {carrier_min_v residue_max_v ripple_max_v} {
        append text [format "%-14s %.4f" $key [lindex [dict get $window $key] 0]] \n
    }
    dict for {corner value} [dict get $window carrier_v] {
        append text [format "%-14s %-14s %.4f" carrier_v $corner $value] \n
    }
    return $text
}

# Reads a table written by table_text as a list of row dicts. A figure that
# was not measured reads "-" and is left out of its row.
proc rectifier::read_table {path} {
    variable columns
    if {![file readable $path]} {
        error "rectifier table missing: $path"
    }
    return [table_file::rows [config_file::read_text $path] $path $columns \
                {candidate split corner kind vmax_pair} \
                {trig_mean trig_min trig_max det_max pause_min fall_us i_vdd_ua i_bias_ua}]
}

# Command that made the figures. A table read back from an earlier run
# folder says so, because the logs may be older than the commit named.
proc rectifier::run_words {} {
    variable from_folder
    if {$from_folder ne ""} {
        return "tclsh sizing/rectifier.tcl -from $from_folder (logs of an earlier run)"
    }
    return "tclsh sizing/rectifier.tcl"
}

proc rectifier::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc rectifier::main {argv} {
    variable root
    variable jobs
    variable table_name
    variable window_name

    set work ""
    set from ""
    set table [file join $root $table_name]
    set window_path [file join $root $window_name]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -jobs   { set argv [lassign $argv jobs] }
            -work   { set argv [lassign $argv work] }
            -from   { set argv [lassign $argv from] }
            -table  { set argv [lassign $argv table] }
            -window { set argv [lassign $argv window_path] }
            default {
                error "usage: tclsh sizing/rectifier.tcl ?-jobs N? ?-work DIR? ?-table FILE? ?-window FILE? ?-from DIR?"
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, not '$jobs'"
    }
    if {$from ne ""} {
        set folder [file normalize $from]
        set rectifier::from_folder $folder
    } else {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        if {$work eq ""} {
            set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
            set work [file join $base rectifier_[pid]]
        }
        set folder [file normalize $work]
        if {[string first $root/ $folder/] == 0} {
            error "run folder $folder lies inside the source tree"
        }
    }

    set results [dict create]
    set choice [dict create]
    foreach stage {candidates splits chosen} {
        set runs [stage_runs $stage $choice]

        # A deck that an earlier stage ran (the chosen split at the study
        # corners) is read again, not simulated again
        set fresh [dict filter $runs script {name run} {expr {![dict exists $results $name]}}]
        if {$from eq ""} {
            puts "rectifier: $stage, [dict size $fresh] runs"
            simulate $folder $fresh
        }
        set stage_results [results $folder $runs]
        set results [dict merge $results $stage_results]
        switch -- $stage {
            candidates { dict set choice candidate [choose_candidate $stage_results] }
            splits     { dict set choice split [choose_split $stage_results [dict get $choice candidate]] }
        }
    }

    set chosen [select $results candidate [dict get $choice candidate] split [dict get $choice split]]
    set chosen_results [dict create]
    foreach row $chosen {
        dict set chosen_results [run_name {*}[lmap key {candidate split corner kind vpk} {dict get $row $key}]] $row
    }
    write_text $table [table_text $results $choice]
    write_text $window_path [window_text [window $chosen_results] $choice]
    puts "rectifier: wrote $table and $window_path from $folder"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rectifier::main $argv} message]} {
        puts stderr "rectifier: $message"
        exit 1
    }
}
