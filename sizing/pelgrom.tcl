#!/usr/bin/env tclsh
# ==============================================================================
# pelgrom.tcl   Hand sigmas of pair offset and mirror ratio
# ==============================================================================

namespace eval pelgrom {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Gate overdrive of the offset and mirror benches, and the limit rule of
    # the spec rows
    variable overdrive    0.25
    variable limit_factor 1.4

    # Kit models folder, empty for $PDK_ROOT/ihp-sg13g2
    variable models ""

    # gm/I_D table of sizing/gm_id.tcl, empty for the committed one
    variable gm_table ""
    variable gm_columns {device w_um l_um corner temp_c vov_v vgs_v gm_id_v}

    variable mismatch_files {
        sg13_hv_nmos sg13g2_moshv_mismatch.lib
        sg13_hv_pmos sg13g2_moshv_mismatch.lib
        sg13_lv_nmos sg13g2_moslv_mismatch.lib
        sg13_lv_pmos sg13g2_moslv_mismatch.lib
    }
}

source [file join $pelgrom::root cells cell_list.tcl]

# ------------------------------------------------------------------------------
# Kit coefficients
# ------------------------------------------------------------------------------

proc pelgrom::models_dir {} {
    variable models
    if {$models ne ""} {
        return $models
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's mismatch libraries cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

# Returns delvto (V um), factuo (um), dw and dl (um) of one kit device
proc pelgrom::coefficients {device} {
    variable mismatch_files
    if {![dict exists $mismatch_files $device]} {
        error "no mismatch library for device '$device' (known: [join [dict keys $mismatch_files] {, }])"
    }
    set path [file join [models_dir] [dict get $mismatch_files $device]]
    if {![file readable $path]} {
        error "kit mismatch library missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set params [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set params [string tolower $name] $value
        }
    }

    set prefix [string map {sg13_ sg13g2_} $device]
    set result [dict create]
    foreach key {delvto factuo dw dl} {
        set name ${prefix}_${key}_mm
        if {![dict exists $params $name]} {
            error "coefficient $name missing from $path"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || $value < 0} {
            error "coefficient $name in $path is not a number: '$value'"
        }
        dict set result $key $value
    }

    # dw and dl are printed in metres
    dict set result dw [expr {[dict get $result dw] * 1e6}]
    dict set result dl [expr {[dict get $result dl] * 1e6}]
    return $result
}

# ------------------------------------------------------------------------------
# Hand sigma
# ------------------------------------------------------------------------------

# The kit draws delvto, factuo, w and l once per instance, with sigmas
# delvto_mm/sqrt(A), factuo_mm/sqrt(A), dw_mm and dl_mm, where A is the gate
# area in um2. Magic extracts every finger as an instance of its own, so a
# device is n = fingers * multiplier draws of width W and length L, and only the
# w and l terms shrink with n. The current factor enters through Id/gm = Vov/2:
#   sigma(Vos)^2 = 2 [ dvt^2/A + (Vov/2)^2 (fu^2/A + ((dw/W)^2 + (dl/L)^2) / n) ]
# with A = n W L. The schematic's one instance per device draws l once for all
# fingers, so its l term is n times larger in variance.
# For the library's pairs the current-factor terms add 0.7 to 3 % to the
# threshold term. Over 1000 samples of the extracted netlists the simulated
# sigma lay 2 % below to 7 % above this value, the most for the 0.4 um PMOS
# pair, whose threshold also moves with l.
proc pelgrom::sigma_mv {params} {
    variable overdrive
    foreach key {device W L fingers multiplier} {
        if {![dict exists $params $key]} {
            error "parameter dict lacks '$key'"
        }
    }
    dict with params {}
    foreach {key value} [list W $W L $L fingers $fingers multiplier $multiplier] {
        if {![string is double -strict $value] || $value <= 0} {
            error "parameter $key must be a positive number, not '$value'"
        }
    }

    set kit   [coefficients $device]
    set units [expr {$fingers * $multiplier}]
    set area  [expr {$units * $W * $L}]

    set threshold [expr {[dict get $kit delvto] ** 2 / $area}]
    set beta [expr {[dict get $kit factuo] ** 2 / $area
                    + (([dict get $kit dw] / $W) ** 2 + ([dict get $kit dl] / $L) ** 2) / $units}]
    set variance [expr {2.0 * ($threshold + ($overdrive / 2.0) ** 2 * $beta)}]
    return [expr {1e3 * sqrt($variance)}]
}

# Spec limit from a hand sigma, rounded up to 0.01 mV
proc pelgrom::limit_mv {sigma} {
    variable limit_factor
    return [format %.2f [expr {ceil($limit_factor * $sigma * 100.0 - 1e-6) / 100.0}]]
}

# Reference and output draws of a mirror, fingers times multiplier each
proc pelgrom::mirror_units {params} {
    foreach key {device W L fingers multiplier} {
        if {![dict exists $params $key]} {
            error "parameter dict lacks '$key'"
        }
    }
    dict with params {}
    foreach {key value} [list W $W L $L multiplier $multiplier] {
        if {![string is double -strict $value] || $value <= 0} {
            error "parameter $key must be a positive number, not '$value'"
        }
    }
    if {[catch {llength $fingers} count] || $count != 2} {
        error "mirror fingers must be two counts {reference output}, not '$fingers'"
    }
    foreach count $fingers {
        if {![string is integer -strict $count] || $count < 1 || [string index $count 0] eq "0"} {
            error "mirror fingers must be two counts {reference output}, not '$fingers'"
        }
    }
    lassign $fingers reference output
    return [list [expr {$reference * $multiplier}] [expr {$output * $multiplier}]]
}

# ------------------------------------------------------------------------------
# gm/I_D of the mirror devices
# ------------------------------------------------------------------------------

proc pelgrom::gm_table_path {} {
    variable root
    variable gm_table
    if {$gm_table ne ""} {
        return $gm_table
    }
    return [file join $root sizing gm_id.txt]
}

# Reads a table of sizing/gm_id.tcl as a dict keyed by device, W and L in nm.
# Every line after the header must hold every column, a table made at
# another overdrive than the benches' is refused, and no MOS device has a
# gm/I_D at or above q/kT, its limit in weak inversion.
proc pelgrom::read_gm_table {path} {
    variable gm_columns
    variable overdrive
    if {![file readable $path]} {
        error "gm/I_D table missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header ""
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        if {$header eq ""} {
            if {$fields ne $gm_columns} {
                error "$path:$number: header is not '$gm_columns'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $gm_columns]} {
            error "$path:$number: garbled line '$line'"
        }
        set row [dict create]
        foreach column $gm_columns value $fields {
            if {$column ni {device corner} && ![string is double -strict $value]} {
                error "$path:$number: $column is '$value', not a number"
            }
            dict set row $column $value
        }
        dict with row {}
        if {$w_um <= 0 || $l_um <= 0} {
            error "$path:$number: W and L must be positive"
        }
        if {abs($vov_v - $overdrive) > 1e-6} {
            error "$path:$number: made at an overdrive of $vov_v V, the benches run at $overdrive V"
        }
        set ceiling [expr {1.0 / (8.617333262e-5 * ($temp_c + 273.15))}]
        if {$gm_id_v <= 0 || $gm_id_v >= $ceiling} {
            error "$path:$number: gm/I_D $gm_id_v /V lies outside 0 to q/kT ([format %.1f $ceiling] /V)"
        }
        set key [list $device [expr {round($w_um * 1000)}] [expr {round($l_um * 1000)}]]
        if {[dict exists $table $key]} {
            error "$path:$number: $device W $w_um L $l_um is listed twice"
        }
        dict set table $key $row
    }
    if {$header eq ""} {
        error "$path holds no table"
    }
    if {[dict size $table] == 0} {
        error "$path holds no row"
    }
    return $table
}

# gm/I_D of one finger of the device, mismatch-free, at the mirror bench's
# bias
proc pelgrom::gm_id {device W L} {
    set path [gm_table_path]
    set table [read_gm_table $path]
    set key [list $device [expr {round($W * 1000)}] [expr {round($L * 1000)}]]
    if {![dict exists $table $key]} {
        error "$path has no row for $device W $W um L $L um; run sizing/gm_id.tcl"
    }
    return [dict get $table $key gm_id_v]
}

# ------------------------------------------------------------------------------
# Mirror ratio
# ------------------------------------------------------------------------------

# Ratio error of a mirror with its DOUT held at V(DIN), in %. Both devices sit
# at one gate voltage, so
#   dI/I = dbeta/beta - (gm/Id) dvt
# for each of them, and
#   sigma(ratio)^2 = (gm/Id)^2 dvt^2 (1/A_a + 1/A_b)
#                  + fu^2 (1/A_a + 1/A_b) + ((dw/W)^2 + (dl/L)^2) (1/n_a + 1/n_b)
# with the draws n and areas A = n W L of sigma_mv. gm/Id is the simulated one
# of sizing/gm_id.txt, because the square law's 2/Vov, 8 /V at the bench's
# overdrive, lies 9 to 24 % above it for the library's devices and made this
# value read 9 to 23 % high. Over 1000 samples of the extracted netlists the
# library's mirrors lay 1.00 to 1.06 times it.
proc pelgrom::ratio_sigma_pct {params} {
    lassign [mirror_units $params] units_a units_b
    dict with params {}

    set kit     [coefficients $device]
    set gain    [gm_id $device $W $L]
    set areas   [expr {1.0 / ($units_a * $W * $L) + 1.0 / ($units_b * $W * $L)}]
    set counts  [expr {1.0 / $units_a + 1.0 / $units_b}]

    set threshold [expr {$gain ** 2 * [dict get $kit delvto] ** 2 * $areas}]
    set beta [expr {[dict get $kit factuo] ** 2 * $areas
                    + (([dict get $kit dw] / $W) ** 2 + ([dict get $kit dl] / $L) ** 2) * $counts}]
    return [expr {100.0 * sqrt($threshold + $beta)}]
}

# Spec limit of a ratio sigma, rounded up to 0.01 %
proc pelgrom::limit_pct {sigma} {
    return [limit_mv $sigma]
}

# Bound of the mean ratio error over a row's samples, in %: three standard
# errors of that mean at the largest sigma the sigma row passes, rounded up to
# 0.01 %. A matched mirror with DOUT at V(DIN) has no systematic error beyond
# sigma^2/4, so only sampling noise and a layout fault move the mean.
proc pelgrom::mean_limit_pct {sigma samples} {
    variable limit_factor
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be a count of 2 or more, not '$samples'"
    }
    set bound [expr {3.0 * $limit_factor * $sigma / sqrt($samples)}]
    return [format %.2f [expr {ceil($bound * 100.0 - 1e-6) / 100.0}]]
}

# ------------------------------------------------------------------------------
# Pair and mirror cells of the library
# ------------------------------------------------------------------------------

# Name and parameter dict of every pair or mirror cell of a cell list
proc pelgrom::pairs {{path ""}} {
    return [cell_list::of_kind pair $path]
}

proc pelgrom::mirrors {{path ""}} {
    return [cell_list::of_kind mirror $path]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc pelgrom::main {argv} {
    variable models
    variable gm_table
    set path ""
    set kind pair
    if {[llength $argv] % 2} {
        error "usage: tclsh sizing/pelgrom.tcl ?-kind pair|mirror? ?-cells FILE? ?-models DIR? ?-gm_id FILE?"
    }
    foreach {option value} $argv {
        switch -- $option {
            -kind   { set kind $value }
            -cells  { set path $value }
            -models { set models $value }
            -gm_id  { set gm_table $value }
            default { error "unknown option '$option'" }
        }
    }
    if {$kind ni {pair mirror}} {
        error "kind must be pair or mirror, not '$kind'"
    }

    set cells [expr {$kind eq "pair" ? [pairs $path] : [mirrors $path]}]
    if {[llength $cells] == 0} {
        error "no $kind cell in the cell list"
    }
    set rows {}
    foreach {name params} $cells {
        set row [list $name [dict get $params device] \
                     [dict get $params W] [dict get $params L] \
                     [join [dict get $params fingers] :] [dict get $params multiplier]]
        if {$kind eq "pair"} {
            set sigma [sigma_mv $params]
            lappend row [format %.3f $sigma] [limit_mv $sigma]
        } else {
            set sigma [ratio_sigma_pct $params]
            set gain [gm_id [dict get $params device] [dict get $params W] [dict get $params L]]
            lappend row [format %.3f $gain] [format %.3f $sigma] [limit_pct $sigma] [mean_limit_pct $sigma 40]
        }
        lappend rows $row
    }

    if {$kind eq "pair"} {
        set format "%-26s %-14s %6s %6s %8s %11s %10s %10s"
        puts [format $format cell device W_um L_um fingers multiplier sigma_mV limit_mV]
    } else {
        set format "%-28s %-14s %6s %6s %8s %11s %8s %10s %10s %10s"
        puts [format $format cell device W_um L_um fingers multiplier gm_id_v sigma_pct limit_pct mean_pct]
    }
    foreach row $rows {
        puts [format $format {*}$row]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pelgrom::main $argv} message]} {
        puts stderr "pelgrom: $message"
        exit 1
    }
}
