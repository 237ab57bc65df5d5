# ==============================================================================
# npn.tcl   npn13G2 pair from the kit's PCell
# ==============================================================================

namespace eval tagcells {

    # --------------------------------------------------------------------------
    # Kit PCell facts (nm, origin at the first emitter)
    # --------------------------------------------------------------------------

    # Read from the SG13_dev npn13G2 PCell for Nx 1 to 10. Every further emitter
    # widens the cell to the right by step. The substrate ring of Activ and
    # pSD has no contacts, so the library contacts it. The collector strip
    # of Nx 1 is narrower in y than that of Nx 2 and more.
    variable npn {
        step         1850
        pitch_x      5800
        pitch_y      6210
        ring_x       2900
        ring_y       2880
        ring_half    250
        outer_left   3350
        outer_bottom 3330
        outer_right  3350
        outer_top    3780
        c_strip_1    {-925 1010 925 1250}
        c_strip      {-925 1020 925 1460}
        b_strip      {-975 -1260 975 -1020}
        e_pad        {-925 -785 925 770}
    }

    # Library wiring (nm, from the unit origin)
    variable npn_wiring {
        ring_m1      130
        ring_cont    80
        via          100
        riser        150
        c_bus        {1 {1750 2050} 2 {2350 2650}}
        b_bus        {1 {-1850 -1550} 2 {-2450 -2150}}
        e_stub       {-3030 -450 -2150 450}
        e_m2         {-2450 -785 -900 770}
        e_vias       {-2300 -250 -2300 250}
        tie_reach    -3030
        tie_overlap  25
        strap_offset 700
        strap_half   200
        bus_gap      500
    }

    proc npn_fact {name} {
        variable npn
        return [dict get $npn $name]
    }

    proc npn_rule {name} {
        variable npn_wiring
        return [dict get $npn_wiring $name]
    }

    proc npn_cell {fingers} {
        return npn13G2_nx$fingers
    }

    # --------------------------------------------------------------------------
    # Parameters
    # --------------------------------------------------------------------------

    # Side of the square common-centroid array, or 0 when multiplier + 1 is
    # no odd square
    proc npn_side {multiplier} {
        set side [expr {int(round(sqrt($multiplier + 1)))}]
        if {$side * $side != $multiplier + 1 || $side % 2 == 0 || $side < 3} {
            return 0
        }
        return $side
    }

    proc validate_npn_pair {params facts} {
        variable patterns
        set nxmax [dict get $facts nxmax]
        set fingers [count fingers [dict get $params fingers] 1]
        if {$fingers > $nxmax} {
            fail fingers "'$fingers' must be 1 to $nxmax (emitters Nx of one npn13G2)"
        }
        set multiplier [count multiplier [dict get $params multiplier] 1]
        set dummies    [count dummies [dict get $params dummies] 1]
        set pattern    [choice pattern [dict get $params pattern] $patterns]
        if {$pattern eq "common_centroid" && [npn_side $multiplier] == 0} {
            fail pattern "common_centroid needs multiplier + 1 to be an odd square (8, 24, 48, ...) so that A sits in the centre of a square array, got multiplier $multiplier"
        }
        dict set params fingers $fingers
        dict set params multiplier $multiplier
        dict set params dummies $dummies
        return $params
    }

    # --------------------------------------------------------------------------
    # Unit grid
    # --------------------------------------------------------------------------

    # Rows from the bottom up, each a list of unit tags left to right: A, B
    # or D for a dummy with every terminal on E. A square array sits inside
    # a ring of dummies as wide as a row end, so that every unit of either
    # device has units on all four sides.
    proc npn_grid {params} {
        set multiplier [dict get $params multiplier]
        set dummies [dict get $params dummies]
        set ends [lrepeat $dummies D]
        if {[dict get $params pattern] eq "common_centroid"} {
            set side [npn_side $multiplier]
            set middle [expr {$side / 2}]
            set width [expr {$side + 2 * $dummies}]
            set rows [lrepeat $dummies [lrepeat $width D]]
            for {set row 0} {$row < $side} {incr row} {
                set units [lrepeat $side B]
                if {$row == $middle} {
                    lset units $middle A
                }
                lappend rows [concat $ends $units $ends]
            }
            return [concat $rows [lrepeat $dummies [lrepeat $width D]]]
        }
        set left [expr {$multiplier / 2}]
        set units [concat [lrepeat $left B] A [lrepeat [expr {$multiplier - $left}] B]]
        return [list [concat $ends $units $ends]]
    }

    proc npn_pitch_x {fingers} {
        return [expr {[npn_fact pitch_x] + ($fingers - 1) * [npn_fact step]}]
    }

