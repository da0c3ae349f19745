# ===========================================================================
# args.test  Argument checks of the apuring procedures
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require apuring

# The checks run before any drawing, so outside Magic a call with good
# arguments stops at the Magic check and one with bad arguments before it.
proc try_stage {procedure args} {
    catch {apuring::$procedure {*}$args} message
    return $message
}

set good {-wn 0.42 -wp 0.84 -ln 1.8 -lp 1.8}

# ---------------------------------------------------------------------------
# Stage sizes at and just past each limit
# ---------------------------------------------------------------------------

foreach procedure {inv_stage nand_stage} {
    test $procedure-good "good sizes pass the checks" -body {
        try_stage $procedure {*}$good
    } -match glob -result "*must run inside Magic*"

    foreach {name value verdict} {
        lp 0.345  {*-lp 0.345 um is outside 0.35 to 20.0 um*}
        lp 0.35   {*must run inside Magic*}
        ln 0.145  {*-ln 0.145 um is outside 0.15 to 20.0 um*}
        ln 0.15   {*must run inside Magic*}
        ln 20.005 {*-ln 20.005 um is outside*}
        ln 20.0   {*must run inside Magic*}
        wn 0.415  {*-wn 0.415 um is outside 0.42 to 1.5 um*}
        wn 1.5    {*must run inside Magic*}
        wn 1.505  {*-wn 1.505 um is outside*}
        wp 0.415  {*-wp 0.415 um is outside 0.42 to 2.0 um*}
        wp 2.0    {*must run inside Magic*}
        wp 2.005  {*-wp 2.005 um is outside*}
        wn 0.4225 {*-wn 0.4225 um is off the 0.005 um grid*}
        lp 1.802  {*-lp 1.802 um is off the 0.005 um grid*}
        wp abc    {*-wp must be a number in um, got "abc"*}
        wp {}     {*-wp must be a number in um*}
    } {
        set sizes [dict merge $good [list -$name $value]]
        test $procedure-$name-$value "-$name $value" -body {
            try_stage $procedure {*}$sizes
        } -match glob -result $verdict
    }

    test $procedure-missing "a missing option fails" -body {
        try_stage $procedure -wn 0.42 -wp 0.84 -ln 1.8
    } -result "$procedure: missing option -lp"

    test $procedure-unknown "an unknown option fails" -body {
        try_stage $procedure {*}$good -nf 2
    } -match glob -result "$procedure: unknown option \"-nf\"*"

    test $procedure-twice "an option given twice fails" -body {
        try_stage $procedure {*}$good -wn 0.5
    } -result "$procedure: option \"-wn\" given twice"

    test $procedure-odd "an odd argument count fails" -body {
        try_stage $procedure {*}$good -wn
    } -match glob -result "$procedure: options come in pairs*"
}

# ---------------------------------------------------------------------------
# NAND stack order
# ---------------------------------------------------------------------------

foreach {order verdict} {
    vss    {*must run inside Magic*}
    y      {*must run inside Magic*}
    Y      {nand_stage: -order must be vss or y, got "Y"}
    a      {nand_stage: -order must be vss or y, got "a"}
    {}     {nand_stage: -order must be vss or y, got ""}
    {y y}  {nand_stage: -order must be vss or y, got "y y"}
} {
    test nand_stage-order-[list $order] "nand_stage -order [list $order]" -body {
        try_stage nand_stage {*}$good -order $order
    } -match glob -result $verdict
}

test nand_stage-order-sizes "a bad size fails before a good order" -body {
    try_stage nand_stage {*}[dict merge $good {-lp 0.3}] -order y
} -match glob -result {nand_stage: -lp 0.3 um is outside*}

test nand_stage-order-twice "-order given twice fails" -body {
    try_stage nand_stage {*}$good -order y -order vss
} -result {nand_stage: option "-order" given twice}

test nand_stage-order-unknown "an unknown option names -order among the known" -body {
    try_stage nand_stage {*}$good -stack y
} -result {nand_stage: unknown option "-stack", expected -wn -wp -ln -lp -order}

test inv_stage-order "the inverter has no -order" -body {
    try_stage inv_stage {*}$good -order y
} -result {inv_stage: unknown option "-order", expected -wn -wp -ln -lp}

test ring-order "a bad NAND order names the ring and the option" -body {
    try_stage ring -stages 5 -nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8 -order top} \
        -inverter $good
} -result {ring: -order must be vss or y, got "top"}

