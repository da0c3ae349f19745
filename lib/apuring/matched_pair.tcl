# ===========================================================================
# matched_pair.tcl  Interdigitated pair with end dummies
# ===========================================================================

# apuring::matched_pair -device D -w W -l L -units U ?-pattern abba|abab?
# Devices A and B of U units each, a unit being two fingers of width W
# about its drain, with their sources joined and a dummy finger at each
# end, inside the tap ring of their body.  A's gates are contacted above
# the row and B's below.  Returns the outer box.
proc apuring::matched_pair {args} {
    set options [options matched_pair {device w l units} $args {pattern abba}]
    dict with options {}
    set owners [pair_units matched_pair $pattern $units]
    row_sizes matched_pair $device $w $l 3
    need_magic matched_pair

    set row [finger_row $device $w $l $owners S {A DA B DB} \
        {A {GA top} B {GB bottom}} {DA S DB} {}]
    return [row_ports $device $row {DA DB GA GB S}]
}

proc apuring::matched_pair_name {args} {
    set options [options matched_pair_name {device w l units} $args {pattern abba}]
    dict with options {}
    return "matched_pair_${device}_${pattern}_u${units}_w[size_tag $w]_l[size_tag $l]"
}
