# ===========================================================================
# rail.test  Pickers, parsers and decks of the assembled rail's tables
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing rail.tcl]

proc near {value want {tolerance 1e-9}} {
    return [expr {abs($value - $want) <= $tolerance}]
}

set limits $sizing::rail::limits

# ---------------------------------------------------------------------------
# Responses
# ---------------------------------------------------------------------------

test response-read "two columns of a wrdata file" -body {
    sizing::rail::read_response " 1.0e+00  4.0e+01 \n 1.0e+03  3.9e+01 \n\n 1.0e+06 2.7e+01\n"
} -result {{1.0 1000.0 1000000.0} {40.0 39.0 27.0}}

test response-garbled "a line with a unit fails" -body {
    sizing::rail::read_response " 1.0e+00  4.0e+01 \n 1.0e+03  3.9e+01dB\n"
} -returnCodes error -match glob -result {garbled response line*}

test response-columns "a line of three columns fails" -body {
    sizing::rail::read_response " 1.0e+00  4.0e+01 \n 1.0e+03  3.9e+01 0\n"
} -returnCodes error -match glob -result {garbled response line*}

test response-back "a frequency that does not rise fails" -body {
    sizing::rail::read_response "1 40\n10 39\n10 38\n"
} -returnCodes error -match glob -result {frequency does not rise at 10}

test response-empty "an empty file fails" -body {
    sizing::rail::read_response ""
} -returnCodes error -result {a response needs two or more points}

test response-one "one point is not a response" -body {
    sizing::rail::read_response "1 40\n"
} -returnCodes error -result {a response needs two or more points}

# Unequal minima in both orders: the least is found wherever it lies
test least-first "the least point first" -body {
    sizing::rail::least {1 10 100 1000} {25.0 30.0 28.0 40.0}
} -result {1 25.0}

test least-last "the least point last" -body {
    sizing::rail::least {1 10 100 1000} {40.0 28.0 30.0 25.0}
} -result {1000 25.0}

test least-range "a lower point just past the range is left out" -body {
    sizing::rail::least {1 10 100 10000001} {30.0 28.0 29.0 20.0} 0 10e6
} -result {10 28.0}

test least-range-edge "a point on the range's end counts" -body {
    sizing::rail::least {1 10 100 10000000} {30.0 28.0 29.0 20.0} 0 10e6
} -result {10000000 20.0}

test least-none "a range with no point fails" -body {
    sizing::rail::least {1 10} {30.0 28.0} 100 1000
} -returnCodes error -match glob -result {no response point*}

test least-garbled "a value that is not a number fails" -body {
    sizing::rail::least {1 10} {30.0 nan28}
} -returnCodes error -match glob -result {response point*is not a number}

test least-unmatched "more frequencies than values fail" -body {
    sizing::rail::least {1 10 100} {30.0 28.0}
} -returnCodes error -match glob -result {least needs matching*}

# Between 100 Hz and 10 kHz, 1 kHz is halfway on a log axis
test value-at-hand "1 kHz halfway between 100 Hz and 10 kHz" -body {
    sizing::rail::value_at {100 10000} {40.0 30.0} 1000
} -result 35.0

test value-at-point "a value on a point is that point's" -body {
    sizing::rail::value_at {1 1000 1e6} {40.0 39.0 27.0} 1000
} -result 39.0

test value-at-outside "a frequency past the sweep fails" -body {
    sizing::rail::value_at {1 1000} {40.0 39.0} 1001
} -returnCodes error -match glob -result {1001 Hz lies outside the response}

# ---------------------------------------------------------------------------
# Ripple amplitude
# ---------------------------------------------------------------------------

