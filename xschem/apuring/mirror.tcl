#!/usr/bin/env tclsh
# ===========================================================================
# mirror.tcl  xschem generator of the current mirror twin
# ===========================================================================

source [file join [file dirname [file normalize [info script]]] twin.tcl]
twin::generate mirror $argv
