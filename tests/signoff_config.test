# ==============================================================================
# signoff_config.test   Generated sign-off configuration of the primitives
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set script [file join $root cells signoff_config.tcl]
set cases  [file join $here cases signoff_config]
set work   [file join [temporaryDirectory] signoff_config]
file mkdir $work

source $script

# Runs the generator and returns its exit status and output
proc generator {args} {
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel}]} {
        set status 1
    }
    return [list $status [string trim $output]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Committed configuration
# ------------------------------------------------------------------------------

test committed-up-to-date {signoff/primitives.toml is what the generator writes} -body {
    lindex [generator -check] 0
} -result 0

# ------------------------------------------------------------------------------
# Rows from the cell list
# ------------------------------------------------------------------------------

set text [signoff_config::text [signoff_config::calls [file join $cases cells.tcl]]]

test cells-listed {every cell is listed in the order of the cell list} -body {
    regexp {cells = \[\n    "pair_a",\n    "ring_b",\n    "pair_c",\n\]} $text
} -result 1

test rows-per-pair {two benches and four spec rows for each pair, none for the ring} -body {
    list [regexp -all {\[\[bench\]\]} $text] [regexp -all {\[\[spec\]\]} $text] \
         [regexp {ring_b\.} $text]
} -result {4 8 0}

test symmetry-limits {symmetry rows take the bench's limits} -body {
    list [regexp "name   = \"cdrain_a\"\nfigure = \"symmetry_a.cdrain_ratio\"\nmax    = $symmetry::cdrain_max\n" $text] \
         [regexp "name   = \"cgate_c\"\nfigure = \"symmetry_c.cgate_ratio\"\nmax    = $symmetry::cgate_max\n" $text] \
         [regexp "name   = \"ccross_c\"\nfigure = \"symmetry_c.ccross_ff\"\nmax    = $symmetry::ccross_max_ff\n" $text]
} -result {1 1 1}

test limit-from-hand {each max is the Pelgrom limit of its pair} -body {
    set wanted [pelgrom::limit_mv [pelgrom::sigma_mv \
        {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1}]]
    regexp "name      = \"offset_a\"\n.*?max       = $wanted\n" $text
} -result 1

test stack-rows {a stack gets an on-resistance and an off-current bench and row} -body {
    set params {device sg13_hv_nmos W 2 L 0.45 series 2 fingers 1 multiplier 1 dummies 1 ring ptap}
    set stack_text [signoff_config::text [list stack stack_d $params]]
    set table [kit_fit::read_table [file join $root sizing kit_fit.txt]]
    set worst 0.0
    foreach corner [signoff_config::corners] {
        set worst [expr {max($worst, [ron::hand $params $table $corner])}]
    }
    set wanted [ron::limit_ohm $worst]
    list [regexp -all {\[\[bench\]\]} $stack_text] [regexp -all {\[\[spec\]\]} $stack_text] \
         [regexp "name   = \"ron_d\"\nfigure = \"ron_d.ron_ohm\"\nmax    = $wanted\n" $stack_text] \
         [regexp {command = "tclsh cells/benches/ron.tcl stack_d"} $stack_text] \
         [regexp {command = "tclsh cells/benches/ioff.tcl stack_d"} $stack_text] \
         [regexp "name    = \"ioff_d\"\nfigure  = \"ioff_d.err_pct\"\nmin     = -10\nmax     = 10\nunit    = \"%\"\ncorners = \\\[\"tt\", \"ff_leak\"\\\]\nreason  = \"\[^\"\]+\"\n" $stack_text]
} -result {2 2 1 1 1 1}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Values as in the ff_leak corner of signoff/demod.limits.toml
test corner-ff-leak {ff_leak is written once with the demodulator's values} -body {
    list [regexp -all {\[\[corner\]\]} $text] \
         [regexp "\\\[\\\[corner\\\]\\\]\nname    = \"ff_leak\"\nprocess = \"ff\"\nres     = \"bcs\"\ncap     = \"bcs\"\nhbt     = \"bcs\"\nvdd     = 3.6\ntemp    = 85\n" $text]
} -result {1 1}

test corners-all {the rows run at the locked corners and ff_leak} -body {
    signoff_config::corners
} -result {tt ss_slow ff_fast ff_leak}

test corner-missing {an added corner absent from its limits file fails} -body {
    set saved $signoff_config::added_corners
    set signoff_config::added_corners {ff_cold signoff/demod.limits.toml}
    catch {signoff_config::corners} message
    set signoff_config::added_corners $saved
    set message
} -result {signoff/demod.limits.toml has no corner ff_cold}

test corner-twice {an added corner that the locked file holds already fails} -body {
    set saved $signoff_config::added_corners
    set signoff_config::added_corners {tt signoff/demod.limits.toml}
    catch {signoff_config::corners} message
    set signoff_config::added_corners $saved
    set message
} -result {corner tt is already in signoff/primitives.limits.toml}

test ioff-hot-only {a stack listed hot-only runs its off-current row at ff_leak with its reason} -body {
    set saved $signoff_config::ioff_hot_only
    set signoff_config::ioff_hot_only {stack_d "a reason"}
    set params {device sg13_hv_nmos W 2 L 0.45 series 2 fingers 1 multiplier 1 dummies 1 ring ptap}
    set stack_text [signoff_config::text [list stack stack_d $params stack stack_e $params]]
    set signoff_config::ioff_hot_only $saved
    list [regexp "name    = \"ioff_d\"\n\[^\\\[\]*corners = \\\[\"ff_leak\"\\\]\nreason  = \"a reason\"\n" $stack_text] \
         [regexp "name    = \"ioff_e\"\n\[^\\\[\]*corners = \\\[\"tt\", \"ff_leak\"\\\]\n" $stack_text]
} -result {1 1}

test ioff-corner-unknown {an off-current corner that no row runs at fails} -body {
    set saved $signoff_config::ioff_corners
    set signoff_config::ioff_corners {tt fs_slow}
    set params {device sg13_hv_nmos W 2 L 0.45 series 2 fingers 1 multiplier 1 dummies 1 ring ptap}
    catch {signoff_config::text [list stack stack_d $params]} message
    set signoff_config::ioff_corners $saved
    set message
} -result {off-current corner fs_slow is not a corner of the rows}

test mirror-rows {a mirror gets one bench, a sigma row and a mean row from its hand sigma} -body {
    set params {device sg13_hv_nmos W 2 L 1 fingers {2 8} multiplier 1 pattern common_centroid dummies 1 ring ptap}
    set mirror_text [signoff_config::text [list mirror mirror_e $params]]
    set sigma [pelgrom::ratio_sigma_pct $params]
    set limit [pelgrom::limit_pct $sigma]
    set bound [pelgrom::mean_limit_pct $sigma 40]
    list [regexp -all {\[\[bench\]\]} $mirror_text] [regexp -all {\[\[spec\]\]} $mirror_text] \
         [regexp "name      = \"ratio_e\"\nfigure    = \"ratio_e.ratio_error_pct\"\nsamples   = 40\nstatistic = \"sigma\"\nmax       = $limit\n" $mirror_text] \
         [regexp "name      = \"ratio_mean_e\"\nfigure    = \"ratio_e.ratio_error_pct\"\nsamples   = 40\nstatistic = \"mean\"\nmin       = -$bound\nmax       = $bound\n" $mirror_text]
} -result {1 2 1 1}

set kit_model [dvbe::model_facts {*}[dvbe::kit_library]]

test npn-rows {an npn pair gets one bench; ratio 8 rows per temperature and slope against both hand values, ratio 1 an absolute row} -body {
    set calls {
        npn_pair npn_f {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
        npn_pair npn_g {device npn13G2 fingers 2 multiplier 1 pattern interdigitated dummies 1}
    }
    set npn_text [signoff_config::text $calls]
    list [regexp -all {\[\[bench\]\]} $npn_text] [regexp -all {\[\[spec\]\]} $npn_text] \
         [regexp {command = "tclsh cells/benches/dvbe.tcl npn_f"} $npn_text] \
         [regexp "name   = \"dvbe_27_f\"\nfigure = \"dvbe_f.dvbe_err_27_pct\"\nmax    = 3\nunit   = \"%\"\nabout  = \"\[^\"\]*at 27 C\[^\"\]*53.8 mV\"" $npn_text] \
         [regexp "name   = \"dvbe_m40_f\"\nfigure = \"dvbe_f.dvbe_err_m40_pct\"\nmax    = 3\n" $npn_text] \
         [regexp "name   = \"dvbe_85_f\"\nfigure = \"dvbe_f.dvbe_err_85_pct\"\nmax    = 3\n" $npn_text] \
         [regexp "name   = \"slope_f\"\nfigure = \"dvbe_f.slope_err_pct\"\nmax    = 3\nunit   = \"%\"\nabout  = \"\[^\"\]*0.179 mV/K\"" $npn_text] \
         [regexp "name   = \"dvbe_g\"\nfigure = \"dvbe_g.dvbe_abs_mv\"\nmax    = 0.1\nunit   = \"mV\"\n" $npn_text] \
         [regexp {slope_g|dvbe_g\.dvbe_err_pct|dvbe_nf_[a-z0-9]+_g} $npn_text]
} -result {3 12 1 1 1 1 1 1 0}

test npn-nf-rows {ratio 8 gets rows against NF(T) V_T ln 8 of the kit's card, 1 % each and 2 % on the slope} -body {
    set npn_text [signoff_config::text {npn_pair npn_f {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}}]
    set result {}
    foreach {celsius tag} {-40 m40 27 27 85 85} {
        set hand [format %.2f [dvbe::model_mv 8 $celsius $kit_model]]
        lappend result [regexp "name   = \"dvbe_nf_${tag}_f\"\nfigure = \"dvbe_f.dvbe_nf_err_${tag}_pct\"\nmax    = 1\nunit   = \"%\"\nabout  = \"\[^\"\]* $hand mV at hbt_typ\"" $npn_text]
    }
    set slope [format %.4f [dvbe::model_slope_mv_k 8 $kit_model]]
    lappend result [regexp "name   = \"slope_nf_f\"\nfigure = \"dvbe_f.slope_nf_err_pct\"\nmax    = 2\nunit   = \"%\"\nabout  = \"\[^\"\]* $slope mV/K at hbt_typ\"" $npn_text]
    list $result [regexp {54.75 mV} $npn_text]
} -result {{1 1 1 1} 1}

test npn-symmetry-rows {a 1:1 npn pair gets a symmetry bench without corners and three rows; ratio 8 none} -body {
    set calls {
        npn_pair npn_f {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
        npn_pair npn_g {device npn13G2 fingers 2 multiplier 1 pattern interdigitated dummies 1}
    }
    set npn_text [signoff_config::text $calls]
    list [regexp "name       = \"symmetry_g\"\ncommand    = \"tclsh cells/benches/npn_symmetry.tcl npn_g\"\ncell       = \"npn_g\"\nno_corners = \"\[^\"\]+\"\n" $npn_text] \
         [regexp "name   = \"ccollector_g\"\nfigure = \"symmetry_g.ccollector_ratio\"\nmax    = $npn_symmetry::ccollector_max\n" $npn_text] \
         [regexp "name   = \"cbase_g\"\nfigure = \"symmetry_g.cbase_ratio\"\nmax    = $npn_symmetry::cbase_max\n" $npn_text] \
         [regexp "name   = \"ccb_g\"\nfigure = \"symmetry_g.ccb_ff\"\nmax    = $npn_symmetry::ccb_max_ff\nunit   = \"fF\"\n" $npn_text] \
         [regexp {\m(symmetry|ccollector|cbase|ccb)_f\M} $npn_text]
} -result {1 1 1 1 0}

test out-of-reach-rows {a row out of reach gates with its three records, and no row is a stretch row} -body {
    set calls {
        npn_pair npn_1x8_nx1_cc {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}
    }
    set text [signoff_config::text $calls]
    set records [regexp -all -inline {doc/out_of_reach/[a-z0-9_]+\.md} $text]
    list [regexp "name         = \"dvbe_85_1x8_nx1_cc\"\n\[^\\\[\]*cell         = \"npn_1x8_nx1_cc\"\nout_of_reach = \\\[\n" $text] \
         [regexp "name         = \"slope_1x8_nx1_cc\"\n\[^\\\[\]*out_of_reach = \\\[\n" $text] \
         [regexp -all {stretch} $text] [regexp -all {out_of_reach = } $text] [llength [lsort -unique $records]] \
         [llength [lmap record [lsort -unique $records] {expr {[file size [file join $root $record]] > 0 ? 1 : [continue]}}]]
} -result {1 1 0 2 3 3}

test res-rows {a string gets one bench, a resistance row and a tap row when it has taps} -body {
    set calls {
        res_string res_h {device rppd W 2 L 9.375 fingers 4 multiplier 1 dummies 1}
        res_string res_i {device rppd W 2 L 9.375 fingers 1 multiplier 1 dummies 1}
    }
    set res_text [signoff_config::text $calls]
    list [regexp -all {\[\[bench\]\]} $res_text] [regexp -all {\[\[spec\]\]} $res_text] \
         [regexp {command = "tclsh cells/benches/rstring.tcl res_h"} $res_text] \
         [regexp "name   = \"r_h\"\nfigure = \"r_h.r_err_pct\"\nmax    = 2\nunit   = \"%\"\nabout  = \"\[^\"\]*5000.4 Ohm typical at 27 C\"" $res_text] \
         [regexp "name   = \"taps_h\"\nfigure = \"r_h.tap_err_pct\"\nmax    = 0.5\nunit   = \"%\"\n" $res_text] \
         [regexp {taps_i} $res_text]
} -result {2 3 1 1 1 0}

test npn-misnamed {an npn pair not named npn_ fails} -body {
    signoff_config::text {npn_pair pair_q {device npn13G2 fingers 1 multiplier 8 pattern common_centroid dummies 1}}
} -returnCodes error -result {pair_q does not begin with npn_}

test ring-only {a cell list of rings alone has no spec row} -body {
    set calls {ring ring_b {device sg13_hv_nmos ring ptap W 4 L 4}}
    regexp {\[\[spec\]\]} [signoff_config::text $calls]
} -result 0

test fault-entries {each fault is written with its patch, build and the check that must catch it} -body {
    set calls {ring ring_b {device sg13_hv_nmos ring ptap W 4 L 4}}
    set fault_text [signoff_config::text $calls]
    set drc "\[\[fault\]\]\nname  = \"rppd_spacing_cut\"\npatch = \"tests/faults/rppd_spacing_cut.patch\"\nbuild = \"make\"\nfails = \"drc\"\n"
    set ring "\[\[fault\]\]\nname    = \"ring_segment_deleted\"\npatch   = \"tests/faults/ring_segment_deleted.patch\"\nbuild   = \"make\"\ncommand = \"make layout-check\"\nsays    = \"open ring\"\n"
    list [regexp -all {\[\[fault\]\]} $fault_text] \
         [expr {[string first $drc $fault_text] >= 0}] [expr {[string first $ring $fault_text] >= 0}]
} -result {2 1 1}

test fault-patches {every fault's patch exists and says first that it is a deliberate test bug} -body {
    set found {}
    dict for {name fields} $signoff_config::faults {
        set path [file join $root [dict get $fields patch]]
        set head [expr {[file isfile $path] ? [string range [read_text $path] 0 200] : ""}]
        lappend found $name [string match "*deliberate test bug*" $head]
    }
    set found
} -result {rppd_spacing_cut 1 ring_segment_deleted 1}

# ------------------------------------------------------------------------------
# Check mode
# ------------------------------------------------------------------------------

test check-clean {a freshly written file passes the check} -body {
    set target [file join $work clean.toml]
    generator -cells [file join $cases cells.tcl] -out $target
    lindex [generator -check -cells [file join $cases cells.tcl] -out $target] 0
} -result 0

test check-one-step {a max changed by one 0.01 mV step fails the check} -body {
    set target [file join $work step.toml]
    generator -cells [file join $cases cells.tcl] -out $target
    set text [read_text $target]
    regexp {max       = ([0-9.]+)} $text -> value
    set changed [format %.2f [expr {$value + 0.01}]]
    regsub {max       = [0-9.]+} $text "max       = $changed" text
    write_text $target $text
    lindex [generator -check -cells [file join $cases cells.tcl] -out $target] 0
} -result 1

test check-missing {a missing configuration fails the check} -body {
    generator -check -cells [file join $cases cells.tcl] -out [file join $work none.toml]
} -match glob -result {1 *configuration missing*}

test cells-missing {a missing cell list fails} -body {
    generator -check -cells [file join $cases none.tcl] -out [file join $work none.toml]
} -match glob -result {1 *cell list missing*}

test cells-garbled {a garbled cell list fails} -body {
    generator -cells [file join $cases garbled.tcl] -out [file join $work garbled.toml]
} -match glob -result {1 *cannot read*}

test cells-twice {a cell name listed twice fails} -body {
    generator -cells [file join $cases twice.tcl] -out [file join $work twice.toml]
} -match glob -result {1 *listed twice*}

file delete -force $work
cleanupTests