# A 3 mV sine at 1 MHz on 1.15 V with a 1 mV second harmonic, sampled
# unevenly: the fundamental is 3 mV and the harmonic drops out
proc synthetic {amplitude {harmonic 1e-3} {phase 0.7}} {
    set times {}
    set values {}
    set t 0.0
    set index 0
    while {$t <= 12e-6} {
        lappend times $t
        lappend values [expr {1.15 + $amplitude * sin(2 * acos(-1) * 1e6 * $t + $phase)
            + $harmonic * sin(4 * acos(-1) * 1e6 * $t)}]
        set t [expr {$t + ($index % 2 ? 1.3e-9 : 0.7e-9)}]
        incr index
    }
    return [list $times $values]
}

test fundamental-hand "a 3 mV fundamental under an offset and a harmonic" -body {
    lassign [synthetic 3e-3] times values
    near [sizing::rail::fundamental $times $values 1e6 1e-6 10] 3e-3 1e-7
} -result 1

test fundamental-half "half the amplitude reads half, not the same" -body {
    lassign [synthetic 1.5e-3] times values
    near [sizing::rail::fundamental $times $values 1e6 1e-6 10] 1.5e-3 1e-7
} -result 1

test fundamental-outside "a window past the trace fails" -body {
    lassign [synthetic 3e-3] times values
    sizing::rail::fundamental $times $values 1e6 5e-6 10
} -returnCodes error -match glob -result {window * lies outside the trace}

test fundamental-unmatched "unmatched samples fail" -body {
    sizing::rail::fundamental {0 1e-6 2e-6} {1 2} 1e6 0 1
} -returnCodes error -match glob -result {fundamental needs two or more matching*}

test rejection-hand "10 mV on VDD and 0.1 mV on VREG is 40 dB" -body {
    near [sizing::rail::rejection_db 0.01 1e-4] 40.0
} -result 1

test rejection-sense "a rail ripple larger than the supply's is negative" -body {
    expr {[sizing::rail::rejection_db 1e-4 0.01] < 0}
} -result 1

test rejection-zero "no ripple on the rail fails" -body {
    sizing::rail::rejection_db 0.01 0
} -returnCodes error -match glob -result {ripple amplitudes must be positive*}

# ---------------------------------------------------------------------------
# Line
# ---------------------------------------------------------------------------

test period-change-hand "90.55 to 89.71 ns over 90.08 ns is -0.933 %" -body {
    near [sizing::rail::period_change_pct 90.55 89.71 90.08] [expr {-0.84 / 90.08 * 100}] 1e-9
} -result 1

test period-change-garbled "a period that is not a number fails" -body {
    sizing::rail::period_change_pct 90.55 89.7ns 90.08
} -returnCodes error -match glob -result {period "89.7ns" is not a positive number}

test period-change-zero "a zero nominal period fails" -body {
    sizing::rail::period_change_pct 90.55 89.71 0
} -returnCodes error -match glob -result {period "0" is not a positive number}

test line-summary-orders "the largest change of either sign, rows in both orders" -body {
    set a [sizing::rail::line_summary [dict create ss_m40 {change_pct -0.85} sf_m40 {change_pct 0.88}]]
    set b [sizing::rail::line_summary [dict create sf_m40 {change_pct 0.88} ss_m40 {change_pct -0.85}]]
    list [dict get $a corner] [dict get $a value] [dict get $b corner] [dict get $b value]
} -result {sf_m40 0.88 sf_m40 0.88}

test line-summary-past "a change just past 0.9 % misses, one on it passes" -body {
    list [dict get [sizing::rail::line_summary [dict create a {change_pct -0.901}]] pass] \
         [dict get [sizing::rail::line_summary [dict create a {change_pct -0.9}]] pass]
} -result {0 1}

test line-summary-missing "a row without its change fails" -body {
    sizing::rail::line_summary [dict create a {change_mv 4.5}]
} -returnCodes error -match glob -result {key "change_pct" not known*}

# ---------------------------------------------------------------------------
# Summary of a PSRR table
# ---------------------------------------------------------------------------

proc entry {least at_1k {floor 35.0} {hz 1e6}} {
    return [dict create least_db $least least_hz $hz at_1k_db $at_1k floor_db $floor]
}

