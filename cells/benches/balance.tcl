#!/usr/bin/env tclsh
# ==============================================================================
# balance.tcl   Integrating comparator balance of one MOS pair
# ==============================================================================
#
# Usage: tclsh cells/benches/balance.tcl NETLIST CELL FOLDER

namespace eval balance {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Operating point, tt at 27 C. An op of the schematic pair at 30 uA each
    # gave VS 0.51 V, VT 0.74 V and VDSAT 0.23 V, so at VDD/2 each drain
    # sits about 0.9 V above the saturation edge.
    variable vdd    3.3
    variable vcm    1.5
    variable tail   60e-6
    variable temp   27
    variable corner mos_tt

    # Bisection and gm probe
    variable span   0.2
    variable passes 20
    variable probe  1e-3

    # Transient, with the precharge released at 100 ps
    variable step    1e-12
    variable stop    1.5e-9
    variable release 100e-12

    variable ports   {DA DB GA GB S B}
    variable devices {sg13_hv_nmos}
    variable others  {sg13_lv_nmos sg13_hv_pmos sg13_lv_pmos}
    variable figures {f_low f_high balance_mv step_mv gm_over_id c_total_ff
                      t_a_ps t_b_ps source_v}
}

source [file join $balance::root cells benches bench.tcl]
set bench::name balance
namespace eval balance {
    namespace import ::bench::*
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Returns the body of subcircuit CELL, continuation lines joined
proc balance::subcircuit {text cell} {
    variable ports
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set found [lmap port [lrange $words 2 end] {
                if {[string first = $port] >= 0} break
                string toupper $port
            }]
            if {$found ne $ports} {
                fail "subcircuit $cell has ports '[lrange $words 2 end]', not '$ports'"
            }
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        fail "subcircuit $cell has no .ends"
    }
    fail "netlist defines no subcircuit $cell"
}

