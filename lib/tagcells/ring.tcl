# ==============================================================================
# ring.tcl   Guard rings and tap rows around any content
# ==============================================================================

namespace eval tagcells {

    # --------------------------------------------------------------------------
    # Tie drawing
    # --------------------------------------------------------------------------

    # Draws a closed tap ring (sides all) or tap rows above and below the
    # inner box (sides rows). Returns the centre lines of the Metal1 sides, a
    # label box on the bottom side and the outer box.
    proc draw_tie {oxide flavour inner sides} {
        lassign [tap_layers $oxide $flavour] tap tapcont
        lassign $inner ix1 iy1 ix2 iy2
        set width [rule tap_width]
        set ox1 [expr {$ix1 - $width}]
        set oy1 [expr {$iy1 - $width}]
        set ox2 [expr {$ix2 + $width}]
        set oy2 [expr {$iy2 + $width}]

        set rects [list [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2]]
        if {$sides eq "all"} {
            lappend rects \
                [list $ox1 $oy1 $ix1 $oy2] \
                [list $ix2 $oy1 $ox2 $oy2]
        }

        # Metal1 and the contact loop follow the centre line of each side
        set m1 [expr {([rule tap_width] - [rule tap_m1]) / 2}]
        set cut [expr {([rule tap_width] - [rule contact]) / 2}]
        foreach rect $rects {
            paint_nm $tap {*}$rect
        }
        foreach rect $rects {
            paint_nm metal1 {*}[shrink $rect $m1]
        }
        foreach rect $rects {
            paint_nm $tapcont {*}[shrink $rect $cut]
        }

        set outer [list $ox1 $oy1 $ox2 $oy2]
        if {$flavour eq "ntap"} {
            set margin [rule well_margin]
            paint_nm nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] \
                [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
        }

        set half [expr {$width / 2}]
        set label [shrink [list $ox1 $oy1 $ox2 $iy1] $m1]
        return [dict create \
            centre [list [expr {$ox1 + $half}] [expr {$ox2 - $half}] \
                         [expr {$oy1 + $half}] [expr {$oy2 - $half}]] \
            label $label outer $outer]
    }

    proc shrink {rect amount} {
        lassign $rect x1 y1 x2 y2
        return [list [expr {$x1 + $amount}] [expr {$y1 + $amount}] \
                     [expr {$x2 - $amount}] [expr {$y2 - $amount}]]
    }

    # --------------------------------------------------------------------------
    # Guard ring cell
    # --------------------------------------------------------------------------

    proc draw_ring {params} {
        set flavour [dict get $params ring]
        set inner [list 0 0 [nm [dict get $params W]] [nm [dict get $params L]]]
        set tie [draw_tie [dict get $params kit oxide] $flavour $inner all]
        port_nm [ring_port $params] metal1 1 {*}[dict get $tie label]
        return [dict get $tie outer]
    }
}
