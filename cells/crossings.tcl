#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl   Shortest primitive benches at the crossing corners
# ==============================================================================
#
# Usage: tclsh cells/crossings.tcl ?-write-only? ?-config FILE? ?-cells FILE?
#        ?-pending FILE? ?-folder DIR? ?-doc FILE?
# Without -write-only it writes the crossing configuration, runs signoff sim
# once for each crossing and then writes the document from those runs. It
# exits 1 when a row misses at a crossing and the pending list has no row
# for it.

package require csv

source [file join [file dirname [file normalize [info script]]] cell_list.tcl]
source [file join [file dirname [file normalize [info script]]] config_file.tcl]
source [file join [file dirname [file normalize [info script]]] crossing_corners.tcl]

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable corners $crossing_corners::corners

    # Shortest bench script of each kind that is simulated
    variable scripts {
        pair       offset.tcl
        mirror     mirror.tcl
        stack      ron.tcl
        npn_pair   dvbe.tcl
        res_string rstring.tcl
        cap_array  mim.tcl
    }

    # Two ngspice runs at once, because the machine is shared
    variable jobs 2

    # Row verdicts that signoff sim prints
    variable verdicts {met missed {not measured}}
}

proc crossings::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Configuration and pending list
# ------------------------------------------------------------------------------

# Name of a configuration: its own name key, or else its file's
proc crossings::config_name {path tables} {
    set name [file rootname [file tail $path]]
    foreach {table fields} $tables {
        if {$table eq "" && [dict exists $fields name]} {
            set name [dict get $fields name]
        }
    }
    return $name
}

# Keys of the pending list, each with its reason
proc crossings::read_pending {path} {
    set result [dict create]
    set number 0
    foreach line [split [config_file::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: a row needs a key and a reason: '$line'"
        }
        dict set result $key $reason
    }
    return $result
}

# ------------------------------------------------------------------------------
# Benches and rows
# ------------------------------------------------------------------------------

# Shortest bench of every simulated cell of the cell list, in its order
proc crossings::benches {tables calls} {
    variable scripts
    set found [dict create]
    dict for {name fields} [config_file::entries $tables bench] {
        if {![dict exists $fields command]
                || ![regexp {^tclsh cells/benches/(\S+) (\S+)$} [dict get $fields command] -> script cell]} {
            continue
        }
        dict lappend found $cell $script $name
    }

    set result {}
    foreach {kind cell params} $calls {
        if {![dict exists $scripts $kind]} {
            continue
        }
        set wanted [dict get $scripts $kind]
        set names {}
        if {[dict exists $found $cell]} {
            foreach {script name} [dict get $found $cell] {
                if {$script eq $wanted} {
                    lappend names $name
                }
            }
        }
        if {[llength $names] != 1} {
            error "$cell has [llength $names] benches running $wanted, not one"
        }
        lappend result [lindex $names 0] $cell
    }
    if {[llength $result] == 0} {
        error "no simulated cell in the cell list"
    }
    return $result
}

# Rows read from the benches, each with its bench, limits and samples
proc crossings::rows {tables benches} {
    set result [dict create]
    dict for {name fields} [config_file::entries $tables spec] {
        if {![dict exists $fields figure]} {
            error "row $name has no figure"
        }
        set bench [lindex [split [dict get $fields figure] .] 0]
        if {![dict exists $benches $bench]} {
            continue
        }
        if {![dict exists $fields min] && ![dict exists $fields max]} {
            error "row $name has no limit"
        }
        dict set fields bench $bench
        dict set result $name $fields
    }
    return $result
}

# The row of a bench's own name, and for an npn pair of unequal sides the
# rows against V_T ln M at each temperature and the slope
proc crossings::lead_rows {bench} {
    set result [list $bench]
    if {[regexp {^dvbe_(.+)$} $bench -> suffix]} {
        lappend result dvbe_m40_$suffix dvbe_27_$suffix dvbe_85_$suffix slope_$suffix
    }
    return $result
}

# ------------------------------------------------------------------------------
# Crossing configuration
# ------------------------------------------------------------------------------

proc crossings::rule {title} {
    set line "# [string repeat - 78]"
    return "$line\n# $title\n$line\n"
}

