# ===========================================================================
# size.tcl  Sizes the ring, reference and regulator, prints the choice
# ===========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here ring.tcl]
source [file join $here reference.tcl]
source [file join $here regulator.tcl]
source [file join $here idle.tcl]
source [file join $here rail.tcl]

if {[info exists env(SIZING_JOBS)]} {
    set sizing::jobs $env(SIZING_JOBS)
}

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

set targets [dict create \
    level          1.15 \
    first_slope    -1.0 \
    slopes         {-0.5 -0.75 -1.0 -1.25 -1.5} \
    residual_c     0.75 \
    highest_v      1.30 \
    above_zero_tc  0.2 \
    line_mv        3.0 \
    settle_us      5.0 \
    reference_ua   1.7 \
    resistor_um2   3000 \
    shifter_ua     2.5 \
    block_ua       15.0 \
    margin_ua      3.5]

set temperatures {0 10 20 30 40 50 60 70 80 90}

# ---------------------------------------------------------------------------
# Checks against the targets
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Ring on the reference
# ---------------------------------------------------------------------------

# The ring on a rail that follows the reference's VREF at each process
# and temperature, from the reference's own sweep at that process
proc ring_on_reference {tag choice curves processes} {
    global temperatures
    set candidate [dict get $choice candidate]
    set stages [dict get $choice stages]
    set runs {}
    set expected {}
    foreach process $processes {
        set rails [dict get $curves $process]
        set table [dict get $choice tables [expr {$process in {tt ss ff} ? $process : "tt"}]]
        set slowest 0.0
        foreach temperature {0 90} rail [list [lindex $rails 0] [lindex $rails end]] {
            set slowest [expr {max($slowest, [dict get [sizing::ring::predict \
                [sizing::ring::point $table $temperature $rail] $stages \
                [dict get $candidate order] $rail [dict get $choice factors]] period_ns])}]
        }
        dict set expected $process [expr {1.5 * $slowest}]
        lappend runs ring/on_$tag/$process [sizing::ring::tempco_deck $candidate $stages \
            $process $rails [dict get $expected $process]]
    }
    set logs [sizing::run_all $runs]
    set rows {}
    foreach process $processes {
        set rails [dict get $curves $process]
        set points [sizing::ring::tempco_points $rails [dict get $expected $process]]
        lassign [sizing::ring::transient_results [dict get $logs ring/on_$tag/$process] $points] \
            periods currents
        lappend rows [list $process [sizing::residual $temperatures $periods] \
            [lindex $periods 0] [lindex $periods end] \
            [expr {([lindex $rails end] - [lindex $rails 0]) / 90.0 * 1e3}] \
            [expr {[sizing::bow $temperatures $rails] * 1e3}]]
    }
    return $rows
}