test summary-orders "the least of each figure in both orders, each with its own tag" -body {
    set a [sizing::rail::psrr_summary [dict create one [entry 27.0 38.0 33.0] two [entry 28.0 31.0 34.0]]]
    set b [sizing::rail::psrr_summary [dict create two [entry 28.0 31.0 34.0] one [entry 27.0 38.0 33.0]]]
    list [dict get $a least_tag] [dict get $a at_1k_tag] [dict get $a floor_tag] \
         [dict get $b least_tag] [dict get $b at_1k_tag] [dict get $b floor_tag]
} -result {one two one one two one}

test summary-where "the frequency is that of the least entry, not the last" -body {
    dict get [sizing::rail::psrr_summary [dict create one [entry 27.0 38.0 33.0 2e6] \
        two [entry 28.0 31.0 34.0 5e5]]] least_hz
} -result 2e6

test summary-past "a least just under 26 dB misses, one on it passes" -body {
    list [dict get [sizing::rail::psrr_summary [dict create a [entry 25.99 35.0]]] pass] \
         [dict get [sizing::rail::psrr_summary [dict create a [entry 26.0 35.0]]] pass]
} -result {0 1}

test summary-1k-past "a 1 kHz figure just under 30 dB misses, one on it passes" -body {
    list [dict get [sizing::rail::psrr_summary [dict create a [entry 28.0 29.99]]] pass] \
         [dict get [sizing::rail::psrr_summary [dict create a [entry 28.0 30.0]]] pass]
} -result {0 1}

test summary-missing "an entry without its 1 kHz figure fails" -body {
    sizing::rail::psrr_summary [dict create a [dict create least_db 28.0 least_hz 1e6 floor_db 30.0]]
} -returnCodes error -match glob -result {entry a has no at_1k_db}

test summary-empty "no entries fail" -body {
    sizing::rail::psrr_summary {}
} -returnCodes error -match glob -result {no values to compare}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

proc state {args} {
    return [dict merge {vref_op 1.15 vreg_op 1.152 filter_op 1.15 core_ua 0.155 tail_ua 0.94
        follower_ua 2.3 t1_v 1.8 t2_v 1.8 vdd_v 1.8} $args]
}

test state-good "the enabled state passes" -body {
    sizing::rail::check_state [state] "made up"
} -result {}

test state-core "a core current just under 0.05 uA is the zero-current state" -body {
    sizing::rail::check_state [state core_ua 0.049] "made up"
} -returnCodes error -match glob -result {made up: core_id is 4.9e-08 A, under 5e-08 A*}

test state-tail "a tail just under 0.1 uA fails" -body {
    sizing::rail::check_state [state tail_ua 0.099] "made up"
} -returnCodes error -match glob -result {made up: tail_id is*}

test state-follower "a follower just under 0.1 uA fails" -body {
    sizing::rail::check_state [state follower_ua 0.099] "made up"
} -returnCodes error -match glob -result {made up: follower_id is*}

test state-window "a VREF under the window fails" -body {
    sizing::rail::check_state [state vref_op 0.79 vreg_op 0.79 filter_op 0.79] "made up"
} -returnCodes error -match glob -result {made up: VREF 0.7900 V is outside*}

test state-timer "a timer output just under 90 % of VDD is not the end state, just over is" -body {
    list [catch {sizing::rail::check_state [state t1_v 1.619] "made up"} message] \
        [string match "made up: the start-up timer's t1 is 1.619 V*not in its end state" $message] \
        [catch {sizing::rail::check_state [state t2_v 1.619] "made up"}] \
        [catch {sizing::rail::check_state [state t1_v 1.621 t2_v 1.621] "made up"}]
} -result {1 1 1 0}

test state-timer-missing "an operating point without the timer's outputs fails" -body {
    sizing::rail::check_state [dict remove [state] t2_v] "made up"
} -returnCodes error -result {made up: no t2_v}

test state-filter "a filter node 6 mV from VREF fails, 4 mV passes" -body {
    list [catch {sizing::rail::check_state [state filter_op 1.156] "made up"}] \
         [catch {sizing::rail::check_state [state filter_op 1.154] "made up"}]
} -result {1 0}

