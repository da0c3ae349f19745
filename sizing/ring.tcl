# ===========================================================================
# ring.tcl  Ring stage sizes, stage count and period
# ===========================================================================

namespace eval sizing::ring {
    variable lengths      {2.0 2.5 3.0 3.5 4.0 4.5 5.0}
    variable pfet_widths  {0.84 1.0 1.26}
    variable nfet_width   0.42
    variable orders       {y vss}
    variable rails        {0.6 0.7 0.8 0.9 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4}
    variable temperatures {-40 0 27 45 90 125}
    variable processes    {tt ss ff}
    variable start_level  1.8

    variable budget_ua    4.0
    variable budget_share 0.85
    variable least_period 20.0
    variable stage_counts {5 7 9 11}
}

# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

# One candidate is a dict of the two stages' sizes, with one length for
# every device and the NAND's nfets twice the inverter's, to match its
# stack.
proc sizing::ring::candidate {length pfet_width {order y}} {
    variable nfet_width
    return [dict create length $length wn $nfet_width wp $pfet_width \
        nand_wn [expr {2 * $nfet_width}] nand_wp $pfet_width order $order]
}

proc sizing::ring::candidates {} {
    variable lengths
    variable pfet_widths
    set list {}
    foreach length $lengths {
        foreach width $pfet_widths {
            lappend list [candidate $length $width]
        }
    }
    return $list
}

proc sizing::ring::label {candidate} {
    dict with candidate {}
    return [format "L %.2f wn %.2f wp %.2f nand %.2f/%.2f A-%s" \
        $length $wn $wp $nand_wn $nand_wp $order]
}

# A kit transistor with the drain and source areas of a one-finger
# device, as the stage schematics give them
proc sizing::ring::fet {name drain gate source body type width length} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2 * ($width + 0.29)}]
    return [format "%s %s %s %s %s sky130_fd_pr__%s_01v8_lvt w=%g l=%g ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g\n" \
        $name $drain $gate $source $body $type $width $length $area $area \
        $perimeter $perimeter [expr {0.29 / $width}] [expr {0.29 / $width}]]
}

# ---------------------------------------------------------------------------
# Operating-point sweep
# ---------------------------------------------------------------------------

