# ==============================================================================
# rstring.test   Hand and simulated resistance of the rppd strings
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set bench  [file join $root cells benches rstring.tcl]
set cases  [file join $here cases rstring]
set work   [file join [temporaryDirectory] rstring_runs]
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
write_text [file join $work header_no_res.spice] [regsub -line {^.*cornerRES.*\n} $tt_header ""]
write_text [file join $work header_no_temp.spice] [regsub -line {^\.temp.*\n} $tt_header ""]

# Runs the bench on the test strings of cases/rstring, each run in a
# fresh folder, as signoff would. Options: -netlist FILE, -corner NAME (a
# header of the work folder), -path FOLDER (put first on PATH).
proc bench {cell args} {
    set options [dict merge {-netlist strings.spice -corner tt -path ""} $args]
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
    dict get [cell_list::of_kind res_string [file join $::cases cells.tcl]] $name
}

set five_k [cell_params res_5k_w2_f4]

# ------------------------------------------------------------------------------
# Hand value
# ------------------------------------------------------------------------------

# 4 * (260 * 9.375 / 2.006 + 2 * 35 / 2) = 4 * (1215.105 + 35) = 5000.42 Ohm
test rstring-1.1 {the 5 kOhm string at typical sheet resistance and 27 C, worked above} -body {
    format %.2f [rppd::hand_ohm $five_k typ 27 27]
} -result 5000.42

# 4 * (235 * 9.375 / 2.006 + 35) = 4533.07 Ohm, 4 * (285 * 9.375 / 2.006 + 35) = 5467.77 Ohm
test rstring-1.2 {bcs takes the minimum and wcs the maximum sheet resistance} -body {
    list [format %.2f [rppd::hand_ohm $five_k bcs 27 27]] \
         [format %.2f [rppd::hand_ohm $five_k wcs 27 27]]
} -result {4533.07 5467.77}

# dT = 58 K: sheet part times 1 + 170e-6 * 58 + 0.4e-6 * 58^2 = 1.0112056,
# end part times 1 - 950e-6 * 58 = 0.9449:
# 4 * (1215.105 * 1.0112056 + 35 * 0.9449) = 5047.17 Ohm
test rstring-1.3 {temperature coefficients of the sheet and end parts at 85 C} -body {
    format %.2f [rppd::hand_ohm $five_k typ 85 27]
} -result 5047.17

# 3 * (260 * 2 / 0.506 + 2 * 35 / 0.5) / 2 = 1751.50 Ohm
test rstring-1.4 {bars in parallel divide a segment} -body {
    format %.2f [rppd::hand_ohm [cell_params res_wmin_w0p5_f3_m2] typ 27 27]
} -result 1751.50

test rstring-1.5 {a dict without fingers is refused} -body {
    rppd::hand_ohm [dict remove $five_k fingers] typ 27 27
} -returnCodes error -result {parameter dict lacks 'fingers'}

test rstring-1.6 {a fractional finger count is refused} -body {
    rppd::hand_ohm [dict replace $five_k fingers 2.5] typ 27 27
} -returnCodes error -result {parameter fingers must be an integer, not '2.5'}

test rstring-1.7 {an unknown resistor case is refused} -body {
    rppd::hand_ohm $five_k fast 27 27
} -returnCodes error -result {no sheet resistance for case 'fast'}

test rstring-1.8 {a garbled temperature is refused} -body {
    rppd::hand_ohm $five_k typ hot 27
} -returnCodes error -result {temperature must be a number, not 'hot'}

test rstring-1.9 {the hand table prints the string at the three corners} -body {
    lassign [run [info nameofexecutable] [file join $root sizing rppd.tcl] \
                 -cells [file join $cases cells_table.tcl]] status output
    list $status [lrange [split $output \n] 1 end]
} -result {0 {{res_5k_w2_f4           tt       typ        27     5000.4} {res_5k_w2_f4           ss_slow  wcs        85     5519.8} {res_5k_w2_f4           ff_fast  bcs       -40     4499.8}}}

test rstring-1.10 {the hand table refuses a cell whose fingers are no number} -body {
    run [info nameofexecutable] [file join $root sizing rppd.tcl] -cells [file join $cases cells.tcl]
} -result {1 {rppd: parameter fingers must be a positive number, not 'x'}}

# ------------------------------------------------------------------------------
# Reference temperature
# ------------------------------------------------------------------------------

proc reference {card source} {
    set rppd::models_file  [expr {$card eq "" ? "" : [file join $::cases $card]}]
    set rppd::model_source [expr {$source eq "" ? "" : [file join $::cases $source]}]
    try {
        rppd::reference_c
    } finally {
        set rppd::models_file  ""
        set rppd::model_source ""
    }
}

