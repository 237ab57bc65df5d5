# ==============================================================================
# detector.test   Hand sizing of the envelope detector and ripple filter
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root sizing detector.tcl]
set cases  [file join $here cases detector]

source $script

set paper $detector::inputs
set pi    $detector::pi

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

# 1 when A lies within LIMIT of B, relative
proc near {a b limit} {
    expr {abs($a / $b - 1.0) <= $limit}
}

# Copies of the paper's inputs with a detector C or filter C chosen for a
# factor
proc with_tau_fc {factor} {
    set ohm [dict get $::paper detector_ohm]
    dict replace $::paper detector_farad [expr {$factor / ([dict get $::paper carrier_hz] * $ohm)}]
}

proc with_tau_fm {factor} {
    set ohm [dict get $::paper detector_ohm]
    dict replace $::paper detector_farad [expr {1.0 / ($factor * [dict get $::paper data_hz] * $ohm)}]
}

proc with_corner {hz} {
    set ohm [dict get $::paper filter_ohm]
    dict replace $::paper filter_farad [expr {1.0 / (2.0 * $::pi * $ohm * $hz)}]
}

# Value of a row of the script's tables, in the given column
proc table_value {output row {column 1}} {
    foreach line [split $output \n] {
        if {[string match "  $row *" $line]} {
            return [lindex [regexp -all -inline {\S+} [string range $line [string length "  $row"] end]] [expr {$column - 1}]]
        }
    }
    return "no row $row"
}

# ------------------------------------------------------------------------------
# Envelope detector
# ------------------------------------------------------------------------------

test detector-1.1 {tau of 5 kOhm and 30 pF is 0.15 us} -body {
    near [dict get [detector::check_tau $paper] tau_s] 0.15e-6 1e-12
} -result 1

# tau fc = 0.15e-6 * 13.56e6 = 2.034, 1/(tau fm) = 1 / (0.15e-6 * 106e3) = 62.893
test detector-1.2 {both factors of the paper's tau} -body {
    set result [detector::check_tau $paper]
    list [format %.4f [dict get $result carrier_factor]] [format %.3f [dict get $result data_factor]]
} -result {2.0340 62.893}

test detector-1.3 {tau well below 1/fc fails and reports both factors} -body {
    detector::check_tau [dict replace $paper detector_farad 10e-12]
} -returnCodes error -result {tau 0.05 us is not above 1/fc (tau fc = 0.678, 1/(tau fm) = 188.7)}

