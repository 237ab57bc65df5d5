# ==============================================================================
# mim.test   Hand and simulated capacitance of the cap_cmim arrays
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set bench  [file join $root cells benches mim.tcl]
set cases  [file join $here cases mim]
set work   [file join [temporaryDirectory] mim_runs]
file delete -force $work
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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Corner headers in the form signoff writes for a command bench
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
foreach {corner mos other temp vdd} {
    tt      tt typ  27 3.3
    ss_slow ss wcs  85 3.0
    ff_fast ff bcs -40 3.6
} {
    set text "* $corner\n"
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos \
            cornerRES.lib res_$other cornerCAP.lib cap_$other cornerHBT.lib hbt_$other \
            cornerDIO.lib dio_$mos] {
        append text ".lib [file join $models $file] $section\n"
    }
    append text ".option seed=1\n.temp $temp\n.param vdd=$vdd\n"
    write_text [file join $work header_$corner.spice] $text
}
set tt_header [read_text [file join $work header_tt.spice]]
write_text [file join $work header_no_cap.spice] [regsub -line {^.*cornerCAP.*\n} $tt_header ""]

# Runs the bench on the test arrays of cases/mim, each run in a fresh
# folder, as signoff would. Options: -netlist FILE, -corner NAME (a header
# of the work folder), -path FOLDER (put first on PATH).
proc bench {cell args} {
    set options [dict merge {-netlist caps.spice -corner tt -path ""} $args]
    set corner [dict get $options -corner]
    set folder [file join $::work $cell.[incr ::runs]]
    file mkdir $folder
    set environment [list SIGNOFF_DIR=$folder \
                         SIGNOFF_HEADER=[file join $::work header_$corner.spice] \
                         SIGNOFF_NETLIST=[file join $::cases [dict get $options -netlist]] \
                         SIGNOFF_VDD=3.3 SIGNOFF_CORNER=$corner]
    if {[dict get $options -path] ne ""} {
        lappend environment PATH=[file join $::cases [dict get $options -path]]:$::env(PATH)
    }
    run env {*}$environment [info nameofexecutable] $::bench \
        -cells [file join $::cases cells.tcl] $cell
}
set runs 0

proc figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: '$line'"
        }
        dict set found $name $value
    }
    return $found
}

proc cell_params {name} {
    dict get [cell_list::of_kind cap_array [file join $::cases cells.tcl]] $name
}

set six [cell_params cap_6p]

# ------------------------------------------------------------------------------
# Hand value
# ------------------------------------------------------------------------------

# One unit: 1.5 * 25.76^2 + 0.04 * 2 * 51.52 = 995.3664 + 4.1216 = 999.488 fF,
# six of them 5996.928 fF
test mim-1.1 {the 6 pF array at the typical area capacitance, worked above} -body {
    format %.6f [mim::hand_pf $six typ]
} -result 5.996928

# 1.35 * 663.5776 + 4.1216 = 899.95136 fF and 1.65 * 663.5776 + 4.1216 = 1099.02464 fF
test mim-1.2 {bcs takes the minimum and wcs the maximum area capacitance} -body {
    list [format %.6f [mim::hand_pf $six bcs]] [format %.6f [mim::hand_pf $six wcs]]
} -result {5.399708 6.594148}

# A unit of 10 x 20 um: 1.5 * 200 + 0.04 * 60 = 302.4 fF
test mim-1.3 {two devices give one value each, A first} -body {
    lmap value [mim::hand_pf [cell_params cap_4x2p_cc] typ] {format %.4f $value}
} -result {1.2096 0.6048}

test mim-1.4 {a dict without W is refused} -body {
    mim::hand_pf [dict remove $six W] typ
} -returnCodes error -result {parameter dict lacks 'W'}

test mim-1.5 {three unit counts are refused} -body {
    mim::hand_pf [dict replace $six multiplier {2 2 2}] typ
} -returnCodes error -result {multiplier must hold one or two unit counts, not '2 2 2'}

