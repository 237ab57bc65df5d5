# ==============================================================================
# bounds.test   Largest counts and lengths of the parameter dicts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

lappend auto_path [file join $root lib]
package require tagcells
source [file join $root cells cell_list.tcl]
source [file join $root sizing ron.tcl]

set pair   {device sg13_lv_nmos W 0.4 L 0.13 fingers 1 multiplier 1 pattern interdigitated dummies 1 ring ptap}
set mirror {device sg13_lv_nmos W 0.4 L 0.13 fingers {2 2} multiplier 1 pattern interdigitated dummies 1 ring ptap}
set stack  {device sg13_lv_nmos W 0.4 L 0.13 series 1 fingers 1 multiplier 1 dummies 1 ring ptap}
set npn    {device npn13G2 fingers 1 multiplier 1 pattern interdigitated dummies 1}
set res    {device rppd W 0.5 L 2 fingers 1 multiplier 1 dummies 1}
set cap    {device cap_cmim W 25.76 L 25.76 multiplier 1 rows 1 dummies 1}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# "accepted", "above KEY" when the error names the key and a largest value,
# or the message
proc verdict {kind params key} {
    if {![catch {tagcells::validate $kind $params} message]} {
        return accepted
    }
    if {[string match "tagcells: key '$key': * is above *, the largest $key of a $kind (*)" $message]} {
        return "above $key"
    }
    return $message
}

# Every set of a cell list that validates, or the messages of those that do not
proc refused_sets {path} {
    set messages {}
    foreach {kind name params} [cell_list::read $path] {
        if {[catch {tagcells::validate $kind $params} message]} {
            lappend messages "$name: $message"
        }
    }
    return $messages
}

# ------------------------------------------------------------------------------
# Each bound, at it and just past it
# ------------------------------------------------------------------------------

foreach {kind key at past} {
    pair       fingers    64    65
    pair       multiplier 16    17
    pair       dummies    8     9
    stack      fingers    64    65
    stack      multiplier 16    17
    stack      series     4     5
    stack      dummies    8     9
    npn_pair   multiplier 48    49
    npn_pair   dummies    8     9
    res_string fingers    64    65
    res_string multiplier 16    17
    res_string dummies    8     9
    cap_array  multiplier 64    65
    cap_array  dummies    8     9
} {
    set base [set [dict get {pair pair stack stack npn_pair npn res_string res cap_array cap} $kind]]
    test $kind-$key-at "$kind $key $at is accepted" -body {
        verdict $kind [dict replace $base $key $at] $key
    } -result accepted
    test $kind-$key-past "$kind $key $past is refused naming $key" -body {
        verdict $kind [dict replace $base $key $past] $key
    } -result "above $key"
}

# Both counts of a mirror, in both orders, and its multiplier and dummies
foreach {label fingers expected} {
    both-at     {64 64} accepted
    ref-past    {66 2}  {above fingers}
    out-past    {2 66}  {above fingers}
} {
    test mirror-fingers-$label "mirror fingers {$fingers}" -body {
        verdict mirror [dict replace $mirror fingers $fingers] fingers
    } -result $expected
}

foreach {key at past} {multiplier 16 17 dummies 8 9} {
    test mirror-$key-at "mirror $key $at is accepted" -body {
        verdict mirror [dict replace $mirror $key $at] $key
    } -result accepted
    test mirror-$key-past "mirror $key $past is refused naming $key" -body {
        verdict mirror [dict replace $mirror $key $past] $key
    } -result "above $key"
}

# Two capacitor devices in their two cross-quad rows, each count bounded,
# in both orders
foreach {label counts expected} {
    both-at   {64 64} accepted
    a-past    {65 2}  {above multiplier}
    b-past    {2 65}  {above multiplier}
} {
    test cap-two-$label "cap_array multiplier {$counts}" -body {
        verdict cap_array [dict replace $cap multiplier $counts rows 2] multiplier
    } -result $expected
}

test cap_array-rows-at {cap_array rows 64 of 64 units is accepted} -body {
    verdict cap_array [dict replace $cap multiplier 64 rows 64] rows
} -result accepted

test cap_array-rows-past {cap_array rows 65 is refused for its bound, not its division} -body {
    verdict cap_array [dict replace $cap multiplier 64 rows 65] rows
} -result {above rows}

# npn fingers are not listed, so they take the largest fingers bound, and
# npn.tcl holds them to the PCell's Nx 1 to 10
test npn-fingers {npn fingers 10, 11 and 65} -body {
    list [verdict npn_pair [dict replace $npn fingers 10] fingers] \
         [string match "*must be 1 to 10*" [verdict npn_pair [dict replace $npn fingers 11] fingers]] \
         [verdict npn_pair [dict replace $npn fingers 65] fingers]
} -result {accepted 1 {above fingers}}

test largest-pair {a pair at every bound at once is accepted} -body {
    verdict pair [dict replace $pair fingers 64 multiplier 16 dummies 8] fingers
} -result accepted

test largest-stack {a stack at every bound at once is accepted} -body {
    verdict stack [dict replace $stack series 4 fingers 64 multiplier 16 dummies 8] fingers
} -result accepted

# ------------------------------------------------------------------------------
# The dict of finding 41
# ------------------------------------------------------------------------------

