# ==============================================================================
# cap.tcl   cap_cmim unit array from the kit's generator
# ==============================================================================

namespace eval tagcells {

    # --------------------------------------------------------------------------
    # Array rules (nm)
    # --------------------------------------------------------------------------

    # Units share one Metal5 bottom plate, so neighbouring MIMs sit at the
    # MIM space (MIM.b) and not at the generator's own plate pitch. Each
    # top plate of TopMetal1 stands inset inside its MIM, so that plates of
    # two nets keep TM1.b across the gap. A Metal5 run under a bus keeps the
    # wide-line space to the bottom plate and M5.e to another run.
    variable cap_rules {
        gap          600
        plate_inset  520
        bottom_ring  600
        metal6_width 1640
        metal6_space 1640
        bus_space    1640
        tie_via      620
        tie_inner    1100
        tie_metal5   100
        tie_metal6   320
        metal5_space 600
        run_space    240
    }

    # Specific capacitance of the process specification (typical), used to
    # keep every unit at or below unit_max_ff
    variable cap_area_ff_um2  1.5
    variable cap_fringe_ff_um 0.04
    variable cap_unit_max_ff  1000.0
    variable cap_side_min     2.0
    variable cap_side_max     30.0

    proc cap_rule {name} {
        variable cap_rules
        return [dict get $cap_rules $name]
    }

    # --------------------------------------------------------------------------
    # Parameters
    # --------------------------------------------------------------------------

    proc cap_unit_ff {W L} {
        variable cap_area_ff_um2
        variable cap_fringe_ff_um
        return [expr {$cap_area_ff_um2 * $W * $L + $cap_fringe_ff_um * 2.0 * ($W + $L)}]
    }

    # Smallest unit side in nm. The TopMetal1 plate stands inset inside the
    # MIM and must meet TM1.a. With two devices a column may hold a lane of
    # each core row at its west and east edges, and the Metal5 runs of both
    # lanes pass side by side under the buses.
    proc cap_side_floor {key devices} {
        set inset [cap_rule plate_inset]
        set floor [expr {2 * $inset + [cap_rule metal6_width]}]
        if {$devices == 2 && $key eq "W"} {
            set reach [expr {$inset + [cap_rule metal6_width] - [cap_rule tie_metal6] + [cap_rule tie_metal5]}]
            set floor [expr {max($floor, 2 * $reach + [cap_rule run_space])}]
        }
        return $floor
    }

    proc cap_floor_reason {key devices} {
        set inset [cap_rule plate_inset]
        if {$devices == 2 && $key eq "W"} {
            set step [expr {[cap_rule tie_metal6] - [cap_rule tie_metal5]}]
            set run [expr {[cap_rule metal6_width] - 2 * $step}]
            return "a column may hold the Metal5 crossings of two lanes, each [um_text $run] um wide and [um_text [expr {$inset + $step}]] um inside a side of the MIM, which must keep the Metal5 space of [um_text [cap_rule run_space]] um (M5.e)"
        }
        return "the TopMetal1 plate stands [um_text $inset] um inside each side of the MIM and must be [um_text [cap_rule metal6_width]] um wide (TM1.a)"
    }

    proc um_text {nm} {
        return [format %g [expr {$nm / 1000.0}]]
    }

