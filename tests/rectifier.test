# ==============================================================================
# rectifier.test   Rectifier study decks, logs, choices and table
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $root sizing rectifier.tcl]
source [file join $root sizing detector.tcl]

set table [file join $root sizing rectifier.txt]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Factors of the kit's bcs and wcs rppd sheet and MIM area capacitance on
# the typical values
proc passive_factor {case} {
    expr {[dict get $rppd::sheet_ohm $case] / [dict get $rppd::sheet_ohm typ]
          * [dict get $mim::area_ff_um2 $case] / [dict get $mim::area_ff_um2 typ]}
}

# Log of a carrier run of the chosen candidate with every figure, values
# given overriding the defaults
proc carrier_log {args} {
    set figures [dict create trig_mean 0.9 trig_early 0.9 trig_min 0.85 trig_max 0.95 \
                     det_max 1.1 i_vdd -1.9e-6 i_bias 1.7e-6]
    foreach pair [rectifier::terminal_pairs pmos_svc] {
        dict set figures vmax_[join $pair _] 1.0
    }
    foreach {key value} $args {
        if {$value eq "omit"} {
            dict unset figures $key
        } else {
            dict set figures $key $value
        }
    }
    set text "Circuit: Rectifier study\n"
    dict for {key value} $figures {
        append text "figure $key $value\n"
    }
    return $text
}

# Results of one carrier run written as a log into a fresh folder
proc carrier_results {args} {
    set folder [makeDirectory rectifier_logs]
    set runs [dict create one {pmos_svc mid tt carrier 1.5}]
    set channel [open [file join $folder one.log] w]
    puts -nonewline $channel [carrier_log {*}$args]
    close $channel
    try {
        return [dict get [rectifier::results $folder $runs] one]
    } finally {
        removeDirectory rectifier_logs
    }
}

proc row {args} {
    return [dict create candidate pmos_svc split mid corner tt kind carrier vpk 1.5 vmax_v 1.0 {*}$args]
}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

test rectifier-1.1 {the splits are whole numbers of segments and units} -body {
    set counts {}
    foreach {split values} $rectifier::splits {
        lappend counts [rectifier::whole_count [dict get $values ohm] [rectifier::segment_ohm] R] \
                       [rectifier::whole_count [dict get $values farad] [rectifier::unit_farad] C]
    }
    set counts
} -result {4 30 8 15 20 6}

test rectifier-1.2 {a target 1 % from a whole count passes} -body {
    rectifier::whole_count 1010.0 1000.0 R
} -result 1

test rectifier-1.3 {a target just past 1 % from a whole count is refused} -body {
    rectifier::whole_count 1011.0 1000.0 R
} -returnCodes error -match glob -result {R of 1011.0 is 1.1 % from a whole number*}

test rectifier-1.4 {a non-positive or garbled target is refused} -body {
    list [catch {rectifier::whole_count 0 1000.0 R} one] $one \
         [catch {rectifier::whole_count 5k 1000.0 R} two] $two
} -result {1 {R must be a positive number, not '0'} 1 {R must be a positive number, not '5k'}}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test rectifier-2.1 {a deck takes every library of its corner} -body {
    set deck [rectifier::deck pmos_svc mid ss_slow carrier 1.5]
    list [regexp -all -line {^\.lib cornerMOShv\.lib mos_ss$} $deck] \
         [regexp -all -line {^\.lib cornerRES\.lib res_wcs$} $deck] \
         [regexp -all -line {^\.lib cornerCAP\.lib cap_wcs$} $deck] \
         [regexp -all -line {^\.lib cornerHBT\.lib hbt_wcs$} $deck] \
         [regexp -all -line {^\.temp 85$} $deck] \
         [regexp -all -line {^VDD VDD 0 dc=3\.0$} $deck]
} -result {1 1 1 1 1 1}

