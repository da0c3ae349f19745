# ===========================================================================
# reference.test  Arithmetic and choice rules of the reference sizing
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing reference.tcl]
namespace eval sizing::reference {}

proc near {value want {tolerance 1e-9}} {
    return [expr {abs($value - $want) <= $tolerance}]
}

set limits $sizing::reference::limits

# ---------------------------------------------------------------------------
# Slope, line change and the 2 by 2 solve
# ---------------------------------------------------------------------------

test slope-falling "a rail 90 mV lower at 90 C falls by 1 mV/K" -body {
    near [sizing::reference::slope_mv 1.20 1.11] -1.0
} -result 1

test slope-rising "a rising rail gives a positive slope" -body {
    near [sizing::reference::slope_mv 1.11 1.20] 1.0
} -result 1

test line-order "the line change does not depend on which end is higher" -body {
    list [near [sizing::reference::change_mv 1.2000 1.2031] 3.1 1e-9] \
         [near [sizing::reference::change_mv 1.2031 1.2000] 3.1 1e-9]
} -result {1 1}

test solve-known "a known 2 by 2 system" -body {
    lassign [sizing::reference::solve {{2 1} {1 3}} {5 10}] x y
    list [near $x 1.0] [near $y 3.0]
} -result {1 1}

test solve-singular "knobs that move level and slope alike fail" -body {
    sizing::reference::solve {{1 2} {2 4}} {1 1}
} -returnCodes error -match glob -result "*singular*"

test knobs-round-trip "lengths to ratio and back" -body {
    lassign [sizing::reference::lengths_to_knobs 224.0 341.0] ratio upper
    lassign [sizing::reference::knobs_to_lengths $ratio $upper] lower upper
    list [near $ratio [expr {1 + 341.0 / 224.0}]] [near $lower 224.0 1e-9] [near $upper 341.0]
} -result {1 1 1}

test knobs-unreachable "a ratio at or below one has no string" -body {
    sizing::reference::knobs_to_lengths 1.0 300
} -returnCodes error -match glob -result "*out of the knobs' reach*"

test knobs-negative "a negative R2 has no string" -body {
    sizing::reference::knobs_to_lengths 2.5 -10
} -returnCodes error -match glob -result "*no resistor string*"

# A linear plant: level = 0.4 ratio + 0.001 upper, slope = -0.6 ratio
# + 0.0015 upper, so one Newton step lands exactly
test newton-linear "one step on a linear plant reaches the target" -body {
    proc plant {ratio upper} {
        list [expr {0.4 * $ratio + 0.001 * $upper}] \
             [expr {-0.6 * $ratio + 0.0015 * $upper}]
    }
    set knobs {2.0 300.0}
    set steps {0.1 15.0}
    set perturbed [list [plant 2.1 300.0] [plant 2.0 315.0]]
    lassign [sizing::reference::newton $knobs [plant {*}$knobs] $steps $perturbed {1.15 -1.0}] \
        ratio upper
    lassign [plant $ratio $upper] level slope
    list [near $level 1.15 1e-9] [near $slope -1.0 1e-9]
} -result {1 1}

test damp-short "a long step is cut to 30 % of R2 and keeps its direction" -body {
    lassign [sizing::reference::damp {2.5 300.0} {2.6 -300.0}] ratio upper
    list [near $ratio [expr {2.5 + 0.1 * 0.15}] 1e-9] [near $upper 210.0 1e-9]
} -result {1 1}

test damp-ratio "a ratio step just past 20 % is cut, one at 20 % is kept" -body {
    lassign [sizing::reference::damp {2.0 300.0} {2.21 300.0}] ratio_cut
    lassign [sizing::reference::damp {2.0 300.0} {2.2 300.0}] ratio_kept
    list [near $ratio_cut 2.2 1e-9] [near $ratio_kept 2.2 1e-9]
} -result {1 1}

test close-enough "the choice stops within 1 mV and 0.005 mV/K, not past it" -body {
    list [sizing::reference::close_enough {1.15099 -1.00499} {1.15 -1.0}] \
         [sizing::reference::close_enough {1.15101 -1.0} {1.15 -1.0}] \
         [sizing::reference::close_enough {1.15 -1.00501} {1.15 -1.0}]
} -result {1 0 0}

test choose-rising "a rising target is refused before any run" -body {
    sizing::reference::choose 1.15 0.1
} -returnCodes error -match glob -result "*must fall with temperature*"