    # Offset of each device's unit centroid from the array centre, in nm
    proc npn_centroids {params} {
        set grid [npn_grid $params]
        set px [npn_pitch_x [dict get $params fingers]]
        set py [npn_fact pitch_y]
        set columns [llength [lindex $grid 0]]
        set xc [expr {($columns - 1) * $px / 2.0}]
        set yc [expr {([llength $grid] - 1) * $py / 2.0}]
        set result {}
        foreach device {A B} {
            set sx 0.0
            set sy 0.0
            set n 0
            set row 0
            foreach units $grid {
                set column 0
                foreach tag $units {
                    if {$tag eq $device} {
                        set sx [expr {$sx + $column * $px}]
                        set sy [expr {$sy + $row * $py}]
                        incr n
                    }
                    incr column
                }
                incr row
            }
            dict set result $device [list [expr {$sx / $n - $xc}] [expr {$sy / $n - $yc}]]
        }
        return $result
    }

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    # The substrate terminal bn goes to E, because the emitter carries the
    # substrate ring and the cell has no substrate port of its own.
    proc npn_lines {params} {
        set model [dict get $params device]
        set nx "Nx=[dict get $params fingers]"
        set lines [list "XQA CA BA E E $model $nx"]
        for {set k 1} {$k <= [dict get $params multiplier]} {incr k} {
            lappend lines "XQB$k CB BB E E $model $nx"
        }
        set dummies 0
        foreach units [npn_grid $params] {
            incr dummies [llength [lsearch -all -exact $units D]]
        }
        for {set k 1} {$k <= $dummies} {incr k} {
            lappend lines "XQD$k E E E E $model $nx"
        }
        return $lines
    }

    # --------------------------------------------------------------------------
    # Kit cells in Magic
    # --------------------------------------------------------------------------

    # Reads the PCell GDS once, read-only, so that Magic writes the kit's
    # own shapes back unchanged rather than regenerating them. The path is
    # made absolute because each cell's .mag keeps it.
    proc npn_kit_load {} {
        variable build_dir
        variable devices
        if {[lsearch -exact [cellname list allcells] [npn_cell 1]] >= 0} {
            return
        }
        set path [file normalize [file join $build_dir kit npn13G2.gds]]
        if {![file isfile $path]} {
            error "tagcells: no npn13G2 PCell GDS $path (cells/kit_npn.py writes it)"
        }
        set readonly [gds readonly]
        gds readonly true
        set failed [catch {gds read $path} message options]
        gds readonly $readonly
        if {$failed} {
            return -options $options $message
        }
        for {set nx 1} {$nx <= [dict get $devices npn13G2 nxmax]} {incr nx} {
            if {[lsearch -exact [cellname list allcells] [npn_cell $nx]] < 0} {
                error "tagcells: $path holds no cell [npn_cell $nx]"
            }
        }
    }

    proc npn_place {fingers name x y} {
        box_nm $x $y $x $y
        getcell [npn_cell $fingers] child 0 0 parent [nm_to_um $x] [nm_to_um $y]
        identify $name
        select clear
    }

    proc move_rect {rect dx dy} {
        lassign $rect x1 y1 x2 y2
        return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }

    # Strips and pad of one unit at its origin
    proc npn_strips {fingers} {
        set widen [expr {($fingers - 1) * [npn_fact step]}]
        set result {}
        foreach {name key} [list C [expr {$fingers == 1 ? "c_strip_1" : "c_strip"}] B b_strip E e_pad] {
            lassign [npn_fact $key] x1 y1 x2 y2
            dict set result $name [list $x1 $y1 [expr {$x2 + $widen}] $y2]
        }
        return $result
    }

    proc centre_y {rect} {
        return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
    }

