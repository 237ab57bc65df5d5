# ==============================================================================
# symmetry.test   Wiring capacitance symmetry bench of the pair cells
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here     [file dirname [file normalize [info script]]]
set root     [file dirname $here]
set script   [file join $root cells benches symmetry.tcl]
set cases    [file join $here cases symmetry]
set fixtures [file join $here fixtures pair]
set work     [file join [temporaryDirectory] symmetry]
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

proc case {name {cell pair_case}} {
    bench [file join $::cases $name.spice] $cell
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

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# Status, empty standard output, and whether standard error matches
proc refused {result pattern} {
    lassign $result status output errors
    list $status $output [string match $pattern $errors]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# order_ab: DA 1.17 fF, DB 1.00 fF, GA 1.50 fF, GB 1.20 fF, DB-GA 0.05 fF,
# DA-GB 0.02 fF. order_ba swaps every A and B.
test symmetry-1.1 {A side larger: three figure lines and nothing on stderr} -body {
    case order_ab
} -result {0 {cdrain_ratio = 1.17
cgate_ratio = 1.25
ccross_ff = 0.03} {}}

test symmetry-1.2 {B side larger gives the same figures} -body {
    case order_ba
} -result {0 {cdrain_ratio = 1.17
cgate_ratio = 1.25
ccross_ff = 0.03} {}}

# DA 1.25 fF, DB 1.45 fF, GA 2.00 fF, GB 2.25 fF, DB-GA 0.25 fF, DA-GB 0.05 fF
test symmetry-1.3 {rc pieces NET__* count for their net, inner capacitors for none, continued lines join} -body {
    lassign [case pieces] status output
    set found [figures $output]
    list $status [near [dict get $found cdrain_ratio] 1.16 1e-9] \
        [near [dict get $found cgate_ratio] 1.125 1e-9] [near [dict get $found ccross_ff] 0.2 1e-9]
} -result {0 1 1 1}

test symmetry-1.4 {capacitors of another subcircuit in the file do not count} -body {
    case two_cells
} -result {0 {cdrain_ratio = 1.17
cgate_ratio = 1.25
ccross_ff = 0.03} {}}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test symmetry-2.1 {limits of the spec rows} -body {
    list $symmetry::cdrain_max $symmetry::cgate_max $symmetry::ccross_max_ff
} -result {1.05 1.05 0.02}

foreach {number name figure limit wanted above} {
    2.2 cdrain_past  cdrain_ratio cdrain_max    1.051 1
    2.3 cdrain_inside cdrain_ratio cdrain_max   1.049 0
    2.4 cgate_past   cgate_ratio  cgate_max     1.051 1
    2.5 cgate_inside cgate_ratio  cgate_max     1.049 0
    2.6 ccross_past  ccross_ff    ccross_max_ff 0.021 1
    2.7 ccross_inside ccross_ff   ccross_max_ff 0.019 0
} {
    test symmetry-$number "$name: $figure $wanted against the limit" -body {
        lassign [case $name] status output
        set value [dict get [figures $output] $figure]
        list $status [near $value $wanted 1e-9] [expr {$value > [set symmetry::$limit]}]
    } -result [list 0 1 $above]
}

# ------------------------------------------------------------------------------
# Extraction before the redraw
# ------------------------------------------------------------------------------

set extracted [file join $fixtures pair_hvn_w2_l1_f4_cc.extracted.spice]

# Hand sums of the fixture's lines, in fF:
#   DA     Cw0 + Cw5 + Cw6 + Cw7 + Cw8   = 7.76499
#   DB     Cw1 + Cw5 + Cw9 + Cw10 + Cw11 = 5.22149
#   DB-GA  Cw9 = 0.19653, DA-GB  Cw7 = 0.00134
# The issue quotes DA as 7.77 fF, which is 7.765 rounded a second time.
test symmetry-3.1 {reader against the hand sums of the extraction} -body {
    set netlist [symmetry::read_netlist $extracted pair_hvn_w2_l1_f4_cc]
    set sums [symmetry::sums [dict get $netlist capacitors]]
    set total [dict get $sums total]
    set coupling [dict get $sums coupling]
    list [near [expr {[dict get $total DA] * 1e15}] 7.76499 1e-6] \
        [near [expr {[dict get $total DB] * 1e15}] 5.22149 1e-6] \
        [near [expr {[dict get $coupling {DB GA}] * 1e15}] 0.19653 1e-6] \
        [near [expr {[dict get $coupling {DA GB}] * 1e15}] 0.00134 1e-6]
} -result {1 1 1 1}

test symmetry-3.2 {bench on the extraction: cdrain 1.488 and ccross 0.196 fF} -body {
    lassign [bench $extracted pair_hvn_w2_l1_f4_cc] status output errors
    set found [figures $output]
    list $status $errors [near [dict get $found cdrain_ratio] 1.488 0.002] \
        [near [dict get $found ccross_ff] 0.196 0.002]
} -result {0 {} 1 1}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test symmetry-4.1 {missing netlist fails} -body {
    refused [bench [file join $cases nothere.spice] pair_case] "symmetry: netlist missing: *nothere.spice"
} -result {1 {} 1}

test symmetry-4.2 {folder in place of the netlist fails} -body {
    refused [bench $cases pair_case] "symmetry: netlist missing: *"
} -result {1 {} 1}

test symmetry-4.3 {SIGNOFF_NETLIST unset fails} -body {
    refused [bench "" pair_case] "symmetry: SIGNOFF_NETLIST is not set*"
} -result {1 {} 1}

test symmetry-4.4 {no cell argument fails} -body {
    refused [bench [file join $cases order_ab.spice]] "symmetry: usage: *"
} -result {1 {} 1}

test symmetry-4.5 {two cell arguments fail} -body {
    refused [bench [file join $cases order_ab.spice] pair_case pair_case] "symmetry: usage: *"
} -result {1 {} 1}

test symmetry-4.6 {netlist without the cell's subcircuit fails} -body {
    refused [case order_ab pair_none] "symmetry: *defines no subcircuit pair_none"
} -result {1 {} 1}

foreach {number name pattern} {
    4.7  no_port       "symmetry: subcircuit pair_case has no port GB *"
    4.8  no_ends       "symmetry: *no_ends.spice: subcircuit pair_case has no .ends"
    4.9  garbled_value "symmetry: *garbled_value.spice line 7: capacitor C3 value '1.2.3f' is not a number"
    4.10 short_line    "symmetry: *short_line.spice line 7: capacitor line has too few fields: *"
    4.11 extra_field   "symmetry: *extra_field.spice line 6: capacitor line holds more than *"
    4.12 negative      "symmetry: *negative.spice line 8: capacitor C4 is negative (-1.18f)"
    4.13 no_cap_db     "symmetry: pair_case: net DB has no capacitor"
    4.14 no_cap_ga     "symmetry: pair_case: net GA has no capacitor"
    4.15 zero_gb       "symmetry: pair_case: net GB has a total capacitance of zero"
    4.16 not_flat      "symmetry: *not_flat.spice line 13: pair_case is not flat, it instantiates wire"
    4.17 twice_defined "symmetry: *twice_defined.spice defines subcircuit pair_case 2 times"
} {
    test symmetry-$number "$name fails" -body {
        refused [case $name] $pattern
    } -result {1 {} 1}
}

# ------------------------------------------------------------------------------
# SPICE values
# ------------------------------------------------------------------------------

test symmetry-5.1 {plain, exponent and scaled values} -body {
    set wrong {}
    foreach {text wanted} {
        3.79882e-15 3.79882e-15  1E-15 1e-15  1f 1e-15  1F 1e-15  .5f 5e-16
        1.5p 1.5e-12  2N 2e-9  3u 3e-6  4m 4e-3  4M 4e-3  5meg 5e6  5MEG 5e6
        010f 1e-14  +2f 2e-15  1.f 1e-15  1e+3f 1e-12  7 7.0  0 0.0
    } {
        set value [symmetry::value $text]
        if {abs($value - $wanted) > 1e-12 * abs($wanted)} {
            lappend wrong $text $value
        }
    }
    set wrong
} -result {}

test symmetry-5.2 {values that are no SPICE number are refused} -body {
    lmap text {1.2.3f abc 1e f1 0x10 inf nan 1fF 1x {} 1e999 -} {
        expr {[catch {symmetry::value $text}] ? "refused" : $text}
    }
} -result [lrepeat 12 refused]

test symmetry-5.3 {nodes named as their port, its pieces, or themselves} -body {
    lmap node {DA da GB__label4xt0 db__t1 DBX S__a__b 0 untied_substrate} {
        symmetry::net $node
    }
} -result {DA DA GB DB dbx S 0 untied_substrate}

file delete -force $work
cleanupTests
