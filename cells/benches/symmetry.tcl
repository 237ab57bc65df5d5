#!/usr/bin/env tclsh
# ==============================================================================
# symmetry.tcl   Wiring capacitance symmetry of one MOS pair cell
# ==============================================================================
#
# Usage: tclsh cells/benches/symmetry.tcl CELL

namespace eval symmetry {
    # Limits of the spec rows
    variable cdrain_max    1.05
    variable cgate_max     1.05
    variable ccross_max_ff 0.02

    variable ports {DA DB GA GB S B}

    # SPICE scale factors, m and M both milli
    variable scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc symmetry::fail {message} {
    puts stderr "symmetry: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Value of a SPICE number in base units
proc symmetry::value {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set suffix [string tolower $suffix]
        if {![dict exists $scales $suffix]} {
            error "'$text' is not a number"
        }
        set factor [dict get $scales $suffix]
    }

    # Strip leading zeros so that Tcl never reads the mantissa as octal
    set mantissa [regsub {^([+-]?)0+([0-9])} $mantissa {\1\2}]
    set number [expr {double($mantissa) * $factor}]
    if {abs($number) > 1e300} {
        error "'$text' is not a finite number"
    }
    return $number
}

# Logical lines of a SPICE file, each with the number of its first line.
# Comment lines are dropped first, so a continuation after one joins the
# element line above it.
proc symmetry::lines {text} {
    set result {}
    set number 0
    set current ""
    set first 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {$first == 0} {
                error "line $number: continuation with no line before it"
            }
            append current " " $rest
            continue
        }
        if {$first != 0} {
            lappend result $first $current
        }
        set current $line
        set first $number
    }
    if {$first != 0} {
        lappend result $first $current
    }
    return $result
}

# Ports and capacitors {name node node farads} of the subcircuit of one
# cell, which must hold every port of the list given, the pair's by default
proc symmetry::read_netlist {path cell {ports ""}} {
    if {$ports eq ""} {
        set ports $::symmetry::ports
    }
    if {![file isfile $path]} {
        error "netlist missing: $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    if {[catch {lines $text} logical]} {
        error "$path $logical"
    }
    set defined {}
    foreach {number line} $logical {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend defined [string tolower $name]
        }
    }
    set count [llength [lsearch -all -exact $defined [string tolower $cell]]]
    if {$count == 0} {
        error "$path defines no subcircuit $cell"
    }
    if {$count > 1} {
        error "$path defines subcircuit $cell $count times"
    }

    set inside 0
    set closed 0
    set names {}
    set capacitors {}
    foreach {number line} $logical {
        set line [regsub {\s[$;].*$} $line ""]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set first [string tolower [lindex $fields 0]]

        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                foreach field [lrange $fields 2 end] {
                    if {[string match -nocase params:* $field] || [string first = $field] >= 0} {
                        break
                    }
                    lappend names $field
                }
            }
            continue
        }

        if {$first eq ".ends"} {
            set closed 1
            break
        }
        if {$first eq ".subckt"} {
            error "$path line $number: subcircuit inside $cell"
        }

        # Capacitors hidden in a subcircuit of the file would go uncounted
        if {[string index $first 0] eq "x"} {
            set model ""
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] < 0} {
                    set model [string tolower $field]
                }
            }
            if {$model in $defined} {
                error "$path line $number: $cell is not flat, it instantiates $model"
            }
            continue
        }

        if {[string index $first 0] ne "c"} {
            continue
        }
        if {[llength $fields] < 4} {
            error "$path line $number: capacitor line has too few fields: [string trim $line]"
        }
        if {[llength $fields] > 4} {
            error "$path line $number: capacitor line holds more than two nodes and a value: [string trim $line]"
        }
        lassign $fields name node_a node_b text
        if {[catch {value $text} farads]} {
            error "$path line $number: capacitor $name value $farads"
        }
        if {$farads < 0} {
            error "$path line $number: capacitor $name is negative ($text)"
        }
        lappend capacitors [list $name $node_a $node_b $farads]
    }
    if {!$inside || !$closed} {
        error "$path: subcircuit $cell has no .ends"
    }

    foreach port $ports {
        if {[lsearch -exact -nocase $names $port] < 0} {
            error "subcircuit $cell has no port $port (ports: $names)"
        }
    }
    return [dict create ports $names capacitors $capacitors]
}

# Port a node belongs to, or the node itself. With "rc" parasitics a net's
# pieces are written as NET__suffix.
proc symmetry::net {node {ports ""}} {
    if {$ports eq ""} {
        set ports $::symmetry::ports
    }
    set found [lsearch -exact -nocase $ports [regsub {__.*$} $node ""]]
    if {$found >= 0} {
        return [lindex $ports $found]
    }
    return [string tolower $node]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc symmetry::add {name key amount} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0.0
    }
    dict set sums $key [expr {[dict get $sums $key] + $amount}]
}

# Total capacitance of every net and coupling of every pair of nets, in F.
# A capacitor between two pieces of one net counts for neither. Pieces are
# folded onto the ports given, the pair's by default.
proc symmetry::sums {capacitors {ports ""}} {
    set total [dict create]
    set coupling [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor name node_a node_b farads
        set net_a [net $node_a $ports]
        set net_b [net $node_b $ports]
        if {$net_a eq $net_b} {
            continue
        }
        add total $net_a $farads
        add total $net_b $farads
        add coupling [lsort [list $net_a $net_b]] $farads
    }
    add coupling {DB GA} 0.0
    add coupling {DA GB} 0.0
    return [dict create total $total coupling $coupling]
}

# Larger over smaller total capacitance of each figure's two nets
proc symmetry::ratios {total pairs} {
    set result [dict create]
    foreach {figure one other} $pairs {
        set first  [dict get $total $one]
        set second [dict get $total $other]
        dict set result $figure [expr {max($first, $second) / min($first, $second)}]
    }
    return $result
}

proc symmetry::figures {capacitors} {
    set sums [sums $capacitors]
    set total [dict get $sums total]
    set coupling [dict get $sums coupling]

    foreach net {DA DB GA GB} {
        if {![dict exists $total $net]} {
            error "net $net has no capacitor"
        }
        if {[dict get $total $net] <= 0} {
            error "net $net has a total capacitance of zero"
        }
    }

    set result [ratios $total {cdrain_ratio DA DB cgate_ratio GA GB}]
    set cross_a [dict get $coupling {DB GA}]
    set cross_b [dict get $coupling {DA GB}]
    dict set result ccross_ff [expr {abs($cross_a - $cross_b) * 1e15}]
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc symmetry::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: tclsh cells/benches/symmetry.tcl CELL"
    }
    set cell [lindex $argv 0]
    if {![info exists ::env(SIGNOFF_NETLIST)] || $::env(SIGNOFF_NETLIST) eq ""} {
        fail "SIGNOFF_NETLIST is not set; this bench runs under signoff"
    }

    if {[catch {read_netlist $::env(SIGNOFF_NETLIST) $cell} netlist]} {
        fail $netlist
    }
    if {[catch {figures [dict get $netlist capacitors]} figures]} {
        fail "$cell: $figures"
    }
    dict for {name number} $figures {
        puts "$name = [format %.6g $number]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    symmetry::main $argv
}