proc op_log {args} {
    set names [dict merge {vref_op 1.15 vreg_op 1.152 filter_op 1.15 core_ua 0.155 tail_ua 0.94
        follower_ua 2.3 follower_gm 6e-5 follower_gmbs 1.2e-5 follower_gds 1.2e-5
        cascode_gm 1.1e-4 cascode_gmbs 2e-5 cascode_gds 2e-6 t1_v 1.8 t2_v 1.8 vdd_v 1.8} $args]
    set log ""
    dict for {name value} $names {
        append log "$name = $value\n"
    }
    return $log
}

test op-floor "the floor of the follower and cascode by hand" -body {
    set figures [sizing::rail::op_figures [op_log] "made up"]
    near [dict get $figures floor_db] [expr {20 * log10(84e-6 / 12e-6 * 132e-6 / 2e-6)}]
} -result 1

test op-missing "a log without the tail current fails" -body {
    sizing::rail::op_figures [string map {tail_ua other} [op_log]] "made up"
} -returnCodes error -match glob -result {no value of tail_ua*}

test op-garbled "a garbled current fails" -body {
    sizing::rail::op_figures [op_log core_ua 0.155uA] "made up"
} -returnCodes error -match glob -result {garbled line*}

# A run folder with a log of two analyses and a response file
proc psrr_folder {name response {temperature 27}} {
    set folder [makeDirectory $name]
    makeFile $response psrr.txt $folder
    set log "Doing analysis at TEMP = $temperature.000000\nDoing analysis at TEMP = $temperature.000000\n"
    return [list $folder "$log[op_log]"]
}

test psrr-figures "least, 1 kHz and 1 MHz from a run folder" -body {
    lassign [psrr_folder good "1 40\n1000 39\n1000000 28\n3000000 27\n10000000 30\n"] folder log
    set figures [sizing::rail::psrr_figures $folder $log 27 "made up"]
    list [dict get $figures least_db] [dict get $figures least_hz] [dict get $figures at_1k_db] \
        [dict get $figures at_1m_db]
} -result {27.0 3000000.0 39.0 28.0}

test psrr-figures-missing "a run folder without its response fails" -body {
    set folder [makeDirectory empty_run]
    set log "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 27.000000\n[op_log]"
    sizing::rail::psrr_figures $folder $log 27 "made up"
} -returnCodes error -match glob -result {*psrr.txt*}

test psrr-figures-temperature "a run at 27 C where -40 C was asked fails" -body {
    lassign [psrr_folder cold "1 40\n1000 39\n1000000 28\n10000000 30\n"] folder log
    sizing::rail::psrr_figures $folder $log -40 "made up"
} -returnCodes error -match glob -result {*where -40 C was asked*}

test psrr-figures-short "a sweep that stops before 1 MHz fails" -body {
    lassign [psrr_folder short "1 40\n1000 39\n100000 30\n"] folder log
    sizing::rail::psrr_figures $folder $log 27 "made up"
} -returnCodes error -match glob -result {1e6 Hz lies outside the response}

# ---------------------------------------------------------------------------
# Filter candidates
# ---------------------------------------------------------------------------

test shapes-six "near-square arrays of up to six units" -body {
    sizing::rail::shapes 6
} -result {{1 1 1} {2 1 2} {3 1 3} {4 2 2} {6 2 3}}

test length-hand "a length gives back its resistance" -body {
    set length [sizing::rail::length_for 1.0e6]
    near [sizing::reference::resistance $length] 1.0e6 [expr {0.25 * 7.4e3}]
} -result 1

test length-short "a resistance below a 2 um strip fails" -body {
    sizing::rail::length_for 1.0e4
} -returnCodes error -match glob -result {resistance * is below a 2 um strip}

