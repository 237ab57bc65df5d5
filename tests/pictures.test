# ==============================================================================
# pictures.test   Datasheet pictures drawn by doc/pictures.py
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root doc pictures.py]
set maker  [file join $here cases pictures make_cases.py]

# Scratch folders live outside the project, so that no GDS lands in it
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        pictures_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set cases [makeDirectory cases]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set layers [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs a script with the project's Python; returns exit status and output
proc run_python {args} {
    set failed [catch {exec $::python {*}$args 2>@1} output options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "can't run $::python: $output"
    }
    return [list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Fresh output folder for one case
proc output_folder {name} {
    file delete -force [file join $::scratch out_$name]
    makeDirectory out_$name
}

# Width and height from the IHDR chunk of a PNG
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [string range $header 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $header 16 23] II width height
    list $width $height
}

proc pictures_in {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test make-cases {the generator writes every case} -body {
    lassign [run_python $maker $cases] status output
    list $status [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 6}

test draw-wide {a 10 x 4 um cell is drawn 600 x 260 px} -body {
    set folder [output_folder wide]
    lassign [run_python $script $folder [file join $cases wide.gds]] status output
    list $status [pictures_in $folder] [png_size [file join $folder wide.png]]
} -result {0 wide.png {600 260}}

test draw-upright {a 10 x 12 um cell is drawn 600 x 712 px} -body {
    set folder [output_folder upright]
    lassign [run_python $script $folder [file join $cases upright.gds]] status output
    list $status [png_size [file join $folder upright.png]]
} -result {0 {600 712}}

test draw-built {a built pair is drawn 600 px wide and under 80 kB} -body {
    set gds [file join $root build gds pair_hvn_w2_l1_f4_cc.gds]
    if {![file isfile $gds]} {
        error "no $gds, run make first"
    }
    set folder [output_folder built]
    lassign [run_python $script $folder $gds] status output
    set path [file join $folder pair_hvn_w2_l1_f4_cc.png]
    lassign [png_size $path] width height
    list $status $width [expr {$height > 100 && $height < $width}] \
        [expr {[file size $path] < 80000}]
} -result {0 600 1 1}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test missing-gds {a missing GDS fails and writes nothing} -body {
    set folder [output_folder missing]
    lassign [run_python $script $folder [file join $cases no_such_cell.gds]] status output
    list $status [pictures_in $folder] [string match "*GDS missing*" $output]
} -result {1 {} 1}

test missing-layers {a missing layer properties file fails} -body {
    set folder [output_folder layers]
    lassign [run_python $script $folder [file join $cases wide.gds] \
        --layers [file join $cases nokit.lyp]] status output
    list $status [pictures_in $folder] [string match "*layer properties missing*" $output]
} -result {1 {} 1}

test missing-kit {a PDK_ROOT without the kit fails} -body {
    set folder [output_folder nokit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    try {
        lassign [run_python $script $folder [file join $cases wide.gds]] status output
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $status [pictures_in $folder]
} -result {1 {}}

test garbled-gds {a file that is not GDS fails} -body {
    set folder [output_folder garbled]
    lassign [run_python $script $folder [file join $cases garbled.gds]] status output
    list $status [pictures_in $folder]
} -result {1 {}}

test hidden-only {a cell with shapes on hidden layers only fails} -body {
    set folder [output_folder hidden]
    lassign [run_python $script $folder [file join $cases hidden_only.gds]] status output
    list $status [pictures_in $folder] [string match "*no shape*" $output]
} -result {1 {} 1}

test two-tops {a GDS with two top cells fails} -body {
    set folder [output_folder tops]
    lassign [run_python $script $folder [file join $cases two_tops.gds]] status output
    list $status [pictures_in $folder]
} -result {1 {}}

test too-tall {a cell taller than 900 px at 600 px wide fails} -body {
    set folder [output_folder tall]
    lassign [run_python $script $folder [file join $cases tall.gds]] status output
    list $status [pictures_in $folder] [string match "*too tall*" $output]
} -result {1 {} 1}

test no-folder {a missing output folder fails} -body {
    lassign [run_python $script [file join $scratch no_folder] [file join $cases wide.gds]] \
        status output
    set status
} -result 1

cleanupTests
file delete -force $scratch