# Stand-in for the ngspice sweeps: level and slope linear in the knobs,
# and a wrong operating point on the first try of step 1
proc linear_evaluate {tag points temperatures {resistors kit}} {
    global evaluate_calls
    incr evaluate_calls
    if {$tag eq "choose1" && ![info exists ::halved]} {
        set ::halved 1
        error "tt sweep $tag: VREF 0.0067 V is outside 0.8 to 1.5 V, a wrong operating point"
    }
    lmap point $points {
        lassign $point ratio upper
        list [expr {0.4 + 0.3 * $ratio}] [expr {-0.5 * $ratio + 0.0005 * $upper}]
    }
}

proc with_linear_evaluate {script} {
    rename sizing::reference::evaluate real_evaluate
    rename linear_evaluate sizing::reference::evaluate
    set status [catch {uplevel 1 $script} result]
    rename sizing::reference::evaluate linear_evaluate
    rename real_evaluate sizing::reference::evaluate
    return -code $status $result
}

test choose-halves "a step into a wrong operating point is halved back, then the choice converges" -body {
    set ::evaluate_calls 0
    unset -nocomplain ::halved
    with_linear_evaluate {
        set result [sizing::reference::choose 1.15 -1.0 \
            [dict create reference_r1_length 400 reference_r2_length 600]]
    }
    list [info exists ::halved] [expr {$::evaluate_calls > 2}] \
        [near [dict get $result level] 1.15 1e-3] [near [dict get $result slope] -1.0 5e-3]
} -result {1 1 1 1}

test choose-other-errors "an error other than a wrong operating point stops the choice" -body {
    rename sizing::reference::evaluate real_evaluate
    proc sizing::reference::evaluate {args} { error "ngspice crashed" }
    set status [catch {sizing::reference::choose 1.15 -1.0 \
        [dict create reference_r1_length 400 reference_r2_length 600]} result]
    rename sizing::reference::evaluate {}
    rename real_evaluate sizing::reference::evaluate
    list $status $result
} -result {1 {ngspice crashed}}

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

# An RC step from 0 to 1 V reaches 1 % at ln(100) tau, 4.605 tau
test settle-rc "an RC step settles to 1 % at 4.6 tau" -body {
    set tau 100e-9
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 1e-9}]
        lappend times $time
        lappend values [expr {1.0 - exp(-$time / $tau)}]
    }
    set settle [sizing::reference::settling $times $values 1.0 0.01 0.0]
    near $settle [expr {log(100) * $tau}] 1.5e-9
} -result 1

test settle-start "settling counts from the EN edge" -body {
    sizing::reference::settling {0 1 2 3 4} {0 0 0.5 1 1} 1.0 0.01 1
} -result 1

test settle-unsettled "a trace that ends outside the band fails" -body {
    sizing::reference::settling {0 1 2} {0 0.5 0.985} 1.0 0.01 0
} -returnCodes error -match glob -result "*outside 1.0 % of 1.0 V*"

test settle-edge "a trace just inside the band at the end passes" -body {
    sizing::reference::settling {0 1 2} {0 0.5 0.9901} 1.0 0.01 0
} -result 1

test settle-empty "an empty trace fails" -body {
    sizing::reference::settling {} {} 1.0 0.01 0
} -returnCodes error -match glob -result "*two or more*"

test trace-garbled "a garbled wrdata line fails" -body {
    set path [file join $root build tests reference trace.txt]
    sizing::write_text $path " 0.0 1.0\n 1e-9 nan?\n"
    sizing::reference::read_trace $path
} -returnCodes error -match glob -result "*garbled line*"

test trace-empty "an empty wrdata file fails" -body {
    set path [file join $root build tests reference empty.txt]
    sizing::write_text $path ""
    sizing::reference::read_trace $path
} -returnCodes error -match glob -result "*no trace*"

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------

# Card: effective width 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152 um,
# body 2000 * (100 - 0.0592) / 0.271152, heads 188.2 / 1.681152 each
test resistance-hand "res_xhigh_po_0p35 of 100 um from the card" -body {
    set want [expr {2000.0 * 99.9408 / 0.271152 + 2 * 188.2 / 1.681152}]
    near [sizing::reference::resistance 100] $want 1e-3
} -result 1

