#!/usr/bin/env tclsh
# ===========================================================================
# ring.tcl  xschem generator of the ring of stages twin
# ===========================================================================

source [file join [file dirname [file normalize [info script]]] twin.tcl]
twin::generate ring $argv
