#!/usr/bin/env tclsh
# ==============================================================================
# layout_check.tcl   Guard rings, end dummies and centroids of built cells
# ==============================================================================
#
# Usage: tclsh check/layout_check.tcl ?-cells FILE? ?-build DIR? ?-units DIR?
# ?CELL ...? after `make` and check/extract.tcl. TAGCELLS_CELLS names another
# cell list, as for cells/build.tcl. -units also writes DIR/CELL.txt with the
# name and box of every unit, for the datasheet pictures.

namespace eval layout_check {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Magic's unit of a .mag without magscale in the kit's technology, nm
    variable lambda_nm 10.0

    # Largest distance of a common-centroid device from the array centre, nm
    variable grid_nm 5.0

    # Largest gap between unit corners of one row or column, nm. The
    # smallest gate pitch of the library is 510 nm (0.38 um strip, L 0.13 um).
    variable line_gap_nm 100.0

    # Tap layers of each ring flavour, as Magic writes them in a .mag
    variable tap_layers {
        ptap {ptapdiff ptapdiffcont hvptapdiff hvptapdiffcont}
        ntap {ntapdiff ntapdiffcont hvntapdiff hvntapdiffcont}
    }

    # Least token count of each .ext record
    variable ext_records {
        timestamp 2  version 2  tech 2  style 2  scale 4  resistclasses 1
        parameters 2  port 8  node 7  substrate 7  equiv 3  cap 4  device 7
        merge 3  killnode 2  attr 8  distance 4  resist 4  subcap 3
        abstract 1  primitive 1  fet 12  adjust 4  use 9
    }

    # Class of each kit model, which sets its terminals after the substrate:
    # gate, source and drain of a MOS finger, base, emitter and collector of
    # an npn13G2, body and both heads of an rppd bar, top and bottom plate
    # of a MIM.
    variable models {
        sg13_lv_nmos mos  sg13_hv_nmos mos  sg13_lv_pmos mos  sg13_hv_pmos mos
        npn13g2 npn  rppd res  cap_cmim cap
    }
    variable terminals {mos 3 npn 3 res 3 cap 2}
}

source [file join $layout_check::root cells cell_list.tcl]

# ------------------------------------------------------------------------------
# Expected rings and centroids
# ------------------------------------------------------------------------------

# Ring flavours that a cell must have, from its kind and dict. A MOS cell
# with ring none has tap rows only, which are no ring. The npn13G2 pair has
# no ring key, but its substrate grid is closed by an outer ptap loop that
# ties the substrate of every edge unit, so that loop is expected; a side
# left out would leave those units tied on three sides only.
proc layout_check::expected_rings {kind params} {
    switch -- $kind {
        pair - mirror - stack - ring {
            set ring [dict get $params ring]
            if {$ring eq "none"} {
                return {}
            }
            if {$ring ni {ptap ntap}} {
                error "ring '$ring' is neither ptap, ntap nor none"
            }
            return [list $ring]
        }
        npn_pair {
            return {ptap}
        }
        res_string - cap_array - strap {
            return {}
        }
    }
    error "unknown kind '$kind'"
}

# Common-centroid cells: the pattern key, or a MIM array of two devices,
# which is always a cross-quad
proc layout_check::common_centroid {kind params} {
    if {[dict exists $params pattern] && [dict get $params pattern] eq "common_centroid"} {
        return 1
    }
    return [expr {$kind eq "cap_array" && [llength [dict get $params multiplier]] == 2}]
}

# ------------------------------------------------------------------------------
# Reading the .mag
# ------------------------------------------------------------------------------

proc layout_check::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc layout_check::integers {tokens} {
    foreach token $tokens {
        if {![string is entier -strict $token]} {
            return 0
        }
    }
    return 1
}

