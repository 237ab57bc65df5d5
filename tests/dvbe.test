# ==============================================================================
# dvbe.test   Hand and simulated delta-V_BE of the npn13G2 pairs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set bench  [file join $root cells benches dvbe.tcl]
set cases  [file join $here cases dvbe]
set work   [file join [temporaryDirectory] dvbe_runs]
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

# Corner headers in the form signoff writes for a command bench
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
foreach {corner mos other temp vdd} {
    tt      tt typ  27 3.3
    ss_slow ss wcs  85 3.0
    ff_fast ff bcs -40 3.6
} {
    set channel [open [file join $work header_$corner.spice] w]
    puts $channel "* $corner"
    foreach {file section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos \
            cornerRES.lib res_$other cornerCAP.lib cap_$other cornerHBT.lib hbt_$other \
            cornerDIO.lib dio_$mos] {
        puts $channel ".lib [file join $models $file] $section"
    }
    puts $channel ".option seed=1\n.temp $temp\n.param vdd=$vdd"
    close $channel
}

# Runs the bench on the test pairs of cases/dvbe, each run in a
# fresh folder, as signoff would. Options: -netlist FILE, -corner NAME,
# -path FOLDER (put first on PATH).
proc bench {cell args} {
    set options [dict merge {-netlist pairs.spice -corner tt -path ""} $args]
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

# Printed figures as a dict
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

# Base voltages and delta-V_BE in V at each bench temperature, as the log
# gives them to the bench
proc log_figures {vbe_a vbe_b} {
    set found [dict create]
    foreach tag {m40 27 85} {
        dict set found vbe_a_$tag $vbe_a
        dict set found vbe_b_$tag $vbe_b
        dict set found dvbe_$tag [expr {$vbe_a - $vbe_b}]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

# k T / q at 300.15 K: 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.8652 mV,
# times ln 8 = 2.07944 gives 53.785 mV
test dvbe-1.1 {V_T ln 8 at 27 C, worked above} -body {
    format %.3f [dvbe::hand_mv 8 27]
} -result 53.785

# 86.1733 uV/K times ln 8
test dvbe-1.2 {slope (k/q) ln 8} -body {
    format %.5f [dvbe::slope_mv_k 8]
} -result 0.17919

# 233.15 K and 358.15 K: 20.0913 mV and 30.8630 mV times ln 8
test dvbe-1.3 {hand values at -40 and 85 C} -body {
    list [format %.3f [dvbe::hand_mv 8 -40]] [format %.3f [dvbe::hand_mv 8 85]]
} -result {41.779 64.178}

test dvbe-1.4 {equal sides have a hand value of zero} -body {
    list [dvbe::hand_mv 1 27] [dvbe::slope_mv_k 1]
} -result {0.0 0.0}

test dvbe-1.5 {multiplier 0 is refused} -body {
    dvbe::hand_mv 0 27
} -returnCodes error -result {multiplier must be a positive integer, not '0'}

test dvbe-1.6 {a garbled multiplier is refused} -body {
    dvbe::slope_mv_k 8x
} -returnCodes error -result {multiplier must be a positive integer, not '8x'}

test dvbe-1.7 {a garbled temperature is refused} -body {
    dvbe::hand_mv 8 27C
} -returnCodes error -result {temperature must be a number, not '27C'}

test dvbe-1.8 {a temperature below absolute zero is refused} -body {
    dvbe::thermal_mv -273.2
} -returnCodes error -result {temperature -273.2 C is below absolute zero}

test dvbe-1.9 {the hand table prints the ratio 8 row} -body {
    lassign [run [info nameofexecutable] [file join $root sizing dvbe.tcl] \
                 -cells [file join $cases cells_table.tcl]] status output
    list $status [lsearch -inline -regexp [split $output \n] {^npn_1x8_nx1_cc }]
} -result {0 {npn_1x8_nx1_cc             41.779     53.785     64.178      0.17919}}

test dvbe-1.10 {the hand table refuses a cell of multiplier 0} -body {
    run [info nameofexecutable] [file join $root sizing dvbe.tcl] -cells [file join $cases cells.tcl]
} -result {1 {dvbe: multiplier must be a positive integer, not '0'}}

# ------------------------------------------------------------------------------
# Kit model
# ------------------------------------------------------------------------------

set kit_library [file join $models cornerHBT.lib]
set test_library [file join $cases models corner.lib]

# NF, TNF and TNOM of the kit's npn13G2. No HBT section of the kit scales
# NF, so every corner reads the same card.
test dvbe-6.1 {the kit's npn13G2 card at each HBT section} -body {
    lmap section {hbt_typ hbt_bcs hbt_wcs} {dvbe::model_facts $kit_library $section}
} -result [lrepeat 3 {nf 1.018 tnf 0.00015 tnom 27.0}]

test dvbe-6.2 {a plain card of the test library} -body {
    dvbe::model_facts $test_library hbt_typ
} -result {nf 1.02 tnf 0.0002 tnom 25.0}

test dvbe-6.3 {an NF that follows its section's parameter} -body {
    dvbe::model_facts $test_library hbt_scaled
} -result {nf 1.02 tnf 0.00015 tnom 27.0}

test dvbe-6.4 {a missing corner library fails} -body {
    dvbe::model_facts [file join $cases models none.lib] hbt_typ
} -returnCodes error -match glob -result {kit file missing: */none.lib}

test dvbe-6.5 {a missing model file fails} -body {
    dvbe::model_facts $test_library hbt_absent
} -returnCodes error -match glob -result {kit file missing: */absent.lib}

foreach {number section pattern} {
    6.6  hbt_none    {* has no section hbt_none}
    6.7  hbt_open    {*: section hbt_open has no .endl}
    6.8  hbt_no_nf   {the npn13G2 model in */no_nf.lib has no nf}
    6.9  hbt_no_tnf  {the npn13G2 model in */no_tnf.lib has no tnf}
    6.10 hbt_garbled {nf in the npn13G2 model in */garbled.lib is not a number: 1.0.18}
    6.11 hbt_unset   {nf in the npn13G2 model in */scaled.lib uses vbic_nf, which its section does not set to a number: 'vbic_nf*1.0'}
    6.12 hbt_other   {no npn model of subcircuit npn13G2 in section hbt_other of *}
    6.13 hbt_twice   {subcircuit npn13G2 has 2 npn models in section hbt_twice of *}
} {
    test dvbe-$number "section $section fails" -body {
        dvbe::model_facts $test_library $section
    } -returnCodes error -match glob -result $pattern
}

test dvbe-6.14 {the corner header names the library and its section} -body {
    set header [bench::read_file [file join $work header_ss_slow.spice]]
    lassign [dvbe::header_library $header] path section
    list [expr {$path eq $kit_library}] $section
} -result {1 hbt_wcs}

test dvbe-6.15 {a header without an HBT line fails} -body {
    dvbe::header_library ".lib /kit/cornerRES.lib res_typ\n.temp 27\n"
} -returnCodes error -result {header has 0 cornerHBT.lib lines, not one}

test dvbe-6.16 {a header with an unknown HBT section fails} -body {
    dvbe::header_library ".lib /kit/cornerHBT.lib hbt_typ_mismatch\n"
} -returnCodes error -result {header's cornerHBT.lib section is 'hbt_typ_mismatch', not one of hbt_typ, hbt_bcs, hbt_wcs}

# NF(T) = NF (1 + TNF (T - TNOM)). At 27 C, 1.018 x 53.785 mV = 54.753 mV.
# At 85 C, 1.018 x (1 + 1.5e-4 x 58) = 1.026857 and 64.178 mV gives
# 65.901 mV; at -40 C, 1.007769 x 41.779 mV = 42.103 mV. The slope is
# (65.901 - 42.103) / 125 = 0.19038 mV/K.
test dvbe-6.17 {NF(T) V_T ln 8 with the kit's card, worked above} -body {
    set model {nf 1.018 tnf 0.00015 tnom 27.0}
    list [format %.6f [dvbe::nf_at $model 85]] \
         [lmap celsius {-40 27 85} {format %.3f [dvbe::model_mv 8 $celsius $model]}] \
         [format %.5f [dvbe::model_slope_mv_k 8 $model]]
} -result {1.026857 {42.103 54.753 65.901} 0.19038}

test dvbe-6.18 {TNOM counts: the test card's NF is 1.02 at 25 C, not at 27 C} -body {
    format %.6f [dvbe::nf_at {nf 1.02 tnf 0.0002 tnom 25.0} 27]
} -result 1.020408

# ------------------------------------------------------------------------------
# Errors against the hand values
# ------------------------------------------------------------------------------

proc scaled {multiplier factors} {
    set values [dict create]
    foreach celsius {-40 27 85} factor $factors {
        dict set values $celsius [expr {$factor * [dvbe::hand_mv $multiplier $celsius]}]
    }
    return $values
}

test dvbe-2.1 {values equal to the hand values have no error} -body {
    dict map {name value} [dvbe::errors 8 [scaled 8 {1 1 1}]] {format %.6f $value}
} -result {dvbe_err_m40_pct 0.000000 dvbe_err_27_pct 0.000000 dvbe_err_85_pct 0.000000 dvbe_err_pct 0.000000 slope_err_pct 0.000000}

test dvbe-2.1a {each temperature keeps its own error} -body {
    set errors [dvbe::errors 8 [scaled 8 {1.01 0.97 1.035}]]
    lmap name {dvbe_err_m40_pct dvbe_err_27_pct dvbe_err_85_pct} {format %.4f [dict get $errors $name]}
} -result {1.0000 3.0000 3.5000}

test dvbe-2.2 {the largest error is found at -40 C, listed first} -body {
    format %.4f [dict get [dvbe::errors 8 [scaled 8 {1.05 1.01 0.98}]] dvbe_err_pct]
} -result 5.0000

test dvbe-2.3 {the largest error is found at 85 C, listed last} -body {
    format %.4f [dict get [dvbe::errors 8 [scaled 8 {0.98 1.01 1.05}]] dvbe_err_pct]
} -result 5.0000

test dvbe-2.4 {a value below the hand value counts as its magnitude} -body {
    format %.4f [dict get [dvbe::errors 8 [scaled 8 {1.01 0.96 1.01}]] dvbe_err_pct]
} -result 4.0000

# 1.02 times the hand value throughout keeps the shape of V_T, so the slope
# is 2 % steep
test dvbe-2.5 {slope error of a constant scale} -body {
    format %.4f [dict get [dvbe::errors 8 [scaled 8 {1.02 1.02 1.02}]] slope_err_pct]
} -result 2.0000

# 42 and 64 mV: 22 / 125 = 0.176 mV/K against 0.179192, 1.7816 % shallow
test dvbe-2.6 {slope error from the end values} -body {
    format %.4f [dict get [dvbe::errors 8 {-40 42.0 27 53.0 85 64.0}] slope_err_pct]
} -result 1.7816

test dvbe-2.7 {equal sides: the largest magnitude, negative listed first} -body {
    dvbe::errors 1 {-40 -0.07 27 0.01 85 0.02}
} -result {dvbe_abs_mv 0.07}

test dvbe-2.8 {equal sides: the largest magnitude, listed last} -body {
    dvbe::errors 1 {-40 0.02 27 0.01 85 -0.07}
} -result {dvbe_abs_mv 0.07}

test dvbe-2.9 {a missing temperature fails} -body {
    dvbe::errors 8 {-40 42.0 27 53.0}
} -returnCodes error -result {no delta-V_BE at 85 C}

test dvbe-2.10 {a value that is no number fails} -body {
    dvbe::errors 8 {-40 42.0 27 nan 85 64.0}
} -returnCodes error -result {delta-V_BE at 27 C must be a number, not 'nan'}

set kit_model {nf 1.018 tnf 0.00015 tnom 27.0}

proc model_scaled {multiplier factors} {
    set values [dict create]
    foreach celsius {-40 27 85} factor $factors {
        dict set values $celsius [expr {$factor * [dvbe::model_mv $multiplier $celsius $::kit_model]}]
    }
    return $values
}

proc nf_figures {values} {
    set errors [dvbe::errors 8 $values $::kit_model]
    lmap name {dvbe_nf_err_m40_pct dvbe_nf_err_27_pct dvbe_nf_err_85_pct dvbe_nf_err_pct slope_nf_err_pct} {
        format %.4f [dict get $errors $name]
    }
}

test dvbe-2.11 {values equal to NF(T) V_T ln 8 have no error} -body {
    nf_figures [model_scaled 8 {1 1 1}]
} -result {0.0000 0.0000 0.0000 0.0000 0.0000}

test dvbe-2.12 {the largest NF error is found first or last, each in its own figure} -body {
    list [nf_figures [model_scaled 8 {1.009 0.995 1.002}]] [nf_figures [model_scaled 8 {1.002 0.995 1.009}]]
} -match glob -result {{0.9000 0.5000 0.2000 0.9000 *} {0.2000 0.5000 0.9000 0.9000 *}}

# A 1:7 array under the model: ln 7 / ln 8 = 0.935785, 6.42 % low
test dvbe-2.13 {a ratio 7 array fails the 1 % rows} -body {
    set values [dict create]
    foreach celsius {-40 27 85} {
        dict set values $celsius [dvbe::model_mv 7 $celsius $kit_model]
    }
    nf_figures $values
} -result {6.4215 6.4215 6.4215 6.4215 6.4215}

# The slope of a value 1 % steeper in its hot end against the model's
test dvbe-2.14 {a slope just past 2 % and one just inside} -body {
    set hand [dvbe::model_slope_mv_k 8 $kit_model]
    foreach {label step} {past 0.02001 inside 0.01999} {
        set values [model_scaled 8 {1 1 1}]
        dict set values 85 [expr {[dict get $values 85] + 125.0 * $step * $hand}]
        lappend result $label [expr {[lindex [nf_figures $values] 4] > 2.0}]
    }
    set result
} -result {past 1 inside 0}

test dvbe-2.15 {a value of the wrong sign is far from the model} -body {
    set values [model_scaled 8 {-1 -1 -1}]
    lindex [nf_figures $values] 3
} -result 200.0000

test dvbe-2.16 {no model facts: no NF figures} -body {
    lsearch -all -inline [dict keys [dvbe::errors 8 [scaled 8 {1 1 1}]]] *nf*
} -result {}

test dvbe-2.17 {equal sides have no NF figures} -body {
    dvbe::errors 1 {-40 0.02 27 0.01 85 -0.07} $kit_model
} -result {dvbe_abs_mv 0.07}

# ------------------------------------------------------------------------------
# Bench checks
# ------------------------------------------------------------------------------

test dvbe-3.1 {A's V_BE just above B's passes} -body {
    dict get [dvbe_bench::differences [log_figures 0.700001 0.7] 8] 27
} -match glob -result 0.00100*

test dvbe-3.2 {equal V_BE with more devices on B is the wrong sign} -body {
    dvbe_bench::differences [log_figures 0.7 0.7] 8
} -returnCodes error -result {wrong sign: V_BE(A) - V_BE(B) is 0.0 mV at -40 C, A must be the larger}

test dvbe-3.3 {B's V_BE the larger with more devices on B is the wrong sign} -body {
    dvbe_bench::differences [log_figures 0.65 0.7] 8
} -returnCodes error -match glob -result {wrong sign: *}

test dvbe-3.4 {equal sides may lean either way} -body {
    format %.4f [dict get [dvbe_bench::differences [log_figures 0.6999 0.7] 1] 85]
} -result -0.1000

test dvbe-3.5 {V_BE just inside the range passes, just below fails} -body {
    list [catch {dvbe_bench::differences [log_figures 0.3001 0.3001] 1}] \
         [catch {dvbe_bench::differences [log_figures 0.2999 0.3001] 1} message] $message
} -result {0 1 {V_BE of A is 0.2999 V at -40 C, outside 0.3 to 1.2 V}}

test dvbe-3.6 {V_BE just inside the range passes, just above fails} -body {
    list [catch {dvbe_bench::differences [log_figures 1.1999 1.1999] 1}] \
         [catch {dvbe_bench::differences [log_figures 1.1999 1.2001] 1} message] $message
} -result {0 1 {V_BE of B is 1.2001 V at -40 C, outside 0.3 to 1.2 V}}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The kit's npn13G2 has an emission coefficient of 1.018 at 27 C, rising
# with temperature, so the simulated value lies 1 to 4 % above the hand
# value. A 10 % band still fails a factor of 2 and either sign error.
test dvbe-4.1 {ratio 8 at tt: delta-V_BE within 10 % of the hand value at every temperature} -body {
    lassign [bench npn_1x8_nx1_cc] status output
    set found [figures $output]
    set ratios {}
    foreach {celsius tag} {-40 m40 27 27 85 85} {
        set ratio [expr {[dict get $found dvbe_${tag}_mv] / [dvbe::hand_mv 8 $celsius]}]
        lappend ratios [expr {$ratio > 0.9 && $ratio < 1.1}]
    }
    list $status [lsort [dict keys $found]] $ratios
} -result {0 {dvbe_27_mv dvbe_85_mv dvbe_err_27_pct dvbe_err_85_pct dvbe_err_m40_pct dvbe_err_pct dvbe_m40_mv dvbe_nf_err_27_pct dvbe_nf_err_85_pct dvbe_nf_err_m40_pct dvbe_nf_err_pct slope_err_pct slope_nf_err_pct} {1 1 1}}

test dvbe-4.2 {64 times the area on B gives twice the hand value} -body {
    lassign [bench npn_1x8_nx1_cc -netlist doubled.spice] status output
    set ratio [expr {[dict get [figures $output] dvbe_27_mv] / [dvbe::hand_mv 8 27]}]
    list $status [expr {$ratio > 1.9 && $ratio < 2.2}] \
         [expr {[dict get [figures $output] dvbe_err_pct] > 50}]
} -result {0 1 1}

test dvbe-4.3 {the eight devices on side A fail as the wrong sign} -body {
    bench npn_1x8_nx1_cc -netlist swapped.spice
} -match glob -result {1 {dvbe: wrong sign: V_BE(A) - V_BE(B) is -* mV at -40 C, A must be the larger}}

test dvbe-4.4 {equal sides of one finger: no delta-V_BE to speak of} -body {
    lassign [bench npn_1x1_nx1_id] status output
    set found [figures $output]
    list $status [lsort [dict keys $found]] [expr {[dict get $found dvbe_abs_mv] < 0.01}]
} -result {0 {dvbe_27_mv dvbe_85_mv dvbe_abs_mv dvbe_m40_mv} 1}

test dvbe-4.5 {equal sides of two fingers: no delta-V_BE to speak of} -body {
    lassign [bench npn_1x1_nx2_id] status output
    list $status [expr {[dict get [figures $output] dvbe_abs_mv] < 0.01}]
} -result {0 1}

test dvbe-4.6 {ratio 8 at the ss_slow and ff_fast headers} -body {
    set result {}
    foreach corner {ss_slow ff_fast} {
        lassign [bench npn_1x8_nx1_cc -corner $corner] status output
        set ratio [expr {[dict get [figures $output] dvbe_27_mv] / [dvbe::hand_mv 8 27]}]
        lappend result $status [expr {$ratio > 0.9 && $ratio < 1.1}]
    }
    set result
} -result {0 1 0 1}

test dvbe-4.7 {a B side without a device fails} -body {
    bench npn_1x1_nx1_open
} -match glob -result {1 {dvbe: ngspice failed (see *)*}}

# The simulation lies 0.46 to 0.65 % above NF(T) V_T ln 8 at tt, so a 1 %
# band at 27 C fails the ratio 7 (6.4 % low) and either sign error.
test dvbe-4.8 {ratio 8 at tt: within 1 % of NF(T) V_T ln 8 at 27 C} -body {
    lassign [bench npn_1x8_nx1_cc] status output
    set found [figures $output]
    set hand [dvbe::model_mv 8 27 $kit_model]
    list $status [expr {abs([dict get $found dvbe_27_mv] / $hand - 1.0) < 0.01}] \
        [expr {[dict get $found dvbe_nf_err_pct] < 1}] [expr {[dict get $found slope_nf_err_pct] < 2}]
} -result {0 1 1 1}

test dvbe-4.9 {seven B devices read about 6 % low against NF(T) V_T ln 8} -body {
    lassign [bench npn_1x8_nx1_cc -netlist seven.spice] status output
    set found [figures $output]
    list $status [expr {[dict get $found dvbe_nf_err_27_pct] > 5 && [dict get $found dvbe_nf_err_27_pct] < 8}]
} -result {0 1}

test dvbe-4.10 {a header whose HBT library is missing fails} -body {
    set header [bench::read_file [file join $work header_tt.spice]]
    set channel [open [file join $work header_nokit.spice] w]
    puts -nonewline $channel [string map [list [file join $models cornerHBT.lib] \
        [file join $work nokit cornerHBT.lib]] $header]
    close $channel
    bench npn_1x8_nx1_cc -corner nokit
} -match glob -result {1 {dvbe: kit file missing: */nokit/cornerHBT.lib}}

test dvbe-4.11 {a header without an HBT line fails} -body {
    set header [bench::read_file [file join $work header_tt.spice]]
    set channel [open [file join $work header_nohbt.spice] w]
    puts -nonewline $channel [regsub -line {^.*cornerHBT\.lib.*$} $header ""]
    close $channel
    bench npn_1x8_nx1_cc -corner nohbt
} -result {1 {dvbe: header has 0 cornerHBT.lib lines, not one}}

# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

test dvbe-5.1 {a cell missing from the cell list fails} -body {
    bench npn_1x4_nx1_cc
} -match glob -result {1 {dvbe: npn_1x4_nx1_cc is no npn_pair cell of */cases/dvbe/cells.tcl}}

test dvbe-5.2 {a resistor string is refused} -body {
    bench res_5k_w2_f4
} -match glob -result {1 {dvbe: res_5k_w2_f4 is no npn_pair cell of *}}

test dvbe-5.3 {multiplier 0 is refused} -body {
    bench npn_1x0_nx1_id
} -result {1 {dvbe: npn_1x0_nx1_id: multiplier must be a positive integer, not '0'}}

test dvbe-5.4 {a netlist without the cell's subcircuit fails} -body {
    bench npn_1x8_nx1_nonet
} -match glob -result {1 {dvbe: */pairs.spice defines no subcircuit npn_1x8_nx1_nonet}}

test dvbe-5.5 {a subcircuit of four ports fails} -body {
    bench npn_1x8_nx1_cc -netlist ports.spice
} -match glob -result {1 {dvbe: npn_1x8_nx1_cc in */ports.spice has 4 ports (CA CB BA BB), the bench connects 5}}

test dvbe-5.6 {a missing netlist fails} -body {
    bench npn_1x8_nx1_cc -netlist none.spice
} -match glob -result {1 {dvbe: missing: */none.spice}}

test dvbe-5.7 {an ngspice error fails} -body {
    bench npn_1x8_nx1_cc -netlist broken.spice
} -match glob -result {1 {dvbe: ngspice: Error: unknown subckt: * (see *)}}

test dvbe-5.8 {a figure that is no number fails} -body {
    bench npn_1x8_nx1_cc -path stub_garbled
} -result {1 {dvbe: ngspice printed vbe_a_m40 as '0.75.1'}}

test dvbe-5.9 {an operating point that is not a number fails} -body {
    bench npn_1x8_nx1_cc -path stub_nan
} -result {1 {dvbe: ngspice printed vbe_a_m40 as 'nan'}}

test dvbe-5.10 {a missing temperature point fails} -body {
    bench npn_1x8_nx1_cc -path stub_missing
} -result {1 {dvbe: ngspice printed no vbe_a_85}}

test dvbe-5.11 {a crashed ngspice fails, whatever it printed} -body {
    bench npn_1x8_nx1_cc -path stub_crash
} -match glob -result {1 {dvbe: ngspice failed *}}

test dvbe-5.12 {a run outside signoff fails} -body {
    run env -u SIGNOFF_DIR [info nameofexecutable] $bench npn_1x8_nx1_cc
} -result {1 {dvbe: SIGNOFF_DIR is not set; this bench runs under signoff}}

file delete -force $work
cleanupTests