# The chosen filter's corner lies within a few per cent of the one
# asked, and no other array of up to 48 units with its own resistor
# takes less area
test filter-least "the filter of least area for 100 kHz" -body {
    set filter [sizing::rail::filter_for 100e3]
    set tau [expr {1.0 / (2 * acos(-1) * 100e3)}]
    set least 1
    foreach shape [sizing::rail::shapes 48] {
        lassign $shape units
        set c [expr {$units * 125e-15}]
        if {[catch {sizing::rail::length_for [expr {$tau / $c}]} length]} {
            continue
        }
        set area [expr {[lindex [sizing::regulator::moscap $units] 1] + [sizing::reference::area $length]}]
        if {$area < [dict get $filter area] - 1e-9} {
            set least 0
        }
    }
    list $least [expr {abs([dict get $filter actual_hz] / 100e3 - 1) < 0.02}] \
        [expr {[dict get $filter rows] * [dict get $filter columns] == [dict get $filter units]}]
} -result {1 1 1}

test filter-rc-hand "R times C of the chosen filter against 1 / (2 pi f)" -body {
    set filter [sizing::rail::filter_for 40e3]
    expr {abs([dict get $filter resistance] * [dict get $filter capacitance] * 2 * acos(-1) * 40e3 - 1) < 0.02}
} -result 1

test filter-garbled "a corner that is not a frequency fails" -body {
    sizing::rail::filter_for 100kHz
} -returnCodes error -match glob -result {filter corner "100kHz" is not a positive frequency}

test filter-sizes "the sizes keys of a filter" -body {
    sizing::rail::filter_sizes [dict create length 135.0 rows 2 columns 4]
} -result {regulator_filter_length 135.0 regulator_filter_rows 2 regulator_filter_columns 4}

test first-passing-orders "the first candidate that passes, in the order given" -body {
    set entries {1 {pass 0} 2 {pass 1} 3 {pass 1}}
    list [sizing::rail::first_passing {1 2 3} $entries] [sizing::rail::first_passing {3 2 1} $entries]
} -result {{2 1} {3 1}}

test first-passing-none "none passing gives the last, marked unmet" -body {
    sizing::rail::first_passing {400e3 160e3 40e3} {400e3 {pass 0} 160e3 {pass 0} 40e3 {pass 0}}
} -result {40e3 0}

test first-passing-missing "a candidate without a verdict fails" -body {
    sizing::rail::first_passing {1 2} {1 {pass 0}}
} -returnCodes error -result {candidate 2 has no verdict}

test fewest-misses-orders "the candidate with the fewest misses, either order" -body {
    set results {a {entries {p {pass 0} q {pass 0}}} b {entries {p {pass 1} q {pass 0}}}}
    list [sizing::rail::fewest_misses {a b} $results] [sizing::rail::fewest_misses {b a} $results]
} -result {b b}

test fewest-misses-tie "a tie goes to the first in order" -body {
    set results {a {entries {p {pass 0}}} b {entries {p {pass 0}}}}
    list [sizing::rail::fewest_misses {a b} $results] [sizing::rail::fewest_misses {b a} $results]
} -result {a b}

test fewest-misses-missing "an entry without a verdict fails" -body {
    sizing::rail::fewest_misses {a} {a {entries {p {settled 1}}}}
} -returnCodes error -result {entry p of a has no verdict}

test format-timers "the candidates' table counts misses and takes the worst figures" -body {
    set timers {timer_280_200 {first 280 second 200 pass 0 entries {
        a {settled 1 settle_us 2.0 error_mv -0.3 pass 1}
        b {settled 0 settle_us "" error_mv 0.7 pass 0}
        c {settled 1 settle_us 2.5 error_mv 0.1 pass 1}}}}
    sizing::rail::format_timers $timers timer_280_200 {ff_125 {mean 0.006 sigma 0.003 samples {0.005 0.007}}}
} -match glob -result "*ff_125*2*+6.000*3.000*280*200*2.500*+0.700*1*MISS*chosen: R4 280 um, R5 200 um*"