test ring-order-good "a ring with A next to Y passes the checks" -body {
    try_stage ring -stages 5 -nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8 -order y} \
        -inverter $good
} -match glob -result "*must run inside Magic*"

test nand_start_pad-order "the START pad refuses an unknown order" -body {
    try_stage nand_start_pad 1.8 1.8 x
} -result {nand_start_pad: -order must be vss or y, got "x"}

# The two pads must stay apart from A's metal1 on the pin row
test nand_start_pad-place "the START pad sits on the right gate, or above the pin row" -body {
    set row $apuring::stage(ypin)
    set vss [apuring::nand_start_pad 1.8 1.8 vss]
    set y [apuring::nand_start_pad 1.8 1.8 y]
    list [expr {[lindex $vss 0] > 0.53 + 0.14}] \
        [expr {[lindex $y 1] - ($row + 0.145) >= 0.14 - 1e-9}] \
        [expr {[apuring::nand_start_pad 1.8 1.8] eq $vss}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Gate contact NPC
# ---------------------------------------------------------------------------

# Contacts at pitch L + 0.28 leave an NPC gap of L - 0.09 um
foreach {length shortfall} {
    0.35  0.0
    0.355 0.005
    0.36  0.0
    1.8   0.0
} {
    test npc_shortfall-$length "contacts at L $length um need $shortfall um more" -body {
        apuring::npc_shortfall [expr {$length + 0.28}]
    } -result $shortfall
}

# ---------------------------------------------------------------------------
# Tap ring
# ---------------------------------------------------------------------------

set ring {-type p -box {0 0 20 10} -port VSS}

test tap_ring-good "good arguments pass the checks" -body {
    try_stage tap_ring {*}$ring
} -match glob -result "*must run inside Magic*"

test tap_ring-type "an unknown tap type fails" -body {
    try_stage tap_ring {*}[dict merge $ring {-type q}]
} -result {tap_ring: unknown tap type "q", expected p or n}

foreach {arguments verdict} {
    {-box {0 0 20}}             {*-box needs four numbers*}
    {-box {0 0 20.002 10}}      {*-box 20.002 um is off the 0.005 um grid*}
    {-box {0 0 x 10}}           {*-box must be a number in um, got "x"*}
    {-box {0 0 0.995 10}}       {*-box of an p-tap ring must be at least 1.0 um*}
    {-box {0 0 1.0 10}}         {*must run inside Magic*}
    {-type n -box {0 0 1.265 10}} {*-box of an n-tap ring must be at least 1.27 um*}
    {-type n -box {0 0 1.27 10}}  {*must run inside Magic*}
    {-width 0.24}               {*-width 0.24 um is outside 0.25 to 5.0 um*}
    {-width 0.25}               {*must run inside Magic*}
    {-width 0.415}              {*-width 0.415 um is off the 0.01 um grid*}
    {-width 5.01}               {*-width 5.01 um is outside*}
    {-port {V SS}}              {*-port must be a plain net name*}
    {-port {}}                  {*-port must be a plain net name*}
} {
    test tap_ring-[join $arguments _] "tap ring $arguments" -body {
        try_stage tap_ring {*}[dict merge $ring $arguments]
    } -match glob -result $verdict
}

test tap_ring-missing "a missing -box fails" -body {
    try_stage tap_ring -type p -port VSS
} -result "tap_ring: missing option -box"

# ---------------------------------------------------------------------------
# Transistor
# ---------------------------------------------------------------------------

foreach {arguments verdict} {
    {-type n -w 1.0 -l 0.15}    {*must run inside Magic*}
    {-type n -w 1.0 -l 0.145}   {*-l 0.145 um is outside 0.15 to 20.0 um*}
    {-type p -w 1.0 -l 0.35}    {*must run inside Magic*}
    {-type p -w 1.0 -l 0.345}   {*-l 0.345 um is outside 0.35 to 20.0 um*}
    {-type n -w 0.415 -l 0.5}   {*-w 0.415 um is outside 0.42 to 10.0 um*}
    {-type n -w 10.0 -l 0.5}    {*must run inside Magic*}
    {-type n -w 10.005 -l 0.5}  {*-w 10.005 um is outside*}
    {-type n -w 1.0 -l 0.5025}  {*-l 0.5025 um is off the 0.005 um grid*}
    {-type n -w 1u -l 0.5}      {*-w must be a number in um, got "1u"*}
    {-type q -w 1.0 -l 0.5}     {mos: unknown device type "q", expected n or p}
    {-type n -w 1.0}            {mos: missing option -l}
} {
    test mos-[join $arguments _] "mos $arguments" -body {
        try_stage mos {*}$arguments
    } -match glob -result $verdict
}

# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

set nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
foreach {stages verdict} {
    3    {*must run inside Magic*}
    31   {*must run inside Magic*}
    1    {*-stages must be an odd count from 3 to 31, got "1"*}
    4    {*-stages must be an odd count*}
    33   {*-stages must be an odd count*}
    5.0  {*-stages must be an odd count*}
    five {*-stages must be an odd count*}
} {
    test ring-stages-$stages "a ring of $stages stages" -body {
        try_stage ring -stages $stages -nand $nand -inverter $good
    } -match glob -result $verdict
}

test ring-sizes "a bad inverter size names the ring" -body {
    try_stage ring -stages 5 -nand $nand -inverter {-wn 0.42 -wp 0.84 -ln 1.8 -lp 0.3}
} -match glob -result {ring: -lp 0.3 um is outside 0.35 to 20.0 um*}

test ring-missing "a ring without inverter sizes fails" -body {
    try_stage ring -stages 5 -nand $nand
} -result "ring: missing option -inverter"

# ---------------------------------------------------------------------------
# Matched pair and mirror
# ---------------------------------------------------------------------------

set pair {-device nfet_01v8 -w 2.0 -l 1.0 -units 2}
set mirror {-device pfet_01v8 -w 2.0 -l 2.0 -ratio 1 -units 2}

foreach {label procedure arguments verdict} {
    good          pair   {}                          {*must run inside Magic*}
    abab-1        pair   {-pattern abab -units 1}    {*must run inside Magic*}
    abba-1        pair   {-units 1}                  {*-pattern abba needs an even unit count, got 1}
    pattern       pair   {-pattern aabb}             {*unknown pattern "aabb", expected abba or abab}
    device        pair   {-device nokit}             {*unknown device "nokit", expected one of nfet_01v8, *}
    w-least       pair   {-w 1.08}                   {*must run inside Magic*}
    w-below       pair   {-w 1.075}                  {*-w 1.075 um is outside 1.08 to 10.0 um (room for 3 metal2 straps*}
    w-most        pair   {-w 10.0}                   {*must run inside Magic*}
    w-above       pair   {-w 10.005}                 {*-w 10.005 um is outside*}
    w-grid        pair   {-w 2.0025}                 {*-w 2.0025 um is off the 0.005 um grid*}
    w-unit        pair   {-w 2u}                     {*-w must be a number in um, got "2u"*}
    l-least       pair   {-l 0.25}                   {*must run inside Magic*}
    l-below       pair   {-l 0.245}                  {*-l 0.245 um is outside 0.25 to 20.0 um*}
    l-above       pair   {-l 20.005}                 {*-l 20.005 um is outside*}
    lvt-least     pair   {-device pfet_01v8_lvt -l 0.35}  {*must run inside Magic*}
    lvt-below     pair   {-device pfet_01v8_lvt -l 0.345} {*-l 0.345 um is outside 0.35 to 20.0 um*}
    units-zero    pair   {-units 0}                  {*-units must be a whole number from 1 to 16, got "0"}
    units-most    pair   {-units 16}                 {*must run inside Magic*}
    units-above   pair   {-units 18}                 {*-units must be a whole number from 1 to 16*}
    units-real    pair   {-units 2.0}                {*-units must be a whole number*}
    good          mirror {}                          {*must run inside Magic*}
    odd-both      mirror {-units 1}                  {*1 input and 1 output units have no symmetric order*}
    odd-input     mirror {-ratio 2 -units 1}         {*must run inside Magic*}
    ratio-zero    mirror {-ratio 0}                  {*-ratio must be a whole number from 1 to 16, got "0"}
    ratio-most    mirror {-ratio 16}                 {*must run inside Magic*}
    ratio-above   mirror {-ratio 17}                 {*-ratio must be a whole number*}
    units-most    mirror {-units 8}                  {*must run inside Magic*}
    units-above   mirror {-units 9}                  {*-units must be a whole number from 1 to 8*}
    ratio-word    mirror {-ratio four}               {*-ratio must be a whole number*}
    w-below       mirror {-w 1.075}                  {*-w 1.075 um is outside 1.08 to 10.0 um*}
    l-below       mirror {-l 0.245}                  {*-l 0.245 um is outside 0.25 to 20.0 um*}
} {
    set procedure [dict get {pair matched_pair mirror mirror} $procedure]
    set base [expr {$procedure eq "mirror" ? $mirror : $pair}]
    test $procedure-$label "$procedure $arguments" -body {
        try_stage $procedure {*}[dict merge $base $arguments]
    } -match glob -result $verdict
}

foreach procedure {matched_pair mirror} {
    set base [expr {$procedure eq "mirror" ? $mirror : $pair}]
    test $procedure-missing "a missing option fails" -body {
        try_stage $procedure {*}[dict remove $base -l]
    } -result "$procedure: missing option -l"

    test $procedure-unknown "an unknown option fails" -body {
        try_stage $procedure {*}$base -nf 2
    } -match glob -result "$procedure: unknown option \"-nf\"*"

    test $procedure-twice "an option given twice fails" -body {
        try_stage $procedure {*}$base -w 3.0
    } -result "$procedure: option \"-w\" given twice"
}

# Unit orders
foreach {arguments result} {
    {pair_units abba 2}   {A B B A}
    {pair_units abba 4}   {A B B A A B B A}
    {pair_units abab 2}   {A B A B}
    {mirror_units 1 2}    {I O O I}
    {mirror_units 4 1}    {O O I O O}
    {mirror_units 4 2}    {O O I O O O O I O O}
    {mirror_units 3 2}    {O I O O O O I O}
    {mirror_units 2 1}    {O I O}
} {
    test order-[join $arguments _] "$arguments" -body {
        lassign $arguments procedure first second
        apuring::$procedure test $first $second
    } -result $result
}

# Every mirror that has an order has a symmetric one with its unit counts
test order-mirrors "mirror orders are symmetric and hold every unit" -body {
    set wrong {}
    for {set ratio 1} {$ratio <= 16} {incr ratio} {
        for {set units 1} {$units <= 8} {incr units} {
            if {[catch {apuring::mirror_units test $ratio $units} order]} {
                if {$units % 2 == 0 || ($ratio * $units) % 2 == 0} {
                    lappend wrong $ratio $units $order
                }
                continue
            }
            set inputs [llength [lsearch -all $order I]]
            set outputs [llength [lsearch -all $order O]]
            if {$order ne [lreverse $order] || $inputs != $units
                    || $outputs != $ratio * $units} {
                lappend wrong $ratio $units $order
            }
        }
    }
    set wrong
} -result {}

# Deep n-well ring
# ---------------------------------------------------------------------------

set tub {-box {0 0 20 10} -tub VREG -well VSS}

test dnw_ring-good "good arguments pass the checks" -body {
    try_stage dnw_ring {*}$tub
} -match glob -result "*must run inside Magic*"

foreach {arguments verdict} {
    {-box {0 0 20}}               {dnw_ring: -box needs four numbers x1 y1 x2 y2, got "0 0 20"}
    {-box {0 0 20 10 5}}          {*-box needs four numbers*}
    {-box {0 0 20.002 10}}        {*-box 20.002 um is off the 0.005 um grid*}
    {-box {0.0025 0 20 10}}       {*-box 0.0025 um is off the 0.005 um grid*}
    {-box {0 0 x 10}}             {*-box must be a number in um, got "x"*}
    {-box {0 0 0.995 10}}         {*-box must be at least 1.0 um each way*}
    {-box {0 0 20 0.995}}         {*-box must be at least 1.0 um each way*}
    {-box {0 0 1.0 1.0}}          {*must run inside Magic*}
    {-box {5 5 0 0}}              {*-box must be at least 1.0 um each way*}
    {-width 0.24}                 {*-width 0.24 um is outside 0.25 to 5.0 um*}
    {-width 0.25}                 {*must run inside Magic*}
    {-width 5.0}                  {*must run inside Magic*}
    {-width 5.01}                 {*-width 5.01 um is outside*}
    {-width 0.415}                {*-width 0.415 um is off the 0.01 um grid*}
    {-width wide}                 {*-width must be a number in um, got "wide"*}
    {-tub {V REG}}                {dnw_ring: -tub must be a plain net name, got "V REG"}
    {-tub 1V2}                    {*-tub must be a plain net name*}
    {-well {}}                    {dnw_ring: -well must be a plain net name, got ""}
    {-well VSS.iso}               {*-well must be a plain net name*}
    {-tub VSS}                    {dnw_ring: -tub and -well must be different nets, got "VSS" for both}
} {
    test dnw_ring-[join $arguments _] "deep n-well ring $arguments" -body {
        try_stage dnw_ring {*}[dict merge $tub $arguments]
    } -match glob -result $verdict
}

foreach name {box tub well} {
    test dnw_ring-missing-$name "a missing -$name fails" -body {
        try_stage dnw_ring {*}[dict remove $tub -$name]
    } -result "dnw_ring: missing option -$name"
}

test dnw_ring-unknown "an unknown option fails" -body {
    try_stage dnw_ring {*}$tub -port VSS
} -match glob -result {dnw_ring: unknown option "-port"*}

test dnw_ring-twice "an option given twice fails" -body {
    try_stage dnw_ring {*}$tub -tub VDD
} -result {dnw_ring: option "-tub" given twice}

test dnw_ring-odd "an odd argument count fails" -body {
    try_stage dnw_ring {*}$tub -width
} -match glob -result "dnw_ring: options come in pairs*"

# Offsets outward from the box edge.  Contents keep 0.13 um from the
# p-tap, so an n-well ring from 1.14 um is 1.27 um from their n-well.
foreach {width edge band} {
    0.41  1.14  1.43
    1.01  1.14  1.43
    1.2   1.33  1.56
    5.0   5.13  5.36
} {
    test dnw_ring-plan-$width "a tub with $width um taps keeps the kit's overlaps" -body {
        set plan [apuring::dnw_ring_plan dnw_ring [dict merge $tub [list -width $width]]]
        set deep [dict get $plan deep]
        set outer [dict get $plan outer]
        list [format %.3f [dict get $plan nwell_edge]] [format %.3f [dict get $plan band]] \
            [format %.3f [expr {$deep - [dict get $plan nwell_edge]}]] \
            [format %.3f [expr {$outer - $deep}]]
    } -result [list [format %.3f $edge] [format %.3f $band] \
        [format %.3f [expr {$band - 0.4}]] 0.400]
}

# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

test names-stage "stage cell names follow the sizes" -body {
    list [apuring::inv_stage_name {*}$good] \
        [apuring::nand_stage_name -wn 0.84 -wp 0.84 -ln 1.8 -lp 0.35]
} -result {inv_stage_n0p42x1p8_p0p84x1p8 nand_stage_n0p84x1p8_p0p84x0p35}

test names-ring "ring cell names follow the stage count and sizes" -body {
    apuring::ring_name -stages 7 -nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8} -inverter $good
} -result ring_k7_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p0p84x1p8

test names-order "the y order adds _y to the NAND and ring names" -body {
    set sizes {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
    list [apuring::nand_stage_name {*}$sizes -order vss] \
        [apuring::nand_stage_name {*}$sizes -order y] \
        [apuring::ring_name -stages 5 -nand [concat $sizes {-order y}] -inverter $good]
} -result {nand_stage_n0p84x1p8_p0p84x1p8 nand_stage_n0p84x1p8_p0p84x1p8_y ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_y_inv_stage_n0p42x1p8_p0p84x1p8}

test names-order-differ "the two orders never share a name" -body {
    set same {}
    foreach sizes {
        {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35}
        {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
        {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5}
    } {
        if {[apuring::nand_stage_name {*}$sizes] eq [apuring::nand_stage_name {*}$sizes -order y]} {
            lappend same $sizes
        }
    }
    set same
} -result {}

test names-order-bad "a name with an unknown order fails" -body {
    try_stage nand_stage_name -wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8 -order vdd
} -result {nand_stage_name: -order must be vss or y, got "vdd"}

test names-instances "sign-off instance names match their sizes" -body {
    source [file join $root layout fixtures.tcl]
    source [file join $root layout instances.tcl]
    set wrong {}
    foreach {cell procedure arguments} $apuring_instances {
        if {$procedure in {inv_stage nand_stage ring matched_pair mirror moscap_array}} {
            set expected [apuring::${procedure}_name {*}$arguments]
        } elseif {$procedure eq "isolated_ring"} {
            set expected [isolated_ring_name {*}$arguments]
        } else {
            continue
        }
        if {$expected ne $cell} {
            lappend wrong $cell $expected
        }
    }
    set wrong
} -result {}

# signoff judges only the cells that its configuration lists
test names-configuration "signoff/apuring.toml lists every instance, in order" -body {
    source [file join $root layout instances.tcl]
    set handle [open [file join $root signoff apuring.toml]]
    set text [read $handle]
    close $handle
    if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no cells list in signoff/apuring.toml"
    }
    set listed [regexp -all -inline {[A-Za-z0-9_]+} $list]
    set drawn {}
    foreach {cell procedure arguments} $apuring_instances {
        lappend drawn $cell
    }
    expr {$listed eq $drawn ? "same" : "listed $listed, drawn $drawn"}
} -result same

# ---------------------------------------------------------------------------
# Committed wrappers
# ---------------------------------------------------------------------------

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test wrappers-current "committed wrappers are what wrappers.tcl writes now" -body {
    set copy [file join [makeDirectory wrappers] tree]
    file delete -force $copy
    file mkdir [file join $copy layout] [file join $copy xschem]
    file copy [file join $root layout instances.tcl] [file join $copy layout]
    file copy [file join $root lib] $copy
    file copy [file join $root xschem apuring] [file join $root xschem signoff] \
        [file join $copy xschem]
    foreach file [glob -directory [file join $copy xschem signoff] *.sch *.sym] {
        file delete $file
    }
    exec tclsh [file join $copy xschem signoff wrappers.tcl]

    set differ {}
    set written [lsort [glob -tails -directory [file join $copy xschem signoff] *.sch *.sym]]
    set committed [lsort [glob -tails -directory [file join $root xschem signoff] *.sch *.sym]]
    if {$written ne $committed} {
        lappend differ "files: $committed against $written"
    }
    foreach file $written {
        set path [file join $root xschem signoff $file]
        if {![file exists $path] ||
                [read_file $path] ne [read_file [file join $copy xschem signoff $file]]} {
            lappend differ $file
        }
    }
    set differ
} -result {}

# ---------------------------------------------------------------------------
# MOS capacitor array
# ---------------------------------------------------------------------------

set moscap {-rows 4 -columns 4 -w 6 -l 2.5}

test moscap_array-good "good sizes pass the checks" -body {
    try_stage moscap_array {*}$moscap
} -match glob -result "*must run inside Magic*"

foreach {arguments verdict} {
    {-rows 0}               {*-rows must be a whole number from 1 to 16, got "0"*}
    {-rows 1}               {*must run inside Magic*}
    {-rows 16 -w 3}         {*must run inside Magic*}
    {-rows 17 -w 3}         {*-rows must be a whole number from 1 to 16, got "17"*}
    {-rows 2.0}             {*-rows must be a whole number*}
    {-rows four}            {*-rows must be a whole number*}
    {-rows 010}             {*-rows must be a whole number*}
    {-columns 0}            {*-columns must be a whole number from 1 to 64, got "0"*}
    {-columns 64}           {*must run inside Magic*}
    {-columns 65}           {*-columns must be a whole number from 1 to 64, got "65"*}
    {-columns {}}           {*-columns must be a whole number*}
    {-w 0.415}              {*-w 0.415 um is outside 0.42 to 10.0 um*}
    {-w 0.42}               {*must run inside Magic*}
    {-w 10.0 -rows 1}       {*must run inside Magic*}
    {-w 10.005 -rows 1}     {*-w 10.005 um is outside*}
    {-w 6.002}              {*-w 6.002 um is off the 0.005 um grid*}
    {-w 6u}                 {*-w must be a number in um, got "6u"*}
    {-l 0.145}              {*-l 0.145 um is outside 0.15 to 20.0 um*}
    {-l 0.15}               {*must run inside Magic*}
    {-l 20.0}               {*must run inside Magic*}
    {-l 20.005}             {*-l 20.005 um is outside*}
    {-l 2.5025}             {*-l 2.5025 um is off the 0.005 um grid*}
    {-l {}}                 {*-l must be a number in um*}
    {-rows 9 -w 6.395}      {*must run inside Magic*}
    {-rows 9 -w 6.4}        {*gate run of 60.03 um (rows * (w + 0.27)) is over 60.0 um*}
} {
    test moscap_array-[join $arguments _] "moscap_array $arguments" -body {
        try_stage moscap_array {*}[dict merge $moscap $arguments]
    } -match glob -result $verdict
}

test moscap_array-missing "a missing option fails" -body {
    try_stage moscap_array -rows 4 -columns 4 -w 6
} -result "moscap_array: missing option -l"

test moscap_array-unknown "an unknown option fails" -body {
    try_stage moscap_array {*}$moscap -nf 2
} -match glob -result "moscap_array: unknown option \"-nf\"*"

test moscap_array-twice "an option given twice fails" -body {
    try_stage moscap_array {*}$moscap -rows 2
} -result "moscap_array: option \"-rows\" given twice"

test moscap_array-odd "an odd argument count fails" -body {
    try_stage moscap_array {*}$moscap -w
} -match glob -result "moscap_array: options come in pairs*"

# The nominal needs no Magic, and checks the same options
test moscap_nominal-hand "the nominal is the gate area times Cox" -body {
    # 16 gates of 6 um by 2.5 um are 240 um2, and 3.9 * 8.854e-12 F/m
    # over 4.148e-9 m is 8.325 fF/um2
    set nominal [apuring::moscap_nominal {*}$moscap]
    expr {abs($nominal - 1998.0) < 1.0}
} -result 1

test moscap_nominal-bad "the nominal refuses what the drawing refuses" -body {
    try_stage moscap_nominal -rows 4 -columns 0 -w 6 -l 2.5
} -match glob -result {moscap_nominal: -columns must be a whole number*}

test names-moscap "array cell names follow the counts and sizes" -body {
    list [apuring::moscap_array_name {*}$moscap] \
        [apuring::moscap_array_name -rows 2 -columns 8 -w 0.84 -l 10]
} -result {moscap_array_4x4_n6x2p5 moscap_array_2x8_n0p84x10}

# ---------------------------------------------------------------------------
# nfet_01v8 model cards of the kit
# ---------------------------------------------------------------------------

# Model cards of sky130_fd_pr__nfet_01v8, as a list of dicts of the
# parameters that name bins and oxide
proc nfet_01v8_bins {} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
    set text [read_file $path]
    if {![regexp -indices {\n\.subckt\s+sky130_fd_pr__nfet_01v8\s} $text found]} {
        error "no subcircuit sky130_fd_pr__nfet_01v8 in $path"
    }
    set start [lindex $found 1]
    set body [string range $text $start [string first "\n.ends" $text $start]]
    set bins {}
    foreach card [lrange [split [string map [list "\n.model" \x01] $body] \x01] 1 end] {
        set values {}
        foreach name {lmin lmax wmin wmax epsrox toxe} {
            if {![regexp "\[ +\]$name = (\[^ \n\]+)" $card -> value]} {
                error "a card of sky130_fd_pr__nfet_01v8 has no $name"
            }
            dict set values $name $value
        }
        lappend bins $values
    }
    if {$bins eq {}} {
        error "sky130_fd_pr__nfet_01v8 has no model card in $path"
    }
    return $bins
}

test kit-cox "Cox of common.tcl is epsrox * eps0 / toxe of every nfet_01v8 bin" -body {
    set wrong {}
    foreach bin [nfet_01v8_bins] {
        set cox [expr {[dict get $bin epsrox] * 8.8541878128e-12 / [dict get $bin toxe] * 1e3}]
        if {abs($cox - $apuring::cox_nfet) > 1e-6 * $cox} {
            lappend wrong $bin
        }
    }
    list [llength [nfet_01v8_bins]] $wrong
} -result {48 {}}

# A unit on a bin edge would leave the bin to ngspice's rounding
test kit-bins "every sign-off array's unit lies inside one nfet_01v8 bin" -body {
    source [file join $root layout instances.tcl]
    set wrong {}
    set bins [nfet_01v8_bins]
    foreach {cell procedure arguments} $apuring_instances {
        if {$procedure ne "moscap_array"} {
            continue
        }
        set w [dict get $arguments -w]
        set l [dict get $arguments -l]
        set inside 0
        foreach bin $bins {
            dict with bin {}
            if {$w > $wmin * 1e6 + 1e-6 && $w < $wmax * 1e6 - 1e-6
                    && $l > $lmin * 1e6 + 1e-6 && $l < $lmax * 1e6 - 1e-6} {
                incr inside
            }
        }
        if {$inside != 1} {
            lappend wrong $cell $inside
        }
    }
    set wrong
} -result {}

cleanupTests
