# ===========================================================================
# reference.tcl  Knob choice and corner tables of the rail reference
# ===========================================================================

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval sizing::reference {
    variable schematic [file join $sizing::root xschem sense_osc reference.sch]
    variable base_sizes [file join $sizing::root sizing sizes.tcl]
    variable jobs 3

    variable processes    {tt ss ff sf fs}
    variable temperatures {-40 27 125}
    variable vdd_nominal  1.8
    variable vdd_low      1.62
    variable vdd_high     1.98
    variable load         50e-15

    # Targets and limits
    variable limits [dict create \
        level            1.15 \
        slope           -1.0  \
        slope_tolerance  0.2  \
        vref_max         1.30 \
        line_mv          3.0  \
        settle_us        1.5  \
        current_ua       1.7  \
        disabled_ua      0.1  \
        area_um2         3000 \
    ]

    # Settled VREF outside this window is a wrong operating point
    variable window {0.8 1.5}

    # Current sources checked for headroom, with their roles
    variable sources {
        M7  pfet_01v8 {core mirror, left}
        M8  pfet_01v8 {core cascode, left}
        M11 pfet_01v8 {core mirror, right}
        M12 pfet_01v8 {core cascode, right}
        M18 pfet_01v8 {feed mirror}
        M19 pfet_01v8 {feed cascode}
        M10 nfet_01v8 {core nfet, unit}
        M9  nfet_01v8 {core nfet cascode, unit}
        M14 nfet_01v8 {core nfet, K = 8}
        M13 nfet_01v8 {core nfet cascode, K = 8}
        M22 nfet_01v8 {PTAT sink}
        M21 nfet_01v8 {PTAT sink cascode}
    }

    # res_xhigh_po_0p35 as drawn: width, end-to-end spacing allowance to
    # the next strip, one contact head per end (licon.1c + li.5) and the
    # longest strip before a resistor is folded
    variable strip [dict create width 0.35 spacing 0.65 head 2.16 longest 40.0]

    # Body coefficients of res_xhigh_po from the kit's model card, which
    # ngspice 45 does not apply; tnom of the card is 25 C
    variable card [dict create sheet 2000.0 tc1 -2.47e-3 tc2 2.7e-6 tnom 25]
}

# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

proc sizing::reference::slope_mv {v0 v90} {
    return [expr {($v90 - $v0) / 90.0 * 1000.0}]
}

proc sizing::reference::change_mv {low high} {
    return [expr {abs($high - $low) * 1000.0}]
}

# Solution of the 2 by 2 system {{a b} {c d}} x = {e f}
proc sizing::reference::solve {matrix right} {
    lassign $matrix row0 row1
    lassign $row0 a b
    lassign $row1 c d
    lassign $right e f
    set determinant [expr {$a * $d - $b * $c}]
    set scale [expr {max(abs($a * $d), abs($b * $c), 1e-300)}]
    if {abs($determinant) < 1e-9 * $scale} {
        error "the knobs do not set level and slope apart (singular Jacobian)"
    }
    return [list [expr {($e * $d - $b * $f) / $determinant}] \
                 [expr {($a * $f - $e * $c) / $determinant}]]
}

# The knobs are searched as a ratio 1 + R2/R1 and the length of R2, in
# which VREF = VGS (1 + R2/R1) + Iinj R2 is nearly linear.
proc sizing::reference::knobs_to_lengths {ratio upper} {
    if {$ratio <= 1.0 || $upper <= 0} {
        error "no resistor string for ratio $ratio and R2 length $upper"
    }
    return [list [expr {$upper / ($ratio - 1.0)}] $upper]
}

proc sizing::reference::lengths_to_knobs {lower upper} {
    if {$lower <= 0 || $upper <= 0} {
        error "resistor lengths must be positive, got $lower and $upper"
    }
    return [list [expr {1.0 + double($upper) / $lower}] [expr {double($upper)}]]
}