    proc via_nm {type x y} {
        set half [npn_rule via]
        paint_nm $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # --------------------------------------------------------------------------
    # Bus plan
    # --------------------------------------------------------------------------

    # Buses of every row that holds units, as a dict of row and {reach R
    # buses {NET {level x1 x2} ...}}, x in nm from the first unit's origin.
    # Every riser of a row runs to the bus level R, so all units of a row
    # have risers of one length. A single row whose A and B units do not
    # interleave puts both devices' buses on the inner level, each over its
    # own units only. Any other row takes A on the inner level and B on the
    # outer one, both across the whole row, so every riser crosses exactly
    # one bus of the other device on its way out. An array of several rows
    # draws all four buses in each row for the same reason.
    proc npn_plan {params} {
        set grid [npn_grid $params]
        set px [npn_pitch_x [dict get $params fingers]]
        set ring [npn_fact ring_x]
        set half_gap [expr {[npn_rule bus_gap] / 2}]
        set columns [llength [lindex $grid 0]]
        set full [list [expr {-$ring}] [expr {$columns * $px - $ring}]]

        set plan [dict create]
        set row 0
        foreach units $grid {
            set a [lsearch -all -exact $units A]
            set b [lsearch -all -exact $units B]
            if {[llength $a] + [llength $b] == 0} {
                incr row
                continue
            }
            set split 0
            if {[llength $grid] == 1 && [llength $a] && [llength $b]} {
                set split [expr {[lindex $a end] < [lindex $b 0] || [lindex $b end] < [lindex $a 0]}]
            }
            set buses [dict create]
            foreach device {A B} columns_of [list $a $b] level {1 2} {
                if {$split} {
                    set x1 [expr {[lindex $columns_of 0] * $px - $ring}]
                    set x2 [expr {([lindex $columns_of end] + 1) * $px - $ring}]
                    set other [expr {$device eq "A" ? $b : $a}]
                    if {[lindex $columns_of 0] - 1 in $other} {
                        incr x1 $half_gap
                    }
                    if {[lindex $columns_of end] + 1 in $other} {
                        incr x2 -$half_gap
                    }
                    set span [list 1 $x1 $x2]
                } else {
                    set span [list $level {*}$full]
                }
                dict set buses C$device $span
                dict set buses B$device $span
            }
            dict set plan $row [dict create reach [expr {$split ? 1 : 2}] buses $buses]
            incr row
        }
        return $plan
    }

    # Mirror image of a unit rectangle about the unit's own centre line
    proc npn_mirror {rect fingers} {
        set widen [expr {($fingers - 1) * [npn_fact step]}]
        lassign $rect x1 y1 x2 y2
        return [list [expr {$widen - $x2}] $y1 [expr {$widen - $x1}] $y2]
    }

    # --------------------------------------------------------------------------
    # Pair layout
    # --------------------------------------------------------------------------

    # Units sit at a pitch where neighbouring substrate rings coincide, so
    # the ring lines form one grid that is contacted and tied to E. C of
    # every unit rises on Metal2 to a Metal3 bus above it and B drops to one
    # below, as npn_plan sets them out. Units right of the array's centre
    # line take their emitter and dummy ties to the ring on their right, so
    # that a 1:1 row is its own mirror image with A and B exchanged. Rows
    # are joined on Metal4 over the end dummies.
    proc draw_npn_pair {params} {
        npn_kit_load
        set fingers [dict get $params fingers]
        set grid [npn_grid $params]
        set plan [npn_plan $params]
        set rows [llength $grid]
        set columns [llength [lindex $grid 0]]
        set px [npn_pitch_x $fingers]
        set py [npn_fact pitch_y]
        set widen [expr {($fingers - 1) * [npn_fact step]}]
        set middle [expr {$widen / 2}]
        set strips [npn_strips $fingers]

        # Units
        set count {A 0 B 0 D 0}
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set tag [lindex $grid $row $column]
                dict incr count $tag
                set name Q$tag[expr {$tag eq "A" ? "" : [dict get $count $tag]}]
                npn_place $fingers $name [expr {$column * $px}] [expr {$row * $py}]
            }
        }

        # The kit cell's .mag goes beside the pair's, so the pair can be
        # loaded again from its .mag alone
        set cell [npn_cell $fingers]
        set folder [file normalize [file dirname [mag_path $cell]]]
        file mkdir $folder
        cellname filepath $cell $folder
        writeall force $cell

        # Ring grid on the coinciding substrate rings
        set left   [expr {-[npn_fact ring_x]}]
        set right  [expr {$columns * $px - [npn_fact ring_x]}]
        set bottom [expr {-[npn_fact ring_y]}]
        set top    [expr {$rows * $py - [npn_fact ring_y]}]
        set lines {}
        for {set column 0} {$column <= $columns} {incr column} {
            set x [expr {$left + $column * $px}]
            lappend lines [list $x $bottom $x $top]
        }
        for {set row 0} {$row <= $rows} {incr row} {
            set y [expr {$bottom + $row * $py}]
            lappend lines [list $left $y $right $y]
        }
        foreach line $lines {
            paint_nm ptap {*}[grow_line $line [npn_fact ring_half]]
        }
        foreach line $lines {
            paint_nm metal1 {*}[grow_line $line [npn_rule ring_m1]]
        }

