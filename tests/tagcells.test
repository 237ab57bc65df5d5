# ==============================================================================
# tagcells.test   Parameter checks, SPICE text, row plans and drawing
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases tagcells]

lappend auto_path [file join $root lib]
package require tagcells

# Scratch folders live outside the project, because tcltest's default
# temporary directory is the working directory.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        tagcells_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set pair {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
set ring {device sg13_hv_nmos ring ptap W 10 L 6}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Returns "accepted", or "refused KEY" when the error message names the key
proc verdict {kind params key} {
    if {![catch {tagcells::validate $kind $params} message]} {
        return accepted
    }
    if {[regexp "\\m$key\\M" $message]} {
        return "refused $key"
    }
    return "refused without naming $key: $message"
}

proc message_of {kind params} {
    catch {tagcells::validate $kind $params} message
    return $message
}

# Netlist lines of a SPICE text, comment and blank lines left out
proc netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc pair_text {params} {
    tagcells::spice_text pair pair_test [tagcells::validate pair $params]
}

# Instance line fields as a dict: nets, model and the w l ng m values
proc instance {line} {
    set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
    if {[llength $fields] != 10} {
        error "can't parse instance line \"$line\""
    }
    lassign $fields name drain gate source bulk model
    set result [dict create name $name drain $drain gate $gate source $source \
            bulk $bulk model $model]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(w|l|ng|m)=([0-9.eE+-]+)(u?)$} $field -> key value unit]} {
            error "can't parse \"$field\" in \"$line\""
        }
        dict set result $key $value
    }
    return $result
}

proc instances {text prefix} {
    set result {}
    foreach line [netlist $text] {
        if {[string match $prefix* $line]} {
            lappend result [instance $line]
        }
    }
    return $result
}

proc nm {um} {
    expr {round($um * 1000.0)}
}

# Row plan with the dummies at both ends taken off
proc core_plan {params} {
    set plan [tagcells::row_plan $params]
    set dummies [dict get $params dummies]
    set last [expr {[llength [dict get $plan gates]] - $dummies - 1}]
    return [dict create \
        gates  [lrange [dict get $plan gates] $dummies $last] \
        strips [lrange [dict get $plan strips] $dummies [expr {$last + 1}]]]
}

# Every gate must sit between the source and a drain of its own device
proc plan_faults {params} {
    set plan [core_plan $params]
    set gates [dict get $plan gates]
    set strips [dict get $plan strips]
    set faults {}
    set index 0
    foreach gate $gates {
        set sides [lsort [lrange $strips $index [expr {$index + 1}]]]
        if {$gate ni {A B} || $sides ne [lsort [list D$gate S]]} {
            lappend faults "gate $index ($gate) between [join $sides { and }]"
        }
        incr index
    }
    set count [expr {[dict get $params fingers] * [dict get $params multiplier]}]
    foreach device {A B} {
        set found [llength [lsearch -all -exact $gates $device]]
        if {$found != $count} {
            lappend faults "$found gates of $device, expected $count"
        }
    }
    return $faults
}

# Largest distance of a device centroid from the row centre, in nm
proc centroid_spread {params} {
    set gates [dict get [tagcells::row_plan $params] gates]
    set pitch [expr {[tagcells::rule strip] + [nm [dict get $params L]]}]
    set centre [expr {([llength $gates] - 1) / 2.0}]
    set spread 0.0
    foreach device {A B} {
        set indices [lsearch -all -exact $gates $device]
        set mean [expr {[tcl::mathop::+ {*}$indices] / double([llength $indices])}]
        set spread [expr {max($spread, abs($mean - $centre) * $pitch)}]
    }
    return $spread
}

# Parameter sets of cells/primitives.tcl, read by a recording tagcells::cell
proc primitive_calls {} {
    set reader [interp create]
    $reader eval {
        namespace eval tagcells {}
        set calls {}
        proc tagcells::cell {kind name params} {
            lappend ::calls [list $kind $name $params]
        }
    }
    set channel [open [file join $::root cells primitives.tcl] r]
    set text [read $channel]
    close $channel
    set failed [catch {$reader eval $text} message]
    set calls [$reader eval {set calls}]
    interp delete $reader
    if {$failed} {
        error "cells/primitives.tcl: $message"
    }
    if {[llength $calls] == 0} {
        error "cells/primitives.tcl holds no parameter sets"
    }
    return $calls
}

