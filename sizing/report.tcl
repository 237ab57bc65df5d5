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
source [file join [file dirname [file normalize [info script]]] trigger_sim.tcl]

namespace eval report {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable out_name doc/sizing.md
    variable cache [dict create]
}

# ------------------------------------------------------------------------------
# Text helpers
# ------------------------------------------------------------------------------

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

# Run of a generated table: the text after "Run: " on its comment lines,
# up to the first comment line that is empty
proc report::run_of {path} {
    set words {}
    set inside 0
    foreach line [split [config_file::read_text $path] \n] {
        if {!$inside && [regexp {^# Run: (.*)$} $line -> rest]} {
            set inside 1
            lappend words $rest
        } elseif {$inside && [regexp {^#\s+(\S.*)$} $line -> rest]} {
            lappend words $rest
        } elseif {$inside} {
            break
        }
    }
    if {!$inside} {
        error "$path names no run"
    }
    return [string trimright [join $words " "] .]
}

# Corner of the lowest carrier level of a window
proc report::lowest_corner {window} {
    set best ""
    dict for {corner level} [dict get $window carrier_v] {
        if {$best eq "" || $level < [dict get $window carrier_v $best]} {
            set best $corner
        }
    }
    if {$best eq ""} {
        error "window gives no carrier_v line"
    }
    return $best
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

# Candidate and split that the study chose, from its table's "# chosen:"
# line
proc report::chosen {} {
    variable root
    set path [file join $root $rectifier::table_name]
    if {![file readable $path]} {
        error "rectifier table missing: $path"
    }
    if {![regexp -line {^# chosen: candidate (\S+), split (\S+)$} [config_file::read_text $path] -> candidate split]} {
        error "$path names no chosen candidate and split"
    }
    if {![dict exists $rectifier::candidates $candidate] || ![dict exists $rectifier::splits $split]} {
        error "$path chose candidate $candidate and split $split, which the study does not know"
    }
    return [dict create candidate $candidate split $split]
}

# "R kOhm, C pF" of a detector split
proc report::split_text {split} {
    set values [dict get $rectifier::splits $split]
    return "[format %g [expr {[dict get $values ohm] / 1e3}]] kOhm, [format %g [expr {[dict get $values farad] * 1e12}]] pF"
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
    set split [dict get [chosen] split]
    set mid [detector::same_tau $inputs detector_ohm [dict get $rectifier::splits $split ohm]]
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
    append text "\nThe carrier side of the window holds by a factor of [number [dict get $tau carrier_factor] 2] only, so T / tau is not small and the\
paper's linear ripple V_pk T / tau overstates the exact discharge V_pk (1 - exp(-T/tau)) over one carrier period.\n\n"
    set rows {}
    foreach row [detector::ripple $inputs] {
        lappend rows [list "[dict get $row peak_v] V" [number [dict get $row linear_v] 4] [number [dict get $row exact_v] 4]]
    }
    append text "The detector's carrier ripple at the two ends of the input range is listed below in volts.\n\n"
    append text [table {"input peak" "V_pk T / tau" "V_pk (1 - exp(-T/tau))"} $rows]
    append text "\nThe filter's corner is computed from R and C. The paper prints 3.2 MHz, which 10 kOhm would reach with\
[number [expr {[dict get $printed needed_farad] * 1e12}] 3] pF, and [format %g [expr {[dict get $printed round_farad] * 1e12}]] pF gives [number [expr {[dict get $printed round_corner_hz] / 1e6}] 3] MHz.\
With the 6 pF printed beside it the corner is [number [expr {[dict get $filter corner_hz] / 1e6}] 4] MHz, which is used here.\n\n"
    append text [table {figure value} [list \
        [list "corner 1 / (2 pi R C)" "[number [expr {[dict get $filter corner_hz] / 1e6}] 4] MHz"] \
        [list "f_corner / fm (106 kHz << f)" [number [dict get $filter data_factor] 2]] \
        [list "fc / f_corner (f << 13.56 MHz)" [number [dict get $filter carrier_factor] 3]] \
        [list "gain at the carrier" [number [dict get $filter carrier_gain] 4]]]]
    append text "\nLoaded by the filter, the detector and filter form a two-section ladder. Its slow time constant sets the\
fall of the trigger input after a pause: [number [expr {$slow * 1e6}] 4] us with the paper's split and\
[number [expr {$mid_slow * 1e6}] 4] us with the [split_text $split] split chosen in section 3\
(fast time constants [number [expr {$fast * 1e6}] 4] us and [number [expr {$mid_fast * 1e6}] 4] us).\n\n"
    return $text
}

proc report::rectifier_section {} {
    variable root
    set rows [rectifier_rows]
    set chosen_candidate [dict get [chosen] candidate]
    set chosen_split [dict get [chosen] split]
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
vpk 1.5 V and at 3.3 V, the largest voltage across two terminals of a rectifier device over every run (carrier at both peaks and\
the slow pause at 3.3 V) with the limit that the stress rows set at that corner, and the largest VDD and bias currents.\n\n"
    set lines {}
    foreach candidate [dict keys $rectifier::candidates] {
        set low [rectifier::select $rows candidate $candidate split paper kind carrier vpk 1.5]
        set high [rectifier::select $rows candidate $candidate split paper kind carrier vpk 3.3]
        lassign [rectifier::least $low trig_min] level level_row
        lassign [rectifier::least $low trig_mean] mean
        set ripples [lmap row $low {dict set row ripple [expr {[dict get $row trig_max] - [dict get $row trig_min]}]}]
        lassign [rectifier::greatest $ripples ripple] ripple_low
        set ripples [lmap row $high {dict set row ripple [expr {[dict get $row trig_max] - [dict get $row trig_min]}]}]
        lassign [rectifier::greatest $ripples ripple] ripple
        set all [rectifier::select $rows candidate $candidate split paper]
        set over [lmap row $all {dict set row excess [expr {[dict get $row vmax_v] - [rectifier::stress_limit [dict get $row corner]]}]}]
        lassign [rectifier::greatest $over excess] excess stress_row
        lassign [rectifier::greatest $low i_vdd_ua] current
        set bias [expr {[dict exists [lindex $high 0] i_bias_ua] ? [number [lindex [rectifier::greatest $high i_bias_ua] 0] 2] : "-"}]
        lappend lines [list $candidate "[number $level] ([dict get $level_row corner])" [number $mean] [number $ripple_low] [number $ripple] \
                           "[number [dict get $stress_row vmax_v]] [dict get $stress_row vmax_pair] ([dict get $stress_row corner], limit [rectifier::stress_limit [dict get $stress_row corner]])" \
                           [number $current 2] $bias]
    }
    append text [table {candidate "lowest TRIG at 1.5 V" "lowest mean" "ripple at 1.5 V" "ripple at 3.3 V" "largest stress, V" "VDD uA" "bias uA"} $lines]
    set fit [kit_fit::read_table [file join $root $kit_fit::table_name]]
    set thresholds [lmap corner [concat $rectifier::study_corners [dict keys $crossing_corners::corners]] {
        dict get [kit_fit::row $fit sg13_hv_nmos $corner] vth_sat_v
    }]
    set diode [lmap candidate {nmos_diode npn_diode} {
        set means [lmap row [rectifier::select $rows candidate $candidate kind carrier vpk 1.5] {dict get $row trig_mean}]
        span $means 3
    }]
    append text "\nThe plain diodes leave too little: means of [lindex $diode 0] V (NMOS) and [lindex $diode 1] V (npn)\
at vpk 1.5 V, while M1's threshold V_TH1 is [span $thresholds 3] V over the same corners and V_IH must lie above it\
(design review, finding 1). The compensated PMOS holds its gate a threshold below DET, so it\
conducts as soon as ANT passes DET, and its reverse leak is a multiple of the bias current. With the sink's gate on VDD\
(pmos_svc_vdd) ANT's trough couples the gate node below VSS during the slow pause and the sink sees more than its rail,\
so the sink is mirrored from a VDD branch instead (pmos_svc). That branch is the block's only rectifier current from VDD.\n\n"

    append text "### 3.2 Detector split\n\n"
    append text "A higher detector R carries less load current, so the compensated rectifier's drop falls and TRIG rises,\
while tau stays 0.15 us. The filter's 6 pF then loads a smaller detector C, which slows the fall after a pause. Each\
split is run at sf_fast and ss_slow at vpk 1.5 V for the level, and at ss_slow with a 28/fc pause at vpk 3.3 V for the\
time TRIG takes to fall to $rectifier::fall_level_v V. A split is kept only when that fall takes at most\
$rectifier::fall_limit_us us of the 1.0 us fall_delay row, and the kept split with the highest level is chosen.\n\n"
    set lines {}
    dict for {split values} $rectifier::splits {
        set level [lindex [rectifier::least [rectifier::select $rows candidate $chosen_candidate split $split kind carrier vpk 1.5 corner sf_fast] trig_min] 0]
        set level_ss [lindex [rectifier::least [rectifier::select $rows candidate $chosen_candidate split $split kind carrier vpk 1.5 corner ss_slow] trig_min] 0]
        set fall [dict get [lindex [rectifier::select $rows candidate $chosen_candidate split $split kind pause] 0] fall_us]
        lappend lines [list $split "[format %g [expr {[dict get $values ohm] / 1e3}]] kOhm" \
                           "[format %g [expr {[dict get $values farad] * 1e12}]] pF" [number $level] [number $level_ss] [number $fall]]
    }
    append text [table {split R C "lowest TRIG, sf_fast" "lowest TRIG, ss_slow" "fall to 0.3 V, us"} $lines]
    set filter_pf [expr {[dict get $rectifier::filter farad] * 1e12}]
    set mim [lmap split [list $chosen_split paper] {
        format %g [expr {[dict get $rectifier::splits $split farad] * 1e12 + $filter_pf}]
    }]
    append text "\nThe [split_text $chosen_split] split is chosen. With the filter it takes [lindex $mim 0] pF of MIM in all,\
against [lindex $mim 1] pF with the paper's.\n\n"

    append text "### 3.3 Chosen rectifier at every corner\n\n"
    append text "The chosen rectifier with the chosen split is run at the six corners and the seven crossings. The table\
gives the lowest TRIG level and the mean at vpk 1.5 V, the peak-to-peak ripple at vpk 3.3 V, the lowest TRIG level\
during the slow pause (a fall from vpk to 0.375 V peak over 18/fc and 10/fc of residue) at both peaks, the level that\
the residue holds when it lasts, the largest stress and the VDD current.\n\n"
    set lines {}
    foreach corner [dict keys [rectifier::corners]] {
        set select [list candidate $chosen_candidate split $chosen_split corner $corner]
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
    set carrier_min [dict get $window carrier_min_v]
    append text "\nThe chosen rectifier leaves [number $carrier_min] V at the trigger input at its lowest point, against\
means of [lindex $diode 0] V and [lindex $diode 1] V for the plain diodes (section 3.1). During the slow pause the trigger input falls to\
[number [dict get $window residue_max_v] 4] V at most, because the compensation collapses once DET falls below\
the bias diode's threshold and the 0.375 V residue then stays below the PMOS threshold.\n\n"
    return $text
}

# The trigger's design and simulated rows, computed once a report
proc report::design {} {
    variable cache
    if {![dict exists $cache design]} {
        dict set cache design [lindex [trigger::fresh] 0]
    }
    return [dict get $cache design]
}

proc report::simulated {} {
    variable root
    variable cache
    if {![dict exists $cache simulated]} {
        set result [dict create]
        foreach row [trigger_sim::read_table [file join $root $trigger_sim::table_name]] {
            dict set result [dict get $row corner] $row
        }
        dict set cache simulated $result
    }
    return [dict get $cache simulated]
}

# Largest VDD current of the chosen rectifier over its carrier runs, with
# its corner
proc report::rectifier_current {} {
    set rows [rectifier::select [rectifier_rows] {*}[chosen] kind carrier]
    lassign [rectifier::greatest $rows i_vdd_ua] current row
    return [list $current [dict get $row corner]]
}

proc report::design_section {} {
    set design [design]
    set window [window_values]
    lassign [dict get $design ratios] r rp
    set chosen [chosen]
    set narrow [trigger::extreme [dict get $design rows] hysteresis_v -1]
    lassign [rectifier_current] bias_current bias_corner
    set hungry [trigger::extreme [dict get $design rows] current_ua 1]

    set text "## 1. Design\n\n"
    append text "The ASK pause demodulator takes ANT through a rectifier into an RC envelope detector, a series RC ripple\
filter and a six-transistor Schmitt trigger (\"Development of the front end of a passive RFID transceiver in a\
500 nm CMOS process\", sections \"Rectifier and envelope detector\", \"Low-pass filter\" and \"Schmitt trigger\").\
This report sizes that chain by hand and by schematic simulation on kit devices, from the input back to the output,\
because the trigger's thresholds depend on what the detector delivers at the lowest input peak.\n\n"
    append text "The design that results is summarised below.\n\n"
    append text [table {stage choice} [list \
        [list rectifier "[dict get $chosen candidate]: [dict get $rectifier::candidates [dict get $chosen candidate] about]"] \
        [list detector "[split_text [dict get $chosen split]] in parallel, tau [number [expr {1e6 * [detector::tau_s $detector::inputs]}] 2] us"] \
        [list "ripple filter" "[format %g [expr {[dict get $rectifier::filter ohm] / 1e3}]] kOhm in series, [format %g [expr {[dict get $rectifier::filter farad] * 1e12}]] pF to VSS, corner [number [expr {[detector::corner_hz $detector::inputs] / 1e6}] 2] MHz"] \
        [list "Schmitt trigger" "r = sqrt(beta1/beta3) = [number $r 2], r' = sqrt(beta4/beta6) = [number $rp 4]"] \
        [list "lowest trigger input, vpk 1.5 V" "[number [dict get $window carrier_min_v]] V ([lowest_corner $window])"] \
        [list "least hysteresis, hand" "[number [dict get $narrow hysteresis_v]] V ([dict get $narrow corner])"] \
        [list "static current from VDD" "trigger [number [dict get $hungry current_ua] 2] uA ([dict get $hungry corner]), rectifier bias [number $bias_current 2] uA ($bias_corner)"]]]
    append text "\n"
    return $text
}

proc report::window_section {} {
    set design [design]
    set window [window_values]
    set simulated [simulated]
    set margins [dict get $design margins]
    set sigmas [dict get $design sigmas]

    set text "## 4. Trigger window\n\n"
    append text "The trigger must fit a window that the rectifier study sets. V_IH must lie below the lowest trigger-input\
level with the carrier at vpk 1.5 V, V_IL above the lowest level that the slow pause reaches, and the hysteresis above\
both the specification's 0.3 V and the largest ripple at vpk 3.3 V. Each margin is three times the hand sigma of that\
threshold's mismatch, or 20 mV where that is larger (sizing/trigger.tcl, from the kit's Pelgrom coefficients and the\
drawn sizes).\n\n"
    append text [table {bound "study figure, V" "sigma, mV" "margin, V"} [list \
        [list "V_IH below the carrier level" "per corner, lowest [number [dict get $window carrier_min_v] 4]" [number [expr {1e3 * [dict get $sigmas vih]}] 2] [number [dict get $margins vih] 4]] \
        [list "V_IL above the slow pause's lowest level" [number [dict get $window residue_max_v] 4] [number [expr {1e3 * [dict get $sigmas vil]}] 2] [number [dict get $margins vil] 4]] \
        [list "hysteresis above 0.3 V and the ripple" "[number [dict get $window ripple_max_v] 4] ripple" [number [expr {1e3 * [dict get $sigmas hysteresis]}] 2] [number [dict get $margins hysteresis] 4]]]]
    set cold [trigger::extreme [dict get $design rows] vth1_v 1]
    set headroom [expr {1e3 * ([dict get $window carrier_min_v] - [dict get $margins vih] - [dict get $cold vth1_v])}]
    append text "\nV_IH is held under the carrier level of each corner rather than under the lowest level of all, because the\
lowest level ([lowest_corner $window], hot) and the highest V_IH (ss and sf at -40 C and 3.6 V, design review finding\
18) never meet on one die. Held under the lowest level less its margin, V_IH at [dict get $cold corner], the corner of the\
highest V_TH1, would have to lie [number [expr {abs($headroom)}] 1] mV [expr {$headroom > 0 ? "above" : "below"}] V_TH1\
([number [dict get $cold vth1_v] 4] V). The table gives each corner's carrier level, the hand and\
simulated V_IH and the simulated margin.\n\n"
    set lines {}
    foreach row [dict get $design rows] {
        set corner [dict get $row corner]
        set level [dict get $window carrier_v $corner]
        set sim [dict get $simulated $corner vih_sim]
        lappend lines [list $corner [dict get $row vdd_v] [number $level 4] [number [dict get $row vih_v] 4] \
                           [number $sim 4] [number [expr {1e3 * ($level - $sim)}] 0]]
    }
    append text [table {corner VDD "carrier level" "V_IH hand" "V_IH simulated" "margin, mV"} $lines]
    append text "\nThe hand V_IH lies above the simulated one, so the margin to the carrier is wider in simulation than\
the 20 mV that the hand sizing keeps. Mismatch at vpk 1.5 V is held by the ripple bench's 40-sample row (design review,\
finding 14).\n\n"
    return $text
}

proc report::trigger_section {} {
    variable root
    set design [design]
    set simulated [simulated]
    lassign [dict get $design ratios] r rp

    set text "## 5. Schmitt trigger\n\n"
    append text "M1 and M2 are the NMOS stack from VSS with the input on both gates, M3 the NMOS feedback device from their\
middle node X1 to VDD with its gate on OUT, M4 and M5 the PMOS stack from VDD, and M6 the PMOS feedback device from their\
middle node X2 to VSS. With the paper's typos corrected (beta = k' W / L, I = beta / 2 (V_GS - V_TH)^2) the thresholds\
are\n\n"
    append text "    V_IH = (V_DD + V_TH1 r) / (1 + r),         r  = sqrt(beta1 / beta3)\n"
    append text "    V_IL = r' (V_DD - |V_TH4|) / (1 + r'),     r' = sqrt(beta4 / beta6)\n\n"
    append text "with V_TH and k' from the kit fit's saturation line (sizing/kit_fit.txt, W 10 um, L 1 um) at each corner.\
r is set so that V_IH meets its bound at the binding corner, and r' so that the hysteresis meets its bound at the\
binding corner, which raises V_IL as far as the window allows. M4 and M5 are drawn at the least width and lengthened\
until the crowbar current VDD - M4 - M6 - VSS, beta4 / 2 (V_DD - V_IH - |V_TH4|)^2 with the input at V_IH less its\
margin and OUT low, stays inside the trigger's share at every corner (design review, finding 2). M3 is drawn at\
W [dict get $design devices M3 W] um and L [dict get $design devices M3 L] um.\n\n"
    append text "The devices are stack dicts of the library, with sizes in um.\n\n"
    set lines {}
    dict for {name params} [dict get $design devices] {
        lappend lines [list $name [dict get $params device] [dict get $params W] [dict get $params L] \
                           [dict get $params fingers] [dict get $params series] "`$params`"]
    }
    append text [table {device model W L fingers series dict} $lines]
    append text "\nThe drawn sizes give r = [number $r 4] and r' = [number $rp 4].\n\n"

    set run [run_of [file join $root $trigger_sim::table_name]]
    append text "### 5.1 Hand and simulated thresholds\n\n"
    append text "Each corner is simulated at schematic level with kit devices, OUT loaded with 10 fF, on a triangle of\
[format %g [expr {$trigger_sim::ramp_s * 1e3}]] ms a ramp, and again with the bulks of M2, M3, M5 and M6 on their own\
sources to show what the neglected body effect does. The static current is the mean VDD current with the input 20 mV\
above the simulated V_IH. Run: $run (sizing/trigger_sim.tcl).\n\n"
    set lines {}
    foreach row [dict get $design rows] {
        set corner [dict get $row corner]
        set sim [dict get $simulated $corner]
        lappend lines [list $corner [number [dict get $row vih_v] 4] [number [dict get $sim vih_sim] 4] [number [dict get $sim vih_free] 4] \
                           [number [dict get $row vil_v] 4] [number [dict get $sim vil_sim] 4] [number [dict get $sim vil_free] 4] \
                           [number [dict get $row hysteresis_v] 4] [number [expr {[dict get $sim vih_sim] - [dict get $sim vil_sim]}] 4] \
                           [number [dict get $row current_ua] 2] [number [dict get $sim i_sim_ua] 2]]
    }
    append text [table {corner "V_IH hand" "V_IH sim" "V_IH no body" "V_IL hand" "V_IL sim" "V_IL no body" "hyst. hand" "hyst. sim" "I hand, uA" "I sim, uA"} $lines]

    set body_ih {}
    set body_il {}
    set ratio_ih {}
    set ratio_il {}
    set narrow ""
    dict for {corner sim} $simulated {
        lappend body_ih [expr {1e3 * ([dict get $sim vih_sim] - [dict get $sim vih_free])}]
        lappend body_il [expr {1e3 * ([dict get $sim vil_sim] - [dict get $sim vil_free])}]
        lappend ratio_ih [expr {[dict get $sim vih_sim] / [dict get $sim vih_hand]}]
        lappend ratio_il [expr {[dict get $sim vil_sim] / [dict get $sim vil_hand]}]
        set hysteresis [expr {[dict get $sim vih_sim] - [dict get $sim vil_sim]}]
        if {$narrow eq "" || $hysteresis < [lindex $narrow 1]} {
            set narrow [list $corner $hysteresis]
        }
    }
    append text "\nThe body effect that the equations neglect moves V_IH by [span $body_ih 1] mV and V_IL by\
[span $body_il 1] mV, because M2 and M3 share the source X1 and M5 and M6 the source X2, so their threshold shifts\
cancel to first order. The simulated V_IH is [span $ratio_ih 3] times the hand value, and the least simulated\
hysteresis is [number [lindex $narrow 1] 4] V at [lindex $narrow 0].\n\n"
    append text "The simulated V_IL is [span $ratio_il 3] times the hand value, and at the cold corners that is beyond\
the 0.75 to 1.33 that the tests allow (a listed miss in tests/misses.txt). Once the input falls below V_TH1, M1 and M2\
are off and OUT is held low only by their leakage, so M5 lifts OUT in weak inversion before it reaches the threshold of\
the square law. At -40 C that leakage is a few pA. The same effect makes V_IL depend on the ramp: the triangle needs\
ramps of [format %g [expr {$trigger_sim::ramp_s * 1e3}]] ms before halving the slope moves a threshold by less than\
2 mV, and at tt V_IL read 130 mV low on a 20 us ramp (comment of sizing/trigger_sim.tcl). The hysteresis bench must\
therefore use a slow triangle (design review, findings 15 and 52).\n\n"

    set rows [trigger::rows [kit_fit::read_table [file join $root $kit_fit::table_name]] [dict keys [kit_fit::corners]]]
    set fault [trigger::fault_hysteresis $rows [dict get $design devices]]
    append text "### 5.2 M3 fault\n\n"
    append text "With M3 at the library's weakest size (W 0.4 um, L 100 um) the hand hysteresis falls to\
[number [dict get $fault hysteresis_v] 4] V at [dict get $fault corner], below the 0.3 V row. That figure is by hand\
only. The fault's schematic run belongs to the ask_demod benches.\n\n"
    return $text
}

# "least to greatest" of a list of numbers
proc report::span {values digits} {
    return [format "%.${digits}f to %.${digits}f" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc report::current_section {} {
    set design [design]
    set simulated [simulated]
    lassign [rectifier_current] bias_current bias_corner
    set hungry [trigger::extreme [dict get $design rows] current_ua 1]
    set sim_high ""
    dict for {corner sim} $simulated {
        if {$sim_high eq "" || [dict get $sim i_sim_ua] > $sim_high} {
            set sim_high [dict get $sim i_sim_ua]
            set sim_corner $corner
        }
    }
    set split $trigger::current_split

    set text "## 6. Rail current split\n\n"
    append text "The rail_current row allows 20 uA from VDD, averaged over a frame. It is split as below, with the largest\
static current of each part over the six corners and the crossings.\n\n"
    append text [table {part "share, uA" "largest figure, uA" source} [list \
        [list "Schmitt trigger" [dict get $split trigger] "[number [dict get $hungry current_ua] 2] hand ([dict get $hungry corner]), [number $sim_high 2] simulated ($sim_corner)" "crowbar with the input just above V_IH, section 5"] \
        [list "rectifier bias" [dict get $split rectifier_bias] "[number $bias_current 2] ($bias_corner)" "mirror branch from VDD, section 3.3"] \
        [list "output inverter" [dict get $split output_inverter] "-" "not sized yet, switching charge only"] \
        [list reserve [dict get $split reserve] "-" "-"]]]
    append text "\nThe trigger's figure is for the input held just above V_IH, the worst steady state. With the carrier\
present the input sits higher and the crowbar is smaller, and during a pause M4 and M6 carry nothing once OUT is high.\
The frame's mean is the current bench's figure.\n\n"
    return $text
}

# Commit that last changed a tracked file, for a table that does not name
# its own run
proc report::last_commit {name} {
    variable root
    if {[catch {exec git -C $root log -1 --format=%h -- $name} commit] || $commit eq ""} {
        error "no commit of $name in the history"
    }
    return $commit
}

proc report::runs_section {} {
    variable root
    set text "## 7. Runs\n\n"
    append text "Every figure above comes from one of these runs.\n\n"
    append text [table {file command run} [list \
        [list sizing/kit_fit.txt "tclsh sizing/kit_fit.tcl" "DC sweeps at the six corners and the seven crossings, committed at [last_commit sizing/kit_fit.txt]"] \
        [list sizing/rectifier.txt "make rectifier-study" [run_of [file join $root $rectifier::table_name]]] \
        [list sizing/window.txt "make rectifier-study" [run_of [file join $root $rectifier::window_name]]] \
        [list sizing/trigger.txt "tclsh sizing/trigger.tcl" "no simulation"] \
        [list sizing/trigger_sim.txt "tclsh sizing/trigger_sim.tcl" [run_of [file join $root $trigger_sim::table_name]]] \
        [list "section 2" "tclsh sizing/detector.tcl" "no simulation"]]]
    return $text
}

proc report::trigger_sections {} {
    return "[window_section][trigger_section][current_section][runs_section]"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc report::text {} {
    variable cache
    set cache [dict create]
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
        if {[config_file::read_text $out] ne $text} {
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
