# ==============================================================================
# overdrive.tcl   On-resistance bench with an unbounded gate drive
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. .. cells benches ron.tcl]

# The gate follows the rail past the device's rating
proc kit_fit::drive {device vdd} {
    return $vdd
}

ron_bench::main $argv
