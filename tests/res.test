# ==============================================================================
# res.test   rppd resistor string and the EXTBlock step
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]

lappend auto_path [file join $root lib]
package require tagcells

# Scratch folders live outside the project, because tcltest's default
# temporary directory is the working directory.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        res_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set string5k {device rppd W 2 L 9.38 fingers 4 multiplier 1 dummies 1}
set python   [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set extblock [file join $root cells extblock.py]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Returns "accepted", or "refused KEY" when the error message names the key
proc verdict {params key} {
    if {![catch {tagcells::validate res_string $params} message]} {
        return accepted
    }
    if {[regexp "\\m$key\\M" $message]} {
        return "refused $key"
    }
    return "refused without naming $key: $message"
}

proc string_text {params} {
    tagcells::spice_text res_string res_test [tagcells::validate res_string $params]
}

# Netlist lines of a SPICE text, comment and blank lines left out
proc netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc instances {text prefix} {
    lsearch -all -inline -regexp [netlist $text] "^$prefix\[0-9\]+ "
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

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

foreach {label key value expected} {
    w-below      W          0.495 {refused W}
    w-least      W          0.5   accepted
    w-snap-below W          0.497 {refused W}
    w-snap-least W          0.498 accepted
    w-half-step  W          0.505 {refused W}
    w-step       W          0.51  accepted
    l-half-step  L          9.375 {refused L}
    l-step       L          9.38  accepted
    l-below      L          0.495 {refused L}
    l-least      L          0.5   accepted
    fingers-0    fingers    0     {refused fingers}
    fingers-1    fingers    1     accepted
    multiplier-0 multiplier 0     {refused multiplier}
    multiplier-1 multiplier 1     accepted
    dummies-0    dummies    0     {refused dummies}
    dummies-1    dummies    1     accepted
    w-unit       W          2um   {refused W}
    l-negative   L          -2    {refused L}
    l-too-long   L          100.5 {refused L}
    fingers-real fingers    2.5   {refused fingers}
    fingers-oct  fingers    04    {refused fingers}
    dummies-word dummies    one   {refused dummies}
    device-mos   device     sg13_hv_nmos {refused device}
    device-nokit device     nokit_rppd   {refused device}
} {
    test validate-$label "$key $value" -body {
        verdict [dict replace $string5k $key $value] $key
    } -result $expected
}

foreach key [dict keys $string5k] {
    test validate-missing-$key "a string without $key is refused" -body {
        verdict [dict remove $string5k $key] $key
    } -result "refused $key"
}

test validate-unknown-key {a MOS key on a string is refused} -body {
    verdict [dict replace $string5k pattern interdigitated] pattern
} -result {refused pattern}

test validate-garbled-dict {an odd element count is refused} -body {
    verdict [concat $string5k extra] dict
} -result {refused dict}

test validate-snapped {lengths come back on the 5 nm grid} -body {
    set params [tagcells::validate res_string [dict replace $string5k W 2.0012 L 9.3812]]
    list [dict get $params W] [dict get $params L]
} -result {2.0 9.38}

# ------------------------------------------------------------------------------
# SPICE text
# ------------------------------------------------------------------------------

test spice-5k {four segments, taps and two dummies} -body {
    netlist [string_text $string5k]
} -result {{.subckt res_test A B T1 T2 T3} {XR1 A T1 sub rppd w=2u l=9.38u b=0 m=1} {XR2 T1 T2 sub rppd w=2u l=9.38u b=0 m=1} {XR3 T2 T3 sub rppd w=2u l=9.38u b=0 m=1} {XR4 T3 B sub rppd w=2u l=9.38u b=0 m=1} {XD1 A A sub rppd w=2u l=9.38u b=0 m=1} {XD2 B B sub rppd w=2u l=9.38u b=0 m=1} {.ends res_test}}

test spice-single {one segment has no tap} -body {
    lrange [netlist [string_text [dict replace $string5k fingers 1]]] 0 1
} -result {{.subckt res_test A B} {XR1 A B sub rppd w=2u l=9.38u b=0 m=1}}

test spice-segments {eight fingers give eight segments and seven taps} -body {
    set text [string_text [dict replace $string5k fingers 8]]
    list [llength [instances $text XR]] [lrange [lindex [netlist $text] 0] 2 end]
} -result {8 {A B T1 T2 T3 T4 T5 T6 T7}}

test spice-multiplier {m= on every segment, m=1 on every dummy} -body {
    set text [string_text [dict replace $string5k fingers 3 multiplier 2 dummies 2]]
    list [lsort -unique [lmap line [instances $text XR] {lindex $line end}]] \
         [lsort -unique [lmap line [instances $text XD] {lindex $line end}]] \
         [llength [instances $text XD]]
} -result {m=2 m=1 4}

test spice-dummies {dummies short on A at the left and on B at the right} -body {
    lmap line [instances [string_text [dict replace $string5k dummies 2]] XD] {
        lrange $line 1 2
    }
} -result {{A A} {A A} {B B} {B B}}

test spice-lengths {lengths written as on the 5 nm grid} -body {
    lindex [instances [string_text [dict replace $string5k W 0.51 L 12.34]] XR] 0
} -result {XR1 A T1 sub rppd w=0.51u l=12.34u b=0 m=1}

# ------------------------------------------------------------------------------
# Bar plan and joins
# ------------------------------------------------------------------------------

test plan-5k {bars left to right with their end nets} -body {
    tagcells::res_plan [tagcells::validate res_string $string5k]
} -result {{D A A} {1 A T1} {2 T2 T1} {3 T2 T3} {4 B T3} {D B B}}

test joins-5k {serpentine joins, bottom ends first} -body {
    tagcells::res_joins [tagcells::validate res_string $string5k]
} -result {{A bottom 0 1} {T2 bottom 2 3} {B bottom 4 5} {A top 0 0} {T1 top 1 2} {T3 top 3 4} {B top 5 5}}

test joins-parallel {two bars a segment, odd count, B on top} -body {
    tagcells::res_joins [tagcells::validate res_string [dict replace $string5k fingers 3 multiplier 2]]
} -result {{A bottom 0 2} {T2 bottom 3 6} {B bottom 7 7} {A top 0 0} {T1 top 1 4} {B top 5 7}}

test joins-single {one segment between two dummies each side} -body {
    tagcells::res_joins [tagcells::validate res_string [dict replace $string5k fingers 1 dummies 2]]
} -result {{A bottom 0 2} {B bottom 3 4} {A top 0 1} {B top 2 4}}

# Every bar end lies in exactly one join of its own net, and every port
# has a join that reaches a segment
test joins-cover {every bar end is joined once, every port reaches a segment} -body {
    set problems {}
    foreach fingers {1 2 3 8} {
        foreach multiplier {1 2 3} {
            foreach dummies {1 2} {
                set params [tagcells::validate res_string [dict replace $string5k \
                    fingers $fingers multiplier $multiplier dummies $dummies]]
                set plan [tagcells::res_plan $params]
                set seen {}
                set reached {}
                foreach join [tagcells::res_joins $params] {
                    lassign $join net end first last
                    set column [expr {$end eq "bottom" ? 1 : 2}]
                    for {set index $first} {$index <= $last} {incr index} {
                        if {[lindex $plan $index $column] ne $net} {
                            lappend problems "$fingers/$multiplier/$dummies: bar $index $end is not $net"
                        }
                        if {[lindex $plan $index 0] ne "D"} {
                            dict set reached $net 1
                        }
                        dict incr seen "$index $end"
                    }
                }
                if {[dict size $seen] != 2 * [llength $plan] ||
                        [lsort -unique [dict values $seen]] ne "1"} {
                    lappend problems "$fingers/$multiplier/$dummies: ends joined [dict size $seen] of [expr {2 * [llength $plan]}]"
                }
                foreach port [tagcells::port_list res_string $params] {
                    if {![dict exists $reached $port]} {
                        lappend problems "$fingers/$multiplier/$dummies: $port reaches no segment"
                    }
                }
            }
        }
    }
    set problems
} -result {}

# ------------------------------------------------------------------------------
# EXTBlock step
# ------------------------------------------------------------------------------

# Writes a GDS of boxes in um, each "LAYER/DATATYPE x1 y1 x2 y2", in a
# subcell when prefixed by "sub"
set writer {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
child = layout.create_cell("BARS")
top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
for entry in sys.argv[2:]:
    words = entry.split()
    cell = top
    if words[0] == "sub":
        cell = child
        words = words[1:]
    layer, datatype = (int(part) for part in words[0].split("/"))
    x1, y1, x2, y2 = (round(float(value) * 1000) for value in words[1:])
    cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x1, y1, x2, y2))
layout.write(sys.argv[1])
}