# Only the hv NMOS pair is benched here, because the precharge, tail and
# supply are written for an NMOS pair on a 3.3 V rail.
proc balance::check_devices {body cell} {
    variable devices
    variable others
    set count 0
    foreach line $body {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        foreach word [regexp -all -inline {\S+} [string tolower $line]] {
            if {$word in $devices} {
                incr count
            } elseif {$word in $others} {
                fail "$cell holds $word; this bench drives sg13_hv_nmos pairs only"
            }
        }
    }
    if {$count == 0} {
        fail "$cell holds no sg13_hv_nmos device"
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The drains start at VDD through ideal switches that open at the release
# and then integrate the tail current on their own capacitance. Roff of
# 1e14 Ohm leaks 33 fA at 3.3 V, against 30 uA in each device.
proc balance::circuit {cell netlist models} {
    variable vdd
    variable vcm
    variable tail
    variable temp
    variable corner
    variable release
    set opens [expr {$release + 1e-12}]

    set text "* Integrating comparator balance of $cell\n"
    append text ".lib \"$models/cornerMOShv.lib\" $corner\n"
    append text ".include \"$netlist\"\n"
    append text ".temp $temp\n"
    append text ".options reltol=1e-5 abstol=1e-15 vntol=1e-9\n"

    append text "\n* Pair on an ideal tail, bulk on ground\n"
    append text "XDUT DA DB GA GB S 0 $cell\n"
    append text "ITAIL S 0 dc=$tail\n"
    append text "VGA GA 0 dc=$vcm\n"
    append text "VGB GB 0 dc=$vcm\n"

    append text "\n* Precharge of both drains\n"
    append text "VPA PA 0 dc=$vdd\n"
    append text "VPB PB 0 dc=$vdd\n"
    append text "SPA DA PA PRE 0 precharge\n"
    append text "SPB DB PB PRE 0 precharge\n"
    append text "VPRE PRE 0 pwl(0 1 $release 1 $opens 0)\n"
    append text ".model precharge sw vt=0.5 vh=0.2 ron=1 roff=1e14\n"
    append text ".end\n"
    return $text
}

# f is V(DB) - V(DA) when the first drain reaches VDD/2. It is zero exactly
# when both cross together, falls as V(GB) - V(GA) rises, and exists even
# when one device is cut off, which the crossing of each drain would not.
# Vectors made before the first analysis live in the const plot, and a
# later let of the same name updates them there, so the bisection bounds
# survive every new transient plot.
# One transient at gate difference DIFFERENCE (a vector name), ending with
# fnow in the new plot
proc balance::pass {difference indent} {
    variable vdd
    variable step
    variable stop
    set half [expr {$vdd / 2.0}]
    set lines [list \
        "alter VGA dc = vcm - $difference / 2" \
        "alter VGB dc = vcm + $difference / 2" \
        "tran $step $stop 0 $step" \
        "let vlow = (v(da) + v(db) - abs(v(da) - v(db))) / 2" \
        "let vskew = v(db) - v(da)" \
        "meas tran fnow find vskew when vlow=$half fall=1"]
    return [join [lmap line $lines {string cat $indent $line \n}] ""]
}

proc balance::control {deck} {
    variable vdd
    variable vcm
    variable tail
    variable span
    variable passes
    variable probe
    variable step
    variable stop
    variable figures
    set half [expr {$vdd / 2.0}]

    set text [bench::control_head "Integrating comparator balance" $deck 1]

    append text "\n* Vectors of the const plot\n"
    append text "let vcm = $vcm\n"
    append text "let lo = [expr {-$span}]\n"
    append text "let hi = $span\n"
    foreach name [concat mid split_p split_m drain $figures] {
        append text "let $name = 0\n"
    }

    append text "\n* gm/ID at the crossing, drains held at VDD/2\n"
    append text "alter VPA dc = $half\n"
    append text "alter VPB dc = $half\n"
    foreach shift [list [expr {$probe / 2.0}] [expr {-$probe / 2.0}]] name {split_p split_m} {
        append text "alter VGA dc = [expr {$vcm - $shift}]\n"
        append text "alter VGB dc = [expr {$vcm + $shift}]\n"
        append text "op\n"
        append text "let $name = i(vpa) - i(vpb)\n"
    }
    append text "let drain = -(i(vpa) + i(vpb)) / 2\n"
    append text "let gm_over_id = (split_p - split_m) / ([expr {2 * $probe}] * drain)\n"
    append text "alter VPA dc = $vdd\n"
    append text "alter VPB dc = $vdd\n"

    append text "\n* Bracket\n"
    foreach bound {lo hi} name {f_low f_high} {
        append text [pass $bound ""]
        append text "let $name = fnow\n"
        append text "destroy all\n"
    }

    append text "\n* Bisection\n"
    append text "repeat $passes\n"
    append text "  let mid = (lo + hi) / 2\n"
    append text [pass mid "  "]
    append text "  if fnow > 0\n    let lo = mid\n  else\n    let hi = mid\n  end\n"
    append text "  destroy all\n"
    append text "end\n"

    append text "\n* Balance point\n"
    append text "let mid = (lo + hi) / 2\n"
    append text "alter VGA dc = vcm - mid / 2\n"
    append text "alter VGB dc = vcm + mid / 2\n"
    append text "tran $step $stop 0 $step\n"
    append text "meas tran t_release when v(pre)=0.3 fall=1\n"
    append text "meas tran t_a when v(da)=$half fall=1\n"
    append text "meas tran t_b when v(db)=$half fall=1\n"
    append text "meas tran v_source find v(s) when v(da)=$half fall=1\n"
    append text "let t_a_ps = 1e12 * (t_a - t_release)\n"
    append text "let t_b_ps = 1e12 * (t_b - t_release)\n"
    append text "let source_v = v_source\n"
    append text "let balance_mv = 1e3 * mid\n"
    append text "let step_mv = 1e3 * (hi - lo)\n"

    # Both drains together take the tail current, so the mean crossing time
    # gives the mean drain capacitance over the swing from VDD to VDD/2.
    # Capacitance from a drain to S is left out, because the devices return
    # its current to the drain through the tail node.
    append text "let c_total_ff = 1e15 * [expr {$tail / 2.0}] * (t_a_ps + t_b_ps) * 0.5e-12 / $half\n"

    append text "\n* Figures\n"
    foreach name $figures {
        append text "echo figure $name \$&$name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc balance::main {argv} {
    variable root

    if {[llength $argv] != 3} {
        fail "usage: tclsh cells/benches/balance.tcl NETLIST CELL FOLDER"
    }
    lassign $argv netlist cell folder
    set netlist [file normalize $netlist]
    set folder  [file normalize $folder]

    if {![file isfile $netlist] || ![file readable $netlist]} {
        fail "netlist missing: $netlist"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models]
    set init   [file join $kit .spiceinit]
    foreach path [list [file join $models cornerMOShv.lib] $init] {
        if {![file isfile $path]} {
            fail "kit file missing: $path"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice not found"
    }

    # Run folder, outside the source tree except under build/
    set inside [string equal -length [string length $root/] $root/ $folder/]
    if {$inside && ![string match $root/build/* $folder/]} {
        fail "run folder $folder lies in the source tree; use one under build/ or elsewhere"
    }
    file mkdir $folder

    # Cell
    set body [subcircuit [read_file $netlist] $cell]
    check_devices $body $cell

    # Decks
    write_file [file join $folder balance.cir] [circuit $cell $netlist $models]
    write_file [file join $folder balance_control.cir] [control balance.cir]

    # Simulation and figures. A failed time step or measure voids the run.
    variable figures
    set log [bench::ngspice $folder balance_control.cir balance.log \
        {timestep too small|failed!|not available}]
    set found [bench::figures $log $figures]
    dict with found {}

    if {!($f_low > 0 && $f_high < 0)} {
        variable span
        fail "bisection did not bracket a crossing within +-[expr {1e3 * $span}] mV\
              (V(DB)-V(DA) at the first crossing: $f_low V and $f_high V)"
    }

    if {$gm_over_id <= 0 || $c_total_ff <= 0} {
        fail "operating point lost: gm/ID $gm_over_id 1/V, C $c_total_ff fF"
    }
    if {abs($t_a_ps - $t_b_ps) > 0.01 * ($t_a_ps + $t_b_ps) / 2} {
        fail "drains did not cross together at the balance point ($t_a_ps ps and $t_b_ps ps)"
    }

    # Signed V(GB) - V(GA) at which both drains cross VDD/2 together
    puts [format "gm_over_id = %.4f" $gm_over_id]
    puts [format "c_total_ff = %.4f" $c_total_ff]
    puts [format "t_a_ps = %.3f" $t_a_ps]
    puts [format "t_b_ps = %.3f" $t_b_ps]
    puts [format "source_v = %.4f" $source_v]
    puts [format "balance_mv = %.4f" $balance_mv]
}

balance::main $argv
