# ==============================================================================
# crossings.test   Crossing configuration and its document
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root cells crossings.tcl]
set cases  [file join $here cases crossings]

# Scratch folder outside the project
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test.[pid]]
file delete -force $work
file mkdir $work

source $script

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the generator on the case's configuration and cell list, writing the
# document from the runs in a folder; returns the exit status and output
proc generator {folder args} {
    set words [list [info nameofexecutable] $::script -write-only \
        -config [file join $::cases config.toml] -cells [file join $::cases cells.tcl] \
        -pending [file join $::cases pending] -folder $folder -doc [file join $folder crossings.md] {*}$args]
    set channel [open |[concat $words [list 2>@1]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel}]} {
        set status 1
    }
    return [list $status [string trim $output]]
}

# ------------------------------------------------------------------------------
# Made-up runs
# ------------------------------------------------------------------------------

set crossing_names {ss_cold_3v0 ss_cold_3v6 sf_cold_3v0 sf_cold_3v6 ff_hot_3v0 ff_passive_wcs ss_passive_bcs}

# Where text of each row of the case beyond its corner
set statistics {offset_a ", sigma of 40 samples" ratio_m ", sigma of 40 samples"
                ratio_mean_m ", mean of 40 samples" dvbe_85_b "" dvbe_nf_85_b ""}

# Value and verdict of every row, all met
set clean {
    offset_a     {4.2    met}
    ratio_m      {1.5    met}
    ratio_mean_m {-0.2   met}
    dvbe_85_b    {2.8    met}
    dvbe_nf_85_b {0.6    met}
}

# Writes one folder of runs: the record, and each crossing's log and
# values.csv. Changes is a dict of corner, row and {value verdict}.
proc write_runs {folder {changes {}}} {
    file delete -force $folder
    set record "commit [string repeat 0123456789 4]\n"
    foreach corner $::crossing_names {
        set rows $::clean
        if {[dict exists $changes $corner]} {
            set rows [dict merge $rows [dict get $changes $corner]]
        }
        set log ""
        set csv "row,where,value,unit,netlist\n"
        dict for {row pair} $rows {
            lassign $pair value verdict
            append log "row $row, $verdict: $value at $corner\n"
            if {$verdict ne "not measured"} {
                append csv "$row,\"$corner[dict get $::statistics $row]\",$value,%,layout\n"
            }
        }
        append log "Not a sign-off. Extracted netlists; runs in $folder/$corner/spec\n"
        write_text [file join $folder $corner.log] $log
        write_text [file join $folder $corner spec values.csv] $csv
        append record "corner $corner signoff sim crossings.toml offset_a ratio_m dvbe_b --corner $corner -j 2 --out $folder/$corner\n"
    }
    write_text [file join $folder runs.txt] $record
}

# Cell of one row and crossing in the document's tables
proc cell_of {folder row corner} {
    set text [read_text [file join $folder crossings.md]]
    set header ""
    foreach line [split $text \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "row" && [lsearch $cells $corner] >= 0} {
            set header $cells
            continue
        }
        if {$header ne "" && [lindex $cells 0] in [list $row "$row (pending)"]} {
            return [lindex $cells [lsearch $header $corner]]
        }
    }
    return "absent"
}

