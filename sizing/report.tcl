#!/usr/bin/env tclsh
# ==============================================================================
# report.tcl   Writes doc/sizing.md from the sizing scripts
# ==============================================================================
#
# Usage: tclsh sizing/report.tcl ?-out FILE? ?-check?
# With -check it writes nothing and fails when the committed report differs
# from a fresh one.

source [file join [file dirname [file normalize [info script]]] detector.tcl]
source [file join [file dirname [file normalize [info script]]] rectifier.tcl]
source [file join [file dirname [file normalize [info script]]] trigger.tcl]

namespace eval report {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out_name doc/sizing.md
}

# ------------------------------------------------------------------------------
# Text helpers
# ------------------------------------------------------------------------------

proc report::read_text {path} {
    if {![file readable $path]} {
        error "missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Markdown table of a header list and row lists
proc report::table {header rows} {
    set text "| [join $header { | }] |\n"
    append text "|[string repeat { --- |} [llength $header]]\n"
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row '$row' has [llength $row] cells for [llength $header] columns"
        }
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc report::number {value {digits 3}} {
    return [format %.${digits}f $value]
}

# Run line of a generated table: the text after "Run: " on its first
# comment line that holds one
proc report::run_of {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp {^# Run: (.*?)\.?$} $line -> run]} {
            return $run
        }
    }
    error "$path names no run"
}

# ------------------------------------------------------------------------------
# Rectifier rows
# ------------------------------------------------------------------------------

proc report::rectifier_rows {} {
    variable root
    set result [dict create]
    set index 0
    foreach row [rectifier::read_table [file join $root $rectifier::table_name]] {
        dict set result [incr index] $row
    }
    return $result
}

proc report::window_values {} {
    variable root
    return [trigger::read_window [file join $root $rectifier::window_name]]
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

proc report::detector_section {} {
    set inputs $detector::inputs
    set tau [detector::check_tau $inputs]
    set filter [detector::check_corner $inputs]
    set printed [detector::printed_corner $inputs]
    lassign [detector::ladder_s $inputs] slow fast
    set mid [detector::same_tau $inputs detector_ohm 10e3]
    lassign [detector::ladder_s $mid] mid_slow mid_fast
    set period_ratio [expr {1.0 / ([dict get $inputs carrier_hz] * [dict get $tau tau_s])}]

    set text "## 2. Envelope detector and ripple filter\n\n"
    append text "The paper's detector (section \"Rectifier and envelope detector\") is a rectifier into R = 5 kOhm\
in parallel with C = 30 pF, and its ripple filter (section \"Low-pass filter\") a series 10 kOhm into 6 pF.\
The figures below are computed by sizing/detector.tcl from those values.\n\n"
    append text "The time constant and the two inequalities that it must meet are given in the next table.\n\n"
    append text [table {figure value} [list \
        [list "tau = R C" "[number [expr {[dict get $tau tau_s] * 1e6}] 4] us"] \
        [list "tau fc (1/fc << tau)" [number [dict get $tau carrier_factor] 3]] \
        [list "1 / (tau fm) (tau << 1/fm)" [number [dict get $tau data_factor] 2]] \
        [list "T / tau, T = 1/fc" [number $period_ratio 4]]]]
    append text "\nThe carrier side of the window holds by a factor of 2.03 only, so T / tau is not small and the\
paper's linear ripple V_pk T / tau overstates the exact discharge V_pk (1 - exp(-T/tau)) over one carrier period.\n\n"
    set rows {}
    foreach row [detector::ripple $inputs] {
        lappend rows [list "[dict get $row peak_v] V" [number [dict get $row linear_v] 4] [number [dict get $row exact_v] 4]]
    }
    append text "The detector's carrier ripple at the two ends of the input range is listed below in volts.\n\n"
    append text [table {"input peak" "V_pk T / tau" "V_pk (1 - exp(-T/tau))"} $rows]
    append text "\nThe filter's corner is computed from R and C. The paper prints 3.2 MHz, which 10 kOhm would reach with\
[number [expr {[dict get $printed needed_farad] * 1e12}] 3] pF, and 5 pF gives [number [expr {[dict get $printed round_corner_hz] / 1e6}] 3] MHz.\
With the 6 pF printed beside it the corner is [number [expr {[dict get $filter corner_hz] / 1e6}] 4] MHz, which is used here.\n\n"
    append text [table {figure value} [list \
        [list "corner 1 / (2 pi R C)" "[number [expr {[dict get $filter corner_hz] / 1e6}] 4] MHz"] \
        [list "f_corner / fm (106 kHz << f)" [number [dict get $filter data_factor] 2]] \
        [list "fc / f_corner (f << 13.56 MHz)" [number [dict get $filter carrier_factor] 3]] \
        [list "gain at the carrier" [number [dict get $filter carrier_gain] 4]]]]
    append text "\nLoaded by the filter, the detector and filter form a two-section ladder. Its slow time constant sets the\
fall of the trigger input after a pause: [number [expr {$slow * 1e6}] 4] us with the paper's split and\
[number [expr {$mid_slow * 1e6}] 4] us with the 10 kOhm, 15 pF split chosen in section 3\
(fast time constants [number [expr {$fast * 1e6}] 4] us and [number [expr {$mid_fast * 1e6}] 4] us).\n\n"
    return $text
}

proc report::rectifier_section {} {
    variable root
    set rows [rectifier_rows]
    set window [window_values]
    set run [run_of [file join $root $rectifier::table_name]]

    set text "## 3. Rectifier study\n\n"
    append text "Each candidate drives the detector and filter from ANT, a bench source of vpk sin(2 pi fc t) clamped at\
-0.3 V. Every device is a kit device (sg13_hv_nmos, sg13_hv_pmos, npn13G2, rppd segments and cap_cmim units of 1 pF),\
at the corner's MOS, resistor, capacitor and HBT libraries. The level at the trigger input (TRIG) is read over\
2 us after 10 us of carrier, and a run whose mean moved more than 2 mV over the 2 us before is refused.\
Run: $run (`make rectifier-study`).\n\n"

    append text "### 3.1 Candidates\n\n"
    append text "The candidates are listed below.\n\n"
    set list {}
    dict for {name values} $rectifier::candidates {
        lappend list [list $name [dict get $values about]]
    }
    append text [table {candidate circuit} $list]
    append text "\nThe next table gives each candidate with the paper's 5 kOhm and 30 pF at sf_fast, ss_slow and the seven\
crossings: the lowest TRIG level at vpk 1.5 V with its corner, the lowest mean, the largest peak-to-peak ripple at\
vpk 3.3 V, the largest voltage across two terminals of a rectifier device over every run (carrier at both peaks and\
the slow pause at 3.3 V) with the limit that the stress rows set at that corner, and the largest VDD and bias currents.\n\n"
    set lines {}
    foreach candidate [dict keys $rectifier::candidates] {
        set low [rectifier::select $rows candidate $candidate split paper kind carrier vpk 1.5]
        set high [rectifier::select $rows candidate $candidate split paper kind carrier vpk 3.3]
        lassign [rectifier::least $low trig_min] level level_row
        lassign [rectifier::least $low trig_mean] mean
        set ripples [lmap row $high {dict set row ripple [expr {[dict get $row trig_max] - [dict get $row trig_min]}]}]
        lassign [rectifier::greatest $ripples ripple] ripple
        set all [rectifier::select $rows candidate $candidate split paper]
        set over [lmap row $all {dict set row excess [expr {[dict get $row vmax_v] - [rectifier::stress_limit [dict get $row corner]]}]}]
        lassign [rectifier::greatest $over excess] excess stress_row
        lassign [rectifier::greatest $low i_vdd_ua] current
        set bias [expr {[dict exists [lindex $high 0] i_bias_ua] ? [number [lindex [rectifier::greatest $high i_bias_ua] 0] 2] : "-"}]
        lappend lines [list $candidate "[number $level] ([dict get $level_row corner])" [number $mean] [number $ripple] \
                           "[number [dict get $stress_row vmax_v]] [dict get $stress_row vmax_pair] ([dict get $stress_row corner], limit [rectifier::stress_limit [dict get $stress_row corner]])" \
                           [number $current 2] $bias]
    }
    append text [table {candidate "lowest TRIG at 1.5 V" "lowest mean" "ripple at 3.3 V" "largest stress, V" "VDD uA" "bias uA"} $lines]
    append text "\nThe plain diodes leave too little: the diode-connected NMOS a mean of\
[number [lindex [rectifier::least [rectifier::select $rows candidate nmos_diode kind carrier vpk 1.5] trig_mean] 0]] to\
[number [lindex [rectifier::greatest [rectifier::select $rows candidate nmos_diode kind carrier vpk 1.5] trig_mean] 0]] V and the npn diode\
[number [lindex [rectifier::least [rectifier::select $rows candidate npn_diode kind carrier vpk 1.5] trig_mean] 0]] to\
[number [lindex [rectifier::greatest [rectifier::select $rows candidate npn_diode kind carrier vpk 1.5] trig_mean] 0]] V, below the NMOS\
threshold at the cold corners (design review, finding 1). The compensated PMOS holds its gate a threshold below DET, so it\
conducts as soon as ANT passes DET, and its reverse leak is a multiple of the bias current. With the sink's gate on VDD\
(pmos_svc_vdd) ANT's trough couples the gate node below VSS during the slow pause and the sink sees more than its rail,\
so the sink is mirrored from a VDD branch instead (pmos_svc). That branch is the block's only rectifier current from VDD.\n\n"

    append text "### 3.2 Detector split\n\n"
    append text "A higher detector R carries less load current, so the compensated rectifier's drop falls and TRIG rises,\
while tau stays 0.15 us. The filter's 6 pF then loads a smaller detector C, which slows the fall after a pause. Each\
split is run at sf_fast and ss_slow at vpk 1.5 V for the level, and at ss_slow with a 28/fc pause at vpk 3.3 V for the\
time TRIG takes to fall to $rectifier::fall_level_v V. A split is kept only when that fall takes at most\
$rectifier::fall_limit_us us, 70 % of the fall_delay row, and the kept split with the highest level is chosen.\n\n"
    set lines {}
    dict for {split values} $rectifier::splits {
        set level [lindex [rectifier::least [rectifier::select $rows candidate pmos_svc split $split kind carrier vpk 1.5 corner sf_fast] trig_min] 0]
        set level_ss [lindex [rectifier::least [rectifier::select $rows candidate pmos_svc split $split kind carrier vpk 1.5 corner ss_slow] trig_min] 0]
        set fall [dict get [lindex [rectifier::select $rows candidate pmos_svc split $split kind pause] 0] fall_us]
        lappend lines [list $split "[format %g [expr {[dict get $values ohm] / 1e3}]] kOhm" \
                           "[format %g [expr {[dict get $values farad] * 1e12}]] pF" [number $level] [number $level_ss] [number $fall]]
    }
    append text [table {split R C "lowest TRIG, sf_fast" "lowest TRIG, ss_slow" "fall to 0.3 V, us"} $lines]
    append text "\nThe 10 kOhm, 15 pF split is chosen. It also takes 21 pF of MIM in all against the paper's 36 pF.\n\n"

    append text "### 3.3 Chosen rectifier at every corner\n\n"
    append text "The chosen rectifier with the chosen split is run at the six corners and the seven crossings. The table\
gives the lowest TRIG level and the mean at vpk 1.5 V, the peak-to-peak ripple at vpk 3.3 V, the lowest TRIG level\
during the slow pause (a fall from vpk to 0.375 V peak over 18/fc and 10/fc of residue) at both peaks, the level that\
the residue holds when it lasts, the largest stress and the VDD current.\n\n"
    set lines {}
    foreach corner [dict keys [rectifier::corners]] {
        set select [list candidate pmos_svc split mid corner $corner]
        set low [lindex [rectifier::select $rows {*}$select kind carrier vpk 1.5] 0]
        set high [lindex [rectifier::select $rows {*}$select kind carrier vpk 3.3] 0]
        set pause_low [lindex [rectifier::select $rows {*}$select kind slow_pause vpk 1.5] 0]
        set pause_high [lindex [rectifier::select $rows {*}$select kind slow_pause vpk 3.3] 0]
        set residue [lindex [rectifier::select $rows {*}$select kind residue] 0]
        set stress [lindex [rectifier::greatest [rectifier::select $rows {*}$select] vmax_v] 1]
        lappend lines [list $corner [dict get [rectifier::corner $corner] vdd] [number [dict get $low trig_min]] [number [dict get $low trig_mean]] \
                           [number [expr {[dict get $high trig_max] - [dict get $high trig_min]}]] \
                           [number [dict get $pause_low pause_min] 4] [number [dict get $pause_high pause_min] 4] \
                           [number [dict get $residue trig_max] 4] \
                           "[number [dict get $stress vmax_v] 2] [dict get $stress vmax_pair]" [number [dict get $low i_vdd_ua] 2]]
    }
    append text [table {corner VDD "lowest TRIG, 1.5 V" "mean, 1.5 V" "ripple, 3.3 V" "pause low, 1.5 V" "pause low, 3.3 V" "residue held" "largest stress" "VDD uA"} $lines]
    lassign [dict get $window carrier_min_v] carrier_min
    append text "\nThe chosen rectifier leaves [number $carrier_min] V at the trigger input at its lowest point, against the\
0.31 to 0.57 V of the plain diodes (finding 1). During the slow pause the trigger input falls to\
[number [lindex [dict get $window residue_max_v] 0] 4] V at most, because the compensation collapses once DET falls below\
the bias diode's threshold and the 0.375 V residue then stays below the PMOS threshold.\n\n"
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc report::text {} {
    set text "# ASK pause demodulator hand sizing\n\n"
    append text "Generated by sizing/report.tcl from sizing/detector.tcl, sizing/rectifier.txt, sizing/window.txt,\
sizing/trigger.tcl and sizing/trigger_sim.txt; edit those and run `make sizing-report`.\n\n"
    append text [design_section]
    append text [detector_section]
    append text [rectifier_section]
    append text [trigger_sections]
    return $text
}

proc report::main {argv} {
    variable root
    variable out_name
    set out [file join $root $out_name]
    set check 0
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -out   { set argv [lassign $argv out] }
            -check { set check 1 }
            default { error "usage: tclsh sizing/report.tcl ?-out FILE? ?-check?" }
        }
    }
    set text [text]
    if {$check} {
        if {[read_text $out] ne $text} {
            error "$out differs from a fresh report; run make sizing-report"
        }
        puts "report: $out agrees with a fresh report"
        return
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "report: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "report: $message"
        exit 1
    }
}