        # Unit wiring on Metal1 and Metal2
        set vias {}
        set reach [npn_rule tie_reach]
        set overlap [npn_rule tie_overlap]
        set half [npn_rule riser]
        set via [npn_rule via]
        for {set row 0} {$row < $rows} {incr row} {
            set y0 [expr {$row * $py}]
            for {set column 0} {$column < $columns} {incr column} {
                set x0 [expr {$column * $px}]
                set tag [lindex $grid $row $column]
                set mirrored [expr {2 * $column > $columns - 1}]

                # Emitter to the nearer ring line
                set e_stub [npn_rule e_stub]
                set e_m2 [npn_rule e_m2]
                set e_vias [npn_rule e_vias]
                if {$mirrored} {
                    set e_stub [npn_mirror $e_stub $fingers]
                    set e_m2 [npn_mirror $e_m2 $fingers]
                    set e_vias [concat {*}[lmap {x y} $e_vias {list [expr {$widen - $x}] $y}]]
                }
                paint_nm metal1 {*}[move_rect $e_stub $x0 $y0]
                paint_nm metal2 {*}[move_rect $e_m2 $x0 $y0]
                foreach {x y} $e_vias {
                    lappend vias [list via1 [expr {$x0 + $x}] [expr {$y0 + $y}]]
                }

                if {$tag eq "D"} {
                    foreach net {C B} {
                        lassign [dict get $strips $net] x1 y1 x2 y2
                        set tie [list $reach $y1 [expr {$x1 + $overlap}] $y2]
                        if {$mirrored} {
                            set tie [npn_mirror $tie $fingers]
                        }
                        paint_nm metal1 {*}[move_rect $tie $x0 $y0]
                    }
                    continue
                }

                # Collector up and base down to the row's outermost bus
                # level, each with a via only at its own net's bus
                set level [dict get $plan $row reach]
                set own [lindex [dict get $plan $row buses C$tag] 0]
                set xm [expr {$x0 + $middle}]
                set cy [expr {$y0 + [centre_y [dict get $strips C]]}]
                set by [expr {$y0 + [centre_y [dict get $strips B]]}]
                set c_top [lindex [dict get [npn_rule c_bus] $level] 1]
                set b_bottom [lindex [dict get [npn_rule b_bus] $level] 0]
                lassign [dict get [npn_rule c_bus] $own] c1 c2
                lassign [dict get [npn_rule b_bus] $own] b1 b2
                paint_nm metal2 [expr {$xm - $half}] [expr {$cy - $via}] [expr {$xm + $half}] [expr {$y0 + $c_top}]
                paint_nm metal2 [expr {$xm - $half}] [expr {$y0 + $b_bottom}] [expr {$xm + $half}] [expr {$by + $via}]
                lappend vias [list via1 $xm $cy] [list via1 $xm $by] \
                    [list via2 $xm [expr {$y0 + ($c1 + $c2) / 2}]] \
                    [list via2 $xm [expr {$y0 + ($b1 + $b2) / 2}]]
            }
        }

        # Contacts after the Metal1, so they are not painted over
        foreach line $lines {
            paint_nm ptapc {*}[grow_line $line [npn_rule ring_cont]]
        }

        # Buses by row
        set buses [dict create]
        dict for {row entry} $plan {
            set y0 [expr {$row * $py}]
            dict for {net span} [dict get $entry buses] {
                lassign $span level x1 x2
                set track [dict get [npn_rule [expr {[string index $net 0] eq "C" ? "c_bus" : "b_bus"}]] $level]
                set rect [list $x1 [expr {$y0 + [lindex $track 0]}] $x2 [expr {$y0 + [lindex $track 1]}]]
                paint_nm metal3 {*}$rect
                dict set buses $net $row $rect
            }
        }

        # Rows joined on Metal4 over the end dummies, collectors on the left
        # and bases on the right
        set offset [npn_rule strap_offset]
        set half [npn_rule strap_half]
        dict for {net places} $buses {
            if {[dict size $places] < 2} {
                continue
            }
            set column [expr {[string index $net 0] eq "C" ? 0 : $columns - 1}]
            set side [expr {[string index $net 1] eq "A" ? -1 : 1}]
            set x [expr {$column * $px + $middle + $side * $offset}]
            set ys {}
            dict for {row rect} $places {
                lappend ys [lindex $rect 1] [lindex $rect 3]
                lappend vias [list via3 $x [centre_y $rect]]
            }
            paint_nm metal4 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] \
                [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
        }

        # Vias last, so no later metal paint can replace them
        foreach entry $vias {
            via_nm {*}$entry
        }

        # Ports in subcircuit order, each on the lowest bus of its net
        set index 1
        foreach port [port_list npn_pair $params] {
            if {$port eq "E"} {
                port_nm E metal1 $index {*}[grow_line [list $left $bottom $right $bottom] [npn_rule ring_m1]]
            } else {
                set places [dict get $buses $port]
                set first [lindex [lsort -integer [dict keys $places]] 0]
                port_nm $port metal3 $index {*}[dict get $places $first]
            }
            incr index
        }

        return [list [expr {-[npn_fact outer_left]}] [expr {-[npn_fact outer_bottom]}] \
            [expr {($columns - 1) * $px + $widen + [npn_fact outer_right]}] \
            [expr {($rows - 1) * $py + [npn_fact outer_top]}]]
    }

    # Rectangle around a horizontal or vertical centre line
    proc grow_line {line half} {
        lassign $line x1 y1 x2 y2
        return [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]]
    }
}