# Lines of the document's list of other rows that miss
proc other_misses {folder} {
    set text [read_text [file join $folder crossings.md]]
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## 3.*" $line]} {
            set inside 1
        } elseif {[string match "## *" $line]} {
            set inside 0
        } elseif {$inside && [string match "| *" $line] && ![string match "| row *" $line] && ![string match "| --- *" $line]} {
            lappend lines [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Corner list
# ------------------------------------------------------------------------------

set tables [config_file::load [file join $cases config.toml]]
set text [crossings::config_text tests/cases/crossings/config.toml $tables]

# Corners of the written configuration as name and ordered values
proc written_corners {text} {
    set result {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set fields {}
        foreach line [split $block \n] {
            if {[regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                dict set fields $key $value
            }
        }
        lappend result [dict get $fields name] [lmap key {process vdd temp res cap hbt} {dict get $fields $key}]
    }
    return $result
}

test corners-written {each crossing not in the included files is written with its process, supply, temperature and res, cap and hbt} -body {
    written_corners $text
} -result {ss_cold_3v0 {ss 3.0 -40 wcs wcs wcs} ss_cold_3v6 {ss 3.6 -40 wcs wcs wcs} sf_cold_3v0 {sf 3.0 -40 wcs wcs wcs} sf_cold_3v6 {sf 3.6 -40 wcs wcs wcs} ff_hot_3v0 {ff 3.0 85 bcs bcs bcs} ff_passive_wcs {ff 3.6 -40 wcs wcs wcs}}

test corners-held {a crossing that the included limits already hold with its values is not written again} -body {
    list [string match {*ss_passive_bcs*} $text] [string match {*include = "tests/cases/crossings/config.toml"*} $text]
} -result {0 1}

test corners-all-seven {the generator's list holds the seven crossings of the plan} -body {
    set result {}
    dict for {name values} $crossings::corners {
        lappend result $name [lmap key {process vdd temp res cap hbt} {dict get $values $key}]
    }
    set result
} -result {ss_cold_3v0 {ss 3.0 -40 wcs wcs wcs} ss_cold_3v6 {ss 3.6 -40 wcs wcs wcs} sf_cold_3v0 {sf 3.0 -40 wcs wcs wcs} sf_cold_3v6 {sf 3.6 -40 wcs wcs wcs} ff_hot_3v0 {ff 3.0 85 bcs bcs bcs} ff_passive_wcs {ff 3.6 -40 wcs wcs wcs} ss_passive_bcs {ss 3.0 85 bcs bcs bcs}}

test corners-conflict {a crossing's name configured with other values fails} -body {
    set changed [string map {"vdd     = 3.0" "vdd     = 3.3"} [read_text [file join $cases limits.toml]]]
    write_text [file join $work conflict limits.toml] $changed
    write_text [file join $work conflict config.toml] \
        "include = \"[file join $work conflict limits.toml]\"\n"
    list [catch {crossings::added [config_file::load [file join $work conflict config.toml]]} message] $message
} -result {1 {corner ss_passive_bcs is configured with other values than the crossing's}}

test benches-chosen {one shortest bench for each simulated cell, none for the symmetry bench or the ring} -body {
    crossings::benches $tables [cell_list::read [file join $cases cells.tcl]]
} -result {offset_a pair_a ratio_m mirror_m dvbe_b npn_b}

test benches-missing {a simulated cell without its shortest bench fails} -body {
    list [catch {crossings::benches $tables [cell_list::read [file join $cases cells_unbenched.tcl]]} message] $message
} -result {1 {pair_z has 0 benches running offset.tcl, not one}}

test rows-read {every row fed by a chosen bench, with its limits and out-of-reach array read} -body {
    set rows [crossings::rows $tables [crossings::benches $tables [cell_list::read [file join $cases cells.tcl]]]]
    list [dict keys $rows] [dict get $rows ratio_mean_m min] [dict get $rows dvbe_85_b out_of_reach] \
        [dict get $rows dvbe_nf_85_b corners] [dict get $rows offset_a about]
} -result {{offset_a ratio_m ratio_mean_m dvbe_85_b dvbe_nf_85_b} -1.0 {doc/out_of_reach/one.md doc/out_of_reach/two.md} {tt ss_passive_bcs} {input offset sigma of pair_a # not a comment}}

test config-garbled {a configuration line that cannot be read fails} -body {
    write_text [file join $work garbled.toml] "\[\[spec\]\]\nname = \"a\"\nmax 5\n"
    list [catch {config_file::load [file join $work garbled.toml]} message] \
        [string match "*:3: cannot read line 'max 5'" $message]
} -result {1 1}

test config-missing {a missing configuration fails} -body {
    catch {config_file::load [file join $work none.toml]}
} -result 1

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

test doc-clean {every figure met: the lead rows are in the table, the other rows named as met, the commit given} -body {
    set folder [file join $work clean]
    write_runs $folder
    set status [generator $folder]
    set doc [read_text [file join $folder crossings.md]]
    list $status [cell_of $folder offset_a ss_cold_3v0] [cell_of $folder dvbe_85_b ss_passive_bcs] \
        [cell_of $folder ratio_mean_m ss_cold_3v0] [regexp {Every other row of these benches \(2 rows\)} $doc] \
        [regexp {commit 0123456789012345678901234567890123456789} $doc] [regexp {Generated by cells/crossings.tcl} $doc]
} -result [list [list 0 "crossings: wrote [file join $work clean crossings.md]"] 4.2 2.8 absent 1 1 1]

test doc-max-past {a figure just past a lead row's max is shown as a miss, and the miss that no pending row lists fails} -body {
    set folder [file join $work max_past]
    write_runs $folder {sf_cold_3v6 {offset_a {5.01 missed}}}
    lassign [generator $folder] status output
    list $status [string match "*missed at a crossing and not pending: offset_a" $output] \
        [cell_of $folder offset_a sf_cold_3v6] [cell_of $folder offset_a ss_cold_3v0]
} -result {1 1 {5.01 miss} 4.2}

test doc-pending {a miss of a row that the pending list holds under the configuration's name is marked pending and passes} -body {
    set folder [file join $work pending]
    write_runs $folder {ff_passive_wcs {dvbe_85_b {3.01 missed}}}
    lassign [generator $folder] status output
    set doc [read_text [file join $folder crossings.md]]
    list $status [regexp {\| dvbe_85_b \(pending\) \|} $doc] [cell_of $folder dvbe_85_b ff_passive_wcs] \
        [cell_of $folder dvbe_85_b ss_cold_3v0]
} -result {0 1 {3.01 miss} 2.8}

test doc-pending-other-name {a pending row of another configuration covers no miss} -body {
    set folder [file join $work pending_other]
    write_runs $folder {ff_passive_wcs {offset_a {5.2 missed}}}
    lassign [generator $folder] status output
    list $status [string match "*not pending: offset_a" $output] \
        [regexp {offset_a \(pending\)} [read_text [file join $folder crossings.md]]]
} -result {1 1 0}

test doc-pending-met {a pending row met at every crossing is not marked} -body {
    set folder [file join $work pending_met]
    write_runs $folder
    generator $folder
    regexp {\(pending\)} [read_text [file join $folder crossings.md]]
} -result 0

test doc-large-number {a figure of 1e5 and more is written without an exponent} -body {
    list [crossings::number_text 186330.4] [crossings::number_text 99999.4] [crossings::number_text 0.70774]
} -result {186330 99999 0.70774}

test doc-max-inside {a figure just inside a lead row's max is met} -body {
    set folder [file join $work max_inside]
    write_runs $folder {sf_cold_3v6 {offset_a {4.99 met}}}
    lindex [generator $folder] 0
    cell_of $folder offset_a sf_cold_3v6
} -result 4.99

test doc-min-past {a figure just past the min of another row is listed as a miss at its crossing} -body {
    set folder [file join $work min_past]
    write_runs $folder {ff_hot_3v0 {ratio_mean_m {-1.01 missed}}}
    lindex [generator $folder] 0
    other_misses $folder
} -result {{ratio_mean_m {-1.0 to 1.0} % ff_hot_3v0 {-1.01 miss}}}

test doc-min-inside {a figure just inside the min of another row lists no miss} -body {
    set folder [file join $work min_inside]
    write_runs $folder {ff_hot_3v0 {ratio_mean_m {-0.99 met}}}
    lindex [generator $folder] 0
    other_misses $folder
} -result {}

test doc-other-max {a figure just past the max of another row, at two crossings, is listed at both} -body {
    set folder [file join $work other_max]
    write_runs $folder {ss_cold_3v0 {dvbe_nf_85_b {1.01 missed}} ss_passive_bcs {dvbe_nf_85_b {1.02 missed}}}
    lindex [generator $folder] 0
    other_misses $folder
} -result {{dvbe_nf_85_b {at most 1} % ss_cold_3v0 {1.01 miss}} {dvbe_nf_85_b {at most 1} % ss_passive_bcs {1.02 miss}}}

test doc-not-measured {a bench that gave no value at a crossing is shown as not measured} -body {
    set folder [file join $work not_measured]
    write_runs $folder {ss_cold_3v6 {ratio_m {"" {not measured}} ratio_mean_m {"" {not measured}}}}
    lindex [generator $folder] 0
    list [cell_of $folder ratio_m ss_cold_3v6] [other_misses $folder]
} -result {{not measured} {{ratio_mean_m {-1.0 to 1.0} % ss_cold_3v6 {not measured}}}}

# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

# Writes clean runs, damages them with a script and returns the status and
# whether the message matches the pattern
proc damaged {name damage pattern} {
    set folder [file join $::work $name]
    write_runs $folder
    apply [list {folder} $damage] $folder
    lassign [generator $folder] status output
    list $status [string match $pattern $output] [file exists [file join $folder crossings.md]]
}

test runs-record-missing {no record of the runs fails} -body {
    damaged record_missing {file delete [file join $folder runs.txt]} "*missing:*runs.txt"
} -result {1 1 0}

test runs-record-short {a record without one crossing fails} -body {
    damaged record_short {
        set text [read_text [file join $folder runs.txt]]
        write_text [file join $folder runs.txt] [regsub -line {^corner ff_hot_3v0 .*\n} $text ""]
    } "*has no run at ff_hot_3v0"
} -result {1 1 0}

test runs-values-missing {a crossing without values.csv fails} -body {
    damaged values_missing {file delete [file join $folder sf_cold_3v0 spec values.csv]} "*missing:*values.csv"
} -result {1 1 0}

test runs-values-header {a values.csv with another header fails} -body {
    damaged values_header {
        set path [file join $folder sf_cold_3v0 spec values.csv]
        write_text $path [string map {row,where "row,corner"} [read_text $path]]
    } "*unknown header*"
} -result {1 1 0}

test runs-values-garbled {a value that is no number fails} -body {
    damaged values_garbled {
        set path [file join $folder sf_cold_3v0 spec values.csv]
        write_text $path [string map {,4.2, ,4.2x,} [read_text $path]]
    } "*row offset_a has no number: '4.2x'"
} -result {1 1 0}

test runs-values-samples {a sigma of another sample count fails} -body {
    damaged values_samples {
        set path [file join $folder ff_hot_3v0 spec values.csv]
        write_text $path [string map {"ff_hot_3v0, sigma of 40" "ff_hot_3v0, sigma of 30"} [read_text $path]]
    } "*row offset_a was judged at 'ff_hot_3v0, sigma of 30 samples'*"
} -result {1 1 0}

test runs-values-schematic {a value from the schematic fails} -body {
    damaged values_schematic {
        set path [file join $folder ff_hot_3v0 spec values.csv]
        write_text $path [regsub -line {^(dvbe_85_b,.*),layout$} [read_text $path] {\1,schematic}]
    } "*row dvbe_85_b was simulated on the schematic netlist*"
} -result {1 1 0}

test runs-log-unended {a log that stops before the run's last line fails} -body {
    damaged log_unended {
        set path [file join $folder ss_cold_3v6.log]
        write_text $path [regsub -line {^Not a sign-off.*$} [read_text $path] ""]
    } "*the run did not end"
} -result {1 1 0}

test runs-log-no-verdict {a row without a verdict fails} -body {
    damaged log_no_verdict {
        set path [file join $folder ss_cold_3v6.log]
        write_text $path [regsub -line {^row ratio_m, .*\n} [read_text $path] ""]
    } "*gives no verdict for row ratio_m"
} -result {1 1 0}

test runs-log-unknown-verdict {a verdict word other than signoff's fails} -body {
    damaged log_unknown {
        set path [file join $folder ss_cold_3v6.log]
        write_text $path [string map {"row ratio_m, met" "row ratio_m, passed"} [read_text $path]]
    } "*unknown verdict 'passed' of row ratio_m"
} -result {1 1 0}

test runs-verdict-disagrees-met {a figure past its max that signoff judged met fails} -body {
    set folder [file join $work disagree_met]
    write_runs $folder {sf_cold_3v0 {offset_a {5.01 met}}}
    lassign [generator $folder] status output
    list $status [string match "*which is missed against its limits, but signoff judged it met" $output]
} -result {1 1}

test runs-verdict-disagrees-missed {a figure inside its limits that signoff judged missed fails} -body {
    set folder [file join $work disagree_missed]
    write_runs $folder {sf_cold_3v0 {ratio_mean_m {-0.99 missed}}}
    lassign [generator $folder] status output
    list $status [string match "*which is met against its limits, but signoff judged it missed" $output]
} -result {1 1}

test runs-pending-garbled {a pending row without a reason fails} -body {
    set folder [file join $work pending_garbled]
    write_runs $folder
    write_text [file join $folder pending] "config:spec:dvbe_85_b\n"
    lassign [generator $folder -pending [file join $folder pending]] status output
    list $status [string match "*pending:1: a row needs a key and a reason*" $output] \
        [file exists [file join $folder crossings.md]]
} -result {1 1 0}

test runs-pending-missing {a missing pending list fails} -body {
    set folder [file join $work pending_missing]
    write_runs $folder
    lassign [generator $folder -pending [file join $folder none]] status output
    list $status [string match "*missing:*none" $output]
} -result {1 1}

test runs-commit-garbled {a record whose commit is no full hash fails} -body {
    damaged commit_garbled {
        set path [file join $folder runs.txt]
        write_text $path [regsub -line {^commit .*$} [read_text $path] "commit 75802b5"]
    } "*cannot read line 'commit 75802b5'"
} -result {1 1 0}

file delete -force $work
cleanupTests