# Tap rectangles of the cell itself in nm, by flavour, and the box of every
# subcell use that is not arrayed. Subcells are not read, so a ring must be
# drawn in the cell. Every line must be one that Magic writes, or the file
# is refused.
proc layout_check::read_mag {path} {
    variable lambda_nm
    variable tap_layers
    if {![file isfile $path]} {
        error "[file tail $path] is missing"
    }
    set unit $lambda_nm
    set section ""
    set tech ""
    set raw {}
    set uses {}
    set use ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "[file tail $path]:$number"
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set record [lindex $tokens 0]
        set count [llength $tokens]
        set ok 1
        switch -- $record {
            magic   { set ok [expr {$number == 1 && $count == 1}] }
            tech    {
                set ok [expr {$count == 2}]
                set tech [lindex $tokens 1]
            }
            magscale {
                set ok [expr {$count == 3 && [integers [lrange $tokens 1 2]] \
                    && [lindex $tokens 1] > 0 && [lindex $tokens 2] > 0}]
                if {$ok} {
                    set unit [expr {$lambda_nm * [lindex $tokens 1] / double([lindex $tokens 2])}]
                }
            }
            timestamp { set ok [expr {$count == 2 && [integers [lrange $tokens 1 1]]}] }
            << {
                set ok [expr {$count == 3 && [lindex $tokens 2] eq ">>"}]
                set section [lindex $tokens 1]
            }
            rect {
                set ok [expr {$count == 5 && [integers [lrange $tokens 1 4]]}]
                if {$ok} {
                    lassign [lrange $tokens 1 4] x1 y1 x2 y2
                    set ok [expr {$x2 > $x1 && $y2 > $y1}]
                }
                if {$ok} {
                    dict lappend raw $section [list $x1 $y1 $x2 $y2]
                }
            }
            tri {
                set ok [expr {$count == 6 && [integers [lrange $tokens 1 4]]}]
                foreach {flavour layers} $tap_layers {
                    if {$ok && $section in $layers} {
                        error "$where: a triangle on $section; the ring can't be decided on non-Manhattan tap shapes"
                    }
                }
            }
            use {
                set ok [expr {$count >= 2 && $count <= 3}]
                set use [dict create array 0 transform {1 0 0 0 1 0}]
            }
            transform {
                set ok [expr {$count == 7 && [integers [lrange $tokens 1 6]]}]
                if {$ok && $use ne ""} {
                    dict set use transform [lrange $tokens 1 6]
                }
            }
            box {
                set ok [expr {$count == 5 && [integers [lrange $tokens 1 4]]}]
                if {$ok && $use ne ""} {
                    if {![dict get $use array]} {
                        lappend uses [use_box [dict get $use transform] [lrange $tokens 1 4] $unit]
                    }
                    set use ""
                }
            }
            array {
                set ok [expr {$count == 7 && [integers [lrange $tokens 1 6]]}]
                if {$ok && $use ne ""} {
                    dict set use array 1
                }
            }
            rlabel    { set ok [expr {$count >= 8 && [integers [lrange $tokens 2 5]]}] }
            flabel    { set ok [expr {$count >= 14 && [integers [lrange $tokens 3 6]]}] }
            port      { set ok [expr {$count >= 3 && [integers [lrange $tokens 1 1]]}] }
            string    { set ok [expr {$count >= 2}] }
            default   { set ok 0 }
        }
        if {!$ok} {
            error "$where: can't parse \"[string trim $line]\""
        }
    }
    if {$tech ne "ihp-sg13g2"} {
        error "[file tail $path]: drawn for technology '$tech', not ihp-sg13g2"
    }
    if {$section ne "end"} {
        error "[file tail $path]: no << end >> line, the file is cut short"
    }

    set taps [dict create ptap {} ntap {}]
    foreach {flavour layers} $tap_layers {
        foreach layer $layers {
            if {![dict exists $raw $layer]} {
                continue
            }
            foreach rect [dict get $raw $layer] {
                dict lappend taps $flavour [lmap value $rect {expr {$value * $unit}}]
            }
        }
    }
    return [dict create taps $taps uses $uses]
}

