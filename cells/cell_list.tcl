# ==============================================================================
# cell_list.tcl   Read cells/primitives.tcl outside Magic
# ==============================================================================

namespace eval cell_list {
    variable found {}
    variable home [file dirname [file normalize [info script]]]
}

# Every tagcells::cell call of the file as kind, name and dict, evaluated in
# a safe interpreter so that the list can hold nothing but those calls
proc cell_list::read {path} {
    variable found
    if {![file readable $path]} {
        error "cell list missing: $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set found {}
    set reader [interp create -safe]
    $reader eval {namespace eval tagcells {}}
    $reader alias tagcells::cell cell_list::record
    try {
        $reader eval $text
    } on error message {
        error "cannot read $path: $message"
    } finally {
        interp delete $reader
    }
    return $found
}

proc cell_list::record {kind name params} {
    variable found
    foreach {other_kind other_name other_params} $found {
        if {$other_name eq $name} {
            error "cell $name is listed twice"
        }
    }
    lappend found $kind $name $params
}

# Name and parameter dict of every cell of one kind, from cells/primitives.tcl
# when no path is given
proc cell_list::of_kind {kind {path ""}} {
    variable home
    if {$path eq ""} {
        set path [file join $home primitives.tcl]
    }
    set result {}
    foreach {other name params} [read $path] {
        if {$other eq $kind} {
            lappend result $name $params
        }
    }
    return $result
}

# Cell name without its kind's prefix, for the row names of its bench
proc cell_list::suffix {cell prefix} {
    if {![string match $prefix* $cell] || [string length $cell] == [string length $prefix]} {
        error "$cell does not begin with $prefix"
    }
    return [string range $cell [string length $prefix] end]
}

# Bench and spec row of a pair cell's offset in signoff/primitives.toml
proc cell_list::offset_row {cell} {
    return offset_[suffix $cell pair_]
}

# Bench and sigma row, and mean row, of a mirror cell's ratio error
proc cell_list::ratio_row {cell} {
    return ratio_[suffix $cell mirror_]
}

proc cell_list::ratio_mean_row {cell} {
    return ratio_mean_[suffix $cell mirror_]
}

# Cell list path from the arguments ?-cells FILE? of a sizing script; an
# empty path means cells/primitives.tcl
proc cell_list::cells_option {argv usage} {
    if {[llength $argv] == 0} {
        return ""
    }
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-cells"} {
        return [lindex $argv 1]
    }
    error "usage: $usage"
}
