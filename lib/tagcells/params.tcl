# ==============================================================================
# params.tcl   Parameter dict checks of the primitive library
# ==============================================================================

namespace eval tagcells {

    # --------------------------------------------------------------------------
    # Kit devices
    # --------------------------------------------------------------------------

    # Minimum W and L are the kit's Magic generator limits (lmin, wmin). The
    # library's own floor on W is higher, because a finger must hold a contact
    # row and a Via1 inside its diffusion.
    variable devices {
        sg13_lv_nmos {polarity n oxide lv lmin 0.13 wmin 0.15}
        sg13_hv_nmos {polarity n oxide hv lmin 0.45 wmin 0.15}
        sg13_hv_pmos {polarity p oxide hv lmin 0.40 wmin 0.15}
        npn13G2      {family bipolar nxmax 10}
        rppd         {family resistor lmin 0.50 wmin 0.50}
        cap_cmim     {family capacitor}
    }

    # The kit devices that each kind draws
    variable mos_devices {sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}
    variable kind_devices {
        npn_pair   {npn13G2}
        res_string {rppd}
        cap_array  {cap_cmim}
    }
    variable library_wmin 0.40

    # SG13G2 Layout Rules, section 7.2 Latch-up: every part of N+ active in
    # the substrate lies within 20 um of a ptap (LU.b), and every part of
    # P+ active in an N-well within 20 um of an ntap (LU.a)
    variable tie_reach_max 20000
    variable library_max_length 100.0

    variable kinds    {pair ring mirror stack npn_pair res_string cap_array strap}
    variable patterns {interdigitated common_centroid}
    variable rings    {none ptap ntap}

    variable keys
    array set keys {
        pair   {device W L fingers multiplier pattern dummies ring}
        mirror {device W L fingers multiplier pattern dummies ring}
        stack  {device W L series fingers multiplier dummies ring}
        ring   {device ring W L}
        npn_pair   {device fingers multiplier pattern dummies}
        res_string {device W L fingers multiplier dummies}
        cap_array  {device W L multiplier rows dummies}
        strap      {layers current}
    }

    # --------------------------------------------------------------------------
    # Largest counts
    # --------------------------------------------------------------------------

    # Every count of every kind is bounded, so that a mistyped count is
    # refused at once instead of being drawn for hours. The latch-up reach
    # already bounds the width of a MOS row, and these bound its length. A
    # key that a kind does not list takes the largest bound of that key;
    # npn13G2 fingers are then held to the PCell's Nx by npn.tcl.
    variable count_bounds {
        {pair mirror stack}  fingers     64  "a 300 Ohm load-modulator switch of 0.4 x 0.45 um sg13_hv_nmos fingers takes 17 at ss_slow, and 64 leave room for a lower R_on"
        {pair mirror stack}  multiplier  16  "16 units of 64 fingers make a pair row over 1 mm long at the shortest L"
        {stack}              series      4   "the gate buses hold two levels above and two below the row"
        {npn_pair}           multiplier  48  "the next common-centroid core (7 x 7) after the 1:24 one"
        {res_string}         fingers     64  "64 segments of 100 um bars at the kit's minimum W hold 3.3 MOhm"
        {res_string}         multiplier  16  "beyond 16 bars in parallel a wider bar serves"
        {cap_array}          multiplier  64  "twice the 30 units of the front end's 30 pF array of 1 pF units"
        {cap_array}          rows        64  "a row holds one unit or more, so 64 rows hold the largest single device"
        {pair mirror stack npn_pair res_string cap_array}
                             dummies     8   "one or two dummies shield the end devices from the etch and stress at a row end, more add area only"
    }

    # Kind whose dict validate is checking, for the bounds of count
    variable checking ""

    proc fail {key message} {
        return -code error -errorcode [list TAGCELLS $key] "tagcells: key '$key': $message"
    }

    # --------------------------------------------------------------------------
    # Lengths on the 5 nm grid
    # --------------------------------------------------------------------------