    # One count is one device (TOP BOT). Two counts are two devices (TOPA
    # TOPB BOT) as a cross-quad of two rows inside a ring of dummies.
    proc validate_cap_array {params facts} {
        variable cap_unit_max_ff
        variable cap_side_min
        variable cap_side_max
        set W [snap W [dict get $params W]]
        set L [snap L [dict get $params L]]
        foreach key {W L} {
            set value [set $key]
            if {$value < $cap_side_min || $value > $cap_side_max} {
                fail $key "$value um must lie from $cap_side_min to $cap_side_max um, the kit generator's unit limits"
            }
            if {[nm $value] % 10} {
                fail $key "$value um is not a multiple of 0.01 um, which the kit generator needs to centre a unit"
            }
        }

        set counts [dict get $params multiplier]
        if {[catch {llength $counts} size] || $size < 1 || $size > 2} {
            fail multiplier "'$counts' must be one unit count, or two {A B} for two devices"
        }
        set counts [lmap value $counts {count multiplier $value 1}]
        set devices [llength $counts]
        foreach key {W L} {
            set floor [cap_side_floor $key $devices]
            if {[nm [set $key]] < $floor} {
                fail $key "[set $key] um is below the lower bound of [um_text $floor] um for [expr {$devices == 2 ? "two devices" : "one device"}], because [cap_floor_reason $key $devices]"
            }
        }
        set unit [cap_unit_ff $W $L]
        if {$unit > $cap_unit_max_ff} {
            fail W "a unit of $W x $L um holds [format %.1f $unit] fF, above the 1 pF unit limit"
        }

        set rows [count rows [dict get $params rows] 1]
        set total [tcl::mathop::+ {*}$counts]
        if {$devices == 2} {
            if {$rows != 2} {
                fail rows "two devices are drawn as a cross-quad in two rows, got rows $rows"
            }
            lassign $counts a b
            if {$a % 2 || $b % 2} {
                fail multiplier "a cross-quad centres a device only with an even unit count, got $a and $b"
            }
        } elseif {$total % $rows} {
            fail rows "$total units do not fill $rows rows evenly"
        }
        dict set params W $W
        dict set params L $L
        dict set params multiplier $counts
        dict set params rows $rows
        dict set params dummies [count dummies [dict get $params dummies] 1]
        return $params
    }

    proc cap_devices {params} {
        if {[llength [dict get $params multiplier]] == 2} {
            return {A B}
        }
        return {T}
    }

    # --------------------------------------------------------------------------
    # Unit grid
    # --------------------------------------------------------------------------

    # Rows from the bottom up, each a list of unit tags left to right: T for
    # the one device, A and B for two, D for a dummy. One device keeps its
    # dummies at the row ends. Two devices fill two core rows, the upper
    # the lower one turned through 180 degrees, inside a ring of dummies.
    proc cap_grid {params} {
        set counts [dict get $params multiplier]
        set dummies [dict get $params dummies]
        set ends [lrepeat $dummies D]
        if {[llength $counts] == 1} {
            set rows [dict get $params rows]
            set row [concat $ends [lrepeat [expr {$counts / $rows}] T] $ends]
            return [lrepeat $rows $row]
        }

        lassign $counts a b
        set lower [spread [expr {$a / 2}] [expr {($a + $b) / 2}]]
        set ring [lrepeat [expr {($a + $b) / 2 + 2 * $dummies}] D]
        set grid [lrepeat $dummies $ring]
        lappend grid [concat $ends $lower $ends] [concat $ends [lreverse $lower] $ends]
        return [concat $grid [lrepeat $dummies $ring]]
    }

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    proc cap_line {name top bottom params count} {
        return [format {%s %s %s cap_cmim w=%s l=%s m=%d} $name $top $bottom \
            [um [dict get $params W]] [um [dict get $params L]] $count]
    }

    proc cap_lines {params} {
        set counts [dict get $params multiplier]
        set lines {}
        if {[llength $counts] == 1} {
            lappend lines [cap_line XC TOP BOT $params $counts]
        } else {
            foreach device {A B} count $counts {
                lappend lines [cap_line XC$device TOP$device BOT $params $count]
            }
        }
        set dummies [llength [lsearch -all [concat {*}[cap_grid $params]] D]]
        lappend lines [cap_line XD BOT BOT $params $dummies]
        return $lines
    }

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    # One generator call draws a block of units at the MIM pitch. The
    # generator steps its units by the Metal5 plate width plus cap_spacing,
    # so a negative spacing of one enclosure brings the MIMs to the MIM
    # space. Returns the generator's cell and the lower left corner of the
    # block's first MIM.
    proc draw_block {params columns rows name {y 0}} {
        set W [dict get $params W]
        set L [dict get $params L]
        set ring [expr {[cap_rule bottom_ring] / 1000.0}]
        set spacing [expr {([cap_rule gap] / 1000.0) - 2.0 * $ring}]
        box values 0 [nm_to_um $y] 0 [nm_to_um $y]
        magic::gencell sg13g2::cap_cmim $name \
            w $W l $L nx $columns ny $rows dummy 0 square 0 \
            bconnect 0 tconnect 0 doports 0 guard 0 \
            cap_spacing $spacing cap_surround [expr {[cap_rule plate_inset] / 1000.0}] \
            bot_surround $ring
        lassign [generated_cell $name] sub extent

        # The generator's box is its Metal5, one ring outside the MIMs
        lassign $extent x1 y1 x2 y2
        set gap [cap_rule gap]
        set ring_nm [cap_rule bottom_ring]
        set want_x [expr {$columns * ([nm $W] + $gap) - $gap + 2 * $ring_nm}]
        set want_y [expr {$rows * ([nm $L] + $gap) - $gap + 2 * $ring_nm}]
        if {$x2 - $x1 != $want_x || $y2 - $y1 != $want_y} {
            error "tagcells: cap_cmim generator drew $name [expr {$x2 - $x1}] x [expr {$y2 - $y1}] nm, expected $want_x x $want_y nm"
        }
        return [list $sub [expr {$x1 + $ring_nm}] [expr {$y1 + $ring_nm}]]
    }

