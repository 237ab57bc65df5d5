# ==============================================================================
# kit_rules.test   Own LU.b and wide-line measures on generated cases
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set check [file join $root check kit_rules.py]
set maker [file join $here cases kit_rules make_cases.py]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        kit_rules_test.[pid]]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch
set cases [makeDirectory cases]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------------------
# Kit deck on the same cases
# ------------------------------------------------------------------------------
#
# Each case GDS was run once through the kit's main deck (KLayout 0.30.8),
# and the lua_* and lub_* cases also through the maximal deck for LU.a:
#
#   D=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
#   klayout -b -r $D/ihp-sg13g2.drc -rd input=CASE.gds -rd report=CASE.lyrdb \
#       -rd log=CASE.log -rd run_mode=flat -rd threads=1
#   klayout -b -r $D/rule_decks/sg13g2_maximal.drc -rd input=CASE.gds \
#       -rd report=CASE.lyrdb -rd log=CASE.log -rd run_mode=flat -rd threads=1 \
#       -rd latchUpRules=true
#
# Only the deck's LU.a, LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR items were
# read. Every case that the deck fails also fails the script. The cases
# where the two differ are all LU.b cases that the script fails and the
# deck passes, because the deck flags only an N+ shape lying wholly outside
# its 20 um zone, which it grows in octagon steps, and counts a ptap with
# no Cont as a tie.
#
#   case                    deck          script        agree
#   lub_far_19p99           pass          pass  19.990  yes
#   lub_far_20p01           pass          fail  20.010  no, N+ reaches past 20 um
#   lub_near_19p99          pass          fail  21.000  no, N+ starts inside 20 um
#   lub_near_20p01          LU.b          fail  21.000  yes
#   lub_strip_25            pass          fail  26.000  no, the 26 um strip
#   lub_pythagoras          pass          pass  19.453  yes
#   lub_octagon             pass          fail  21.653  no, inside the octagon
#   lub_order_ab, _ba       pass          fail  23.000  no, both strips start inside
#   lub_angled              pass          pass  11.662  yes
#   lub_ridge               pass          pass  10.250  yes
#   lub_no_ptap             LU.b          fail          yes
#   lub_no_cont             pass          fail          no, ptap holds no Cont
#   lub_nwell_only          pass          n/a           yes
#   lua_far_19p99           pass (max.)   pass  19.990  yes
#   lua_far_20p01           LU.a (max.)   fail  20.010  yes
#   lua_other_well          LU.a (max.)   fail          yes
#   lua_order_ab, _ba       pass (max.)   pass   7.000  yes
#
# The cases lub_far_20p00 and lua_far_20p00 (exactly 20 um, which passes)
# and lub_nsd_block and lub_pwell_block (Activ under nSD.block or PWell.block,
# which is no N+ in the substrate) were added later and have not been run
# through the kit's decks.
#   metal1_wide_below       M1.e          fail   0.215  yes
#   metalN_wide_below       MN.e          fail   0.235  yes, N = 2 to 5
#   topmetal2_wide_below    TM2.bR        fail   4.995  yes
#   *_wide_above            pass          pass          yes, every metal
#   *_narrow_below          pass          pass          yes, every metal
#   *_short_below           pass          pass          yes, every metal
#   metal1_f_below          M1.f          fail   0.595  yes
#   metal3_f_below          M3.f          fail   0.595  yes
#   metal1_f_*, metal3_f_*  pass          pass          yes, above, narrow, short
#   metal1_order_ab, _ba    M1.e (2)      fail   0.190  yes
#
# The cases metal1_both_* and metal5_both_* (two lines both wider than the
# width bound, 5 nm under and over the space) were added later. The kit
# deck's M1.e and Mn.e are a separation of the layer from its own wide part,
# which KLayout does not report between two wide lines; the same separation
# in a KLayout Python run at this work gave no pair for two 1.2 um wide
# lines 0.23 um apart, where a wide line beside a narrow one gives 0.230 um.
# The cases themselves have not been run through the kit's decks.
#   metaln_order_ab, _ba    M2.e, M4.e    fail   0.215  yes

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs a script with the project's Python; returns exit status and output
proc run_python {args} {
    set failed [catch {exec $::python {*}$args 2>@1} output options]
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "can't run $::python: $output"
    }
    return [list [expr {$failed ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

proc kit_rules {args} {
    run_python $::check {*}$args
}

# Figure and verdict of one table row; columns are two or more spaces apart
proc table_row {output cell rule} {
    foreach line [split $output \n] {
        set fields [split [regsub -all {\s{2,}} [string trim $line] \t] \t]
        if {[lindex $fields 0] eq $cell && [lindex $fields 1] eq $rule} {
            return [list [lindex $fields 2] [lindex $fields end]]
        }
    }
    return [list "no $rule row for $cell"]
}

# Exit status, figure and verdict of one rule on one case
set outputs [dict create]
proc measure {case rule} {
    if {![dict exists $::outputs $case]} {
        dict set ::outputs $case [kit_rules [file join $::cases $case.gds]]
    }
    lassign [dict get $::outputs $case] status output
    return [list $status {*}[table_row $output $case $rule]]
}

# Exit status and whether the figure lies within 1 nm of the expected one
proc near {case rule expected} {
    lassign [measure $case $rule] status figure
    if {![regexp {^([0-9.]+) um$} $figure -> value]} {
        return [list $status "no figure: $figure"]
    }
    list $status [expr {abs($value - $expected) <= 0.001}]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set klayout_status [catch {exec $python -c "import klayout.db" 2>@1} klayout_message]
if {$klayout_status} {
    puts stderr "kit_rules.test: $python can't import the klayout module: $klayout_message"
}

test python-klayout "$python has the klayout module" -body {
    set klayout_status
} -result 0

test make-cases {the generator writes every case} -body {
    lassign [run_python $maker $cases] status output
    list $status [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 69}

# ------------------------------------------------------------------------------
# Latch-up
# ------------------------------------------------------------------------------

foreach {case rule expected} {
    lub_far_19p99   LU.b {0 {19.990 um} pass}
    lub_far_20p01   LU.b {1 {20.010 um} fail}
    lub_far_20p00   LU.b {0 {20.000 um} pass}
    lub_nsd_block   LU.b {0 {6.000 um} pass}
    lub_pwell_block LU.b {0 {6.000 um} pass}
    lub_near_19p99  LU.b {1 {21.000 um} fail}
    lub_near_20p01  LU.b {1 {21.000 um} fail}
    lub_strip_25    LU.b {1 {26.000 um} fail}
    lub_ridge       LU.b {0 {10.250 um} pass}
    lub_order_ab    LU.b {1 {23.000 um} fail}
    lub_order_ba    LU.b {1 {23.000 um} fail}
    lub_no_ptap     LU.b {1 {no ptap holding Cont} fail}
    lub_no_cont     LU.b {1 {no ptap holding Cont} fail}
    lub_nwell_only  LU.b {0 {n/a, no N+ active outside N-well} n/a}
    lub_nwell_only  LU.a {0 {n/a, no P+ active in N-well} n/a}
    lua_far_19p99   LU.a {0 {19.990 um} pass}
    lua_far_20p01   LU.a {1 {20.010 um} fail}
    lua_far_20p00   LU.a {0 {20.000 um} pass}
    lua_other_well  LU.a {1 {no ntap holding Cont in its N-well} fail}
    lua_order_ab    LU.a {0 {7.000 um} pass}
    lua_order_ba    LU.a {0 {7.000 um} pass}
    lua_far_19p99   LU.b {0 {n/a, no N+ active outside N-well} n/a}
} {
    test $case-$rule "$rule of $case" -body {
        measure $case $rule
    } -result $expected
}

# Far corners, from the shapes written in make_cases.py
test lub_pythagoras-corner {far N+ corner from the ptap corner} -body {
    near lub_pythagoras LU.b [expr {hypot(13.45 - 1.5, 16.85 - 1.5)}]
} -result {0 1}

test lub_angled-corner {far corner of an N+ triangle from a ptap triangle} -body {
    near lub_angled LU.b [expr {hypot(14 - 4, 6 - 0)}]
} -result {0 1}

test lub_octagon-corner {N+ square inside the deck's octagon zone} -body {
    lassign [near lub_octagon LU.b [expr {hypot(21.9 - 2, 10.535 - 2)}]] status close
    list $status $close [lindex [measure lub_octagon LU.b] 2]
} -result {1 1 fail}

# ------------------------------------------------------------------------------
# Wide-line space
# ------------------------------------------------------------------------------

foreach {metal rule below above search suffix} {
    metal1    M1.e   0.215 0.225 0.66 {}
    metal2    Mn.e   0.235 0.245 0.72 { (Metal2)}
    metal3    Mn.e   0.235 0.245 0.72 { (Metal3)}
    metal4    Mn.e   0.235 0.245 0.72 { (Metal4)}
    metal5    Mn.e   0.235 0.245 0.72 { (Metal5)}
    topmetal2 TM2.bR 4.995 5.005 15   {}
} {
    test ${metal}_wide_below "$rule just under the space" -body {
        measure ${metal}_wide_below $rule
    } -result [list 1 "$below um$suffix" fail]

    test ${metal}_wide_above "$rule just over the space" -body {
        measure ${metal}_wide_above $rule
    } -result [list 0 "$above um$suffix" pass]

    test ${metal}_narrow_below "$rule beside a line under the width bound" -body {
        measure ${metal}_narrow_below $rule
    } -result [list 0 "none within $search um" pass]

    test ${metal}_short_below "$rule over a run under the bound" -body {
        measure ${metal}_short_below $rule
    } -result [list 0 "none within $search um" pass]
}

foreach {case rule expected} {
    metal1_f_below  M1.f/Mn.f {1 {0.595 um (Metal1)} fail}
    metal1_f_below  M1.e      {1 {0.595 um} pass}
    metal1_f_above  M1.f/Mn.f {0 {0.605 um (Metal1)} pass}
    metal1_f_narrow M1.f/Mn.f {0 {none within 1.8 um} pass}
    metal1_f_short  M1.f/Mn.f {0 {none within 1.8 um} pass}
    metal3_f_below  M1.f/Mn.f {1 {0.595 um (Metal3)} fail}
    metal3_f_below  Mn.e      {1 {0.595 um (Metal3)} pass}
    metal3_f_above  M1.f/Mn.f {0 {0.605 um (Metal3)} pass}
    metal3_f_narrow M1.f/Mn.f {0 {none within 1.8 um} pass}
    metal3_f_short  M1.f/Mn.f {0 {none within 1.8 um} pass}
    metal1_both_below M1.e    {1 {0.215 um} fail}
    metal1_both_above M1.e    {0 {0.225 um} pass}
    metal5_both_below Mn.e    {1 {0.235 um (Metal5)} fail}
    metal5_both_above Mn.e    {0 {0.245 um (Metal5)} pass}
    metal1_order_ab M1.e      {1 {0.190 um} fail}
    metal1_order_ba M1.e      {1 {0.190 um} fail}
    metaln_order_ab Mn.e      {1 {0.215 um (Metal4)} fail}
    metaln_order_ba Mn.e      {1 {0.215 um (Metal2)} fail}
} {
    test $case-[string map {/ -} $rule] "$rule of $case" -body {
        measure $case $rule
    } -result $expected
}

test limits {limits come from the kit's rule values} -body {
    lassign [kit_rules [file join $cases lub_far_19p99.gds]] status output
    set limits {}
    foreach rule {LU.b LU.a M1.e Mn.e M1.f/Mn.f TM2.bR} {
        foreach line [split $output \n] {
            set fields [split [regsub -all {\s{2,}} [string trim $line] \t] \t]
            if {[lindex $fields 1] eq $rule} {
                lappend limits $rule [lindex $fields 3]
            }
        }
    }
    set limits
} -result {LU.b {<= 20 um} LU.a {<= 20 um} M1.e {>= 0.22 um} Mn.e {>= 0.24 um} M1.f/Mn.f {>= 0.6 um} TM2.bR {>= 5 um}}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

foreach {case message} {
    garbled   {can't read GDS}
    random    {not a GDS stream}
    truncated {can't read GDS}
    empty     {not a GDS stream}
    no_top    {no top cell}
    two_tops  {2 top cells}
    absent    {no such file}
} {
    test bad-$case "$case.gds fails" -body {
        lassign [kit_rules [file join $cases $case.gds]] status output
        list $status [string match "*$case.gds: $message*" $output]
    } -result {1 1}
}

test bad-mixed {a bad file among good ones still fails, the good one is measured} -body {
    lassign [kit_rules [file join $cases lub_far_19p99.gds] [file join $cases garbled.gds]] \
            status output
    list $status [table_row $output lub_far_19p99 LU.b] [lindex [table_row $output garbled.gds -] end]
} -result {1 {{19.990 um} pass} error}

test bad-layer-table {a layer table without pSD fails} -body {
    lassign [kit_rules --layers [file join $cases trimmed.lyp] \
            [file join $cases lub_far_19p99.gds]] status output
    list $status [string match "*lacks pSD.drawing*" $output]
} -result {1 1}

test bad-layer-file {a missing layer table fails} -body {
    lassign [kit_rules --layers [file join $cases absent.lyp] \
            [file join $cases lub_far_19p99.gds]] status output
    list $status [string match "*can't read layer table*" $output]
} -result {1 1}

test bad-rule-values {rule values without Mn_e_cr fail} -body {
    lassign [kit_rules --rules [file join $cases trimmed.json] \
            [file join $cases lub_far_19p99.gds]] status output
    list $status [string match "*lack a number for Mn_e_cr*" $output]
} -result {1 1}

test bad-no-files {no GDS named is a usage error} -body {
    lindex [kit_rules] 0
} -result 2

# ------------------------------------------------------------------------------
# Built primitives
# ------------------------------------------------------------------------------

test built-cells {every built primitive passes, six rows each} -body {
    set files [lsort [glob -nocomplain -directory [file join $root build gds] *.gds]]
    if {[llength $files] == 0} {
        error "no GDS in build/gds, run make first"
    }
    lassign [kit_rules {*}$files] status output
    set rows [regexp -all -line {  (pass|fail|n/a|error)$} $output]
    list $status [expr {$rows == 6 * [llength $files]}]
} -result {0 1}

cleanupTests
file delete -force $scratch