test rstring-2.1 {the kit's rppd card leaves tnom to the r3_cmc default of 27 C} -body {
    reference "" ""
} -result 27.0

test rstring-2.2 {a tnom on the card wins over the model default} -body {
    reference card_tnom.lib source_default.va
} -result 25

test rstring-2.3 {without a tnom on the card the model default is read} -body {
    reference card_plain.lib source_default.va
} -result 21.0

test rstring-2.4 {no tnom anywhere fails} -body {
    reference card_plain.lib source_none.va
} -returnCodes error -match glob -result {no tnom in */card_plain.lib nor a tnom default in */source_none.va}

test rstring-2.5 {a model file without the res_rppd card fails} -body {
    reference card_none.lib source_default.va
} -returnCodes error -match glob -result {*/card_none.lib has no res_rppd r3_cmc card}

test rstring-2.6 {a tnom that is no number fails} -body {
    reference card_garbled.lib source_default.va
} -returnCodes error -match glob -result {tnom in */card_garbled.lib is not a number: 'warm'}

test rstring-2.7 {a missing model file fails} -body {
    reference none.lib source_default.va
} -returnCodes error -match glob -result {kit file missing: */none.lib}

# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

test rstring-3.1 {case and temperature of the three corner headers} -body {
    lmap corner {tt ss_slow ff_fast} {
        rppd::header_corner [read_text [file join $work header_$corner.spice]]
    }
} -result {{case typ temp 27} {case wcs temp 85} {case bcs temp -40}}

test rstring-3.2 {a header without the cornerRES.lib line fails} -body {
    rppd::header_corner [read_text [file join $work header_no_res.spice]]
} -returnCodes error -result {header has 0 cornerRES.lib lines, not one}

test rstring-3.3 {a header without the .temp line fails} -body {
    rppd::header_corner [read_text [file join $work header_no_temp.spice]]
} -returnCodes error -result {header has 0 .temp lines, not one}