test mim-1.6 {a unit count of zero is refused} -body {
    mim::hand_pf [dict replace $six multiplier {2 0}] typ
} -returnCodes error -result {unit count must be a positive integer, not '0'}

test mim-1.7 {an unknown capacitor case is refused} -body {
    mim::hand_pf $six fast
} -returnCodes error -result {no area capacitance for case 'fast'}

test mim-1.8 {a W that is no number is refused} -body {
    mim::hand_pf [cell_params cap_6p_wx] typ
} -returnCodes error -result {parameter W must be a positive number, not 'x'}

test mim-1.9 {the hand table prints the array at the three corners} -body {
    lassign [run [info nameofexecutable] [file join $root sizing mim.tcl] \
                 -cells [file join $cases cells_table.tcl]] status output
    list $status [lrange [split $output \n] 1 end]
} -result {0 {{cap_6p           tt       typ   5.9969} {cap_6p           ss_slow  wcs   6.5941} {cap_6p           ff_fast  bcs   5.3997}}}

test mim-1.10 {the hand table refuses a cell whose W is no number} -body {
    run [info nameofexecutable] [file join $root sizing mim.tcl] -cells [file join $cases cells.tcl]
} -result {1 {mim: parameter W must be a positive number, not 'x'}}

# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

test mim-2.1 {capacitor case of the three corner headers} -body {
    lmap corner {tt ss_slow ff_fast} {
        mim::header_case [read_text [file join $work header_$corner.spice]]
    }
} -result {typ wcs bcs}

test mim-2.2 {a header without the cornerCAP.lib line fails} -body {
    mim::header_case [read_text [file join $work header_no_cap.spice]]
} -returnCodes error -result {header has 0 cornerCAP.lib lines, not one}

test mim-2.3 {two cornerCAP.lib lines fail} -body {
    mim::header_case "$tt_header.lib cornerCAP.lib cap_wcs\n"
} -returnCodes error -result {header has 2 cornerCAP.lib lines, not one}

