# ==============================================================================
# ron.test   Hand and simulated on-resistance of the stacked switches
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set hand   [file join $root sizing ron.tcl]
set bench  [file join $root cells benches ron.tcl]
set cases  [file join $here cases ron]
set work   [file join [temporaryDirectory] ron_runs]
file mkdir $work

source $bench

# Runs a command and returns its exit status and output.
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS"
                ? [lindex $errorcode 2] : "error: $message"}]
    }
    return [list $status [string trim $output]]
}

# Runs the bench on the test subcircuits of cases/ron at tt, each run
# in a fresh folder, as signoff would. Options: -netlist FILE, -vdd V,
# -path FOLDER (put first on PATH), -script FILE.
proc bench {cell args} {
    set options [dict merge [list -netlist stacks.spice -vdd 3.3 -path "" -script $::bench] $args]
    set folder [file join $::work $cell.[incr ::runs]]
    file delete -force $folder
    file mkdir $folder
    set environment [list SIGNOFF_DIR=$folder \
                         SIGNOFF_HEADER=[file join $::cases header_tt.spice] \
                         SIGNOFF_NETLIST=[file join $::cases [dict get $options -netlist]] \
                         SIGNOFF_VDD=[dict get $options -vdd] SIGNOFF_CORNER=tt]
    if {[dict get $options -path] ne ""} {
        lappend environment PATH=[file join $::cases [dict get $options -path]]:$::env(PATH)
    }
    run env {*}$environment [info nameofexecutable] [dict get $options -script] \
        -cells [file join $::cases cells.tcl] $cell
}
set runs 0

proc figure {output} {
    if {![regexp {^ron_ohm = (\S+)$} $output -> value]} {
        error "no figure in '$output'"
    }
    return $value
}

proc cell_params {name} {
    dict get [ron::stacks [file join $::cases cells.tcl]] $name
}

set made_up [kit_fit::read_table [file join $cases kit_fit.txt]]

# ------------------------------------------------------------------------------
# Hand value
# ------------------------------------------------------------------------------

# Made-up table: sg13_hv_nmos at tt has V_GS 3.3 V, V_TH 0.8 V, k' 100 uA/V^2.
#   stack_hvn_w2_l0p45_s2: 2 * 0.45 / (100e-6 * 2 * 1 * 1 * 2.5) = 1800 Ohm
test ron-1.1 {hand value of a two-high stack, worked above} -body {
    format %.1f [ron::hand [cell_params stack_hvn_w2_l0p45_s2] $made_up tt]
} -result 1800.0

#   stack_hvn_w1_l0p45_s4_f2: 4 * 0.45 / (100e-6 * 1 * 2 * 1 * 2.5) = 3600 Ohm
test ron-1.2 {fingers divide and series multiply the hand value} -body {
    format %.1f [ron::hand [cell_params stack_hvn_w1_l0p45_s4_f2] $made_up tt]
} -result 3600.0

#   stack_lvn_w1_l0p13_f2 at V_GS 1.2 V, V_TH 0.5 V, k' 350 uA/V^2:
#   0.13 / (350e-6 * 1 * 2 * 0.7) = 265.31 Ohm
test ron-1.3 {hand value of the lv switch at its own gate drive} -body {
    format %.2f [ron::hand [cell_params stack_lvn_w1_l0p13_f2] $made_up tt]
} -result 265.31

#   stack_hvp_w0p4_l4_s2 at k' 25 uA/V^2: 2 * 4 / (25e-6 * 0.4 * 2.5) = 320 kOhm
test ron-1.4 {hand value of the PMOS stack} -body {
    format %.0f [ron::hand [cell_params stack_hvp_w0p4_l4_s2] $made_up tt]
} -result 320000

#   stack_hvn_w2_l0p45_s2_m3: 2 * 0.45 / (100e-6 * 2 * 1 * 3 * 2.5) = 600 Ohm
test ron-1.4a {the multiplier divides the hand value, as fingers do} -body {
    format %.1f [ron::hand [cell_params stack_hvn_w2_l0p45_s2_m3] $made_up tt]
} -result 600.0

test ron-1.5 {a dict without series is refused} -body {
    ron::hand [dict remove [cell_params stack_hvn_w2_l0p45_s2] series] $made_up tt
} -returnCodes error -result {parameter dict lacks 'series'}