# Port names of a .mag file in port order
proc mag_ports {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set label ""
    foreach line $lines {
        if {[regexp {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ (\S+)$} $line -> name]} {
            set label $name
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            if {$label eq ""} {
                error "$path: port $index without a label"
            }
            lappend ports [list $index $label]
            set label ""
        }
    }
    set names {}
    foreach entry [lsort -integer -index 0 $ports] {
        lappend names [lindex $entry 1]
    }
    return $names
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

# Runs BODY inside Magic in FOLDER. BODY calls 'attempt BUILD KIND NAME
# PARAMS', which records the outcome of one tagcells::cell call. Returns a
# dict of name to {ok|error message}.
proc magic_run {folder body} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic startup file $rcfile"
    }

    set script [string map [list @ROOT@ [list $::root] @BODY@ $body] {
        set ::results {}
        proc attempt {build kind name params} {
            set tagcells::build_dir $build
            if {[catch {tagcells::cell $kind $name $params} message]} {
                lappend ::results $name [list error $message]
            } else {
                lappend ::results $name [list ok $message]
            }
        }
        if {[catch {
            lappend auto_path [file join @ROOT@ lib]
            package require tagcells
            @BODY@
        } message]} {
            lappend ::results (script) [list error $message]
        }
        set channel [open results.tcl w]
        puts $channel [list $::results]
        close $channel
        quit -noprompt
    }]
    set channel [open [file join $folder run.tcl] w]
    puts $channel $script
    close $channel

    set results [file join $folder results.tcl]
    file delete $results
    set previous [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set failed [catch {
        exec {*}$magic -dnull -noconsole -rcfile $rcfile run.tcl \
                < /dev/null > magic.log 2>@1
    } message]
    cd $previous
    if {![file isfile $results]} {
        set log [file join $folder magic.log]
        set tail [expr {[file isfile $log] ? [lrange [split [read_text $log] \n] end-8 end] : {}}]
        error "Magic wrote no results ([expr {$failed ? $message : "exit 0"}]):\
                [join $tail \n]"
    }
    set outcome [lindex [read_text $results] 0]
    if {[dict exists $outcome (script)]} {
        error "Magic script failed: [lindex [dict get $outcome (script)] 1]"
    }
    return $outcome
}

proc outcome {run name} {
    upvar #0 $run results
    if {[lindex $results 0] eq "failed"} {
        error [lindex $results 1]
    }
    if {![dict exists [lindex $results 1] $name]} {
        error "Magic run recorded no call for $name"
    }
    return [dict get [lindex $results 1] $name]
}

proc no_views {build name} {
    expr {![file exists [file join $build mag $name.mag]] &&
          ![file exists [file join $build spice $name.spice]]}
}

# ------------------------------------------------------------------------------
# Device and lengths
# ------------------------------------------------------------------------------

test device-unknown {a device outside the kit is refused} -body {
    verdict pair [dict replace $pair device nokit_nmos] device
} -result {refused device}

test W-under-kit {W one grid step under the kit minimum} -body {
    set params [dict replace $pair W 0.145]
    list [verdict pair $params W] [string match {*kit minimum*} [message_of pair $params]]
} -result {{refused W} 1}

test W-at-kit {W at the kit minimum is still under the library minimum} -body {
    set params [dict replace $pair W 0.15]
    list [verdict pair $params W] [string match {*library minimum*} [message_of pair $params]]
} -result {{refused W} 1}

test W-between {W between the kit and library minimum} -body {
    list [verdict pair [dict replace $pair W 0.2] W] \
         [verdict pair [dict replace $pair W 0.395] W]
} -result {{refused W} {refused W}}

test W-at-library {W at the library minimum passes} -body {
    verdict pair [dict replace $pair W 0.4] W
} -result accepted

foreach {device under at ring_type} {
    sg13_lv_nmos  0.125  0.13  ptap
    sg13_hv_nmos  0.445  0.45  ptap
    sg13_hv_pmos  0.395  0.40  ntap
} {
    set params [dict replace $pair device $device ring $ring_type]
    test L-under-$device "L one grid step under the kit minimum of $device" -body {
        verdict pair [dict replace $params L $under] L
    } -result {refused L}
    test L-at-$device "L at the kit minimum of $device passes" -body {
        verdict pair [dict replace $params L $at] L
    } -result accepted
}

# Garbled numbers pass 'string is double', so they reach the arithmetic
test W-not-a-number {W NaN is refused naming W} -body {
    verdict pair [dict replace $pair W NaN] W
} -result {refused W}

test L-infinite {L Inf is refused naming L} -body {
    verdict pair [dict replace $pair L Inf] L
} -result {refused L}

test W-text {W as text is refused} -body {
    verdict pair [dict replace $pair W wide] W
} -result {refused W}

# ------------------------------------------------------------------------------
# Counts and pattern
# ------------------------------------------------------------------------------

test fingers-zero {fingers 0 is refused} -body {
    verdict pair [dict replace $pair fingers 0] fingers
} -result {refused fingers}

test fingers-fraction {fingers 2.5 is refused} -body {
    verdict pair [dict replace $pair fingers 2.5 pattern interdigitated] fingers
} -result {refused fingers}

# Tcl reads 010 as octal eight
test fingers-octal {fingers 010 is refused or read as ten} -body {
    set params [dict replace $pair fingers 010 pattern interdigitated]
    if {[catch {tagcells::validate pair $params} checked]} {
        verdict pair $params fingers
    } else {
        dict get $checked fingers
    }
} -match regexp -result {^(refused fingers|10)$}

test multiplier-zero {multiplier 0 is refused} -body {
    verdict pair [dict replace $pair multiplier 0] multiplier
} -result {refused multiplier}

test dummies-zero {a row without dummies is refused} -body {
    verdict pair [dict replace $pair dummies 0] dummies
} -result {refused dummies}

test dummies-one {one dummy at each end passes} -body {
    verdict pair [dict replace $pair dummies 1] dummies
} -result accepted

test pattern-unknown {an unknown pattern is refused} -body {
    verdict pair [dict replace $pair pattern spiral] pattern
} -result {refused pattern}

