# ===========================================================================
# benches.test  Post scripts of the benches on made-up logs
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests benches]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run a post script on a log and a deck, as {status output}
proc post {script log deck} {
    global root scratch env
    set folder [file join $scratch run[incr ::serial]]
    file mkdir $folder
    if {$log ne ""} {
        write_text [file join $folder run.log] $log
    }
    write_text [file join $folder deck.spice] $deck
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $root benches $script] \
        [file join $folder deck.spice] 2>@1} output]
    return [list $status $output]
}
set serial 0

# ---------------------------------------------------------------------------
# moscap.tcl
# ---------------------------------------------------------------------------

set deck "* made-up deck\nVtop top 0 dc 1.15 ac 1\nxcap top 0 moscap_array_4x4_n6x2p5\n\
xramp ramp 0 moscap_array_4x4_n6x2p5\n.end\n"

proc moscap_log {capacitance ramp} {
    return "Doing analysis at TEMP = 27.000000\nmoscap_capacitance = $capacitance\n\
i_ramp = -1.8e-06 from= 2e-08 to= 3e-08\nmoscap_ramp_capacitance = $ramp\n"
}

# 4 * 4 gates of 6 um by 2.5 um at 8.3248 fF/um2 are 1997.96 fF, so
# 1900 fF is 4.90 % low
test moscap-hand "the error against a hand-computed nominal" -body {
    lassign [post moscap.tcl [moscap_log 1900.0 1901.0] $deck] status output
    regexp {moscap_value = (\S+)} $output -> value
    list $status [expr {abs($value - (-4.903)) < 0.005}]
} -result {0 1}

test moscap-high "a capacitance above the nominal gives a positive error" -body {
    lassign [post moscap.tcl [moscap_log 2.1e+03 2.1e+03] $deck] status output
    regexp {moscap_value = (\S+)} $output -> value
    list $status [expr {abs($value - 5.108) < 0.005}]
} -result {0 1}

foreach {label log verdict} {
    missing   "moscap_ramp_capacitance = 1900\n"
        {*expected one line "moscap_capacitance = ..." in the log, found 0*}
    garbled   "moscap_capacitance = 19x0\nmoscap_ramp_capacitance = 1900\n"
        {*garbled line "moscap_capacitance = 19x0"*}
    empty     "moscap_capacitance =\nmoscap_ramp_capacitance = 1900\n"
        {*garbled line*}
    nan       "moscap_capacitance = nan\nmoscap_ramp_capacitance = 1900\n"
        {*garbled line*}
    negative  "moscap_capacitance = -1900\nmoscap_ramp_capacitance = 1900\n"
        {*garbled line*}
    twice     "moscap_capacitance = 1900\nmoscap_capacitance = 1900\nmoscap_ramp_capacitance = 1900\n"
        {*found 2*}
    no-ramp   "moscap_capacitance = 1900\n"
        {*expected one line "moscap_ramp_capacitance = ..."*}
    ramp-high "moscap_capacitance = 1900\nmoscap_ramp_capacitance = 1938.2\n"
        {*2.01 % apart*}
    ramp-low  "moscap_capacitance = 1900\nmoscap_ramp_capacitance = 1861.8\n"
        {*2.01 % apart*}
} {
    test moscap-$label "a log with $label figures fails" -body {
        post moscap.tcl $log $deck
    } -match glob -result [list 1 $verdict]
}

test moscap-ramp-inside "a ramp just inside 2 % passes, in both orders" -body {
    list [lindex [post moscap.tcl [moscap_log 1900 1937.9] $deck] 0] \
        [lindex [post moscap.tcl [moscap_log 1937.9 1900] $deck] 0]
} -result {0 0}

test moscap-no-log "a run without a log fails" -body {
    post moscap.tcl "" $deck
} -match glob -result {1 {*cannot read*run.log*}}

test moscap-no-cell "a deck without an array of the instance list fails" -body {
    post moscap.tcl [moscap_log 1900 1900] "* deck\nxcap top 0 moscap_array_1x1_n1x1\n.end\n"
} -match glob -result {1 {*places 0 moscap_array instances*}}

cleanupTests
