# ===========================================================================
# pkgIndex.tcl  Package index of apuring
# ===========================================================================

package ifneeded apuring 0.1 [list apply {{dir} {
    foreach file {common inv_stage nand_stage tap_ring mos ring} {
        source [file join $dir $file.tcl]
    }
    source [file join $dir moscap_array.tcl]
    package provide apuring 0.1
}} $dir]