test rstring-3.4 {an unknown resistor section fails} -body {
    rppd::header_corner [string map {res_typ res_fast} $tt_header]
} -returnCodes error -result {header's cornerRES.lib section is 'res_fast', not one of res_typ, res_bcs, res_wcs}

test rstring-3.5 {a cornerRES.lib line without a section fails} -body {
    rppd::header_corner [string map {" res_typ" ""} $tt_header]
} -returnCodes error -match glob -result {header's cornerRES.lib section is '', *}

test rstring-3.6 {a temperature that is no number fails} -body {
    rppd::header_corner [string map {".temp 27" ".temp 27C"} $tt_header]
} -returnCodes error -result {header's .temp is '27C', not a number}

test rstring-3.7 {two .temp lines fail} -body {
    rppd::header_corner "$tt_header.temp 85\n"
} -returnCodes error -result {header has 2 .temp lines, not one}

test rstring-3.8 {a mismatch section is not a nominal case} -body {
    rppd::header_corner [string map {res_typ res_typ_mismatch} $tt_header]
} -returnCodes error -match glob -result {header's cornerRES.lib section is 'res_typ_mismatch', *}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

test rstring-4.1 {taps at k / fingers have no error} -body {
    rstring_bench::tap_error_pct {0.25 0.5 0.75} 4
} -result 0.0

test rstring-4.2 {the largest tap error is found on T1, listed first} -body {
    format %.4f [rstring_bench::tap_error_pct {0.26 0.502 0.749} 4]
} -result 1.0000

test rstring-4.3 {the largest tap error is found on T3, listed last} -body {
    format %.4f [rstring_bench::tap_error_pct {0.251 0.498 0.74} 4]
} -result 1.0000

test rstring-4.4 {a count of fractions other than fingers - 1 fails} -body {
    rstring_bench::tap_error_pct {0.25 0.5} 4
} -returnCodes error -result {2 tap fractions for 4 fingers}

test rstring-4.5 {resistance error both ways} -body {
    list [rstring_bench::error_pct 102.0 100.0] [rstring_bench::error_pct 98.0 100.0]
} -result {2.0 2.0}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The kit's model widens every bar by a further 6 nm, lowers the sheet part
# by 0.3 % for its depletion term and puts its bcs and wcs sheet resistances
# 1 Ohm outside the specification's, so the simulation lies within 1.4 % of
# the hand value at the three headers. A 5 % band fails a factor of 2 and a
# segment counted twice (25 %).
test rstring-5.1 {5 kOhm string at tt: resistance within 5 % and taps within 0.5 %} -body {
    lassign [bench res_5k_w2_f4] status output
    set found [figures $output]
    set ratio [expr {1e3 * [dict get $found r_kohm] / [rppd::hand_ohm $five_k typ 27 27]}]
    list $status [lsort [dict keys $found]] [expr {$ratio > 0.95 && $ratio < 1.05}] \
         [expr {[dict get $found r_err_pct] < 5}] [expr {[dict get $found tap_err_pct] < 0.5}]
} -result {0 {r_err_pct r_kohm tap_err_pct} 1 1 1}

test rstring-5.2 {a segment counted twice is 25 % high and moves the taps} -body {
    lassign [bench res_5k_w2_f4 -netlist twice.spice] status output
    set found [figures $output]
    list $status [expr {[dict get $found r_err_pct] > 20}] [expr {[dict get $found tap_err_pct] > 5}]
} -result {0 1 1}

test rstring-5.3 {segments of one bar where two are drawn double the resistance} -body {
    lassign [bench res_wmin_w0p5_f3_m2 -netlist single.spice] status output
    set found [figures $output]
    list $status [expr {[dict get $found r_err_pct] > 90}] [expr {[dict get $found tap_err_pct] < 0.5}]
} -result {0 1 1}

test rstring-5.4 {every string of the fixture within 2 % at all three headers} -body {
    set result {}
    foreach corner {tt ss_slow ff_fast} {
        foreach cell {res_5k_w2_f4 res_10k_w2_f8 res_wmin_w0p5_f3_m2} {
            lassign [bench $cell -corner $corner] status output
            set found [figures $output]
            if {$status != 0 || [dict get $found r_err_pct] >= 2 || [dict get $found tap_err_pct] >= 0.5} {
                lappend result "$corner $cell: $output"
            }
        }
    }
    set result
} -result {}

test rstring-5.5 {a string of one segment prints no tap figure} -body {
    lassign [bench res_w2_f1] status output
    list $status [lsort [dict keys [figures $output]]]
} -result {0 {r_err_pct r_kohm}}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test rstring-6.1 {a cell missing from the cell list fails} -body {
    bench res_2k_w2_f4
} -match glob -result {1 {rstring: res_2k_w2_f4 is no res_string cell of */cases/rstring/cells.tcl}}

test rstring-6.2 {an npn pair is refused} -body {
    bench npn_1x8_nx1_cc
} -match glob -result {1 {rstring: npn_1x8_nx1_cc is no res_string cell of *}}

test rstring-6.3 {a netlist without the cell's subcircuit fails} -body {
    bench res_5k_w2_f4_nonet
} -match glob -result {1 {rstring: */strings.spice defines no subcircuit res_5k_w2_f4_nonet}}

test rstring-6.4 {a body port on a continuation line makes six ports and fails} -body {
    bench res_5k_w2_f4 -netlist ports.spice
} -match glob -result {1 {rstring: res_5k_w2_f4 in */ports.spice has 6 ports (A B T1 T2 T3 BODY), the bench connects 5}}

test rstring-6.5 {a missing netlist fails} -body {
    bench res_5k_w2_f4 -netlist none.spice
} -match glob -result {1 {rstring: missing: */none.spice}}

test rstring-6.6 {an ngspice error fails} -body {
    bench res_5k_w2_f4 -netlist broken.spice
} -match glob -result {1 {rstring: ngspice: Error: unknown subckt: * (see *)}}

test rstring-6.7 {a cell whose fingers are no number fails} -body {
    bench res_5k_w2_fx
} -result {1 {rstring: res_5k_w2_fx: parameter fingers must be a positive number, not 'x'}}

test rstring-6.8 {a header without the cornerRES.lib line fails} -body {
    bench res_5k_w2_f4 -corner no_res
} -result {1 {rstring: res_5k_w2_f4: header has 0 cornerRES.lib lines, not one}}

test rstring-6.9 {a header without the .temp line fails} -body {
    bench res_5k_w2_f4 -corner no_temp
} -result {1 {rstring: res_5k_w2_f4: header has 0 .temp lines, not one}}

test rstring-6.10 {a figure that is no number fails} -body {
    bench res_5k_w2_f4 -path stub_garbled
} -result {1 {rstring: ngspice printed v_b as '0.05.0'}}

test rstring-6.11 {a drop the wrong way fails} -body {
    bench res_5k_w2_f4 -path stub_negative
} -result {1 {rstring: V(AB) is -0.05 V with the current into B}}

test rstring-6.12 {a crashed ngspice fails, whatever it printed} -body {
    bench res_5k_w2_f4 -path stub_crash
} -match glob -result {1 {rstring: ngspice failed *}}

test rstring-6.13 {a run without a header fails} -body {
    run env -u SIGNOFF_HEADER SIGNOFF_DIR=$work SIGNOFF_NETLIST=[file join $cases strings.spice] \
        SIGNOFF_VDD=3.3 [info nameofexecutable] $bench -cells [file join $cases cells.tcl] res_5k_w2_f4
} -result {1 {rstring: SIGNOFF_HEADER is not set; this bench runs under signoff}}

file delete -force $work
cleanupTests
