# ===========================================================================
# sizing.test  Arithmetic and choice rules of the sizing scripts
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing spice.tcl]
source [file join $root sizing ring.tcl]
set sizing::build [file join $root build tests sizing]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

test values-order "repeated names keep log order" -body {
    sizing::values "a = 1\nb = 2.5e-3\na = -3\n" {a b}
} -result {a {1.0 -3.0} b 0.0025}

test values-missing "a name the log lacks fails" -body {
    sizing::values "a = 1\n" {a b}
} -returnCodes error -match glob -result {no value of b*}

test values-garbled "a value that is not a number fails" -body {
    sizing::values "a = 1\nb = nan\n" {a b}
} -returnCodes error -match glob -result {garbled line*}

test values-trailing "a number with trailing text fails" -body {
    sizing::values "a = 1 targ= 2\n" {a}
} -returnCodes error -match glob -result {garbled line*}

test values-empty "an empty log fails" -body {
    sizing::values "" {a}
} -returnCodes error -match glob -result {no value of a*}

test values-error "an ngspice error line voids the log" -body {
    sizing::values "a = 1\nError: measure  b  when(WHEN) : out of interval\n" {a}
} -returnCodes error -match glob -result {ngspice failed*}

test value-twice "a single value printed twice fails" -body {
    sizing::value "a = 1\na = 2\n" a
} -returnCodes error -match glob -result {expected one value*}

# ---------------------------------------------------------------------------
# Temperatures
# ---------------------------------------------------------------------------

proc analyses {args} {
    join [lmap temperature $args {format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temperature}] \n
}

test temperatures-match "analyses at the temperatures asked pass" -body {
    sizing::check_temperatures [analyses 0 10 20] {0 10 20}
} -result {0.0 10.0 20.0}

test temperatures-repeat "a log whose temperatures repeat is refused" -body {
    sizing::check_temperatures [analyses 27 27 27] {0 10 20}
} -returnCodes error -match glob -result {analysis at 27.0 C where 0 C was asked}

test temperatures-count "a missing analysis is refused" -body {
    sizing::check_temperatures [analyses 0 10] {0 10 20}
} -returnCodes error -match glob -result {asked for 3 temperatures*}

test temperatures-sweep "a sweep log at one temperature is refused" -body {
    set log [analyses {*}[lrepeat 156 27]]
    sizing::ring::sweep_table $log {-40 27}
} -returnCodes error -match glob -result {analysis at 27.0 C where -40 C was asked}

# ---------------------------------------------------------------------------
# Residual
# ---------------------------------------------------------------------------

# A line of 0.5 ns/C plus 0.001 t (90 - t) ns peaks at 45 C with 2.025 ns,
# which is 4.05 C on that slope.
set temperatures {0 10 20 30 40 45 50 60 70 80 90}
set parabola [lmap t $temperatures {expr {100 + 0.5 * $t + 0.001 * $t * (90 - $t)}}]

test residual-parabola "a parabola of known peak" -body {
    near [sizing::residual $temperatures $parabola] 4.05 1e-9
} -result 1

test residual-sign "a curve below its line gives a negative residual" -body {
    set below [lmap t $temperatures {expr {100 + 0.5 * $t - 0.001 * $t * (90 - $t)}}]
    near [sizing::residual $temperatures $below] -4.05 1e-9
} -result 1

test residual-falling "a falling period reads the same in C" -body {
    set falling [lmap t $temperatures {expr {100 - 0.5 * $t - 0.001 * $t * (90 - $t)}}]
    near [sizing::residual $temperatures $falling] 4.05 1e-9
} -result 1

test residual-line "a straight period has no residual" -body {
    near [sizing::residual {0 45 90} {10 12 14}] 0 1e-12
} -result 1

test residual-flat "a flat period fails" -body {
    sizing::residual {0 45 90} {10 11 10}
} -returnCodes error -match glob -result {flat period*}

test residual-short "two points fail" -body {
    sizing::residual {0 90} {10 12}
} -returnCodes error -match glob -result {residual needs*}

test bow-below "a rail below its chord gives a negative bow at the worst point" -body {
    near [sizing::bow {0 30 60 90} {1.2 1.155 1.12 1.08}] -0.005 1e-12
} -result 1

test bow-above "a rail above its chord, worst point first or last in the scan" -body {
    list [near [sizing::bow {0 30 60 90} {1.2 1.172 1.14 1.11}] 0.002 1e-12] \
         [near [sizing::bow {0 30 60 90} {1.2 1.17 1.142 1.11}] 0.002 1e-12]
} -result {1 1}