# High_po card: effective width 0.35 - 0.001 - 0.0672 * 0.34 = 0.326152 um,
# body 325 * (100 + 0.247) / 0.326152, one head of 345.8312 / 0.481952
test resistance-hand-high "res_high_po_0p35 of 100 um from the card, at its tnom" -body {
    set want [expr {325.0 * 100.247 / 0.326152 + 345.8312 / 0.481952}]
    near [sizing::reference::resistance 100 high] $want 1e-3
} -result 1

test resistance-kind "an unknown resistor kind fails" -body {
    sizing::reference::resistance 100 nokit
} -returnCodes error -match glob -result "*unknown resistor kind*"

test resistors-kinds "both kinds are found with their lengths" -body {
    set path [file join $root build tests reference kinds.spice]
    sizing::write_text $path ".subckt reference a b VSS\nXR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=160 mult=1 m=1\nXR4 tap VREF VSS sky130_fd_pr__res_high_po_0p35 L=2590.5 mult=1 m=1\n.ends\n"
    sizing::reference::resistors $path
} -result {R1 {160 xhigh} R4 {2590.5 high}}

test area-one-strip "40 um is one strip with two heads" -body {
    near [sizing::reference::area 40] [expr {1.0 * (40 + 4.32)}] 1e-9
} -result 1

test area-two-strips "just past 40 um folds into two strips" -body {
    near [sizing::reference::area 40.01] [expr {2 * 1.0 * (20.005 + 4.32)}] 1e-9
} -result 1

test area-garbled "a resistor length that is not a number fails" -body {
    sizing::reference::area "tcleval(x)"
} -returnCodes error -match glob -result "*positive number*"

test card-netlist "kit resistors become ideal ones with the card's coefficients" -body {
    set path [file join $root build tests reference made_up.spice]
    sizing::write_text $path ".subckt reference a b VSS\nXR4 tap VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1\nXM1 a b VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1\n.ends\n"
    set text [sizing::read_text [sizing::reference::card_netlist $path]]
    list [regexp {\nR4 tap VREF xhigh_card r=(\S+)\n} $text -> value] \
         [near $value [sizing::reference::resistance 100] 1.0] \
         [regexp {\.model xhigh_card r tc1=-0.00247 tc2=2.7e-06 tnom=25} $text] \
         [regexp {XM1 a b} $text]
} -result {1 1 1 1}

test resistors-none "a netlist without a kit poly resistor fails" -body {
    set path [file join $root build tests reference none.spice]
    sizing::write_text $path ".subckt reference a b\n.ends\n"
    sizing::reference::resistors $path
} -returnCodes error -match glob -result "*no poly resistor*"

# ---------------------------------------------------------------------------
# Limits, just past each
# ---------------------------------------------------------------------------

foreach {name value key sense verdict} {
    vref-at      1.30    vref_max    max   1
    vref-past    1.3001  vref_max    max   0
    line-at      3.0     line_mv     max   1
    line-past    3.001   line_mv     max   0
    settle-at    5.0     settle_us   max   1
    settle-past  5.001   settle_us   max   0
    current-at   1.7     current_ua  max   1
    current-past 1.7001  current_ua  max   0
    off-at       0.1     disabled_ua max   1
    off-past     0.1001  disabled_ua max   0
    area-at      3000    area_um2    max   1
    area-past    3000.1  area_um2    max   0
} {
    test limit-$name "$key against $value" -body {
        sizing::reference::pass $value [dict get $limits $key] $sense
    } -result $verdict
}

test limit-margin "a zero headroom margin fails, a positive one passes" -body {
    list [sizing::reference::pass 0.0 0 above] [sizing::reference::pass 1e-4 0 above]
} -result {0 1}

test limit-sense "an unknown sense fails" -body {
    sizing::reference::pass 1 1 most
} -returnCodes error -match glob -result "*unknown sense*"

foreach {name slopes verdict} {
    inside   {tt -1.0 ss -1.1999 ff -0.8001} 1
    steep    {tt -1.0 ss -1.2001 ff -1.0}    0
    flat     {tt -1.0 ss -0.7999 ff -1.0}    0
    rising   {tt -1.0 ss 0.001 ff -1.0}      0
} {
    test slope-table-$name "slope rule, $name" -body {
        dict get [sizing::reference::slope_table $slopes $limits run] pass
    } -result $verdict
}

