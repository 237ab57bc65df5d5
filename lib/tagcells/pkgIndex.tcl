# ==============================================================================
# pkgIndex.tcl   Package index of the tagcells library
# ==============================================================================

package ifneeded tagcells 0.1 [list source [file join $dir tagcells.tcl]]
