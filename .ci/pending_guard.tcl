#!/usr/bin/env tclsh
# ==============================================================================
# pending_guard.tcl   Refuse wildcard pending rows of built configurations
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] > 2} {
    puts stderr "usage: pending_guard.tcl ?pending? ?configuration-folder?"
    exit 2
}
set pending_file [file join $root signoff pending]
set config_dir   [file join $root signoff]
if {[llength $argv] >= 1} {
    set pending_file [lindex $argv 0]
}
if {[llength $argv] == 2} {
    set config_dir [lindex $argv 1]
}

proc shown {path} {
    set prefix "$::root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc refuse {message} {
    puts "pending guard: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Configuration names
# ------------------------------------------------------------------------------

if {![file isdirectory $config_dir]} {
    refuse "no configuration folder [shown $config_dir]"
}

# Limits files are only included by a configuration, so they name none.
set configs [dict create]
foreach path [lsort [glob -nocomplain -types f -directory $config_dir *.toml]] {
    set stem [file rootname [file tail $path]]
    if {[string match *.limits $stem]} {
        continue
    }
    dict set configs $stem $path

    # A top-level name key renames the configuration for signoff. Everything
    # from the first variable on is dropped, so "uart-$variant" gives "uart".
    if {[catch {open $path r} channel]} {
        refuse "can't read [shown $path]: $channel"
    }
    fconfigure $channel -encoding utf-8
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\[} $line]} {
            break
        }
        if {[regexp {^\s*name\s*=\s*(?:"([^"]*)"|'([^']*)')} $line -> basic literal]} {
            set declared [string trimright [lindex [split "$basic$literal" {$}] 0] -]
            if {$declared ne "" && ![dict exists $configs $declared]} {
                dict set configs $declared $path
            }
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

if {![file isfile $pending_file]} {
    refuse "no pending file [shown $pending_file]"
}
if {[catch {open $pending_file r} channel]} {
    refuse "can't read [shown $pending_file]: $channel"
}
fconfigure $channel -encoding utf-8
set lines [split [read -nonewline $channel] \n]
close $channel

set offending {}
set rows 0
set number 0
foreach line $lines {
    incr number
    set text [string trim $line]
    if {$text eq "" || [string index $text 0] eq "#"} {
        continue
    }
    incr rows
    set key [lindex [regexp -inline {^\S+} $text] 0]
    set parts [split $key :]
    set where "[shown $pending_file]:$number"

    if {[llength $parts] < 2 || "" in $parts} {
        lappend offending "$where: can't parse key \"$key\""
        continue
    }
    if {[string first * $key] < 0} {
        continue
    }

    # A variant key (NAME-VARIANT) belongs to the configuration NAME.
    set name [lindex $parts 0]
    dict for {config path} $configs {
        if {[string match $name $config] || [string match "$config-*" $name]} {
            lappend offending "$where: $key has a wildcard while [shown $path] exists"
            break
        }
    }
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

foreach message $offending {
    puts "pending guard: $message"
}
if {[llength $offending] > 0} {
    exit 1
}
puts "pending guard: passed (rows $rows, configurations [dict size $configs])"
