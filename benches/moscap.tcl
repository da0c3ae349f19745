# ===========================================================================
# moscap.tcl  Capacitance error of the MOS array against its nominal
# ===========================================================================

# Usage: tclsh benches/moscap.tcl DECK, with the run's log in
# $SIGNOFF_DIR/run.log.  The cell is the one that DECK instantiates, and
# its nominal comes from apuring::moscap_nominal with the arguments that
# layout/instances.tcl gives it.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require apuring

set ramp_tolerance 2.0

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The one value printed as "name = value", which must be a positive number
proc printed_value {text name} {
    set lines [regexp -all -inline -line "^$name\\s*=.*$" $text]
    if {[llength $lines] != 1} {
        error "expected one line \"$name = ...\" in the log, found [llength $lines]"
    }
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    if {![regexp "^$name\\s*=\\s*($number)\\s*$" [lindex $lines 0] -> value]
            || $value <= 0} {
        error "garbled line \"[lindex $lines 0]\""
    }
    return $value
}

# Arguments of the moscap_array instance that the deck places
proc deck_arguments {deck} {
    global root
    source [file join $root layout instances.tcl]
    set arrays {}
    foreach {cell procedure arguments} $apuring_instances {
        if {$procedure eq "moscap_array"} {
            dict set arrays $cell $arguments
        }
    }
    set used {}
    foreach line [split [read_text $deck] \n] {
        set cell [lindex [split [string trim $line]] end]
        if {[string match -nocase {x*} $line] && [dict exists $arrays $cell]
                && $cell ni $used} {
            lappend used $cell
        }
    }
    if {[llength $used] != 1} {
        error "$deck places [llength $used] moscap_array instances of layout/instances.tcl ([join $used {, }]), expected one cell"
    }
    return [dict get $arrays [lindex $used 0]]
}

if {[catch {
    if {$argc != 1} {
        error "usage: tclsh benches/moscap.tcl DECK"
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set log [read_text [file join $env(SIGNOFF_DIR) run.log]]
    set measured [printed_value $log moscap_capacitance]
    set ramp [printed_value $log moscap_ramp_capacitance]

    # The ramp copy must agree with the admittance at 1 MHz
    set apart [expr {abs($ramp - $measured) / $measured * 100.0}]
    if {$apart > $ramp_tolerance} {
        error [format "ramp gives %.2f fF against %.2f fF at 1 MHz, %.2f %% apart (at most %.1f %%)" \
            $ramp $measured $apart $ramp_tolerance]
    }

    set nominal [apuring::moscap_nominal {*}[deck_arguments [lindex $argv 0]]]
    puts [format "moscap_nominal = %.3f" $nominal]
    puts [format "moscap_value = %.3f" [expr {($measured - $nominal) / $nominal * 100.0}]]
} message]} {
    puts stderr "moscap.tcl: $message"
    exit 1
}
exit 0
