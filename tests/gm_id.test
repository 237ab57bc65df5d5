# ==============================================================================
# gm_id.test   gm/I_D table of the mirror devices
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root sizing gm_id.tcl]
set bench  [file join $root cells benches mirror.tcl]
set cases  [file join $here cases gm_id]
set mirror_cases [file join $here cases mirror]

source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        gm_id_test.[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs a command and returns its exit status and output.
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS"
                ? [lindex $errorcode 2] : "error: $message"}]
    }
    return [list $status [string trim $output]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc table {name} {
    pelgrom::read_gm_table [file join $::cases $name]
}

# A one-row table as read, with gm_id_v and vgs_v set
proc one_row {gain vgs} {
    dict create {sg13_hv_nmos 2000 1000} [dict create device sg13_hv_nmos w_um 2 l_um 1 \
        corner tt temp_c 27 vov_v 0.250 vgs_v $vgs gm_id_v $gain]
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test gm_id-1.1 {a made-up table is read, keyed by device, W and L in nm} -body {
    set read [table made_up.txt]
    list [lsort [dict keys $read]] [dict get $read {sg13_lv_nmos 1000 1000} gm_id_v]
} -result {{{sg13_hv_nmos 2000 500} {sg13_lv_nmos 1000 1000}} 8.0000}

test gm_id-1.2 {lookup by the dict's W and L} -body {
    set pelgrom::gm_table [file join $cases made_up.txt]
    pelgrom::gm_id sg13_hv_nmos 2.0 0.50
} -cleanup {
    set pelgrom::gm_table ""
} -result 8.0000

test gm_id-1.3 {a size missing from the table is refused, naming the generator} -body {
    set pelgrom::gm_table [file join $cases made_up.txt]
    pelgrom::gm_id sg13_hv_pmos 2 0.5
} -cleanup {
    set pelgrom::gm_table ""
} -returnCodes error -match glob -result {*made_up.txt has no row for sg13_hv_pmos W 2 um L 0.5 um; run sizing/gm_id.tcl}

test gm_id-1.4 {gm/I_D just below q/kT passes} -body {
    dict get [table below_ceiling.txt] {sg13_hv_nmos 2000 500} gm_id_v
} -result 38.6600

foreach {case message} {
    garbled_line.txt {*garbled_line.txt:7: garbled line *}
    not_number.txt   {*not_number.txt:6: gm_id_v is '8.0.0', not a number}
    twice.txt        {*twice.txt:7: sg13_hv_nmos W 2.0 L 0.50 is listed twice}
    renamed.txt      {*renamed.txt:5: header is not *}
    overdrive.txt    {*overdrive.txt:6: made at an overdrive of 0.300 V, the benches run at 0.25 V}
    ceiling.txt      {*ceiling.txt:7: gm/I_D 38.7000 /V lies outside 0 to q/kT (38.7 /V)}
    zero.txt         {*zero.txt:6: gm/I_D 0.0000 /V lies outside *}
    no_rows.txt      {*no_rows.txt holds no row}
    empty.txt        {*empty.txt holds no table}
    absent.txt       {gm/I_D table missing: *absent.txt}
} {
    test gm_id-2.[file rootname $case] "$case is refused" -body {
        table $case
    } -returnCodes error -match glob -result $message
}

# ------------------------------------------------------------------------------
# Comparison of -check
# ------------------------------------------------------------------------------

foreach {label gain vgs expected} {
    equal         7.0     0.8668 {}
    gain-inside   7.0315  0.8668 {}
    gain-outside  7.0385  0.8668 {{sg13_hv_nmos W 2 L 1: gm_id_v moved by 0.55 %}}
    gain-low-in   6.9685  0.8668 {}
    gain-low-out  6.9615  0.8668 {{sg13_hv_nmos W 2 L 1: gm_id_v moved by -0.55 %}}
    vgs-inside    7.0     0.8677 {}
    vgs-outside   7.0     0.8679 {{sg13_hv_nmos W 2 L 1: vgs_v moved by 0.0011 V}}
    vgs-low-out   7.0     0.8657 {{sg13_hv_nmos W 2 L 1: vgs_v moved by -0.0011 V}}
} {
    test gm_id-3.$label "fresh gm/I_D $gain and V_GS $vgs against 7.0 and 0.8668" -body {
        gm_id::compare [one_row 7.0 0.8668] [one_row $gain $vgs]
    } -result $expected
}

test gm_id-3.missing {a size missing from either table is named} -body {
    set other [dict create {sg13_hv_pmos 1000 1000} [dict create device sg13_hv_pmos w_um 1 \
        l_um 1 corner tt temp_c 27 vov_v 0.250 vgs_v 0.9 gm_id_v 6.5]]
    list [gm_id::compare [one_row 7.0 0.8668] $other] [gm_id::compare $other [one_row 7.0 0.8668]]
} -result {{{sg13_hv_nmos W 2 L 1 is not in the fresh run} {sg13_hv_pmos W 1 L 1 is missing from the committed table}} {{sg13_hv_pmos W 1 L 1 is not in the fresh run} {sg13_hv_nmos W 2 L 1 is missing from the committed table}}}

# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

test gm_id-4.1 {sizing/gm_id.txt agrees with a fresh run in ngspice} -body {
    lindex [run [info nameofexecutable] $script -check] 0
} -result 0

test gm_id-4.2 {the committed table names its generator} -body {
    string match "*Generated by sizing/gm_id.tcl*" [read_text [file join $root sizing gm_id.txt]]
} -result 1

test gm_id-4.3 {the committed table has a row for every mirror of cells/primitives.tcl} -body {
    set missing {}
    foreach {name params} [pelgrom::mirrors] {
        if {[catch {pelgrom::gm_id [dict get $params device] [dict get $params W] [dict get $params L]} message]} {
            lappend missing $message
        }
    }
    set missing
} -result {}

# A square-law device has gm/I_D = 2/Vov, 8 per volt at 0.25 V, and mobility
# falling with the field only lowers it.
test gm_id-4.4 {every committed gm/I_D lies between 5 and 8 per volt} -body {
    set outside {}
    dict for {key row} [pelgrom::read_gm_table [file join $root sizing gm_id.txt]] {
        set gain [dict get $row gm_id_v]
        if {$gain <= 5.0 || $gain >= 8.0} {
            lappend outside "$key $gain"
        }
    }
    set outside
} -result {}

test gm_id-4.5 {a cell list without a mirror fails} -body {
    run [info nameofexecutable] $script -check -cells [file join $here cases offset cells.tcl]
} -result {1 {gm_id: no mirror cell in the cell list}}

test gm_id-4.6 {a table that lacks a mirror's size fails the check} -body {
    lassign [run [info nameofexecutable] $script -check -table [file join $cases made_up.txt]] status output
    list $status [string match "*sg13_hv_nmos W 2 L 1 is missing from the committed table*" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Against the mirror bench
# ------------------------------------------------------------------------------

# The bench's reference device has the fingers of the cell's reference in
# one instance, the table's device one finger, so the two agree only if
# gm/I_D does not depend on the finger count.
set folder [file join $scratch bench]
file mkdir $folder
set header [file join $folder header.spice]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set channel [open $header w]
puts $channel "* tt nominal"
puts $channel ".lib $models/cornerMOSlv.lib mos_tt"
puts $channel ".lib $models/cornerMOShv.lib mos_tt"
puts $channel ".temp 27"
close $channel

proc bench_gm_id {cell} {
    set environment [list SIGNOFF_DIR=$::folder SIGNOFF_HEADER=$::header \
        SIGNOFF_NETLIST=[file join $::mirror_cases $cell.spice] SIGNOFF_VDD=3.3 SIGNOFF_CORNER=tt]
    lassign [run env {*}$environment [info nameofexecutable] $::bench \
                 -cells [file join $::mirror_cases cells.tcl] $cell] status output
    if {$status != 0} {
        error "bench failed: $output"
    }
    foreach line [split [read_text [file join $::folder mirror_figures.log]] \n] {
        if {[lindex $line 0] eq "gm_id"} {
            return [lindex $line 1]
        }
    }
    error "bench logged no gm_id"
}

set scratch_table [file join $scratch gm_id.txt]
test gm_id-5.1 {the generator writes a table for the bench test cells} -body {
    lindex [run [info nameofexecutable] $script -cells [file join $mirror_cases cells.tcl] \
        -table $scratch_table] 0
} -result 0

foreach {cell device} {
    mirror_hvn_w1_l1_f2x4_cc sg13_hv_nmos
    mirror_hvp_w1_l1_f2x4_cc sg13_hv_pmos
} {
    test gm_id-5.$device "the table's gm/I_D of $device equals the bench's within 0.5 %" -body {
        set pelgrom::gm_table $scratch_table
        set table_value [pelgrom::gm_id $device 1 1]
        set bench_value [bench_gm_id $cell]
        expr {abs($table_value / $bench_value - 1.0) < 0.005}
    } -cleanup {
        set pelgrom::gm_table ""
    } -result 1
}

file delete -force $scratch
cleanupTests
