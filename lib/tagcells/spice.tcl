# ==============================================================================
# spice.tcl   Schematic subcircuits written from the parameter dict
# ==============================================================================

namespace eval tagcells {

    variable ports
    array set ports {
        pair     {DA DB GA GB S B}
        mirror   {DIN DOUT S B}
        npn_pair {CA CB BA BB E}
        strap    {A B}
    }

    proc ring_port {params} {
        if {[dict get $params ring] eq "ptap"} {
            return SUB
        }
        return WELL
    }

    # A stack brings out its inner nodes, D X1..Xn-1 G1..Gn S B
    proc port_list {kind params} {
        variable ports
        switch -- $kind {
            ring {
                return [list [ring_port $params]]
            }
            stack {
                set series [dict get $params series]
                set names D
                for {set k 1} {$k < $series} {incr k} {
                    lappend names X$k
                }
                for {set k 1} {$k <= $series} {incr k} {
                    lappend names G$k
                }
                return [concat $names S B]
            }
            cap_array {
                if {[llength [dict get $params multiplier]] == 2} {
                    return {TOPA TOPB BOT}
                }
                return {TOP BOT}
            }
            res_string {
                set names {A B}
                for {set k 1} {$k < [dict get $params fingers]} {incr k} {
                    lappend names T$k
                }
                return $names
            }
        }
        return $ports($kind)
    }

    # --------------------------------------------------------------------------
    # Device lines
    # --------------------------------------------------------------------------

    # Lengths are on the 5 nm grid, so three decimals are exact
    proc um {value} {
        set text [string trimright [format %.3f $value] 0]
        return "[string trimright $text .]u"
    }

    proc mos_line {name drain gate source bulk params} {
        set W [dict get $params W]
        set fingers [dict get $params fingers]
        set width [expr {round($W * $fingers * 1000.0) / 1000.0}]
        return [format {%s %s %s %s %s %s w=%s l=%s ng=%d m=%d} \
            $name $drain $gate $source $bulk [dict get $params device] \
            [um $width] [um [dict get $params L]] $fingers [dict get $params multiplier]]
    }

    # Dummies sit at the row ends with their gates on B, each shorted on the
    # net of the end strip beside it. One line per net carries them all.
    proc dummy_lines {kind params} {
        set strips [dict get [row_plan $params $kind] strips]
        set dummies [dict get $params dummies]
        set counts {}
        foreach end [list [lindex $strips $dummies] [lindex $strips end-$dummies]] {
            dict incr counts [strip_net $kind $end] $dummies
        }
        set lines {}
        set index 1
        dict for {net count} $counts {
            set dummy [dict replace $params fingers $count multiplier 1]
            lappend lines [mos_line XD$index $net B $net B $dummy]
            incr index
        }
        return $lines
    }

    proc spice_body {kind params} {
        switch -- $kind {
            pair {
                return [list \
                    [mos_line XA DA GA S B $params] \
                    [mos_line XB DB GB S B $params] \
                    {*}[dummy_lines pair $params]]
            }
            mirror {
                lassign [dict get $params fingers] reference output
                return [list \
                    [mos_line XA DIN DIN S B [dict replace $params fingers $reference]] \
                    [mos_line XB DOUT DIN S B [dict replace $params fingers $output]] \
                    {*}[dummy_lines mirror $params]]
            }
            stack {
                set series [dict get $params series]
                set lines {}
                for {set k 1} {$k <= $series} {incr k} {
                    set drain [expr {$k == 1 ? "D" : "X[expr {$k - 1}]"}]
                    set source [expr {$k == $series ? "S" : "X$k"}]
                    lappend lines [mos_line XM$k $drain G$k $source B $params]
                }
                return [concat $lines [dummy_lines stack $params]]
            }
            ring - strap {
                return {}
            }
            npn_pair {
                return [npn_lines $params]
            }
            res_string {
                return [res_lines $params]
            }
            cap_array {
                return [cap_lines $params]
            }
        }
    }

    # --------------------------------------------------------------------------
    # Subcircuit text
    # --------------------------------------------------------------------------

    # The text depends on the dict alone, never on the layout, so LVS compares
    # two independent views.
    proc spice_text {kind name params} {
        set lines [list \
            "* $name" \
            "* written by the tagcells library from its parameter dict" \
            "* [list $kind] [list [dict remove $params kit]]" \
            ".subckt $name [join [port_list $kind $params]]"]
        foreach line [spice_body $kind $params] {
            lappend lines $line
        }
        lappend lines ".ends $name"
        return "[join $lines \n]\n"
    }

    proc write_spice {kind name params path} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel [spice_text $kind $name $params]
        close $channel
        return $path
    }
}