test ron-1.6 {a corner missing from the table is refused} -body {
    ron::hand [cell_params stack_hvn_w2_l0p45_s2] $made_up ff_leak
} -returnCodes error -result {kit fit table has no row for sg13_hv_nmos at ff_leak}

# ------------------------------------------------------------------------------
# Limit rule
# ------------------------------------------------------------------------------

test ron-2.1 {limit is 1.5 times the hand value, rounded up to three digits} -body {
    list [ron::limit_ohm 2250] [ron::limit_ohm 2000] [ron::limit_ohm 62.79] [ron::limit_ohm 337400]
} -result {3380 3000 94.2 507000}

# Hand values 1800, 2250 and 1200 Ohm at tt, ss_slow and ff_fast
test ron-2.2 {the largest corner is found, listed last of two} -body {
    lrange [ron::proposal [cell_params stack_hvn_w2_l0p45_s2] $made_up {tt ss_slow}] 1 2
} -result {ss_slow 3380}

test ron-2.3 {the largest corner is found, listed first of two} -body {
    lrange [ron::proposal [cell_params stack_hvn_w2_l0p45_s2] $made_up {ss_slow tt}] 1 2
} -result {ss_slow 3380}

# With k' 60 uA/V^2 at tt the hand value there is 3000 Ohm
test ron-2.4 {a table whose largest hand value lies at tt} -body {
    set table [kit_fit::read_table [file join $cases kit_fit_swapped.txt]]
    lrange [ron::proposal [cell_params stack_hvn_w2_l0p45_s2] $table {tt ss_slow ff_fast}] 1 2
} -result {tt 4500}

test ron-2.5 {the hand table prints the proposed row at its largest corner} -body {
    lassign [run [info nameofexecutable] $hand -cells [file join $cases cells.tcl] \
                 -table [file join $cases kit_fit.txt]] status output
    list $status [lsearch -inline -regexp [split $output \n] {^stack_hvn_w2_l0p45_s2 +ss_slow}]
} -result {0 {stack_hvn_w2_l0p45_s2      ss_slow    3.000  0.5000     80.00      2250.0       3380}}