test rectifier-2.2 {a crossing takes its own libraries and supply} -body {
    set deck [rectifier::deck pmos_svc mid ss_passive_bcs carrier 1.5]
    list [regexp -all -line {^\.lib cornerMOShv\.lib mos_ss$} $deck] \
         [regexp -all -line {^\.lib cornerRES\.lib res_bcs$} $deck] \
         [regexp -all -line {^\.temp 85$} $deck]
} -result {1 1 1}

test rectifier-2.3 {the mid split draws 8 detector segments, 15 units and the 10 kOhm, 6 pF filter} -body {
    set deck [rectifier::deck pmos_svc mid tt carrier 1.5]
    list [regexp -all -line {^XRD\d+ } $deck] [regexp -all -line {^XCD\d+ DET VSS cap_cmim} $deck] \
         [regexp -all -line {^XRF\d+ } $deck] [regexp -all -line {^XCF\d+ TRIG VSS cap_cmim} $deck] \
         [regexp -all -line {^XRD8 RD_8 VSS VSS rppd} $deck] [regexp -all -line {^XRF8 RF_8 TRIG VSS rppd} $deck]
} -result {8 15 8 6 1 1}

test rectifier-2.4 {the pause is 28 periods from its start with two-period edges} -body {
    set period [expr {1.0 / 13.56e6}]
    lassign [rectifier::envelope pause 3.3] t0 v0 t1 v1 t2 v2 t3 v3 t4 v4
    list [format %.3f [expr {($t2 - $t1) / $period}]] [format %.3f [expr {($t3 - $t1) / $period}]] \
         [format %.3f [expr {($t4 - $t3) / $period}]] $v1 $v2 $v3 $v4
} -result {2.000 28.000 2.000 3.3 0 0 3.3}

test rectifier-2.5 {the slow pause falls over 18 periods to 0.375 V and holds it for 10} -body {
    set period [expr {1.0 / 13.56e6}]
    lassign [rectifier::envelope slow_pause 3.3] t0 v0 t1 v1 t2 v2 t3 v3 t4 v4
    list [format %.3f [expr {($t2 - $t1) / $period}]] [format %.3f [expr {($t3 - $t2) / $period}]] \
         $v1 $v2 $v3 $v4
} -result {18.000 10.000 3.3 0.375 0.375 3.3}

test rectifier-2.6 {ANT is clamped at -0.3 V} -body {
    regexp -all -line {^BANT ANT 0 V = max\(v\(ENV\) \* sin\(2 \* pi \* 13\.56e6 \* time\), -0\.3\)$} \
        [rectifier::deck nmos_diode paper tt carrier 1.5]
} -result 1

test rectifier-2.7 {an unknown candidate, split, corner or envelope is refused} -body {
    list [catch {rectifier::deck nokit_diode mid tt carrier 1.5} one] $one \
         [catch {rectifier::deck pmos_svc wide tt carrier 1.5} two] $two \
         [catch {rectifier::deck pmos_svc mid nokit carrier 1.5} three] [string range $three 0 16] \
         [catch {rectifier::envelope square 1.5} four] $four
} -result {1 {no candidate 'nokit_diode' (known: nmos_diode, npn_diode, pmos_svc_vdd, pmos_svc)} 1 {no split 'wide' (known: paper, mid, high)} 1 {no corner 'nokit'} 1 {no envelope of kind 'square'}}

test rectifier-2.8 {the stress pairs leave out the rail and take each pair once} -body {
    list [rectifier::terminal_pairs nmos_diode] [llength [rectifier::terminal_pairs pmos_svc]] \
         [expr {{VDD VSS} in [rectifier::terminal_pairs pmos_svc]}]
} -result {{{ANT DET} {ANT VSS} {DET VSS}} 7 0}

test rectifier-2.9 {every corner and crossing is known, each once} -body {
    dict keys [rectifier::corners]
} -result {tt ss_slow ff_fast sf_fast fs_slow ff_leak ss_cold_3v0 ss_cold_3v6 sf_cold_3v0 sf_cold_3v6 ff_hot_3v0 ff_passive_wcs ss_passive_bcs}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

