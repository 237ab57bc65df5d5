# ==============================================================================
# build.test   Cell names, Magic technology and built views
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases views]
set views [file join $root cells check_views.tcl]

lappend auto_path [file join $root lib]
package require tagcells

# Scratch folders live outside the project, so that no view lands in it
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        build_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kit_rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# The made-up kit nokit has no magicrc, so Magic falls back to its minimum
# technology
set nokit_rcfile [file join $env(PDK_ROOT) nokit libs.tech magic nokit.magicrc]

set pair {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}
set ring {device sg13_hv_nmos ring ptap W 10 L 6}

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
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# Exit status and output of a command
proc run {args} {
    set status 0
    if {[catch {exec {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $output"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Runs BODY inside Magic in FOLDER with the startup file RCFILE. BODY calls
# 'attempt KIND NAME PARAMS', which records the outcome of one tagcells::cell
# call into build/ of FOLDER, and 'record KEY VALUE'. Returns a dict of key to
# {ok|error message} or value.
proc magic_run {folder rcfile body} {
    set script [string map [list @ROOT@ [list $::root] @BODY@ $body] {
        set ::results {}
        proc attempt {kind name params} {
            set tagcells::build_dir [file join [pwd] build]
            if {[catch {tagcells::cell $kind $name $params} message]} {
                lappend ::results $name [list error $message]
            } else {
                lappend ::results $name [list ok $message]
            }
        }
        proc record {key value} {
            lappend ::results $key $value
        }
        if {[catch {
            lappend auto_path [file join @ROOT@ lib]
            package require tagcells
            @BODY@
        } message]} {
            lappend ::results (script) [list error $message]
        }
        set channel [open results.tcl w]
        puts $channel [list $::results]
        close $channel
        quit -noprompt
    }]
    file mkdir $folder
    write_text [file join $folder run.tcl] $script
    set results [file join $folder results.tcl]
    file delete $results
    set previous [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    try {
        run magic -dnull -noconsole -rcfile $rcfile run.tcl
    } finally {
        cd $previous
    }
    if {![file isfile $results]} {
        error "Magic wrote no results"
    }
    set outcome [lindex [read_text $results] 0]
    if {[dict exists $outcome (script)]} {
        error "Magic script failed: [lindex [dict get $outcome (script)] 1]"
    }
    return $outcome
}

proc views {folder name} {
    set found {}
    foreach view [list mag/$name.mag spice/$name.spice gds/$name.gds] {
        if {[file exists [file join $folder build $view]]} {
            lappend found $view
        }
    }
    return $found
}

# Status and whether the message matches a pattern
proc refusal {outcome pattern} {
    lassign $outcome status message
    list $status [string match $pattern $message]
}

# ------------------------------------------------------------------------------
# One name, one cell
# ------------------------------------------------------------------------------

set names [makeDirectory names]
set body "set pair [list $pair]\nset ring [list $ring]\n"
append body {
    attempt pair pair_dup $pair
    record first_mag [file mtime build/mag/pair_dup.mag]
    set channel [open build/spice/pair_dup.spice r]
    record first_spice [read $channel]
    close $channel

    # A second pair of another size, a ring and a name in other case
    attempt pair pair_dup [dict replace $pair W 4]
    record second_pair [lindex $::results end]
    attempt ring pair_dup $ring
    record second_ring [lindex $::results end]
    attempt pair PAIR_DUP $pair
    set channel [open build/spice/pair_dup.spice r]
    record last_spice [read $channel]
    close $channel
    record last_mag [file mtime build/mag/pair_dup.mag]

    # A cell that Magic already holds, and a name that a refused dict left free
    load held_cell -silent
    attempt pair held_cell $pair
    attempt pair pair_mended [dict replace $pair W 0.1]
    record pair_mended_refused [lindex $::results end]
    attempt pair pair_mended $pair

    # A .spice write that fails after the .mag is saved, then the same name
    # into a folder that takes it
    file mkdir build/spice/pair_retry.spice
    attempt pair pair_retry $pair
    record retry_failed [lindex $::results end]
    file delete build/spice/pair_retry.spice
    attempt pair pair_retry $pair
}
if {[catch {magic_run $names $kit_rcfile $body} names_run]} {
    set names_problem $names_run
    set names_run {}
} else {
    set names_problem ""
}

test names-run {the Magic run of the name cases finished} -body {
    set names_problem
} -result {}

# The first record of a name is its first attempt
test name-first {the first pair_dup is built} -body {
    lindex $names_run [expr {[lsearch -exact $names_run pair_dup] + 1}] 0
} -result ok

test name-twice-pair {a second pair of the same name is refused naming name and the first cell} -body {
    refusal [dict get $names_run second_pair] "tagcells: key 'name': 'pair_dup' is already built in this session, as the pair cell 'pair_dup'*"
} -result {error 1}

test name-twice-ring {a ring of the same name is refused too} -body {
    refusal [dict get $names_run second_ring] "tagcells: key 'name': 'pair_dup' is already built*"
} -result {error 1}

test name-other-case {a name that differs only in case is refused} -body {
    refusal [dict get $names_run PAIR_DUP] "tagcells: key 'name': 'PAIR_DUP' is already built in this session, as the pair cell 'pair_dup'*"
} -result {error 1}

test name-first-kept {the refusals leave the first cell's .mag and .spice as they were} -body {
    list [expr {[dict get $names_run first_mag] == [dict get $names_run last_mag]}] \
         [expr {[dict get $names_run first_spice] eq [dict get $names_run last_spice]}] \
         [string match "*.subckt pair_dup DA DB GA GB S B*" [dict get $names_run last_spice]] \
         [views $names pair_dup] [views $names PAIR_DUP]
} -result {1 1 1 {mag/pair_dup.mag spice/pair_dup.spice} {}}

test name-held {a name that Magic already holds is refused and writes nothing} -body {
    list {*}[refusal [dict get $names_run held_cell] "tagcells: key 'name': 'held_cell' names a cell that Magic already holds*"] \
        [views $names held_cell]
} -result {error 1 {}}

test name-after-refusal {a name whose dict was refused can be built once mended} -body {
    list [lindex [dict get $names_run pair_mended_refused] 0] [lindex [dict get $names_run pair_mended] 0]
} -result {error ok}

test name-after-failure {a name whose write failed can be built again} -body {
    list [lindex [dict get $names_run retry_failed] 0] [lindex [dict get $names_run pair_retry] 0] \
         [views $names pair_retry]
} -result {error ok {mag/pair_retry.mag spice/pair_retry.spice}}

# ------------------------------------------------------------------------------
# Magic without the kit's technology
# ------------------------------------------------------------------------------

set minimum [makeDirectory minimum]
set body "set pair [list $pair]\n"
append body {
    record technology [tech name]
    attempt pair pair_minimum $pair
}
if {[catch {magic_run $minimum $nokit_rcfile $body} minimum_run]} {
    set minimum_problem $minimum_run
    set minimum_run {}
} else {
    set minimum_problem ""
}

test nokit-magic {Magic started with the magicrc of nokit has its minimum technology} -body {
    list $minimum_problem [file exists $nokit_rcfile] [dict get $minimum_run technology]
} -result {{} 0 minimum}

test nokit-refused {the library refuses to draw, naming the loaded and the kit's technology} -body {
    list {*}[refusal [dict get $minimum_run pair_minimum] \
        "tagcells: cell 'pair_minimum' not drawn: Magic has the technology 'minimum' loaded, not the kit's ihp-sg13g2*"] \
        [views $minimum pair_minimum]
} -result {error 1 {}}

# cells/build.tcl on a cell list of two cells
set build_list [file join $cases two_cells.tcl]
proc build_run {folder rcfile} {
    set previous [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set ::env(TAGCELLS_CELLS) $::build_list
    try {
        run magic -dnull -noconsole -rcfile $rcfile [file join $::root cells build.tcl]
    } finally {
        unset ::env(TAGCELLS_CELLS)
        cd $previous
    }
}

test nokit-build {cells/build.tcl under nokit exits 1, names the cause and leaves no view} -body {
    set folder [makeDirectory build_nokit]
    lassign [build_run $folder $nokit_rcfile] status output
    list $status [string match "*tagcells: build failed: *technology 'minimum'*" $output] \
         [string match "*tagcells: built*" $output] \
         [glob -nocomplain -directory [file join $folder build] -types f *] \
         [glob -nocomplain -directory [file join $folder build] */*]
} -result {1 1 0 {} {}}

test kit-build {cells/build.tcl with the kit writes both cells, and their views pass} -body {
    set folder [makeDirectory build_kit]
    lassign [build_run $folder $kit_rcfile] status output
    set ::env(TAGCELLS_CELLS) $build_list
    try {
        lassign [run [info nameofexecutable] $views -build [file join $folder build]] checked report
    } finally {
        unset ::env(TAGCELLS_CELLS)
    }
    list $status [string match "*tagcells: built 2 cells*" $output] $checked $report
} -result {0 1 0 {check_views: 2 cells, each with its .mag, .spice and GDS}}

test build-duplicate {cells/build.tcl fails on a list that names one cell twice} -body {
    set folder [makeDirectory build_twice]
    set ::build_list [file join $cases twice.tcl]
    try {
        lassign [build_run $folder $kit_rcfile] status output
    } finally {
        set ::build_list [file join $cases two_cells.tcl]
    }
    list $status [string match "*tagcells: build failed: *'twice_a' is already built*" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# View check
# ------------------------------------------------------------------------------

# A build folder of made-up views of the two cells of two_cells.tcl
proc fake_build {folder {skip ""} {empty ""} {garbled ""}} {
    foreach name {two_pair two_ring} {
        foreach view [list mag/$name.mag spice/$name.spice gds/$name.gds] {
            set path [file join $folder $view]
            if {$view eq $skip} {
                continue
            }
            if {$view eq $empty} {
                write_text $path ""
            } elseif {[file extension $view] eq ".gds" && $view ne $garbled} {
                write_text $path "\x00\x06\x00\x02\x02\x58"
            } else {
                write_text $path "text"
            }
        }
    }
}

set view_root [makeDirectory views]

proc check_views {folder {cells ""}} {
    if {$cells eq ""} {
        set cells $::build_list
    }
    run [info nameofexecutable] $::views -cells $cells -build $folder
}

test views-pass {made-up views of every cell pass} -body {
    set folder [file join $view_root pass]
    fake_build $folder
    check_views $folder
} -result {0 {check_views: 2 cells, each with its .mag, .spice and GDS}}

foreach {label skip empty garbled message} {
    gds-empty   ""                    gds/two_ring.gds   ""                 "two_ring: gds/two_ring.gds is empty"
    gds-missing gds/two_pair.gds      ""                 ""                 "two_pair: gds/two_pair.gds is missing"
    gds-garbled ""                    ""                 gds/two_ring.gds   "two_ring: gds/two_ring.gds is no GDS stream"
    mag-missing mag/two_ring.mag      ""                 ""                 "two_ring: mag/two_ring.mag is missing"
    spice-empty ""                    spice/two_pair.spice ""               "two_pair: spice/two_pair.spice is empty"
} {
    test views-$label "$label fails naming the cell" -body {
        set folder [file join $view_root $label]
        fake_build $folder $skip $empty $garbled
        lassign [check_views $folder] status output
        list $status [string match "check_views: 1 views are missing or broken:*$message" $output]
    } -result {1 1}
}

test views-no-list {a missing cell list fails} -body {
    lassign [check_views [file join $view_root pass] [file join $cases none.tcl]] status output
    list $status [string match "check_views: cell list missing: *none.tcl" $output]
} -result {1 1}

test views-empty-list {a cell list without cells fails} -body {
    lassign [check_views [file join $view_root pass] [file join $cases no_cells.tcl]] status output
    list $status [string match "check_views: no cell in *no_cells.tcl" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# make with the made-up kit nokit
# ------------------------------------------------------------------------------

# A copy of the sources, so that the project's own build/ is left alone
proc source_copy {folder} {
    lassign [run git -C $::root ls-files --cached --others --exclude-standard] status files
    if {$status != 0} {
        error "git ls-files failed: $files"
    }
    foreach file [split $files \n] {
        if {$file eq "" || ![file isfile [file join $::root $file]]} {
            continue
        }
        file mkdir [file join $folder [file dirname $file]]
        file copy [file join $::root $file] [file join $folder $file]
    }
}

test make-nokit {make PDK=nokit fails, names the technology and leaves no view and no stamp} -body {
    set folder [makeDirectory make_nokit]
    source_copy $folder
    lassign [run make -C $folder PDK=nokit] status output
    list [expr {$status != 0}] [string match "*Magic has the technology 'minimum' loaded*" $output] \
         [file exists [file join $folder build primitives.stamp]] \
         [glob -nocomplain -directory [file join $folder build] mag spice gds]
} -result {1 1 0 {}}

cleanupTests
file delete -force $scratch