test ron-2.6 {a table fitted at another VDD is refused} -body {
    lassign [run [info nameofexecutable] $hand -cells [file join $cases cells.tcl] \
                 -table [file join $cases kit_fit_stale.txt]] status output
    list $status [string match "*has VDD 3.10 V at ss_slow*" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

test ron-3.1 {NMOS switch: source on ground, gate at V_GS, drain at 50 mV} -body {
    dict map {node value} [ron_bench::bias sg13_hv_nmos 3.0] {format %.3f $value}
} -result {source 0.000 gate 3.000 drain 0.050}

test ron-3.2 {PMOS switch at 3.6 V: gate at VDD less the 3.3 V drive} -body {
    dict map {node value} [ron_bench::bias sg13_hv_pmos 3.6] {format %.3f $value}
} -result {source 3.600 gate 0.300 drain 3.550}

test ron-3.3 {lv gate at 1.2 V scaled with VDD} -body {
    format %.4f [dict get [ron_bench::bias sg13_lv_nmos 3.6] gate]
} -result 1.3091

test ron-3.4 {every inner node of a four-high stack has its own name} -body {
    set text [ron_bench::circuit stack_hvn_w1_l0p45_s4_f2 4 header.spice cells.spice \
                  [ron_bench::bias sg13_hv_nmos 3.3]]
    lsearch -inline -regexp [split $text \n] {^XDUT}
} -result {XDUT D X1 X2 X3 G G G G S S stack_hvn_w1_l0p45_s4_f2}

test ron-3.5 {a gate drive past the hv rating is refused} -body {
    bench stack_hvn_w2_l0p45_s2 -vdd 3.6 -script [file join $cases overdrive.tcl]
} -result {1 {ron: sg13_hv_nmos would see 3.6 V, above its 3.3 V rating}}

test ron-3.6 {a gate drive past the lv rating is refused} -body {
    bench stack_lvn_w1_l0p13_f2 -script [file join $cases overdrive.tcl]
} -result {1 {ron: sg13_lv_nmos would see 3.3 V, above its 1.5 V rating}}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

test ron-4.1 {simulated and hand R_on of a two-high stack agree within 0.75 to 1.33 at tt} -body {
    set table [kit_fit::read_table [file join $root sizing kit_fit.txt]]
    set expected [ron::hand [cell_params stack_hvn_w2_l0p45_s2] $table tt]
    lassign [bench stack_hvn_w2_l0p45_s2] status output
    set ratio [expr {[figure $output] / $expected}]
    list $status [expr {$ratio > 0.75 && $ratio < 1.33}]
} -result {0 1}

test ron-4.2 {series 2 gives about twice the resistance of series 1} -body {
    lassign [bench stack_hvn_w2_l0p45_s2] status_two two
    lassign [bench stack_hvn_w2_l0p45_s1] status_one one
    set ratio [expr {[figure $two] / [figure $one]}]
    list $status_two $status_one [expr {$ratio > 1.9 && $ratio < 2.1}]
} -result {0 0 1}

test ron-4.3 {sixteen fingers give a sixteenth of one finger's resistance} -body {
    lassign [bench stack_hvn_w2_l0p45_f16] status_many many
    lassign [bench stack_hvn_w2_l0p45_s1] status_one one
    set ratio [expr {[figure $one] / [figure $many]}]
    list $status_many $status_one [expr {$ratio > 15.5 && $ratio < 16.5}]
} -result {0 0 1}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test ron-5.1 {a cell missing from the cell list fails} -body {
    bench stack_hvn_w9_l0p45_s2
} -result {1 {ron: stack_hvn_w9_l0p45_s2 is no stack cell of */cases/ron/cells.tcl}} -match glob

test ron-5.2 {a pair cell is refused} -body {
    lindex [bench pair_hvn_w2_l1_f4_cc] 0
} -result 1

test ron-5.3 {a netlist without the cell's subcircuit fails} -body {
    bench stack_hvn_w2_l0p45_nonet
} -result {1 {ron: */stacks.spice defines no subcircuit stack_hvn_w2_l0p45_nonet}} -match glob

test ron-5.4 {a missing netlist fails} -body {
    bench stack_hvn_w2_l0p45_s2 -netlist none.spice
} -result {1 {ron: missing: */none.spice}} -match glob

test ron-5.5 {an ngspice error fails} -body {
    bench stack_hvn_w2_l0p45_s1 -netlist broken.spice
} -result {1 {ron: ngspice: Error: unknown subckt: *}} -match glob

test ron-5.6 {an open drain, which leaves no current to divide by, fails} -body {
    bench stack_hvn_w2_l0p45_s1 -netlist open.spice
} -result {1 {ron: ngspice: Error: *}} -match glob

test ron-5.7 {a figure that is no number fails} -body {
    bench stack_hvn_w2_l0p45_s1 -path stub_garbled
} -result {1 {ron: ngspice printed ron_ohm as '1.2.3'}}

test ron-5.8 {a crashed ngspice fails, whatever it printed} -body {
    bench stack_hvn_w2_l0p45_s1 -path stub_crash
} -result {1 {ron: ngspice failed *}} -match glob

test ron-5.9 {a run outside signoff fails} -body {
    run env -u SIGNOFF_DIR [info nameofexecutable] $bench stack_hvn_w2_l0p45_s1
} -result {1 {ron: SIGNOFF_DIR is not set; this bench runs under signoff}}

test ron-5.10 {a cell list that cannot be read fails} -body {
    lassign [run env SIGNOFF_DIR=$work SIGNOFF_HEADER=[file join $cases header_tt.spice] \
                 SIGNOFF_NETLIST=[file join $cases stacks.spice] SIGNOFF_VDD=3.3 \
                 [info nameofexecutable] $bench -cells [file join $cases none.tcl] stack_hvn_w2_l0p45_s1] \
        status output
    list $status [string match "ron: cell list missing: *" $output]
} -result {1 1}

file delete -force $work
# ------------------------------------------------------------------------------
# Control deck opening shared by the benches
# ------------------------------------------------------------------------------

test control-head-1 {one thread and the deck sourced, no seed} -body {
    bench::control_head On-resistance ron.cir
} -result ".title On-resistance control\n.control\nset num_threads=1\nsource ron.cir\n"

test control-head-2 {a seed goes before the deck is sourced} -body {
    bench::control_head "Input offset" offset.cir 7
} -result ".title Input offset control\n.control\nset num_threads=1\nsetseed 7\nsource offset.cir\n"

cleanupTests
