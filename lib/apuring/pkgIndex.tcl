# ===========================================================================
# pkgIndex.tcl  Package index of apuring
# ===========================================================================

package ifneeded apuring 0.1 [list apply {{dir} {
    foreach file {common inv_stage nand_stage tap_ring mos ring finger_row
            matched_pair mirror dnw_ring moscap_array} {
        source [file join $dir $file.tcl]
    }
    package provide apuring 0.1
}} $dir]