test bow-orders "the larger deviation wins whichever comes first" -body {
    list [near [sizing::bow {0 30 60 90} {0 0.003 -0.004 0}] -0.004 1e-12] \
         [near [sizing::bow {0 30 60 90} {0 -0.004 0.003 0}] -0.004 1e-12]
} -result {1 1}

test bow-garbled "a value that is not a number fails" -body {
    sizing::bow {0 45 90} {1.2 nan? 1.1}
} -returnCodes error -match glob -result {*}

test bow-short "two points fail" -body {
    sizing::bow {0 90} {1.2 1.1}
} -returnCodes error -match glob -result {bow needs*}

test worst-residual-orders "the worst process by magnitude, in both orders" -body {
    list [sizing::worst_residual {{tt 0.4} {ss -0.6}}] [sizing::worst_residual {{ss -0.6} {tt 0.4}}] \
        [sizing::worst_residual {{tt 0.7} {ss -0.6}}]
} -result {{ss 0.6} {ss 0.6} {tt 0.7}}

# ---------------------------------------------------------------------------
# Picking and bounds
# ---------------------------------------------------------------------------

test extreme-orders "largest and least in both orders" -body {
    list [sizing::extreme max {a 1 b 2}] [sizing::extreme max {a 2 b 1}] \
        [sizing::extreme min {a 1 b 2}] [sizing::extreme min {a 2 b 1}]
} -result {b a a b}

test extreme-empty "nothing to compare fails" -body {
    sizing::extreme max {}
} -returnCodes error -match glob -result {no values*}

test verdict-edges "a bound is met on it and missed just past it" -body {
    list [sizing::verdict 1.30 max 1.30] [sizing::verdict 1.3001 max 1.30] \
        [sizing::verdict 1.022 min 1.022] [sizing::verdict 1.0219 min 1.022] \
        [sizing::verdict -0.001 below 0] [sizing::verdict 0 below 0]
} -result {met miss met miss met miss}

test crossing-rising "zero crossing of a rising curve" -body {
    near [sizing::crossing {0.7 0.8 0.9} {-1.0 -0.2 0.6}] 0.825 1e-12
} -result 1

test crossing-integers "integer points interpolate in floating point" -body {
    list [sizing::crossing {0 1} {-1 1}] [sizing::interpolate {0 2} {0 1} 1] \
        [sizing::ring::error_pct 11 10]
} -result {0.5 0.5 10.0}

test crossing-none "a curve that never crosses fails" -body {
    sizing::crossing {0.7 0.8 0.9} {0.1 0.2 0.6}
} -returnCodes error -match glob -result {no crossing*}

# ---------------------------------------------------------------------------
# Ring choice
# ---------------------------------------------------------------------------

# The ring's share is 85 % of 4 uA, 3.4 uA
proc row {label stage current} {
    dict create label $label stage_ns $stage current_ua $current candidate {}
}

test pick-limit "a candidate just past the share is dropped" -body {
    dict get [sizing::ring::pick [list [row fast 10 3.4001] [row slow 20 3.3999]]] label
} -result slow

test pick-orders "the fastest fitting candidate, in both orders" -body {
    list [dict get [sizing::ring::pick [list [row a 12 3.0] [row b 11 3.3]]] label] \
        [dict get [sizing::ring::pick [list [row b 11 3.3] [row a 12 3.0]]] label]
} -result {b b}

test pick-none "no fitting candidate fails" -body {
    sizing::ring::pick [list [row a 12 3.5]]
} -returnCodes error -match glob -result {no candidate*}

test stage-count-edge "the least count that reaches 20 ns" -body {
    list [sizing::ring::stage_count 4.0] [sizing::ring::stage_count 3.999] \
        [sizing::ring::stage_count 30.0]
} -result {5 7 5}

test stage-count-none "a stage too fast for eleven stages fails" -body {
    sizing::ring::stage_count 1.0
} -returnCodes error -match glob -result {no stage count*}

test factors-range "a calibration off by more than a factor of 2 fails" -body {
    sizing::ring::factors {period_ns 100 current_ua 2} 250 2
} -returnCodes error -match glob -result {calibration factor*}

test factors-values "delay and charge factors" -body {
    set factors [sizing::ring::factors {period_ns 100 current_ua 2} 90 2.1]
    list [near [dict get $factors delay] 0.9 1e-12] [near [dict get $factors charge] 0.945 1e-12]
} -result {1 1}