test miss-count-missing "an entry without a verdict fails the count" -body {
    sizing::rail::miss_count {a {pass 1} b {settled 1}} timer_x
} -returnCodes error -result {entry b of timer_x has no verdict}

test seed-ok-enabled "an enabled seed tracks VREF, a non-physical one does not" -body {
    list [sizing::rail::seed_ok "vref = 1.025430e+00\nvreg = 1.029376e+00\n" 1] \
        [sizing::rail::seed_ok "vref = 1.025430e+00\nvreg = 3.784786e-05\n" 1] \
        [sizing::rail::seed_ok "vref = 1.025430e+00\nvreg = 1.075500e+00\n" 1] \
        [sizing::rail::seed_ok "vref = 1.025430e+00\nvreg = 1.075400e+00\n" 1]
} -result {1 0 0 1}

test seed-ok-garbled "a seed without VREG or with a garbled value is not a state" -body {
    list [sizing::rail::seed_ok "vref = 1.025430e+00\n" 1] \
        [sizing::rail::seed_ok "vref = 1.025430e+00\nvreg = 1.0x\n" 1] \
        [sizing::rail::seed_ok "" 0]
} -result {0 0 1}

# ---------------------------------------------------------------------------
# Points, seeds and decks
# ---------------------------------------------------------------------------

test corners-list "tt at 27 C and every process at -40 and 125 C" -body {
    sizing::rail::corners
} -result {tt_27 tt_m40 tt_125 ss_m40 ss_125 ff_m40 ff_125 sf_m40 sf_125 fs_m40 fs_125}

test points-count "every corner at three supplies in both EN modes" -body {
    llength [sizing::rail::psrr_points kit]
} -result 66

test seed-key-shared "EN tied and EN quiet share a DC state, EN low does not" -body {
    list [sizing::rail::seed_key {a tt 27 1.8 tied low kit}] \
         [sizing::rail::seed_key {b tt 27 1.8 quiet low kit}] \
         [sizing::rail::seed_key {c tt 27 1.8 low low kit}] \
         [sizing::rail::seed_key {d tt 27 1.8 tied low card}]
} -result {kit_tt_27_1.8_start_low_on kit_tt_27_1.8_start_low_on kit_tt_27_1.8_start_low_off\
card_tt_27_1.8_start_low_on}

test seed-key-bad "an EN pulse is no DC state" -body {
    sizing::rail::seed_key {a tt 27 1.8 pulse low kit}
} -returnCodes error -match glob -result {EN is tied, quiet or low in a DC state*}

set paths [dict create reference ref.spice regulator reg.spice idle_sink sink.spice ring ring.spice \
    card_reference ref_card.spice card_regulator reg_card.spice]

test bench-tied "EN tied to VDD follows its ripple, START low" -body {
    set text [sizing::rail::bench "dc 1.8 ac 1" {tied 1.8} low]
    list [regexp -line {^ven en vdd 0$} $text] [regexp -line {^vst start 0 0$} $text] \
        [regexp -line {^vdd vdd 0 dc 1.8 ac 1$} $text] [regexp -line {^x4 start y vreg 0 ring$} $text]
} -result {1 1 1 1}

test bench-quiet "EN quiet at VDD's level, START rising to VDD's level" -body {
    set text [sizing::rail::bench "dc 1.62" {quiet 1.62} rise 1.62]
    list [regexp -line {^ven en 0 1.62$} $text] [regexp -line {^vst start 0 pulse\(0 1.62 100n 1n 1n 1 2\)$} $text]
} -result {1 1}

test bench-start "a START mode that does not exist fails" -body {
    sizing::rail::bench "dc 1.8" {tied 1.8} tied
} -returnCodes error -match glob -result {START is low or rise*}

test bench-bad "an EN mode that does not exist fails" -body {
    sizing::rail::bench "dc 1.8" {floating 1.8} low
} -returnCodes error -match glob -result {EN is tied, quiet, low, pulse or wave*}