foreach {fingers multiplier expected} {
    2  1  {refused pattern}
    6  1  {refused pattern}
    3  2  {refused pattern}
    1  2  {refused pattern}
    4  1  accepted
    8  1  accepted
    2  2  accepted
    1  4  accepted
} {
    test centroid-$fingers-x-$multiplier \
            "common_centroid with fingers $fingers x multiplier $multiplier" -body {
        verdict pair [dict replace $pair fingers $fingers multiplier $multiplier] pattern
    } -result $expected
}

# ------------------------------------------------------------------------------
# Keys and dict form
# ------------------------------------------------------------------------------

foreach key [dict keys $pair] {
    test missing-$key "a pair without $key is refused" -body {
        verdict pair [dict remove $pair $key] $key
    } -result "refused $key"
}

test unknown-key {an unknown key is refused} -body {
    verdict pair [dict replace $pair colour red] colour
} -result {refused colour}

test garbled-dict {an odd element count is refused} -body {
    verdict pair [concat $pair extra] dict
} -result {refused dict}

foreach device {npn13G2 rppd} {
    test device-of-other-kind-$device "a pair of $device is refused" -body {
        verdict pair [dict replace $pair device $device] device
    } -result {refused device}
}

test kind-unknown {an unknown kind is refused} -body {
    verdict spiral $pair kind
} -result {refused kind}

foreach {label name} {digit 9pair dash pair-a space {pair a} empty {}} {
    test name-bad-$label "cell name \"$name\" is refused" -body {
        set build [makeDirectory name_check]
        set tagcells::build_dir $build
        set failed [catch {tagcells::cell pair $name $pair} message]
        list $failed [regexp {\mname\M} $message] [glob -nocomplain -directory $build *]
    } -cleanup {
        set tagcells::build_dir build
        removeDirectory name_check
    } -result {1 1 {}}
}

# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

foreach device {sg13_lv_nmos sg13_hv_nmos} {
    test ntap-on-$device "an ntap ring on $device is refused" -body {
        verdict pair [dict replace $pair device $device ring ntap] ring
    } -result {refused ring}
    test ptap-on-$device "a ptap ring or row on $device passes" -body {
        list [verdict pair [dict replace $pair device $device ring ptap] ring] \
             [verdict pair [dict replace $pair device $device ring none] ring]
    } -result {accepted accepted}
}

test ptap-on-pmos {a ptap ring on sg13_hv_pmos is refused} -body {
    verdict pair [dict replace $pair device sg13_hv_pmos L 0.4 ring ptap] ring
} -result {refused ring}

test ntap-on-pmos {an ntap ring or row on sg13_hv_pmos passes} -body {
    list [verdict pair [dict replace $pair device sg13_hv_pmos L 0.4 ring ntap] ring] \
         [verdict pair [dict replace $pair device sg13_hv_pmos L 0.4 ring none] ring]
} -result {accepted accepted}

# ------------------------------------------------------------------------------
# Guard ring dicts
# ------------------------------------------------------------------------------

test ring-valid {a ptap and an ntap ring pass} -body {
    list [verdict ring $ring ring] \
         [verdict ring [dict replace $ring device sg13_hv_pmos ring ntap] ring]
} -result {accepted accepted}

test ring-none {a ring cell of ring none is refused} -body {
    verdict ring [dict replace $ring ring none] ring
} -result {refused ring}

foreach key {W L} {
    test ring-$key-under "ring $key one grid step under 1 um" -body {
        verdict ring [dict replace $ring $key 0.995] $key
    } -result "refused $key"
    test ring-$key-at "ring $key at 1 um passes" -body {
        verdict ring [dict replace $ring $key 1.0] $key
    } -result accepted
}

test ring-extra-key {a ring with a pair key is refused} -body {
    verdict ring [dict replace $ring fingers 2] fingers
} -result {refused fingers}

# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

test spice-ports {pair ports are DA DB GA GB S B} -body {
    lrange [lindex [netlist [pair_text $pair]] 0] 2 end
} -result {DA DB GA GB S B}

