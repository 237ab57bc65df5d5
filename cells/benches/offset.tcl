#!/usr/bin/env tclsh
# ==============================================================================
# offset.tcl   Input offset bench of one MOS pair cell
# ==============================================================================
#
# Usage: tclsh cells/benches/offset.tcl ?-cells FILE? CELL

namespace eval offset {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Servo passes and settling limits
    variable passes        8
    variable step_tol      1e-6
    variable overdrive_tol 1e-3
}

source [file join $offset::root sizing pelgrom.tcl]
source [file join $offset::root cells benches bench.tcl]
set bench::name offset
namespace eval offset {
    namespace import ::bench::*
    variable devices $::bench::devices
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# Every node of the pair is driven, so each operating point is a plain bias
# solution. Both drains sit at the gate voltage, and VGD = 0 keeps each device
# in saturation. The offset servo is done in the control script instead of a
# high-gain loop in the circuit, because that loop drove the lv pair's operating
# point into source stepping and a transient start that never ended.
proc offset::circuit {cell params header netlist vdd reference} {
    variable devices
    set device [dict get $params device]
    set sign   [dict get $devices $device sign]
    set start  [expr {$sign * 0.7}]

    set text [bench::deck_head "Input offset of $cell" $header $netlist $vdd $reference]

    append text "\n* Device under test, source and bulk on the rail\n"
    append text "XDUT DA DB GA GB $reference $reference $cell\n"
    foreach source {VGA VGB VDA VDB} node {GA GB DA DB} {
        append text "$source $node $reference dc=$start\n"
    }

    append text "\n* Bias reference, free of mismatch\n"
    append text [bench::reference_device $device [dict get $params W] [dict get $params L] \
        [dict get $params fingers] [dict get $params multiplier] $reference $start]
    append text ".end\n"
    return $text
}

# Each pass moves the gates and drains to the reference device's threshold
# plus the overdrive, and moves GB by the drain current difference over the
# reference's gm. Only node voltages and currents of the last operating point
# carry over, because vectors made by let stay behind in the previous plot.
proc offset::control {deck seed device sign reference} {
    variable passes
    set instance "@n.xref.n$device"
    set vgs [expr {$reference eq "0" ? "abs(v(gr))" : "abs(v(gr)-v($reference))"}]

    set text [bench::control_head "Input offset" $deck $seed]
    append text "op\n"
    append text "repeat $passes\n"
    append text "  let vgs = abs($instance\[vth\]) + $pelgrom::overdrive\n"
    append text "  let vos = v(gb) - v(ga) - (i(vda) - i(vdb)) / abs($instance\[gm\])\n"
    foreach source {VGR VDR VGA VDA VDB} {
        append text "  alter $source dc = $sign*vgs\n"
    }
    append text "  alter VGB dc = $sign*vgs + vos\n"
    append text "  op\n"
    append text "end\n"

    append text "\n* Figures of the last pass\n"
    append text "let vos_mv = 1e3*(v(gb) - v(ga) - (i(vda) - i(vdb)) / abs($instance\[gm\]))\n"
    append text "let step_v = (i(vda) - i(vdb)) / abs($instance\[gm\])\n"
    append text "let overdrive_v = $vgs - abs($instance\[vth\])\n"
    append text "let gate_v = $vgs\n"
    foreach name {vos_mv step_v overdrive_v gate_v} {
        append text "echo figure $name \$&$name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc offset::main {argv} {
    variable devices
    variable step_tol
    variable overdrive_tol

    lassign [bench::arguments offset.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell pair $cell $path]

    set device [dict get $params device]
    if {![dict exists $devices $device]} {
        fail "no bias for device '$device'"
    }
    bench::require_subckt $netlist $cell

    # Decks, in the run folder only
    set sign [dict get $devices $device sign]
    set reference [expr {[dict get $devices $device rail] eq "ground" ? "0" : "RAIL"}]
    write_file [file join $folder offset.cir] \
        [circuit $cell $params $header $netlist $vdd $reference]
    write_file [file join $folder offset_control.cir] \
        [control offset.cir $seed $device $sign $reference]

    # Simulation and figures
    set log [bench::ngspice $folder offset_control.cir offset.log]
    set figures [bench::figures $log {vos_mv step_v overdrive_v gate_v}]
    dict with figures {}
    if {abs($step_v) > $step_tol} {
        fail "offset servo not settled: last step $step_v V"
    }
    if {abs($overdrive_v - $pelgrom::overdrive) > $overdrive_tol} {
        fail "bias not settled: overdrive $overdrive_v V"
    }

    # Source and bulk share a rail and each drain sits at its gate, so the
    # largest voltage across a device is its gate-source voltage.
    set largest [expr {$gate_v + abs($vos_mv) * 1e-3}]
    if {$largest > [dict get $devices $device rating]} {
        fail "$device would see $largest V"
    }
    # Signed V(GB) - V(GA) at equal drain currents
    puts "vos_mv = $vos_mv"
}

offset::main $argv
