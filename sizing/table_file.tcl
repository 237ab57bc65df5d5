# ==============================================================================
# table_file.tcl   Reader of the sizing scripts' column tables
# ==============================================================================

namespace eval table_file {}

# Rows of a table text as dicts of column and value. '#' lines and blank
# lines are skipped, the first other line must be the header, and every
# line after it must hold every column. Columns named in words may hold
# any word, the others a number; a column named in blanks may read "-",
# which leaves it out of its row.
proc table_file::rows {text path columns {words {}} {blanks {}}} {
    set columns [list {*}$columns]
    set header 0
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        if {!$header} {
            if {$fields ne $columns} {
                error "$path:$number: header is not '[join $columns]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: garbled line '$line'"
        }
        set row [dict create]
        foreach column $columns value $fields {
            if {$column in $words} {
                dict set row $column $value
            } elseif {$value eq "-" && $column in $blanks} {
                continue
            } elseif {![string is double -strict $value]} {
                error "$path:$number: $column is '$value', not a number"
            } else {
                dict set row $column $value
            }
        }
        lappend rows $row
    }
    if {!$header} {
        error "$path holds no table"
    }
    if {[llength $rows] == 0} {
        error "$path holds no row"
    }
    return $rows
}