test rectifier-3.1 {a log's figures are read} -body {
    set path [makeFile "figure trig_min 0.85\nfigure vmax_ANT_DET 2.1\n" rectifier.log]
    rectifier::read_log $path
} -cleanup {
    removeFile rectifier.log
} -result {trig_min 0.85 vmax_ANT_DET 2.1}

test rectifier-3.2 {an ngspice error voids the log} -body {
    set path [makeFile "figure trig_min 0.85\nError: measure trig_max failed\n" rectifier.log]
    rectifier::read_log $path
} -cleanup {
    removeFile rectifier.log
} -returnCodes error -match glob -result {*rectifier.log: Error: measure trig_max failed}

test rectifier-3.3 {a garbled figure is refused} -body {
    set path [makeFile "figure trig_min nan\n" rectifier.log]
    rectifier::read_log $path
} -cleanup {
    removeFile rectifier.log
} -returnCodes error -match glob -result {*figure trig_min is 'nan', not a number}

test rectifier-3.4 {a figure printed twice is refused} -body {
    set path [makeFile "figure trig_min 0.85\nfigure trig_min 0.86\n" rectifier.log]
    rectifier::read_log $path
} -cleanup {
    removeFile rectifier.log
} -returnCodes error -match glob -result {*figure trig_min printed twice}

test rectifier-3.5 {a log without figures or a missing log fails} -body {
    set path [makeFile "Circuit: nothing\n" rectifier.log]
    list [catch {rectifier::read_log $path} one] [string match {*holds no figure} $one] \
         [catch {rectifier::read_log [file join [temporaryDirectory] none.log]} two] [string match {no log *} $two]
} -cleanup {
    removeFile rectifier.log
} -result {1 1 1 1}

test rectifier-3.6 {a settled run gives the largest stress pair and the currents into the block} -body {
    set result [carrier_results vmax_ANT_DET 2.5 vmax_DET_G 2.4]
    list [dict get $result vmax_v] [dict get $result vmax_pair] \
         [format %.2f [dict get $result i_vdd_ua]] [format %.2f [dict get $result i_bias_ua]]
} -result {2.5 ANT-DET 1.90 1.70}

test rectifier-3.7 {the largest stress pair is found in the other order too} -body {
    set result [carrier_results vmax_ANT_DET 2.4 vmax_DET_G 2.5]
    list [dict get $result vmax_v] [dict get $result vmax_pair]
} -result {2.5 DET-G}

test rectifier-3.8 {a drift just under 2 mV between the last two windows passes} -body {
    dict get [carrier_results trig_early 0.9019] trig_mean
} -result 0.9

test rectifier-3.9 {a drift just past 2 mV is refused as not settled} -body {
    carrier_results trig_early 0.8979
} -returnCodes error -match glob -result {one: not settled, the trigger input moved 2.1 mV*}

test rectifier-3.10 {a missing stress pair, an unknown pair or a missing figure fails} -body {
    list [catch {carrier_results vmax_ANT_DET omit} one] $one \
         [catch {carrier_results vmax_ANT_NOKIT 1.0} two] $two \
         [catch {carrier_results trig_min omit} three] $three
} -result {1 {one: no stress figure vmax_ANT_DET} 1 {one: stress figure vmax_ANT_NOKIT is of no terminal pair of pmos_svc} 1 {one: no figure trig_min}}

test rectifier-3.11 {a carrier run of a metered candidate without its bias current fails} -body {
    carrier_results i_bias omit
} -returnCodes error -result {one: no figure i_bias}

# ------------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------------

test rectifier-4.1 {least and greatest in both orders} -body {
    set low [row trig_min 0.7]
    set high [row trig_min 0.9]
    list [lindex [rectifier::least [list $low $high] trig_min] 0] \
         [lindex [rectifier::least [list $high $low] trig_min] 0] \
         [lindex [rectifier::greatest [list $low $high] trig_min] 0] \
         [lindex [rectifier::greatest [list $high $low] trig_min] 0]
} -result {0.7 0.7 0.9 0.9}

test rectifier-4.2 {least of no row fails} -body {
    rectifier::least {} trig_min
} -returnCodes error -result {no row to take the least trig_min of}

