# ==============================================================================
# config_file.tcl   Reader of the sign-off configuration files
# ==============================================================================

namespace eval config_file {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc config_file::read_text {path} {
    if {![file readable $path]} {
        error "missing: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One value of a key: a string, a number, true or false, or an array of
# strings and numbers; an inline table is kept as written
proc config_file::value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [subst -nocommands -novariables $inner]
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        set inner [string trim [regsub {,\s*$} [string trim $inner] ""]]
        while {$inner ne ""} {
            if {![regexp {^("(?:[^"\\]|\\.)*"|[-+0-9.eE]+)\s*(?:,\s*(.*))?$} $inner -> item rest]} {
                error "$where: cannot read array '$text'"
            }
            lappend items [value $item $where]
            set inner [string trim $rest]
        }
        return $items
    }
    error "$where: cannot read value '$text'"
}

# Tables of one configuration file and of those it includes, as a list of
# table name and key dict, in the order read. Included paths are taken from
# the project's root, as signoff takes them.
proc config_file::load {path} {
    variable root
    set tables {}
    set current {}
    set table ""
    set pending ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path:$number"
        if {$pending ne ""} {
            append pending " " [string trim [regsub {\s+#[^"]*$} $line ""]]
            if {[string index [string trim $pending] end] ne "\]"} {
                continue
            }
            set line $pending
            set pending ""
        }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> name]
                || [regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> name]} {
            lappend tables $table $current
            set table $name
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key text]} {
            error "$where: cannot read line '$line'"
        }
        if {$text eq "\[" || ([string index $text 0] eq "\[" && [string index $text end] ne "\]")} {
            set pending "$key = $text"
            continue
        }
        if {[dict exists $current $key]} {
            error "$where: $key given twice"
        }
        dict set current $key [value $text $where]
    }
    if {$pending ne ""} {
        error "$path: array not closed at the end"
    }
    lappend tables $table $current

    set result {}
    foreach {name fields} $tables {
        if {$name eq "" && [dict exists $fields include]} {
            lappend result {*}[load [file join $root [dict get $fields include]]]
        }
        lappend result $name $fields
    }
    return $result
}

# Entries of one table kind, keyed by their name key, each name once
proc config_file::entries {tables kind} {
    set result [dict create]
    foreach {name fields} $tables {
        if {$name ne $kind} {
            continue
        }
        if {![dict exists $fields name]} {
            error "a \[\[$kind\]\] entry has no name"
        }
        set key [dict get $fields name]
        if {[dict exists $result $key]} {
            error "\[\[$kind\]\] $key is given twice"
        }
        dict set result $key $fields
    }
    return $result
}
