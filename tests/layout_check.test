# ==============================================================================
# layout_check.test   Layout check on built cells and planted copies
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root check layout_check.tcl]

# Scratch folders live outside the project, so that no .ext lands in it.
# tcltest watches a folder of its own for files left behind.
set top [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        layout_check_test.[pid]]
set scratch [file join $top work]
file delete -force $top
file mkdir $scratch [file join $top tcltest]
configure -tmpdir [file join $top tcltest]

set primitives [file join $root cells primitives.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Kind and dict of a cell of cells/primitives.tcl
proc listed {name} {
    foreach {kind other params} [cell_list::read $::primitives] {
        if {$other eq $name} {
            return [list $kind $params]
        }
    }
    error "$name is not in cells/primitives.tcl"
}

proc cell_line {name {params ""}} {
    lassign [listed $name] kind listed_params
    if {$params eq ""} {
        set params $listed_params
    }
    return "tagcells::cell [list $kind $name $params]\n"
}

# Runs the check and returns its exit status and output
proc run_check {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root check layout_check.tcl] \
            {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Problem and error lines of a run, the table and the closing line left out
proc problem_lines {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^\S+: (open ring|missing ring|row end|column end|centroid|can't check)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc magic_command {} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic is not on the PATH"
    }
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic startup file $rcfile"
    }
    return [concat $magic -dnull -noconsole -rcfile $rcfile]
}

# Runs a Magic script of a project tree in a folder, on the cells of a list
proc run_magic {folder script cells} {
    set previous [pwd]
    set ::env(PDK) ihp-sg13g2
    set ::env(TAGCELLS_CELLS) $cells
    cd $folder
    set failed [catch {exec {*}[magic_command] $script < /dev/null 2>@1} output]
    cd $previous
    unset ::env(TAGCELLS_CELLS)
    if {$failed} {
        error "[file tail $script] failed: [lrange [split $output \n] end-5 end]"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Planting
# ------------------------------------------------------------------------------

proc mag_sections {text} {
    set sections {}
    set section (head)
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> next]} {
            lappend sections $section $lines
            set section $next
            set lines {}
        }
        lappend lines $line
    }
    lappend sections $section $lines
    return $sections
}

proc mag_text {sections} {
    set text ""
    foreach {section lines} $sections {
        append text [join $lines \n] \n
    }
    return $text
}

proc tap_section {section} {
    string match *tap* $section
}

# Removes every tap rectangle that starts right of the middle of the taps.
# The top and bottom sides start at the left, so the right side goes.
proc open_ring {text} {
    set sections [mag_sections $text]
    set xs {}
    foreach {section lines} $sections {
        if {[tap_section $section]} {
            foreach line $lines {
                if {[regexp {^rect (-?\d+) -?\d+ (-?\d+) } $line -> x1 x2]} {
                    lappend xs $x1 $x2
                }
            }
        }
    }
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set result {}
    foreach {section lines} $sections {
        if {[tap_section $section]} {
            set lines [lmap line $lines {
                expr {[regexp {^rect (-?\d+) } $line -> left] && $left > $middle ? [continue] : $line}
            }]
        }
        lappend result $section $lines
    }
    return [mag_text $result]
}

proc drop_taps {text} {
    set result {}
    foreach {section lines} [mag_sections $text] {
        if {![tap_section $section]} {
            lappend result $section $lines
        }
    }
    return [mag_text $result]
}

# Device lines of an .ext text with their devices, read as the check does
proc ext_devices {text} {
    set scale 5.0
    set result {}
    set number 0
    foreach line [split $text \n] {
        if {[string match "device *" $line]} {
            lappend result $number [layout_check::ext_device \
                [lrange [layout_check::ext_tokens $line] 1 end] $scale test]
        }
        incr number
    }
    return $result
}

# Removes the device line that the command picks from the numbered devices
proc drop_device {pick text} {
    set lines [split $text \n]
    set number [{*}$pick [ext_devices $text]]
    return [join [lreplace $lines $number $number] \n]
}

# Number of the device at one end: least or greatest x, then y, among the
# units on the given y (or x) line
proc end_device {axis position along end devices} {
    set best ""
    foreach {number device} $devices {
        if {[dict get $device $axis] != $position} {
            continue
        }
        set value [dict get $device $along]
        if {$best eq "" || ($end eq "low" ? $value < $best_value : $value > $best_value)} {
            set best $number
            set best_value $value
        }
    }
    if {$best eq ""} {
        error "no device on $axis $position"
    }
    return $best
}

# Moves every unit of one matched device by dx and dy in nm, which must be
# whole 5 nm steps of the extraction
proc shift_device {name dx dy text} {
    set lines [split $text \n]
    foreach {number device} [ext_devices $text] {
        if {[layout_check::is_dummy $device] || [layout_check::device_name $device] ne $name} {
            continue
        }
        set line [lindex $lines $number]
        if {![regexp {^(device \S+ \S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)(.*)$} $line -> head x y x1 y1 tail]} {
            error "can't move \"$line\""
        }
        set sx [expr {$dx / 5}]
        set sy [expr {$dy / 5}]
        lset lines $number "$head [expr {$x + $sx}] [expr {$y + $sy}] [expr {$x1 + $sx}] [expr {$y1 + $sy}]$tail"
    }
    return [join $lines \n]
}

