# ===========================================================================
# signoff_cells.tcl  Draw the sign-off instances into build/layout
# ===========================================================================

# Magic carries on after a script error and exits 0 when its input ends,
# so every failure here ends Magic with a non-zero status.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require apuring
    source [file join $root layout fixtures.tcl]
    source [file join $root layout instances.tcl]

    set out [file join $root build layout]
    file mkdir $out

    foreach {cell procedure arguments} $apuring_instances {
        cellname create $cell
        load $cell
        if {[info commands apuring::$procedure] ne ""} {
            apuring::$procedure {*}$arguments
        } else {
            $procedure {*}$arguments
        }
        select top cell
        save [file join $out $cell.mag]
        puts "drew $cell"
    }

    # subcells that are no instance of their own
    foreach cell [cellname list allcells] {
        if {![file exists [file join $out $cell.mag]] && $cell ni {(UNNAMED)}} {
            load $cell
            save [file join $out $cell.mag]
            puts "drew $cell"
        }
    }
} message]} {
    puts stderr "signoff_cells.tcl: $message"
    exit 1
}
exit 0
