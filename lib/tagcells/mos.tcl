# ==============================================================================
# mos.tcl   MOS finger rows, pair, mirror and stacked switch
# ==============================================================================

namespace eval tagcells {

    # --------------------------------------------------------------------------
    # Row rules (nm)
    # --------------------------------------------------------------------------

    # Strip is the source or drain diffusion between two gates: one contact
    # column (Cnt.a 160) with Cnt.f 110 to poly on each side.
    variable row {
        strip        380
        contact      160
        cont_enclose 70
        m1_strip     290
        m1_inset     40
        m1_space     180
        via          200
        m2_width     210
        poly_ext     180
        head         300
        head_gap     70
        pc_gap       140
        pc_m1_ext    50
        gate_bus     260
        gate_bus_min 350
        bus_width    300
        bus_space    210
        bus_gap      600
        ring_margin  700
        tap_width    400
        tap_m1       260
        well_margin  620
    }

    proc rule {name} {
        variable row
        return [dict get $row $name]
    }

    # --------------------------------------------------------------------------
    # Row plans
    # --------------------------------------------------------------------------

    # A plan lists the gates left to right by device tag (A and B, a series
    # index, or D for a dummy) and the strips around them by net, one strip
    # more than there are gates.

    # Two-finger units S g D g S, so every source strip is shared
    proc unit_row {units} {
        set gates {}
        set strips {S}
        foreach unit $units {
            lappend gates $unit $unit
            lappend strips D$unit S
        }
        return [dict create gates $gates strips $strips]
    }

    # Dummy strips beyond an end strip take that strip's net, so every dummy
    # is shorted on one net. A dummy from a drain at the row end to the
    # source would be an off device across the whole cell.
    proc add_dummies {plan dummies} {
        set gates [dict get $plan gates]
        set strips [dict get $plan strips]
        set left [lindex $strips 0]
        set right [lindex $strips end]
        for {set k 0} {$k < $dummies} {incr k} {
            set gates [linsert $gates 0 D]
            set strips [linsert $strips 0 $left]
            lappend gates D
            lappend strips $right
        }
        return [dict create gates $gates strips $strips]
    }

    # A device's drain strip always sits between two of its own gates, or at
    # a row end for an odd gate count.
    proc pair_plan {params} {
        set count [expr {[dict get $params fingers] * [dict get $params multiplier]}]
        if {$count % 2 == 0} {
            set half [expr {$count / 2}]
            set units {}
            if {[dict get $params pattern] eq "common_centroid"} {
                for {set k 0} {$k < $half / 2} {incr k} {
                    lappend units A B B A
                }
            } else {
                for {set k 0} {$k < $half} {incr k} {
                    lappend units A B
                }
            }
            set plan [unit_row $units]
        } else {
            set gates {A}
            set strips {DA S}
            for {set k 0} {$k < $count - 1} {incr k} {
                set unit [expr {$k % 2 == 0 ? "B" : "A"}]
                lappend gates $unit $unit
                lappend strips D$unit S
            }
            lappend gates B
            lappend strips DB
            set plan [dict create gates $gates strips $strips]
        }
        return [add_dummies $plan [dict get $params dummies]]
    }

    # Places count A units evenly over length places, the rest B
    proc spread {count length} {
        set units [lrepeat $length B]
        for {set k 0} {$k < $count} {incr k} {
            lset units [expr {int(($k + 0.5) * $length / double($count))}] A
        }
        return $units
    }

    # Common centroid is a palindrome of units, which needs at most one
    # device with an odd unit count; that device takes the middle unit.
    proc mirror_units {params} {
        lassign [dict get $params fingers] reference output
        set multiplier [dict get $params multiplier]
        set ua [expr {$reference * $multiplier / 2}]
        set ub [expr {$output * $multiplier / 2}]
        if {[dict get $params pattern] ne "common_centroid"} {
            return [spread $ua [expr {$ua + $ub}]]
        }
        set ha [expr {$ua / 2}]
        set hb [expr {$ub / 2}]
        set half [spread $ha [expr {$ha + $hb}]]
        set middle {}
        if {$ua % 2} {
            set middle A
        } elseif {$ub % 2} {
            set middle B
        }
        return [concat $half $middle [lreverse $half]]
    }

    proc mirror_plan {params} {
        return [add_dummies [unit_row [mirror_units $params]] [dict get $params dummies]]
    }

