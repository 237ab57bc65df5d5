# ==============================================================================
# tagcells.tcl   Primitive library entry point for Magic
# ==============================================================================

namespace eval tagcells {
    variable home [file dirname [file normalize [info script]]]
    variable build_dir build

    # Technology that Magic must have loaded. Without the kit's magicrc,
    # Magic falls back to its minimum technology, which has none of the
    # layers that the library paints.
    variable technology ihp-sg13g2

    # Cells built in this Magic session, name and kind
    variable built {}
}

foreach part {params spice draw mos ring npn res cap strap} {
    source [file join $tagcells::home $part.tcl]
}

namespace eval tagcells {

    # --------------------------------------------------------------------------
    # Paths
    # --------------------------------------------------------------------------

    proc mag_path {name} {
        variable build_dir
        return [file join $build_dir mag $name.mag]
    }

    proc spice_path {name} {
        variable build_dir
        return [file join $build_dir spice $name.spice]
    }

    # --------------------------------------------------------------------------
    # One primitive cell
    # --------------------------------------------------------------------------

    # Checks the dict, draws the cell in Magic and writes its .mag and its
    # schematic subcircuit. On any error both files are removed again, and
    # the cell is taken out of Magic, so that a mended dict can be drawn
    # under the same name.
    proc cell {kind name params} {
        variable built
        check_name $name
        check_unbuilt $name
        set params [validate $kind $params]
        if {[info commands ::box] eq ""} {
            error "tagcells: cell '$name' must be drawn inside Magic"
        }
        check_technology $name
        check_unloaded $name
        set mag [mag_path $name]
        set spice [spice_path $name]
        if {[catch {
            draw_cell $kind $name $params $mag
            write_spice $kind $name $params $spice
        } message options]} {
            file delete -force $mag $spice
            if {[cellname list exists $name] ne "0"} {
                catch {cellname delete $name -noprompt}
            }
            return -options $options $message
        }
        dict set built $name $kind
        return $name
    }

    # A second cell of one name would overwrite the first one's .mag and
    # .spice. SPICE reads names without case, so pair_a and PAIR_A clash too.
    proc check_unbuilt {name} {
        variable built
        dict for {other kind} $built {
            if {[string equal -nocase $other $name]} {
                fail name "'$name' is already built in this session, as the $kind cell '$other'; every cell needs a name of its own"
            }
        }
    }

    # Kit cells that Magic holds, such as npn13G2_nx1, would be erased and
    # redrawn under the name
    proc check_unloaded {name} {
        if {[cellname list exists $name] ne "0"} {
            fail name "'$name' names a cell that Magic already holds; every cell needs a name of its own"
        }
    }

    proc check_technology {name} {
        variable technology
        set loaded [tech name]
        if {$loaded ne $technology} {
            error "tagcells: cell '$name' not drawn: Magic has the technology '$loaded' loaded, not the kit's $technology; start Magic with the kit's magicrc, \$PDK_ROOT/$technology/libs.tech/magic/$technology.magicrc"
        }
    }

    proc draw_cell {kind name params mag} {
        file mkdir [file dirname $mag]
        load $name -silent
        select top cell
        erase *
        set outer [draw_$kind $params]
        box_nm {*}$outer
        cellname filepath $name [file normalize [file dirname $mag]]
        save
    }
}

package provide tagcells 0.1