test detector-1.4 {tau just below 1/fc fails} -body {
    detector::check_tau [with_tau_fc 0.999]
} -returnCodes error -match glob -result {tau * us is not above 1/fc (tau fc = 0.999, *}

test detector-1.5 {tau just above 1/fc passes} -body {
    format %.3f [dict get [detector::check_tau [with_tau_fc 1.001]] carrier_factor]
} -result 1.001

test detector-1.6 {tau well above 1/fm fails and reports both factors} -body {
    detector::check_tau [dict replace $paper detector_farad 3e-9]
} -returnCodes error -result {tau 15 us is not below 1/fm (tau fc = 203.4, 1/(tau fm) = 0.6289)}

test detector-1.7 {tau just above 1/fm fails} -body {
    detector::check_tau [with_tau_fm 0.999]
} -returnCodes error -match glob -result {tau * us is not below 1/fm (tau fc = *, 1/(tau fm) = 0.999)}

test detector-1.8 {tau just below 1/fm passes} -body {
    format %.3f [dict get [detector::check_tau [with_tau_fm 1.001]] data_factor]
} -result 1.001

test detector-1.9 {carrier and data rate swapped fail on both sides} -body {
    detector::check_tau [dict replace $paper carrier_hz 106e3 data_hz 13.56e6]
} -returnCodes error -match glob -result {tau 0.15 us is not above 1/fc and not below 1/fm *}

# ------------------------------------------------------------------------------
# Carrier ripple
# ------------------------------------------------------------------------------

# T/tau = 1 / 2.034 = 0.491642; linear 1.5 * 0.491642 = 0.73746 V,
# exact 1.5 (1 - exp(-0.491642)) = 0.58257 V, and 3.3 V gives 1.62242 and 1.28165 V
test detector-2.1 {linear and exact ripple at 1.5 V and 3.3 V} -body {
    lmap row [detector::ripple $paper] {
        list [dict get $row peak_v] [format %.5f [dict get $row period_over_tau]] \
            [format %.5f [dict get $row linear_v]] [format %.5f [dict get $row exact_v]]
    }
} -result {{1.5 0.49164 0.73746 0.58257} {3.3 0.49164 1.62242 1.28165}}

test detector-2.2 {tau equal to the carrier period leaves 1 - 1/e of the peak} -body {
    set inputs [dict replace [with_tau_fc 1.0] peaks_v 1.0]
    set row [lindex [detector::ripple $inputs] 0]
    list [format %.6f [dict get $row linear_v]] [format %.6f [dict get $row exact_v]]
} -result {1.000000 0.632121}

test detector-2.3 {a garbled peak is refused} -body {
    detector::ripple [dict replace $paper peaks_v {1.5 3.3V}]
} -returnCodes error -result {peak must be a positive number, not '3.3V'}

test detector-2.4 {an empty peak list is refused} -body {
    detector::ripple [dict replace $paper peaks_v {}]
} -returnCodes error -result {peaks_v must list one or more peaks, not ''}

test detector-2.5 {missing peaks are refused} -body {
    detector::ripple [dict remove $paper peaks_v]
} -returnCodes error -result {inputs lack 'peaks_v'}

# ------------------------------------------------------------------------------
# Ripple filter
# ------------------------------------------------------------------------------

test detector-3.1 {corner of 10 kOhm and 6 pF is 2.6526 MHz, not the printed 3.2 MHz} -body {
    near [dict get [detector::check_corner $paper] corner_hz] 2.6526e6 1e-3
} -result 1

# f_corner / fm = 2.652582 / 0.106 = 25.024, fc / f_corner = 5.1120,
# gain 1 / sqrt(1 + 5.1120^2) = 0.19198
test detector-3.2 {both factors and the carrier gain of the paper's filter} -body {
    set result [detector::check_corner $paper]
    list [format %.3f [dict get $result data_factor]] [format %.4f [dict get $result carrier_factor]] \
        [format %.5f [dict get $result carrier_gain]]
} -result {25.024 5.1120 0.19198}

test detector-3.3 {a corner with fc / f_corner = sqrt(3) passes half the carrier} -body {
    format %.9f [dict get [detector::check_corner [with_corner [expr {13.56e6 / sqrt(3.0)}]]] carrier_gain]
} -result 0.500000000

test detector-3.4 {a corner well above fc fails and reports both factors} -body {
    detector::check_corner [dict replace $paper filter_farad 0.5e-12]
} -returnCodes error -result {filter corner 31.83 MHz is not below fc (f_corner / fm = 300.3, fc / f_corner = 0.426)}

test detector-3.5 {a corner just above fc fails} -body {
    detector::check_corner [with_corner [expr {13.56e6 * 1.001}]]
} -returnCodes error -match glob -result {filter corner * MHz is not below fc (*, fc / f_corner = 0.999)}

test detector-3.6 {a corner just below fc passes} -body {
    format %.3f [dict get [detector::check_corner [with_corner [expr {13.56e6 / 1.001}]]] carrier_factor]
} -result 1.001

test detector-3.7 {a corner well below fm fails and reports both factors} -body {
    detector::check_corner [dict replace $paper filter_farad 300e-12]
} -returnCodes error -result {filter corner 0.05305 MHz is not above fm (f_corner / fm = 0.5005, fc / f_corner = 255.6)}

test detector-3.8 {a corner just below fm fails} -body {
    detector::check_corner [with_corner [expr {106e3 * 0.999}]]
} -returnCodes error -match glob -result {filter corner * MHz is not above fm (f_corner / fm = 0.999, *}

test detector-3.9 {a corner just above fm passes} -body {
    format %.3f [dict get [detector::check_corner [with_corner [expr {106e3 * 1.001}]]] data_factor]
} -result 1.001

# 1 / (2 pi 10 kOhm 3.2 MHz) = 4.9736 pF; 5 pF gives 3.1831 MHz
test detector-3.10 {printed 3.2 MHz needs 4.974 pF, and 5 pF gives 3.183 MHz} -body {
    set result [detector::printed_corner $paper]
    list [format %.4f [expr {[dict get $result needed_farad] * 1e12}]] \
        [format %.1f [expr {[dict get $result round_farad] * 1e12}]] \
        [format %.4f [expr {[dict get $result round_corner_hz] / 1e6}]]
} -result {4.9736 5.0 3.1831}

test detector-3.11 {a need of 5.4 pF rounds down and one of 5.6 pF rounds up} -body {
    lmap picofarad {5.4 5.6} {
        set hz [expr {1.0 / (2.0 * $pi * 10e3 * $picofarad * 1e-12)}]
        format %.1f [expr {[dict get [detector::printed_corner [dict replace $paper printed_corner_hz $hz]] \
                               round_farad] * 1e12}]
    }
} -result {5.0 6.0}

test detector-3.12 {a printed corner that needs less than half a picofarad is refused} -body {
    detector::printed_corner [dict replace $paper printed_corner_hz 50e6]
} -returnCodes error -result {printed corner needs 0.3183 pF, which rounds to no whole picofarad}

# ------------------------------------------------------------------------------
# Detector split
# ------------------------------------------------------------------------------

test detector-4.1 {a 20 kOhm split takes 7.5 pF and keeps tau} -body {
    set split [detector::same_tau $paper detector_ohm 20e3]
    list [format %.6f [expr {[dict get $split detector_farad] * 1e12}]] \
        [near [detector::tau_s $split] 0.15e-6 1e-12]
} -result {7.500000 1}

test detector-4.2 {a 10 pF split takes 15 kOhm and keeps tau} -body {
    set split [detector::same_tau $paper detector_farad 10e-12]
    list [format %.6f [expr {[dict get $split detector_ohm] / 1e3}]] \
        [near [detector::tau_s $split] 0.15e-6 1e-12]
} -result {15.000000 1}

test detector-4.3 {a split leaves the filter and the frequencies as they were} -body {
    set split [detector::same_tau $paper detector_ohm 20e3]
    lmap key {carrier_hz data_hz filter_ohm filter_farad printed_corner_hz peaks_v} {
        expr {[dict get $split $key] eq [dict get $paper $key]}
    }
} -result {1 1 1 1 1 1}

test detector-4.4 {the checks run on a split give the paper's factors} -body {
    set split [detector::same_tau $paper detector_ohm 50e3]
    set result [detector::check_tau $split]
    list [format %.4f [dict get $result carrier_factor]] [format %.3f [dict get $result data_factor]]
} -result {2.0340 62.893}

test detector-4.5 {a zero R is refused} -body {
    detector::same_tau $paper detector_ohm 0
} -returnCodes error -result {detector_ohm must be a positive number, not '0'}

test detector-4.6 {a negative R is refused} -body {
    detector::same_tau $paper detector_ohm -5e3
} -returnCodes error -result {detector_ohm must be a positive number, not '-5e3'}

test detector-4.7 {a negative C is refused} -body {
    detector::same_tau $paper detector_farad -1e-12
} -returnCodes error -result {detector_farad must be a positive number, not '-1e-12'}

test detector-4.8 {a split of the filter is refused} -body {
    detector::same_tau $paper filter_ohm 20e3
} -returnCodes error -result {a split sets detector_ohm or detector_farad, not 'filter_ohm'}

# ------------------------------------------------------------------------------
# Loaded ladder
# ------------------------------------------------------------------------------

# Equal sections R C: sum 3 RC, product (RC)^2, so the time constants are
# (3 + sqrt 5)/2 RC = 2.6180340 RC and (3 - sqrt 5)/2 RC = 0.3819660 RC
test detector-5.1 {equal sections, closed form} -body {
    set inputs [dict replace $paper detector_ohm 1e3 detector_farad 1e-9 filter_ohm 1e3 filter_farad 1e-9]
    lassign [detector::ladder_s $inputs] slow fast
    list [near $slow [expr {(3.0 + sqrt(5.0)) / 2.0 * 1e-6}] 1e-9] \
        [near $fast [expr {(3.0 - sqrt(5.0)) / 2.0 * 1e-6}] 1e-9]
} -result {1 1}

# Paper: R1 C1 0.15 us, R2 C2 0.06 us, R1 C2 0.03 us; sum 0.24, product 0.009,
# roots (0.24 +- sqrt 0.0216) / 2 = 0.193485 and 0.046515 us
test detector-5.2 {paper's ladder} -body {
    lmap value [detector::ladder_s $paper] {format %.6f [expr {$value * 1e6}]}
} -result {0.193485 0.046515}

test detector-5.3 {a 20 kOhm split slows the ladder to 0.30 and 0.03 us} -body {
    lmap value [detector::ladder_s [detector::same_tau $paper detector_ohm 20e3]] {
        format %.6f [expr {$value * 1e6}]
    }
} -result {0.300000 0.030000}

# Slow detector and fast filter, then the other way round. The slow time
# constant comes first either way, and sum and product match the ladder's.
test detector-5.4 {slow one first whichever section is slower} -body {
    set slow_detector [dict replace $paper detector_ohm 1e3 detector_farad 1e-9 filter_ohm 1e3 filter_farad 1e-12]
    set slow_filter   [dict replace $paper detector_ohm 1e3 detector_farad 1e-12 filter_ohm 1e3 filter_farad 1e-9]
    lmap inputs [list $slow_detector $slow_filter] {
        lassign [detector::ladder_s $inputs] slow fast
        set first  [expr {[dict get $inputs detector_ohm] * [dict get $inputs detector_farad]}]
        set second [expr {[dict get $inputs filter_ohm] * [dict get $inputs filter_farad]}]
        set cross  [expr {[dict get $inputs detector_ohm] * [dict get $inputs filter_farad]}]
        list [expr {$slow > $fast}] [near [expr {$slow + $fast}] [expr {$first + $second + $cross}] 1e-12] \
            [near [expr {$slow * $fast}] [expr {$first * $second}] 1e-12]
    }
} -result {{1 1 1} {1 1 1}}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test detector-6.1 {a missing detector R fails with a clear error} -body {
    detector::check_tau [dict remove $paper detector_ohm]
} -returnCodes error -result {inputs lack 'detector_ohm'}

test detector-6.2 {a missing filter C fails with a clear error} -body {
    detector::check_corner [dict remove $paper filter_farad]
} -returnCodes error -result {inputs lack 'filter_farad'}

test detector-6.3 {a detector R with a unit suffix is refused} -body {
    detector::check_tau [dict replace $paper detector_ohm 5k]
} -returnCodes error -result {detector_ohm must be a positive number, not '5k'}

test detector-6.4 {an empty filter R is refused} -body {
    detector::check_corner [dict replace $paper filter_ohm ""]
} -returnCodes error -result {filter_ohm must be a positive number, not ''}

test detector-6.5 {infinite and not-a-number values are refused} -body {
    lmap value {Inf NaN 1e400} {
        catch {detector::check_tau [dict replace $paper carrier_hz $value]} message
        set message
    }
} -result {{carrier_hz must be a positive number, not 'Inf'} {carrier_hz must be a positive number, not 'NaN'} {carrier_hz must be a positive number, not '1e400'}}

test detector-6.6 {the ladder refuses a missing filter R} -body {
    detector::ladder_s [dict remove $paper filter_ohm]
} -returnCodes error -result {inputs lack 'filter_ohm'}

test detector-6.7 {an inputs file with a key twice is refused} -body {
    detector::read_inputs [file join $cases twice.txt]
} -returnCodes error -match glob -result {*twice.txt gives 'detector_farad' twice}

test detector-6.8 {the paper's inputs file equals the script's inputs} -body {
    set read [detector::read_inputs [file join $cases paper.txt]]
    list [lsort [dict keys $read]] [expr {[detector::report $read] eq [detector::report $paper]}]
} -result [list [lsort [dict keys $paper]] 1]

# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

test detector-7.1 {script prints the paper's figures} -body {
    lassign [run [info nameofexecutable] $script] status output
    list $status [table_value $output tau_us] [table_value $output tau_fc] \
        [table_value $output corner_mhz] [table_value $output carrier_gain] \
        [table_value $output slow_us] [table_value $output fast_us]
} -result {0 0.1500 2.034 2.6526 0.1920 0.1935 0.0465}

test detector-7.2 {a split adds a column with its own ladder} -body {
    lassign [run [info nameofexecutable] $script -ohm 20e3 -farad 10e-12] status output
    list $status [table_value $output C_pf 2] [table_value $output R_kohm 3] \
        [table_value $output slow_us 2] [table_value $output fast_us 2]
} -result {0 7.500 15.000 0.3000 0.0300}

test detector-7.3 {a garbled split value fails the script} -body {
    run [info nameofexecutable] $script -ohm 5k
} -result {1 {detector: detector_ohm must be a positive number, not '5k'}}

test detector-7.4 {a failing tau check fails the script and prints no table} -body {
    run [info nameofexecutable] $script -inputs [file join $cases tau_short.txt]
} -result {1 {detector: tau 0.05 us is not above 1/fc (tau fc = 0.678, 1/(tau fm) = 188.7)}}

test detector-7.5 {a failing corner check fails the script} -body {
    lassign [run [info nameofexecutable] $script -inputs [file join $cases corner_high.txt]] status output
    list $status [string match "detector: filter corner 31.83 MHz is not below fc*" $output]
} -result {1 1}

test detector-7.6 {an inputs file without the filter C fails the script} -body {
    run [info nameofexecutable] $script -inputs [file join $cases no_filter_farad.txt]
} -result {1 {detector: inputs lack 'filter_farad'}}

test detector-7.7 {a garbled value in the inputs file fails the script} -body {
    run [info nameofexecutable] $script -inputs [file join $cases garbled_value.txt]
} -result {1 {detector: detector_ohm must be a positive number, not '5k'}}

test detector-7.8 {an inputs file with a key and no value fails the script} -body {
    lassign [run [info nameofexecutable] $script -inputs [file join $cases odd.txt]] status output
    list $status [string match "detector: *odd.txt is not a list of key value pairs" $output]
} -result {1 1}

test detector-7.9 {a missing inputs file fails the script} -body {
    lassign [run [info nameofexecutable] $script -inputs [file join $cases nothere.txt]] status output
    list $status [string match "detector: inputs file missing: *nothere.txt" $output]
} -result {1 1}

test detector-7.10 {an unknown option or a missing value fails the script} -body {
    list [lindex [run [info nameofexecutable] $script -corner 3e6] 0] \
        [run [info nameofexecutable] $script -farad]
} -result {1 {1 {detector: -farad needs a value; usage: tclsh sizing/detector.tcl ?-inputs FILE? ?-ohm OHM? ?-farad FARAD? ...}}}

test detector-7.11 {sourcing the script prints nothing} -body {
    lindex [run [info nameofexecutable] << "source [list $script]"] 1
} -result {}

test detector-9.1 {a peak given twice is refused} -body {
    detector::ripple [dict replace $detector::inputs peaks_v {1.5 3.3 1.50}]
} -returnCodes error -result {peaks_v gives 1.5 V twice}

test detector-9.2 {two different peaks give two rows} -body {
    llength [detector::ripple [dict replace $detector::inputs peaks_v {1.5 1.6}]]
} -result 2

cleanupTests