test deck-ac "the .ac deck: one thread, the sweep to 10 MHz, rejection as -dB" -body {
    set deck [sizing::rail::ac_deck $paths ss -40 1.62 tied ".nodeset v(vref)=1.27\n" kit]
    list [regexp -line {^set num_threads=1$} $deck] [regexp -line {^ac dec 20 1 10e6$} $deck] \
        [regexp -line {^let psrr_db = -db\(v\(vreg\)\)$} $deck] [regexp -line {^\.option rshunt=1e14 temp=-40$} $deck] \
        [regexp -line {^\.include ref\.spice$} $deck] [regexp -line {^\.nodeset v\(vref\)=1.27$} $deck]
} -result {1 1 1 1 1 1}

test deck-card "the card variant includes the card netlists" -body {
    set deck [sizing::rail::ac_deck $paths ff 125 1.98 quiet "" card]
    list [regexp -line {^\.include ref_card\.spice$} $deck] [regexp -line {^\.include reg_card\.spice$} $deck] \
        [regexp -line {^\.include ref\.spice$} $deck]
} -result {1 1 0}

test deck-variant "a variant that does not exist fails" -body {
    sizing::rail::ac_deck $paths tt 27 1.8 tied "" ideal
} -returnCodes error -match glob -result {variant is kit, card, plus or minus*}