# Crossings that the included configuration does not hold already; one it
# holds must have the same values
proc crossings::added {tables} {
    variable corners
    set present [config_file::entries $tables corner]
    set result {}
    dict for {name values} $corners {
        if {![dict exists $present $name]} {
            lappend result $name $values
            continue
        }
        set held [dict get $present $name]
        dict for {key value} $values {
            if {![dict exists $held $key] || [dict get $held $key] != $value} {
                error "corner $name is configured with other values than the crossing's"
            }
        }
    }
    return $result
}

proc crossings::config_text {included tables} {
    set banner "# [string repeat = 78]"
    set out "$banner\n# crossings.toml   Primitive library at the crossing corners\n$banner\n"
    append out "#\n# Generated by cells/crossings.tcl; edit that script.\n\n"
    append out "include = \"$included\"\n\n"
    append out [rule "Crossing corners"]
    foreach {name values} [added $tables] {
        append out [format "\n\[\[corner\]\]\n%-7s = \"%s\"\n" name $name]
        foreach key {process res cap hbt} {
            append out [format "%-7s = \"%s\"\n" $key [dict get $values $key]]
        }
        foreach key {vdd temp} {
            append out [format "%-7s = %s\n" $key [dict get $values $key]]
        }
    }
    return $out
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc crossings::git_commit {} {
    variable root
    set commit [exec git -C $root rev-parse HEAD]
    set changed [exec git -C $root status --porcelain --untracked-files=no]
    set changed [lsearch -all -inline -not -regexp [split $changed \n] {doc/crossings\.md$}]
    if {[llength $changed]} {
        error "uncommitted changes ([join $changed {, }]); commit them so the run names its commit"
    }
    return $commit
}

proc crossings::command {config benches corner folder} {
    variable jobs
    return [list signoff sim $config {*}[dict keys $benches] --corner $corner -j $jobs \
                --out [file join $folder $corner]]
}

# Runs signoff sim once for each crossing and keeps each log beside its run
# folder. A missed row exits 1, which the document shows; any other status
# fails.
proc crossings::run {config benches folder} {
    variable root
    variable corners
    set commit [git_commit]
    set ::env(PDK) ihp-sg13g2
    set record "commit $commit\n"
    cd $root
    foreach corner [dict keys $corners] {
        set words [command $config $benches $corner $folder]
        set log [file join $folder $corner.log]
        puts "crossings: $corner"
        set status [catch {exec {*}$words >& $log} message options]
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
                error "signoff sim failed at $corner (see $log): $message"
            }
        }
        append record "corner $corner $words\n"
    }
    write_text [file join $folder runs.txt] $record
}

# Commit and command of each crossing's run
proc crossings::read_runs {folder} {
    variable corners
    set path [file join $folder runs.txt]
    set commit ""
    set commands [dict create]
    foreach line [split [string trim [config_file::read_text $path]] \n] {
        if {[regexp {^commit ([0-9a-f]{40})$} $line -> commit]} {
            continue
        }
        if {![regexp {^corner (\S+) (signoff sim .*)$} $line -> corner words]} {
            error "$path: cannot read line '$line'"
        }
        dict set commands $corner $words
    }
    if {$commit eq ""} {
        error "$path names no commit"
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $commands $corner]} {
            error "$path has no run at $corner"
        }
    }
    return [list $commit $commands]
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

# Verdict of every row in one run's log, which must have ended
proc crossings::read_verdicts {path} {
    variable verdicts
    set text [config_file::read_text $path]
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "$path: the run did not end"
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^row (\S+), ([a-z ]+):} $line -> row verdict]} {
            continue
        }
        if {$verdict ni $verdicts} {
            error "$path: unknown verdict '$verdict' of row $row"
        }
        if {[dict exists $result $row]} {
            error "$path: row $row is judged twice"
        }
        dict set result $row $verdict
    }
    return $result
}

