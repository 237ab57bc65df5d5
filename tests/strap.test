# ==============================================================================
# strap.test   Via strap dicts, sizing and the current density check
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases strap]

lappend auto_path [file join $root lib]
package require tagcells

# Scratch folders live outside the project, so that no GDS lands in it
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        strap_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set work      [makeDirectory work]
set python    [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set generator [file join $cases make_strap.py]
set checker   [file join $root check strap_current.py]
set driver    [file join $root check straps.tcl]
set strap     {layers {Metal1 Metal3} current 1}

# ------------------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------------------

# SG13G2 Process Specification, section 2.15, 11 years at 105 C, taken to
# 125 C by Black's equation with n 2 and Ea 0.7 eV
set derate [expr {exp(0.7 / (2 * 8.617333262e-5) * (1.0 / 398.15 - 1.0 / 378.15))}]
set j_m1   1.0
set j_mn   2.0
set j_tm1  15.0
set i_m1   0.36
set i_via  0.4
set i_tvia 1.4

# Width on the library's 10 nm grid and via count for current mA
proc hand_width {current density} {
    expr {ceil($current / ($::derate * $density) * 100.0 - 1e-9) / 100.0}
}

proc hand_vias {current per_via} {
    expr {int(ceil($current / ($::derate * $per_via) - 1e-9))}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Returns "accepted", or "refused KEY" when the error message names the key
proc verdict {params key} {
    if {![catch {tagcells::validate strap $params} message]} {
        return accepted
    }
    if {[regexp "\\m$key\\M" $message]} {
        return "refused $key"
    }
    return "refused without naming $key: $message"
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# Writes a test strap into the scratch folder and returns its path
proc make_case {name args} {
    set path [file join $::work $name.gds]
    exec $::python $::generator $path {*}$args 2>@1
    return $path
}

# Exit status and output of a run of the check
proc run_check {args} {
    set status 0
    if {[catch {exec $::python $::checker {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Layer rows of the check's output as a dict of layer to {measure ratio}
proc ratios {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(?:width_um|vias)\s+(\S+)\s+limit_ma\s+\S+\s+ratio\s+(\S+)$} \
                $line -> layer measure ratio]} {
            dict set rows $layer [list $measure $ratio]
        }
    }
    return $rows
}

proc last_line {output} {
    lindex [split [string trim $output] \n] end
}

# Status and verdict line of one run
proc outcome {args} {
    lassign [run_check {*}$args] status output
    list $status [last_line $output]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected)}
}

# ------------------------------------------------------------------------------
# Dict refusals
# ------------------------------------------------------------------------------

foreach {label key value expected} {
    layers-order     layers  {Metal3 Metal1}          {refused layers}
    layers-equal     layers  {Metal2 Metal2}          {refused layers}
    layers-unknown   layers  {Metal1 Metal7}          {refused layers}
    layers-nokit     layers  {nokit_m1 Metal2}        {refused layers}
    layers-one       layers  {Metal1}                 {refused layers}
    layers-three     layers  {Metal1 Metal2 Metal3}   {refused layers}
    layers-empty     layers  {}                       {refused layers}
    layers-garbled   layers  "\{Metal1 Metal2"        {refused layers}
    layers-top       layers  {Metal5 TopMetal1}       accepted
    current-zero     current 0                        {refused current}
    current-zero-dot current 0.0                      {refused current}
    current-negative current -1                       {refused current}
    current-text     current high                     {refused current}
    current-unit     current 1mA                      {refused current}
    current-nan      current NaN                      {refused current}
    current-inf      current Inf                      {refused current}
    current-tiny     current 1e-6                     accepted
} {
    test validate-$label "$key $value" -body {
        verdict [dict replace $strap $key $value] $key
    } -result $expected
}

foreach key [dict keys $strap] {
    test validate-missing-$key "a strap without $key is refused" -body {
        verdict [dict remove $strap $key] $key
    } -result "refused $key"
}

test validate-device-key {a strap takes no device} -body {
    verdict [dict replace $strap device sg13_hv_nmos] device
} -result {refused device}

test validate-garbled-dict {an odd element count is refused} -body {
    verdict [concat $strap extra] dict
} -result {refused dict}

# A Metal1 path is 30 um wide at 30 x 1 x derate mA, a Metal2 to Metal5 path
# at 30 x 2 x derate mA, which the library draws without slits (Slt.c).
test validate-m1-width-edge {Metal1 path one step each side of 30 um} -body {
    set edge [expr {30.0 * $j_m1 * $derate}]
    list [verdict [dict replace $strap current [format %.2f [expr {floor($edge * 100) / 100}]]] current] \
         [verdict [dict replace $strap current [format %.2f [expr {ceil($edge * 100) / 100}]]] current]
} -result {accepted {refused current}}

test validate-mn-width-edge {Metal2 to Metal5 path one step each side of 30 um} -body {
    set edge [expr {30.0 * $j_mn * $derate}]
    set params {layers {Metal2 Metal5} current 1}
    list [verdict [dict replace $params current [format %.2f [expr {floor($edge * 100) / 100}]]] current] \
         [verdict [dict replace $params current [format %.2f [expr {ceil($edge * 100) / 100}]]] current]
} -result {accepted {refused current}}

test validate-slit-message {the refusal names the slit rule} -body {
    catch {tagcells::validate strap {layers {Metal1 Metal2} current 20}} message
    string match {*Slt.c*} $message
} -result 1

test validate-normal {the current comes back as a real number} -body {
    tagcells::validate strap $strap
} -result {layers {Metal1 Metal3} current 1.0}

# ------------------------------------------------------------------------------
# Limits table
# ------------------------------------------------------------------------------

test derating-hand {the library's derating equals the hand figure} -body {
    list [format %.3f $derate] [near [tagcells::derating] $derate]
} -result {0.583 1}

test limits-missing {a missing limits file fails} -body {
    tagcells::read_current_limits [file join $work absent.txt]
} -returnCodes error -match glob -result {*current limits missing*}

foreach {label text} {
    unparsed  "rated_temp 105 C\nuse_temp 125 C\nexponent 2 -\nactivation 0.7 eV\nJMAXM1 Metal1 1 mA/um\n"
    letters   "rated_temp 105 C\nuse_temp hot C\nexponent 2 -\nactivation 0.7 eV\n"
    unit      "rated_temp 105 C\nuse_temp 125 C\nexponent 2 -\nactivation 0.7 eV\nJMAXM1 Metal1 1 A/m 0.36 -\n"
    no-energy "rated_temp 105 C\nuse_temp 125 C\nexponent 2 -\n"
} {
    set path [file join $work limits_$label.txt]
    write_text $path $text
    test limits-$label-tcl "the library refuses a limits file ($label)" -body {
        tagcells::read_current_limits $path
    } -returnCodes error -match glob -result {tagcells: *}
    test limits-$label-check "the check fails on a limits file ($label)" -body {
        set gds [make_case limits_$label Metal1 Metal3 2 9]
        outcome --limits $path $gds Metal1 Metal3 1
    } -match glob -result {1 {strap_current: FAIL, *}}
}

# ------------------------------------------------------------------------------
# Sizing plan
# ------------------------------------------------------------------------------

# 1 mA from Metal1 to Metal3: the Metal1 width sets W, and the 1.63 um
# square of cuts is a large array at 0.48 um pitch
test plan-hand-1ma {width and via counts of the 1 mA set} -body {
    set width [hand_width 1.0 $j_m1]
    set side [expr {$width - 2 * 0.045}]
    set per_side [expr {int(floor(($side - 2 * 0.005 + 0.29) / 0.48 + 1e-9))}]
    set plan [tagcells::strap_plan [tagcells::validate strap $strap]]
    list $width [hand_width 1.0 $j_mn] [hand_vias 1.0 $i_via] \
         [expr {[dict get $plan width] == round($width * 1000)}] \
         [dict get $plan counts] \
         [expr {[dict get $plan cuts] eq [list Via1 [expr {$per_side ** 2}] Via2 [expr {$per_side ** 2}]]}]
} -result {1.72 0.86 5 1 {Via1 5 Via2 5} 1}

test plan-knee {Metal1 under its flat limit keeps the kit's width} -body {
    set plan [tagcells::strap_plan [tagcells::validate strap {layers {Metal1 Metal2} current 0.2}]]
    list [dict get $plan widths] [dict get $plan width]
} -result {{Metal1 160 Metal2 200} 290}

test plan-knee-past {Metal1 just above its flat limit is sized from 1 mA/um} -body {
    set current [expr {ceil($i_m1 * $derate * 1000) / 1000}]
    set plan [tagcells::strap_plan [tagcells::validate strap [list layers {Metal1 Metal2} current $current]]]
    expr {[dict get $plan widths Metal1] == round([hand_width $current $j_m1] * 1000)}
} -result 1

test plan-overlap-grows {few cuts in a narrow strap lengthen the overlap} -body {
    set plan [tagcells::strap_plan [tagcells::validate strap {layers {Metal2 Metal3} current 0.5}]]
    list [dict get $plan width] [dict get $plan overlap] [dict get $plan counts] [dict get $plan cuts]
} -result {430 1110 {Via2 3} {Via2 3}}

test plan-area {a Metal2 of the overlap alone keeps its minimum area} -body {
    set plan [tagcells::strap_plan [tagcells::validate strap {layers {Metal1 Metal3} current 0.1}]]
    expr {[dict get $plan width] * [dict get $plan overlap] >= 144000}
} -result 1

test plan-topvia {TopVia1 cuts of the 10 mA set} -body {
    set plan [tagcells::strap_plan [tagcells::validate strap {layers {Metal1 TopMetal1} current 10}]]
    list [dict get $plan width] [dict get $plan counts TopVia1] [dict get $plan cuts TopVia1]
} -result [list [expr {round([hand_width 10.0 $j_m1] * 1000)}] [hand_vias 10.0 $i_tvia] 361]

# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

test spice-empty {a strap's subcircuit holds no element} -body {
    set text [tagcells::spice_text strap strap_test [tagcells::validate strap $strap]]
    lsearch -all -inline -not -regexp [split [string trim $text] \n] {^\*}
} -result {{.subckt strap_test A B} {.ends strap_test}}

# ------------------------------------------------------------------------------
# Check limits, both sides
# ------------------------------------------------------------------------------

# Metal1 one 10 nm step short of its width, and at it
test metal-past {Metal1 one step narrower than the hand width fails} -body {
    set width [expr {[hand_width 1.0 $j_m1] - 0.01}]
    set gds [make_case metal_past Metal1 Metal3 2 9 --width Metal1=$width]
    outcome $gds Metal1 Metal3 1
} -match glob -result {1 {strap_current: FAIL, ratio 1.00* on Metal1 is above 1}}

test metal-inside {Metal1 at the hand width passes} -body {
    set gds [make_case metal_inside Metal1 Metal3 2 9 --width Metal1=[hand_width 1.0 $j_m1]]
    outcome $gds Metal1 Metal3 1
} -match glob -result {0 {strap_current: PASS, largest ratio 0.99* on Metal1}}

test via-past {Via2 one via short fails} -body {
    set vias [hand_vias 1.0 $i_via]
    set gds [make_case via_past Metal1 Metal3 2 $vias --vias Via2=[expr {$vias - 1}]]
    outcome $gds Metal1 Metal3 1
} -match glob -result {1 {strap_current: FAIL, ratio 1.07* on Via2 is above 1}}

test via-outside {a Via2 beside the metals is not counted} -body {
    set vias [hand_vias 1.0 $i_via]
    set gds [make_case via_outside Metal1 Metal3 2 $vias --vias Via2=[expr {$vias - 1}] \
        --outside Via2=1]
    lassign [run_check $gds Metal1 Metal3 1] status output
    list $status [lindex [dict get [ratios $output] Via2] 0] [last_line $output]
} -match glob -result {1 4 {strap_current: FAIL, ratio 1.07* on Via2 is above 1}}

# A cut on the bottom metal's lead lies inside Metal1 and outside Metal2, and
# one on the top metal's lead inside Metal3 and outside Metal2, so neither
# carries the current
test via-lower-only {a Via1 inside Metal1 only is not counted} -body {
    set vias [hand_vias 1.0 $i_via]
    set gds [make_case via_lower Metal1 Metal3 2 $vias --vias Via1=[expr {$vias - 1}] \
        --lower Via1=1]
    lassign [run_check $gds Metal1 Metal3 1] status output
    list $status [lindex [dict get [ratios $output] Via1] 0] [last_line $output]
} -match glob -result {1 4 {strap_current: FAIL, ratio 1.07* on Via1 is above 1}}

test via-upper-only {a Via2 inside Metal3 only is not counted} -body {
    set vias [hand_vias 1.0 $i_via]
    set gds [make_case via_upper Metal1 Metal3 2 $vias --vias Via2=[expr {$vias - 1}] \
        --upper Via2=1]
    lassign [run_check $gds Metal1 Metal3 1] status output
    list $status [lindex [dict get [ratios $output] Via2] 0] [last_line $output]
} -match glob -result {1 4 {strap_current: FAIL, ratio 1.07* on Via2 is above 1}}

test via-inside {Via1 and Via2 at the hand count pass} -body {
    set gds [make_case via_inside Metal1 Metal3 2 [hand_vias 1.0 $i_via]]
    outcome $gds Metal1 Metal3 1
} -match glob -result {0 {strap_current: PASS, largest ratio 0.857* on *}}

test topvia-past {TopVia1 one via short fails} -body {
    set vias [hand_vias 10.0 $i_tvia]
    set gds [make_case topvia_past Metal5 TopMetal1 [hand_width 10.0 $j_mn] [expr {$vias - 1}] \
        --width TopMetal1=2]
    outcome $gds Metal5 TopMetal1 10
} -match glob -result {1 {strap_current: FAIL, ratio * on TopVia1 is above 1}}

test topvia-inside {TopVia1 at the hand count passes} -body {
    set gds [make_case topvia_inside Metal5 TopMetal1 [hand_width 10.0 $j_mn] \
        [hand_vias 10.0 $i_tvia] --width TopMetal1=2]
    lindex [outcome $gds Metal5 TopMetal1 10] 0
} -result 0

test topmetal-past {TopMetal1 one step narrower than 15 mA/um allows fails} -body {
    set width [expr {[hand_width 10.0 $j_tm1] - 0.01}]
    set gds [make_case topmetal_past Metal5 TopMetal1 [hand_width 10.0 $j_mn] 20 \
        --width TopMetal1=$width]
    outcome $gds Metal5 TopMetal1 10
} -match glob -result {1 {strap_current: FAIL, ratio * on TopMetal1 is above 1}}

test topmetal-inside {TopMetal1 at its hand width passes} -body {
    set gds [make_case topmetal_inside Metal5 TopMetal1 [hand_width 10.0 $j_mn] 20 \
        --width TopMetal1=[hand_width 10.0 $j_tm1]]
    lindex [outcome $gds Metal5 TopMetal1 10] 0
} -result 0

# Metal1 is rated 0.36 mA flat from 0.16 to 0.36 um and 1 mA/um above, and
# Metal2 0.6 mA flat from 0.20 um. A Via1 needs 0.20 um of Metal1.
test knee-flat {0.2 mA on a 0.2 um Metal1 reads the flat limit} -body {
    set gds [make_case knee_flat Metal1 Metal2 0.5 1 --width Metal1=0.2]
    lassign [run_check $gds Metal1 Metal2 0.2] status output
    list $status [near [lindex [dict get [ratios $output] Metal1] 1] [expr {0.2 / ($i_m1 * $derate)}]]
} -result {0 1}

test knee-unrated {Metal1 under the rated widths fails} -body {
    set gds [make_case knee_unrated Metal1 Metal2 0.5 1 --width Metal1=0.15]
    outcome $gds Metal1 Metal2 0.2
} -match glob -result {1 {strap_current: FAIL, Metal1 is 0.1500 um wide, outside the widths*}}

test rated-edge-inside {Metal2 at its narrowest rated width passes} -body {
    set gds [make_case rated_inside Metal1 Metal2 0.5 1 --width Metal2=0.2]
    lindex [outcome $gds Metal1 Metal2 0.2] 0
} -result 0

test rated-edge-past {Metal2 one step under its rated widths fails} -body {
    set gds [make_case rated_past Metal1 Metal2 0.5 1 --width Metal2=0.195]
    outcome $gds Metal1 Metal2 0.2
} -match glob -result {1 {strap_current: FAIL, Metal2 is 0.1950 um wide, outside the widths*}}

test knee-over-flat {a current above the flat limit fails at 0.36 um} -body {
    set current [expr {ceil($i_m1 * $derate * 1000) / 1000}]
    set gds [make_case knee_over Metal1 Metal2 0.5 1 --width Metal1=0.36]
    outcome $gds Metal1 Metal2 $current
} -match glob -result {1 {strap_current: FAIL, * on Metal1 is above 1}}

test knee-above {the same current passes one step above 0.36 um} -body {
    set current [expr {ceil($i_m1 * $derate * 1000) / 1000}]
    set gds [make_case knee_above Metal1 Metal2 0.5 1 --width Metal1=0.37]
    lindex [outcome $gds Metal1 Metal2 $current] 0
} -result 0

# The largest ratio is named, whichever end of the path it lies on
test worst-bottom {a narrow Metal1 is the largest ratio} -body {
    set gds [make_case worst_bottom Metal1 Metal3 2 9 --width Metal1=1.72 --width Metal3=0.87]
    outcome $gds Metal1 Metal3 1
} -match glob -result {0 {strap_current: PASS, largest ratio 0.997* on Metal1}}

test worst-top {a narrow Metal3 is the largest ratio} -body {
    set gds [make_case worst_top Metal1 Metal3 2 9 --width Metal1=2 --width Metal3=0.87]
    outcome $gds Metal1 Metal3 1
} -match glob -result {0 {strap_current: PASS, largest ratio 0.985* on Metal3}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

foreach {label layer option message} {
    no-metal  Metal2 --drop  {strap_current: FAIL, no Metal2 in the layout}
    no-via    Via1   --drop  {strap_current: FAIL, no Via1 in the layout}
    split     Metal1 --split {strap_current: FAIL, Metal1 is not one rectangle (2 merged shapes)}
    bump      Metal3 --bump  {strap_current: FAIL, Metal3 is not one rectangle (1 merged shapes)}
    stray     Via3   --stray {strap_current: FAIL, Via3 lies outside the path Metal1 to Metal3 and holds shapes}
} {
    test layout-$label "$option $layer fails" -body {
        set gds [make_case layout_$label Metal1 Metal3 2 9 $option $layer]
        outcome $gds Metal1 Metal3 1
    } -result [list 1 $message]
}

test missing-gds {a missing GDS fails} -body {
    outcome [file join $work absent.gds] Metal1 Metal3 1
} -match glob -result {1 {strap_current: FAIL, no GDS *absent.gds}}

test garbled-gds {a text file as GDS fails} -body {
    set path [file join $work garbled.gds]
    write_text $path "not a stream file\n"
    outcome $path Metal1 Metal3 1
} -match glob -result {1 {strap_current: FAIL, *}}

test truncated-gds {a GDS cut short fails} -body {
    set good [make_case truncated_source Metal1 Metal3 2 9]
    set channel [open $good rb]
    set bytes [read $channel 200]
    close $channel
    set path [file join $work truncated.gds]
    write_text $path $bytes
    outcome $path Metal1 Metal3 1
} -match glob -result {1 {strap_current: FAIL, *}}

set good_gds [make_case arguments Metal1 Metal3 2 9]
foreach {label arguments} {
    none       {}
    three      {@GDS@ Metal1 Metal3}
    five       {@GDS@ Metal1 Metal3 1 2}
    unknown    {@GDS@ Metal1 Metal7 1}
    reversed   {@GDS@ Metal3 Metal1 1}
    equal      {@GDS@ Metal1 Metal1 1}
    zero       {@GDS@ Metal1 Metal3 0}
    negative   {@GDS@ Metal1 Metal3 -1}
    text       {@GDS@ Metal1 Metal3 high}
    nan        {@GDS@ Metal1 Metal3 nan}
    inf        {@GDS@ Metal1 Metal3 inf}
    limits     {--limits}
} {
    test arguments-$label "arguments '$arguments' fail" -body {
        outcome {*}[string map [list @GDS@ $good_gds] $arguments]
    } -match glob -result {1 {strap_current: FAIL, *}}
}

test wrong-path {the right GDS checked with a shorter path fails} -body {
    outcome $good_gds Metal1 Metal2 1
} -match glob -result {1 {strap_current: FAIL, Via2 lies outside the path*}}

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

set built [file join $root build gds]

# Hand figures of strap_m1m3_1ma against the script's ratios
test hand-m1m3-1ma {script ratios of strap_m1m3_1ma against I/(J w) and I/(n Ivia)} -body {
    set width [hand_width 1.0 $j_m1]
    set per_side [expr {int(floor(($width - 0.09 - 0.01 + 0.29) / 0.48 + 1e-9))}]
    set vias [expr {$per_side ** 2}]
    set expected [dict create \
        Metal1 [list [format %.4f $width] [expr {1.0 / ($derate * $j_m1 * $width)}]] \
        Via1   [list $vias [expr {1.0 / ($vias * $derate * $i_via)}]] \
        Metal2 [list [format %.4f $width] [expr {1.0 / ($derate * $j_mn * $width)}]] \
        Via2   [list $vias [expr {1.0 / ($vias * $derate * $i_via)}]] \
        Metal3 [list [format %.4f $width] [expr {1.0 / ($derate * $j_mn * $width)}]]]
    lassign [run_check [file join $built strap_m1m3_1ma.gds] Metal1 Metal3 1] status output
    set found [ratios $output]
    set problems {}
    dict for {layer pair} $expected {
        lassign $pair measure ratio
        if {![dict exists $found $layer]} {
            lappend problems "no row for $layer"
            continue
        }
        lassign [dict get $found $layer] got_measure got_ratio
        if {$got_measure ne $measure || ![near $got_ratio $ratio]} {
            lappend problems "$layer: $got_measure $got_ratio, expected $measure [format %.5f $ratio]"
        }
    }
    list $status [llength [dict keys $found]] $problems
} -result {0 5 {}}

# The cut count Magic writes must equal the plan's, which meets the count needed
foreach {name params} [apply {{path} {
    source [file join [file dirname $path] cell_list.tcl]
    cell_list::of_kind strap $path
}} [file join $root cells primitives.tcl]] {
    test cell-$name "$name as written by Magic against its plan" -body {
        set plan [tagcells::strap_plan [tagcells::validate strap $params]]
        lassign [dict get $params layers] bottom top
        lassign [run_check [file join $built $name.gds] $bottom $top [dict get $params current]] \
            status output
        set found [ratios $output]
        set problems {}
        foreach metal [dict get $plan metals] {
            set want [format %.4f [expr {[dict get $plan width] / 1000.0}]]
            if {![dict exists $found $metal] || [lindex [dict get $found $metal] 0] ne $want} {
                lappend problems "$metal is not $want um"
            }
        }
        dict for {via cuts} [dict get $plan cuts] {
            if {![dict exists $found $via] || [lindex [dict get $found $via] 0] != $cuts} {
                lappend problems "$via does not hold $cuts cuts"
            }
            if {$cuts < [dict get $plan counts $via]} {
                lappend problems "$via plans $cuts cuts, fewer than [dict get $plan counts $via]"
            }
        }
        list $status $problems
    } -result {0 {}}
}

# ------------------------------------------------------------------------------
# Driver over the cell list
# ------------------------------------------------------------------------------

proc run_driver {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::driver {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [last_line $output]]
}

test driver-library {every strap of the library passes} -body {
    run_driver
} -result {0 {straps: all 3 straps within their current limits}}

test driver-one-fails {one failing strap fails the run} -body {
    set folder [file join $work driver_cases]
    file mkdir $folder
    make_case driver_cases/strap_good Metal1 Metal3 2 9
    make_case driver_cases/strap_narrow Metal1 Metal3 2 9 --width Metal1=1.71
    set list [file join $folder cells.tcl]
    write_text $list "tagcells::cell strap strap_good {layers {Metal1 Metal3} current 1}\ntagcells::cell strap strap_narrow {layers {Metal1 Metal3} current 1}\n"
    run_driver -cells $list -gds $folder
} -result {1 {straps: 1 of 2 straps failed: strap_narrow}}

test driver-no-strap {a cell list without straps fails} -body {
    set list [file join $work no_straps.tcl]
    write_text $list "tagcells::cell ring ring_a {device sg13_hv_nmos ring ptap W 4 L 4}\n"
    run_driver -cells $list
} -result {1 {straps: no strap in the cell list}}

test driver-missing-gds {a strap without its GDS fails} -body {
    set list [file join $work one_strap.tcl]
    write_text $list "tagcells::cell strap strap_absent {layers {Metal1 Metal2} current 0.1}\n"
    run_driver -cells $list -gds $work
} -result {1 {straps: 1 of 1 straps failed: strap_absent}}

# ------------------------------------------------------------------------------
# Wrap-up
# ------------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