    # One finger of every series device per unit, each unit the mirror image
    # of the one before so that neighbours share a strip. The row starts at
    # the source.
    proc stack_plan {params} {
        set series [dict get $params series]
        set units [expr {[dict get $params fingers] * [dict get $params multiplier]}]
        set forward_gates {}
        set forward_strips {D}
        for {set k 1} {$k <= $series} {incr k} {
            lappend forward_gates $k
            lappend forward_strips [expr {$k < $series ? "X$k" : "S"}]
        }
        set reverse_strips [lreverse $forward_strips]

        set gates {}
        set strips {S}
        for {set unit 0} {$unit < $units} {incr unit} {
            if {$unit % 2 == 0} {
                lappend gates {*}[lreverse $forward_gates]
                lappend strips {*}[lrange $reverse_strips 1 end]
            } else {
                lappend gates {*}$forward_gates
                lappend strips {*}[lrange $forward_strips 1 end]
            }
        }
        return [add_dummies [dict create gates $gates strips $strips] [dict get $params dummies]]
    }

    proc row_plan {params {kind pair}} {
        return [${kind}_plan $params]
    }

    # Net of a plan strip in the cell's subcircuit
    proc strip_net {kind net} {
        if {$kind eq "mirror"} {
            return [string map {DA DIN DB DOUT} $net]
        }
        return $net
    }

    # Centroid offset of each device's gates from the row centre, in nm
    proc centroid_offsets {params {kind pair}} {
        set plan [row_plan $params $kind]
        set pitch [expr {[rule strip] + [nm [dict get $params L]]}]
        set gates [dict get $plan gates]
        set centre [expr {([llength $gates] - 1) * $pitch / 2.0}]
        set result {}
        foreach device {A B} {
            set sum 0.0
            set n 0
            set index 0
            foreach gate $gates {
                if {$gate eq $device} {
                    set sum [expr {$sum + $index * $pitch}]
                    incr n
                }
                incr index
            }
            dict set result $device [expr {$sum / $n - $centre}]
        }
        return $result
    }

    # --------------------------------------------------------------------------
    # Row extent
    # --------------------------------------------------------------------------

    # Bus levels used on each side; dummy lines take level 1 on both
    proc row_levels {wiring} {
        set levels {top 1 bottom 1}
        dict for {tag entry} [dict get $wiring gates] {
            lassign $entry net side level
            dict set levels $side [expr {max([dict get $levels $side], $level)}]
        }
        return $levels
    }

    # Strip buses outside the outermost gate bus of their side, by net
    proc strip_bus_rects {W width levels wiring} {
        set strip_buses {}
        dict for {net places} [dict get $wiring buses] {
            foreach {side position} $places {
                set outer [expr {[gate_bus_low $W [dict get $levels $side]] + [rule gate_bus]}]
                set y1 [expr {$outer + [rule bus_gap] + $position * ([rule bus_width] + [rule bus_space])}]
                dict lappend strip_buses $net [on_side $side $W [list 0 $y1 $width [expr {$y1 + [rule bus_width]}]]]
            }
        }
        return $strip_buses
    }

    # Content box over buses and heads
    proc content_box {W width levels strip_buses} {
        set top [expr {[gate_bus_low $W [dict get $levels top]] + [rule gate_bus]}]
        set bottom [expr {$W - [gate_bus_low $W [dict get $levels bottom]] - [rule gate_bus]}]
        dict for {net rects} $strip_buses {
            foreach rect $rects {
                set top [expr {max($top, [lindex $rect 3])}]
                set bottom [expr {min($bottom, [lindex $rect 1])}]
            }
        }
        return [list 0 $bottom $width $top]
    }

    # Diffusion and content box of a row, from the dict alone
    proc row_extent {kind params} {
        set W [nm [dict get $params W]]
        set pitch [expr {[rule strip] + [nm [dict get $params L]]}]
        set width [expr {[llength [dict get [row_plan $params $kind] gates]] * $pitch + [rule strip]}]
        set wiring [wiring_$kind $params]
        set levels [row_levels $wiring]
        set box [content_box $W $width $levels [strip_bus_rects $W $width $levels $wiring]]
        return [dict create diffusion [list 0 0 $width $W] box $box]
    }

