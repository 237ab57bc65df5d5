#!/usr/bin/env tclsh
# ==============================================================================
# signoff_config.tcl   Write the primitive library's sign-off configuration
# ==============================================================================
#
# Usage: tclsh cells/signoff_config.tcl ?-check? ?-cells FILE? ?-out FILE?
# Writes signoff/primitives.toml from cells/primitives.tcl, the Pelgrom
# limits of sizing/pelgrom.tcl, the symmetry limits of
# cells/benches/symmetry.tcl and cells/benches/npn_symmetry.tcl, the
# on-resistance limits of sizing/ron.tcl, the hand values of sizing/dvbe.tcl,
# sizing/rppd.tcl and sizing/mim.tcl and the corners of the limits files.
# With -check it writes nothing and fails when the file differs from what it
# would write.

source [file join [file dirname [info script]] .. sizing pelgrom.tcl]
source [file join [file dirname [info script]] benches symmetry.tcl]
source [file join [file dirname [info script]] benches npn_symmetry.tcl]
source [file join [file dirname [info script]] .. sizing ron.tcl]
source [file join [file dirname [info script]] .. sizing dvbe.tcl]
source [file join [file dirname [info script]] .. sizing rppd.tcl]
source [file join [file dirname [info script]] .. sizing mim.tcl]

namespace eval signoff_config {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Mismatch samples of every row under mismatch
    variable samples 40

    # Corners of every row: those of signoff/primitives.limits.toml, and
    # these, each written with the values of the limits file named with it
    variable locked_limits signoff/primitives.limits.toml
    variable added_corners {
        ff_leak signoff/demod.limits.toml
    }

    # Off current of a stack within this much of the same devices without
    # dummies, at the typical corner and the leakage corner
    variable ioff_max_pct 10
    variable ioff_corners {tt ff_leak}

    # Stacks whose off-current row runs at ff_leak only. Magic's extraction
    # gives the shorted dummy at the D end the whole D node's area on top of
    # the shares of its terminals, 1.874 um2 of drain junction where 1.520 um2
    # is drawn. At tt, where junction leakage is a large part of 50 fA, that
    # reads +22.6 % against +7.9 % with the drawn areas (design review,
    # finding 48).
    variable ioff_hot_only {
        stack_hvn_w2_l0p45_s2 "at tt Magic's extraction counts the D-end dummy's drain junction twice (1.874 um2 for 1.520 um2 drawn), which reads +22.6 % against +7.9 % with the drawn areas; ff_leak, where channel leakage dominates, is held"
    }

    # Limits of the npn13G2 pair and rppd string rows
    variable dvbe_max_pct     3
    variable slope_max_pct    3
    variable dvbe_nf_max_pct  1
    variable slope_nf_max_pct 2
    variable dvbe_abs_mv      0.1
    variable r_max_pct     2
    variable tap_max_pct   0.5
    variable c_max_pct     1
    variable ratio_max_pct 0.5

    # Two-device MIM arrays: larger over smaller wiring capacitance of the
    # top plates to BOT, and the coupling of the two top plates, held at
    # the 12.15 fF that the one-row array of commit 361442d extracted to
    variable cwire_max     1.05
    variable couple_max_ff 12.15

    # The demodulator's two arrays share the 36,000 um2 MIM budget of the
    # plan's section 13 in proportion to their 30 pF and 6 pF
    variable mim_budget {cap_30p_r3 30000 cap_6p 6000}

    # Rows out of reach, each with the records of its three attempts. They
    # gate like any other row and stand in signoff/pending with their best
    # figures.
    variable out_of_reach {
        dvbe_85_1x8_nx1_cc {doc/out_of_reach/npn_1x8_nx2_cc.md doc/out_of_reach/npn_1x8_nx4_cc.md doc/out_of_reach/npn_1x24_nx1_cc.md}
        slope_1x8_nx1_cc   {doc/out_of_reach/npn_1x8_nx2_cc.md doc/out_of_reach/npn_1x8_nx4_cc.md doc/out_of_reach/npn_1x24_nx1_cc.md}
    }

