# ==============================================================================
# dummy_nets.test   MOS dummies shorted on one net in every subcircuit
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases dummies]

source [file join $root cells cell_list.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        dummy_nets_test.[pid]]
file delete -force $scratch
file mkdir $scratch

set mos_kinds {pair mirror stack}
set mos_models {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Dummies of one cell's subcircuit whose drain and source lie on different
# nets, as "NAME drain D source S". A dummy is an instance named XD. A
# missing file or subcircuit, a line that can't be read and a dummy finger
# count other than twice the dict's dummies are errors.
proc dummy_faults {path cell dummies} {
    if {![file readable $path]} {
        error "subcircuit file missing: $path"
    }
    set lines [split [regsub -all {\n\s*\+} [read_text $path] " "] \n]

    set body {}
    set state before
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$state eq "before" && $first eq ".subckt" && [lindex $words 1] eq $cell} {
            set state inside
        } elseif {$state eq "inside" && $first eq ".ends"} {
            set state after
        } elseif {$state eq "inside"} {
            lappend body $line
        }
    }
    if {$state ne "after"} {
        error "$path holds no whole subcircuit $cell"
    }

    set faults {}
    set fingers 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        lassign $words name drain gate source bulk model
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "$path: can't read '$word' in \"$line\""
            }
            dict set values $key $value
        }
        if {![regexp {^X\w+$} $name] || [llength $words] < 7 || $model ni $::mos_models
                || ![dict exists $values ng] || ![string is integer -strict [dict get $values ng]]
                || [dict get $values ng] < 1} {
            error "$path: can't read \"$line\""
        }
        if {![string match XD* $name]} {
            continue
        }
        incr fingers [dict get $values ng]
        if {$drain ne $source} {
            lappend faults "$name drain $drain source $source"
        }
    }
    if {$fingers != 2 * $dummies} {
        error "$cell has $fingers dummy fingers in $path, its dict gives [expr {2 * $dummies}]"
    }
    return $faults
}

# Count of MOS cells checked in a folder of subcircuit files, and the names
# of those whose dummies join two nets
proc faulty_cells {folder} {
    set checked 0
    set faulty {}
    foreach {kind name params} [cell_list::read [file join $::root cells primitives.tcl]] {
        if {$kind ni $::mos_kinds} {
            continue
        }
        incr checked
        set faults [dummy_faults [file join $folder $name.spice] $name [dict get $params dummies]]
        if {[llength $faults]} {
            lappend faulty $name
        }
    }
    return [list $checked [lsort $faulty]]
}

# MOS cells of cells/primitives.tcl
set mos_count 0
foreach {kind name params} [cell_list::read [file join $root cells primitives.tcl]] {
    if {$kind in $mos_kinds} {
        incr mos_count
    }
}

# ------------------------------------------------------------------------------
# Library copies
# ------------------------------------------------------------------------------

# Copies lib/ to FOLDER, applies PATCH when given, and writes the subcircuit
# of every MOS cell of cells/primitives.tcl with that copy into FOLDER/spice.
# Returns the file that the copy's package was sourced from.
proc copy_and_write {folder {patch ""}} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root lib] [file join $folder lib]
    if {$patch ne ""} {
        exec patch -p1 -s -d $folder < $patch
    }
    set script [file join $folder write.tcl]
    set channel [open $script w]
    puts $channel [list set folder $folder]
    puts $channel [list set cells [file join $::root cells primitives.tcl]]
    puts $channel [list source [file join $::root cells cell_list.tcl]]
    puts $channel {
        set auto_path [list [file join $folder lib] {*}$auto_path]
        package require tagcells
        foreach {kind name params} [cell_list::read $cells] {
            if {$kind in {pair mirror stack}} {
                tagcells::write_spice $kind $name [tagcells::validate $kind $params] \
                    [file join $folder spice $name.spice]
            }
        }
        puts [lindex [package ifneeded tagcells [package present tagcells]] end]
    }
    close $channel
    return [exec [info nameofexecutable] $script]
}

# ------------------------------------------------------------------------------
# Subcircuits of the library
# ------------------------------------------------------------------------------

test library-built {no MOS cell of the built library has a dummy across two nets} -body {
    faulty_cells [file join $root build spice]
} -result [list $mos_count {}]

test library-copy {an unpatched copy of the library writes no faulty dummy} -body {
    set folder [file join $scratch clean]
    set source [copy_and_write $folder]
    list [string match $folder/* $source] {*}[faulty_cells [file join $folder spice]]
} -result [list 1 $mos_count {}]

test old-rule {the old dummy rule fails the check on every cell with a drain at a row end} -body {
    set folder [file join $scratch old_rule]
    set source [copy_and_write $folder [file join $cases old_rule.patch]]
    list [string match $folder/* $source] {*}[faulty_cells [file join $folder spice]]
} -result [list 1 $mos_count {pair_hvn_w0p8_l0p5_f5_id pair_lvn_w0p4_l0p13_f1_id stack_hvn_w2_l0p45_s2 stack_hvp_w0p4_l4_s2}]

# ------------------------------------------------------------------------------
# Check cases
# ------------------------------------------------------------------------------

test shorted {dummies shorted on D and on S pass} -body {
    dummy_faults [file join $cases shorted.spice] stack_case 1
} -result {}

test drain-to-source {a dummy from D to S fails} -body {
    dummy_faults [file join $cases drain_to_source.spice] stack_case 1
} -result {{XD2 drain D source S}}

test source-to-drain {a dummy from S to D fails} -body {
    dummy_faults [file join $cases source_to_drain.spice] stack_case 1
} -result {{XD2 drain S source D}}

test continued {a dummy line continued with + is read whole} -body {
    dummy_faults [file join $cases continued.spice] stack_case 1
} -result {{XD2 drain D source S}}

test fingers-missing {one dummy finger fewer than the dict gives fails} -body {
    dummy_faults [file join $cases shorted.spice] stack_case 2
} -returnCodes error -match glob -result {stack_case has 2 dummy fingers in *, its dict gives 4}

test fingers-extra {one dummy finger more than the dict gives fails} -body {
    dummy_faults [file join $cases extra_finger.spice] stack_case 1
} -returnCodes error -match glob -result {stack_case has 3 dummy fingers in *, its dict gives 2}

test garbled-line {a line cut short fails} -body {
    dummy_faults [file join $cases garbled.spice] stack_case 1
} -returnCodes error -match glob -result {*can't read "XD2 D B"}

test garbled-value {a parameter without a value fails} -body {
    dummy_faults [file join $cases garbled_value.spice] stack_case 1
} -returnCodes error -match glob -result {*can't read 'ng' in *}

test unknown-model {an element of another model fails} -body {
    dummy_faults [file join $cases unknown_model.spice] stack_case 1
} -returnCodes error -match glob -result {*can't read "XD2 D B D B nokit_nmos*}

test no-ends {a subcircuit without .ends fails} -body {
    dummy_faults [file join $cases no_ends.spice] stack_case 1
} -returnCodes error -match glob -result {*holds no whole subcircuit stack_case}

test other-cell {a file of another subcircuit fails} -body {
    dummy_faults [file join $cases shorted.spice] stack_other 1
} -returnCodes error -match glob -result {*holds no whole subcircuit stack_other}

test file-missing {a missing file fails} -body {
    dummy_faults [file join $cases none.spice] stack_case 1
} -returnCodes error -match glob -result {subcircuit file missing: *none.spice}

test folder-missing {a folder without the library's subcircuits fails} -body {
    faulty_cells [file join $scratch empty]
} -returnCodes error -match glob -result {subcircuit file missing: *}

file delete -force $scratch
cleanupTests