test mim-2.4 {an unknown capacitor section fails} -body {
    mim::header_case [string map {cap_typ cap_fast} $tt_header]
} -returnCodes error -result {header's cornerCAP.lib section is 'cap_fast', not one of cap_typ, cap_bcs, cap_wcs}

test mim-2.5 {a mismatch section is not a nominal case} -body {
    mim::header_case [string map {cap_typ cap_typ_mismatch} $tt_header]
} -returnCodes error -match glob -result {header's cornerCAP.lib section is 'cap_typ_mismatch', *}

# ------------------------------------------------------------------------------
# Worst error and ratio
# ------------------------------------------------------------------------------

test mim-3.1 {the worst error is found on the first device} -body {
    format %.4f [mim_bench::worst_error_pct {1.03 2.01} {1.0 2.0}]
} -result 3.0000

test mim-3.2 {the worst error is found on the second device} -body {
    format %.4f [mim_bench::worst_error_pct {1.01 1.94} {1.0 2.0}]
} -result 3.0000

test mim-3.3 {an error below the hand value counts as much as one above} -body {
    list [format %.4f [mim_bench::error_pct 1.02 1.0]] [format %.4f [mim_bench::error_pct 0.98 1.0]]
} -result {2.0000 2.0000}

test mim-3.4 {unequal counts of values and hand values fail} -body {
    mim_bench::worst_error_pct {1.0} {1.0 2.0}
} -returnCodes error -result {1 capacitances for 2 hand values}

test mim-3.5 {ratio error with A high and with B high} -body {
    list [format %.4f [mim_bench::ratio_error_pct {2.02 2.0} {2 2}]] \
         [format %.4f [mim_bench::ratio_error_pct {2.0 2.02} {2 2}]]
} -result {1.0000 0.9901}

test mim-3.6 {the ratio is taken against the unit counts} -body {
    format %.4f [mim_bench::ratio_error_pct {3.0 2.0} {3 2}]
} -result 0.0000

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The kit's model is CJ l w + CJSW 2 (l + w) with the values of the hand
# calculation, so the schematic arrays lie within 0.01 % of it. A 0.1 %
# band fails a factor of 2, half the unit area and a unit counted twice
# (16.7 % in six).
test mim-4.1 {6 pF array at tt within 0.1 % of the hand value} -body {
    lassign [bench cap_6p] status output
    set found [figures $output]
    set ratio [expr {[dict get $found c_t_pf] / [mim::hand_pf $six typ]}]
    list $status [lsort [dict keys $found]] [expr {abs($ratio - 1.0) < 1e-3}] \
         [expr {[dict get $found c_err_pct] < 0.1}]
} -result {0 {c_err_pct c_t_pf} 1 1}

test mim-4.2 {a unit counted twice is 16.7 % high} -body {
    lassign [bench cap_6p -netlist twice.spice] status output
    set found [figures $output]
    list $status [format %.1f [dict get $found c_err_pct]]
} -result {0 16.7}

test mim-4.3 {half the unit area is about 50 % low} -body {
    lassign [bench cap_6p -netlist half.spice] status output
    set found [figures $output]
    list $status [expr {[dict get $found c_err_pct] > 45}]
} -result {0 1}

test mim-4.4 {a B device counted once too often fails the ratio, not the A value} -body {
    lassign [bench cap_2x2p_cc -netlist twice.spice] status output
    set found [figures $output]
    list $status [format %.1f [dict get $found c_err_pct]] [format %.1f [dict get $found ratio_err_pct]] \
         [expr {abs([dict get $found c_a_pf] - 1.99898) < 1e-3}]
} -result {0 50.0 33.3 1}

test mim-4.5 {every array of the fixture within 0.1 % at all three headers} -body {
    set result {}
    foreach corner {tt ss_slow ff_fast} {
        foreach cell {cap_6p cap_2x2p_cc cap_4x2p_cc} {
            lassign [bench $cell -corner $corner] status output
            set found [figures $output]
            if {$status != 0 || [dict get $found c_err_pct] >= 0.1
                    || ([dict exists $found ratio_err_pct] && [dict get $found ratio_err_pct] >= 0.1)} {
                lappend result "$corner $cell: $output"
            }
        }
    }
    set result
} -result {}

test mim-4.6 {two devices print both values, the ratio and the wiring figures} -body {
    lassign [bench cap_4x2p_cc] status output
    list $status [lsort [dict keys [figures $output]]]
} -result {0 {c_a_pf c_b_pf c_err_pct ccouple_ff cwire_a_ff cwire_b_ff cwire_ratio ratio_err_pct}}

# ------------------------------------------------------------------------------
# Wiring of two devices
# ------------------------------------------------------------------------------

# 0.52 / 0.50 = 1.04, with TOPB the larger in cap_2x2p_cc and TOPA, from
# 0.30 fF on a piece and 0.22 fF on the port, in cap_4x2p_cc
test mim-6.1 {the wiring ratio is larger over smaller with either plate the larger} -body {
    set result {}
    foreach cell {cap_2x2p_cc cap_4x2p_cc} {
        lassign [bench $cell] status output
        set found [figures $output]
        lappend result $status [dict get $found cwire_a_ff] [dict get $found cwire_b_ff] \
            [dict get $found cwire_ratio]
    }
    set result
} -result {0 0.5000 0.5200 1.04000 0 0.5200 0.5000 1.04000}

# The AC current into the held TOPB against the 12.15 fF and 3.3 fF drawn
# between the plates. On the extraction of cap_2x2p_cc at commit 361442d
# the bench read 12.1482 fF, the extracted capacitor's 1.21482e-14 F.
test mim-6.2 {the coupling from the AC run matches the capacitor between the plates} -body {
    set result {}
    foreach {cell hand} {cap_2x2p_cc 12.15 cap_4x2p_cc 3.3} {
        lassign [bench $cell] status output
        lappend result $status [expr {abs([dict get [figures $output] ccouple_ff] - $hand) < 0.01}]
    }
    set result
} -result {0 1 0 1}

test mim-6.3 {the wiring ratio is the same in both orders} -body {
    list [format %.5f [mim_bench::wiring_ratio {6.46e-15 10.53e-15}]] \
         [format %.5f [mim_bench::wiring_ratio {10.53e-15 6.46e-15}]]
} -result {1.63003 1.63003}

test mim-6.4 {a wiring value of zero cannot give a ratio} -body {
    mim_bench::wiring_ratio {0.0 1e-15}
} -returnCodes error -result {wiring ratio of '0.0 1e-15'}

test mim-6.5 {a netlist without wiring from TOPB to BOT fails} -body {
    bench cap_2x2p_nowire -netlist wiring.spice
} -match glob -result {1 {mim: cap_2x2p_nowire: TOPB has no wiring capacitance to BOT in */wiring.spice}}

test mim-6.6 {a garbled capacitor value fails} -body {
    bench cap_2x2p_garbled -netlist wiring.spice
} -match glob -result {1 {mim: cap_2x2p_garbled: */wiring.spice line * capacitor Cw1 value '0.5.2f' is not a number}}

test mim-6.7 {wiring hidden in a subcircuit fails} -body {
    bench cap_2x2p_flat -netlist wiring.spice
} -match glob -result {1 {mim: cap_2x2p_flat: */wiring.spice line *: cap_2x2p_flat is not flat, it instantiates wires}}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test mim-5.1 {a cell missing from the cell list fails} -body {
    bench cap_9p
} -match glob -result {1 {mim: cap_9p is no cap_array cell of */cases/mim/cells.tcl}}

test mim-5.2 {a resistor string is refused} -body {
    bench res_5k_w2_f4
} -match glob -result {1 {mim: res_5k_w2_f4 is no cap_array cell of *}}

test mim-5.3 {a netlist without the cell's subcircuit fails} -body {
    bench cap_6p_nonet
} -match glob -result {1 {mim: */caps.spice defines no subcircuit cap_6p_nonet}}

test mim-5.4 {a substrate port on a continuation line makes three ports and fails} -body {
    bench cap_6p -netlist ports.spice
} -match glob -result {1 {mim: cap_6p in */ports.spice has 3 ports (TOP BOT SUB), the bench connects 2}}

test mim-5.5 {a missing netlist fails} -body {
    bench cap_6p -netlist none.spice
} -match glob -result {1 {mim: missing: */none.spice}}

test mim-5.6 {an ngspice error fails} -body {
    bench cap_6p -netlist broken.spice
} -match glob -result {1 {mim: ngspice: * (see *)}}

test mim-5.7 {a cell whose W is no number fails} -body {
    bench cap_6p_wx
} -result {1 {mim: cap_6p_wx: parameter W must be a positive number, not 'x'}}

test mim-5.8 {a header without the cornerCAP.lib line fails} -body {
    bench cap_6p -corner no_cap
} -result {1 {mim: cap_6p: header has 0 cornerCAP.lib lines, not one}}

test mim-5.9 {a figure that is no number fails} -body {
    bench cap_6p -path stub_garbled
} -result {1 {mim: ngspice printed c_t as '5.99.7e-12'}}

test mim-5.10 {a capacitance of no size fails} -body {
    bench cap_6p -path stub_negative
} -result {1 {mim: c_t is 0 F}}

test mim-5.11 {a crashed ngspice fails, whatever it printed} -body {
    bench cap_6p -path stub_crash
} -match glob -result {1 {mim: ngspice failed *}}

test mim-5.12 {a run without a header fails} -body {
    run env -u SIGNOFF_HEADER SIGNOFF_DIR=$work SIGNOFF_NETLIST=[file join $cases caps.spice] \
        SIGNOFF_VDD=3.3 [info nameofexecutable] $bench -cells [file join $cases cells.tcl] cap_6p
} -result {1 {mim: SIGNOFF_HEADER is not set; this bench runs under signoff}}

file delete -force $work
cleanupTests
