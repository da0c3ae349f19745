# ===========================================================================
# magic_suite.tcl  Run a tcltest file inside Magic
# ===========================================================================

# Magic exits 0 when its script fails, so the status is set here.  It
# takes one file name only, so the suite comes in APURING_SUITE.
if {[catch {
    source $env(APURING_SUITE)
} message]} {
    puts "magic_suite.tcl: $message"
    exit 1
}
exit 0