# Results dict of rows, each named by its position
proc results {rows} {
    set result [dict create]
    set index 0
    foreach row $rows {
        dict set result [incr index] $row
    }
    return $result
}

test rectifier-4.3 {the candidate whose lowest level is highest is chosen, in both orders} -body {
    set rows [list [row candidate nmos_diode corner tt trig_min 0.35] \
                   [row candidate nmos_diode corner ss_slow trig_min 0.95] \
                   [row candidate npn_diode corner tt trig_min 0.55] \
                   [row candidate npn_diode corner ss_slow trig_min 0.60] \
                   [row candidate pmos_svc_vdd corner tt trig_min 0.78] \
                   [row candidate pmos_svc_vdd corner ss_slow trig_min 0.90] \
                   [row candidate pmos_svc corner tt trig_min 0.80] \
                   [row candidate pmos_svc corner ss_slow trig_min 0.85]]
    list [rectifier::choose_candidate [results $rows]] \
         [rectifier::choose_candidate [results [lreverse $rows]]]
} -result {pmos_svc pmos_svc}

test rectifier-4.31 {a candidate over the stress limit is passed over, and 3.3 V at tt is within it} -body {
    set rows [list [row candidate nmos_diode trig_min 0.35 vmax_v 3.3] \
                   [row candidate npn_diode trig_min 0.55 vmax_v 3.3] \
                   [row candidate pmos_svc_vdd trig_min 0.90 vmax_v 3.31] \
                   [row candidate pmos_svc trig_min 0.80 vmax_v 3.3]]
    list [rectifier::choose_candidate [results $rows]] \
         [rectifier::choose_candidate [results [lreverse $rows]]]
} -result {pmos_svc pmos_svc}

test rectifier-4.32 {the stress limit is 3.3 V on rails up to 3.3 V and the rail above} -body {
    lmap corner {tt ss_slow sf_fast ff_fast ss_cold_3v6 ff_hot_3v0} {rectifier::stress_limit $corner}
} -result {3.3 3.3 3.3 3.6 3.6 3.3}

test rectifier-4.33 {3.6 V at a 3.6 V corner is within the limit and 3.61 V is not} -body {
    list [rectifier::within_stress [results [list [row corner ff_fast vmax_v 3.6]]] pmos_svc] \
         [rectifier::within_stress [results [list [row corner ff_fast vmax_v 3.61]]] pmos_svc]
} -result {1 0}

test rectifier-4.34 {no candidate within the stress limits fails} -body {
    rectifier::choose_candidate [results [lmap candidate {nmos_diode npn_diode pmos_svc_vdd pmos_svc} {
        row candidate $candidate trig_min 0.8 vmax_v 3.4
    }]]
} -returnCodes error -result {no candidate keeps within the stress limits}

test rectifier-4.4 {a split whose fall takes 0.7 us is kept and one just past is not} -body {
    set rows [list [row split paper trig_min 0.70] [row split paper kind pause vpk 3.3 fall_us 0.5] \
                   [row split mid trig_min 0.80] [row split mid kind pause vpk 3.3 fall_us 0.7] \
                   [row split high trig_min 0.90] [row split high kind pause vpk 3.3 fall_us 0.7001]]
    list [rectifier::choose_split [results $rows] pmos_svc] \
         [rectifier::choose_split [results [lreverse $rows]] pmos_svc]
} -result {mid mid}

test rectifier-4.5 {no split in time fails} -body {
    set rows [list [row split paper trig_min 0.70] [row split paper kind pause vpk 3.3 fall_us 0.9] \
                   [row split mid trig_min 0.80] [row split mid kind pause vpk 3.3 fall_us 0.9] \
                   [row split high trig_min 0.90] [row split high kind pause vpk 3.3 fall_us 0.9]]
    rectifier::choose_split [results $rows] pmos_svc
} -returnCodes error -result {no split of pmos_svc brings the trigger input down within 0.7 us}