# Prints the EXTBlock polygons of the top cell as bounding boxes and
# vertex counts, in um
set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
index = layout.find_layer(111, 0)
if index is not None:
    for polygon in db.Region(top.shapes(index)).merged().each():
        box = polygon.bbox()
        print(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000,
              polygon.num_points())
}

set gds_folder [makeDirectory extblock]

proc write_gds {path boxes} {
    exec $::python -c $::writer $path {*}$boxes
    return $path
}

proc blocks {path} {
    set found {}
    foreach line [split [string trim [exec $::python -c $::reader $path]] \n] {
        if {$line ne ""} {
            lappend found [lmap value $line {expr {$value}}]
        }
    }
    return $found
}

# Exit status and output of the script
proc run_extblock {args} {
    set status [catch {exec $::python $::extblock {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# One bar: GatPoly heads at both ends of a PolyRes body
proc bar {x width length {where sub}} {
    set x2 [expr {$x + $width}]
    set top [expr {0.43 + $length}]
    list "$where 5/0 $x 0 $x2 0.43" \
         "$where 128/0 $x 0.43 $x2 $top" \
         "$where 5/0 $x $top $x2 [expr {$top + 0.43}]"
}

proc pair_case {name gap} {
    set path [file join $::gds_folder $name.gds]
    write_gds $path [concat [bar 0 2 5] [bar [expr {2 + $gap}] 2 5]]
    run_extblock $path
    blocks $path
}

test extblock-single {one bar is enclosed by 0.18 um on every side} -body {
    set path [write_gds [file join $gds_folder single.gds] [bar 0 0.5 2]]
    list [lindex [run_extblock $path] 0] [blocks $path]
} -result {0 {{-0.18 -0.18 0.68 3.04 4}}}

test extblock-gap-0p30 {bars 0.30 um apart share one EXTBlock} -body {
    pair_case gap_0p30 0.30
} -result {{-0.18 -0.18 4.48 6.04 4}}

test extblock-gap-0p665 {bars 0.665 um apart leave 0.305 um, which is closed} -body {
    pair_case gap_0p665 0.665
} -result {{-0.18 -0.18 4.845 6.04 4}}

test extblock-gap-0p67 {bars 0.67 um apart leave 0.31 um, which Magic's grow and shrink closes too} -body {
    pair_case gap_0p67 0.67
} -result {{-0.18 -0.18 4.85 6.04 4}}

test extblock-gap-0p675 {bars 0.675 um apart leave 0.315 um, which is kept} -body {
    pair_case gap_0p675 0.675
} -result {{-0.18 -0.18 2.18 6.04 4} {2.495 -0.18 4.855 6.04 4}}

test extblock-gap-0p70 {bars 0.70 um apart get two EXTBlocks} -body {
    pair_case gap_0p70 0.70
} -result {{-0.18 -0.18 2.18 6.04 4} {2.52 -0.18 4.88 6.04 4}}

test extblock-notch-narrow {a notch of 0.24 um between bars on one head is filled} -body {
    set path [file join $gds_folder notch_narrow.gds]
    write_gds $path {"sub 5/0 0 0 1.6 0.43" "sub 128/0 0 0.43 0.5 5.43" "sub 128/0 1.1 0.43 1.6 5.43"}
    run_extblock $path
    blocks $path
} -result {{-0.18 -0.18 1.78 5.61 4}}

test extblock-notch-wide {a notch of 0.74 um above a shorter middle bar is kept} -body {
    set path [file join $gds_folder notch_wide.gds]
    write_gds $path [concat [bar 0 0.5 5] [bar 0.8 0.5 4.9] [bar 1.6 0.5 5]]
    run_extblock $path
    blocks $path
} -result {{-0.18 -0.18 2.28 6.04 8}}

test extblock-gate-apart {GatPoly away from any PolyRes gets no EXTBlock} -body {
    set path [write_gds [file join $gds_folder gate.gds] \
        [concat [bar 0 0.5 2] [list "5/0 5 0 5.13 2"]]]
    run_extblock $path
    blocks $path
} -result {{-0.18 -0.18 0.68 3.04 4}}

test extblock-top-level {shapes drawn in the top cell are found too} -body {
    set path [write_gds [file join $gds_folder top_level.gds] [bar 0 0.5 2 {}]]
    run_extblock $path
    blocks $path
} -result {{-0.18 -0.18 0.68 3.04 4}}

test extblock-twice {a second run adds nothing} -body {
    set path [write_gds [file join $gds_folder twice.gds] [bar 0 0.5 2]]
    run_extblock $path
    run_extblock $path
    blocks $path
} -result {{-0.18 -0.18 0.68 3.04 4}}

test extblock-no-polyres {a file with no PolyRes is left unchanged} -body {
    set path [write_gds [file join $gds_folder mos.gds] {"sub 5/0 0 0 0.13 2" "sub 1/0 -1 0.5 1.13 1.5"}]
    set before [read_text $path]
    set outcome [run_extblock $path]
    list [lindex $outcome 0] [expr {[read_text $path] eq $before}] [blocks $path]
} -result {0 1 {}}

test extblock-missing {a missing file fails} -body {
    lindex [run_extblock [file join $gds_folder absent.gds]] 0
} -result 1

test extblock-missing-among {a missing file fails the run, the others are still done} -body {
    set path [write_gds [file join $gds_folder among.gds] [bar 0 0.5 2]]
    list [lindex [run_extblock $path [file join $gds_folder absent.gds]] 0] [llength [blocks $path]]
} -result {1 1}

test extblock-garbled {a file that is no GDS fails} -body {
    set path [file join $gds_folder garbled.gds]
    write_text $path "not a layout\n"
    lindex [run_extblock $path] 0
} -result 1

test extblock-no-argument {a call without files fails} -body {
    lindex [run_extblock] 0
} -result 2

# ------------------------------------------------------------------------------
# Drawing in Magic
# ------------------------------------------------------------------------------

# One string drawn in a scratch folder, to check the files and labels that
# the cell leaves behind
proc draw_in_magic {folder name params} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic startup file $rcfile"
    }
    write_text [file join $folder run.tcl] [string map \
        [list @LIB@ [list [file join $::root lib]] @NAME@ $name @PARAMS@ [list $params]] {
        set outcome ok
        if {[catch {
            lappend auto_path @LIB@
            package require tagcells
            set tagcells::build_dir build
            tagcells::cell res_string @NAME@ @PARAMS@
        } message]} {
            set outcome [list error $message]
        }
        set channel [open outcome.tcl w]
        puts $channel [list $outcome]
        close $channel
        quit -noprompt
    }]
    set previous [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    catch {exec magic -dnull -noconsole -rcfile $rcfile run.tcl < /dev/null > magic.log 2>@1}
    cd $previous
    set path [file join $folder outcome.tcl]
    if {![file isfile $path]} {
        error "Magic wrote no outcome, see [file join $folder magic.log]"
    }
    return [lindex [read_text $path] 0]
}

# Labels of a .mag in file order, and the metal1 rectangles under them
proc mag_labels {path} {
    set labels {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 name]} {
            lappend labels $name [list $x1 $y1 $x2 $y2]
        }
    }
    return $labels
}

set draw_folder [makeDirectory draw]
set drawn_params {device rppd W 0.5 L 2 fingers 3 multiplier 2 dummies 1}
if {[catch {draw_in_magic $draw_folder res_drawn $drawn_params} drawn]} {
    set drawn [list error $drawn]
}

test draw-outcome {the string is drawn} -body {
    set drawn
} -result ok

test draw-bars-saved {the generator's cell is saved beside the string} -body {
    set mag [file join $draw_folder build mag res_drawn.mag]
    if {![regexp -line {^use (\S+) } [read_text $mag] -> bars]} {
        error "no use line in $mag"
    }
    file isfile [file join $draw_folder build mag $bars.mag]
} -result 1

test draw-labels {ports labelled on metal1 in subcircuit order} -body {
    dict keys [mag_labels [file join $draw_folder build mag res_drawn.mag]]
} -result {A B T1 T2}

test draw-tap-strips {each tap label lies on a join of its own width} -body {
    set labels [mag_labels [file join $draw_folder build mag res_drawn.mag]]
    set gap [expr {$tagcells::bar_gap / 10}]
    set inset [expr {[tagcells::res_rule metal_inset] / 10}]
    lmap tap {T1 T2} {
        lassign [dict get $labels $tap] x1 y1 x2 y2
        expr {double($x2 - $x1 + 2 * $inset + $gap) / (50 + $gap)}
    }
} -result {4.0 4.0}

cleanupTests
file delete -force $scratch
