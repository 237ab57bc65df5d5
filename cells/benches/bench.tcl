# ==============================================================================
# bench.tcl   Steps shared by the project's ngspice benches
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] cell_list.tcl]

namespace eval bench {
    # Prefix of every message, set by the bench that sources this file
    variable name bench

    # Polarity, source rail and largest terminal voltage of every device
    # the library draws
    variable devices {
        sg13_hv_nmos {sign  1 rail ground rating 3.3}
        sg13_lv_nmos {sign  1 rail ground rating 1.5}
        sg13_hv_pmos {sign -1 rail supply rating 3.3}
    }

    # ngspice lines that void a run
    variable errors {^\s*(error|fatal)|simulation\(s\) aborted}

    namespace export fail environment write_file read_file
}

proc bench::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc bench::environment {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        fail "$variable is not set; this bench runs under signoff"
    }
    return $::env($variable)
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Inputs from signoff
# ------------------------------------------------------------------------------

# Run folder, kit header, netlist, supply and seed of a command bench
proc bench::signoff_inputs {} {
    set inputs [dict create \
        folder  [file normalize [environment SIGNOFF_DIR]] \
        header  [file normalize [environment SIGNOFF_HEADER]] \
        netlist [file normalize [environment SIGNOFF_NETLIST]] \
        vdd     [environment SIGNOFF_VDD] \
        seed    [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]]
    foreach key {folder header netlist} {
        if {![file exists [dict get $inputs $key]]} {
            fail "missing: [dict get $inputs $key]"
        }
    }
    set vdd [dict get $inputs vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is not a positive number: '$vdd'"
    }
    set seed [dict get $inputs seed]
    if {$seed ne "" && ![string is integer -strict $seed]} {
        fail "SIGNOFF_SEED is not an integer: '$seed'"
    }
    return $inputs
}

# Cell name and cell list path from the arguments ?-cells FILE? CELL; no
# path means cells/primitives.tcl
proc bench::arguments {script argv} {
    set path ""
    if {[lindex $argv 0] eq "-cells" && [llength $argv] == 3} {
        set path [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1 || [string index [lindex $argv 0] 0] eq "-"} {
        fail "usage: tclsh cells/benches/$script ?-cells FILE? CELL"
    }
    return [list [lindex $argv 0] $path]
}

# Parameter dict of the named cell of one kind in the cell list
proc bench::cell {kind name path} {
    if {[catch {cell_list::of_kind $kind $path} cells]} {
        fail $cells
    }
    if {![dict exists $cells $name]} {
        fail "$name is no $kind cell of [expr {$path eq "" ? "cells/primitives.tcl" : $path}]"
    }
    return [dict get $cells $name]
}

proc bench::require_subckt {netlist cell} {
    set pattern "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s"
    if {![regexp -nocase -line $pattern [read_file $netlist]]} {
        fail "$netlist defines no subcircuit $cell"
    }
}

# Port names of the cell's subcircuit, continuation lines joined, which must
# number exactly as many as the bench connects
proc bench::subckt_ports {netlist cell count} {
    require_subckt $netlist $cell
    set text [regsub -all {\n\s*\+} [read_file $netlist] " "]
    set pattern "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+(\[^\n\]*)$"
    regexp -nocase -line $pattern $text -> rest
    set ports {}
    foreach word [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $rest =]] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports $word
    }
    if {[llength $ports] != $count} {
        fail "$cell in $netlist has [llength $ports] ports ([join $ports { }]), the bench connects $count"
    }
    return $ports
}

# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

# Title, kit header, cell netlist and, for a rail other than ground, the
# rail source
proc bench::deck_head {title header netlist vdd reference} {
    set text "* $title\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n"
    if {$reference ne "0"} {
        append text "VRAIL RAIL 0 dc=$vdd\n"
    }
    return $text
}

# Opening of a control deck: one ngspice thread, the seed when given, and
# the circuit deck sourced
proc bench::control_head {title deck {seed ""}} {
    set text ".title $title control\n.control\nset num_threads=1\n"
    if {$seed ne ""} {
        append text "setseed $seed\n"
    }
    append text "source $deck\n"
    return $text
}

# Mismatch-free copy of a device of the cell, gate GR and drain DR, which a
# bench servos to its threshold plus an overdrive
proc bench::reference_device {device W L fingers multiplier reference start} {
    set width [expr {$W * $fingers}]
    set text "XREF DR GR $reference $reference $device w=${width}u l=${L}u"
    append text " ng=$fingers m=$multiplier mm_ok=0\n"
    append text "VGR GR $reference dc=$start\n"
    append text "VDR DR $reference dc=$start\n"
    return $text
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Runs one control deck in the run folder and returns the log. The kit's
# .spiceinit loads the OSDI models, so a folder without one gets a copy.
# More patterns that void a run can be given as one regular expression.
proc bench::ngspice {folder control log {voids ""}} {
    variable errors
    set init [file join $folder .spiceinit]
    if {![file exists $init]} {
        file copy [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $init
    }

    set ::env(PDK) ihp-sg13g2
    set log_path [file join $folder $log]
    cd $folder
    set status [catch {exec ngspice -b $control >& $log_path} message]
    set text [read_file $log_path]
    if {$status} {
        fail "ngspice failed (see $log_path): $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase $errors $line] || ($voids ne "" && [regexp -nocase $voids $line])} {
            fail "ngspice: [string trim $line] (see $log_path)"
        }
    }
    return $text
}

# Values of the "figure NAME VALUE" lines of a log; every name must be there
# and be a finite number
proc bench::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^figure (\S+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                fail "ngspice printed $name as '$value'"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "ngspice printed no $name"
        }
    }
    return $found
}
