# ==============================================================================
# table_file.test   Column tables of the sizing scripts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $root sizing table_file.tcl]

test table_file-1.1 {rows are read under their header, comments and blank lines skipped} -body {
    table_file::rows "# note\n\nname  a  b\nx  1.0  -\n" made_up {name a b} name b
} -result {{name x a 1.0}}

test table_file-1.2 {a dash in a column that may not be blank is refused} -body {
    table_file::rows "name a b\nx - 2\n" made_up {name a b} name b
} -returnCodes error -result {made_up:2: a is '-', not a number}

test table_file-1.3 {a word in a number column is refused} -body {
    table_file::rows "name a b\nx 1.0 high\n" made_up {name a b} name
} -returnCodes error -result {made_up:2: b is 'high', not a number}

test table_file-1.4 {a short line and a long line are refused} -body {
    list [catch {table_file::rows "name a b\nx 1.0\n" made_up {name a b} name} one] $one \
         [catch {table_file::rows "name a b\nx 1.0 2.0 3.0\n" made_up {name a b} name} two] $two
} -result {1 {made_up:2: garbled line 'x 1.0'} 1 {made_up:2: garbled line 'x 1.0 2.0 3.0'}}

test table_file-1.5 {a renamed or reordered header is refused} -body {
    list [catch {table_file::rows "name b a\nx 1 2\n" made_up {name a b} name} one] $one
} -result {1 {made_up:1: header is not 'name a b'}}

test table_file-1.6 {a text without a header or without rows is refused} -body {
    list [catch {table_file::rows "# only\n" made_up {name a} name} one] $one \
         [catch {table_file::rows "name a\n" made_up {name a} name} two] $two
} -result {1 {made_up holds no table} 1 {made_up holds no row}}

cleanupTests
