# ==============================================================================
# pictures.test   Datasheet pictures drawn by doc/pictures.py
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root doc pictures.py]
set maker  [file join $here cases pictures make_cases.py]
set counter [file join $here cases pictures count_colour.py]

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

# Draws one case GDS with the unit files of a folder, the cases folder when
# none is given
proc draw_case {folder name {units ""} args} {
    if {$units eq ""} {
        set units $::cases
    }
    run_python $::script --units $units {*}$args $folder [file join $::cases $name.gds]
}

# A folder holding one unit file of the given text
proc unit_folder {case cell text} {
    file delete -force [file join $::scratch units_$case]
    set folder [makeDirectory units_$case]
    set channel [open [file join $folder $cell.txt] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc label_pixels {path} {
    lassign [run_python $::counter $path ff40ff] status output
    if {$status != 0} {
        error "count_colour.py failed: $output"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test make-cases {the generator writes every case} -body {
    lassign [run_python $maker $cases] status output
    list $status [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 6}

test make-unit-cases {the generator writes the unit files and layer files} -body {
    list [llength [glob -nocomplain -directory $cases *.txt]] \
         [llength [glob -nocomplain -directory $cases *.lyp]]
} -result {4 2}

test draw-wide {a 10 x 4 um cell is drawn 600 x 260 px} -body {
    set folder [output_folder wide]
    lassign [draw_case $folder wide] status output
    list $status [pictures_in $folder] [png_size [file join $folder wide.png]]
} -result {0 wide.png {600 260}}

test draw-upright {a 10 x 12 um cell is drawn 600 x 712 px} -body {
    set folder [output_folder upright]
    lassign [draw_case $folder upright] status output
    list $status [png_size [file join $folder upright.png]]
} -result {0 {600 712}}

# The pair's own unit file, the ten units of D A A B B B B A A D on the
# gates of its extraction
test draw-built {a built pair is drawn labelled, 600 px wide and under 80 kB} -body {
    set gds [file join $root build gds pair_hvn_w2_l1_f4_cc.gds]
    if {![file isfile $gds]} {
        error "no $gds, run make first"
    }
    set lines {}
    foreach {name k} {dummy 0 GA/DA/S 1 GA/DA/S 2 GB/DB/S 3 GB/DB/S 4 GB/DB/S 5 GB/DB/S 6
            GA/DA/S 7 GA/DA/S 8 dummy 9} {
        set x [expr {0.38 + 1.38 * $k}]
        lappend lines [format "%s %.3f 0.000 %.3f 2.000" $name $x [expr {$x + 1.0}]]
    }
    set units [unit_folder built pair_hvn_w2_l1_f4_cc "cell pair_hvn_w2_l1_f4_cc 10\n[join $lines \n]\n"]
    set folder [output_folder built]
    lassign [run_python $script --units $units $folder $gds] status output
    set path [file join $folder pair_hvn_w2_l1_f4_cc.png]
    lassign [png_size $path] width height
    list $status $width [expr {$height > 100 && $height < $width}] \
        [expr {[file size $path] < 80000}] [expr {[label_pixels $path] > 0}] \
        [regexp {10 units, labels \d+ px} $output]
} -result {0 600 1 1 1 1}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

test missing-gds {a missing GDS fails and writes nothing} -body {
    set folder [output_folder missing]
    lassign [draw_case $folder no_such_cell] status output
    list $status [pictures_in $folder] [string match "*GDS missing*" $output]
} -result {1 {} 1}

test missing-layers {a missing layer properties file fails} -body {
    set folder [output_folder layers]
    lassign [draw_case $folder wide "" --layers [file join $cases nokit.lyp]] status output
    list $status [pictures_in $folder] [string match "*layer properties missing*" $output]
} -result {1 {} 1}

test missing-kit {a PDK_ROOT without the kit fails} -body {
    set folder [output_folder nokit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    try {
        lassign [draw_case $folder wide] status output
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $status [pictures_in $folder]
} -result {1 {}}

test garbled-gds {a file that is not GDS fails} -body {
    set folder [output_folder garbled]
    lassign [draw_case $folder garbled] status output
    list $status [pictures_in $folder]
} -result {1 {}}

test hidden-only {a cell with shapes on hidden layers only fails} -body {
    set folder [output_folder hidden]
    lassign [draw_case $folder hidden_only] status output
    list $status [pictures_in $folder] [string match "*no shape*" $output]
} -result {1 {} 1}

test two-tops {a GDS with two top cells fails} -body {
    set folder [output_folder tops]
    lassign [draw_case $folder two_tops] status output
    list $status [pictures_in $folder]
} -result {1 {}}

test too-tall {a cell taller than 900 px at 600 px wide fails} -body {
    set folder [output_folder tall]
    lassign [draw_case $folder tall] status output
    list $status [pictures_in $folder] [string match "*too tall*" $output]
} -result {1 {} 1}

test no-folder {a missing output folder fails} -body {
    lassign [draw_case [file join $scratch no_folder] wide] status output
    set status
} -result 1

# ------------------------------------------------------------------------------
# Unit labels
# ------------------------------------------------------------------------------

test labels-drawn {the units of the wide case are labelled, and a cell of no units is not} -body {
    set folder [output_folder labelled]
    lassign [draw_case $folder wide] status output
    set empty [unit_folder empty wide "cell wide 0\n"]
    set bare [output_folder bare]
    lassign [draw_case $bare wide $empty] bare_status bare_output
    list $status [regexp {2 units, labels 24 px} $output] \
        [expr {[label_pixels [file join $folder wide.png]] > 200}] \
        $bare_status [regexp {0 units, no labels} $bare_output] \
        [label_pixels [file join $bare wide.png]]
} -result {0 1 1 0 1 0}

test labels-map {device names map to the labels of their ports} -body {
    set names {GA/DA/S GB/DB/S DIN/DIN/S DIN/DOUT/S G1/D/X1 G4/S/X3 G1/D/S BA/CA BB/CB
        TOPA/BOT TOPB/BOT TOP/BOT A/T1 B/T3 T1/T2 dummy}
    lassign [run_python -B -c "import sys; sys.path.insert(0, sys.argv\[1\]); import pictures; print(' '.join(pictures.unit_label(name) for name in sys.argv\[2:\]))" \
        [file join $root doc] {*}$names] status output
    list $status $output
} -result {0 {A B REF OUT G1 G4 G1 A B A B C R R R d}}

test labels-names {every device name of the library maps to its label, a dummy to d} -body {
    set lines {}
    set k 0
    foreach name {GA/DA/S GB/DB/S DIN/DIN/S DIN/DOUT/S G1/D/X1 G4/S/X3 G1/D/S BA/CA BB/CB
            TOPA/BOT TOPB/BOT TOP/BOT A/T1 B/T3 T1/T2 dummy} {
        set x [expr {1.2 * ($k % 8)}]
        set y [expr {$k < 8 ? 0.2 : 2.2}]
        lappend lines [format "%s %.2f %.2f %.2f %.2f" $name $x $y [expr {$x + 1.0}] [expr {$y + 1.6}]]
        incr k
    }
    set units [unit_folder names wide "cell wide 16\n[join $lines \n]\n"]
    set folder [output_folder names]
    lassign [draw_case $folder wide $units] status output
    list $status [regexp {16 units, labels \d+ px} $output]
} -result {0 1}

# At 56.6 px/um an 11 px A on its plate with half the gap on each side is
# 0.275 um wide, so two A units 0.28 um apart fit and 0.27 um apart do not
test labels-crowded {labels 0.27 um apart fail, 0.28 um apart are drawn at 11 px} -body {
    set result {}
    foreach pitch {0.27 0.28} {
        set text "cell wide 2\nGA/DA/S 1.0 1.0 1.2 3.0\nGA/DA/S [expr {1.0 + $pitch}] 1.0 [expr {1.2 + $pitch}] 3.0\n"
        set folder [output_folder crowded_$pitch]
        lassign [draw_case $folder wide [unit_folder crowded_$pitch wide $text]] status output
        lappend result $status [regexp {labels 11 px|crowd each other even at 11 px} $output]
    }
    set result
} -result {1 1 0 1}

test labels-least-both-orders {the closest pair sets the size, first or last in the file} -body {
    set close "GA/DA/S 1.0 1.0 1.2 3.0\nGA/DA/S 1.28 1.0 1.48 3.0"
    set far "dummy 8.0 1.0 8.2 3.0"
    set result {}
    foreach {case text} [list first "$close\n$far" last "$far\n$close"] {
        set folder [output_folder order_$case]
        lassign [draw_case $folder wide [unit_folder order_$case wide "cell wide 3\n$text\n"]] status output
        lappend result $status [regexp -inline {labels \d+ px} $output]
    }
    set result
} -result {0 {{labels 11 px}} 0 {{labels 11 px}}}

test labels-colour {a shown layer 99 from the label colour fails, 101 from it passes} -body {
    set near [output_folder near]
    lassign [draw_case $near wide "" --layers [file join $cases near_label.lyp]] near_status near_output
    set far [output_folder far]
    lassign [draw_case $far wide "" --layers [file join $cases far_label.lyp]] far_status far_output
    list $near_status [pictures_in $near] [string match "*too close to the unit labels*" $near_output] \
        $far_status [pictures_in $far]
} -result {1 {} 1 0 wide.png}

# ------------------------------------------------------------------------------
# Unit files that must fail
# ------------------------------------------------------------------------------

test units-missing {a missing unit file fails and writes nothing} -body {
    set folder [output_folder units_missing]
    lassign [draw_case $folder wide [unit_folder missing other ""]] status output
    list $status [pictures_in $folder] [string match "*unit file missing*wide.txt*" $output]
} -result {1 {} 1}

test units-option {the unit folder must be given} -body {
    set folder [output_folder units_option]
    lassign [run_python $script $folder [file join $cases wide.gds]] status output
    list $status [pictures_in $folder]
} -result {2 {}}

foreach {case text message} {
    unmapped  "cell wide 1\nGA/DB/S 1.0 1.0 3.0 3.0\n"   "*no label for a unit of device GA/DB/S*"
    unknown   "cell wide 1\nnokit 1.0 1.0 3.0 3.0\n"     "*no label for a unit of device nokit*"
    bar       "cell wide 1\nT1/T1 1.0 1.0 3.0 3.0\n"     "*no label for a unit of device T1/T1*"
    number    "cell wide 1\nGA/DA/S 1.0 1.0x 3.0 3.0\n"  "*wide.txt:2: can't parse*"
    fields    "cell wide 1\nGA/DA/S 1.0 1.0 3.0\n"       "*wide.txt:2: can't parse*"
    short     "cell wide 2\nGA/DA/S 1.0 1.0 3.0 3.0\n"   "*1 unit lines, the cell line says 2*"
    no-cell   "GA/DA/S 1.0 1.0 3.0 3.0\n"                 "*expected \"cell wide COUNT\"*"
    empty     ""                                          "*no cell line*"
    other     "cell upright 0\n"                          "*units of upright, not of wide*"
    outside   "cell wide 1\nGA/DA/S 9.0 1.0 10.1 3.0\n"  "*is empty or outside the cell*"
    flipped   "cell wide 1\nGA/DA/S 3.0 1.0 1.0 3.0\n"   "*is empty or outside the cell*"
} {
    test units-$case "a unit file that fails: $case" -body {
        set folder [output_folder units_$case]
        lassign [draw_case $folder wide [unit_folder $case wide $text]] status output
        list $status [pictures_in $folder] [string match $message $output]
    } -result {1 {} 1}
}

cleanupTests
file delete -force $scratch