# Value of every row in one run's values.csv, checked against the corner,
# the netlist and the sample count of its row
proc crossings::read_values {path corner rows} {
    set lines [split [string trim [config_file::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unknown header '[lindex $lines 0]'"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: cannot read line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $rows $row]} {
            continue
        }
        if {![string is double -strict $value] || $value != $value} {
            error "$path: row $row has no number: '$value'"
        }
        if {$netlist ne "layout"} {
            error "$path: row $row was simulated on the $netlist netlist, not the extracted layout"
        }
        set fields [dict get $rows $row]
        if {[dict exists $fields samples]} {
            set wanted "$corner, [dict get $fields statistic] of [dict get $fields samples] samples"
        } else {
            set wanted $corner
        }
        if {$where ne $wanted} {
            error "$path: row $row was judged at '$where', not '$wanted'"
        }
        if {[dict exists $result $row]} {
            error "$path: row $row has two values"
        }
        dict set result $row $value
    }
    return $result
}

proc crossings::meets {fields value} {
    if {[dict exists $fields min] && $value < [dict get $fields min]} {
        return 0
    }
    if {[dict exists $fields max] && $value > [dict get $fields max]} {
        return 0
    }
    return 1
}

# Status and value of every row at every crossing. The limit test must give
# signoff's verdict, and a row that signoff could not measure has no value.
proc crossings::results {folder rows} {
    variable corners
    set result [dict create]
    foreach corner [dict keys $corners] {
        set verdicts [read_verdicts [file join $folder $corner.log]]
        set values [read_values [file join $folder $corner spec values.csv] $corner $rows]
        dict for {row fields} $rows {
            if {![dict exists $verdicts $row]} {
                error "the run at $corner gives no verdict for row $row"
            }
            set verdict [dict get $verdicts $row]
            if {$verdict eq "not measured"} {
                if {[dict exists $values $row]} {
                    error "row $row at $corner has a value but was not measured"
                }
                dict set result $row $corner [list "not measured" ""]
                continue
            }
            if {![dict exists $values $row]} {
                error "row $row at $corner is $verdict but has no value"
            }
            set value [dict get $values $row]
            set status [expr {[meets $fields $value] ? "met" : "missed"}]
            if {$status ne $verdict} {
                error "row $row at $corner reads $value, which is $status against its limits, but signoff judged it $verdict"
            }
            dict set result $row $corner [list $status $value]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc crossings::limit_text {fields} {
    set min [expr {[dict exists $fields min] ? [dict get $fields min] : ""}]
    set max [expr {[dict exists $fields max] ? [dict get $fields max] : ""}]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    }
    if {$min ne ""} {
        return "at least $min"
    }
    return "at most $max"
}

# Five significant digits, without an exponent from 1e5 up
proc crossings::number_text {value} {
    if {abs($value) >= 1e5} {
        return [format %.0f $value]
    }
    return [format %.5g $value]
}

proc crossings::cell_text {status value} {
    switch -- $status {
        met            { return [number_text $value] }
        missed         { return "[number_text $value] miss" }
        "not measured" { return "not measured" }
    }
    error "unknown status '$status'"
}

# Rows that miss or are not measured at one crossing or more
proc crossings::failing {results} {
    set result {}
    dict for {row corners} $results {
        dict for {corner pair} $corners {
            if {[lindex $pair 0] ne "met" && $row ni $result} {
                lappend result $row
            }
        }
    }
    return $result
}

proc crossings::unit_text {fields} {
    return [expr {[dict exists $fields unit] ? [dict get $fields unit] : ""}]
}

proc crossings::table_line {cells} {
    return "| [join $cells { | }] |\n"
}

proc crossings::doc_text {rows results benches commit commands listed} {
    variable corners
    set names [dict keys $corners]
    set failing [failing $results]
    set ruler [table_line [lrepeat [expr {[llength $names] + 3}] ---]]

    set out "# Primitives at the crossing corners\n\n"
    append out "Generated by cells/crossings.tcl (`make crossings`) from the runs named in section 4. "
    append out "Edit that script, not this file.\n\n"

    append out "## 1. Corners\n\n"
    append out "The shortest bench of every simulated parameter set of cells/primitives.tcl is run "
    append out "at the crossings below, where the specification's ranges of process, supply and "
    append out "temperature meet in ways that none of the signed-off corners combines. "
    append out "The last two set passives against transistors and take the supply and temperature "
    append out "of ff_fast and ss_slow, with the npn13G2 at the HBT extreme opposite to the MOS corner.\n\n"
    append out [table_line {corner MOS RES CAP HBT "VDD (V)" "T (C)"}]
    append out [table_line [lrepeat 7 ---]]
    dict for {name values} $corners {
        append out [table_line [list $name {*}[lmap key {process res cap hbt vdd temp} {dict get $values $key}]]]
    }
    append out "\n"
    append out "The rows with samples run their 40 mismatch samples at each crossing. "
    append out "The delta-V_BE bench sets its own temperatures (-40, 27 and 85 C) at every corner, "
    append out "so only the HBT case of a crossing reaches the npn13G2 rows.\n\n"

    append out "## 2. Figures\n\n"
    append out "The following table gives each set's figure from its shortest bench at every crossing, "
    append out "against the limit of its row in signoff/primitives.toml. "
    append out "A figure marked miss breaks that limit, and a bench that gave no value is marked not measured. "
    append out "A row marked pending stands in signoff/pending with its reason.\n\n"
    append out [table_line [list row limit unit {*}$names]]
    append out $ruler
    set others {}
    dict for {bench cell} $benches {
        set leads [lead_rows $bench]
        foreach row $leads {
            if {![dict exists $rows $row]} {
                continue
            }
            set fields [dict get $rows $row]
            set label [expr {$row in $failing && $row in $listed ? "$row (pending)" : $row}]
            set cells [list $label [limit_text $fields] [unit_text $fields]]
            foreach corner $names {
                lappend cells [cell_text {*}[dict get $results $row $corner]]
            }
            append out [table_line $cells]
        }
        dict for {row fields} $rows {
            if {[dict get $fields bench] eq $bench && $row ni $leads} {
                lappend others $row
            }
        }
    }
    append out "\n"

    append out "## 3. Other rows of the same benches\n\n"
    set missed {}
    foreach row $others {
        set fields [dict get $rows $row]
        foreach corner $names {
            lassign [dict get $results $row $corner] status value
            if {$status ne "met"} {
                set label [expr {$row in $listed ? "$row (pending)" : $row}]
                lappend missed [list $label [limit_text $fields] [unit_text $fields] $corner [cell_text $status $value]]
            }
        }
    }
    if {[llength $missed] == 0} {
        append out "Every other row of these benches ([llength $others] rows) is met at every crossing.\n\n"
    } else {
        append out "The benches also feed [llength $others] other rows. "
        append out "Those that miss or are not measured at a crossing are listed below.\n\n"
        append out [table_line {row limit unit corner figure}]
        append out [table_line [lrepeat 5 ---]]
        foreach line $missed {
            append out [table_line $line]
        }
        append out "\n"
    }

    append out "## 4. Runs\n\n"
    append out "The runs were made at commit $commit with one command for each crossing, "
    append out "which differ only in their corner and output folder. The command at [lindex $names 0] was:\n\n"
    append out "    [dict get $commands [lindex $names 0]]\n"
    return $out
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc crossings::main {argv} {
    variable root
    set write_only 0
    set included signoff/primitives.toml
    set cells [file join $root cells primitives.tcl]
    set folder build/crossings
    set pending signoff/pending
    set doc [file join $root doc crossings.md]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -write-only { set write_only 1 }
            -config     { set argv [lassign $argv included] }
            -cells      { set argv [lassign $argv cells] }
            -pending    { set argv [lassign $argv pending] }
            -folder     { set argv [lassign $argv folder] }
            -doc        { set argv [lassign $argv doc] }
            default     { error "unknown option '$option'" }
        }
    }

    cd $root
    set tables [config_file::load $included]
    set benches [benches $tables [cell_list::read $cells]]
    set rows [rows $tables $benches]
    if {!$write_only} {
        set config [file join $folder crossings.toml]
        write_text $config [config_text $included $tables]
        run $config $benches $folder
    }
    lassign [read_runs $folder] commit commands
    set results [results $folder $rows]
    set name [config_name $included $tables]
    set listed {}
    dict for {key reason} [read_pending $pending] {
        if {[regexp "^[string map {. \\.} $name]:spec:(\\S+)$" $key -> row]} {
            lappend listed $row
        }
    }
    write_text $doc [doc_text $rows $results $benches $commit $commands $listed]
    puts "crossings: wrote $doc"

    set unlisted [lmap row [failing $results] {
        if {$row in $listed} continue
        set row
    }]
    if {[llength $unlisted]} {
        puts stderr "crossings: missed at a crossing and not pending: [join $unlisted {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} result]} {
        puts stderr "crossings: $result"
        exit 1
    }
    exit $result
}