    # Every unit of the grid. Two devices take two blocks, the upper one
    # moved up by the wiring channel between the core rows. Returns the
    # generator cells, the lower left corner of the first MIM, the unit
    # pitch, and the first row and the height of the shift.
    proc draw_units {params grid name} {
        set columns [llength [lindex $grid 0]]
        set rows [llength $grid]
        set px [expr {[nm [dict get $params W]] + [cap_rule gap]}]
        set py [expr {[nm [dict get $params L]] + [cap_rule gap]}]
        if {[llength [cap_devices $params]] == 1} {
            lassign [draw_block $params $columns $rows $name] sub x0 y0
            return [dict create cells [list $sub] origin [list $x0 $y0] pitch [list $px $py] \
                split $rows shift 0]
        }

        # Magic refuses a second instance on top of an equal one, so the
        # upper block is placed clear of the lower one and then moved
        set split [expr {$rows / 2}]
        set shift [expr {[dict get [cap_channel] height] - [cap_rule gap]}]
        lassign [draw_block $params $columns $split ${name}_lower] lower x0 y0
        lassign [draw_block $params $columns $split ${name}_upper [expr {2 * $rows * $py + $shift}]] upper x1 y1
        set rise [expr {$y0 + $split * $py + $shift - $y1}]
        select cell ${name}_upper
        move n [nm_to_um $rise]
        select clear
        if {$x1 != $x0} {
            error "tagcells: cap_cmim blocks of $name start at $x0 and $x1 nm"
        }
        return [dict create cells [lsort -unique [list $lower $upper]] origin [list $x0 $y0] \
            pitch [list $px $py] split $split shift $shift]
    }

    # MIM of one unit
    proc cap_mim {units row column params} {
        lassign [dict get $units origin] x0 y0
        lassign [dict get $units pitch] px py
        set x1 [expr {$x0 + $column * $px}]
        set y1 [expr {$y0 + $row * $py}]
        if {$row >= [dict get $units split]} {
            incr y1 [dict get $units shift]
        }
        return [list $x1 $y1 [expr {$x1 + [nm [dict get $params W]]}] \
            [expr {$y1 + [nm [dict get $params L]]}]]
    }

