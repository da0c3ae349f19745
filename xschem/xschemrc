# ===========================================================================
# xschemrc  xschem setup for apuring on sky130A
# ===========================================================================

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set apuring_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$apuring_xschem
set netlist_type spice

# Sizes chosen by make size, read by tcleval() in the schematics. The
# sizing scripts point APURING_SIZES at a candidate's file while they
# search.
if {[info exists env(APURING_SIZES)]} {
    source $env(APURING_SIZES)
} else {
    source [file join [file dirname $apuring_xschem] sizing sizes.tcl]
}