foreach {label params} {
    hvn_cc   {device sg13_hv_nmos W 2    L 1    fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
    lvn_id   {device sg13_lv_nmos W 0.4  L 0.13 fingers 3 multiplier 2 pattern interdigitated  dummies 2 ring none}
    hvp_id   {device sg13_hv_pmos W 1.5  L 0.4  fingers 2 multiplier 3 pattern interdigitated  dummies 1 ring ntap}
    hvn_odd  {device sg13_hv_nmos W 0.75 L 0.5  fingers 5 multiplier 1 pattern interdigitated  dummies 3 ring ptap}
} {
    test spice-devices-$label "XA and XB values of $label" -body {
        set found {}
        foreach item [instances [pair_text $params] X] {
            if {[dict get $item name] ni {XA XB}} {
                continue
            }
            set name [string index [dict get $item name] 1]
            lappend found [expr {
                [dict get $item drain] eq "D$name" && [dict get $item gate] eq "G$name" &&
                [dict get $item source] eq "S" && [dict get $item bulk] eq "B" &&
                [dict get $item model] eq [dict get $params device] &&
                [nm [dict get $item w]] == [nm [dict get $params W]] * [dict get $params fingers] &&
                [nm [dict get $item l]] == [nm [dict get $params L]] &&
                [dict get $item ng] == [dict get $params fingers] &&
                [dict get $item m] == [dict get $params multiplier]}]
        }
        set found
    } -result {1 1}

    # Every dummy is shorted on the net of the end strip beside it
    test spice-dummies-$label "dummy lines of $label" -body {
        set strips [dict get [core_plan $params] strips]
        set dummies [dict get $params dummies]
        set expected {}
        foreach net [list [lindex $strips 0] [lindex $strips end]] {
            dict incr expected $net $dummies
        }
        set fingers {}
        set faults {}
        foreach item [instances [pair_text $params] XD] {
            set net [dict get $item drain]
            if {[dict get $item gate] ne "B" || [dict get $item bulk] ne "B" ||
                    [dict get $item source] ne $net ||
                    [nm [dict get $item w]] != [nm [dict get $params W]] * [dict get $item ng] ||
                    [nm [dict get $item l]] != [nm [dict get $params L]] ||
                    [dict get $item m] != 1} {
                lappend faults [dict get $item name]
            }
            dict incr fingers $net [dict get $item ng]
        }
        list $faults [expr {[lsort -stride 2 $fingers] eq [lsort -stride 2 $expected]}]
    } -result {{} 1}
}

test spice-ring-ptap {a ptap ring has port SUB and no device} -body {
    netlist [tagcells::spice_text ring ring_a [tagcells::validate ring $ring]]
} -result {{.subckt ring_a SUB} {.ends ring_a}}

test spice-ring-ntap {an ntap ring has port WELL and no device} -body {
    set params [dict replace $ring device sg13_hv_pmos ring ntap]
    netlist [tagcells::spice_text ring ring_b [tagcells::validate ring $params]]
} -result {{.subckt ring_b WELL} {.ends ring_b}}

# Comment lines are free text, so only the netlist lines are compared
test spice-whole-text {odd pair against its expected subcircuit} -body {
    set name pair_lvn_w0p4_l0p13_f3_m3_id
    set params {device sg13_lv_nmos W 0.4 L 0.13 fingers 3 multiplier 3 pattern interdigitated dummies 2 ring ptap}
    set text [tagcells::spice_text pair $name [tagcells::validate pair $params]]
    set expected [read_text [file join $cases $name.spice]]
    expr {[netlist $text] eq [netlist $expected] ? "same" : $text}
} -result same

test spice-long-length {L 99.995 um keeps its last grid step} -body {
    set params [dict replace $pair L 99.995]
    dict get [lindex [instances [pair_text $params] XA] 0] l
} -result 99.995

test L-above-library {L one grid step above the library maximum} -body {
    verdict pair [dict replace $pair L 100.005] L
} -result {refused L}

# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------

foreach {fingers multiplier} {4 1  2 2  1 4  8 1  4 2  12 1  4 3  6 2} {
    set params [dict replace $pair fingers $fingers multiplier $multiplier]
    test plan-centroid-$fingers-x-$multiplier \
            "both centroids on the row centre, fingers $fingers x multiplier $multiplier" -body {
        list [expr {[centroid_spread $params] <= 5.0}] \
             [expr {max(abs([dict get [tagcells::centroid_offsets $params] A]),
                        abs([dict get [tagcells::centroid_offsets $params] B])) <= 5.0}]
    } -result {1 1}
}

foreach {fingers multiplier} {1 1  3 1  5 1  1 3  1 5} {
    set params [dict replace $pair fingers $fingers multiplier $multiplier pattern interdigitated]
    test plan-odd-ends-$fingers-x-$multiplier \
            "a drain strip at each row end, fingers $fingers x multiplier $multiplier" -body {
        set strips [dict get [core_plan $params] strips]
        lsort [list [lindex $strips 0] [lindex $strips end]]
    } -result {DA DB}
}

foreach {pattern fingers multiplier} {
    interdigitated   1  1
    interdigitated   2  1
    interdigitated   3  1
    interdigitated   4  1
    interdigitated   5  1
    interdigitated   3  2
    interdigitated   1  3
    common_centroid  4  1
    common_centroid  2  2
    common_centroid  8  1
    common_centroid  12 1
    common_centroid  4  3
} {
    set params [dict replace $pair pattern $pattern fingers $fingers multiplier $multiplier]
    test plan-drains-$pattern-$fingers-x-$multiplier \
            "gates between the source and their own drain, $pattern $fingers x $multiplier" -body {
        plan_faults $params
    } -result {}
}

foreach {pattern fingers dummies} {
    interdigitated   3  1
    interdigitated   2  2
    common_centroid  4  3
} {
    set params [dict replace $pair pattern $pattern fingers $fingers dummies $dummies]
    test plan-dummies-$pattern-$fingers-$dummies \
            "$dummies dummies at each end, $pattern $fingers fingers" -body {
        set plan [tagcells::row_plan $params]
        set gates [dict get $plan gates]
        set strips [dict get $plan strips]
        set inner [lrange $gates $dummies end-$dummies]
        list [lrange $gates 0 [expr {$dummies - 1}]] [lrange $gates end-[expr {$dummies - 1}] end] \
             [lsearch -exact $inner D] \
             [lsort -unique [lrange $strips 0 $dummies]] \
             [lsort -unique [lrange $strips end-$dummies end]]
    } -result [list [lrepeat $dummies D] [lrepeat $dummies D] -1 \
                   {*}[expr {$fingers % 2 ? {DA DB} : {S S}}]]
}

# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------

set mirror {device sg13_hv_nmos W 2 L 1 fingers {2 8} multiplier 1 pattern common_centroid dummies 1 ring ptap}

proc mirror_text {params} {
    tagcells::spice_text mirror mirror_test [tagcells::validate mirror $params]
}

foreach {label fingers key} {
    one_count    {4}       fingers
    three_counts {2 2 2}   fingers
    odd_ref      {3 8}     fingers
    odd_out      {2 5}     fingers
    zero_count   {0 4}     fingers
    octal_count  {2 010}   fingers
} {
    test mirror-refused-$label "mirror fingers {$fingers} are refused" -body {
        verdict mirror [dict replace $mirror fingers $fingers] $key
    } -result "refused $key"
}

test mirror-odd-units-cc {two odd unit counts can't be common centroid} -body {
    verdict mirror [dict replace $mirror fingers {2 6}] pattern
} -result {refused pattern}

test mirror-odd-units-id {two odd unit counts can be interdigitated} -body {
    verdict mirror [dict replace $mirror fingers {2 6} pattern interdigitated] pattern
} -result accepted

test mirror-multiplier-evens {multiplier 2 makes odd finger counts whole units} -body {
    verdict mirror [dict replace $mirror fingers {1 3} multiplier 2 pattern interdigitated] fingers
} -result accepted

test mirror-nmos-ntap {an NMOS mirror with an ntap ring is refused} -body {
    verdict mirror [dict replace $mirror ring ntap] ring
} -result {refused ring}

test mirror-text {1:4 mirror against its expected subcircuit} -body {
    netlist [mirror_text $mirror]
} -result {{.subckt mirror_test DIN DOUT S B} {XA DIN DIN S B sg13_hv_nmos w=4u l=1u ng=2 m=1} {XB DOUT DIN S B sg13_hv_nmos w=16u l=1u ng=8 m=1} {XD1 S B S B sg13_hv_nmos w=4u l=1u ng=2 m=1} {.ends mirror_test}}

foreach {fingers multiplier pattern} {
    {2 8}  1 common_centroid
    {4 4}  1 common_centroid
    {2 4}  1 common_centroid
    {4 12} 1 common_centroid
    {2 2}  2 common_centroid
    {2 6}  1 interdigitated
    {6 2}  1 interdigitated
} {
    set params [dict replace $mirror fingers $fingers multiplier $multiplier pattern $pattern]
    test mirror-plan-$pattern-[join $fingers x]-$multiplier \
            "mirror gates, drains and centroids, fingers {$fingers} x $multiplier $pattern" -body {
        set plan [tagcells::row_plan [tagcells::validate mirror $params] mirror]
        set gates [dict get $plan gates]
        set strips [dict get $plan strips]
        set faults {}
        set index 0
        foreach gate $gates {
            set sides [lsort [lrange $strips $index [expr {$index + 1}]]]
            if {$gate ne "D" && $sides ne [lsort [list D$gate S]]} {
                lappend faults "gate $index ($gate) between [join $sides { and }]"
            }
            incr index
        }
        lassign $fingers reference output
        set counts [list [llength [lsearch -all $gates A]] [llength [lsearch -all $gates B]]]
        set offsets [tagcells::centroid_offsets [tagcells::validate mirror $params] mirror]
        set centred [expr {max(abs([dict get $offsets A]), abs([dict get $offsets B])) <= 5.0}]
        list $faults [expr {$counts eq [list [expr {$reference * $multiplier}] [expr {$output * $multiplier}]]}] \
             [expr {$pattern eq "common_centroid" ? $centred : 1}]
    } -result {{} 1 1}
}

# ------------------------------------------------------------------------------
# Stacked switch
# ------------------------------------------------------------------------------

set stack {device sg13_hv_nmos W 2 L 0.45 series 2 fingers 1 multiplier 1 dummies 1 ring ptap}

proc stack_text {params} {
    tagcells::spice_text stack stack_test [tagcells::validate stack $params]
}

foreach {label value} {zero 0 five 5 word two} {
    test stack-series-$label "series $value is refused" -body {
        verdict stack [dict replace $stack series $value] series
    } -result {refused series}
}

test stack-series-four {series 4 is accepted} -body {
    verdict stack [dict replace $stack series 4] series
} -result accepted

test stack-pattern-key {a stack has no pattern key} -body {
    verdict stack [dict replace $stack pattern interdigitated] pattern
} -result {refused pattern}

test stack-pmos-ptap {a PMOS stack with a ptap ring is refused} -body {
    verdict stack [dict replace $stack device sg13_hv_pmos] ring
} -result {refused ring}

test stack-ports {series 3 ports bring out both inner nodes} -body {
    tagcells::port_list stack [tagcells::validate stack [dict replace $stack series 3]]
} -result {D X1 X2 G1 G2 G3 S B}

test stack-text-series-2 {series 2 against its expected subcircuit} -body {
    netlist [stack_text $stack]
} -result {{.subckt stack_test D X1 G1 G2 S B} {XM1 D G1 X1 B sg13_hv_nmos w=2u l=0.45u ng=1 m=1} {XM2 X1 G2 S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1} {XD1 S B S B sg13_hv_nmos w=2u l=0.45u ng=1 m=1} {XD2 D B D B sg13_hv_nmos w=2u l=0.45u ng=1 m=1} {.ends stack_test}}

test stack-text-series-1 {a 4-finger switch has shorted dummies only} -body {
    netlist [stack_text [dict replace $stack series 1 fingers 4 multiplier 1]]
} -result {{.subckt stack_test D G1 S B} {XM1 D G1 S B sg13_hv_nmos w=8u l=0.45u ng=4 m=1} {XD1 S B S B sg13_hv_nmos w=4u l=0.45u ng=2 m=1} {.ends stack_test}}

foreach {series fingers multiplier} {1 1 1  1 16 1  2 1 1  2 3 1  3 2 1  4 2 1  4 1 3} {
    set params [dict replace $stack series $series fingers $fingers multiplier $multiplier]
    test stack-plan-$series-$fingers-$multiplier \
            "each series gate between its own nodes, series $series fingers $fingers x $multiplier" -body {
        set plan [tagcells::row_plan [tagcells::validate stack $params] stack]
        set gates [dict get $plan gates]
        set strips [dict get $plan strips]
        set faults {}
        set counts {}
        set index 0
        foreach gate $gates {
            if {$gate ne "D"} {
                set drain [expr {$gate == 1 ? "D" : "X[expr {$gate - 1}]"}]
                set source [expr {$gate == $series ? "S" : "X$gate"}]
                set sides [lsort [lrange $strips $index [expr {$index + 1}]]]
                if {$sides ne [lsort [list $drain $source]]} {
                    lappend faults "gate $index ($gate) between [join $sides { and }]"
                }
                dict incr counts $gate
            }
            incr index
        }
        set wanted {}
        for {set k 1} {$k <= $series} {incr k} {
            dict set wanted $k [expr {$fingers * $multiplier}]
        }
        set dummies [dict get $params dummies]
        list $faults [expr {[lsort -stride 2 $counts] eq [lsort -stride 2 $wanted]}] \
             [lsort -unique [lrange $strips 0 $dummies]] [lsort -unique [lrange $strips end-$dummies end]]
    } -result [list {} 1 S [expr {$fingers * $multiplier % 2 ? "D" : "S"}]]
}

# ------------------------------------------------------------------------------
# cap_cmim arrays
# ------------------------------------------------------------------------------

set cap {device cap_cmim W 25.76 L 25.76 multiplier 6 rows 1 dummies 1}
set cap_cc [dict replace $cap multiplier {2 2} rows 2]

proc cap_text {params} {
    tagcells::spice_text cap_array cap_test [tagcells::validate cap_array $params]
}

test cap-valid {one and two devices pass} -body {
    list [verdict cap_array $cap W] [verdict cap_array $cap_cc W]
} -result {accepted accepted}

# 1.5 * 25.77^2 + 0.16 * 25.77 = 1000.26 fF, one grid step of W and L past 1 pF
test cap-unit-over-1pf {a unit just over 1 pF is refused naming W} -body {
    verdict cap_array [dict replace $cap W 25.77 L 25.77] W
} -result {refused W}

# 1.5 * 30 * 25 + 0.04 * 110 = 1129.4 fF, while 30 x 20 um holds 904.0 fF
test cap-unit-at-kit-max {a 30 um side passes at 904 fF and is refused at 1129.4 fF} -body {
    list [verdict cap_array [dict replace $cap W 30 L 20] W] [message_of cap_array [dict replace $cap W 30 L 25]]
} -result {accepted {tagcells: key 'W': a unit of 30.0 x 25.0 um holds 1129.4 fF, above the 1 pF unit limit}}

test cap-side-over-kit {a side over the generator's 30 um is refused} -body {
    verdict cap_array [dict replace $cap W 3 L 30.01] L
} -result {refused L}

test cap-side-under-kit {a side under the generator's 2 um is refused} -body {
    verdict cap_array [dict replace $cap W 1.99 L 10] W
} -result {refused W}

test cap-side-off-grid {a side off the 0.01 um grid is refused} -body {
    verdict cap_array [dict replace $cap W 10.005 L 10] W
} -result {refused W}

test cap-three-counts {three unit counts are refused} -body {
    verdict cap_array [dict replace $cap multiplier {2 2 2}] multiplier
} -result {refused multiplier}

test cap-zero-count {a zero unit count is refused} -body {
    verdict cap_array [dict replace $cap_cc multiplier {2 0}] multiplier
} -result {refused multiplier}

# A cross-quad pairs every unit with its image through the array centre
test cap-two-odd {two odd unit counts cannot be centred} -body {
    verdict cap_array [dict replace $cap_cc multiplier {3 1}] multiplier
} -result {refused multiplier}

test cap-one-odd {one odd unit count cannot be centred either} -body {
    list [verdict cap_array [dict replace $cap_cc multiplier {3 2}] multiplier] \
         [verdict cap_array [dict replace $cap_cc multiplier {2 3}] multiplier]
} -result {{refused multiplier} {refused multiplier}}

test cap-two-rows {two devices in one row or three rows are refused} -body {
    list [verdict cap_array [dict replace $cap_cc rows 1] rows] \
         [verdict cap_array [dict replace $cap_cc rows 3] rows]
} -result {{refused rows} {refused rows}}

test cap-uneven-rows {six units in four rows are refused} -body {
    verdict cap_array [dict replace $cap rows 4] rows
} -result {refused rows}

test cap-no-dummies {an array without dummies is refused} -body {
    verdict cap_array [dict replace $cap dummies 0] dummies
} -result {refused dummies}

test cap-pattern-key {a pattern key is unknown for cap_array} -body {
    verdict cap_array [dict replace $cap pattern common_centroid] pattern
} -result {refused pattern}

test cap-other-device {an rppd array is refused} -body {
    verdict cap_array [dict replace $cap device rppd] device
} -result {refused device}

test cap-spice-one {one device: top plate first, dummies shorted on BOT} -body {
    netlist [cap_text [dict replace $cap rows 2]]
} -result {{.subckt cap_test TOP BOT} {XC TOP BOT cap_cmim w=25.76u l=25.76u m=6} {XD BOT BOT cap_cmim w=25.76u l=25.76u m=4} {.ends cap_test}}

# 4 x 5 sites less 6 units leave 14 dummies
test cap-spice-two {two devices: TOPA TOPB BOT, the ring's dummies shorted on BOT} -body {
    netlist [cap_text [dict replace $cap_cc multiplier {4 2}]]
} -result {{.subckt cap_test TOPA TOPB BOT} {XCA TOPA BOT cap_cmim w=25.76u l=25.76u m=4} {XCB TOPB BOT cap_cmim w=25.76u l=25.76u m=2} {XD BOT BOT cap_cmim w=25.76u l=25.76u m=14} {.ends cap_test}}

test cap-grid-one {one device fills every row between its dummies} -body {
    tagcells::cap_grid [tagcells::validate cap_array [dict replace $cap rows 2 dummies 2]]
} -result {{D D T T T D D} {D D T T T D D}}

# The upper core row is the lower one turned through 180 degrees
foreach {counts dummies grid} {
    {2 2} 1 {{D D D D} {D B A D} {D A B D} {D D D D}}
    {4 4} 1 {{D D D D D D} {D B A B A D} {D A B A B D} {D D D D D D}}
    {4 2} 1 {{D D D D D} {D A B A D} {D A B A D} {D D D D D}}
    {2 6} 1 {{D D D D D D} {D B B A B D} {D B A B B D} {D D D D D D}}
    {2 2} 2 {{D D D D D D} {D D D D D D} {D D B A D D} {D D A B D D} {D D D D D D} {D D D D D D}}
} {
    test cap-grid-[join $counts x]-d$dummies "two devices $counts as a cross-quad in a ring of $dummies" -body {
        tagcells::cap_grid [tagcells::validate cap_array [dict replace $cap_cc multiplier $counts dummies $dummies]]
    } -result $grid
}

# ------------------------------------------------------------------------------
# Latch-up reach of the tie
# ------------------------------------------------------------------------------

# Tap rows alone tie a pair across the row: half of W plus 2.51 um of gate
# and strip buses and the ring margin, so W 34.98 reaches exactly 20 um.
set wide_n {device sg13_hv_nmos W 25 L 1 fingers 12 multiplier 1 pattern interdigitated dummies 1 ring none}
set wide_p {device sg13_hv_pmos W 30 L 1 fingers 6 multiplier 1 pattern interdigitated dummies 1 ring none}

test tie-wide-nmos {the W 25 NMOS pair on tap rows reaches 15.01 um and passes} -body {
    list [verdict pair $wide_n W] [tagcells::tie_distance pair [tagcells::validate pair $wide_n]]
} -result {accepted 15010.0}

test tie-wide-pmos {the W 30 PMOS pair on tap rows reaches 17.51 um and passes} -body {
    list [verdict pair $wide_p W] [tagcells::tie_distance pair [tagcells::validate pair $wide_p]]
} -result {accepted 17510.0}

test tie-at-limit {W 34.98 on tap rows reaches 20.00 um and passes} -body {
    list [verdict pair [dict replace $wide_n W 34.98] W] \
         [tagcells::tie_distance pair [tagcells::validate pair [dict replace $wide_n W 34.98]]]
} -result {accepted 20000.0}

test tie-past-limit {W 35 on tap rows reaches 20.01 um and is refused naming W} -body {
    message_of pair [dict replace $wide_n W 35]
} -result {tagcells: key 'W': the farthest N+ active lies 20.01 um from the ptap tie, beyond the 20 um of LU.b; tap rows tie only above and below the row, so use a smaller W or a ring}

test tie-pmos-past-limit {a PMOS row past the limit names LU.a and the ntap} -body {
    message_of pair [dict replace $wide_p W 35]
} -result {tagcells: key 'W': the farthest P+ active lies 20.01 um from the ntap tie, beyond the 20 um of LU.a; tap rows tie only above and below the row, so use a smaller W or a ring}

test tie-ring-narrow {a ring around a tall, narrow row ties it from the sides} -body {
    tagcells::tie_distance pair [tagcells::validate pair [dict replace $wide_n W 100 fingers 2 ring ptap]]
} -result 5030.0

test tie-ring-large {a ring around a tall, wide row is refused naming W} -body {
    verdict pair [dict replace $wide_n W 100 fingers 40 ring ptap] W
} -result {refused W}

test tie-stack {a four-gate stack on tap rows reaches further than a pair of equal W} -body {
    list [verdict stack {device sg13_hv_nmos W 34.98 L 0.45 series 4 fingers 2 multiplier 1 dummies 1 ring none} W] \
         [verdict stack {device sg13_hv_nmos W 30 L 0.45 series 4 fingers 2 multiplier 1 dummies 1 ring none} W]
} -result {{refused W} accepted}

test tie-mirror {a mirror is held to the same reach} -body {
    verdict mirror {device sg13_hv_nmos W 40 L 1 fingers {2 4} multiplier 1 pattern interdigitated dummies 1 ring none} W
} -result {refused W}

test tie-library-cells {every cell of cells/primitives.tcl lies within 20 um of its tie} -body {
    set far {}
    foreach call [primitive_calls] {
        lassign $call kind name params
        if {$kind in {pair mirror stack}} {
            set distance [tagcells::tie_distance $kind [tagcells::validate $kind $params]]
            if {$distance > 20000} {
                lappend far "$name $distance"
            }
        }
    }
    set far
} -result {}

# ------------------------------------------------------------------------------
# Drawing in Magic
# ------------------------------------------------------------------------------

# Each group is one Magic run in its own scratch folder
if {[catch {primitive_calls} calls]} {
    set calls_problem $calls
    set calls {}
} else {
    set calls_problem ""
}

test draw-list {cells/primitives.tcl can be read} -body {
    set calls_problem
} -result {}

set draw_folder [makeDirectory primitives]

# The npn13G2 cells are read from the kit's PCell GDS, written as make does
proc write_kit_npn {build} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    file mkdir [file join $build kit]
    exec $python [file join $::root cells kit_npn.py] [file join $build kit npn13G2.gds] 2>@1
}