test huge-counts {fingers, multiplier and dummies of 999999 are refused at once} -body {
    set start [::tcl::clock::milliseconds]
    set outcome [verdict pair [dict replace $pair fingers 999999 multiplier 999999 dummies 999999] multiplier]
    list $outcome [expr {[::tcl::clock::milliseconds] - $start < 1000}]
} -result {{above multiplier} 1}

foreach kind {pair stack res_string} {
    test huge-fingers-$kind "fingers 999999 of a $kind alone is refused" -body {
        set base [set [dict get {pair pair stack stack res_string res} $kind]]
        verdict $kind [dict replace $base fingers 999999] fingers
    } -result {above fingers}
}

test huge-message {the refusal names the key, the value, the bound and its reason} -body {
    catch {tagcells::validate stack [dict replace $stack fingers 65]} message
    set message
} -result {tagcells: key 'fingers': '65' is above 64, the largest fingers of a stack (a 300 Ohm load-modulator switch of 0.4 x 0.45 um sg13_hv_nmos fingers takes 17 at ss_slow, and 64 leave room for a lower R_on)}

# ------------------------------------------------------------------------------
# Bounds outside validate
# ------------------------------------------------------------------------------

test count-outside {outside validate a count takes the largest bound of its key} -body {
    list [tagcells::count fingers 64 1] \
         [catch {tagcells::count fingers 65 1} message] [string match "*the largest fingers of a cell*" $message]
} -result {64 1 1}

test count-unbounded-key {a count key without a bound is an error, never unbounded} -body {
    tagcells::count nokit_count 1 1
} -returnCodes error -result {tagcells: count key 'nokit_count' has no largest value}

test count-after-refusal {a refused dict leaves no kind behind for the next count} -body {
    catch {tagcells::validate npn_pair [dict replace $npn multiplier 49]}
    set tagcells::checking
} -result {}

test every-count-bounded {every count key of every kind has a bound} -body {
    set missing {}
    foreach key {fingers multiplier dummies series rows} {
        if {[catch {tagcells::count_bound $key}]} {
            lappend missing $key
        }
    }
    set missing
} -result {}

# ------------------------------------------------------------------------------
# Sets the bounds must admit
# ------------------------------------------------------------------------------

test admit-library {every set of cells/primitives.tcl is accepted} -body {
    refused_sets [file join $root cells primitives.tcl]
} -result {}

foreach {label params} {
    1x24-nx1 {device npn13G2 fingers 1  multiplier 24 pattern common_centroid dummies 1}
    1x8-nx2  {device npn13G2 fingers 2  multiplier 8  pattern common_centroid dummies 1}
    1x8-nx4  {device npn13G2 fingers 4  multiplier 8  pattern common_centroid dummies 1}
    1x24-nx10 {device npn13G2 fingers 10 multiplier 24 pattern common_centroid dummies 1}
} {
    test admit-npn-$label "the npn set $label of the out-of-reach attempts is accepted" -body {
        verdict npn_pair $params multiplier
    } -result accepted
}

foreach rows {1 3 5 30} {
    test admit-cap-30p-rows-$rows "a 30 pF array of 1 pF units in $rows rows is accepted" -body {
        verdict cap_array [dict replace $cap multiplier 30 rows $rows] multiplier
    } -result accepted
}

# With sizing/kit_fit.txt at ss_slow (V_GS 3.0 V, V_TH 0.6872 V, k' 96.84
# uA/V^2) one 0.4 x 0.45 um finger has 0.45 / (96.84e-6 * 0.4 * 2.3128)
# = 5023 Ohm, so 17 fingers give 295 Ohm.
test admit-load-modulator {a 300 Ohm switch of 17 and of 64 fingers is accepted} -body {
    set switch {device sg13_hv_nmos W 0.4 L 0.45 series 1 fingers 17 multiplier 1 dummies 1 ring ptap}
    set table [kit_fit::read_table [file join $root sizing kit_fit.txt]]
    list [verdict stack $switch fingers] [verdict stack [dict replace $switch fingers 64] fingers] \
         [format %.0f [ron::hand $switch $table ss_slow]]
} -result {accepted accepted 295}

# ------------------------------------------------------------------------------
# The 100 um length
# ------------------------------------------------------------------------------

foreach {kind base} [list pair $pair ring {device sg13_hv_nmos ring ptap W 10 L 6} res_string $res] {
    foreach key {W L} {
        test length-$kind-$key-past "$kind $key one grid step above 100 um is refused naming $key" -body {
            set params [dict replace $base $key 100.005]
            if {$kind eq "pair"} {
                set params [dict replace $params ring ptap fingers 2]
            }
            catch {tagcells::validate $kind $params} message
            set message
        } -result "tagcells: key '$key': 100.005 um is above the library maximum of 100.0 um"
    }
}

# A ring ties a 100 um tall row from its sides (tagcells.test tie-ring-narrow)
test length-pair-W-at {pair W 100 um on a ring is accepted} -body {
    verdict pair [dict replace $pair device sg13_hv_nmos W 100 L 1 fingers 2] W
} -result accepted

test length-ring-at {ring W and L of 100 um are accepted} -body {
    verdict ring {device sg13_hv_nmos ring ptap W 100 L 100} W
} -result accepted

cleanupTests