    # Top plate of one unit, inset inside its MIM
    proc cap_plate {units row column params} {
        set inset [cap_rule plate_inset]
        lassign [cap_mim $units $row $column $params] x1 y1 x2 y2
        return [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
    }

    # Extent of the MIMs
    proc cap_extent {units grid params} {
        lassign [cap_mim $units 0 0 $params] x1 y1
        set last [cap_mim $units [expr {[llength $grid] - 1}] \
            [expr {[llength [lindex $grid 0]] - 1}] $params]
        return [list $x1 $y1 [lindex $last 2] [lindex $last 3]]
    }

    # Offset in nm of each device's centroid from the centre of the MIMs,
    # from the unit positions that the layout uses
    proc cap_centroids {params} {
        set grid [cap_grid $params]
        set rows [llength $grid]
        set units [dict create origin {0 0} \
            pitch [list [expr {[nm [dict get $params W]] + [cap_rule gap]}] \
                        [expr {[nm [dict get $params L]] + [cap_rule gap]}]] \
            split $rows shift 0]
        if {[llength [cap_devices $params]] == 2} {
            dict set units split [expr {$rows / 2}]
            dict set units shift [expr {[dict get [cap_channel] height] - [cap_rule gap]}]
        }
        lassign [cap_extent $units $grid $params] ex1 ey1 ex2 ey2
        set result [dict create]
        foreach device [cap_devices $params] {
            set sum_x 0
            set sum_y 0
            set count 0
            for {set row 0} {$row < $rows} {incr row} {
                foreach column [lsearch -all [lindex $grid $row] $device] {
                    lassign [cap_mim $units $row $column $params] x1 y1 x2 y2
                    incr sum_x [expr {$x1 + $x2}]
                    incr sum_y [expr {$y1 + $y2}]
                    incr count
                }
            }
            dict set result $device [list \
                [expr {($sum_x / 2.0 / $count) - ($ex1 + $ex2) / 2.0}] \
                [expr {($sum_y / 2.0 / $count) - ($ey1 + $ey2) / 2.0}]]
        }
        return $result
    }

    proc union_rect {first second} {
        lassign $first ax1 ay1 ax2 ay2
        lassign $second bx1 by1 bx2 by2
        return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
            [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
    }

    # Left and right TopVia1 columns of the row end ties
    proc cap_tie_columns {units grid params} {
        lassign [cap_extent $units $grid $params] x1 y1 x2 y2
        set inner [cap_rule tie_inner]
        return [list [expr {$x1 - $inner - [cap_rule tie_via]}] [expr {$x2 + $inner}]]
    }

    # A dummy at a row end reaches out past the row end to TopVia1 on the
    # shared Metal5, which ties it to BOT
    proc draw_side_tie {units grid params row column} {
        lassign [cap_tie_columns $units $grid $params] left right
        set columns [llength [lindex $grid 0]]
        set edge [cap_rule tie_metal6]
        set via [cap_rule tie_via]
        lassign [cap_plate $units $row $column $params] px1 py1 px2 py2
        set vy1 [expr {$py1 + $edge}]
        set vy2 [expr {$py2 - $edge}]
        if {$column < $columns / 2} {
            paint_nm metal6 [expr {$left - $edge}] $py1 $px2 $py2
            paint_nm via5 $left $vy1 [expr {$left + $via}] $vy2
        } else {
            paint_nm metal6 $px1 $py1 [expr {$right + $via + $edge}] $py2
            paint_nm via5 $right $vy1 [expr {$right + $via}] $vy2
        }
    }

    # One device: a single top plate over every unit, a tie at each end of
    # every row and one bottom plate wide enough to land every tie
    proc draw_cap_single {units grid params} {
        set row 0
        foreach tags $grid {
            set column 0
            foreach tag $tags {
                if {$tag eq "D"} {
                    draw_side_tie $units $grid $params $row $column
                }
                incr column
            }
            incr row
        }

        lassign [cap_extent $units $grid $params] x1 y1 x2 y2
        lassign [cap_tie_columns $units $grid $params] left right
        set edge [cap_rule tie_metal5]
        set ring [cap_rule bottom_ring]
        set bottom [list [expr {$left - $edge}] [expr {$y1 - $ring}] \
            [expr {$right + [cap_rule tie_via] + $edge}] [expr {$y2 + $ring}]]
        paint_nm metal5 {*}$bottom

        set first [lsearch [lindex $grid 0] T]
        set last [lindex [lsearch -all [lindex $grid 0] T] end]
        set low [cap_plate $units 0 $first $params]
        set high [cap_plate $units [expr {[llength $grid] - 1}] $last $params]
        set plate [list [lindex $low 0] [lindex $low 1] [lindex $high 2] [lindex $high 3]]
        paint_nm metal6 {*}$plate

        set labels [dict create TOP $plate]
        set outer $bottom
        dict for {port rect} $labels {
            set outer [union_rect $outer $rect]
        }
        lassign $outer ox1 oy1 ox2 oy2
        set reach [cap_rule tie_metal6]
        set outer [list [expr {$ox1 - $reach}] $oy1 [expr {$ox2 + $reach}] $oy2]
        return [dict create bottom $bottom labels $labels outer $outer]
    }

    # Heights in nm above the lower core row's MIMs in the wiring channel:
    # the TopVia1 down to a Metal5 crossing, the end of a crossing lane,
    # the TOPA bus, the TOPB bus and the whole channel, which is the same
    # seen from the upper core row
    proc cap_channel {} {
        set width [cap_rule metal6_width]
        set space [cap_rule metal6_space]
        set island [expr {[cap_rule bottom_ring] + [cap_rule metal5_space]}]
        set via [list [expr {$island + [cap_rule tie_metal5]}] \
            [expr {$island + [cap_rule tie_metal5] + [cap_rule tie_via]}]]
        set lane_end [expr {[lindex $via 1] + [cap_rule tie_metal6]}]
        set near [list [expr {$lane_end + $space}] [expr {$lane_end + $space + $width}]]
        set far [list [expr {[lindex $near 1] + [cap_rule bus_space]}] \
            [expr {[lindex $near 1] + [cap_rule bus_space] + $width}]]
        return [dict create island $island via $via lane_end $lane_end near $near far $far \
            height [expr {[lindex $far 1] + $lane_end + $space}]]
    }

    # Two devices. The core rows stand apart by a wiring channel, in which
    # the TOPA bus runs next to the lower row and the TOPB bus next to the
    # upper row, TOPA leaving west and TOPB east. A lower unit's lane leaves
    # its plate upwards on the west edge of the column, an upper unit's
    # downwards on the east edge. A TOPB lane of the lower row and a TOPA
    # lane of the upper row cross the other bus on Metal5, so half the
    # units of each device cross once. The channel holds no Metal5 but the
    # crossings and a link at each end, which joins the two bottom plates.
    proc draw_cap_quad {units grid params} {
        set dummies [dict get $params dummies]
        set rows [llength $grid]
        set columns [llength [lindex $grid 0]]
        lassign [cap_extent $units $grid $params] ex1 ey1 ex2 ey2
        lassign [cap_tie_columns $units $grid $params] left right
        set width [cap_rule metal6_width]
        set metal6 [cap_rule tie_metal6]
        set metal5 [cap_rule tie_metal5]
        set via [cap_rule tie_via]
        set inner [cap_rule tie_inner]
        set ring [cap_rule bottom_ring]
        set reach [expr {$inner + $via + $metal6}]

        # Row end ties of the core rows
        foreach row [list $dummies [expr {$dummies + 1}]] {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $grid $row $column] eq "D"} {
                    draw_side_tie $units $grid $params $row $column
                }
            }
        }

