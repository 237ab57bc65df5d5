# ==============================================================================
# overdrive.tcl   Off-current bench with an unbounded drain voltage
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. .. cells benches ioff.tcl]

# The drain follows the rail past the device's rating
proc kit_fit::drive {device vdd} {
    return $vdd
}

ioff::main $argv
