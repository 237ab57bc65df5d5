#!/usr/bin/env tclsh
# ==============================================================================
# mirror.tcl   Current ratio bench of one MOS mirror cell
# ==============================================================================
#
# Usage: tclsh cells/benches/mirror.tcl ?-cells FILE? CELL

namespace eval mirror {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Servo passes and settling limit
    variable passes        8
    variable overdrive_tol 1e-3

    # Figures of the last pass, in the order the control script prints them
    variable figures {ratio ratio_error_pct input_a output_a overdrive_v gate_v gm_id}
}

source [file join $mirror::root sizing pelgrom.tcl]
source [file join $mirror::root cells benches bench.tcl]
set bench::name mirror
namespace eval mirror {
    namespace import ::bench::*
    variable devices $::bench::devices
}

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# DIN is fed by a current-controlled current source that copies the drain
# current of the mismatch-free reference device, so every operating point is
# one bias solution and the cell's own reference settles at whatever gate
# voltage its mismatch asks for. DOUT is held at V(DIN) by a unity VCVS, so
# both devices see the same VDS and channel-length modulation cancels.
proc mirror::circuit {cell params header netlist vdd reference} {
    variable devices
    set device [dict get $params device]
    set sign   [dict get $devices $device sign]
    set input  [lindex [dict get $params fingers] 0]
    set start  [expr {$sign * 0.7}]

    set text [bench::deck_head "Current ratio of $cell" $header $netlist $vdd $reference]

    append text "\n* Device under test, source and bulk on the rail\n"
    append text "XDUT DIN DOUT $reference $reference $cell\n"
    append text "FIN FEED $reference VDR 1\n"
    append text "VIN FEED DIN dc=0\n"
    append text "EOUT HOLD 0 DIN 0 1\n"
    append text "VOUT HOLD DOUT dc=0\n"

    append text "\n* Bias reference, free of mismatch, sized as the cell's reference\n"
    append text [bench::reference_device $device [dict get $params W] [dict get $params L] \
        $input [dict get $params multiplier] $reference $start]
    append text ".end\n"
    return $text
}

# Each pass moves the reference device's gate and drain to its threshold plus
# the overdrive. The cell's input current follows through FIN in the same
# operating point.
proc mirror::control {deck seed device sign reference nominal} {
    variable passes
    variable figures
    set instance "@n.xref.n$device"
    set vgs [expr {$reference eq "0" ? "abs(v(gr))" : "abs(v(gr)-v($reference))"}]
    set vin [expr {$reference eq "0" ? "abs(v(din))" : "abs(v(din)-v($reference))"}]

    set text [bench::control_head "Current ratio" $deck $seed]
    append text "op\n"
    append text "repeat $passes\n"
    append text "  let vgs = abs($instance\[vth\]) + $pelgrom::overdrive\n"
    foreach source {VGR VDR} {
        append text "  alter $source dc = $sign*vgs\n"
    }
    append text "  op\n"
    append text "end\n"

    append text "\n* Figures of the last pass\n"
    append text "let ratio = i(vout) / i(vin)\n"
    append text "let ratio_error_pct = 100*(ratio / $nominal - 1)\n"
    append text "let input_a = $sign*i(vin)\n"
    append text "let output_a = $sign*i(vout)\n"
    append text "let overdrive_v = $vgs - abs($instance\[vth\])\n"
    append text "let gate_v = $vin\n"
    append text "let gm_id = abs($instance\[gm\] / i(vdr))\n"
    foreach name $figures {
        append text "echo figure $name \$&$name\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc mirror::main {argv} {
    variable devices
    variable figures
    variable overdrive_tol

    lassign [bench::arguments mirror.tcl $argv] cell path
    set inputs [bench::signoff_inputs]
    dict with inputs {}
    set params [bench::cell mirror $cell $path]

    # Cell parameters
    if {[catch {pelgrom::mirror_units $params} units]} {
        fail "$cell: $units"
    }
    set device [dict get $params device]
    if {![dict exists $devices $device]} {
        fail "no bias for device '$device'"
    }
    lassign [dict get $params fingers] input output
    set nominal [expr {double($output) / $input}]

    bench::require_subckt $netlist $cell

    # Decks, in the run folder only
    set sign [dict get $devices $device sign]
    set reference [expr {[dict get $devices $device rail] eq "ground" ? "0" : "RAIL"}]
    write_file [file join $folder mirror.cir] \
        [circuit $cell $params $header $netlist $vdd $reference]
    write_file [file join $folder mirror_control.cir] \
        [control mirror.cir $seed $device $sign $reference $nominal]

    # Simulation and figures
    set log [bench::ngspice $folder mirror_control.cir mirror.log]
    set found [bench::figures $log $figures]
    dict with found {}
    if {abs($overdrive_v - $pelgrom::overdrive) > $overdrive_tol} {
        fail "bias not settled: overdrive $overdrive_v V"
    }
    if {$input_a <= 0 || $output_a <= 0} {
        fail "currents flow the wrong way: input $input_a A, output $output_a A"
    }

    # Source and bulk share a rail and both drains sit at the shared gate, so
    # the largest voltage across a device is the gate-source voltage.
    if {$gate_v > [dict get $devices $device rating]} {
        fail "$device would see $gate_v V"
    }

    set lines {}
    foreach name $figures {
        lappend lines "$name [dict get $found $name]"
    }
    lappend lines "nominal_ratio $nominal"
    write_file [file join $folder mirror_figures.log] "[join $lines \n]\n"

    # Signed, against the finger ratio
    puts "ratio_error_pct = $ratio_error_pct"
}

mirror::main $argv