# A one-cell copy of the clean build, with the .mag and .ext passed through
# the given commands (or left out for "missing"). Returns the check's status
# and output on it, run with the given options.
proc planted {case name {mag_edit ""} {ext_edit ""} {params ""} {options {}}} {
    set folder [file join $::scratch $case]
    file delete -force $folder
    set mag [read_text [file join $::clean mag $name.mag]]
    set ext [read_text [file join $::clean ext $name.ext]]
    if {$mag_edit ne ""} {
        set mag [{*}$mag_edit $mag]
    }
    if {$ext_edit ne ""} {
        set ext [{*}$ext_edit $ext]
    }
    write_text [file join $folder build mag $name.mag] $mag
    if {$ext ne "missing"} {
        write_text [file join $folder build ext $name.ext] $ext
    }
    write_text [file join $folder cells.tcl] [cell_line $name $params]
    run_check -cells [file join $folder cells.tcl] -build [file join $folder build] {*}$options
}

proc missing {text} {
    return missing
}

# ------------------------------------------------------------------------------
# Clean build, extracted in the scratch folder
# ------------------------------------------------------------------------------

set setup_problem ""
if {![file isfile [file join $root build primitives.stamp]]} {
    if {[catch {exec make -C $root < /dev/null 2>@1} output]} {
        set setup_problem "make failed: [lrange [split $output \n] end-5 end]"
    }
}
set clean [file join $scratch clean build]
if {$setup_problem eq ""} {
    file mkdir $clean
    file copy [file join $root build mag] [file join $clean mag]
    if {[catch {run_magic [file dirname $clean] [file join $root check extract.tcl] $primitives} message]} {
        set setup_problem $message
    }
}

test setup {the clean build is copied and extracted} -body {
    set setup_problem
} -result {}

test clean-tree {every cell of the clean tree passes} -body {
    lassign [run_check -cells $primitives -build $clean] status output
    set count [expr {[llength [cell_list::read $primitives]] / 3}]
    list $status [problem_lines $output] [lindex [split [string trimright $output] \n] end] \
        [expr {[llength [split [string trim $output] \n]] == $count + 2}]
} -result [list 0 {} "layout_check: [expr {[llength [cell_list::read $primitives]] / 3}] cells, 0 problems, 0 cells that can't be checked" 1]

# ------------------------------------------------------------------------------
# Expected rings
# ------------------------------------------------------------------------------

test rings-of-kinds {rings expected from the kind and the ring key} -body {
    list [layout_check::expected_rings pair {ring ptap}] \
         [layout_check::expected_rings stack {ring none}] \
         [layout_check::expected_rings ring {ring ntap}] \
         [layout_check::expected_rings npn_pair {}] \
         [layout_check::expected_rings cap_array {}] \
         [layout_check::expected_rings res_string {}] \
         [layout_check::expected_rings strap {}]
} -result {ptap {} ntap ptap {} {} {}}

test rings-bad-key {a ring key of no known flavour fails} -body {
    layout_check::expected_rings pair {ring ptab}
} -returnCodes error -result {ring 'ptab' is neither ptap, ntap nor none}

test centroid-cells {common centroid from the pattern, and a two-device MIM array} -body {
    list [layout_check::common_centroid pair {pattern common_centroid}] \
         [layout_check::common_centroid pair {pattern interdigitated}] \
         [layout_check::common_centroid cap_array {multiplier {2 2}}] \
         [layout_check::common_centroid cap_array {multiplier 6}] \
         [layout_check::common_centroid stack {series 2}]
} -result {1 0 1 0 0}

# ------------------------------------------------------------------------------
# Dummies and rows
# ------------------------------------------------------------------------------

proc unit {class nodes {substrate B} {x 0} {y 0}} {
    dict create model m class $class x $x y $y sizes {} substrate $substrate nodes $nodes
}