test draw-kit-npn {the npn13G2 PCell GDS of the Magic run is written} -body {
    catch {write_kit_npn [file join $draw_folder build]} message
    file isfile [file join $draw_folder build kit npn13G2.gds]
} -result 1

set body "set calls [list $calls]\n"
append body {
    foreach call $calls {
        lassign $call kind name params
        attempt [file join [pwd] build] $kind $name $params
    }
}
if {[catch {magic_run $draw_folder $body} result]} {
    set primitives_run [list failed $result]
} else {
    set primitives_run [list ran $result]
}

foreach call $calls {
    lassign $call kind name params
    test draw-$name "$name gives a .mag and a .spice" -body {
        set build [file join $draw_folder build]
        set mag [file join $build mag $name.mag]
        set spice [file join $build spice $name.spice]
        set expected [tagcells::spice_text $kind $name [tagcells::validate $kind $params]]
        list [lindex [outcome primitives_run $name] 0] [file isfile $mag] [file isfile $spice] \
             [expr {[file isfile $spice] && [read_text $spice] eq $expected}] \
             [expr {[file isfile $mag] &&
                    [mag_ports $mag] eq [tagcells::port_list $kind $params]}]
    } -result {ok 1 1 1 1}
}

set refuse_folder [makeDirectory refusals]
set refusals [dict create \
    bad_width   [list pair [dict replace $pair W 0.1] W] \
    nmos_ntap   [list pair [dict replace $pair ring ntap] ring] \
    no_fingers  [list pair [dict remove $pair fingers] fingers] \
    small_ring  [list ring [dict replace $ring L 0.5] L] \
    no_kit_npn  [list npn_pair {device npn13G2 fingers 1 multiplier 1 pattern interdigitated dummies 1} npn13G2] \
    wide_strap  [list strap {layers {Metal1 Metal2} current 20} current] \
    strap_order [list strap {layers {Metal2 Metal1} current 1} layers] \
    9bad        [list pair $pair name]]