# Ring current at ff and -40 C on the reference's rail there
proc ring_current {choice process temperature rail} {
    set candidate [dict get $choice candidate]
    set stages [dict get $choice stages]
    set predicted [sizing::ring::predict \
        [sizing::ring::point [dict get $choice tables $process] $temperature $rail] \
        $stages [dict get $candidate order] $rail [dict get $choice factors]]
    lassign [sizing::ring::transients ring/current_${process}_$temperature $candidate $stages $process \
        [list [list $temperature $rail [dict get $predicted period_ns]]]] periods currents
    return [list [lindex $periods 0] [lindex $currents 0]]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

set started [clock seconds]
set report ""
# Committed sizes whose keys match a pattern, read from sizes.tcl
proc committed_sizes {pattern} {
    global here
    set interpreter [interp create -safe]
    $interpreter eval [sizing::read_text [file join $here sizes.tcl]]
    set result {}
    foreach key [lsort [$interpreter eval [list array names sizes $pattern]]] {
        dict set result $key [$interpreter eval [list set sizes($key)]]
    }
    interp delete $interpreter
    if {[dict size $result] == 0} {
        error "no sizes $pattern in sizing/sizes.tcl"
    }
    return $result
}

# The block's schematics netlisted by make at the sizes just written
proc netlist_block {root} {
    set home [file join $root build sizing home]
    file mkdir [file join $home .xschem]
    if {[catch {exec env HOME=$home make -s -C $root netlists 2>@1} output]} {
        error "make netlists failed: $output"
    }
}

proc say {text} {
    global report
    puts -nonewline $text
    flush stdout
    append report $text
}

# ring at the first slope, for its budget
set choice [sizing::ring::choose [dict get $targets level] [dict get $targets first_slope]]
set candidate [dict get $choice candidate]
set stages [dict get $choice stages]
set factors [dict get $choice factors]

say [sizing::table "Ring candidates, five stages: stage delay at tt 27 C on [dict get $targets level] V,\
current at ff -40 C on [format %.3f [dict get $choice cold_rail]] V\
(budget [dict get $choice budget_ua] uA, candidates kept at [format %.2f [expr {[dict get $choice budget_ua] * $sizing::ring::budget_share}]] uA)" \
    {candidate "stage ns" "tt uA" "ff_m40 uA"} {%s %.2f %.2f %.2f} \
    [lmap row [dict get $choice survey] {list [dict get $row label] [dict get $row stage_ns] \
        [dict get $row tt_current_ua] [dict get $row current_ua]}]]
say "\nCalibration ring [sizing::ring::label [lindex [sizing::ring::calibration_ring] 0]],\
[lindex [sizing::ring::calibration_ring] 1] stages: delay factor [format %.3f [dict get $factors delay]],\
charge factor [format %.3f [dict get $factors charge]]\n\n"

say [sizing::table "NAND input order, transient at tt 27 C" {order "period ns"} {%s %.2f} \
    [lmap {order period} [dict get $choice orders] {list "A next to [string toupper $order]" $period}]]
say "\nChosen ring: [sizing::ring::label $candidate], $stages stages\n\n"

set rows {}
foreach {name corner} {confirm_tt "tt 27 C" confirm_ff "ff -40 C"} {
    set row [dict get $choice $name]
    lappend rows [list $corner [dict get $row predicted] [dict get $row period] \
        [sizing::ring::error_pct [dict get $row period] [dict get $row predicted]] \
        [dict get $row predicted_current] [dict get $row current]]
}
say [sizing::table "Chosen ring, prediction against transient" \
    {corner "predicted ns" "transient ns" "error %" "predicted uA" "transient uA"} \
    {%s %.2f %.2f %+.2f %.2f %.2f} $rows]
say "\n"

say [sizing::table "Chosen inverter: effective drive currents, gate capacitance, and node capacitance into the next inverter" \
    {process "temp C" "rail V" "Ieff n uA" "Ieff p uA" "gate fF" "node fF"} {%s %g %.2f %.3f %.3f %.2f %.2f} \
    [sizing::ring::device_rows $choice {1.0 1.15 1.3} {-40 27 125}]]
set sensitivity [sizing::ring::rail_sensitivity $choice]
say "\nPeriod sensitivity at tt 27 C: [format %+.3f $sensitivity] /V, so 1 % of period is\
[format %.1f [expr {10.0 / abs($sensitivity)}]] mV of rail\n\n"

# rail slope
set slope_rows [sizing::ring::slope_study $choice [dict get $targets slopes]]
lassign [sizing::ring::best_slope $slope_rows] slope slope_residual
say [sizing::table "Two-point residual over 0 to 90 C on a rail of [dict get $targets level] V at 27 C falling with the slope" \
    {process "slope mV/K" "residual C" "period change %"} {%s %+.2f %+.3f %+.2f} $slope_rows]
say "\nRail slope: $slope mV/K, worst residual [format %.3f $slope_residual] C by interpolation\n\n"

lassign [sizing::ring::zero_tc_rail $choice] zero_tc rails changes
say [sizing::table "Ring period change from 115 to 125 C at ff" {"rail V" "change %"} {%.2f %+.3f} \
    [lmap rail $rails change $changes {list $rail $change}]]
say "\nZero-temperature-coefficient rail at ff 125 C: [format %.3f $zero_tc] V\n\n"

# reference
set chosen [sizing::reference::choose [dict get $targets level] $slope]
set reference [dict filter $chosen key reference_*]
set figures [sizing::reference::report $reference [dict create level [dict get $targets level] \
    slope $slope settle_us [dict get $targets settle_us]]]
say "[sizing::reference::format_report $figures]\n\n"

set processes {tt ss ff}
set together [ring_on_reference kit $choice \
    [sizing::reference::vref_curves $reference $processes $temperatures] $processes]
say [sizing::table "Ring on the reference's rail, 0 to 90 C in 10 C steps" \
    {process "residual C" "period 0 C ns" "period 90 C ns" "rail slope mV/K" "rail bow mV"} \
    {%s %+.3f %.2f %.2f %+.3f %+.2f} $together]
say "\n"
set card [ring_on_reference card $choice \
    [sizing::reference::vref_curves $reference $processes $temperatures card] $processes]
say [sizing::table "Ring on the reference's rail with res_xhigh_po's card coefficient (bench only)" \
    {process "residual C" "period 0 C ns" "period 90 C ns" "rail slope mV/K" "rail bow mV"} \
    {%s %+.3f %.2f %.2f %+.3f %+.2f} $card]
say "\n"

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

set corners [dict get $figures highest values]
set cold_rail [dict get $corners ff_m40]
set hot_rail [dict get $corners ff_125]
lassign [ring_current $choice ff -40 $cold_rail] cold_period cold_current
lassign [ring_current $choice ff 125 $hot_rail] hot_period hot_current
lassign [sizing::worst_residual $together] residual_process residual
lassign [sizing::worst_residual $card] card_process card_residual
set highest [sizing::extreme max $corners]
set lowest [sizing::extreme min $corners]

set rows {}
lappend rows [list "two-point residual, worst ($residual_process)" [format %+.3f $residual] \
    "at most [dict get $targets residual_c] C" [sizing::verdict $residual max [dict get $targets residual_c]]]
lappend rows [list "the same with the card's coefficient ($card_process)" [format %+.3f $card_residual] \
    "at most [dict get $targets residual_c] C" [sizing::verdict $card_residual max [dict get $targets residual_c]]]
dict for {process value} [dict get $figures slope values] {
    lappend rows [list "dVREF/dT at $process" [format %+.3f $value] "below 0 mV/K" \
        [sizing::verdict $value below 0]]
}
lappend rows [list "VREF at its highest corner ($highest)" [format %.4f [dict get $corners $highest]] \
    "at most [dict get $targets highest_v] V" [sizing::verdict [dict get $corners $highest] max [dict get $targets highest_v]]]
lappend rows [list "VREF at its lowest corner ($lowest)" [format %.4f [dict get $corners $lowest]] \
    "printed" "-"]
set bound [expr {$zero_tc + [dict get $targets above_zero_tc]}]
lappend rows [list "VREF at ff_125 against [format %.3f $zero_tc] V + [dict get $targets above_zero_tc] V" \
    [format %.4f $hot_rail] "at least [format %.3f $bound] V" [sizing::verdict $hot_rail min $bound]]
set line [dict get $figures line]
lappend rows [list "VREF change over VDD 1.62 to 1.98 V, worst ([dict get $line corner])" \
    [format %.3f [dict get $line value]] "at most [dict get $targets line_mv] mV" \
    [sizing::verdict [dict get $line value] max [dict get $targets line_mv]]]
dict for {corner margin} [dict get $figures margins] {
    lappend rows [list "least VDS margin at $corner, VDD 1.62 V ([dict get $margin device])" \
        [format %.4f [dict get $margin value]] "above 0 V" \
        [expr {[dict get $margin value] > 0 ? "met" : "miss"}]]
}
dict for {name settle} [dict get $figures settle] {
    lappend rows [list "VREF 1 % time from EN at ss_m40, VDD [format %.2f [dict get $settle vdd]] V" \
        [format %.3f [dict get $settle value]] "within the [dict get $targets settle_us] us start-up budget" \
        [sizing::verdict [dict get $settle value] max [dict get $targets settle_us]]]
}
set current [dict get $figures current]
foreach corner {ff_m40 ff_125} {
    lappend rows [list "bias and reference current at $corner" [format %.3f [dict get $current $corner]] \
        "at most [dict get $targets reference_ua] uA" [sizing::verdict [dict get $current $corner] max [dict get $targets reference_ua]]]
}
lappend rows [list "bias and reference current, worst ([dict get $current corner])" \
    [format %.3f [dict get $current value]] "at most [dict get $targets reference_ua] uA" \
    [sizing::verdict [dict get $current value] max [dict get $targets reference_ua]]]
lappend rows [list "ring current at ff_m40 on [format %.4f $cold_rail] V" [format %.3f $cold_current] \
    "at most [dict get $choice budget_ua] uA" [sizing::verdict $cold_current max [dict get $choice budget_ua]]]
set area [dict get $figures area value]
lappend rows [list "bias and reference resistor area" [format %.0f $area] \
    "at most [dict get $targets resistor_um2] um2" [sizing::verdict $area max [dict get $targets resistor_um2]]]
say [sizing::table "Targets" {figure value target verdict} {%s %s %s %s} $rows]
say "\n"

# ---------------------------------------------------------------------------
# Regulator
# ---------------------------------------------------------------------------

# Its benches take the ring's current at ff_m40 and VREF's start-up at
# ss_m40 and VDD 1.62 V from the runs above
set reference_settle ""
dict for {name settle} [dict get $figures settle] {
    if {abs([dict get $settle vdd] - $sizing::reference::vdd_low) < 1e-9} {
        set reference_settle [dict get $settle value]
    }
}
if {$reference_settle eq ""} {
    error "no start-up of the reference at VDD $sizing::reference::vdd_low V"
}
set sizing::regulator::reference_settle_us $reference_settle
dict set sizing::regulator::loads ring [expr {$cold_current * 1e-6}]

set ring_sizes [dict create \
    ring_stages           $stages \
    ring_length           [dict get $candidate length] \
    ring_wn               [dict get $candidate wn] \
    ring_wp               [dict get $candidate wp] \
    ring_nand_wn          [dict get $candidate nand_wn] \
    ring_nand_wp          [dict get $candidate nand_wp] \
    ring_nand_order       [dict get $candidate order] \
    ring_period_tt_ns     [dict get $choice confirm_tt predicted] \
    ring_rail_tt          [dict get $targets level] \
    rail_slope_mv_k       $slope]

# The tail first, then COUT and the VREF filter from the assembled rail,
# which needs the tail, then the regulator's tables at all three
set regulator [sizing::regulator::size \
    [dict merge [sizing::regulator::committed_sizes] $ring_sizes $reference] $highest \
    sizing::rail::choose]
say "[dict get $regulator text]\n\n"

# ---------------------------------------------------------------------------
# Sizes so far, and the block's netlists at them
# ---------------------------------------------------------------------------

set sizes [dict merge $ring_sizes $reference [dict get $regulator sizes] [committed_sizes idle_*]]
set root [file dirname $here]
sizing::write_sizes [file join $here sizes.tcl] $sizes
netlist_block $root

# ---------------------------------------------------------------------------
# The assembled rail
# ---------------------------------------------------------------------------

set rail [sizing::rail::tables $sizes]
say "[dict get $rail text]\n"

# ---------------------------------------------------------------------------
# Idle load
# ---------------------------------------------------------------------------

# The replica ring is kept unless the DC sink meets the retrigger target
# at ff_m40, tt and ss_125 as well
set idle_corners {ff_m40 tt_27 ss_125 ff_125}
set sizing::idle::rails [dict filter $corners script {name value} {expr {$name in $idle_corners}}]
set match_rows [sizing::idle::match $idle_corners $sizing::idle::rails]
say "[sizing::idle::match_table $match_rows]\n"
set expected {}
foreach row $match_rows {
    dict set expected [lindex $row 0] [lindex $row 2]
}
set retrigger_rows [sizing::idle::retrigger $idle_corners {replica sink} \
    [sizing::idle::netlist regulator] $expected]
say "[sizing::idle::retrigger_table $retrigger_rows]\n"
set sink_met 1
foreach row $retrigger_rows {
    lassign $row load name
    if {$load eq "sink" && $name in {ff_m40 tt_27 ss_125} && [lindex $row end] ne "met"} {
        set sink_met 0
    }
}
set idle_cell [expr {$sink_met ? "idle_sink" : "idle_load"}]
say "Idle load: $idle_cell ([expr {$sink_met ? "the DC sink meets the retrigger target at ff_m40, tt and ss_125" : "the DC sink misses the retrigger target"}])\n\n"
dict set sizes idle_cell $idle_cell
set bleed {}
foreach row $match_rows {
    dict set bleed [lindex $row 0] [lindex $row 7]
}

# ---------------------------------------------------------------------------
# Current budget
# ---------------------------------------------------------------------------

set regulator_current [dict get $regulator current values]
set reference_current [dict get $figures current]
set parts [list \
    [list ring "transient on VREF" $cold_current $hot_current] \
    [list "bias and reference" "reference sweep" \
        [dict get $reference_current ff_m40] [dict get $reference_current ff_125]] \
    [list "OTA tail" "regulator operating point" \
        [dict get $regulator_current ff_m40 ota] [dict get $regulator_current ff_125 ota]] \
    [list "cascode gate bias" "regulator operating point" \
        [dict get $regulator_current ff_m40 bias] [dict get $regulator_current ff_125 bias]] \
    [list bleed "idle load, match run" [dict get $bleed ff_m40] [dict get $bleed ff_125]] \
    [list "divider, shifter and buffer" "architecture's budget, not designed" \
        [dict get $targets shifter_ua] [dict get $targets shifter_ua]]]
set rows {}
set totals {0.0 0.0}
foreach part $parts {
    lassign $part name source cold hot
    lappend rows [list $name $source [format %.3f $cold] [format %.3f $hot]]
    set totals [list [expr {[lindex $totals 0] + $cold}] [expr {[lindex $totals 1] + $hot}]]
}
lappend rows [list total "" [format %.3f [lindex $totals 0]] [format %.3f [lindex $totals 1]]]
say [sizing::table "Current at VDD 1.8 V, running (uA)" {part source ff_m40 ff_125} {%s %s %s %s} $rows]
set worst [tcl::mathfunc::max {*}$totals]
say "\nworst [format %.3f $worst] uA, at most [dict get $targets block_ua] uA with\
    [dict get $targets margin_ua] uA of margin kept: [sizing::verdict $worst max \
    [expr {[dict get $targets block_ua] - [dict get $targets margin_ua]}]]\n\n"

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

sizing::write_sizes [file join $here sizes.tcl] $sizes

say "Wrote sizing/sizes.tcl in [expr {[clock seconds] - $started}] s\n"
set banner "# [string repeat = 75]\n# report.txt  Choice and tables of make size (generated)\n# [string repeat = 75]\n\n"
sizing::write_text [file join $here report.txt] $banner$report