    # Largest distance from any point of the row's diffusion to the tie.
    # Inside the ring, the nearest tap is straight across to the nearest
    # side, so the distance splits into its x and y parts. Tap rows alone
    # leave only the y part.
    proc tie_distance {kind params} {
        set extent [row_extent $kind $params]
        lassign [dict get $extent diffusion] dx1 dy1 dx2 dy2
        set margin [rule ring_margin]
        lassign [dict get $extent box] bx1 by1 bx2 by2
        set reach {}
        foreach {low high inner_low inner_high} [list $dy1 $dy2 [expr {$by1 - $margin}] [expr {$by2 + $margin}] \
                                                   $dx1 $dx2 [expr {$bx1 - $margin}] [expr {$bx2 + $margin}]] {
            set centre [expr {min(max(($inner_low + $inner_high) / 2.0, $low), $high)}]
            lappend reach [expr {min($centre - $inner_low, $inner_high - $centre)}]
        }
        lassign $reach across along
        if {[dict get $params ring] eq "none"} {
            return $across
        }
        return [expr {min($across, $along)}]
    }

    # --------------------------------------------------------------------------
    # Wiring of each kind
    # --------------------------------------------------------------------------

    # gates: device tag to gate net, side and bus level. heads: "both" puts a
    # poly head at both gate ends, so that the two devices' gates are
    # translated copies and a vertical poly shift moves them alike. buses:
    # strip net to its Metal3 buses as side and index from the row outward.
    # diode: strip nets tied to their own gate bus where the riser crosses it.
    proc wiring_pair {params} {
        return {
            gates {A {GA top 1} B {GB bottom 1}}
            heads both
            buses {DA {top 0} DB {bottom 0} S {top 1 bottom 1}}
            diode {}
        }
    }

    proc wiring_mirror {params} {
        return {
            gates {A {DIN top 1} B {DIN top 1}}
            heads both
            buses {DIN {top 0} DOUT {bottom 0} S {top 1 bottom 1}}
            diode {DIN}
        }
    }

    # G1 and G3 above the row, G2 and G4 below; the inner nodes alternate
    # sides outside the drain and source buses.
    proc wiring_stack {params} {
        set series [dict get $params series]
        set gates {}
        for {set k 1} {$k <= $series} {incr k} {
            dict set gates $k [list G$k [expr {$k % 2 ? "top" : "bottom"}] [expr {($k + 1) / 2}]]
        }
        set buses {D {top 0} S {bottom 0}}
        for {set k 1} {$k < $series} {incr k} {
            if {$k % 2} {
                dict set buses X$k [list bottom [expr {($k + 1) / 2}]]
            } else {
                dict set buses X$k [list top [expr {$k / 2}]]
            }
        }
        return [dict create gates $gates heads contact buses $buses diode {}]
    }

    # --------------------------------------------------------------------------
    # Row geometry
    # --------------------------------------------------------------------------

    # Every rectangle is given for the top side. The bottom side is its
    # mirror image about the row's centre line.
    proc on_side {side W rect} {
        lassign $rect x1 y1 x2 y2
        if {$side eq "top"} {
            return $rect
        }
        return [list $x1 [expr {$W - $y2}] $x2 [expr {$W - $y1}]]
    }

    proc paint_side {type side W rect} {
        paint_nm $type {*}[on_side $side $W $rect]
    }

    # Lower edge of the gate bus of one level, above the row
    proc gate_bus_low {W level} {
        return [expr {$W + [rule pc_gap] + ($level - 1) * ([rule gate_bus] + [rule m1_space])}]
    }

    # One gate end: a contacted or bare head at a bus level, or the plain
    # poly extension when level is 0
    proc draw_gate_end {x1 x2 W side level contacted} {
        if {$level == 0} {
            paint_side poly $side $W [list $x1 $W $x2 [expr {$W + [rule poly_ext]}]]
            return
        }
        set xc [expr {($x1 + $x2) / 2}]
        set half [expr {max([rule head], $x2 - $x1) / 2}]
        set low [gate_bus_low $W $level]
        set y0 [expr {$low - [rule head_gap]}]
        set span [expr {[rule head_gap] + [rule contact] + [rule head_gap]}]
        paint_side poly $side $W [list $x1 $W $x2 $y0]
        paint_side poly $side $W [list [expr {$xc - $half}] $y0 [expr {$xc + $half}] [expr {$y0 + $span}]]
        if {$contacted} {
            set cut [expr {[rule contact] / 2}]
            paint_side pc $side $W [list [expr {$xc - $cut}] $low [expr {$xc + $cut}] [expr {$low + [rule contact]}]]
        }
    }