test slope-table-order "steepest and flattest in both orders" -body {
    set one [sizing::reference::slope_table {tt -0.9 ss -1.1} $limits run]
    set two [sizing::reference::slope_table {ss -1.1 tt -0.9} $limits run]
    list [dict get $one steepest] [dict get $one flattest] \
         [dict get $two steepest] [dict get $two flattest]
} -result {ss tt ss tt}

proc made_up_sweeps {first second} {
    dict create \
        tt [dict create temperatures {-40 27 125} vref {1.2 1.15 1.05} supply_ua $first] \
        ff [dict create temperatures {-40 27 125} vref {1.2 1.15 1.05} supply_ua $second]
}

test current-worst-order "the worst current in both orders" -body {
    set one [sizing::reference::current_table [made_up_sweeps {0.8 0.9 1.2} {0.7 0.9 1.3}] \
        {-40 27 125} $limits run]
    set two [sizing::reference::current_table [made_up_sweeps {0.7 0.9 1.3} {0.8 0.9 1.2}] \
        {-40 27 125} $limits run]
    list [dict get $one corner] [dict get $two corner] [dict get $one ff_125]
} -result {ff_125 tt_125 1.3}

test current-past "a current just past the budget fails" -body {
    dict get [sizing::reference::current_table [made_up_sweeps {0.8 0.9 1.7001} {0.7 0.9 1.3}] \
        {-40 27 125} $limits run] pass
} -result 0

test highest-order "the highest VREF in both orders" -body {
    list [sizing::extreme max {fs_m40 1.274 ss_m40 1.262}] \
         [sizing::extreme max {ss_m40 1.262 fs_m40 1.274}]
} -result {fs_m40 fs_m40}

test window "a VREF outside the window is a wrong operating point" -body {
    sizing::reference::check_window {1.15 0.2} "made up"
} -returnCodes error -match glob -result "*wrong operating point*"

test corner-names "corner names" -body {
    list [sizing::reference::corner ss -40] [sizing::reference::corner ff 125]
} -result {ss_m40 ff_125}

# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

test log-values "a margin read from a made-up log" -body {
    sizing::value "Doing analysis at TEMP = -40.000000\nmargin_m7 = 1.635000e-01\n" margin_m7
} -result 0.1635

test log-empty "an empty log fails" -body {
    sizing::value "" vref_low
} -returnCodes error -match glob -result "*no value of vref_low*"

test log-garbled "a garbled value line fails" -body {
    sizing::value "vref_low = 1.2e+00V\n" vref_low
} -returnCodes error -match glob -result "*garbled line*"

test log-failed "a log with an error line fails" -body {
    sizing::value "Error: measure vref_0 find(AT) : out of interval\nvref_0 = 1.2\n" vref_0
} -returnCodes error -match glob -result "*ngspice failed*"

test log-temperature "a line run at 27 C where -40 C was asked fails" -body {
    sizing::check_temperatures "Doing analysis at TEMP = 27.000000\n" {-40}
} -returnCodes error -match glob -result "*analysis at 27.0 C where -40 C was asked*"

# ---------------------------------------------------------------------------
# Cross-check with ngspice
# ---------------------------------------------------------------------------

# The card formula against the kit's model at 25 C, 0.1 V across
test resistance-kit "the card formula matches the kit resistor within 0.5 %" -body {
    set deck "* res_xhigh_po against the card formula\n[sizing::models tt]\n\
vr top 0 0.1\nxr top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100\n\
.control\nset num_threads=1\noption temp=25\nop\nlet ohms = 0.1 / abs(i(vr))\nprint ohms\n.endc\n.end\n"
    set ohms [sizing::value [sizing::run reference_test/resistor $deck] ohms]
    expr {abs($ohms / [sizing::reference::resistance 100] - 1) < 0.005}
} -result 1

# At the card's tnom of 30 C, where its coefficients drop out
test resistance-kit-high "the high_po card formula matches the kit resistor within 0.5 %" -body {
    set deck "* res_high_po against the card formula\n[sizing::models tt]\n\
vr top 0 0.1\nxr top 0 0 sky130_fd_pr__res_high_po_0p35 l=100\n\
.control\nset num_threads=1\noption temp=30\nop\nlet ohms = 0.1 / abs(i(vr))\nprint ohms\n.endc\n.end\n"
    set ohms [sizing::value [sizing::run reference_test/resistor_high $deck] ohms]
    expr {abs($ohms / [sizing::reference::resistance 100 high] - 1) < 0.005}
} -result 1

cleanupTests