test rectifier-4.6 {the window takes the lowest level, the highest pause level and the largest ripple} -body {
    set rows [list [row corner tt trig_min 0.86 trig_max 0.92] \
                   [row corner ss_slow trig_min 0.83 trig_max 0.87] \
                   [row corner tt vpk 3.3 trig_min 2.0 trig_max 2.2] \
                   [row corner ff_fast vpk 3.3 trig_min 2.0 trig_max 2.3] \
                   [row corner tt kind slow_pause vpk 3.3 trig_pause_min 0.011] \
                   [row corner fs_slow kind slow_pause vpk 3.3 trig_pause_min 0.026]]
    set window [rectifier::window [results $rows]]
    set again [rectifier::window [results [lreverse $rows]]]
    list [dict get $window carrier_min_v] [lrange [dict get $window residue_max_v] 0 1] \
         [format %.3f [lindex [dict get $window ripple_max_v] 0]] [lindex [dict get $window ripple_max_v] 1] \
         [dict get $window carrier_v] [expr {[dict get $again carrier_min_v] eq [dict get $window carrier_min_v]}]
} -result {{0.83 ss_slow} {0.026 fs_slow} 0.300 ff_fast {tt 0.86 ss_slow 0.83} 1}

# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

test rectifier-5.1 {the committed table reads, with every candidate and the chosen design at every corner} -body {
    set rows [rectifier::read_table $table]
    list [lsort -unique [lmap row $rows {dict get $row candidate}]] \
         [llength [lsort -unique [lmap row [rectifier::select [results $rows] split mid kind carrier vpk 1.5] {dict get $row corner}]]]
} -result {{nmos_diode npn_diode pmos_svc pmos_svc_vdd} 13}

test rectifier-5.2 {a garbled or short table line is refused} -body {
    set text [string map {"pmos_svc   mid   tt " "pmos_svc   mid   tt extra "} [read_text $table]]
    rectifier::read_table [makeFile $text rectifier_table.txt]
} -cleanup {
    removeFile rectifier_table.txt
} -returnCodes error -match glob -result {*garbled line*}