    # Draws the finger row with its gate and strip wiring, origin at the
    # lower left corner of the diffusion. Returns the content box, the bus
    # rectangles by net and the dummy line ends that the tie must reach.
    proc draw_row {kind params} {
        set device [dict get $params device]
        set W [nm [dict get $params W]]
        set L [nm [dict get $params L]]
        set strip [rule strip]
        set pitch [expr {$strip + $L}]
        set plan [row_plan $params $kind]
        set wiring [wiring_$kind $params]
        set gates [dict get $plan gates]
        set strips [lmap net [dict get $plan strips] {strip_net $kind $net}]
        set width [expr {[llength $gates] * $pitch + $strip}]
        set both [expr {[dict get $wiring heads] eq "both"}]

        set fet   [layer $device fet]
        set diff  [layer $device diff]
        set dcont [layer $device dcont]

        set levels [row_levels $wiring]

        # Diffusion, channels and gate ends
        paint_nm $diff 0 0 $width $W
        set index 0
        set centres {}
        foreach gate $gates {
            set x1 [expr {$index * $pitch + $strip}]
            set x2 [expr {$x1 + $L}]
            paint_nm $fet $x1 0 $x2 $W
            if {$gate eq "D"} {
                dict lappend centres D [expr {($x1 + $x2) / 2}]
                foreach side {top bottom} {
                    draw_gate_end $x1 $x2 $W $side 1 1
                }
            } else {
                lassign [dict get $wiring gates $gate] net side level
                dict lappend centres real [expr {($x1 + $x2) / 2}]
                foreach end {top bottom} {
                    if {$end eq $side} {
                        draw_gate_end $x1 $x2 $W $end $level 1
                    } elseif {$both} {
                        draw_gate_end $x1 $x2 $W $end 1 0
                    } else {
                        draw_gate_end $x1 $x2 $W $end 0 0
                    }
                }
            }
            incr index
        }

        # Gate buses span every real gate, so each is as long as the others.
        # A bus grows away from the row and spans at least gate_bus_min, so
        # that one gate alone still meets M1.d.
        set extend [expr {[rule contact] / 2 + [rule pc_m1_ext]}]
        set reach [expr {max($extend, [rule gate_bus_min] / 2)}]
        set real [dict get $centres real]
        set bus_x1 [expr {[tcl::mathfunc::min {*}$real] - $reach}]
        set bus_x2 [expr {[tcl::mathfunc::max {*}$real] + $reach}]
        set gate_buses {}
        dict for {tag entry} [dict get $wiring gates] {
            lassign $entry net side level
            if {[dict exists $gate_buses $net]} {
                continue
            }
            set low [gate_bus_low $W $level]
            set rect [on_side $side $W [list $bus_x1 $low $bus_x2 [expr {$low + [rule gate_bus]}]]]
            paint_nm metal1 {*}$rect
            dict set gate_buses $net $rect
        }

        # Dummy lines, level 1 on both sides
        set low [gate_bus_low $W 1]
        set dummy_y {}
        foreach side {top bottom} {
            lassign [on_side $side $W [list 0 $low 0 [expr {$low + [rule contact]}]]] - ya - yb
            dict set dummy_y $side [list $ya $yb]
        }
        set dummies [dict get $params dummies]
        set xd [dict get $centres D]
        set dummy_left  [expr {[lindex $xd [expr {$dummies - 1}]] + $extend}]
        set dummy_right [expr {[lindex $xd $dummies] - $extend}]

        # Strip buses outside the outermost gate bus of their side
        set strip_buses [strip_bus_rects $W $width $levels $wiring]
        dict for {net rects} $strip_buses {
            foreach rect $rects {
                paint_nm metal3 {*}$rect
            }
        }

        # Straps and risers. A riser runs from its strip to the far edge of
        # each of its buses, so risers to buses of equal index are equal.
        set via [expr {[rule via] / 2}]
        set mid [expr {$W / 2}]
        set index 0
        foreach net $strips {
            set xc [expr {$index * $pitch + $strip / 2}]
            set y1 [expr {$mid - $via - 50}]
            set y2 [expr {$mid + $via + 50}]
            foreach rect [dict get $strip_buses $net] {
                set y1 [expr {min($y1, [lindex $rect 1])}]
                set y2 [expr {max($y2, [lindex $rect 3])}]
            }
            draw_column $dcont $xc $W $y1 $y2
            incr index
        }

        # Vias last, so no later metal paint can replace them
        set index 0
        foreach net $strips {
            set xc [expr {$index * $pitch + $strip / 2}]
            paint_nm via1 [expr {$xc - $via}] [expr {$mid - $via}] [expr {$xc + $via}] [expr {$mid + $via}]
            foreach rect [dict get $strip_buses $net] {
                set yc [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
                paint_nm via2 [expr {$xc - $via}] [expr {$yc - $via}] [expr {$xc + $via}] [expr {$yc + $via}]
            }
            if {$net in [dict get $wiring diode]} {
                set rect [dict get $gate_buses $net]
                set yc [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
                paint_nm via1 [expr {$xc - $via}] [expr {$yc - $via}] [expr {$xc + $via}] [expr {$yc + $via}]
            }
            incr index
        }

        return [dict create box [content_box $W $width $levels $strip_buses] \
            gate_buses $gate_buses strip_buses $strip_buses \
            dummy_y $dummy_y dummy_left $dummy_left dummy_right $dummy_right]
    }

    # Contact column, Metal1 strap and the Metal2 riser from y1 to y2
    proc draw_column {dcont xc W y1 y2} {
        set enclose [rule cont_enclose]
        set cut [expr {[rule contact] / 2}]
        set m1 [expr {[rule m1_strip] / 2}]
        set m2 [expr {[rule m2_width] / 2}]
        set inset [rule m1_inset]

        paint_nm metal1 [expr {$xc - $m1}] $inset [expr {$xc + $m1}] [expr {$W - $inset}]
        paint_nm metal2 [expr {$xc - $m2}] $y1 [expr {$xc + $m2}] $y2
        paint_nm $dcont [expr {$xc - $cut}] $enclose [expr {$xc + $cut}] [expr {$W - $enclose}]
    }

    # --------------------------------------------------------------------------
    # MOS cells
    # --------------------------------------------------------------------------

    # Row, tie and ports of a pair, mirror or stack
    proc draw_mos {kind params} {
        set row [draw_row $kind $params]
        lassign [dict get $row box] x1 y1 x2 y2
        set ring [dict get $params ring]
        set margin [rule ring_margin]
        set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
        set flavour [expr {[dict get $params kit polarity] eq "n" ? "ptap" : "ntap"}]
        set tie [draw_tie [dict get $params kit oxide] $flavour $inner \
            [expr {$ring eq "none" ? "rows" : "all"}]]

        # Dummy gates to the tie's Metal1, above and below the row
        lassign [dict get $tie centre] left_x right_x bottom_y top_y
        dict for {side span} [dict get $row dummy_y] {
            lassign $span ya yb
            paint_nm metal1 $left_x $ya [dict get $row dummy_left] $yb
            paint_nm metal1 [dict get $row dummy_right] $ya $right_x $yb
        }
        if {$ring eq "none"} {
            set half [expr {[rule tap_m1] / 2}]
            paint_nm metal1 [expr {$left_x - $half}] $bottom_y [expr {$left_x + $half}] $top_y
            paint_nm metal1 [expr {$right_x - $half}] $bottom_y [expr {$right_x + $half}] $top_y
        }

        # Ports in subcircuit order, each on the first bus of its net
        set index 1
        foreach port [port_list $kind $params] {
            if {$port eq "B"} {
                port_nm B metal1 $index {*}[dict get $tie label]
            } elseif {[dict exists $row gate_buses $port]} {
                port_nm $port metal1 $index {*}[dict get $row gate_buses $port]
            } else {
                port_nm $port metal3 $index {*}[lindex [dict get $row strip_buses $port] 0]
            }
            incr index
        }
        return [dict get $tie outer]
    }

    proc draw_pair {params} {
        return [draw_mos pair $params]
    }

    proc draw_mirror {params} {
        return [draw_mos mirror $params]
    }

    proc draw_stack {params} {
        return [draw_mos stack $params]
    }
}