test estimate-even "an even ring fails" -body {
    sizing::ring::estimate {} 4 y 1.15
} -returnCodes error -match glob -result {a ring needs*}

# Five equal nodes of 10 fF at 1 V moved by 1 uA down and 0.5 uA up take
# 5 ns and 10 ns a node, 75 ns in all, with 50 fC from the rail.
proc stage_point {} {
    set point {}
    foreach stage {inv nandy nandv} {
        foreach {name value} {qin_lo 0 qin_hi 6e-15 qout_lo 4e-15 qout_hi 0 cj_lo 0 cj_hi 0
                dn_dn1 1.5e-6 dn_dn2 0.5e-6 up_up1 0.75e-6 up_up2 0.25e-6} {
            dict set point ${stage}_$name $value
        }
    }
    foreach {name value} {qmid_lo 0 qmid_hi 0 cjmid_lo 0 cjmid_hi 0 vmid_lo 0 vmid_hi 0} {
        dict set point nandv_$name $value
    }
    return $point
}

test estimate-hand "period and current of equal nodes, by hand" -body {
    set estimate [sizing::ring::estimate [stage_point] 5 y 1.0]
    list [near [dict get $estimate period_ns] 75 1e-9] \
        [near [dict get $estimate current_ua] [expr {50e-15 / 75e-9 * 1e6}] 1e-9] \
        [near [dict get $estimate fall_ns] 25 1e-9]
} -result {1 1 1}

test estimate-negative "a node that takes no charge fails" -body {
    set point [stage_point]
    dict set point inv_qout_lo -1e-14
    sizing::ring::estimate $point 5 y 1.0
} -returnCodes error -match glob -result {non-positive node charge*}

test best-slope-orders "the slope of least worst residual, rows in both orders" -body {
    set rows {{tt -1.0 0.8} {tt -1.5 -0.2} {ss -1.0 1.0} {ss -1.5 0.0}}
    list [sizing::ring::best_slope $rows] [sizing::ring::best_slope [lreverse $rows]]
} -match glob -result {{-1.45 0.1000*} {-1.45 0.1000*}}

test best-slope-inside "a minimum between the simulated slopes" -body {
    lindex [sizing::ring::best_slope {{tt -1.0 1.0} {tt -1.5 -1.0} {ff -1.0 0.5} {ff -1.5 -1.5}}] 0
} -result {-1.20}

test transient-garbled "a transient log without periods fails" -body {
    sizing::ring::transient_results "[analyses 27]\nperiod_ns = \ncurrent_ua = 2\n" {{27 1.15 100}}
} -returnCodes error -match glob -result {garbled line*}

test transient-empty "an empty transient log fails" -body {
    sizing::ring::transient_results "" {{27 1.15 100}}
} -returnCodes error -match glob -result {asked for 1 temperatures*}

test interpolate-outside "a rail outside the sweep fails" -body {
    sizing::ring::point {} 27 1.5
} -returnCodes error -match glob -result {rail 1.5 V is outside*}

# ---------------------------------------------------------------------------
# Prediction against a transient
# ---------------------------------------------------------------------------

# The ring schematic as netlisted by make netlists, at the sizes that
# make size chose, against the period that the sizing predicted for it
test confirm-period "predicted period of the chosen ring within 10 % of a transient" -body {
    source [file join $root sizing sizes.tcl]
    set netlist [file join $root build xschem sense_osc ring.spice]
    if {![file readable $netlist]} {
        error "missing $netlist: run make netlists"
    }
    set rail $sizes(ring_rail_tt)
    set predicted $sizes(ring_period_tt_ns)
    set point [list 27 $rail $predicted]
    set deck "* chosen ring at tt\n[sizing::models tt]\n.include $netlist\n"
    append deck "vr vr 0 $rail\nvst start 0 pwl(0 0 1n 0 1.1n 1.8)\nxring start y vr 0 ring\n"
    append deck ".options method=gear reltol=1e-4\n"
    append deck [sizing::ring::transient_control [list $point] y]
    append deck ".end\n"
    set log [sizing::run confirm $deck]
    lassign [sizing::ring::transient_results $log [list $point]] periods
    set error [sizing::ring::error_pct [lindex $periods 0] $predicted]
    puts "ring period [format %.2f [lindex $periods 0]] ns against [format %.2f $predicted] ns predicted, [format %+.2f $error] %"
    expr {abs($error) <= 10.0}
} -result 1

cleanupTests
