# ==============================================================================
# spice.tcl   Schematic subcircuits written from the parameter dict
# ==============================================================================

namespace eval tagcells {

    variable ports
    array set ports {
        pair {DA DB GA GB S B}
    }

    proc ring_port {params} {
        if {[dict get $params ring] eq "ptap"} {
            return SUB
        }
        return WELL
    }

    proc port_list {kind params} {
        variable ports
        if {$kind eq "ring"} {
            return [list [ring_port $params]]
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

    # Dummies sit at the row ends with their gates on B and both diffusions
    # on the end strip's net, one device for each end net
    proc dummy_lines {params} {
        set plan [row_plan $params]
        set dummies [dict get $params dummies]
        set ends [list [lindex [dict get $plan strips] 0] [lindex [dict get $plan strips] end]]
        set counts {}
        foreach net $ends {
            dict incr counts $net $dummies
        }
        set lines {}
        set index 1
        dict for {net fingers} $counts {
            set dummy [dict replace $params fingers $fingers multiplier 1]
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
                    {*}[dummy_lines $params]]
            }
            ring {
                return {}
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