test dummy-rules {a dummy has its channel, body or plates shorted} -body {
    lmap device [list \
        [unit mos {B S S}] [unit mos {GA DA S}] [unit mos {B D S}] \
        [unit npn {E a_1# E} E] [unit npn {BA a_1# CA} E] [unit npn {C a_1# C} E] \
        [unit res {a_1# A A}] [unit res {a_1# A T1}] \
        [unit cap {BOT BOT}] [unit cap {TOP BOT}]] {
        layout_check::is_dummy $device
    }
} -result {1 0 0 1 0 0 1 0 1 0}

test device-names {matched devices are named by their nets, the emitter left out} -body {
    list [layout_check::device_name [unit mos {GA S DA}]] \
         [layout_check::device_name [unit mos {GA DA S}]] \
         [layout_check::device_name [unit npn {BB a_9# CB} E]] \
         [layout_check::device_name [unit res {a_1# T1 A}]] \
         [layout_check::device_name [unit cap {TOPA BOT}]]
} -result {GA/DA/S GA/DA/S BB/CB A/T1 TOPA/BOT}

test row-gap-in {corners 100 nm apart share a row} -body {
    set rows [layout_check::lines_of [list [unit mos {B S S} B 0 0] [unit mos {B S S} B 500 100]] y x]
    llength $rows
} -result 2

test row-gap-out {corners 105 nm apart make two rows} -body {
    set rows [layout_check::lines_of [list [unit mos {B S S} B 0 0] [unit mos {B S S} B 500 105]] y x]
    llength $rows
} -result 4

test row-order {units of a row are ordered along it, whatever their order in the file} -body {
    set units [list [unit mos {GB DB S} B 900 0] [unit mos {B S S} B 0 0] [unit mos {GA DA S} B 500 0]]
    set rows [layout_check::lines_of $units y x]
    lmap unit [lindex $rows 1] {dict get $unit x}
} -result {0 500 900}

test row-ends-both-orders {a real unit at either end of a row is reported} -body {
    set left [list [unit mos {GA DA S} B 0 0] [unit mos {B S S} B 500 0]]
    set right [list [unit mos {B S S} B 0 0] [unit mos {GA DA S} B 500 0]]
    list [lmap line [layout_check::dummy_problems c m $left 1] {lindex $line 7}] \
         [lmap line [layout_check::dummy_problems c m $right 1] {lindex $line 7}]
} -result {left right}

# ------------------------------------------------------------------------------
# Ring closure on plain rectangles (nm)
# ------------------------------------------------------------------------------

# A square ring 400 wide around 0 0 4000 4000, right side cut by gap
proc square_ring {gap} {
    set rects {
        {-400 -400 4400 0}
        {-400 4000 4400 4400}
        {-400 0 0 4000}
    }
    if {$gap == 0} {
        lappend rects {4000 0 4400 4000}
    } else {
        lappend rects [list 4000 0 4400 2000] [list 4000 [expr {2000 + $gap}] 4400 4000]
    }
    return $rects
}

test enclosed-closed {a closed ring encloses its middle, not points outside or on it} -body {
    layout_check::enclosed [square_ring 0] {{2000 2000} {5000 2000} {-200 2000} {0 0}}
} -result {1 0 0 1}

test enclosed-gap {a gap of one 5 nm step opens the ring} -body {
    layout_check::enclosed [square_ring 5] {{2000 2000} {100 3900}}
} -result {0 0}

test enclosed-touching {sides that only touch make a closed ring} -body {
    layout_check::enclosed {
        {-400 -400 2000 0} {2000 -400 4400 0} {-400 4000 4400 4400}
        {-400 0 0 4000} {4000 0 4400 4000}
    } {{2000 2000}}
} -result {1}

test ring-missing-shapes {no shape of the flavour is a missing ring} -body {
    layout_check::ring_problems cell_x ntap {} {}
} -result {{cell_x: missing ring: the cell draws no ntap shape}}

# ------------------------------------------------------------------------------
# Open and missing rings on copies
# ------------------------------------------------------------------------------

foreach {name flavour} {
    ring_ptap_4x4          ptap
    pair_hvn_w2_l1_f4_cc   ptap
    pair_hvp_w2_l0p4_f2_id ntap
    npn_1x1_nx1_id         ptap
} {
    test open-$name "$name with its right side removed is an open ring" -body {
        lassign [planted open_$name $name open_ring] status output
        list $status [problem_lines $output]
    } -match glob -result [list 1 [list "$name: open ring: the $flavour shapes *"]]
}

test open-count {an open pair ring leaves every device outside} -body {
    lassign [planted open_count pair_hvn_w2_l1_f4_cc open_ring] status output
    problem_lines $output
} -match glob -result {{pair_hvn_w2_l1_f4_cc: open ring: the ptap shapes leave 10 of 10 devices outside, the first sg13_hv_nmos at *}}

test missing-taps {a ring cell without its tap shapes is a missing ring} -body {
    lassign [planted missing_taps ring_hvntap_8x5 drop_taps] status output
    list $status [problem_lines $output]
} -result {1 {{ring_hvntap_8x5: missing ring: the cell draws no ntap shape}}}

test wrong-flavour {a ptap ring where the dict asks for ntap is a missing ring} -body {
    lassign [listed pair_hvn_w2_l1_f4_cc] kind params
    lassign [planted wrong_flavour pair_hvn_w2_l1_f4_cc "" "" [dict replace $params ring ntap]] status output
    list $status [problem_lines $output]
} -result {1 {{pair_hvn_w2_l1_f4_cc: missing ring: the cell draws no ntap shape}}}

# Finding 3: the ring call taken out of the library in a copy, and the same
# copy without the patch
proc built_copy {case patch name} {
    set folder [file join $::scratch $case]
    file delete -force $folder
    file mkdir $folder
    foreach part {lib cells check} {
        file copy [file join $::root $part] [file join $folder $part]
    }
    if {$patch ne ""} {
        exec patch -p1 -s -d $folder -i $patch < /dev/null 2>@1
    }
    set cells [file join $folder list.tcl]
    write_text $cells [cell_line $name]
    run_magic $folder [file join $folder cells build.tcl] $cells
    run_magic $folder [file join $folder check extract.tcl] $cells
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $folder check layout_check.tcl] \
            -cells $cells -build [file join $folder build] < /dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test ring-call-removed {a copy drawn without its ring call fails with "missing ring"} -body {
    set patch [file join $root tests cases layout ring_call_removed.patch]
    lassign [built_copy ring_call_removed $patch pair_hvn_w2_l1_f4_cc] status output
    list $status [problem_lines $output]
} -result {1 {{pair_hvn_w2_l1_f4_cc: missing ring: the cell draws no ptap shape}}}

test ring-call-kept {the same copy without the patch passes} -body {
    lassign [built_copy ring_call_kept "" pair_hvn_w2_l1_f4_cc] status output
    list $status [problem_lines $output]
} -result {0 {}}

# ------------------------------------------------------------------------------
# End dummies
# ------------------------------------------------------------------------------

test dummy-mos-right {a MOS row without its right dummy} -body {
    lassign [planted dummy_mos pair_hvp_w2_l0p4_f2_id "" {drop_device {end_device y 0 x high}}] status output
    list $status [problem_lines $output]
} -result {1 {{pair_hvp_w2_l0p4_f2_id: row end without a dummy: the right end of the sg13_hv_pmos row at y 0.000 um is GB/DB/S at x 3.500 um}}}

test dummy-short {a MOS row with one of its two right dummies left fails} -body {
    lassign [planted dummy_short pair_hvn_w0p8_l0p5_f5_id "" {drop_device {end_device y 0 x high}}] status output
    list $status [problem_lines $output]
} -result {1 {{pair_hvn_w0p8_l0p5_f5_id: row end short of dummies: the right end of the sg13_hv_nmos row at y 0.000 um holds 1 before GB/DB/S, the dummies key asks for 2}}}

test dummy-count {units of a row with two dummies at each end pass with dummies 2 and fail with 3} -body {
    set units [list [unit mos {B S S} B 0 0] [unit mos {B S S} B 500 0] [unit mos {GA DA S} B 1000 0] \
        [unit mos {B S S} B 1500 0] [unit mos {B S S} B 2000 0]]
    list [layout_check::dummy_problems c m $units 2] \
         [llength [layout_check::dummy_problems c m $units 3]]
} -result {{} 2}

test dummy-rppd-left {an rppd string without its left dummy} -body {
    lassign [planted dummy_rppd res_5k_w2_f4 "" {drop_device {end_device y 430 x low}}] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{res_5k_w2_f4: row end without a dummy: the left end of the rppd row at y 0.430 um is A/T1 at x *}}}

test dummy-mim-row {a MIM row without its right dummy} -body {
    set devices [ext_devices [read_text [file join $clean ext cap_30p_r3.ext]]]
    set ys [lsort -real -unique [lmap {number device} $devices {dict get $device y}]]
    set middle [lindex $ys 1]
    lassign [planted dummy_mim cap_30p_r3 "" [list drop_device [list end_device y $middle x high]]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{cap_30p_r3: row end without a dummy: the right end of the cap_cmim row at y * um is TOP/BOT at x *}}}

test dummy-npn-row {an npn13G2 row without its left dummy} -body {
    set devices [ext_devices [read_text [file join $clean ext npn_1x1_nx1_id.ext]]]
    set y [dict get [lindex $devices 1] y]
    lassign [planted dummy_npn_row npn_1x1_nx1_id "" [list drop_device [list end_device y $y x low]]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x1_nx1_id: row end without a dummy: the left end of the npn13g2 row at y * um is BA/CA at x *}}}

test dummy-npn-ring {the 1:8 npn13G2 array without a dummy of its bottom ring row} -body {
    set devices [ext_devices [read_text [file join $clean ext npn_1x8_nx1_cc.ext]]]
    set xs [lsort -real -unique [lmap {number device} $devices {dict get $device x}]]
    set middle [lindex $xs 2]
    lassign [planted dummy_npn_ring npn_1x8_nx1_cc "" [list drop_device [list end_device x $middle y low]]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x8_nx1_cc: column end without a dummy: the bottom end of the npn13g2 column at x * um is BB/CB at y *}}}

test dummy-mim-quad {the MIM cross-quad without a dummy of its top ring row} -body {
    set devices [ext_devices [read_text [file join $clean ext cap_2x2p_cc.ext]]]
    set xs [lsort -real -unique [lmap {number device} $devices {dict get $device x}]]
    set column [lindex $xs 1]
    lassign [planted dummy_mim_quad cap_2x2p_cc "" [list drop_device [list end_device x $column y high]]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{cap_2x2p_cc: column end without a dummy: the top end of the cap_cmim column at x * um is TOP*/BOT at y *}*}}

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

# Hand value: pair_hvp_w2_l0p4_f2_id is D A A B B D at a gate pitch of
# strip 0.38 um plus L 0.4 um. A's gates sit at 1 and 2, B's at 3 and 4,
# the centre of the six units at 2.5, so A lies one pitch (780 nm) left of
# the centre and B one pitch right.
test centroid-hand {the interdigitated pair's centroids equal the hand value} -body {
    set devices [layout_check::read_ext [file join $clean ext pair_hvp_w2_l0p4_f2_id.ext]]
    set result [layout_check::centroids $devices]
    set pitch [expr {380 + 400}]
    set hand [dict create GA/DA/S [list [expr {-1.0 * $pitch}] 0.0] GB/DB/S [list [expr {1.0 * $pitch}] 0.0]]
    set found {}
    dict for {name offset} [dict get $result offsets] {
        lassign $offset dx dy
        lassign [dict get $hand $name] hx hy
        lappend found $name [expr {abs($dx - $hx) < 0.01 && abs($dy - $hy) < 0.01}]
    }
    set found
} -result {GA/DA/S 1 GB/DB/S 1}

# Hand value: npn_1x1_nx1_id is D A B D at a pitch of 5.8 um, so A lies
# half a pitch left of the centre and B half a pitch right
test centroid-hand-npn {the 1:1 npn pair's centroids equal the hand value} -body {
    set devices [layout_check::read_ext [file join $clean ext npn_1x1_nx1_id.ext]]
    set found {}
    dict for {name offset} [dict get [layout_check::centroids $devices] offsets] {
        lappend found $name [lmap value $offset {format %.1f $value}]
    }
    set found
} -result {BA/CA {-2900.0 0.0} BB/CB {2900.0 0.0}}

test centroid-10nm {a centroid moved by 10 nm fails} -body {
    lassign [planted shift_10 pair_hvn_w2_l1_f4_cc "" {shift_device GA/DA/S 10 0}] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{pair_hvn_w2_l1_f4_cc: centroid off centre: GA/DA/S of the sg13_hv_nmos array lies 10.0 nm from the array centre * (dx 10.0 nm, dy 0.0 nm), more than one 5 nm grid step}}}

test centroid-5nm {a centroid moved by 5 nm passes} -body {
    lassign [planted shift_5 pair_hvn_w2_l1_f4_cc "" {shift_device GA/DA/S 5 0}] status output
    list $status [problem_lines $output]
} -result {0 {}}

proc shift_two {first second text} {
    shift_device GB/DB/S {*}$second [shift_device GA/DA/S {*}$first $text]
}

test centroid-a-worse {A moved 10 nm and B 5 nm reports A only} -body {
    lassign [planted shift_ab pair_hvn_w2_l1_f4_cc "" {shift_two {10 0} {-5 0}}] status output
    list $status [lmap line [problem_lines $output] {lindex $line 4}]
} -result {1 GA/DA/S}

test centroid-b-worse {A moved 5 nm and B 10 nm reports B only} -body {
    lassign [planted shift_ba pair_hvn_w2_l1_f4_cc "" {shift_two {5 0} {-10 0}}] status output
    list $status [lmap line [problem_lines $output] {lindex $line 4}]
} -result {1 GB/DB/S}

test centroid-npn {the 1:8 npn13G2 centre unit moved 10 nm up fails} -body {
    lassign [planted shift_npn npn_1x8_nx1_cc "" {shift_device BA/CA 0 10}] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x8_nx1_cc: centroid off centre: BA/CA of the npn13g2 array lies 10.0 nm *}}}

test centroid-mim {the cross-quad's TOPB units moved 10 nm up fail, 5 nm pass} -body {
    lassign [planted shift_mim_10 cap_2x2p_cc "" {shift_device TOPB/BOT 0 10}] status10 output10
    lassign [planted shift_mim_5 cap_2x2p_cc "" {shift_device TOPB/BOT 0 5}] status5 output5
    list $status10 [problem_lines $output10] $status5 [problem_lines $output5]
} -match glob -result {1 {{cap_2x2p_cc: centroid off centre: TOPB/BOT of the cap_cmim array lies 10.0 nm * (dx 0.0 nm, dy 10.0 nm)*}} 0 {}}

# The row's units all sit at y 0, so B's 5 nm rise lifts the array centre
# by 2.5 nm and leaves B 5.6 nm from it
test centroid-diagonal {B moved 5 nm right and 5 nm up fails} -body {
    lassign [planted shift_diagonal pair_hvn_w2_l1_f4_cc "" {shift_device GB/DB/S 5 5}] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{*GB/DB/S of the sg13_hv_nmos array lies 5.6 nm * (dx 5.0 nm, dy 2.5 nm)*}}}

test centroid-unequal-units {units of unequal size fail} -body {
    set text [read_text [file join $clean ext pair_hvn_w2_l1_f4_cc.ext]]
    regsub {(device msubckt sg13_hv_nmos \S+ \S+ \S+ \S+) l=200} $text {\1 l=210} text
    set path [file join $scratch unequal.ext]
    write_text $path $text
    layout_check::centroids [layout_check::read_ext $path]
} -returnCodes error -match glob -result {units of unequal size *}

test centroid-one-device {a common-centroid array holding one matched device is reported} -body {
    set devices [layout_check::read_ext [file join $clean ext cap_30p_r3.ext]]
    layout_check::centroid_problems cap_x cap_cmim $devices
} -result {{cap_x: centroid off centre: the cap_cmim array holds 1 matched device, a common-centroid cell needs two}}

# ------------------------------------------------------------------------------
# Inputs that can't be read
# ------------------------------------------------------------------------------

proc garble_rect {text} {
    regsub {\nrect (-?\d+) } $text "\nrect \\1x " text
    return $text
}

proc cut_short {text} {
    string range $text 0 [expr {[string first "<< end >>" $text] - 1}]
}

proc garble_device {text} {
    regsub {(\ndevice msubckt sg13_hv_nmos [^\n]*) "S" } $text {\1 } text
    return $text
}

proc add_use {text} {
    return "$text\nuse npn13G2_nx1 QA 0 1 0 0 1 0 0\n"
}

proc unknown_model {text} {
    regsub {\ndevice msubckt sg13_hv_nmos } $text "\ndevice msubckt nokit_nmos " text
    return $text
}

test garbled-mag {a .mag line that can't be parsed fails, naming the line} -body {
    lassign [planted garbled_mag pair_hvn_w2_l1_f4_cc garble_rect] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{pair_hvn_w2_l1_f4_cc: can't check: pair_hvn_w2_l1_f4_cc.mag:*: can't parse "rect *x *"}}}

test short-mag {a .mag cut short fails} -body {
    lassign [planted short_mag ring_ptap_4x4 cut_short] status output
    list $status [problem_lines $output]
} -result {1 {{ring_ptap_4x4: can't check: ring_ptap_4x4.mag: no << end >> line, the file is cut short}}}

test missing-ext {a missing .ext fails} -body {
    lassign [planted missing_ext pair_hvn_w2_l1_f4_cc "" missing] status output
    list $status [problem_lines $output]
} -result {1 {{pair_hvn_w2_l1_f4_cc: can't check: no extraction pair_hvn_w2_l1_f4_cc.ext}}}

test stale-ext {an extraction older than its .mag fails, one as old passes} -body {
    set results {}
    foreach {case age} {stale_ext 10 same_age_ext 0} {
        set folder [file join $::scratch $case]
        file delete -force $folder
        write_text [file join $folder build mag ring_ptap_4x4.mag] [read_text [file join $clean mag ring_ptap_4x4.mag]]
        write_text [file join $folder build ext ring_ptap_4x4.ext] [read_text [file join $clean ext ring_ptap_4x4.ext]]
        write_text [file join $folder cells.tcl] [cell_line ring_ptap_4x4 ""]
        set now [clock seconds]
        file mtime [file join $folder build mag ring_ptap_4x4.mag] $now
        file mtime [file join $folder build ext ring_ptap_4x4.ext] [expr {$now - $age}]
        lassign [run_check -cells [file join $folder cells.tcl] -build [file join $folder build]] status output
        lappend results $status [problem_lines $output]
    }
    set results
} -result {1 {{ring_ptap_4x4: can't check: the extraction ring_ptap_4x4.ext is older than ring_ptap_4x4.mag, so it may describe an earlier drawing}} 0 {}}

test garbled-ext {a device record with a terminal field missing fails} -body {
    lassign [planted garbled_ext pair_hvn_w2_l1_f4_cc "" garble_device] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{pair_hvn_w2_l1_f4_cc: can't check: pair_hvn_w2_l1_f4_cc.ext:*: sg13_hv_nmos has 8 terminal fields, expected 3 terminals of 3}}}

test hierarchical-ext {an extraction with a subcell use fails} -body {
    lassign [planted use_ext npn_1x1_nx1_id "" add_use] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x1_nx1_id: can't check: npn_1x1_nx1_id.ext:*: a subcell use; the extraction must be flat *}}}

test unknown-model {a device of a model the check does not know fails} -body {
    lassign [planted unknown_model pair_hvn_w2_l1_f4_cc "" unknown_model] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{pair_hvn_w2_l1_f4_cc: can't check: *: model 'nokit_nmos' is unknown to the check, which can't tell its dummies}}}

proc drop_devices {text} {
    join [lmap line [split $text \n] {expr {[string match "device *" $line] ? [continue] : $line}}] \n
}

test no-devices {an extraction of a pair with no device fails} -body {
    lassign [planted no_devices pair_hvp_w2_l0p4_f2_id "" drop_devices] status output
    list $status [problem_lines $output]
} -result {1 {{pair_hvp_w2_l0p4_f2_id: can't check: the extraction of pair_hvp_w2_l0p4_f2_id holds no device, so its dummies and centroids can't be checked}}}

test wrong-tech {an extraction of another kit fails} -body {
    set path [file join $scratch nokit.ext]
    write_text $path "tech nokit\nscale 1000 1 0.5\n"
    layout_check::read_ext $path
} -returnCodes error -result {nokit.ext: extracted for nokit}

test unknown-record {an unknown .ext record fails} -body {
    set path [file join $scratch unknown.ext]
    write_text $path "tech ihp-sg13g2\nnod \"SUB\" 0 0 0 0 m1\n"
    layout_check::read_ext $path
} -returnCodes error -result {unknown.ext:2: unknown record "nod"}

test unbuilt-cell {a cell list naming a cell that was not built fails} -body {
    set folder [file join $scratch unbuilt]
    lassign [listed pair_hvn_w2_l1_f4_cc] kind params
    write_text [file join $folder cells.tcl] "tagcells::cell [list $kind pair_unbuilt_x $params]\n"
    lassign [run_check -cells [file join $folder cells.tcl] -build $clean] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{pair_unbuilt_x: can't check: pair_unbuilt_x is listed but not built (*pair_unbuilt_x.mag is missing)}}}

test missing-list {a missing cell list fails} -body {
    lassign [run_check -cells [file join $scratch absent.tcl] -build $clean] status output
    list $status $output
} -match glob -result {1 {layout_check: cell list missing: *absent.tcl}}

test unknown-cell {a cell name not in the list fails} -body {
    lassign [run_check -cells $primitives -build $clean pair_nokit] status output
    list $status $output
} -match glob -result {1 {layout_check: pair_nokit is not in *}}

test one-cell {a named cell is checked alone} -body {
    lassign [run_check -cells $primitives -build $clean ring_ptap_4x4] status output
    list $status [lindex [split $output \n] end]
} -result {0 {layout_check: 1 cells, 0 problems, 0 cells that can't be checked}}

# ------------------------------------------------------------------------------
# Unit files
# ------------------------------------------------------------------------------

# Unit lines of a cell's file as lists, the comment left out
proc unit_file {folder name} {
    set lines {}
    foreach line [split [string trim [read_text [file join $folder $name.txt]]] \n] {
        if {[string index $line 0] ne "#"} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    return $lines
}

proc units_of {case name} {
    set folder [file join $::scratch $case]
    file delete -force $folder
    lassign [run_check -cells $::primitives -build $::clean -units $folder $name] status output
    if {$status != 0} {
        error "the check failed: $output"
    }
    unit_file $folder $name
}

test size-boxes {unit boxes from the sizes: L of a gate and W of a bar or plate along x} -body {
    list [layout_check::size_box mos 10 20 {l=200 w=400} 5.0] \
         [layout_check::size_box res 0 86 {w=400 l=1876} 5.0] \
         [layout_check::size_box cap -10 0 {l=30 w=20} 5.0] \
         [layout_check::size_box npn 0 0 {w1=180 l1=14} 5.0] \
         [layout_check::size_box mos 0 0 {w=400} 5.0]
} -result {{50.0 100.0 1050.0 2100.0} {0.0 430.0 2000.0 9810.0} {-50.0 0.0 50.0 150.0} {} {}}

# Hand count: pair_hvp_w2_l0p4_f2_id is D A A B B D, the gates 0.4 um wide
# and 2 um high on a pitch of strip 0.38 um plus L 0.4 um, the first gate
# one strip from the cell origin
test units-pair {the unit file of the interdigitated pair holds its six gates} -body {
    set hand [list [list cell pair_hvp_w2_l0p4_f2_id 6]]
    foreach {name k} {dummy 0 GA/DA/S 1 GA/DA/S 2 GB/DB/S 3 GB/DB/S 4 dummy 5} {
        set x [expr {0.38 + 0.78 * $k}]
        lappend hand [list $name [format %.3f $x] 0.000 [format %.3f [expr {$x + 0.4}]] 2.000]
    }
    expr {[units_of units_pair pair_hvp_w2_l0p4_f2_id] eq $hand ? "equal" : "differs"}
} -result equal

# Hand count: res_5k_w2_f4 is a dummy, the four segments A-T1 to T3-B and a
# dummy, bars 2 um wide on a pitch of W plus the 0.48 um bar gap, each 9.38 um
# long, all on the same bottom edge
test units-res {the unit file of the rppd string holds its six bars} -body {
    set lines [units_of units_res res_5k_w2_f4]
    set bottom [lindex $lines 1 2]
    set hand [list [list cell res_5k_w2_f4 6]]
    foreach {name k} {dummy 0 A/T1 1 T1/T2 2 T2/T3 3 B/T3 4 dummy 5} {
        set x [expr {2.48 * $k}]
        lappend hand [list $name [format %.3f $x] $bottom [format %.3f [expr {$x + 2.0}]] \
            [format %.3f [expr {$bottom + 9.38}]]]
    }
    list [expr {$lines eq $hand ? "equal" : "differs"}] [expr {$bottom > 0 && $bottom < 1}]
} -result {equal 1}

# Hand count: npn_1x1_nx1_id is D A B D at a pitch of 5.8 um, each unit the
# box of its own npn13G2 subcell
test units-npn {the unit file of the 1:1 npn pair holds four unit subcells} -body {
    set lines [units_of units_npn npn_1x1_nx1_id]
    set names [lmap line [lrange $lines 1 end] {lindex $line 0}]
    set pitches {}
    set sizes {}
    foreach line [lrange $lines 1 end] {
        lassign $line name x1 y1 x2 y2
        lappend pitches [format %.3f [expr {$x1 + 2.9}]]
        lappend sizes [format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    list [lindex $lines 0] $names [lsort -unique $sizes] \
        [expr {[lmap value $pitches {format %.3f [expr {$value - [lindex $pitches 0]}]}] eq {0.000 5.800 11.600 17.400}}]
} -result {{cell npn_1x1_nx1_id 4} {dummy BA/CA BB/CB dummy} {{6.560 6.970}} 1}

# Second calculation of the MOS orientation: every unit box of a MOS cell
# is a gate rectangle of its .mag, and every gate rectangle is a unit
test units-gates {the unit boxes of every MOS cell are its gate rectangles} -body {
    set folder [file join $scratch units_gates]
    file delete -force $folder
    lassign [run_check -cells $primitives -build $clean -units $folder] status output
    set differ {}
    foreach {kind name params} [cell_list::read $primitives] {
        if {$kind ni {pair mirror stack}} {
            continue
        }
        set gates {}
        set section ""
        foreach line [split [read_text [file join $clean mag $name.mag]] \n] {
            regexp {^<< (\S+) >>$} $line -> section
            if {$section in {nmos pmos hvnmos hvpmos} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                lappend gates [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {$value * 0.005}]}]
            }
        }
        set boxes [lmap line [lrange [unit_file $folder $name] 1 end] {lrange $line 1 4}]
        if {[lsort $gates] ne [lsort $boxes] || [llength $gates] == 0} {
            lappend differ $name
        }
    }
    list $status $differ
} -result {0 {}}

test units-output {the check's output is the same with -units, and every cell has a file} -body {
    set folder [file join $scratch units_output]
    file delete -force $folder
    set plain [run_check -cells $primitives -build $clean]
    set with [run_check -cells $primitives -build $clean -units $folder]
    list [expr {$plain eq $with}] \
        [llength [glob -nocomplain -directory $folder *.txt]] \
        [llength [glob -nocomplain -directory $folder *.part]] \
        [unit_file $folder ring_ptap_4x4]
} -result [list 1 [expr {[llength [cell_list::read $primitives]] / 3}] 0 {{cell ring_ptap_4x4 0}}]

test units-stale {a cell that can't be checked leaves no unit file, an old one is removed} -body {
    set folder [file join $scratch units_stale_files]
    file delete -force $folder
    write_text [file join $folder pair_hvn_w2_l1_f4_cc.txt] "cell pair_hvn_w2_l1_f4_cc 0\n"
    lassign [planted units_stale pair_hvn_w2_l1_f4_cc "" missing "" [list -units $folder]] status output
    list $status [problem_lines $output] [glob -nocomplain -directory $folder *]
} -result {1 {{pair_hvn_w2_l1_f4_cc: can't check: no extraction pair_hvn_w2_l1_f4_cc.ext}} {}}

proc drop_use {id text} {
    regsub "\nuse npn13G2_nx1 +$id\n\[^\n\]*\n\[^\n\]*\n\[^\n\]*" $text "" text
    return $text
}

proc widen_use {id text} {
    regsub "(\nuse npn13G2_nx1 +$id\n\[^\n\]*\n\[^\n\]*\n)box -656 -652 656 742" $text {\1box -656 -652 1816 742} text
    return $text
}

test units-no-use {an npn13G2 unit held by no subcell use fails with -units only} -body {
    set folder [file join $scratch units_no_use_files]
    lassign [planted units_no_use npn_1x1_nx1_id {drop_use QA}] plain_status plain_output
    lassign [planted units_no_use npn_1x1_nx1_id {drop_use QA} "" "" [list -units $folder]] status output
    list $plain_status $status [problem_lines $output] [glob -nocomplain -directory $folder *]
} -match glob -result {0 1 {{npn_1x1_nx1_id: can't check: 0 subcell uses hold the npn13g2 unit at (*) um, so its box can't be told}} {}}

proc array_use {id text} {
    regsub "(\nuse npn13G2_nx1 +$id\n)" $text "\\1array 0 1 1160 0 0 0\n" text
    return $text
}

# An arrayed use spans several units, so it gives no unit a box
test units-array {an npn13G2 unit in an arrayed use fails} -body {
    set folder [file join $scratch units_array_files]
    lassign [planted units_array npn_1x1_nx1_id {array_use QA} "" "" [list -units $folder]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x1_nx1_id: can't check: 0 subcell uses hold the npn13g2 unit at (*) um, so its box can't be told}}}

test units-two-uses {an npn13G2 unit held by two subcell uses fails} -body {
    set folder [file join $scratch units_two_files]
    lassign [planted units_two npn_1x1_nx1_id {widen_use QD1} "" "" [list -units $folder]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x1_nx1_id: can't check: 2 subcell uses hold the npn13g2 unit at (*) um, so its box can't be told}}}

proc widen_drop {text} {
    widen_use QD1 [drop_use QA $text]
}

test units-two-units {a subcell use that holds two npn13G2 units fails} -body {
    set folder [file join $scratch units_shared_files]
    lassign [planted units_shared npn_1x1_nx1_id widen_drop "" "" [list -units $folder]] status output
    list $status [problem_lines $output]
} -match glob -result {1 {{npn_1x1_nx1_id: can't check: the subcell use at (*) um holds more than one unit}}}

test units-no-value {-units without a folder fails} -body {
    lassign [run_check -cells $primitives -build $clean -units] status output
    list $status $output
} -match glob -result {1 {layout_check: usage: *-units DIR*}}

# ------------------------------------------------------------------------------
# Wrap-up
# ------------------------------------------------------------------------------

cleanupTests
file delete -force $top