    proc snap {key value} {
        variable library_max_length
        if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            fail $key "'$value' is not a positive number in um"
        }
        if {$value > $library_max_length} {
            fail $key "$value um is above the library maximum of $library_max_length um"
        }
        set nm [expr {round($value * 1000.0 / 5.0) * 5}]
        return [expr {$nm / 1000.0}]
    }

    # Decimal digits only, because Tcl would read 010 as octal and 0x4 as hex
    proc count {key value least} {
        variable checking
        lassign [count_bound $key] most reason
        if {![regexp {^(0|[1-9][0-9]{0,5})$} $value] || $value < $least} {
            fail $key "'$value' must be a decimal integer of at least $least"
        }
        if {$value > $most} {
            fail $key "'$value' is above $most, the largest $key of a [expr {$checking eq "" ? "cell" : $checking}] ($reason)"
        }
        return $value
    }

    # Largest value of a count key and its reason, for the kind being checked
    proc count_bound {key} {
        variable count_bounds
        variable checking
        set found {}
        foreach {kinds name most reason} $count_bounds {
            if {$name ne $key} {
                continue
            }
            if {$checking in $kinds} {
                return [list $most $reason]
            }
            if {$found eq "" || $most > [lindex $found 0]} {
                set found [list $most $reason]
            }
        }
        if {$found eq ""} {
            error "tagcells: count key '$key' has no largest value"
        }
        return $found
    }

    proc choice {key value allowed} {
        if {$value ni $allowed} {
            fail $key "'$value' is not one of: [join $allowed {, }]"
        }
        return $value
    }

    # --------------------------------------------------------------------------
    # Whole dict
    # --------------------------------------------------------------------------

    # Returns the dict with lengths snapped and the device's facts added under
    # the key 'kit'. Raises an error naming the first bad key.
    proc validate {kind params} {
        variable kinds
        variable checking
        choice kind $kind $kinds
        set checking $kind
        try {
            return [validate_kind $kind $params]
        } finally {
            set checking ""
        }
    }

    proc validate_kind {kind params} {
        variable keys
        variable devices

        if {[catch {dict size $params}]} {
            fail params "not a dict of key and value pairs"
        }
        foreach key $keys($kind) {
            if {![dict exists $params $key]} {
                fail $key "missing; $kind needs: [join $keys($kind) {, }]"
            }
        }
        dict for {key value} $params {
            if {$key ni $keys($kind)} {
                fail $key "unknown for $kind; allowed: [join $keys($kind) {, }]"
            }
        }

        # A strap holds no kit device
        if {"device" ni $keys($kind)} {
            return [validate_$kind $params {}]
        }
        set device [choice device [dict get $params device] [devices_of $kind]]
        set facts [dict get $devices $device]
        dict set params kit $facts
        return [validate_$kind $params $facts]
    }

    proc devices_of {kind} {
        variable mos_devices
        variable kind_devices
        if {[dict exists $kind_devices $kind]} {
            return [dict get $kind_devices $kind]
        }
        return $mos_devices
    }

    # Checks shared by every MOS row: lengths, counts and the tie
    proc validate_row {params facts} {
        variable library_wmin
        variable rings

        set W [snap W [dict get $params W]]
        set L [snap L [dict get $params L]]
        if {$W < [dict get $facts wmin]} {
            fail W "$W um is below the kit minimum of [dict get $facts wmin] um"
        }
        if {$W < $library_wmin} {
            fail W "$W um is below the library minimum of $library_wmin um (contact row and Via1 inside the finger)"
        }
        if {$L < [dict get $facts lmin]} {
            fail L "$L um is below the kit minimum of [dict get $facts lmin] um"
        }
        set multiplier [count multiplier [dict get $params multiplier] 1]
        set dummies    [count dummies [dict get $params dummies] 1]
        set ring       [choice ring [dict get $params ring] $rings]

        # Well and substrate ties
        set polarity [dict get $facts polarity]
        if {$polarity eq "n" && $ring eq "ntap"} {
            fail ring "an NMOS cell needs a ptap tie (ring ptap, or ring none for ptap rows); ntap leaves N+ active with no ptap (LU.b)"
        }
        if {$polarity eq "p" && $ring eq "ptap"} {
            fail ring "a PMOS cell needs an ntap tie for its N-well (ring ntap, or ring none for ntap rows)"
        }

        dict set params W $W
        dict set params L $L
        dict set params multiplier $multiplier
        dict set params dummies $dummies
        return $params
    }

    proc validate_pair {params facts} {
        variable patterns
        set params [validate_row $params $facts]
        set fingers [count fingers [dict get $params fingers] 1]
        set pattern [choice pattern [dict get $params pattern] $patterns]

        # Common centroid in one row needs an even number of two-finger units
        set gates [expr {$fingers * [dict get $params multiplier]}]
        if {$pattern eq "common_centroid" && $gates % 4 != 0} {
            fail pattern "common_centroid needs fingers x multiplier a multiple of 4 to centre both devices in one row, got $gates"
        }
        dict set params fingers $fingers
        return [check_tie pair $params]
    }

    # Both devices are drawn in two-finger units. Common centroid places the
    # units as a palindrome, which one device with an odd unit count allows
    # and two do not.
    proc validate_mirror {params facts} {
        variable patterns
        set params [validate_row $params $facts]
        set pair [dict get $params fingers]
        if {[catch {llength $pair} size] || $size != 2} {
            fail fingers "'$pair' must be two counts, {reference output}"
        }
        set multiplier [dict get $params multiplier]
        set counts {}
        foreach role {reference output} value $pair {
            set value [count fingers $value 1]
            if {$value * $multiplier % 2} {
                fail fingers "the $role count $value x multiplier $multiplier is odd; a mirror is drawn in two-finger units"
            }
            lappend counts $value
        }
        set pattern [choice pattern [dict get $params pattern] $patterns]
        lassign $counts reference output
        if {$pattern eq "common_centroid" &&
                ($reference * $multiplier / 2) % 2 && ($output * $multiplier / 2) % 2} {
            fail pattern "common_centroid needs at most one device with an odd number of two-finger units, got [expr {$reference * $multiplier / 2}] and [expr {$output * $multiplier / 2}]"
        }
        dict set params fingers $counts
        return [check_tie mirror $params]
    }

    proc validate_stack {params facts} {
        set params [validate_row $params $facts]
        set series [count series [dict get $params series] 1]
        dict set params series $series
        dict set params fingers [count fingers [dict get $params fingers] 1]
        return [check_tie stack $params]
    }

    # Refuses a row whose farthest diffusion lies beyond the latch-up reach
    # of its tie
    proc check_tie {kind params} {
        variable tie_reach_max
        set distance [tie_distance $kind $params]
        if {$distance > $tie_reach_max} {
            lassign [expr {[dict get $params kit polarity] eq "n" ? {N+ ptap LU.b} : {P+ ntap LU.a}}] active tap rule
            set advice [expr {[dict get $params ring] eq "none"
                ? "tap rows tie only above and below the row, so use a smaller W or a ring"
                : "use a smaller W or fewer fingers"}]
            fail W "the farthest $active active lies [format %.2f [expr {$distance / 1000.0}]] um from the $tap tie, beyond the [expr {$tie_reach_max / 1000}] um of $rule; $advice"
        }
        return $params
    }

    proc validate_ring {params facts} {
        set W [snap W [dict get $params W]]
        set L [snap L [dict get $params L]]
        foreach key {W L} {
            if {[set $key] < 1.0} {
                fail $key "[set $key] um is below the ring's smallest inner side of 1.0 um"
            }
        }
        choice ring [dict get $params ring] {ptap ntap}
        dict set params W $W
        dict set params L $L
        return $params
    }

    proc check_name {name} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail name "'$name' must start with a letter and hold only letters, digits and '_'"
        }
        return $name
    }
}
