# ==============================================================================
# mos.tcl   MOS finger rows and the MOS pair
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
    # Row plan
    # --------------------------------------------------------------------------

    # Gates are listed left to right as A, B or D (dummy). Strips are the
    # diffusions around them, one more than the gates, each named by its net.
    # A device's drain strip always sits between two of its own gates, or at a
    # row end for an odd gate count, so every source strip is shared.
    proc row_plan {params} {
        set count [expr {[dict get $params fingers] * [dict get $params multiplier]}]
        set pattern [dict get $params pattern]
        set dummies [dict get $params dummies]

        set units {}
        if {$count % 2 == 0} {
            set half [expr {$count / 2}]
            if {$pattern eq "common_centroid"} {
                for {set k 0} {$k < $half / 2} {incr k} {
                    lappend units A B B A
                }
            } else {
                for {set k 0} {$k < $half} {incr k} {
                    lappend units A B
                }
            }
            set gates {}
            set strips {S}
            foreach unit $units {
                lappend gates $unit $unit
                lappend strips D$unit S
            }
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
        }

        # Dummies repeat the end strip's net, so each one is shorted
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

    # Centroid offset of each device's gates from the row centre, in nm
    proc centroid_offsets {params} {
        set plan [row_plan $params]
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
    # Row drawing
    # --------------------------------------------------------------------------

    # Draws the finger row with its gate, strap and bus wiring, origin at the
    # lower left corner of the diffusion. Returns the content box and the
    # wiring ends that the tie (ring or tap row) must reach.
    proc draw_row {params} {
        set device [dict get $params device]
        set W [nm [dict get $params W]]
        set L [nm [dict get $params L]]
        set strip [rule strip]
        set pitch [expr {$strip + $L}]
        set plan [row_plan $params]
        set gates [dict get $plan gates]
        set strips [dict get $plan strips]
        set width [expr {[llength $gates] * $pitch + $strip}]

        set fet   [layer $device fet]
        set diff  [layer $device diff]
        set dcont [layer $device dcont]

        # Diffusion and channels
        paint_nm $diff 0 0 $width $W
        set index 0
        set centres {A {} B {} D {}}
        foreach gate $gates {
            set x1 [expr {$index * $pitch + $strip}]
            set x2 [expr {$x1 + $L}]
            set xc [expr {($x1 + $x2) / 2}]
            dict lappend centres $gate $xc
            paint_nm $fet $x1 0 $x2 $W
            draw_gate $gate $x1 $x2 $W
            incr index
        }

        # Gate buses, dummies to the tie. A bus grows away from the row and
        # spans at least gate_bus_min, so that one gate alone still meets M1.d.
        set extend [expr {[rule contact] / 2 + [rule pc_m1_ext]}]
        set reach [expr {max($extend, [rule gate_bus_min] / 2)}]
        set top1 [expr {$W + [rule pc_gap]}]
        set top2 [expr {$top1 + [rule gate_bus]}]
        set bottom2 [expr {-[rule pc_gap]}]
        set bottom1 [expr {$bottom2 - [rule gate_bus]}]
        set xa [dict get $centres A]
        set xb [dict get $centres B]
        set ga [list [expr {[tcl::mathfunc::min {*}$xa] - $reach}] $top1 \
                     [expr {[tcl::mathfunc::max {*}$xa] + $reach}] $top2]
        set gb [list [expr {[tcl::mathfunc::min {*}$xb] - $reach}] $bottom1 \
                     [expr {[tcl::mathfunc::max {*}$xb] + $reach}] $bottom2]
        paint_nm metal1 {*}$ga
        paint_nm metal1 {*}$gb
        set dummy_y [list [expr {$bottom2 - [rule contact]}] $bottom2]
        set dummies [dict get $params dummies]
        set xd [dict get $centres D]
        set dummy_left  [expr {[lindex $xd [expr {$dummies - 1}]] + $extend}]
        set dummy_right [expr {[lindex $xd $dummies] - $extend}]

        # Strips and buses
        set bus_base [expr {$top2 + [rule bus_gap]}]
        set buses {}
        set level 0
        foreach net {S DA DB} {
            set y1 [expr {$bus_base + $level * ([rule bus_width] + [rule bus_space])}]
            dict set buses $net [list 0 $y1 $width [expr {$y1 + [rule bus_width]}]]
            incr level
        }
        set index 0
        foreach net $strips {
            set xc [expr {$index * $pitch + $strip / 2}]
            draw_strap $dcont $xc $W [dict get $buses $net]
            incr index
        }
        dict for {net bus} $buses {
            paint_nm metal3 {*}$bus
        }

        # Vias last, so no later metal paint can replace them
        set index 0
        foreach net $strips {
            set xc [expr {$index * $pitch + $strip / 2}]
            draw_strap_vias $xc $W [dict get $buses $net]
            incr index
        }

        set top [lindex [dict get $buses DB] 3]
        set bottom [expr {$bottom1 - [rule head_gap]}]
        return [dict create box [list 0 $bottom $width $top] \
            ga $ga gb $gb buses $buses \
            dummy_y $dummy_y \
            dummy_left $dummy_left dummy_right $dummy_right]
    }

    # Gate poly with its contact head above (A) or below (B and dummies)
    proc draw_gate {gate x1 x2 W} {
        set xc [expr {($x1 + $x2) / 2}]
        set ext [rule poly_ext]
        paint_nm poly $x1 $W $x2 [expr {$W + $ext}]
        paint_nm poly $x1 [expr {-$ext}] $x2 0

        set half [expr {max([rule head], $x2 - $x1) / 2}]
        set gap [rule head_gap]
        set span [expr {[rule pc_gap] - $gap + [rule contact] + $gap}]
        set cut [expr {[rule contact] / 2}]
        if {$gate eq "A"} {
            set y0 [expr {$W + $gap}]
            paint_nm poly $x1 $W $x2 $y0
            paint_nm poly [expr {$xc - $half}] $y0 [expr {$xc + $half}] [expr {$y0 + $span}]
            set yc [expr {$W + [rule pc_gap]}]
            paint_nm pc [expr {$xc - $cut}] $yc [expr {$xc + $cut}] [expr {$yc + [rule contact]}]
        } else {
            set y0 [expr {-$gap}]
            paint_nm poly $x1 $y0 $x2 0
            paint_nm poly [expr {$xc - $half}] [expr {$y0 - $span}] [expr {$xc + $half}] $y0
            set yc [expr {-[rule pc_gap]}]
            paint_nm pc [expr {$xc - $cut}] [expr {$yc - [rule contact]}] [expr {$xc + $cut}] $yc
        }
    }

    # Contact column, Metal1 strap and the Metal2 riser to the strip's bus
    proc draw_strap {dcont xc W bus} {
        set enclose [rule cont_enclose]
        set cut [expr {[rule contact] / 2}]
        set m1 [expr {[rule m1_strip] / 2}]
        set m2 [expr {[rule m2_width] / 2}]
        set inset [rule m1_inset]
        set via [expr {[rule via] / 2}]
        set mid [expr {$W / 2}]

        paint_nm metal1 [expr {$xc - $m1}] $inset [expr {$xc + $m1}] [expr {$W - $inset}]
        paint_nm metal2 [expr {$xc - $m2}] [expr {$mid - $via - 50}] \
            [expr {$xc + $m2}] [lindex $bus 3]
        paint_nm $dcont [expr {$xc - $cut}] $enclose [expr {$xc + $cut}] [expr {$W - $enclose}]
    }

    proc draw_strap_vias {xc W bus} {
        set via [expr {[rule via] / 2}]
        set mid [expr {$W / 2}]
        set busc [expr {([lindex $bus 1] + [lindex $bus 3]) / 2}]
        paint_nm via1 [expr {$xc - $via}] [expr {$mid - $via}] [expr {$xc + $via}] [expr {$mid + $via}]
        paint_nm via2 [expr {$xc - $via}] [expr {$busc - $via}] [expr {$xc + $via}] [expr {$busc + $via}]
    }

    # --------------------------------------------------------------------------
    # MOS pair
    # --------------------------------------------------------------------------

    proc draw_pair {params} {
        set device [dict get $params device]
        set row [draw_row $params]
        lassign [dict get $row box] x1 y1 x2 y2
        set ring [dict get $params ring]
        set margin [rule ring_margin]
        set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
        set flavour [expr {[dict get $params kit polarity] eq "n" ? "ptap" : "ntap"}]
        set tie [draw_tie [dict get $params kit oxide] $flavour $inner \
            [expr {$ring eq "none" ? "bottom" : "all"}]]

        # Dummy gates to the tie's Metal1
        lassign [dict get $row dummy_y] ya yb
        set centre [dict get $tie centre]
        lassign $centre left_x right_x bottom_y
        set half [expr {[rule tap_m1] / 2}]
        paint_nm metal1 $left_x $ya [dict get $row dummy_left] $yb
        paint_nm metal1 [dict get $row dummy_right] $ya $right_x $yb
        if {$ring eq "none"} {
            paint_nm metal1 [expr {$left_x - $half}] $bottom_y [expr {$left_x + $half}] $yb
            paint_nm metal1 [expr {$right_x - $half}] $bottom_y [expr {$right_x + $half}] $yb
        }

        # Ports in subcircuit order
        set buses [dict get $row buses]
        set index 1
        foreach {port source} [list DA [dict get $buses DA] DB [dict get $buses DB] \
                GA [dict get $row ga] GB [dict get $row gb] \
                S [dict get $buses S] B [dict get $tie label]] {
            set layer [expr {$port in {GA GB B} ? "metal1" : "metal3"}]
            port_nm $port $layer $index {*}$source
            incr index
        }
        return [dict get $tie outer]
    }
}