test rectifier-5.3 {a table without its header, a missing table or a word for a number fails} -body {
    set text [read_text $table]
    set headless [regsub -line {^candidate .*$} $text ""]
    set worded [regsub -line {(pmos_svc\s+mid\s+tt\s+carrier\s+1\.5\s+)\S+} $text {\1high}]
    list [catch {rectifier::read_table [makeFile $headless rectifier_table.txt]} one] [string match {*header is not*} $one] \
         [catch {rectifier::read_table [makeFile $worded rectifier_table.txt]} two] [string match {*trig_mean is 'high', not a number} $two] \
         [catch {rectifier::read_table [file join [temporaryDirectory] none.txt]} three] [string match {rectifier table missing: *} $three]
} -cleanup {
    removeFile rectifier_table.txt
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Hand figures against the study
# ------------------------------------------------------------------------------

# The bias branch is a PMOS of W/L 0.4/20 with V_SG = VDD in saturation:
# I = k'/2 (W/L) (VDD - V_TH)^2 with the kit fit's saturation values at tt.
test rectifier-6.1 {the VDD current of the compensated rectifier at tt within 15 % of the square law} -body {
    set fit [kit_fit::row [kit_fit::read_table [file join $root sizing kit_fit.txt]] sg13_hv_pmos tt]
    set hand [expr {[dict get $fit kp_sat_ua_v2] / 2.0 * 0.4 / 20.0 * (3.3 - [dict get $fit vth_sat_v]) ** 2}]
    set rows [rectifier::select [results [rectifier::read_table $table]] candidate pmos_svc split mid corner tt kind carrier vpk 1.5]
    set simulated [dict get [lindex $rows 0] i_vdd_ua]
    expr {abs($simulated / $hand - 1.0) < 0.15 ? "within" : "hand $hand uA, simulated $simulated uA"}
} -result within

# A pause leaves the trigger input to the slow pole of the loaded ladder,
# which the wcs resistor and capacitor lengthen, from its level to 0.3 V,
# after the envelope's edge of two periods.
test rectifier-6.2 {the fall time of each split at ss_slow within 20 % of the ladder's slow pole} -body {
    set rows [rectifier::read_table $table]
    set problems {}
    foreach {split values} $rectifier::splits {
        set row [lindex [rectifier::select [results $rows] candidate pmos_svc split $split kind pause] 0]
        set inputs [dict merge $detector::inputs [dict create detector_ohm [dict get $values ohm] detector_farad [dict get $values farad]]]
        set slow [expr {[lindex [detector::ladder_s $inputs] 0] * [passive_factor wcs]}]
        set hand [expr {1e6 * ($slow * log([dict get $row trig_mean] / 0.3) + 1.0 / 13.56e6)}]
        set simulated [dict get $row fall_us]
        if {abs($simulated / $hand - 1.0) > 0.20} {
            lappend problems "$split: hand [format %.3f $hand] us, simulated $simulated us"
        }
    }
    set problems
} -result {}

# The detector discharges through its R for about one period and is
# recharged near the carrier's peak, so DET carries a sawtooth of
# det_max (1 - exp(-T/tau)) peak to peak. The trigger input is that
# sawtooth's Fourier series through the filter's first-order response.
proc filtered_sawtooth {span filter_s} {
    set omega [expr {2.0 * $detector::pi * 13.56e6}]
    set values {}
    for {set step 0} {$step < 400} {incr step} {
        set phase [expr {2.0 * $detector::pi * $step / 400.0}]
        set sum 0.0
        for {set n 1} {$n <= 40} {incr n} {
            set gain [expr {1.0 / sqrt(1.0 + ($n * $omega * $filter_s) ** 2)}]
            set lag [expr {atan($n * $omega * $filter_s)}]
            set sum [expr {$sum + (($n % 2) ? 1.0 : -1.0) * $gain * sin($n * $phase - $lag) / $n}]
        }
        lappend values [expr {$span / $detector::pi * $sum}]
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# 40 harmonics of an unfiltered sawtooth overshoot by up to the Gibbs 9 %
# at each edge
test rectifier-6.3 {a sawtooth of 1 V through a filter far above the carrier keeps 1 V and one far below shrinks} -body {
    set open [filtered_sawtooth 1.0 1e-12]
    list [expr {$open >= 1.0 && $open <= 1.18}] [expr {[filtered_sawtooth 1.0 1e-6] < 0.02}]
} -result {1 1}

test rectifier-6.4 {the ripple at vpk 3.3 V at ff_fast within 25 % of the detector's sawtooth through the filter} -body {
    set rows [rectifier::read_table $table]
    set row [lindex [rectifier::select [results $rows] candidate pmos_svc split mid corner ff_fast kind carrier vpk 3.3] 0]
    set tau [expr {10e3 * 15e-12 * [passive_factor bcs]}]
    set span [expr {[dict get $row det_max] * (1.0 - exp(-1.0 / (13.56e6 * $tau)))}]
    set hand [filtered_sawtooth $span [expr {10e3 * 6e-12 * [passive_factor bcs]}]]
    set simulated [expr {[dict get $row trig_max] - [dict get $row trig_min]}]
    expr {abs($simulated / $hand - 1.0) < 0.25 ? "within" : "hand $hand V, simulated $simulated V"}
} -result within

# The diode-connected NMOS has its gate and drain on ANT and its bulk on
# VSS, so its largest terminal voltage is the carrier's peak.
test rectifier-6.5 {the stress of the diode-connected NMOS is the carrier's peak within 1 %} -body {
    set problems {}
    foreach row [rectifier::select [results [rectifier::read_table $table]] candidate nmos_diode kind carrier] {
        if {[dict get $row vmax_pair] ne "ANT-VSS" || abs([dict get $row vmax_v] / [dict get $row vpk] - 1.0) > 0.01} {
            lappend problems "[dict get $row corner] [dict get $row vpk]: [dict get $row vmax_pair] [dict get $row vmax_v]"
        }
    }
    set problems
} -result {}

cleanupTests