# Terminal charges, junction capacitances and drive currents of the
# inverter and both NAND orders in six forced states at each rail and
# temperature. Stage inputs and outputs are held by sources, and the
# NAND's inner node is left to settle.
proc sizing::ring::sweep_deck {candidate process temperatures} {
    variable rails
    variable start_level
    dict with candidate {}

    set deck "* ring stage operating points, $process\n[sizing::models $process]\n"
    append deck "vr vr 0 1.0\nvst start 0 $start_level\n"
    append deck "vai ai 0 0\nvyi yi 0 0\nvay ay 0 0\nvyy yy 0 0\nvav av 0 0\nvyv yv 0 0\n"

    append deck "\n* inverter\n"
    append deck [fet xin yi ai 0 0 nfet $wn $length]
    append deck [fet xip yi ai vr vr pfet $wp $length]

    append deck "\n* NAND, A next to Y\n"
    append deck [fet xyna yy ay midy 0 nfet $nand_wn $length]
    append deck [fet xyns midy start 0 0 nfet $nand_wn $length]
    append deck [fet xypa yy ay vr vr pfet $nand_wp $length]
    append deck [fet xyps yy start vr vr pfet $nand_wp $length]

    append deck "\n* NAND, A next to VSS\n"
    append deck [fet xvna midv av 0 0 nfet $nand_wn $length]
    append deck [fet xvns yv start midv 0 nfet $nand_wn $length]
    append deck [fet xvpa yv av vr vr pfet $nand_wp $length]
    append deck [fet xvps yv start vr vr pfet $nand_wp $length]

    set n msky130_fd_pr__nfet_01v8_lvt
    set p msky130_fd_pr__pfet_01v8_lvt
    # BSIM4 reports a pfet's charges in the nfet sense, so they are negated
    set probes [dict create \
        inv_qin   "@m.xin.$n\[qg\] - @m.xip.$p\[qg\]" \
        inv_qout  "@m.xin.$n\[qd\] - @m.xip.$p\[qd\]" \
        inv_cj    "@m.xin.$n\[capbd\] + @m.xip.$p\[capbd\]" \
        nandy_qin  "@m.xyna.$n\[qg\] - @m.xypa.$p\[qg\]" \
        nandy_qout "@m.xyna.$n\[qd\] - @m.xypa.$p\[qd\] - @m.xyps.$p\[qd\]" \
        nandy_cj   "@m.xyna.$n\[capbd\] + @m.xypa.$p\[capbd\] + @m.xyps.$p\[capbd\]" \
        nandv_qin  "@m.xvna.$n\[qg\] - @m.xvpa.$p\[qg\]" \
        nandv_qout "@m.xvns.$n\[qd\] - @m.xvpa.$p\[qd\] - @m.xvps.$p\[qd\]" \
        nandv_cj   "@m.xvns.$n\[capbd\] + @m.xvpa.$p\[capbd\] + @m.xvps.$p\[capbd\]" \
        nandv_qmid "@m.xvna.$n\[qd\] + @m.xvns.$n\[qs\]" \
        nandv_cjmid "@m.xvna.$n\[capbd\] + @m.xvns.$n\[capbs\]" \
        nandv_vmid "v(midv)"]
    set drives [dict create \
        inv_dn   "abs(@m.xin.$n\[id\])" \
        inv_up   "abs(@m.xip.$p\[id\])" \
        nandy_dn "abs(@m.xyna.$n\[id\])" \
        nandy_up "abs(@m.xypa.$p\[id\])" \
        nandv_dn "abs(@m.xvns.$n\[id\])" \
        nandv_up "abs(@m.xvpa.$p\[id\])"]

    # Input and output levels of each state, as fractions of the rail
    set states {lo 0 1  hi 1 0  dn1 1 0.5  dn2 0.5 1  up1 0 0.5  up2 0.5 0}

    append deck "\n.control\nset num_threads=1\n"
    foreach temperature $temperatures {
        foreach rail $rails {
            append deck "option temp=$temperature\nalter vr dc=$rail\n"
            foreach {state input output} $states {
                foreach source {vai vay vav} {
                    append deck "alter $source dc=[expr {$input * $rail}]\n"
                }
                foreach source {vyi vyy vyv} {
                    append deck "alter $source dc=[expr {$output * $rail}]\n"
                }
                append deck "op\n"
                if {$state in {lo hi}} {
                    set list $probes
                } else {
                    set list {}
                    dict for {name expression} $drives {
                        if {[string match *_[string range $state 0 1] $name]} {
                            dict set list $name $expression
                        }
                    }
                }
                dict for {name expression} $list {
                    append deck "let value = $expression\necho \"${name}_$state = \$&value\"\n"
                }
            }
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Names that one sweep prints, each once a rail and temperature
proc sizing::ring::sweep_names {} {
    set names {}
    foreach stage {inv nandy nandv} {
        foreach state {lo hi} {
            foreach quantity {qin qout cj} {
                lappend names ${stage}_${quantity}_$state
            }
        }
        foreach state {dn1 dn2} {
            lappend names ${stage}_dn_$state
        }
        foreach state {up1 up2} {
            lappend names ${stage}_up_$state
        }
    }
    foreach state {lo hi} {
        foreach quantity {qmid cjmid vmid} {
            lappend names nandv_${quantity}_$state
        }
    }
    return $names
}

# Values of one sweep's log as a dict keyed by {temperature rail name}.
# The log must hold every name once for each of the six states' points.
proc sizing::ring::sweep_table {log temperatures} {
    variable rails
    set asked {}
    foreach temperature $temperatures {
        foreach rail $rails {
            lappend asked {*}[lrepeat 6 $temperature]
        }
    }
    sizing::check_temperatures $log $asked

    set values [sizing::values $log [sweep_names]]
    set points [expr {[llength $temperatures] * [llength $rails]}]
    set table {}
    dict for {name list} $values {
        if {[llength $list] != $points} {
            error "$name has [llength $list] values, expected $points"
        }
        set index 0
        foreach temperature $temperatures {
            foreach rail $rails {
                dict set table [list $temperature $rail $name] [lindex $list $index]
                incr index
            }
        }
    }
    return $table
}

# ---------------------------------------------------------------------------
# Period and current estimate
# ---------------------------------------------------------------------------

# Charge that a node takes from the rail as it rises, and the drive
# currents that move it. The node is the output of stage driver and the
# input of stage load; a NAND with A next to VSS also charges its inner
# node through START from its output.
proc sizing::ring::node {point driver load rail} {
    set get {{name} {upvar point point; dict get $point $name}}
    set output [expr {[apply $get ${driver}_qout_lo] - [apply $get ${driver}_qout_hi]
        + ([apply $get ${driver}_cj_lo] + [apply $get ${driver}_cj_hi]) / 2.0 * $rail}]
    set input [expr {[apply $get ${load}_qin_hi] - [apply $get ${load}_qin_lo]}]
    set charge [expr {$output + $input}]
    if {$driver eq "nandv"} {
        set swing [expr {[apply $get nandv_vmid_lo] - [apply $get nandv_vmid_hi]}]
        set charge [expr {$charge + [apply $get nandv_qmid_lo] - [apply $get nandv_qmid_hi]
            + ([apply $get nandv_cjmid_lo] + [apply $get nandv_cjmid_hi]) / 2.0 * $swing}]
    }
    set down [expr {([apply $get ${driver}_dn_dn1] + [apply $get ${driver}_dn_dn2]) / 2.0}]
    set up   [expr {([apply $get ${driver}_up_up1] + [apply $get ${driver}_up_up2]) / 2.0}]
    if {$charge <= 0 || $down <= 0 || $up <= 0} {
        error "non-positive node charge or drive current ($charge C, $down A, $up A)"
    }
    return [list $charge $down $up]
}

# Period in ns and rail current in uA of a k-stage ring at one point of
# the sweep. Each node moves half its charge to cross the rail's middle,
# at the effective current of its driver, (I(V, V/2) + I(V/2, V)) / 2,
# and takes its whole charge from the rail once a period.
proc sizing::ring::estimate {point stages order rail} {
    if {$stages < 3 || $stages % 2 == 0} {
        error "a ring needs an odd stage count of 3 or more, not $stages"
    }
    set nand [expr {$order eq "y" ? "nandy" : "nandv"}]
    set nodes [list [list $nand inv]]
    for {set index 2} {$index < $stages} {incr index} {
        lappend nodes {inv inv}
    }
    lappend nodes [list inv $nand]

    set period 0.0
    set charge 0.0
    set fall 0.0
    set rise 0.0
    foreach pair $nodes {
        lassign [node $point {*}$pair $rail] node_charge down up
        set fall [expr {$fall + $node_charge / 2.0 / $down}]
        set rise [expr {$rise + $node_charge / 2.0 / $up}]
        set charge [expr {$charge + $node_charge}]
    }
    set period [expr {$fall + $rise}]
    return [dict create period_ns [expr {$period * 1e9}] \
        current_ua [expr {$charge / $period * 1e6}] \
        fall_ns [expr {$fall * 1e9}] rise_ns [expr {$rise * 1e9}]]
}

# The sweep's values at one temperature and rail, interpolated linearly
# between the two nearest rails of the sweep
proc sizing::ring::point {table temperature rail} {
    variable rails
    set below ""
    foreach candidate $rails {
        if {$candidate <= $rail + 1e-9} {
            set below $candidate
        }
    }
    set index [lsearch -real $rails $below]
    if {$below eq "" || ($index == [llength $rails] - 1 && $rail > $below + 1e-9)} {
        error "rail $rail V is outside the sweep"
    }
    set above [lindex $rails [expr {min($index + 1, [llength $rails] - 1)}]]
    set weight [expr {$above == $below ? 0.0 : ($rail - $below) / ($above - $below)}]
    set point {}
    foreach name [sweep_names] {
        if {![dict exists $table [list $temperature $below $name]]} {
            error "no sweep point at $temperature C"
        }
        set low  [dict get $table [list $temperature $below $name]]
        set high [dict get $table [list $temperature $above $name]]
        dict set point $name [expr {$low + $weight * ($high - $low)}]
    }
    return $point
}

# ---------------------------------------------------------------------------
# Transient of a ring
# ---------------------------------------------------------------------------

# One NAND and stages-1 inverters on the rail vr, the NAND's output n1
proc sizing::ring::ring_lines {candidate stages} {
    dict with candidate {}
    set last n$stages
    if {$order eq "y"} {
        set lines [fet xna n1 $last mid 0 nfet $nand_wn $length]
        append lines [fet xns mid start 0 0 nfet $nand_wn $length]
    } else {
        set lines [fet xna mid $last 0 0 nfet $nand_wn $length]
        append lines [fet xns n1 start mid 0 nfet $nand_wn $length]
    }
    append lines [fet xpa n1 $last vr vr pfet $nand_wp $length]
    append lines [fet xps n1 start vr vr pfet $nand_wp $length]
    for {set index 1} {$index < $stages} {incr index} {
        set next [expr {$index + 1}]
        append lines [fet xn$index n$next n$index 0 0 nfet $wn $length]
        append lines [fet xp$index n$next n$index vr vr pfet $wp $length]
    }
    return $lines
}

# START rises at 1 ns from the stopped state. Edges 4 to 12 of the NAND
# output give eight whole periods, and the rail's charge over them the
# current. Each point is {temperature rail expected_period_ns}, which
# sets the run's length and step.
proc sizing::ring::transient_control {points {node n1} {source vr}} {
    set control ".control\nset num_threads=1\n"
    foreach point $points {
        lassign $point temperature rail expected
        set stop [expr {1 + 15 * $expected}]
        set step [expr {$expected / 400.0}]
        append control "option temp=$temperature\nalter $source dc=$rail\n"
        append control [format "tran %.4gn %.4gn\n" $step $stop]
        append control "meas tran edge_a when v($node)=[expr {$rail / 2.0}] rise=4\n"
        append control "meas tran edge_b when v($node)=[expr {$rail / 2.0}] rise=12\n"
        append control "meas tran charge integ i($source) from=edge_a to=edge_b\n"
        append control "let period = (edge_b - edge_a) / 8 * 1e9\n"
        append control "let current = -charge / (edge_b - edge_a) * 1e6\n"
        append control "echo \"period_ns = \$&period\"\necho \"current_ua = \$&current\"\n"
    }
    append control ".endc\n"
    return $control
}

proc sizing::ring::transient_deck {candidate stages process points {title "ring transient"}} {
    variable start_level
    set deck "* $title, $process\n[sizing::models $process]\n"
    append deck "vr vr 0 1.0\nvst start 0 pwl(0 0 1n 0 1.1n $start_level)\n"
    append deck [ring_lines $candidate $stages]
    append deck ".options method=gear reltol=1e-4\n"
    append deck [transient_control $points]
    append deck ".end\n"
    return $deck
}

# Periods and currents of a transient log, one pair a point
proc sizing::ring::transient_results {log points} {
    set asked {}
    foreach point $points {
        lappend asked [lindex $point 0]
    }
    sizing::check_temperatures $log $asked
    set values [sizing::values $log {period_ns current_ua}]
    set periods [dict get $values period_ns]
    set currents [dict get $values current_ua]
    if {[llength $periods] != [llength $points] || [llength $currents] != [llength $points]} {
        error "expected [llength $points] periods and currents, found [llength $periods] and [llength $currents]"
    }
    foreach period $periods current $currents {
        if {$period <= 0 || $current <= 0} {
            error "non-positive period or current ($period ns, $current uA)"
        }
    }
    return [list $periods $currents]
}

# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

# The charge estimate runs about a tenth slow against a transient, since
# a stage starts to pull before its input reaches half the rail. One
# transient of a calibration ring at tt and 27 C fits a delay factor and
# a charge factor, which then scale every candidate's estimate.
proc sizing::ring::calibration_ring {} {
    return [list [candidate 1.8 1.0 vss] 5]
}

proc sizing::ring::calibrate {level} {
    lassign [calibration_ring] candidate stages
    set log [sizing::run ring/calibration/sweep [sweep_deck $candidate tt {27}]]
    set estimate [estimate [point [sweep_table $log {27}] 27 $level] $stages vss $level]
    set points [list [list 27 $level [dict get $estimate period_ns]]]
    set log [sizing::run ring/calibration/transient [transient_deck $candidate $stages tt $points]]
    lassign [transient_results $log $points] periods currents
    return [factors $estimate [lindex $periods 0] [lindex $currents 0]]
}

# Delay and charge factors from an estimate and a transient of one ring
proc sizing::ring::factors {estimate period current} {
    set delay [expr {double($period) / [dict get $estimate period_ns]}]
    set charge [expr {double($current) * $period
        / ([dict get $estimate current_ua] * [dict get $estimate period_ns])}]
    foreach value [list $delay $charge] {
        if {$value < 0.5 || $value > 2.0} {
            error "calibration factor $value is outside 0.5 to 2: the estimate no longer describes the ring"
        }
    }
    return [dict create delay $delay charge $charge]
}

# An estimate scaled by the calibration factors
proc sizing::ring::predict {point stages order rail factors} {
    set estimate [estimate $point $stages $order $rail]
    set period [expr {[dict get $estimate period_ns] * [dict get $factors delay]}]
    set charge [expr {[dict get $estimate current_ua] * [dict get $estimate period_ns]
        * [dict get $factors charge]}]
    return [dict create period_ns $period current_ua [expr {$charge / $period}]]
}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

# Rail against temperature before the reference exists
proc sizing::ring::rail {level slope temperature} {
    return [expr {$level + $slope * 1e-3 * ($temperature - 27)}]
}

# Candidates within the ring's share of the current budget at ff and
# -40 C keep the one whose stages are fastest at tt, so that its edges
# stay sharp. The stage count is then the least that gives the period
# asked for at tt.
proc sizing::ring::pick {rows} {
    variable budget_ua
    variable budget_share
    set limit [expr {$budget_ua * $budget_share}]
    set fitting {}
    foreach row $rows {
        if {[dict get $row current_ua] <= $limit} {
            dict set fitting [dict get $row label] [dict get $row stage_ns]
        }
    }
    if {[dict size $fitting] == 0} {
        error "no candidate draws $limit uA or less at ff and -40 C"
    }
    set label [sizing::extreme min $fitting]
    foreach row $rows {
        if {[dict get $row label] eq $label} {
            return $row
        }
    }
}

proc sizing::ring::stage_count {stage_ns} {
    variable stage_counts
    variable least_period
    foreach stages $stage_counts {
        if {$stages * $stage_ns >= $least_period} {
            return $stages
        }
    }
    error "no stage count up to [lindex $stage_counts end] reaches $least_period ns"
}

# Estimates of every candidate, on the rail that falls with the slope
# asked for
proc sizing::ring::survey {level slope factors} {
    set runs {}
    set index 0
    foreach candidate [candidates] {
        lappend runs ring/survey/$index/tt [sweep_deck $candidate tt {27}]
        lappend runs ring/survey/$index/ff [sweep_deck $candidate ff {-40}]
        incr index
    }
    set logs [sizing::run_all $runs]

    set cold [rail $level $slope -40]
    set rows {}
    set index 0
    foreach candidate [candidates] {
        set typical [point [sweep_table [dict get $logs ring/survey/$index/tt] {27}] 27 $level]
        set fast [point [sweep_table [dict get $logs ring/survey/$index/ff] {-40}] -40 $cold]
        set one [predict $typical 5 y $level $factors]
        set hot [predict $fast 5 y $cold $factors]
        lappend rows [dict create label [label $candidate] candidate $candidate \
            stage_ns [expr {[dict get $one period_ns] / 5.0}] \
            tt_current_ua [dict get $one current_ua] \
            current_ua [dict get $hot current_ua]]
        incr index
    }
    return $rows
}

# Transient periods and currents of one ring at several points of one
# process, a deck a point so that they run side by side
proc sizing::ring::transients {name candidate stages process points} {
    set runs {}
    set index 0
    foreach point $points {
        lappend runs $name/$index [transient_deck $candidate $stages $process [list $point]]
        incr index
    }
    set logs [sizing::run_all $runs]
    set periods {}
    set currents {}
    set index 0
    foreach point $points {
        lassign [transient_results [dict get $logs $name/$index] [list $point]] period current
        lappend periods {*}$period
        lappend currents {*}$current
        incr index
    }
    return [list $periods $currents]
}

# Operating-point sweeps of one candidate at each process
proc sizing::ring::sweeps {name candidate processes temperatures} {
    set runs {}
    foreach process $processes {
        lappend runs $name/$process [sweep_deck $candidate $process $temperatures]
    }
    set logs [sizing::run_all $runs]
    set tables {}
    foreach process $processes {
        dict set tables $process [sweep_table [dict get $logs $name/$process] $temperatures]
    }
    return $tables
}

# Sizes, stage count and NAND order, with the runs that decided them
proc sizing::ring::choose {level slope} {
    variable temperatures
    variable processes
    variable budget_ua

    set factors [calibrate $level]
    set rows [survey $level $slope $factors]
    set row [pick $rows]
    set candidate [dict get $row candidate]
    set stages [stage_count [dict get $row stage_ns]]
    set cold [rail $level $slope -40]

    # NAND order by transient at tt
    set orders {}
    foreach order {vss y} {
        dict set candidate order $order
        lassign [transients ring/order/$order $candidate $stages tt \
            [list [list 27 $level [expr {[dict get $row stage_ns] * $stages}]]]] periods
        dict set orders $order [lindex $periods 0]
    }
    dict set candidate order [sizing::extreme min $orders]

    # prediction against transients
    set tables [sweeps ring/chosen $candidate $processes $temperatures]
    set typical [predict [point [dict get $tables tt] 27 $level] $stages \
        [dict get $candidate order] $level $factors]
    set fast [predict [point [dict get $tables ff] -40 $cold] $stages \
        [dict get $candidate order] $cold $factors]
    set points [list [list 27 $level [dict get $typical period_ns]]]
    lassign [transients ring/confirm/tt $candidate $stages tt $points] periods currents
    set confirm_tt [dict create predicted [dict get $typical period_ns] \
        period [lindex $periods 0] current [lindex $currents 0] \
        predicted_current [dict get $typical current_ua]]
    set points [list [list -40 $cold [dict get $fast period_ns]]]
    lassign [transients ring/confirm/ff $candidate $stages ff $points] periods currents
    set confirm_ff [dict create predicted [dict get $fast period_ns] \
        period [lindex $periods 0] current [lindex $currents 0] \
        predicted_current [dict get $fast current_ua]]

    return [dict create candidate $candidate stages $stages factors $factors \
        survey $rows orders $orders tables $tables level $level slope $slope \
        cold_rail $cold confirm_tt $confirm_tt confirm_ff $confirm_ff \
        budget_ua $budget_ua]
}

# Drive currents, gate capacitance and node capacitance of the chosen
# inverter
proc sizing::ring::device_rows {choice rails temperatures} {
    set rows {}
    dict for {process table} [dict get $choice tables] {
        foreach temperature $temperatures {
            foreach rail $rails {
                set point [point $table $temperature $rail]
                lassign [node $point inv inv $rail] charge down up
                set gate [expr {[dict get $point inv_qin_hi] - [dict get $point inv_qin_lo]}]
                lappend rows [list $process $temperature $rail \
                    [expr {$down * 1e6}] [expr {$up * 1e6}] \
                    [expr {$gate / $rail * 1e15}] [expr {$charge / $rail * 1e15}]]
            }
        }
    }
    return $rows
}

# Signed error of a figure against its prediction, in percent
proc sizing::ring::error_pct {value predicted} {
    if {$predicted == 0} {
        error "no prediction to compare with"
    }
    return [expr {double($value - $predicted) / $predicted * 100.0}]
}

# ---------------------------------------------------------------------------
# Temperature behaviour
# ---------------------------------------------------------------------------

# Periods over 0 to 90 C in 10 C steps on a rail given as a list of
# voltages, one for each temperature, at one process
proc sizing::ring::tempco_points {rails expected} {
    set points {}
    foreach temperature {0 10 20 30 40 50 60 70 80 90} rail $rails {
        if {$rail eq ""} {
            error "a rail voltage is needed at every temperature"
        }
        lappend points [list $temperature $rail $expected]
    }
    return $points
}

proc sizing::ring::tempco_deck {candidate stages process rails expected} {
    return [transient_deck $candidate $stages $process [tempco_points $rails $expected] \
        "ring against temperature"]
}

# Two-point residual of each process for each rail slope
proc sizing::ring::slope_study {choice slopes} {
    set candidate [dict get $choice candidate]
    set stages [dict get $choice stages]
    set level [dict get $choice level]
    set factors [dict get $choice factors]
    set runs {}
    set expected {}
    dict for {process table} [dict get $choice tables] {
        set slowest 0.0
        foreach temperature {0 90} {
            set slowest [expr {max($slowest, [dict get [predict [point $table $temperature $level] \
                $stages [dict get $candidate order] $level $factors] period_ns])}]
        }
        dict set expected $process [expr {1.3 * $slowest}]
        foreach slope $slopes {
            set rails {}
            foreach temperature {0 10 20 30 40 50 60 70 80 90} {
                lappend rails [rail $level $slope $temperature]
            }
            lappend runs ring/slope/$process/$slope \
                [tempco_deck $candidate $stages $process $rails [dict get $expected $process]]
        }
    }
    set logs [sizing::run_all $runs]
    set rows {}
    dict for {process table} [dict get $choice tables] {
        foreach slope $slopes {
            set rails {}
            foreach temperature {0 10 20 30 40 50 60 70 80 90} {
                lappend rails [rail $level $slope $temperature]
            }
            set points [tempco_points $rails [dict get $expected $process]]
            lassign [transient_results [dict get $logs ring/slope/$process/$slope] $points] periods
            lappend rows [list $process $slope \
                [sizing::residual {0 10 20 30 40 50 60 70 80 90} $periods] \
                [error_pct [lindex $periods end] [lindex $periods 0]]]
        }
    }
    return $rows
}

# The slope, on a 0.05 mV/K grid between those simulated, whose worst
# residual over the processes is least, by linear interpolation
proc sizing::ring::best_slope {rows} {
    set slopes [lsort -real -unique [lmap row $rows {lindex $row 1}]]
    set processes [lsort -unique [lmap row $rows {lindex $row 0}]]
    set worst {}
    set grid [expr {round(([lindex $slopes end] - [lindex $slopes 0]) / 0.05)}]
    for {set index 0} {$index <= $grid} {incr index} {
        set slope [expr {[lindex $slopes 0] + 0.05 * $index}]
        set largest 0.0
        foreach process $processes {
            set xs {}
            set ys {}
            foreach row $rows {
                if {[lindex $row 0] eq $process} {
                    lappend xs [lindex $row 1]
                    lappend ys [lindex $row 2]
                }
            }
            set order [lsort -real -indices $xs]
            set xs [lmap i $order {lindex $xs $i}]
            set ys [lmap i $order {lindex $ys $i}]
            set largest [expr {max($largest, abs([sizing::interpolate $xs $ys $slope]))}]
        }
        dict set worst [format %.2f $slope] $largest
    }
    set best [sizing::extreme min $worst]
    return [list $best [dict get $worst $best]]
}

# Rail at which the ring's period stops depending on temperature at ff
# and 125 C, from transients at 115 and 125 C across the rail
proc sizing::ring::zero_tc_rail {choice {rails {0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1}}} {
    set candidate [dict get $choice candidate]
    set stages [dict get $choice stages]
    set factors [dict get $choice factors]
    set table [dict get $choice tables ff]
    set runs {}
    set points {}
    foreach rail $rails {
        set expected [expr {2.0 * [dict get [predict [point $table 125 $rail] $stages \
            [dict get $candidate order] $rail $factors] period_ns]}]
        set list [list [list 115 $rail $expected] [list 125 $rail $expected]]
        dict set points $rail $list
        lappend runs ring/zero_tc/$rail [transient_deck $candidate $stages ff $list]
    }
    set logs [sizing::run_all $runs]
    set changes {}
    foreach rail $rails {
        lassign [transient_results [dict get $logs ring/zero_tc/$rail] [dict get $points $rail]] periods
        lappend changes [error_pct [lindex $periods 1] [lindex $periods 0]]
    }
    return [list [sizing::crossing $rails $changes] $rails $changes]
}

# Period sensitivity to the rail at tt and 27 C, d ln T / dV, from two
# transients 25 mV either side of the level
proc sizing::ring::rail_sensitivity {choice} {
    set level [dict get $choice level]
    set expected [dict get $choice confirm_tt period]
    set points [list [list 27 [expr {$level - 0.025}] $expected] [list 27 [expr {$level + 0.025}] $expected]]
    lassign [transients ring/sensitivity [dict get $choice candidate] [dict get $choice stages] tt $points] periods
    lassign $periods low high
    return [expr {log(double($high) / $low) / 0.05}]
}