# Box of a subcell use in the cell's coordinates, nm
proc layout_check::use_box {transform box unit} {
    lassign $transform a b c d e f
    set xs {}
    set ys {}
    foreach {x y} [list [lindex $box 0] [lindex $box 1] [lindex $box 2] [lindex $box 3] \
            [lindex $box 0] [lindex $box 3] [lindex $box 2] [lindex $box 1]] {
        lappend xs [expr {($a * $x + $b * $y + $c) * $unit}]
        lappend ys [expr {($d * $x + $e * $y + $f) * $unit}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# ------------------------------------------------------------------------------
# Reading the .ext
# ------------------------------------------------------------------------------

# Tokens of one .ext line; a quoted node name stays one token
proc layout_check::ext_tokens {line} {
    set tokens {}
    foreach token [regexp -all -inline {"[^"]*"|\S+} $line] {
        lappend tokens [string trim $token \"]
    }
    return $tokens
}

# Devices of a flat extraction, each a dict of model, class (mos, npn, res,
# cap), x and y of its reference corner in nm, its size parameters, its box
# in nm where the sizes give it and its terminal nodes. A record that can't
# be read, a model the check does not know, or a subcell use fails the file.
proc layout_check::read_ext {path} {
    variable ext_records
    if {![file isfile $path]} {
        error "no extraction [file tail $path]"
    }
    set scale ""
    set tech ""
    set devices {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "[file tail $path]:$number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {ext_tokens $line} tokens] || [llength $tokens] == 0} {
            error "$where: can't parse \"$line\""
        }
        set record [lindex $tokens 0]
        if {![dict exists $ext_records $record]} {
            error "$where: unknown record \"$record\""
        }
        if {[llength $tokens] < [dict get $ext_records $record]} {
            error "$where: short $record record"
        }
        switch -- $record {
            tech  { set tech [lindex $tokens 1] }
            scale {
                set lscale [lindex $tokens 3]
                if {![string is double -strict $lscale] || $lscale <= 0} {
                    error "$where: can't parse \"$line\""
                }
                set scale [expr {$lscale * 10.0}]
            }
            use {
                error "$where: a subcell use; the extraction must be flat (check/extract.tcl)"
            }
            fet {
                error "$where: a fet record, which this extraction style does not write"
            }
            device {
                if {$scale eq ""} {
                    error "$where: a device before the scale record"
                }
                lappend devices [ext_device [lrange $tokens 1 end] $scale $where]
            }
        }
    }
    if {$tech eq ""} {
        error "[file tail $path]: no tech record"
    }
    if {$tech ne "ihp-sg13g2"} {
        error "[file tail $path]: extracted for $tech"
    }
    if {$scale eq ""} {
        error "[file tail $path]: no scale record"
    }
    return $devices
}

proc layout_check::ext_device {tokens scale where} {
    variable models
    variable terminals
    lassign $tokens type model x y
    if {$type ni {msubckt rsubckt csubckt}} {
        error "$where: device type '$type' is not one of msubckt, rsubckt, csubckt"
    }
    if {![dict exists $models $model]} {
        error "$where: model '$model' is unknown to the check, which can't tell its dummies"
    }
    if {![integers [lrange $tokens 2 5]]} {
        error "$where: can't parse the position of $model"
    }
    set rest [lrange $tokens 6 end]
    set sizes {}
    while {[llength $rest] && [regexp {^[A-Za-z]\w*=\S+$} [lindex $rest 0]]} {
        set rest [lassign $rest parameter]
        lappend sizes $parameter
    }
    set rest [lassign $rest substrate]
    set class [dict get $models $model]
    set wanted [dict get $terminals $class]
    if {[llength $rest] != 3 * $wanted} {
        error "$where: $model has [llength $rest] terminal fields, expected $wanted terminals of 3"
    }
    set nodes {}
    foreach {node length attributes} $rest {
        if {![string is entier -strict $length]} {
            error "$where: can't parse the terminal length '$length' of $model"
        }
        lappend nodes $node
    }
    return [dict create model $model class $class \
        x [expr {$x * $scale}] y [expr {$y * $scale}] \
        sizes [lsort $sizes] box [size_box $class $x $y $sizes $scale] \
        substrate $substrate nodes $nodes]
}

# Magic's device line holds only a one-unit box at the reference corner,
# which is the lower left corner of the gate, bar body or MIM plate. Their
# box is taken from the sizes, with rows running along x as the library
# draws them: L of a gate along x, W of a bar or plate along x. The
# npn13G2's w1 and l1 give its emitter, not the base region that holds the
# corner, so its box is left empty.
proc layout_check::size_box {class x y sizes scale} {
    set values [dict create]
    foreach parameter $sizes {
        lassign [split $parameter =] key value
        if {[string is double -strict $value]} {
            dict set values $key $value
        }
    }
    switch -- $class {
        mos     { set along {l w} }
        res     { set along {w l} }
        cap     { set along {w l} }
        default { return {} }
    }
    lassign $along width height
    if {![dict exists $values $width] || ![dict exists $values $height]} {
        return {}
    }
    return [list [expr {$x * $scale}] [expr {$y * $scale}] \
        [expr {($x + [dict get $values $width]) * $scale}] \
        [expr {($y + [dict get $values $height]) * $scale}]]
}

# ------------------------------------------------------------------------------
# Dummies and devices
# ------------------------------------------------------------------------------

# A dummy has its channel or body shorted: source on drain, both heads of a
# bar on one net, both MIM plates on one net, or base and collector on the
# substrate tie
proc layout_check::is_dummy {device} {
    set nodes [dict get $device nodes]
    switch -- [dict get $device class] {
        mos { return [expr {[lindex $nodes 1] eq [lindex $nodes 2]}] }
        res { return [expr {[lindex $nodes 1] eq [lindex $nodes 2]}] }
        cap { return [expr {[lindex $nodes 0] eq [lindex $nodes 1]}] }
        npn {
            set substrate [dict get $device substrate]
            return [expr {[lindex $nodes 0] eq $substrate && [lindex $nodes 2] eq $substrate}]
        }
    }
}

# Name of the matched device that a unit belongs to, from its nets: gate
# and both strips of a MOS finger, base and collector of an npn13G2, both
# plates of a MIM and both heads of a bar. The emitter is left out, because
# Magic gives each emitter contact a node of its own.
proc layout_check::device_name {device} {
    set nodes [dict get $device nodes]
    switch -- [dict get $device class] {
        mos { return [join [concat [lindex $nodes 0] [lsort [lrange $nodes 1 2]]] /] }
        npn { return [join [list [lindex $nodes 0] [lindex $nodes 2]] /] }
        cap { return [join $nodes /] }
        res { return [join [lsort [lrange $nodes 1 2]] /] }
    }
}

# Devices by model, each model one array
proc layout_check::arrays {devices} {
    set result [dict create]
    foreach device $devices {
        dict lappend result [dict get $device model] $device
    }
    return $result
}

proc layout_check::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Units grouped by one coordinate, in order of it, each group ordered along
# the other. Corners closer than line_gap_nm share a line, so that a unit
# moved by a few grid steps stays in its row.
proc layout_check::lines_of {units key along} {
    variable line_gap_nm
    set sorted [lsort -command [list layout_check::compare $key] $units]
    set result {}
    set members {}
    set start ""
    set last ""
    foreach unit $sorted {
        set value [dict get $unit $key]
        if {$last ne "" && $value - $last > $line_gap_nm} {
            lappend result $start [lsort -command [list layout_check::compare $along] $members]
            set members {}
            set start ""
        }
        if {$start eq ""} {
            set start $value
        }
        lappend members $unit
        set last $value
    }
    if {[llength $members]} {
        lappend result $start [lsort -command [list layout_check::compare $along] $members]
    }
    return $result
}

proc layout_check::compare {key first second} {
    set a [dict get $first $key]
    set b [dict get $second $key]
    expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
}

# Dummies at both ends of every row, and of every column where two or more
# matched devices fill more than one row, because such an array must be
# surrounded by dummies. Each end must hold as many dummies as the dummies
# key asks for.
proc layout_check::dummy_problems {cell model units wanted} {
    set found {}
    set rows [lines_of $units y x]
    set names [lsort -unique [lmap unit $units {
        expr {[is_dummy $unit] ? [continue] : [device_name $unit]}
    }]]
    set lines [list row y x left right $rows]
    if {[llength $rows] > 2 && [llength $names] > 1} {
        lappend lines column x y bottom top [lines_of $units x y]
    }
    foreach {line key along low high groups} $lines {
        foreach {position members} $groups {
            foreach end [list $low $high] order [list $members [lreverse $members]] {
                set count 0
                foreach unit $order {
                    if {![is_dummy $unit]} {
                        break
                    }
                    incr count
                }
                set unit [lindex $order $count]
                set where "the $end end of the $model $line at $key [um $position] um"
                if {$count == 0} {
                    lappend found "$cell: $line end without a dummy: $where is [device_name $unit] at $along [um [dict get $unit $along]] um"
                } elseif {$count < $wanted && $count < [llength $order]} {
                    lappend found "$cell: $line end short of dummies: $where holds $count before [device_name $unit], the dummies key asks for $wanted"
                }
            }
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------

# Array centre and the offset of every matched device's centroid from it,
# in nm. The centre is the middle of the box spanned by the reference
# corners of all units, devices and dummies alike. Units of one array are
# translated copies, so corners give the same offsets as unit centres; an
# array of unequal units is refused.
proc layout_check::centroids {units} {
    set sizes [lsort -unique [lmap unit $units {dict get $unit sizes}]]
    if {[llength $sizes] != 1} {
        error "units of unequal size ([join $sizes { against }]), so the array centre can't be taken from their corners"
    }
    set xs [lmap unit $units {dict get $unit x}]
    set ys [lmap unit $units {dict get $unit y}]
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set sums [dict create]
    foreach unit $units {
        if {[is_dummy $unit]} {
            continue
        }
        set name [device_name $unit]
        if {![dict exists $sums $name]} {
            dict set sums $name {0.0 0.0 0}
        }
        lassign [dict get $sums $name] sx sy count
        dict set sums $name [list [expr {$sx + [dict get $unit x]}] \
            [expr {$sy + [dict get $unit y]}] [incr count]]
    }
    set offsets [dict create]
    foreach name [lsort [dict keys $sums]] {
        lassign [dict get $sums $name] sx sy count
        dict set offsets $name [list [expr {$sx / $count - $cx}] [expr {$sy / $count - $cy}]]
    }
    return [dict create centre [list $cx $cy] offsets $offsets]
}

proc layout_check::centroid_problems {cell model units} {
    variable grid_nm
    set found {}
    set result [centroids $units]
    lassign [dict get $result centre] cx cy
    dict for {name offset} [dict get $result offsets] {
        lassign $offset dx dy
        set distance [expr {hypot($dx, $dy)}]
        if {$distance > $grid_nm + 1e-6} {
            lappend found [format "%s: centroid off centre: %s of the %s array lies %.1f nm from the array centre (%s, %s) um (dx %.1f nm, dy %.1f nm), more than one %g nm grid step" \
                $cell $name $model $distance [um $cx] [um $cy] $dx $dy $grid_nm]
        }
    }
    if {[dict size [dict get $result offsets]] < 2} {
        lappend found "$cell: centroid off centre: the $model array holds [dict size [dict get $result offsets]] matched device, a common-centroid cell needs two"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Ring closure
# ------------------------------------------------------------------------------

# Which points the rectangles enclose. The plane is cut along every
# rectangle edge, the cut cells that no rectangle covers are flooded from
# outside, and a point is enclosed when its cell is neither covered nor
# reached. A gap of any width lets the flood in.
# Left and right edges, and bottom and top edges, of every rectangle
proc layout_check::edges {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list $xs $ys]
}

proc layout_check::enclosed {rects points} {
    lassign [edges $rects] xs ys
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    array set covered {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -real $xs $x1]
        set i2 [lsearch -exact -real $xs $x2]
        set j1 [lsearch -exact -real $ys $y1]
        set j2 [lsearch -exact -real $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    array set outside {0,0 1}
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                continue
            }
            if {[info exists covered($a,$b)] || [info exists outside($a,$b)]} {
                continue
            }
            set outside($a,$b) 1
            lappend stack [list $a $b]
        }
    }

    set result {}
    foreach point $points {
        lassign $point px py
        set i [cell_index $xs $px]
        set j [cell_index $ys $py]
        if {$i < 0 || $j < 0} {
            lappend result 0
        } else {
            lappend result [expr {![info exists covered($i,$j)] && ![info exists outside($i,$j)]}]
        }
    }
    return $result
}

# Index of the cut cell that holds a coordinate, -1 outside the cuts
proc layout_check::cell_index {cuts value} {
    for {set k 0} {$k < [llength $cuts] - 1} {incr k} {
        if {$value >= [lindex $cuts $k] && $value < [lindex $cuts [expr {$k + 1}]]} {
            return $k
        }
    }
    return -1
}

# A ring must enclose every device of the cell, or the middle of its own
# extent when the cell holds none
proc layout_check::ring_problems {cell flavour rects devices} {
    if {[llength $rects] == 0} {
        return [list "$cell: missing ring: the cell draws no $flavour shape"]
    }
    if {[llength $devices] == 0} {
        lassign [edges $rects] xs ys
        set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
        if {[enclosed $rects [list [list $x $y]]]} {
            return {}
        }
        return [list "$cell: open ring: the $flavour shapes do not enclose their own middle at ([um $x], [um $y]) um"]
    }
    set outside {}
    foreach device $devices inside [enclosed $rects [lmap device $devices {
            list [dict get $device x] [dict get $device y]}]] {
        if {!$inside} {
            lappend outside $device
        }
    }
    if {[llength $outside] == 0} {
        return {}
    }
    set first [lindex $outside 0]
    return [list "$cell: open ring: the $flavour shapes leave [llength $outside] of [llength $devices] devices outside, the first [dict get $first model] at ([um [dict get $first x]], [um [dict get $first y]]) um"]
}

# ------------------------------------------------------------------------------
# Unit file
# ------------------------------------------------------------------------------

# Box of every unit in nm, in the order of the devices. A unit without a box
# from its sizes takes the box of the one subcell use that holds its corner
# and no other unit's.
proc layout_check::unit_boxes {devices uses} {
    set boxes {}
    set index 0
    foreach device $devices {
        set box [dict get $device box]
        if {$box eq ""} {
            set x [dict get $device x]
            set y [dict get $device y]
            set holding [lmap use $uses {expr {[holds $use $x $y] ? $use : [continue]}}]
            if {[llength $holding] != 1} {
                error "[llength $holding] subcell uses hold the [dict get $device model] unit at ([um $x], [um $y]) um, so its box can't be told"
            }
            set box [lindex $holding 0]
            set other 0
            foreach neighbour $devices {
                if {$other != $index && [holds $box [dict get $neighbour x] [dict get $neighbour y]]} {
                    error "the subcell use at ([join [lmap value $box {um $value}] {, }]) um holds more than one unit"
                }
                incr other
            }
        }
        lassign $box x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "the [dict get $device model] unit at ([um $x1], [um $y1]) um has an empty box"
        }
        lappend boxes $box
        incr index
    }
    return $boxes
}

proc layout_check::holds {box x y} {
    lassign $box x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

# One line per unit, its device name or dummy and its box in um, ordered
# by rows from the bottom and along each row
proc layout_check::unit_lines {devices uses} {
    set rows {}
    foreach device $devices box [unit_boxes $devices $uses] {
        set name [expr {[is_dummy $device] ? "dummy" : [device_name $device]}]
        lappend rows [list $name {*}[lmap value $box {um $value}]]
    }
    set rows [lsort -real -index 2 [lsort -real -index 1 $rows]]
    return [lmap row $rows {format "%-16s %10s %10s %10s %10s" {*}$row}]
}

# Written under a temporary name and renamed, so that a failed run leaves
# no partial file for the pictures
proc layout_check::write_units {folder name lines} {
    set path [file join $folder $name.txt]
    set channel [open $path.part w]
    puts $channel "# Units of $name in um, written by check/layout_check.tcl -units"
    puts $channel "cell $name [llength $lines]"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    file rename -force $path.part $path
}

# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------

# Problems and a summary line of one built cell, and its unit file when a
# folder is given
proc layout_check::check_cell {kind name params build {units ""}} {
    set mag [file join $build mag $name.mag]
    if {![file isfile $mag]} {
        error "$name is listed but not built ($mag is missing)"
    }
    set layout [read_mag $mag]
    set taps [dict get $layout taps]
    set ext [file join $build ext $name.ext]
    set devices [read_ext $ext]

    # An extraction older than its cell describes an earlier drawing
    if {[file mtime $ext] < [file mtime $mag]} {
        error "the extraction $name.ext is older than $name.mag, so it may describe an earlier drawing"
    }
    if {$kind ni {ring strap} && [llength $devices] == 0} {
        error "the extraction of $name holds no device, so its dummies and centroids can't be checked"
    }
    if {$units ne ""} {
        write_units $units $name [unit_lines $devices [dict get $layout uses]]
    }

    set found {}
    set rings {}
    foreach flavour [expected_rings $kind $params] {
        set rects [dict get $taps $flavour]
        set problems [ring_problems $name $flavour $rects $devices]
        lappend found {*}$problems
        if {[llength $rects] == 0} {
            lappend rings "$flavour missing"
        } else {
            lappend rings "$flavour [expr {[llength $problems] ? "open" : "closed"}]"
        }
    }

    set wanted [expr {[dict exists $params dummies] ? [dict get $params dummies] : 1}]
    set centred [common_centroid $kind $params]
    set offsets {}
    dict for {model units} [arrays $devices] {
        lappend found {*}[dummy_problems $name $model $units $wanted]
        if {$centred} {
            lappend found {*}[centroid_problems $name $model $units]
            dict for {device offset} [dict get [centroids $units] offsets] {
                lassign $offset dx dy
                lappend offsets [format "%s %.1f" $device [expr {hypot($dx, $dy)}]]
            }
        }
    }
    set dummies [llength [lmap device $devices {expr {[is_dummy $device] ? 1 : [continue]}}]]
    set summary [format "%-28s %5d %7d  %-12s %s" $name [llength $devices] $dummies \
        [expr {[llength $rings] ? [join $rings {, }] : "-"}] \
        [expr {[llength $offsets] ? [join $offsets {, }] : "-"}]]
    return [list $found $summary]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc layout_check::main {argv} {
    variable root
    set usage "usage: tclsh check/layout_check.tcl ?-cells FILE? ?-build DIR? ?-units DIR? ?CELL ...?"
    set cells [file join $root cells primitives.tcl]
    if {[info exists ::env(TAGCELLS_CELLS)] && $::env(TAGCELLS_CELLS) ne ""} {
        set cells $::env(TAGCELLS_CELLS)
    }
    set build build
    set units ""
    set wanted {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -glob -- $option {
            -cells - -build - -units {
                if {[llength $argv] == 0} {
                    error $usage
                }
                set argv [lassign $argv value]
                set [string range $option 1 end] $value
            }
            -* { error $usage }
            default { lappend wanted $option }
        }
    }

    set listed [cell_list::read $cells]
    if {[llength $listed] == 0} {
        error "no cell in $cells"
    }
    set names {}
    foreach {kind name params} $listed {
        lappend names $name
    }
    foreach name $wanted {
        if {$name ni $names} {
            error "$name is not in $cells"
        }
    }

    if {$units ne ""} {
        file mkdir $units
    }

    puts [format "%-28s %5s %7s  %-12s %s" cell units dummies rings "centroid offsets (nm)"]
    set problems 0
    set errors 0
    set checked 0
    foreach {kind name params} $listed {
        if {[llength $wanted] && $name ni $wanted} {
            continue
        }
        incr checked
        if {$units ne ""} {
            file delete [file join $units $name.txt]
        }
        if {[catch {check_cell $kind $name $params $build $units} result]} {
            puts "$name: can't check: $result"
            incr errors
            continue
        }
        lassign $result found summary
        puts $summary
        foreach line $found {
            puts $line
        }
        incr problems [llength $found]
    }
    puts "layout_check: $checked cells, $problems problems, $errors cells that can't be checked"
    return [expr {$problems + $errors > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {layout_check::main $argv} status]} {
        puts stderr "layout_check: $status"
        exit 1
    }
    exit $status
}
