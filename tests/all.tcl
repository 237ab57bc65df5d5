#!/usr/bin/env tclsh
# ==============================================================================
# all.tcl   Run every tcltest suite in its own process
# ==============================================================================

set here [file dirname [file normalize [info script]]]

if {[llength $argv] > 2} {
    puts stderr "usage: all.tcl ?tests-folder? ?misses-file?"
    exit 2
}
set tests_dir   $here
set misses_file [file join $here misses.txt]
if {[llength $argv] >= 1} {
    set tests_dir [file normalize [lindex $argv 0]]
}
if {[llength $argv] == 2} {
    set misses_file [file normalize [lindex $argv 1]]
}

set passed   0
set failed   0
set problems {}
set listed   {}

proc problem {message {count 1}} {
    lappend ::problems $message
    incr ::failed $count
}

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

# Key is "suite test", value is the reason.
set misses [dict create]
if {![file isfile $misses_file]} {
    problem "no misses file $misses_file"
} elseif {[catch {open $misses_file r} channel]} {
    problem "can't read $misses_file: $channel"
} else {
    fconfigure $channel -encoding utf-8
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set where "[file tail $misses_file]:$number"
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $text -> suite name reason]} {
            problem "$where: can't parse \"$text\" (suite.test test-name reason)"
        } elseif {[dict exists $misses "$suite $name"]} {
            problem "$where: $suite $name is listed twice"
        } else {
            dict set misses "$suite $name" $reason
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Suites
# ------------------------------------------------------------------------------

set suites [lsort [glob -nocomplain -types f -directory $tests_dir *.test]]
if {[llength $suites] == 0} {
    problem "no suites (*.test) in $tests_dir"
}

set miss_suites {}
dict for {key reason} $misses {
    set suite [lindex $key 0]
    lappend miss_suites $suite
    if {![file isfile [file join $tests_dir $suite]]} {
        problem "$suite [lindex $key 1]: listed miss of a suite that does not exist"
    }
}

# Passed and skipped tests are printed too, so that a listed miss that now
# passes can be told from one that is not in its suite at all.
set ::env(TCLTEST_OPTIONS) {-verbose {body pass skip error}}
cd [file dirname $tests_dir]

foreach path $suites {
    set suite [file tail $path]
    set start [clock milliseconds]
    puts "running $suite"
    flush stdout

    set summary {}
    set counted 0
    set pass_names {}
    set fail_names {}
    set skip_names {}
    set channel [open |[list [info nameofexecutable] $path < /dev/null 2>@1] r]
    fconfigure $channel -encoding utf-8
    while {[gets $channel line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend pass_names $name
            continue
        }
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend fail_names $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            lappend skip_names $name
        } elseif {[regexp {^(\S+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> file total pass skip fail]} {
            lappend summary [list $file $total $pass $skip $fail]
        }
    }
    flush stdout

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exit status [lindex $code 2]" }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status $message }
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts "$suite took $seconds s"

    # Suite-level faults
    if {$status ne "0"} {
        problem "$suite: crashed ($status)"
    } elseif {[llength $summary] == 0} {
        problem "$suite: printed no tcltest summary"
    } elseif {[llength $summary] > 1} {
        problem "$suite: printed [llength $summary] tcltest summaries"
    }
    if {[llength $summary] == 1} {
        lassign [lindex $summary 0] file total pass skip fail
        if {$file ne $suite} {
            problem "$suite: summary is for $file"
        }
        if {$total == 0} {
            problem "$suite: ran no tests"
        }
        if {$fail != [llength $fail_names]} {
            problem "$suite: summary counts $fail failed, [llength $fail_names] failure reports read"
        }
        if {$skip > 0} {
            problem "$suite: skipped $skip ([join $skip_names {, }])" $skip
        }
        # A suite may set its own -verbose, so pass reports are required
        # only where a listed miss needs them.
        if {$pass != [llength $pass_names] && $suite in $miss_suites} {
            problem "$suite: summary counts $pass passed, [llength $pass_names] pass reports read"
        }
        incr passed $pass
        set counted 1
    }

    # Failed tests
    foreach name $fail_names {
        if {[dict exists $misses "$suite $name"]} {
            lappend listed [list $suite $name [dict get $misses "$suite $name"]]
        } else {
            problem "$suite $name: failed"
        }
    }

    # Listed misses of this suite. A crashed suite already fails the run, so
    # its missing entries are not reported again.
    dict for {key reason} $misses {
        lassign $key miss_suite name
        if {$miss_suite ne $suite || $name in $fail_names} {
            continue
        }
        if {$name in $pass_names} {
            incr passed -$counted
            problem "$suite $name: miss now passes, remove it from [file tail $misses_file]"
        } elseif {$status eq "0" && $counted} {
            problem "$suite $name: listed miss did not run"
        }
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

if {[llength $listed] > 0} {
    puts "\nlisted misses"
    foreach entry $listed {
        puts [format "    %-24s %-32s %s" {*}$entry]
    }
}
if {[llength $problems] > 0} {
    puts "\nfailures"
    foreach message $problems {
        puts "    $message"
    }
}
puts "\n$passed passed, $failed failed"
exit [expr {$failed > 0}]
