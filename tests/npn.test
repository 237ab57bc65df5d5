# ==============================================================================
# npn.test   npn13G2 pair checks, schematic, unit grid and kit cells
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases npn]

lappend auto_path [file join $root lib]
package require tagcells

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        npn_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set npn {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
set row {device npn13G2 fingers 2 multiplier 1 pattern interdigitated dummies 1}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc verdict {params key} {
    if {![catch {tagcells::validate npn_pair $params} message]} {
        return accepted
    }
    if {[regexp "\\m$key\\M" $message]} {
        return "refused $key"
    }
    return "refused without naming $key: $message"
}

proc netlist {params} {
    set text [tagcells::spice_text npn_pair npn_test [tagcells::validate npn_pair $params]]
    set lines {}
    foreach line [split $text \n] {
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

proc grid {params} {
    tagcells::npn_grid [tagcells::validate npn_pair $params]
}

# Largest distance of either centroid from the array centre, in nm
proc spread {params} {
    set worst 0.0
    dict for {device offset} [tagcells::npn_centroids [tagcells::validate npn_pair $params]] {
        foreach value $offset {
            set worst [expr {max($worst, abs($value))}]
        }
    }
    return $worst
}

# Runs a script with the project's Python; returns exit status and output
proc run_python {args} {
    set failed [catch {exec $::python {*}$args 2>@1} output options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "can't run $::python: $output"
    }
    return [list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

proc kit_script {args} {
    run_python [file join $::root cells kit_npn.py] {*}$args
}

# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------

foreach {fingers expected} {0 {refused fingers} 1 accepted 10 accepted 11 {refused fingers}} {
    test fingers-$fingers "fingers $fingers against Nx 1 to 10" -body {
        verdict [dict replace $npn fingers $fingers] fingers
    } -result $expected
}

foreach {multiplier expected} {8 accepted 24 accepted 7 {refused pattern} 3 {refused pattern} 9 {refused pattern} 15 {refused pattern}} {
    test cc-multiplier-$multiplier "common_centroid with multiplier $multiplier" -body {
        verdict [dict replace $npn multiplier $multiplier] pattern
    } -result $expected
}

test id-multiplier-odd {interdigitated takes any multiplier} -body {
    verdict [dict replace $row multiplier 7] multiplier
} -result accepted

foreach {key value} {multiplier 0 dummies 0 fingers x fingers 1.5 fingers 010 fingers -1
                     multiplier {} multiplier 2x dummies one pattern spiral device nokit_npn
                     device sg13_hv_nmos} {
    test garbled-$key-[expr {$value eq "" ? "empty" : $value}] "$key '$value' is refused" -body {
        verdict [dict replace $npn $key $value] $key
    } -result "refused $key"
}

test dummies-1 {one dummy per end is the least} -body {
    verdict [dict replace $row dummies 1] dummies
} -result accepted

foreach key [dict keys $npn] {
    test missing-$key "a dict without $key is refused" -body {
        verdict [dict remove $npn $key] $key
    } -result "refused $key"
}

test unknown-key {a MOS key is unknown to npn_pair} -body {
    verdict [dict replace $npn W 1] W
} -result {refused W}

test garbled-dict {an odd element count is refused} -body {
    verdict [concat $npn extra] params
} -result {refused params}

test normalised {counts come back as given and facts are added} -body {
    set params [tagcells::validate npn_pair $npn]
    list [dict get $params fingers] [dict get $params multiplier] [dict get $params kit nxmax]
} -result {1 8 10}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

test spice-cc {1:8 common centroid, one line per unit, 16 dummies in the ring} -body {
    netlist $npn
} -result [list \
    {.subckt npn_test CA CB BA BB E} \
    {XQA CA BA E E npn13G2 Nx=1} \
    {XQB1 CB BB E E npn13G2 Nx=1} {XQB2 CB BB E E npn13G2 Nx=1} \
    {XQB3 CB BB E E npn13G2 Nx=1} {XQB4 CB BB E E npn13G2 Nx=1} \
    {XQB5 CB BB E E npn13G2 Nx=1} {XQB6 CB BB E E npn13G2 Nx=1} \
    {XQB7 CB BB E E npn13G2 Nx=1} {XQB8 CB BB E E npn13G2 Nx=1} \
    {*}[lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat XQD$k " E E E E npn13G2 Nx=1"}] \
    {.ends npn_test}]

test spice-row {interdigitated Nx 2 with two dummies per end} -body {
    netlist [dict replace $row dummies 2]
} -result [list \
    {.subckt npn_test CA CB BA BB E} \
    {XQA CA BA E E npn13G2 Nx=2} \
    {XQB1 CB BB E E npn13G2 Nx=2} \
    {XQD1 E E E E npn13G2 Nx=2} {XQD2 E E E E npn13G2 Nx=2} \
    {XQD3 E E E E npn13G2 Nx=2} {XQD4 E E E E npn13G2 Nx=2} \
    {.ends npn_test}]

test spice-no-m {no line carries m=} -body {
    lsearch -all -regexp [netlist [dict replace $npn multiplier 24 fingers 10]] {\mm=}
} -result {}

# ------------------------------------------------------------------------------
# Unit grid and centroid
# ------------------------------------------------------------------------------

test grid-cc-8 {1:8 is 3 x 3 with A in the centre, inside a ring of dummies} -body {
    grid $npn
} -result {{D D D D D} {D B B B D} {D B A B D} {D B B B D} {D D D D D}}

test grid-cc-24 {1:24 is 5 x 5 with A in the centre, inside a ring two dummies wide} -body {
    set rows [grid [dict replace $npn multiplier 24 dummies 2]]
    list [llength $rows] [lsort -unique [lmap units $rows {llength $units}]] \
         [lindex $rows 4 4] [llength [lsearch -all [join $rows] A]] \
         [llength [lsearch -all [join $rows] B]] [lindex $rows 0 0] [lindex $rows 2 1] [lindex $rows 2 2] \
         [lsort -unique [concat [lindex $rows 1] [lindex $rows end-1]]]
} -result {9 9 A 1 24 D D B D}

# Every unit of either device has a unit on all four sides, so none lies
# on the array's edge
foreach {label params} [list \
        cc_8_d1  $npn \
        cc_8_d2  [dict replace $npn dummies 2] \
        cc_24_d1 [dict replace $npn multiplier 24] \
        cc_48_d3 [dict replace $npn multiplier 48 dummies 3]] {
    test grid-ring-$label "no active unit on the edge of the array ($label)" -body {
        set rows [grid $params]
        set last [expr {[llength $rows] - 1}]
        set edge {}
        foreach units $rows height [lsearch -all $rows *] {
            foreach tag $units column [lsearch -all $units *] {
                if {$tag ne "D" && ($height == 0 || $height == $last || $column == 0 || $column == [llength $units] - 1)} {
                    lappend edge $tag
                }
            }
        }
        set dummies [dict get [tagcells::validate npn_pair $params] dummies]
        set side [tagcells::npn_side [dict get $params multiplier]]
        list $edge [expr {[llength [lsearch -all [join $rows] D]] == ($side + 2 * $dummies) ** 2 - $side ** 2}]
    } -result {{} 1}
}

test grid-id-1 {1:1 in one row} -body {
    grid $row
} -result {{D A B D}}

test grid-id-4 {A in the middle of four B units} -body {
    grid [dict replace $row multiplier 4 dummies 2]
} -result {{D D B B A B B D D}}

foreach {label params} [list \
        cc_8_nx1  $npn \
        cc_8_nx7  [dict replace $npn fingers 7] \
        cc_24_nx3 [dict replace $npn multiplier 24 fingers 3 dummies 2] \
        cc_48_nx1 [dict replace $npn multiplier 48]] {
    test centroid-$label "both centroids on the array centre ($label)" -body {
        expr {[spread $params] < 5}
    } -result 1
}

test centroid-id-even {interdigitated 1:4 is centred too} -body {
    expr {[spread [dict replace $row multiplier 4]] < 5}
} -result 1

test centroid-id-odd {interdigitated 1:1 is off centre by half a pitch} -body {
    set offsets [tagcells::npn_centroids [tagcells::validate npn_pair $row]]
    list [lindex [dict get $offsets A] 0] [lindex [dict get $offsets B] 0]
} -result [list [expr {-[tagcells::npn_pitch_x 2] / 2.0}] [expr {[tagcells::npn_pitch_x 2] / 2.0}]]

test pitch-nx {the column pitch grows by one emitter step per finger} -body {
    list [tagcells::npn_pitch_x 1] [tagcells::npn_pitch_x 2] [tagcells::npn_pitch_x 10]
} -result {5800 7650 22450}

# ------------------------------------------------------------------------------
# Wiring plan
# ------------------------------------------------------------------------------

# Riser level and crossings of every unit, as a sorted list of {reach
# crossings} without repeats. A riser crosses a bus of the other device of
# its own kind (C or B) when that bus lies on a level it reaches and spans
# its x. The unit's own bus must span its x too.
proc risers {params} {
    set params [tagcells::validate npn_pair $params]
    set grid [tagcells::npn_grid $params]
    set plan [tagcells::npn_plan $params]
    set px [tagcells::npn_pitch_x [dict get $params fingers]]
    set middle [expr {([dict get $params fingers] - 1) * [tagcells::npn_fact step] / 2}]
    set found {}
    foreach units $grid row [lsearch -all $grid *] {
        foreach tag $units column [lsearch -all $units *] {
            if {$tag eq "D"} {
                continue
            }
            set x [expr {$column * $px + $middle}]
            set reach [dict get $plan $row reach]
            set other [expr {$tag eq "A" ? "B" : "A"}]
            foreach kind {C B} {
                lassign [dict get $plan $row buses $kind$tag] level x1 x2
                if {$x < $x1 || $x > $x2 || $level > $reach} {
                    error "$kind$tag bus of row $row misses the unit in column $column"
                }
                lassign [dict get $plan $row buses $kind$other] level x1 x2
                set crossed [expr {$level <= $reach && $x >= $x1 && $x <= $x2}]
                lappend found [list $kind $reach $crossed]
            }
        }
    }
    lsort -unique $found
}

foreach {label params expected} [list \
        id_1_nx1  $row                                        {{B 1 0} {C 1 0}} \
        id_1_d2   [dict replace $row dummies 2 fingers 1]     {{B 1 0} {C 1 0}} \
        id_4_nx2  [dict replace $row multiplier 4]            {{B 2 1} {C 2 1}} \
        id_7_nx3  [dict replace $row multiplier 7 fingers 3]  {{B 2 1} {C 2 1}} \
        cc_8_nx1  $npn                                        {{B 2 1} {C 2 1}} \
        cc_24_nx2 [dict replace $npn multiplier 24 fingers 2] {{B 2 1} {C 2 1}}] {
    test plan-$label "every unit has risers of one length and equal crossings ($label)" -body {
        risers $params
    } -result $expected
}

# A 1:1 row is its own mirror image with A and B exchanged: each bus is the
# other device's bus reflected about the row centre
foreach {label params} [list nx1 [dict replace $row fingers 1] nx2 $row nx3_d2 [dict replace $row fingers 3 dummies 2]] {
    test plan-mirror-$label "the buses of a 1:1 row mirror each other ($label)" -body {
        set params [tagcells::validate npn_pair $params]
        set columns [llength [lindex [tagcells::npn_grid $params] 0]]
        set centre [expr {$columns * [tagcells::npn_pitch_x [dict get $params fingers]] / 2.0 - [tagcells::npn_fact ring_x]}]
        set buses [dict get [tagcells::npn_plan $params] 0 buses]
        lmap {one other} {CA CB BA BB} {
            lassign [dict get $buses $one] level_a a1 a2
            lassign [dict get $buses $other] level_b b1 b2
            expr {$level_a == $level_b && $b1 - $centre == $centre - $a2 && $b2 - $centre == $centre - $a1 && $a2 < $b1}
        }
    } -result {1 1}
}

test plan-rows {the dummy rows of a ring carry no bus} -body {
    lsort -integer [dict keys [tagcells::npn_plan [tagcells::validate npn_pair $npn]]]
} -result {1 2 3}

# ------------------------------------------------------------------------------
# Kit GDS script
# ------------------------------------------------------------------------------

test kit-no-argument {the script refuses a call without an output} -body {
    lindex [kit_script] 0
} -result 1

test kit-not-gds {the script refuses an output that is not .gds} -body {
    set result [kit_script [file join [temporaryDirectory] npn.txt]]
    list [lindex $result 0] [file exists [file join [temporaryDirectory] npn.txt]]
} -result {1 0}

test kit-no-folder {the script refuses an output in a missing folder} -body {
    lindex [kit_script [file join [temporaryDirectory] absent npn.gds]] 0
} -result 1

test kit-no-pdk {a made-up kit root fails and writes nothing} -body {
    set out [file join [temporaryDirectory] nokit.gds]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    set result [kit_script $out]
    set env(PDK_ROOT) $saved
    list [lindex $result 0] [regexp {nokit} [lindex $result 1]] [file exists $out]
} -result {1 1 0}

set kit_gds [file join [makeDirectory kit] npn13G2.gds]
set kit_result [kit_script $kit_gds]
if {[lindex $kit_result 0] == 0} {
    set shapes_result [run_python [file join $cases kit_shapes.py] shapes $kit_gds]
} else {
    set shapes_result [list 1 "kit_npn.py failed: [lindex $kit_result 1]"]
}

proc kit_facts {} {
    lassign $::shapes_result status output
    if {$status != 0} {
        error $output
    }
    return $output
}

test kit-writes {the script writes the PCell for Nx 1 to 10 and nothing else} -body {
    lsort -dictionary [dict keys [kit_facts]]
} -result [lmap nx {1 2 3 4 5 6 7 8 9 10} {string cat npn13G2_nx $nx}]

# The library's table of PCell facts against the cells the kit draws
foreach nx {1 2 5 10} {
    test kit-facts-nx$nx "strips, pad, ring and box of Nx $nx match the library" -body {
        set facts [dict get [kit_facts] npn13G2_nx$nx]
        set strips [tagcells::npn_strips $nx]
        set widen [expr {($nx - 1) * [tagcells::npn_fact step]}]
        set half [tagcells::npn_fact ring_half]
        set ring_x [tagcells::npn_fact ring_x]
        set ring_y [tagcells::npn_fact ring_y]
        set top [expr {[tagcells::npn_fact pitch_y] - $ring_y}]
        list \
            [expr {[dict get $strips C] in [dict get $facts metal1]}] \
            [expr {[dict get $strips B] in [dict get $facts metal1]}] \
            [expr {[list [dict get $strips E]] eq [dict get $facts metal2]}] \
            [expr {[dict get $facts ring] eq [list [expr {-$ring_x - $half}] [expr {-$ring_y - $half}] \
                        [expr {[tagcells::npn_pitch_x $nx] - $ring_x + $half}] [expr {$top + $half}]]}] \
            [expr {[dict get $facts hole] eq [list [expr {-$ring_x + $half}] [expr {-$ring_y + $half}] \
                        [expr {[tagcells::npn_pitch_x $nx] - $ring_x - $half}] [expr {$top - $half}]]}] \
            [expr {[dict get $facts bbox] eq [list -[tagcells::npn_fact outer_left] -[tagcells::npn_fact outer_bottom] \
                        [expr {$widen + [tagcells::npn_fact outer_right]}] [tagcells::npn_fact outer_top]]}]
    } -result {1 1 1 1 1 1}
}

# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

# The cells that make wrote must hold the kit's shapes unchanged
foreach name {npn_1x1_nx1_id npn_1x8_nx1_cc npn_1x1_nx2_id} {
    test built-$name "$name holds the PCell unchanged" -body {
        set built [file join $root build gds $name.gds]
        set kit [file join $root build kit npn13G2.gds]
        foreach path [list $built $kit] {
            if {![file isfile $path]} {
                error "no $path (run make)"
            }
        }
        lassign [run_python [file join $cases kit_shapes.py] compare $built $kit] status output
        list $status [lsort -unique [lmap {cell verdict} $output {set verdict}]]
    } -result {0 same}
}

test built-kit-mag {the kit cells' .mag files point at the PCell GDS} -body {
    lmap nx {1 2} {
        set path [file join $root build mag npn13G2_nx$nx.mag]
        if {![file isfile $path]} {
            error "no $path (run make)"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regexp -line {^string GDS_FILE \S*/build/kit/npn13G2\.gds$} $text
    }
} -result {1 1}

# The built 1:1 cells, kit cells included, match their mirror image on
# every drawn layer
foreach name {npn_1x1_nx1_id npn_1x1_nx2_id} {
    test built-mirror-$name "$name is its own mirror image" -body {
        set built [file join $root build gds $name.gds]
        if {![file isfile $built]} {
            error "no $built (run make)"
        }
        run_python [file join $cases kit_shapes.py] mirror $built
    } -match glob -result {0 {[0-9]* layers}}
}

# ------------------------------------------------------------------------------
# Wrap-up
# ------------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
