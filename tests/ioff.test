# ==============================================================================
# ioff.test   Off-current bench of the stacked switches
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set bench  [file join $root cells benches ioff.tcl]
set cases  [file join $here cases ioff]
set work   [file join [temporaryDirectory] ioff_runs]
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

# Runs the bench on the test subcircuits of cases/ioff at tt, each run in a
# fresh folder, as signoff would. Options: -netlist FILE, -vdd V, -path
# FOLDER (put first on PATH), -script FILE.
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

# Figures of the bench's output as a dict
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    if {[dict size $found] != 3} {
        error "no figures in '$output'"
    }
    return $found
}

# Drain current of a plain ngspice deck written by the test, in fA, flowing
# into the node DRAIN from its source VD
proc plain_deck {name devices drain rail} {
    set folder [file join $::work plain_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set deck "* Off current of $name, plain deck\n"
    append deck ".lib cornerMOShv.lib mos_tt\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append deck $devices
    append deck "VD DR 0 dc=$drain\nVH RAIL 0 dc=$rail\n"
    append deck ".control\nset num_threads=1\nop\nprint i(vd)\n.endc\n.end\n"
    set channel [open [file join $folder deck.cir] w]
    puts -nonewline $channel $deck
    close $channel
    set previous [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b deck.cir 2>@1} log]
    cd $previous
    if {$status || ![regexp -line {^i\(vd\) = (\S+)$} $log -> current]} {
        error "plain ngspice run failed: $log"
    }
    return [expr {-$current * 1e15}]
}

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

test ioff-1.1 {NMOS: source on ground, drain at VDD} -body {
    dict map {node value} [ioff::bias sg13_hv_nmos 3.3] {format %.3f $value}
} -result {source 0.000 drain 3.300}

test ioff-1.2 {PMOS: source on the rail, drain on ground} -body {
    dict map {node value} [ioff::bias sg13_hv_pmos 3.0] {format %.3f $value}
} -result {source 3.000 drain 0.000}

test ioff-1.3 {hv at the 3.6 V corners held at the 3.3 V rating} -body {
    list [format %.3f [dict get [ioff::bias sg13_hv_nmos 3.6] drain]] \
         [format %.3f [dict get [ioff::bias sg13_hv_pmos 3.6] source]]
} -result {3.300 3.300}

test ioff-1.4 {lv at 1.2 V scaled with VDD} -body {
    format %.4f [dict get [ioff::bias sg13_lv_nmos 3.6] drain]
} -result 1.3091

test ioff-1.5 {a drain voltage past the hv rating is refused} -body {
    bench stack_hvn_w2_l0p45_s2 -vdd 3.6 -script [file join $cases overdrive.tcl]
} -result {1 {ioff: sg13_hv_nmos would see 3.6 V, above its 3.3 V rating}}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

test ioff-2.1 {every gate and the bulk on the source} -body {
    set params {device sg13_hv_nmos W 1 L 0.45 series 4 fingers 2 multiplier 1}
    set text [ioff::circuit stack_test $params header.spice cells.spice [ioff::bias sg13_hv_nmos 3.3]]
    lsearch -inline -regexp [split $text \n] {^XDUT}
} -result {XDUT D X1 X2 X3 S S S S S S stack_test}

test ioff-2.2 {bare devices of a two-high stack from the dict} -body {
    ioff::bare_lines {device sg13_hv_pmos W 0.4 L 4 series 2 fingers 3 multiplier 2}
} -result {{XN1 DN S XN1 S sg13_hv_pmos w=1.2u l=4u ng=3 m=2} {XN2 XN1 S S S sg13_hv_pmos w=1.2u l=4u ng=3 m=2}}

# ------------------------------------------------------------------------------
# Simulation against plain ngspice
# ------------------------------------------------------------------------------

