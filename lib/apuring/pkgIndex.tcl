# ===========================================================================
# pkgIndex.tcl  Package index of apuring
# ===========================================================================

package ifneeded apuring 0.1 [list apply {{dir} {
    foreach file {common inv_stage nand_stage tap_ring mos ring finger_row matched_pair mirror} {
        source [file join $dir $file.tcl]
    }
    source [file join $dir dnw_ring.tcl]
    package provide apuring 0.1
}} $dir]