test deck-line "the line deck raises START to VDD's level from the idle state" -body {
    set deck [sizing::rail::line_deck $paths tt 27 1.98 ""]
    list [regexp {\.ic} $deck] [regexp -line {^vst start 0 pulse\(0 1.98 100n } $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp -line {^ven en vdd 0$} $deck]
} -result {0 1 1 1}

# Edges of a ring whose period is 100 ns, then drifts
proc edge_list {count {drift 0.0}} {
    set edges {}
    set t 0.0
    for {set k 0} {$k <= $count} {incr k} {
        lappend edges $t
        set t [expr {$t + 100e-9 * (1.0 + $drift * $k / $count)}]
    }
    return $edges
}

test settled-hand "a steady 100 ns period is read as 100 ns" -body {
    near [sizing::rail::settled_period [edge_list 40] made-up] 100e-9 1e-15
} -result 1

test settled-drift "halves that differ by just over 0.05 % fail, just under pass" -body {
    list [catch {sizing::rail::settled_period [edge_list 40 0.00105] made-up}] \
         [catch {sizing::rail::settled_period [edge_list 40 0.00095] made-up}]
} -result {1 0}

test settled-drift-down "a period that falls is refused as one that rises" -body {
    catch {sizing::rail::settled_period [edge_list 40 -0.00105] made-up}
} -result 1

test settled-few "nine periods are too few" -body {
    sizing::rail::settled_period [edge_list 9] made-up
} -returnCodes error -match glob -result {made-up: 9 periods, 10 needed}

test deck-ripple "the ripple deck: 10 mV at 1 MHz on VDD, EN tied" -body {
    set deck [sizing::rail::ripple_deck $paths tt 27 1.8 ""]
    list [regexp -line {^vdd vdd 0 dc 1.8 sin\(1.8 0.01 1e6\)$} $deck] [regexp -line {^ven en vdd 0$} $deck]
} -result {1 1}

# ---------------------------------------------------------------------------
# Misses
# ---------------------------------------------------------------------------

proc start_entry {args} {
    return [dict merge [dict create pass 1 settled 1 settle_us 3.0 target 1.27 end_v 1.27 error_mv 0.1 \
        t1_us 2.5 t2_us 3.5 step_1_mv 5.0 step_2_mv -2.0] $args]
}

proc report {args} {
    set passing [dict create pass 1 least_db 28.0 least_tag a least_hz 1e6 at_1k_db 35.0 at_1k_tag a]
    return [dict merge [dict create kit_summary $passing card_summary $passing \
        cross [dict create pass 1 transient_db 28.0 ac_db 28.0] \
        startup [dict create entries [dict create kit_ss_m40_1.62 [start_entry]] pass 1] \
        again [dict create again_ss_m40_first [start_entry]] \
        line_summary [dict create pass 1 value -0.5 corner ss_m40]] $args]
}

test misses-none "a passing report lists nothing" -body {
    sizing::rail::misses [report]
} -result {}

test misses-each "each failed table is listed with its best figure" -body {
    set failing [dict create pass 0 least_db 25.5 least_tag kit_fs_m40_1.62_tied least_hz 1e6 \
        at_1k_db 33.2 at_1k_tag kit_fs_m40_1.62_tied]
    set misses [sizing::rail::misses [report kit_summary $failing \
        startup [dict create pass 0 entries [dict create \
            kit_ss_m40_1.62 [start_entry pass 0 settled 0 settle_us "" end_v 1.2] \
            kit_fs_m40_1.62 [start_entry pass 0 settle_us 4.1 target 1.28 end_v 1.28]]] \
        again [dict create again_sf_m40_end [start_entry pass 0 error_mv -0.6]] \
        line_summary [dict create pass 0 value -0.933 corner ss_m40]]]
    list [llength $misses] [string match "assembled PSRR: least 25.50 dB at kit_fs_m40_1.62_tied*" [lindex $misses 0]] \
        [string match "start-up kit_ss_m40_1.62: VREG 1.2000 V is still outside*" [lindex $misses 1]] \
        [string match "start-up kit_fs_m40_1.62: 1 % at 4.100 us (at most 4.0 us)*" [lindex $misses 2]] \
        [string match "EN again again_sf_m40_end:*error at the first conversion -0.600 mV (at most 0.556 mV)" \
            [lindex $misses 3]] \
        [string match "*-0.933 % at ss_m40 against 0.9 %" [lindex $misses 4]]
} -result {5 1 1 1 1 1}

# ---------------------------------------------------------------------------
# The .ac against a second simulation
# ---------------------------------------------------------------------------

testConstraint tools [expr {[auto_execok ngspice] ne "" && [auto_execok xschem] ne ""
    && [info exists env(PDK_ROOT)]}]

# The committed parts at tt, 27 C and VDD 1.8 V with EN tied: the .ac's
# rejection at 1 MHz against a 10 mV, 1 MHz ripple on VDD in a
# transient, read by its Fourier sums. A swapped sense, a lost factor of
# two in the amplitude or the wrong node would part them by 6 dB or more.
test psrr-transient "the .ac at 1 MHz within 1 dB of a transient with ripple" -constraints tools -body {
    set sizing::build [file join $root build tests sizing]
    set sizing::jobs 2
    set paths [sizing::rail::netlists test [sizing::regulator::committed_sizes]]
    set point {kit_tt_27_1.8_tied tt 27 1.8 tied low kit}
    set seeds [sizing::rail::seeds $paths [list $point]]
    set figures [dict get [sizing::rail::psrr_runs test $paths [list $point] $seeds] kit_tt_27_1.8_tied]
    set log [sizing::run rail/ripple_test [sizing::rail::ripple_deck $paths tt 27 1.8 \
        [dict get $seeds kit_tt_27_1.8_tied]]]
    sizing::check_temperatures $log {27 27}
    lassign [sizing::idle::wave [sizing::read_text [file join $sizing::build rail ripple_test wave.txt]]] \
        times vreg vdd
    set supply [sizing::rail::fundamental $times $vdd 1e6 10e-6 10]
    set rail [sizing::rail::fundamental $times $vreg 1e6 10e-6 10]
    set transient [sizing::rail::rejection_db $supply $rail]
    puts [format "PSRR at 1 MHz, tt: .ac %.2f dB, transient %.2f dB (%.3f mV of %.3f mV)" \
        [dict get $figures at_1m_db] $transient [expr {$rail * 1e3}] [expr {$supply * 1e3}]]
    list [expr {abs($supply - 0.01) < 1e-5}] [expr {abs($transient - [dict get $figures at_1m_db]) <= 1.0}]
} -result {1 1}

cleanupTests
