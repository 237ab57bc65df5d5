# ==============================================================================
# datasheet.test   Figure tables written by doc/datasheet.py
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here      [file dirname [file normalize [info script]]]
set root      [file dirname $here]
set generator [file join $root doc datasheet.py]
set cases     [file join $here cases datasheet]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        datasheet_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Fixture file and where it goes in a test run's folder
set layout {
    report.json             run/report.json
    values.csv              run/spec/values.csv
    offset_a_sample.log.txt run/spec/offset_a/tt_sample_1/command.log
    ron_b_tt.log.txt        run/spec/ron_b/tt/command.log
    ron_b_ss_slow.log.txt   run/spec/ron_b/ss_slow/command.log
    kit_rules.txt           kit_rules.txt
    straps.txt              straps.txt
    config.toml             config.toml
    cells.tcl               cells.tcl
    doc.md                  doc.md
    inputs.spice            inputs.spice
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Test run folder built from the fixtures. The banner lines of a fixture
# are dropped, because the tool output that it stands for has none. Edits
# map a fixture name to a string map applied to it, or to "delete".
proc make_run {name {edits {}}} {
    set folder [makeDirectory $name]
    foreach {fixture target} $::layout {
        set text [regsub {^(#[^\n]*\n)+} [read_file [file join $::cases $fixture]] ""]
        if {[dict exists $edits $fixture]} {
            set edit [dict get $edits $fixture]
            if {$edit eq "delete"} {
                continue
            }
            set text [string map $edit $text]
        }
        write_file [file join $folder $target] $text
    }
    return $folder
}

# Runs the generator on a test run folder; returns exit status and output
proc generate {folder {commit 1234abc}} {
    set command [list $::python $::generator --commit $commit \
        --run [file join $folder run] --config [file join $folder config.toml] \
        --cells [file join $folder cells.tcl] --kit-rules [file join $folder kit_rules.txt] \
        --straps [file join $folder straps.txt] --doc [file join $folder doc.md] \
        --root $folder]
    set failed [catch {exec {*}$command 2>@1} output options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "can't run $::python: $output"
    }
    return [list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Table line of the written datasheet whose first cell is key, blanks squeezed
proc table_line {folder key} {
    foreach line [split [read_file [file join $folder doc.md]] \n] {
        if {[string match "| $key *" $line]} {
            return [regsub -all { {2,}} $line " "]
        }
    }
    return "no line for $key"
}

# Exit status of a run with one edit, and whether the datasheet is untouched
proc refused {name edits} {
    set folder [make_run $name $edits]
    set before [read_file [file join $folder doc.md]]
    lassign [generate $folder] status output
    list $status [expr {[read_file [file join $folder doc.md]] eq $before}]
}

# ------------------------------------------------------------------------------
# Written figures
# ------------------------------------------------------------------------------

test write-rows {a spec row is written with the run's value, limit and state} -body {
    set folder [make_run good]
    lassign [generate $folder] status output
    list $status [table_line $folder offset_a] [table_line $folder ron_b]
} -result {0 {| offset_a | at most 4.94 | 4.042 | mV | tt, sigma of 40 samples | met |}\
{| ron_b | at most 3020 | 1998.6 | Ohm | ss_slow | met |}}

test write-bench {the bench figures are written at each corner, layout netlist only} -body {
    set folder [make_run bench]
    generate $folder
    list [table_line $folder ron_b.ron_ohm] [table_line $folder offset_a.vos_mv]
} -result {{| ron_b.ron_ohm | 1457.7 | 1998.6 |} {no line for offset_a.vos_mv}}

test write-cells {cell lines carry area, wiring, check states and kit rules} -body {
    set folder [make_run cells]
    generate $folder
    list [table_line $folder pair_a] [table_line $folder stack_b]
} -result {{| pair_a | 141.45 | 18.909 | pass | pass | pass | 3.510 | n/a | Mn.e 0.600 um (Metal5) |}\
{| stack_b | 50.554 | 3.9477 | pass | fail | pass | 2.550 | n/a | none within |}}

test write-stack-note {the stack rows say that wire resistance is left out, the pair rows not} -body {
    set folder [make_run stack_note]
    generate $folder
    set text [read_file [file join $folder doc.md]]
    set note "*without wire resistance, because the extraction of the sign-off run*"
    regexp {### 2\.2 MOS pair(.*)### 2\.3 Stacked switch(.*)### 2\.4} $text -> pair stack
    list [string match $note $pair] [string match $note $stack]
} -result {0 1}

test write-run {the run names the commit, the verdict and the open items} -body {
    set folder [make_run run]
    generate $folder
    set text [read_file [file join $folder doc.md]]
    list [string match "*at commit 1234abc, which runs*" $text] \
        [string match "*ended SIGNOFF OPEN*" $text] \
        [table_line $folder lvs] [table_line $folder spacing_cut]
} -result {1 1 {| lvs | fail | 5 | 1 | 3 | 1 |} {| spacing_cut | pass | caught by drc:pair_a/Gat.b |}}

test write-place {only the lines between the markers change, and a rerun changes nothing} -body {
    set folder [make_run place]
    generate $folder
    set first [read_file [file join $folder doc.md]]
    generate $folder
    set second [read_file [file join $folder doc.md]]
    list [string match "*Text before the figures.*### 2.1 Run*Text after the figures.\n" $first] \
        [string match "*Stale figures*" $first] [expr {$first eq $second}]
} -result {1 0 1}

# Hand values: 1 mA over a Via1 of 2.09888 mA for 9 cuts is 4.29 vias, so 5;
# over 1.2 mA for 4 cuts it is 3.33, so 4. The largest W, need and cuts are
# taken with the greatest first (strap_e) and last (strap_d).
test write-straps {the strap lines give W, vias needed and cuts, in both orders} -body {
    set folder [make_run straps]
    generate $folder
    lmap cell {strap_c strap_d strap_e} {table_line $folder $cell}
} -result {{| strap_c | 8.8752 | | pass | open | open | n/a | n/a | none within |}\
{| strap_d | 9.5 | | pass | open | open | n/a | n/a | none within |}\
{| strap_e | 9.5 | | pass | open | open | n/a | n/a | none within |}}

test write-strap-figures {the strap check's figures are written} -body {
    set folder [make_run strap_figures]
    generate $folder
    set lines {}
    foreach line [split [read_file [file join $folder doc.md]] \n] {
        if {[string match "| strap_? | Metal1*" $line]} {
            lappend lines [regsub -all { {2,}} $line " "]
        }
    }
    set lines
} -result {{| strap_c | Metal1, Metal3 | 1 | 1.72 | 5 | 9 | 0.9972, Metal1 | pass |}\
{| strap_d | Metal1, Metal3 | 1 | 1.72 | 5 | 9 | 0.9972, Metal1 | pass |}\
{| strap_e | Metal1, Metal3 | 1 | 1.72 | 5 | 9 | 0.9972, Metal1 | pass |}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test missing-report {a missing report fails and leaves the datasheet} -body {
    refused missing_report {report.json delete}
} -result {1 1}

test garbled-report {a report that is not JSON fails} -body {
    refused garbled_report {report.json {"checks" "checks" "\"verdict\": \"OPEN\"," "\"verdict\" OPEN"}}
} -result {1 1}

test report-without-checks {a report without checks fails} -body {
    refused no_checks {report.json {"\"checks\"" "\"tests\""}}
} -result {1 1}

test report-other-value {a report value that values.csv lacks fails} -body {
    refused other_value {report.json {"1998.63 Ohm" "1999.63 Ohm"}}
} -result {1 1}

test unparsed-item {a spec item in another form fails} -body {
    refused unparsed_item {report.json {"(at most 3020) at ss_slow" "at most 3020, ss_slow"}}
} -result {1 1}

test missing-values {a missing values.csv fails} -body {
    refused missing_values {values.csv delete}
} -result {1 1}

test garbled-value {a value that is not a number fails} -body {
    refused garbled_value {values.csv {ron_b,tt,1457.69 ron_b,tt,1457.6.9}}
} -result {1 1}

test bench-disagrees {a bench log that differs from values.csv fails} -body {
    refused bench_disagrees {ron_b_tt.log.txt {1457.69 1458.69}}
} -result {1 1}

test missing-bench-log {a missing bench log fails} -body {
    refused missing_log {ron_b_tt.log.txt delete}
} -result {1 1}

test kit-rules-cut {kit rules output without its closing line fails} -body {
    refused kit_rules_cut {kit_rules.txt {"kit_rules: 5 files, violations 0, errors 0" ""}}
} -result {1 1}

test kit-rules-cell {kit rules output without a listed cell fails} -body {
    refused kit_rules_cell {kit_rules.txt {"stack_b " "stack_x "}}
} -result {1 1}

test straps-garbled {a strap line that can't be parsed fails} -body {
    refused straps_garbled {straps.txt {"vias 4 " "vias four "}}
} -result {1 1}

test straps-cut {strap output without its closing line fails} -body {
    refused straps_cut {straps.txt {"straps: all 3 straps within their current limits" ""}}
} -result {1 1}

test changed-input {an input that changed since the run fails} -body {
    refused changed_input {inputs.spice {".ends" ".ends\n"}}
} -result {1 1}

test no-markers {a datasheet without the marker lines fails} -body {
    refused no_markers {doc.md {"<!-- End of the section generated by doc/datasheet.py -->" ""}}
} -result {1 1}

test bad-commit {a commit name that is not hexadecimal fails} -body {
    set folder [make_run bad_commit]
    lindex [generate $folder HEAD] 0
} -result 1

test row-of-no-cell {a spec row of a cell that is not listed fails} -body {
    refused row_of_no_cell {config.toml {"cell   = \"stack_b\"" "cell   = \"stack_x\""}}
} -result {1 1}

test unknown-kind {a cell of a kind without a section fails} -body {
    refused unknown_kind {cells.tcl {"tagcells::cell stack" "tagcells::cell nokit"}}
} -result {1 1}

cleanupTests
file delete -force $scratch