        # Ring rows reach out below and above the array to TopVia1
        for {set column 0} {$column < $columns} {incr column} {
            lassign [cap_plate $units [expr {$dummies - 1}] $column $params] px1 py1 px2 py2
            paint_nm metal6 $px1 [expr {$ey1 - $reach}] $px2 $py2
            paint_nm via5 [expr {$px1 + $metal6}] [expr {$ey1 - $inner - $via}] \
                [expr {$px2 - $metal6}] [expr {$ey1 - $inner}]
            lassign [cap_plate $units [expr {$rows - $dummies}] $column $params] px1 py1 px2 py2
            paint_nm metal6 $px1 $py1 $px2 [expr {$ey2 + $reach}]
            paint_nm via5 [expr {$px1 + $metal6}] [expr {$ey2 + $inner}] \
                [expr {$px2 - $metal6}] [expr {$ey2 + $inner + $via}]
        }

        # Bottom plates of the two halves and their links across the channel
        set base [lindex [cap_mim $units $dummies 0 $params] 3]
        set channel [cap_channel]
        set top [expr {$base + [dict get $channel height]}]
        set west [expr {$left - $metal5}]
        set east [expr {$right + $via + $metal5}]
        set outside [expr {$inner + $via + $metal5}]
        set bottom [list $west [expr {$ey1 - $outside}] $east [expr {$base + $ring}]]
        paint_nm metal5 {*}$bottom
        paint_nm metal5 $west [expr {$top - $ring}] $east [expr {$ey2 + $outside}]
        foreach x [list $west [expr {$right - $metal5}]] {
            paint_nm metal5 $x [expr {$base + $ring}] [expr {$x + $via + 2 * $metal5}] [expr {$top - $ring}]
        }

        # Buses
        set core_x1 [lindex [cap_plate $units $dummies $dummies $params] 0]
        set core_x2 [lindex [cap_plate $units $dummies [expr {$columns - $dummies - 1}] $params] 2]
        lassign [dict get $channel near] a1 a2
        lassign [dict get $channel far] b1 b2
        set bus_a [list [expr {$ex1 - $reach}] [expr {$base + $a1}] $core_x2 [expr {$base + $a2}]]
        set bus_b [list $core_x1 [expr {$base + $b1}] [expr {$ex2 + $reach}] [expr {$base + $b2}]]
        paint_nm metal6 {*}$bus_a
        paint_nm metal6 {*}$bus_b

