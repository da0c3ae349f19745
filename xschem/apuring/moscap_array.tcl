#!/usr/bin/env tclsh
# ===========================================================================
# moscap_array.tcl  xschem generator of the MOS capacitor array twin
# ===========================================================================

source [file join [file dirname [file normalize [info script]]] twin.tcl]
twin::generate moscap_array $argv
