#!/usr/bin/env tclsh
# ===========================================================================
# matched_pair.tcl  xschem generator of the matched pair twin
# ===========================================================================

source [file join [file dirname [file normalize [info script]]] twin.tcl]
twin::generate matched_pair $argv