        # Core plates and their lanes
        lassign [dict get $channel via] v1 v2
        set lane_end [dict get $channel lane_end]
        set island [dict get $channel island]
        for {set column $dummies} {$column < $columns - $dummies} {incr column} {
            set lower [lindex $grid $dummies $column]
            lassign [cap_plate $units $dummies $column $params] px1 py1 px2 py2
            paint_nm metal6 $px1 $py1 $px2 $py2
            set lane [list $px1 [expr {$px1 + $width}]]
            if {$lower eq "A"} {
                paint_nm metal6 [lindex $lane 0] $py1 [lindex $lane 1] [expr {$base + $a1}]
            } else {
                paint_nm metal6 [lindex $lane 0] $py1 [lindex $lane 1] [expr {$base + $lane_end}]
                draw_crossing $lane [expr {$base + $v1}] [expr {$base + $v2}] \
                    [expr {$base + $b1 + $metal6}] [expr {$base + $island}] \
                    [expr {$base + $b1 + $metal6 + $via + $metal5}]
            }

            set upper [lindex $grid [expr {$dummies + 1}] $column]
            lassign [cap_plate $units [expr {$dummies + 1}] $column $params] px1 py1 px2 py2
            paint_nm metal6 $px1 $py1 $px2 $py2
            set lane [list [expr {$px2 - $width}] $px2]
            if {$upper eq "B"} {
                paint_nm metal6 [lindex $lane 0] [expr {$base + $b2}] [lindex $lane 1] $py2
            } else {
                paint_nm metal6 [lindex $lane 0] [expr {$top - $lane_end}] [lindex $lane 1] $py2
                draw_crossing $lane [expr {$top - $v2}] [expr {$top - $v1}] \
                    [expr {$base + $a2 - $metal6 - $via}] \
                    [expr {$base + $a2 - $metal6 - $via - $metal5}] [expr {$top - $island}]
            }
        }

        set labels [dict create TOPA $bus_a TOPB $bus_b]
        set outer [list [expr {$ex1 - $reach}] [expr {$ey1 - $reach}] \
            [expr {$ex2 + $reach}] [expr {$ey2 + $reach}]]
        return [dict create bottom $bottom labels $labels outer $outer]
    }

    # A lane that stops short of the other device's bus drops through
    # TopVia1 at its end to a Metal5 run, which passes under that bus and
    # comes up again inside the device's own bus
    proc draw_crossing {lane end_y1 end_y2 bus_y1 run_y1 run_y2} {
        lassign $lane x1 x2
        set metal6 [cap_rule tie_metal6]
        set metal5 [cap_rule tie_metal5]
        set vx1 [expr {$x1 + $metal6}]
        set vx2 [expr {$x2 - $metal6}]
        paint_nm via5 $vx1 $end_y1 $vx2 $end_y2
        paint_nm via5 $vx1 $bus_y1 $vx2 [expr {$bus_y1 + [cap_rule tie_via]}]
        paint_nm metal5 [expr {$vx1 - $metal5}] $run_y1 [expr {$vx2 + $metal5}] $run_y2
    }

    proc draw_cap_array {params} {
        set top [cellname list self]
        set grid [cap_grid $params]
        set units [draw_units $params $grid ${top}_units]
        set folder [file normalize [file dirname [mag_path $top]]]

        if {[llength [cap_devices $params]] == 1} {
            set drawn [draw_cap_single $units $grid $params]
        } else {
            set drawn [draw_cap_quad $units $grid $params]
        }

        # BOT is labelled on the Metal5 rim below the first row
        set labels [dict get $drawn labels]
        lassign [dict get $drawn bottom] bx1 by1 bx2 by2
        lassign [dict get $units origin] x0 y0
        dict set labels BOT [list $x0 $by1 [expr {$x0 + [cap_rule tie_via]}] $y0]

        set index 1
        foreach port [port_list cap_array $params] {
            set layer [expr {$port eq "BOT" ? "metal5" : "metal6"}]
            port_nm $port $layer $index {*}[dict get $labels $port]
            incr index
        }

        foreach cell [dict get $units cells] {
            save_generated $cell $folder
        }
        return [dict get $drawn outer]
    }
}