# One Newton step from a point and two perturbed points; each figure is
# {level slope}
proc sizing::reference::newton {knobs figures steps perturbed want} {
    lassign $figures level slope
    set columns {}
    foreach step $steps result $perturbed {
        lassign $result level_step slope_step
        lappend columns [list [expr {($level_step - $level) / $step}] \
                              [expr {($slope_step - $slope) / $step}]]
    }
    lassign $columns first second
    set matrix [list [list [lindex $first 0] [lindex $second 0]] \
                     [list [lindex $first 1] [lindex $second 1]]]
    lassign $want level_want slope_want
    set move [solve $matrix [list [expr {$level_want - $level}] \
                                  [expr {$slope_want - $slope}]]]
    return [list [expr {[lindex $knobs 0] + [lindex $move 0]}] \
                 [expr {[lindex $knobs 1] + [lindex $move 1]}] $matrix]
}

# Last time, after start, at which the trace lies outside the band around
# target; the run fails when the trace ends outside the band.
proc sizing::reference::settling {times values target band start} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settling needs two or more matching samples"
    }
    set limit [expr {abs($target) * $band}]
    if {abs([lindex $values end] - $target) > $limit} {
        error "trace ends [format %.4f [lindex $values end]] V,\
            outside [expr {$band * 100}] % of $target V"
    }
    set last $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $target) > $limit} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

# Resistance of res_xhigh_po_0p35 at tnom from the card's equations
proc sizing::reference::resistance {length} {
    variable card
    variable strip
    set width [dict get $strip width]
    set narrow [expr {0.0672 * max(0.69 - $width, 0)}]
    set effective [expr {$width - 0.056 - $narrow}]
    set body [expr {[dict get $card sheet] * ($length - 0.0592) / $effective}]
    set head [expr {188.2 / ($effective + 1.41)}]
    return [expr {$body + 2.0 * $head}]
}

# Drawn area of a resistor folded into strips no longer than the longest,
# each strip with its two heads and its spacing to the next
proc sizing::reference::area {length} {
    variable strip
    if {![string is double -strict $length] || $length <= 0} {
        error "resistor length must be a positive number, got \"$length\""
    }
    dict with strip {}
    set count [expr {int(ceil($length / $longest - 1e-9))}]
    set each [expr {$length / $count}]
    return [expr {$count * ($width + $spacing) * ($each + 2.0 * $head)}]
}

# Passes of a figure against a limit: max means at most, min at least
proc sizing::reference::pass {value limit sense} {
    switch -- $sense {
        max     { return [expr {$value <= $limit}] }
        min     { return [expr {$value >= $limit}] }
        above   { return [expr {$value > $limit}] }
        below   { return [expr {$value < $limit}] }
        default { error "unknown sense \"$sense\"" }
    }
}

