# ==============================================================================
# balance.test   Integrating comparator balance bench of one pair
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here     [file dirname [file normalize [info script]]]
set root     [file dirname $here]
set script   [file join $root cells benches balance.tcl]
set cases    [file join $here cases balance]
set fixtures [file join $here fixtures pair]
set cell     pair_hvn_w2_l1_f4_cc

# The bench refuses run folders in the source tree, and the runner's
# temporary directory is the project root.
set work [file join $root build balance_test]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the bench and returns its exit status, standard output and standard error
proc bench {args} {
    set errors [file join $::work stderr.txt]
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2> $errors] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS"
                ? [lindex $errorcode 2] : "error: $message"}]
    }
    return [list $status [string trim $output] [string trim [read_text $errors]]]
}

# Runs a netlist once per suite, each in a run folder of its own
proc run_once {name netlist {cell ""}} {
    if {$cell eq ""} {
        set cell $::cell
    }
    if {![info exists ::runs($name)]} {
        set ::runs($name) [bench $netlist $cell [file join $::work $name]]
    }
    return $::runs($name)
}

proc case {name {cell ""}} {
    run_once $name [file join $::cases $name.spice] $cell
}

# Figures of a bench's output; every line must be one "name = number"
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name number] || ![string is double -strict $number]} {
            error "not a figure line: '$line'"
        }
        dict set result $name $number
    }
    return $result
}

# Figures of a run that must succeed
proc measured {result} {
    lassign $result status output errors
    if {$status ne "0"} {
        error "bench failed ($status): $errors"
    }
    figures $output
}

proc balance {result} {
    dict get [measured $result] balance_mv
}

# Status, empty standard output, and whether standard error matches
proc refused {result pattern} {
    lassign $result status output errors
    list $status $output [string match $pattern $errors]
}

# ------------------------------------------------------------------------------
# Inputs that cannot be benched
# ------------------------------------------------------------------------------

test balance-1.1 {missing netlist fails} -body {
    refused [bench [file join $cases none.spice] $cell [file join $work none]] \
        "balance: netlist missing: *none.spice"
} -result {1 {} 1}

test balance-1.2 {netlist without a subcircuit of the cell fails} -body {
    refused [run_once other [file join $fixtures $cell.schematic.spice] pair_nothere] \
        "balance: netlist defines no subcircuit pair_nothere"
} -result {1 {} 1}

test balance-1.3 {garbled netlist fails} -body {
    refused [case garbled] "balance: subcircuit $cell has ports *"
} -result {1 {} 1}

test balance-1.4 {subcircuit without .ends fails} -body {
    refused [case no_ends] "balance: subcircuit $cell has no .ends"
} -result {1 {} 1}

test balance-1.5 {drain ports in swapped order fail} -body {
    refused [case swapped_ports] "balance: subcircuit $cell has ports 'DB DA GA GB S B', *"
} -result {1 {} 1}

test balance-1.6 {PMOS pair fails} -body {
    refused [case pmos] "balance: $cell holds sg13_hv_pmos; *"
} -result {1 {} 1}

test balance-1.7 {ngspice error on an unknown device fails} -body {
    refused [case unknown_device] "balance: ngspice: *unknown subckt*"
} -result {1 {} 1}

test balance-1.8 {run folder in the source tree fails and stays unmade} -body {
    set folder [file join $here balance_run]
    lappend result {*}[refused [bench [file join $fixtures $cell.schematic.spice] $cell $folder] \
        "balance: run folder * lies in the source tree; *"]
    lappend result [file exists $folder]
} -result {1 {} 1 0}