    # Planted faults, each a patch of tests/faults/ and the item it must fail,
    # or the own check that must fail and the words it must print
    variable faults {
        rppd_spacing_cut     {patch tests/faults/rppd_spacing_cut.patch build make fails drc}
        ring_segment_deleted {patch tests/faults/ring_segment_deleted.patch build make command "make layout-check" says "open ring"}
    }
}

# ------------------------------------------------------------------------------
# Cell list
# ------------------------------------------------------------------------------

proc signoff_config::calls {path} {
    set found [cell_list::read $path]
    if {[llength $found] == 0} {
        error "no cell in $path"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Name and values of each added corner, read from its limits file
proc signoff_config::added {} {
    variable root
    variable locked_limits
    variable added_corners
    set locked [dict keys [kit_fit::read_corners [file join $root $locked_limits]]]
    set result {}
    dict for {name source} $added_corners {
        if {$name in $locked} {
            error "corner $name is already in $locked_limits"
        }
        set found [kit_fit::read_corners [file join $root $source]]
        if {![dict exists $found $name]} {
            error "$source has no corner $name"
        }
        lappend result $name [dict get $found $name]
    }
    return $result
}

# Every corner that the rows run at, the locked ones first
proc signoff_config::corners {} {
    variable root
    variable locked_limits
    concat [dict keys [kit_fit::read_corners [file join $root $locked_limits]]] \
        [dict keys [added]]
}

proc signoff_config::corner_rows {} {
    variable locked_limits
    set out "\n[rule "Corners added to those of $locked_limits"]"
    dict for {name values} [added] {
        append out [entry corner $values]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Configuration text
# ------------------------------------------------------------------------------

proc signoff_config::rule {title} {
    set line "# [string repeat - 78]"
    return "$line\n# $title\n$line\n"
}

proc signoff_config::text {calls} {
    set banner "# [string repeat = 78]"
    set out "$banner\n# primitives.toml   Sign-off of the primitive library cells\n$banner\n"
    append out "#\n# Generated by cells/signoff_config.tcl from cells/primitives.tcl; edit those.\n\n"
    append out "include = \"signoff/primitives.limits.toml\"\n"
    append out [corner_rows]

    append out "\n\[library\]\ncells = \[\n"
    foreach {kind name params} $calls {
        append out "    \"$name\",\n"
    }
    append out "\]\n"
    append out "layout    = \"build/gds/{cell}.gds\"\n"
    append out "schematic = \"build/spice/{cell}.spice\"\n"

    set cells {pair {} mirror {} stack {} npn_pair {} res_string {} cap_array {}}
    foreach {kind name params} $calls {
        if {[dict exists $cells $kind]} {
            dict lappend cells $kind $name $params
        }
    }
    append out [pair_rows [dict get $cells pair]]
    append out [mirror_rows [dict get $cells mirror]]
    append out [stack_rows [dict get $cells stack]]
    append out [npn_rows [dict get $cells npn_pair]]
    append out [res_rows [dict get $cells res_string]]
    append out [cap_rows [dict get $cells cap_array]]
    append out [fault_rows]
    return $out
}

# One TOML table entry, keys aligned on the longest. Values of the keys
# samples, min, max, vdd and temp are numbers, out_of_reach and corners
# arrays of strings and every other value a string.
proc signoff_config::entry {table fields} {
    set width 0
    foreach {key value} $fields {
        set width [expr {max($width, [string length $key])}]
    }
    set out "\n\[\[$table\]\]\n"
    foreach {key value} $fields {
        if {$key eq "out_of_reach"} {
            set items [lmap item $value {string cat "    \"" $item "\""}]
            set value "\[\n[join $items ,\n],\n\]"
        } elseif {$key eq "corners"} {
            set items [lmap item $value {string cat "\"" $item "\""}]
            set value "\[[join $items {, }]\]"
        } elseif {$key ni {samples min max vdd temp}} {
            set value "\"$value\""
        }
        append out [format "%-*s = %s\n" $width $key $value]
    }
    return $out
}

# The bench entry of one cell, run by a script of cells/benches
proc signoff_config::bench_entry {row script cell args} {
    return [entry bench [list name $row command "tclsh cells/benches/$script $cell" cell $cell {*}$args]]
}

# A spec entry, with its attempts' records when the row is listed out of
# reach
proc signoff_config::spec_entry {fields} {
    variable out_of_reach
    set row [dict get $fields name]
    if {[dict exists $out_of_reach $row]} {
        lappend fields out_of_reach [dict get $out_of_reach $row]
    }
    return [entry spec $fields]
}

# Ratio error sigma against the Pelgrom value, and its mean over the same
# samples within three standard errors of a mean at the sigma limit
proc signoff_config::mirror_rows {mirrors} {
    variable samples
    set out ""
    if {[llength $mirrors] == 0} {
        return $out
    }
    append out "\n" [rule "Mirror ratio under mismatch"] "\n"
    append out "# Row names are ratio_ and ratio_mean_ and the cell name without mirror_,\n"
    append out "# which sizing/offset_check.tcl relies on. Each sigma max is\n"
    append out "# $pelgrom::limit_factor times the hand sigma of sizing/pelgrom.tcl, rounded up to 0.01 %.\n"
    foreach {name params} $mirrors {
        set row [cell_list::ratio_row $name]
        append out [bench_entry $row mirror.tcl $name]
    }
    foreach {name params} $mirrors {
        set row [cell_list::ratio_row $name]
        set sigma [pelgrom::ratio_sigma_pct $params]
        set bound [pelgrom::mean_limit_pct $sigma $samples]
        append out [entry spec [list name $row figure $row.ratio_error_pct samples $samples \
            statistic sigma max [pelgrom::limit_pct $sigma] unit % \
            about "current ratio error sigma of $name, Pelgrom estimate [format %.2f $sigma] %" \
            cell $name]]
        append out [entry spec [list name [cell_list::ratio_mean_row $name] \
            figure $row.ratio_error_pct samples $samples statistic mean \
            min -$bound max $bound unit % about "mean current ratio error of $name" cell $name]]
    }
    return $out
}

proc signoff_config::pair_rows {pairs} {
    variable samples
    set out ""
    if {[llength $pairs] == 0} {
        return $out
    }

    append out "\n" [rule "Pair offset under mismatch"] "\n"
    append out "# Row names are offset_ and the cell name without pair_, which\n"
    append out "# sizing/offset_check.tcl relies on. Each max is $pelgrom::limit_factor times the\n"
    append out "# hand sigma of sizing/pelgrom.tcl, rounded up to 0.01 mV.\n"
    foreach {name params} $pairs {
        set row [cell_list::offset_row $name]
        append out [bench_entry $row offset.tcl $name]
    }
    foreach {name params} $pairs {
        set row [cell_list::offset_row $name]
        set sigma [pelgrom::sigma_mv $params]
        append out [entry spec [list name $row figure $row.vos_mv samples $samples \
            statistic sigma max [pelgrom::limit_mv $sigma] unit mV \
            about "input offset sigma of $name, Pelgrom estimate [format %.2f $sigma] mV" \
            cell $name]]
    }

    append out "\n" [rule "Pair wiring symmetry"] "\n"
    append out "# Ratios are the larger over the smaller extracted wiring capacitance of\n"
    append out "# the two drains and of the two gates; ccross is the difference of the two\n"
    append out "# drain-to-other-gate couplings.\n"
    foreach {name params} $pairs {
        append out [bench_entry symmetry_[cell_list::suffix $name pair_] symmetry.tcl $name \
            no_corners "reads the extracted wiring capacitors, which no corner changes"]
    }
    foreach {name params} $pairs {
        set suffix [cell_list::suffix $name pair_]
        foreach {row figure limit unit about} [list \
                cdrain cdrain_ratio $symmetry::cdrain_max "" \
                    "larger over smaller wiring capacitance of DA and DB" \
                cgate cgate_ratio $symmetry::cgate_max "" \
                    "larger over smaller wiring capacitance of GA and GB" \
                ccross ccross_ff $symmetry::ccross_max_ff fF \
                    "difference of the DB-GA and DA-GB coupling"] {
            set fields [list name ${row}_$suffix figure symmetry_$suffix.$figure max $limit]
            if {$unit ne ""} {
                lappend fields unit $unit
            }
            append out [entry spec [concat $fields [list about "$about of $name" cell $name]]]
        }
    }
    return $out
}

proc signoff_config::stack_rows {stacks} {
    set out ""
    if {[llength $stacks] == 0} {
        return $out
    }
    variable ioff_max_pct
    variable ioff_corners
    variable ioff_hot_only
    set table [kit_fit::read_table [file join $ron::root $kit_fit::table_name]]
    set corners [corners]
    foreach corner $ioff_corners {
        if {$corner ni $corners} {
            error "off-current corner $corner is not a corner of the rows"
        }
    }

    append out "\n" [rule "Stacked switch on-resistance"] "\n"
    append out "# Row names are ron_ and the cell name without stack_. Each max is\n"
    append out "# $ron::limit_factor times the hand value of sizing/ron.tcl at its largest corner,\n"
    append out "# rounded up to three significant digits.\n"
    foreach {name params} $stacks {
        set row ron_[cell_list::suffix $name stack_]
        append out [bench_entry $row ron.tcl $name]
    }
    foreach {name params} $stacks {
        set row ron_[cell_list::suffix $name stack_]
        lassign [ron::proposal $params $table $corners] values largest limit
        append out [entry spec [list name $row figure $row.ron_ohm max $limit unit Ohm \
            about "on-resistance of $name, hand value [format %.4g [dict get $values $largest]] Ohm at $largest" \
            cell $name]]
    }

    append out "\n" [rule "Stacked switch off current"] "\n"
    append out "# Row names are ioff_ and the cell name without stack_. The bench compares\n"
    append out "# the extracted stack's off current with that of the same kit devices\n"
    append out "# written from the dict without dummies.\n"
    foreach {name params} $stacks {
        append out [bench_entry ioff_[cell_list::suffix $name stack_] ioff.tcl $name]
    }
    foreach {name params} $stacks {
        set row ioff_[cell_list::suffix $name stack_]
        set corners $ioff_corners
        set reason "leakage is largest at ff_leak (ff, 85 C) and tt is the typical case; the other corners are slower or colder and leak less"
        if {[dict exists $ioff_hot_only $name]} {
            set corners {ff_leak}
            set reason [dict get $ioff_hot_only $name]
        }
        append out [entry spec [list name $row figure $row.err_pct \
            min -$ioff_max_pct max $ioff_max_pct unit % \
            corners $corners reason $reason \
            about "off current of $name against its devices without dummies" cell $name]]
    }
    return $out
}

# Delta-V_BE against V_T ln(multiplier), and its slope over -40 to 85 C
# against (k/q) ln(multiplier), then both against NF(T) V_T ln(multiplier)
# with NF and TNF of the kit model. A pair of equal sides has a hand value
# of 0, so its row bounds the largest delta-V_BE itself, and its wiring
# symmetry is held as the MOS pair's is.
proc signoff_config::npn_rows {pairs} {
    variable dvbe_max_pct
    variable slope_max_pct
    variable dvbe_nf_max_pct
    variable slope_nf_max_pct
    variable dvbe_abs_mv
    set out ""
    if {[llength $pairs] == 0} {
        return $out
    }
    lassign [dvbe::kit_library] library section
    set model [dvbe::model_facts $library $section]

    append out "\n" [rule "npn13G2 pair delta-V_BE"] "\n"
    append out "# Row names are dvbe_, dvbe_TEMP_, slope_, dvbe_nf_TEMP_ and slope_nf_ and\n"
    append out "# the cell name without npn_. The bench runs -40, 27 and 85 C at every\n"
    append out "# corner, and reads NF and TNF from the corner's section of $dvbe::library.\n"
    foreach {name params} $pairs {
        set row dvbe_[cell_list::suffix $name npn_]
        append out [bench_entry $row dvbe.tcl $name]
    }
    foreach {name params} $pairs {
        set suffix [cell_list::suffix $name npn_]
        set multiplier [dict get $params multiplier]
        if {$multiplier == 1} {
            append out [entry spec [list name dvbe_$suffix figure dvbe_$suffix.dvbe_abs_mv \
                max $dvbe_abs_mv unit mV \
                about "delta-V_BE of $name at equal currents, hand value 0 mV" cell $name]]
            continue
        }
        foreach {celsius tag} $dvbe::temperatures {
            set hand [format %.1f [dvbe::hand_mv $multiplier $celsius]]
            append out [spec_entry [list name dvbe_${tag}_$suffix figure dvbe_$suffix.dvbe_err_${tag}_pct \
                max $dvbe_max_pct unit % \
                about "delta-V_BE of $name at $celsius C against V_T ln $multiplier, $hand mV" cell $name]]
        }
        set slope [format %.3f [dvbe::slope_mv_k $multiplier]]
        append out [spec_entry [list name slope_$suffix figure dvbe_$suffix.slope_err_pct \
            max $slope_max_pct unit % \
            about "delta-V_BE slope of $name against (k/q) ln $multiplier, $slope mV/K" cell $name]]
        foreach {celsius tag} $dvbe::temperatures {
            set hand [format %.2f [dvbe::model_mv $multiplier $celsius $model]]
            append out [spec_entry [list name dvbe_nf_${tag}_$suffix figure dvbe_$suffix.dvbe_nf_err_${tag}_pct \
                max $dvbe_nf_max_pct unit % \
                about "delta-V_BE of $name at $celsius C against NF(T) V_T ln $multiplier, $hand mV at $section" \
                cell $name]]
        }
        set slope [format %.4f [dvbe::model_slope_mv_k $multiplier $model]]
        append out [spec_entry [list name slope_nf_$suffix figure dvbe_$suffix.slope_nf_err_pct \
            max $slope_nf_max_pct unit % \
            about "delta-V_BE slope of $name against that of NF(T) V_T ln $multiplier, $slope mV/K at $section" \
            cell $name]]
    }

    set equal {}
    foreach {name params} $pairs {
        if {[dict get $params multiplier] == 1} {
            lappend equal $name
        }
    }
    if {[llength $equal] == 0} {
        return $out
    }
    append out "\n" [rule "npn13G2 pair wiring symmetry"] "\n"
    append out "# Ratios are the larger over the smaller extracted wiring capacitance of\n"
    append out "# the two collectors and of the two bases; ccb is the difference of the\n"
    append out "# two devices' own collector-to-base coupling.\n"
    foreach name $equal {
        append out [bench_entry symmetry_[cell_list::suffix $name npn_] npn_symmetry.tcl $name \
            no_corners "reads the extracted wiring capacitors, which no corner changes"]
    }
    foreach name $equal {
        set suffix [cell_list::suffix $name npn_]
        foreach {row figure limit unit about} [list \
                ccollector ccollector_ratio $npn_symmetry::ccollector_max "" \
                    "larger over smaller wiring capacitance of CA and CB" \
                cbase cbase_ratio $npn_symmetry::cbase_max "" \
                    "larger over smaller wiring capacitance of BA and BB" \
                ccb ccb_ff $npn_symmetry::ccb_max_ff fF \
                    "difference of the CA-BA and CB-BB coupling"] {
            set fields [list name ${row}_$suffix figure symmetry_$suffix.$figure max $limit]
            if {$unit ne ""} {
                lappend fields unit $unit
            }
            append out [entry spec [concat $fields [list about "$about of $name" cell $name]]]
        }
    }
    return $out
}

# Resistance against the hand value at the corner, and tap positions against
# k / fingers of the drop
proc signoff_config::res_rows {strings} {
    variable r_max_pct
    variable tap_max_pct
    set out ""
    if {[llength $strings] == 0} {
        return $out
    }

    append out "\n" [rule "rppd string resistance and taps"] "\n"
    append out "# Row names are r_ and taps_ and the cell name without res_. The hand\n"
    append out "# value of sizing/rppd.tcl follows the corner's resistor case and temperature.\n"
    foreach {name params} $strings {
        set row r_[cell_list::suffix $name res_]
        append out [bench_entry $row rstring.tcl $name]
    }
    set reference [rppd::reference_c]
    foreach {name params} $strings {
        set suffix [cell_list::suffix $name res_]
        set hand [format %.1f [rppd::hand_ohm $params typ 27 $reference]]
        append out [entry spec [list name r_$suffix figure r_$suffix.r_err_pct \
            max $r_max_pct unit % \
            about "resistance of $name against the process specification, $hand Ohm typical at 27 C" \
            cell $name]]
        if {[dict get $params fingers] > 1} {
            append out [entry spec [list name taps_$suffix figure r_$suffix.tap_err_pct \
                max $tap_max_pct unit % \
                about "largest tap offset of $name from k / [dict get $params fingers] of the drop" \
                cell $name]]
        }
    }
    return $out
}

# Capacitance against the hand value at the corner, the two devices' ratio
# against their unit counts, their wiring balance and coupling, and the
# area of the demodulator's arrays
proc signoff_config::cap_rows {arrays} {
    variable c_max_pct
    variable ratio_max_pct
    variable cwire_max
    variable couple_max_ff
    variable mim_budget
    set out ""
    if {[llength $arrays] == 0} {
        return $out
    }

    append out "\n" [rule "cap_cmim array capacitance"] "\n"
    append out "# Row names are c_, ratio_, cwire_, couple_ and area_ and the cell name\n"
    append out "# without cap_. The hand value of sizing/mim.tcl follows the corner's\n"
    append out "# capacitor case. cwire_ sums the capacitors of the extracted netlist and\n"
    append out "# couple_ is the AC current into the held top plate.\n"
    foreach {name params} $arrays {
        append out [bench_entry c_[cell_list::suffix $name cap_] mim.tcl $name]
    }
    foreach {name params} $arrays {
        set suffix [cell_list::suffix $name cap_]
        set hands [lmap value [mim::hand_pf $params typ] {format %.3f $value}]
        append out [entry spec [list name c_$suffix figure c_$suffix.c_err_pct \
            max $c_max_pct unit % \
            about "capacitance of $name against the process specification, [join $hands { and }] pF typical" \
            cell $name]]
        set counts [dict get $params multiplier]
        if {[llength $counts] == 2} {
            append out [entry spec [list name ratio_$suffix figure c_$suffix.ratio_err_pct \
                max $ratio_max_pct unit % \
                about "ratio of the two capacitances of $name against [join $counts :]" cell $name]]
            append out [entry spec [list name cwire_$suffix figure c_$suffix.cwire_ratio \
                max $cwire_max \
                about "larger over smaller wiring capacitance of TOPA and TOPB to BOT of $name" cell $name]]
            append out [entry spec [list name couple_$suffix figure c_$suffix.ccouple_ff \
                max $couple_max_ff unit fF \
                about "coupling of TOPA and TOPB of $name" cell $name]]
        }
        if {[dict exists $mim_budget $name]} {
            append out [entry spec [list name area_$suffix figure $name.area_um2 \
                max [dict get $mim_budget $name] unit um2 \
                about "area of $name, its share of the 36,000 um2 MIM budget" cell $name]]
        }
    }
    return $out
}

# The build step remakes the library, which rereads every file a patch touches
proc signoff_config::fault_rows {} {
    variable faults
    set out "\n[rule "Planted faults"]"
    dict for {name fields} $faults {
        append out [entry fault [concat [list name $name] $fields]]
    }
    return $out
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc signoff_config::main {argv} {
    variable root
    set check 0
    set cells [file join $root cells primitives.tcl]
    set target [file join $root signoff primitives.toml]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -check  { set check 1 }
            -cells  { set argv [lassign $argv cells] }
            -out    { set argv [lassign $argv target] }
            default { error "unknown option '$option'" }
        }
    }

    set wanted [text [calls $cells]]
    if {!$check} {
        set channel [open $target w]
        puts -nonewline $channel $wanted
        close $channel
        puts "signoff_config: wrote $target"
        return
    }
    if {![file readable $target]} {
        error "configuration missing: $target"
    }
    set channel [open $target r]
    set present [read $channel]
    close $channel
    if {$present ne $wanted} {
        error "$target differs from what cells/signoff_config.tcl writes; run it and commit the result"
    }
    puts "signoff_config: $target is up to date"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {signoff_config::main $argv} message]} {
        puts stderr "signoff_config: $message"
        exit 1
    }
}