proc sizing::reference::corner {process temperature} {
    if {$temperature < 0} {
        return ${process}_m[expr {abs($temperature)}]
    }
    return ${process}_$temperature
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

proc sizing::reference::sizes_text {sizes} {
    variable base_sizes
    set text "# candidate sizes of the reference\n"
    if {[file exists $base_sizes]} {
        append text "source [list $base_sizes]\n"
    }
    dict for {key value} $sizes {
        append text "set sizes($key) $value\n"
    }
    return $text
}

# The schematic netlisted with a candidate's sizes. xschem still writes a
# netlist when a symbol is missing, so its exit code and the file decide.
proc sizing::reference::netlist {name sizes} {
    variable schematic
    set folder [file join $sizing::build reference $name]
    file delete -force $folder
    file mkdir [file join $folder home .xschem]
    set sizes_file [file join $folder sizes.tcl]
    sizing::write_text $sizes_file [sizes_text $sizes]

    set status [catch {
        exec env APURING_SIZES=$sizes_file HOME=[file join $folder home] \
            xschem -n -s -q -x --rcfile [file join $sizing::root xschem xschemrc] \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $folder -N reference.spice $schematic 2>@1
    } output]

    set path [file join $folder reference.spice]
    if {$status != 0 || ![file exists $path]} {
        file delete -force $path
        error "xschem failed on the reference: $output"
    }
    set text [sizing::read_text $path]
    dict for {key value} $sizes {
        if {![regexp "L=[string map {. \\.} $value]\\y" $text]} {
            error "netlist does not carry $key = $value"
        }
    }
    return $path
}

# The same netlist with every res_xhigh_po replaced by an ideal resistor
# that carries the card's temperature coefficients
proc sizing::reference::card_netlist {path} {
    variable card
    set lines {}
    foreach line [split [sizing::read_text $path] \n] {
        if {[regexp {^X(R\S*)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\s+L=(\S+)} \
                $line -> name a b length]} {
            lappend lines [format "%s %s %s xhigh_card r=%.6g" $name $a $b [resistance $length]]
            continue
        }
        lappend lines $line
    }
    set model [format ".model xhigh_card r tc1=%g tc2=%g tnom=%g" \
        [dict get $card tc1] [dict get $card tc2] [dict get $card tnom]]
    set text "$model\n[join $lines \n]"
    set card_path [file join [file dirname $path] reference_card.spice]
    sizing::write_text $card_path $text
    return $card_path
}

# Resistor lengths of a netlist, by instance
proc sizing::reference::resistors {path} {
    set result {}
    foreach line [split [sizing::read_text $path] \n] {
        if {[regexp {^X(R\S*)\s.*sky130_fd_pr__res_xhigh_po_0p35\s+L=(\S+)} $line -> name length]} {
            dict set result $name $length
        }
    }
    if {[dict size $result] == 0} {
        error "no res_xhigh_po_0p35 in $path"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc sizing::reference::header {title netlist process} {
    return "* $title\n[sizing::models $process]\n.include [list $netlist]\n\
.option rshunt=1e14\n"
}

# rshunt: without it the first Newton solve at some corners lands on a
# state with pgate at -10 kV, which ngspice accepts.
proc sizing::reference::bench {vdd enabled} {
    if {$enabled} {
        set source "ven en vdd 0"
    } else {
        set source "ven en 0 0"
    }
    return "vdd vdd 0 $vdd\n$source\nx1 vdd 0 en vref nbias ncasc reference\n"
}

# VREF and supply current against temperature at one supply
proc sizing::reference::sweep_deck {netlist process temperatures vdd} {
    set deck [header "reference against temperature, $process" $netlist $process]
    append deck [bench $vdd 1]
    append deck ".control\nset num_threads=1\n"
    set low [tcl::mathfunc::min {*}$temperatures]
    set high [tcl::mathfunc::max {*}$temperatures]
    set step [expr {min(1.0, ($high - $low) / 2.0)}]
    append deck "dc temp $low $high $step\n"
    set index 0
    foreach temperature $temperatures {
        append deck "meas dc vref_$index find v(vref) at=$temperature\n"
        append deck "meas dc supply_$index find i(vdd) at=$temperature\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# VREF at the two supply ends
proc sizing::reference::line_deck {netlist process temperature} {
    variable vdd_low
    variable vdd_high
    set deck [header "reference line, $process $temperature C" $netlist $process]
    append deck ".option temp=$temperature\n"
    append deck [bench $vdd_low 1]
    append deck ".control\nset num_threads=1\n"
    append deck "dc vdd $vdd_low $vdd_high [expr {$vdd_high - $vdd_low}]\n"
    append deck "let vref_low = v(vref)\[0\]\nlet vref_high = v(vref)\[1\]\n"
    append deck "print vref_low vref_high\n.endc\n.end\n"
    return $deck
}

# Headroom of each current source at one corner
proc sizing::reference::margin_deck {netlist process temperature vdd} {
    variable sources
    set deck [header "reference headroom, $process $temperature C" $netlist $process]
    append deck ".option temp=$temperature\n"
    append deck [bench $vdd 1]
    append deck ".control\nset num_threads=1\nop\n"
    foreach {device model role} $sources {
        set name [string tolower $device]
        set handle "@m.x1.x$name.msky130_fd_pr__$model"
        append deck "let margin_$name = abs($handle\[vds\]) - abs($handle\[vdsat\])\n"
        append deck "print margin_$name\n"
    }
    append deck "let vref_op = v(vref)\nprint vref_op\n.endc\n.end\n"
    return $deck
}

# Supply current with EN low
proc sizing::reference::disabled_deck {netlist process temperature vdd} {
    set deck [header "reference disabled, $process $temperature C" $netlist $process]
    append deck ".option temp=$temperature\n"
    append deck [bench $vdd 0]
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let disabled_ua = -i(vdd) * 1e6\nprint disabled_ua\n.endc\n.end\n"
    return $deck
}

# EN rises from the disabled state; the operating point with EN at its
# DC value gives the settled VREF
proc sizing::reference::startup_deck {netlist process temperature vdd} {
    variable load
    set deck [header "reference start-up, $process $temperature C" $netlist $process]
    append deck ".option temp=$temperature\n"
    append deck "vdd vdd 0 $vdd\n"
    append deck "ven en 0 dc $vdd pulse(0 $vdd 100n 1n 1n 1 2)\n"
    append deck "x1 vdd 0 en vref nbias ncasc reference\n"
    append deck "cload vref 0 $load\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let vref_settled = v(vref)\nprint vref_settled\n"
    append deck "tran 1n 5u\n"
    append deck "wrdata vref.txt v(vref)\n.endc\n.end\n"
    return $deck
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc sizing::reference::run {runs} {
    variable jobs
    set saved $sizing::jobs
    set sizing::jobs [expr {min($saved, $jobs)}]
    set status [catch {sizing::run_all $runs} result]
    set sizing::jobs $saved
    if {$status} {
        return -code error $result
    }
    return $result
}

# VREF in volts and supply current in uA at each temperature, per process
proc sizing::reference::sweeps {tag netlist processes temperatures vdd} {
    set runs {}
    foreach process $processes {
        lappend runs reference/${tag}_$process \
            [sweep_deck $netlist $process $temperatures $vdd]
    }
    set logs [run $runs]
    set result {}
    foreach process $processes {
        set log [dict get $logs reference/${tag}_$process]
        set vref {}
        set supply {}
        for {set index 0} {$index < [llength $temperatures]} {incr index} {
            lappend vref [sizing::value $log vref_$index]
            lappend supply [expr {-1e6 * [sizing::value $log supply_$index]}]
        }
        dict set result $process [dict create temperatures $temperatures \
            vref $vref supply_ua $supply]
    }
    return $result
}

proc sizing::reference::vref_at {sweep temperature} {
    set index [lsearch -real [dict get $sweep temperatures] $temperature]
    if {$index < 0} {
        error "no point at $temperature C"
    }
    return [lindex [dict get $sweep vref] $index]
}

# Level at 27 C and slope over 0 to 90 C of one tt sweep
proc sizing::reference::figures {sweep} {
    return [list [vref_at $sweep 27] \
        [slope_mv [vref_at $sweep 0] [vref_at $sweep 90]]]
}

# VREF against temperature per process corner
proc sizing::reference::vref_curves {sizes processes temperatures} {
    set netlist [netlist curves $sizes]
    set curves {}
    dict for {process sweep} [sweeps curves $netlist $processes $temperatures \
            $sizing::reference::vdd_nominal] {
        dict set curves $process [dict get $sweep vref]
    }
    return $curves
}

# ---------------------------------------------------------------------------
# Choice of the two knobs
# ---------------------------------------------------------------------------

# From a start point, three tt sweeps (the point and one step in each
# knob) give a Jacobian of {level slope}; one Newton step, then one more
# from the new point with the same Jacobian, then a check run.
proc sizing::reference::choose {{level 1.15} {slope -1.0} {start {}}} {
    variable base_sizes
    if {$slope >= 0} {
        error "the reference must fall with temperature, asked $slope mV/K"
    }
    if {$start eq ""} {
        if {[file exists $base_sizes]} {
            set start [start_from $base_sizes]
        } else {
            set start {reference_r1_length 224 reference_r2_length 342}
        }
    }
    set knobs [lengths_to_knobs [dict get $start reference_r1_length] \
        [dict get $start reference_r2_length]]
    set steps [list [expr {0.05 * ([lindex $knobs 0] - 1.0)}] \
        [expr {0.05 * [lindex $knobs 1]}]]
    set temperatures {0 27 90}
    set want [list $level $slope]

    set points [list $knobs \
        [list [expr {[lindex $knobs 0] + [lindex $steps 0]}] [lindex $knobs 1]] \
        [list [lindex $knobs 0] [expr {[lindex $knobs 1] + [lindex $steps 1]}]]]
    set results [evaluate choose0 $points $temperatures]
    lassign [newton $knobs [lindex $results 0] $steps [lrange $results 1 2] $want] \
        ratio upper matrix
    set history [list [list $knobs [lindex $results 0]]]

    foreach pass {1 2} {
        set knobs [list $ratio $upper]
        set figures [lindex [evaluate choose$pass [list $knobs] $temperatures] 0]
        lappend history [list $knobs $figures]
        lassign $figures level_got slope_got
        if {abs($level_got - $level) < 1e-3 && abs($slope_got - $slope) < 5e-3} {
            break
        }
        set move [solve $matrix [list [expr {$level - $level_got}] \
            [expr {$slope - $slope_got}]]]
        set ratio [expr {$ratio + [lindex $move 0]}]
        set upper [expr {$upper + [lindex $move 1]}]
    }

    lassign [knobs_to_lengths {*}$knobs] lower upper
    return [dict create \
        reference_r1_length [format %.2f $lower] \
        reference_r2_length [format %.2f $upper] \
        level [lindex $figures 0] slope [lindex $figures 1] history $history]
}

# Knob lengths of the committed sizes file
proc sizing::reference::start_from {path} {
    set interpreter [interp create -safe]
    set status [catch {$interpreter eval [sizing::read_text $path]} message]
    set result {}
    foreach key {reference_r1_length reference_r2_length} {
        if {$status == 0 && [$interpreter eval [list info exists sizes($key)]]} {
            dict set result $key [$interpreter eval [list set sizes($key)]]
        }
    }
    interp delete $interpreter
    if {[dict size $result] != 2} {
        return {reference_r1_length 224 reference_r2_length 342}
    }
    return $result
}

# {level slope} at tt for each knob point
proc sizing::reference::evaluate {tag points temperatures} {
    set runs {}
    set index 0
    foreach point $points {
        lassign [knobs_to_lengths {*}$point] lower upper
        set sizes [dict create reference_r1_length [format %.3f $lower] \
            reference_r2_length [format %.3f $upper]]
        set netlist [netlist ${tag}_$index $sizes]
        lappend runs reference/${tag}_${index}_tt \
            [sweep_deck $netlist tt $temperatures $sizing::reference::vdd_nominal]
        incr index
    }
    set logs [run $runs]
    set result {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        set log [dict get $logs reference/${tag}_${index}_tt]
        set sweep [dict create temperatures $temperatures vref {} supply_ua {}]
        set vref {}
        for {set point 0} {$point < [llength $temperatures]} {incr point} {
            lappend vref [sizing::value $log vref_$point]
        }
        dict set sweep vref $vref
        check_window $vref "tt sweep $tag"
        lappend result [figures $sweep]
    }
    return $result
}

proc sizing::reference::check_window {values what} {
    variable window
    lassign $window low high
    foreach value $values {
        if {$value < $low || $value > $high} {
            error "$what: VREF [format %.4f $value] V is outside $low to $high V,\
                a wrong operating point"
        }
    }
}