test balance-1.9 {missing kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
    try {
        refused [bench [file join $fixtures $cell.schematic.spice] $cell [file join $work nokit]] \
            "balance: kit file missing: /nokit/*"
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {} 1}

test balance-1.10 {wrong argument count fails} -body {
    refused [bench [file join $fixtures $cell.schematic.spice] $cell] "balance: usage: *"
} -result {1 {} 1}

# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------

test balance-2.1 {schematic balance lies within 0.05 mV of zero} -body {
    lassign [run_once schematic [file join $fixtures $cell.schematic.spice]] status output
    list $status [lsort [dict keys [figures $output]]] \
        [string match "*\nbalance_mv = *" $output] [expr {abs([balance $::runs(schematic)]) < 0.05}]
} -result {0 {balance_mv c_total_ff gm_over_id source_v t_a_ps t_b_ps} 1 1}

# A heavier drain needs the larger current, so 2 fF on DA raises V(GA) and
# gives a negative V(GB) - V(GA).
test balance-2.2 {2 fF on DA and on DB: opposite signs, magnitudes within 10 %} -body {
    set on_a [balance [case schematic_da_2ff]]
    set on_b [balance [case schematic_db_2ff]]
    list [expr {$on_a < 0}] [expr {$on_b > 0}] \
        [expr {abs($on_a + $on_b) <= 0.1 * max(abs($on_a), abs($on_b))}]
} -result {1 1 1}

# The hand ratio is (4 / 5.24) / (2 / 4.23) = 1.61, because the added
# capacitance also raises the mean.
test balance-2.3 {4 fF on DA gives 1.6 to 2.4 times the 2 fF balance} -body {
    set ratio [expr {[balance [case schematic_da_4ff]] / [balance [case schematic_da_2ff]]}]
    expr {$ratio >= 1.6 && $ratio <= 2.4}
} -result 1

test balance-2.4 {4 fF on DB gives 1.6 to 2.4 times the 2 fF balance} -body {
    set ratio [expr {[balance [case schematic_db_4ff]] / [balance [case schematic_db_2ff]]}]
    expr {$ratio >= 1.6 && $ratio <= 2.4}
} -result 1

# Hand estimate dv = (dC / C_total) / (gm/ID), with C_total and gm/ID as the
# same run printed them
test balance-2.5 {2 fF on DA within 10 % of the hand estimate} -body {
    set found [measured [case schematic_da_2ff]]
    set hand [expr {-1e3 * (2.0 / [dict get $found c_total_ff]) / [dict get $found gm_over_id]}]
    expr {abs([dict get $found balance_mv] - $hand) <= 0.1 * abs($hand)}
} -result 1

# ------------------------------------------------------------------------------
# Bisection bracket of +-200 mV
# ------------------------------------------------------------------------------

# 12 fF balances at -192.5 mV and 14 fF at -204.8 mV, on either drain
test balance-3.1 {12 fF on DA, just inside the low end, is bracketed} -body {
    expr {[balance [case schematic_da_12ff]] > -200}
} -result 1

test balance-3.2 {14 fF on DA, just past the low end, fails} -body {
    refused [case schematic_da_14ff] "balance: bisection did not bracket a crossing within +-200.0 mV *"
} -result {1 {} 1}

test balance-3.3 {12 fF on DB, just inside the high end, is bracketed} -body {
    expr {[balance [case schematic_db_12ff]] < 200}
} -result 1

test balance-3.4 {14 fF on DB, just past the high end, fails} -body {
    refused [case schematic_db_14ff] "balance: bisection did not bracket a crossing within +-200.0 mV *"
} -result {1 {} 1}

# ------------------------------------------------------------------------------
# Extractions before and after the redraw
# ------------------------------------------------------------------------------

# DA carries 4.55 fF of wiring to B, GA and S against 2.01 fF on DB
test balance-4.1 {old extraction balances at -62.0 mV within 0.5 mV} -body {
    set value [balance [run_once extracted [file join $fixtures $cell.extracted.spice]]]
    expr {abs($value + 62.0) <= 0.5}
} -result 1

# DA and DB each carry 4.94 fF, DB 1.2 aF more
test balance-4.2 {redrawn extraction balances within a tenth of the 4.04 mV sigma} -body {
    set value [balance [run_once redrawn [file join $fixtures $cell.redrawn.spice]]]
    expr {abs($value) < 0.40}
} -result 1

file delete -force $work
cleanupTests
