# ==============================================================================
# npn_symmetry.test   Wiring capacitance symmetry bench of the npn pairs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root cells benches npn_symmetry.tcl]
set cases  [file join $here cases npn_symmetry]
set work   [file join [temporaryDirectory] npn_symmetry]
file mkdir $work

source $script

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the bench on one netlist ("" leaves SIGNOFF_NETLIST unset) and returns
# its exit status, standard output and standard error.
proc bench {netlist args} {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    if {$netlist ne ""} {
        set ::env(SIGNOFF_NETLIST) $netlist
    }
    set errors [file join $::work stderr.txt]
    try {
        set channel [open |[list [info nameofexecutable] $::script {*}$args 2> $errors] r]
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set errorcode [dict get $options -errorcode]
            set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS"
                    ? [lindex $errorcode 2] : "error: $message"}]
        }
    } finally {
        unset -nocomplain ::env(SIGNOFF_NETLIST)
        array set ::env $saved
    }
    return [list $status [string trim $output] [string trim [read_text $errors]]]
}

proc case {name {cell npn_case}} {
    bench [file join $::cases $name.spice] $cell
}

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

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

proc refused {result pattern} {
    lassign $result status output errors
    list $status $output [string match $pattern $errors]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# order_ab: CA 1.25 fF, CB 1.02 fF, BA 1.55 fF, BB 1.22 fF, CA-BA 0.05 fF,
# CB-BB 0.02 fF. order_ba swaps every A and B.
foreach {number name} {1.1 order_ab 1.2 order_ba} {
    test npn_symmetry-$number "$name: three figures whichever side is larger" -body {
        lassign [case $name] status output errors
        set found [figures $output]
        list $status $errors [near [dict get $found ccollector_ratio] [expr {1.25 / 1.02}] 1e-5] \
            [near [dict get $found cbase_ratio] [expr {1.55 / 1.22}] 1e-5] \
            [near [dict get $found ccb_ff] 0.03 1e-9]
    } -result {0 {} 1 1 1}
}

# Hand sums of the review's figures for npn_1x1_nx1_id, in fF:
#   CA  0.290 + 1.023 + 3.418 + 0.002 = 4.733
#   CB  0.017 + 1.429 + 3.418 + 0.003 = 4.867, ratio 1.028312
#   BA  0.290 + 1.042 + 3.416 + 0.003 = 4.751
#   BB  0.017 + 1.398 + 3.416 + 0.002 = 4.833, ratio 1.017259
#   CA-BA less CB-BB                  = 0.273
test npn_symmetry-1.3 {the review's cell: both ratios inside 1.05, the coupling far past 0.02 fF} -body {
    lassign [case review] status output
    set found [figures $output]
    list $status [near [dict get $found ccollector_ratio] 1.028312 1e-5] \
        [near [dict get $found cbase_ratio] 1.017259 1e-5] [near [dict get $found ccb_ff] 0.273 1e-9]
} -result {0 1 1 1}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test npn_symmetry-2.1 {limits of the spec rows} -body {
    list $npn_symmetry::ccollector_max $npn_symmetry::cbase_max $npn_symmetry::ccb_max_ff
} -result {1.05 1.05 0.02}

foreach {number name figure limit wanted above} {
    2.2 ccollector_past   ccollector_ratio ccollector_max 1.051 1
    2.3 ccollector_inside ccollector_ratio ccollector_max 1.049 0
    2.4 cbase_past        cbase_ratio      cbase_max      1.051 1
    2.5 cbase_inside      cbase_ratio      cbase_max      1.049 0
    2.6 ccb_past          ccb_ff           ccb_max_ff     0.021 1
    2.7 ccb_inside        ccb_ff           ccb_max_ff     0.019 0
} {
    test npn_symmetry-$number "$name: $figure $wanted against the limit" -body {
        lassign [case $name] status output
        set value [dict get [figures $output] $figure]
        list $status [near $value $wanted 1e-9] [expr {$value > [set npn_symmetry::$limit]}]
    } -result [list 0 1 $above]
}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test npn_symmetry-3.1 {missing netlist fails} -body {
    refused [bench [file join $cases nothere.spice] npn_case] "npn_symmetry: netlist missing: *nothere.spice"
} -result {1 {} 1}

test npn_symmetry-3.2 {SIGNOFF_NETLIST unset fails} -body {
    refused [bench "" npn_case] "npn_symmetry: SIGNOFF_NETLIST is not set*"
} -result {1 {} 1}

test npn_symmetry-3.3 {no cell argument fails} -body {
    refused [bench [file join $cases review.spice]] "npn_symmetry: usage: *"
} -result {1 {} 1}

test npn_symmetry-3.4 {netlist without the cell's subcircuit fails} -body {
    refused [case review npn_none] "npn_symmetry: *defines no subcircuit npn_none"
} -result {1 {} 1}

foreach {number name pattern} {
    3.5 no_port       "npn_symmetry: subcircuit npn_case has no port E *"
    3.6 no_cap_cb     "npn_symmetry: npn_case: net CB has no capacitor"
    3.7 zero_ba       "npn_symmetry: npn_case: net BA has a total capacitance of zero"
    3.8 garbled_value "npn_symmetry: *garbled_value.spice line 10: capacitor C2 value '1.0.2f' is not a number"
} {
    test npn_symmetry-$number "$name fails" -body {
        refused [case $name] $pattern
    } -result {1 {} 1}
}

test npn_symmetry-3.9 {a MOS pair's netlist is refused for want of the npn ports} -body {
    refused [bench [file join $here cases symmetry order_ab.spice] pair_case] \
        "npn_symmetry: subcircuit pair_case has no port CA *"
} -result {1 {} 1}

file delete -force $work
cleanupTests