# The subcircuits of stacks.spice hold no dummy, so both figures must agree,
# and the bare figure must equal the same devices in a plain deck.
foreach {cell devices drain rail} {
    stack_hvn_w2_l0p45_s2
        "XM1 DR 0 X1 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1\nXM2 X1 0 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1\n"
        3.3 0
    stack_hvp_w0p4_l4_s2
        "XM1 DR RAIL X1 RAIL sg13_hv_pmos w=0.4u l=4u ng=1 m=1\nXM2 X1 RAIL RAIL RAIL sg13_hv_pmos w=0.4u l=4u ng=1 m=1\n"
        0 3.3
    stack_hvn_w2_l0p45_f16
        "XM1 DR 0 0 0 sg13_hv_nmos w=32u l=0.45u ng=16 m=1\n"
        3.3 0
    stack_lvn_w1_l0p13_f2
        "XM1 DR 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1\n"
        1.2 0
} {
    test ioff-3-$cell "$cell against the same devices in plain ngspice" -body {
        lassign [bench $cell] status output
        set found [figures $output]
        set hand [plain_deck $cell [subst -nocommands -novariables $devices] $drain $rail]
        if {$drain == 0} {
            set hand [expr {-$hand}]
        }
        list $status [expr {abs([dict get $found err_pct]) < 0.01}] \
             [expr {abs([dict get $found bare_fa] / $hand - 1) < 0.01}] [expr {$hand > 0}]
    } -result {0 1 1 1}
}

# 806032 / 805983 - 1 = 6.08e-5, which whole-number division would give as 0
test ioff-3.6 {figures printed as whole numbers divide as reals} -body {
    lassign [bench stack_hvn_w2_l0p45_s2 -path stub_whole] status output
    list $status [dict get [figures $output] err_pct]
} -result {0 0.0061}

test ioff-3.5 {a dummy from D to S is caught} -body {
    lassign [bench stack_hvn_w2_l0p45_ds] status output
    list $status [expr {[dict get [figures $output] err_pct] > 100}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test ioff-4.1 {a cell missing from the cell list fails} -body {
    bench stack_hvn_w9_l0p45_s2
} -result {1 {ioff: stack_hvn_w9_l0p45_s2 is no stack cell of */cases/ioff/cells.tcl}} -match glob

test ioff-4.2 {a pair cell is refused} -body {
    lindex [bench pair_hvn_w2_l1_f4_cc] 0
} -result 1

test ioff-4.3 {a netlist without the cell's subcircuit fails} -body {
    bench stack_hvn_w2_l0p45_nonet
} -result {1 {ioff: */stacks.spice defines no subcircuit stack_hvn_w2_l0p45_nonet}} -match glob

test ioff-4.4 {a missing netlist fails} -body {
    bench stack_hvn_w2_l0p45_s2 -netlist none.spice
} -result {1 {ioff: missing: */none.spice}} -match glob

test ioff-4.5 {a subcircuit with a port missing fails} -body {
    bench stack_hvn_w2_l0p45_s2 -netlist ports.spice
} -result {1 {ioff: stack_hvn_w2_l0p45_s2 in */ports.spice has 5 ports (D G1 G2 S B), the bench connects 6}} -match glob

test ioff-4.6 {an ngspice error fails} -body {
    bench stack_hvn_w2_l0p45_s2 -netlist broken.spice
} -result {1 {ioff: ngspice: *}} -match glob

test ioff-4.7 {a figure that is no number fails} -body {
    bench stack_hvn_w2_l0p45_s2 -path stub_garbled
} -result {1 {ioff: ngspice printed ioff_fa as '5.0.1'}}

test ioff-4.8 {a crashed ngspice fails, whatever it printed} -body {
    bench stack_hvn_w2_l0p45_s2 -path stub_crash
} -result {1 {ioff: ngspice failed *}} -match glob

test ioff-4.9 {a current out of the drain fails} -body {
    bench stack_hvn_w2_l0p45_s2 -path stub_negative
} -result {1 {ioff: ngspice printed ioff_fa as '-50', not an off current into the drain}}

test ioff-4.10 {a missing figure fails} -body {
    bench stack_hvn_w2_l0p45_s2 -path stub_missing
} -result {1 {ioff: ngspice printed no bare_fa}}

test ioff-4.11 {a run outside signoff fails} -body {
    run env -u SIGNOFF_DIR [info nameofexecutable] $bench stack_hvn_w2_l0p45_s2
} -result {1 {ioff: SIGNOFF_DIR is not set; this bench runs under signoff}}

test ioff-4.12 {a VDD that is no number fails} -body {
    bench stack_hvn_w2_l0p45_s2 -vdd 3.3V
} -result {1 {ioff: SIGNOFF_VDD is not a positive number: '3.3V'}}

file delete -force $work
cleanupTests