set body "set refusals [list $refusals]\n"
append body {
    set build [file join [pwd] invalid]
    dict for {name entry} $refusals {
        attempt $build [lindex $entry 0] $name [lindex $entry 1]
    }

    # A folder in place of the .spice file makes the write fail after the
    # .mag is saved
    set blocked [file join [pwd] blocked]
    file mkdir [file join $blocked spice blocked_spice.spice]
    attempt $blocked pair blocked_spice {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
}
if {[catch {magic_run $refuse_folder $body} result]} {
    set refusals_run [list failed $result]
} else {
    set refusals_run [list ran $result]
}

dict for {name entry} $refusals {
    lassign $entry kind params key
    test draw-refused-$name "$name is refused in Magic and leaves no file" -body {
        lassign [outcome refusals_run $name] status message
        list $status [regexp "\\m$key\\M" $message] \
             [no_views [file join $refuse_folder invalid] $name]
    } -result {error 1 1}
}

test draw-write-failure {a failed .spice write removes the saved .mag} -body {
    lassign [outcome refusals_run blocked_spice] status message
    list $status [string match *blocked_spice.spice* $message] \
         [string match {error deleting*} $message] \
         [no_views [file join $refuse_folder blocked] blocked_spice]
} -result {error 1 0 1}

test draw-plain-tclsh {a call outside Magic names Magic and writes nothing} -body {
    set build [makeDirectory plain]
    set tagcells::build_dir $build
    set failed [catch {tagcells::cell pair plain_pair $pair} message]
    list $failed [regexp {\mMagic\M} $message] [glob -nocomplain -directory $build *]
} -cleanup {
    set tagcells::build_dir build
} -result {1 1 {}}

# ------------------------------------------------------------------------------
# Wrap-up
# ------------------------------------------------------------------------------

cleanupTests
file delete -force $scratch
