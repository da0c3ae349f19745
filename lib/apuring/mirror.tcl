# ===========================================================================
# mirror.tcl  Interdigitated current mirror with end dummies
# ===========================================================================

# apuring::mirror -device D -w W -l L -ratio N -units U
# A 1:N mirror of U input units and N*U output units in a symmetric
# order, a unit being two fingers of width W about its drain, with a
# dummy finger at each end, inside the tap ring of the body.  The input
# drains are joined to the gates.  Returns the outer box.
proc apuring::mirror {args} {
    set options [options mirror {device w l ratio units} $args]
    dict with options {}
    set owners [mirror_units mirror $ratio $units]
    row_sizes mirror $device $w $l 3
    need_magic mirror

    set row [finger_row $device $w $l $owners S {I IN O OUT} \
        {I {IN top} O {IN top}} {IN S OUT} I]
    return [row_ports $device $row {IN OUT S}]
}

proc apuring::mirror_name {args} {
    set options [options mirror_name {device w l ratio units} $args]
    dict with options {}
    return "mirror_${device}_1to${ratio}_u${units}_w[size_tag $w]_l[size_tag $l]"
}
