# ===========================================================================
# startup.test  Figures of the rail's start-up mode and their pickers
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing rail.tcl]

proc near {value want {tolerance 1e-9}} {
    return [expr {abs($value - $want) <= $tolerance}]
}

# A step from 0 to final with time constant tau, starting at from,
# sampled every step seconds up to stop
proc rc_step {final tau from stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $from ? 0.0 : $final * (1.0 - exp(-($t - $from) / $tau))}]
    }
    return [list $times $values]
}

# A logic trace low until edge, then high at vdd
proc logic {times edge vdd} {
    return [lmap t $times {expr {$t < $edge ? 0.0 : $vdd}}]
}

# ---------------------------------------------------------------------------
# Waves
# ---------------------------------------------------------------------------

test waves-read "three vectors of a wrdata file" -body {
    set path [makeFile " 0 1.0 0 0.0 0 0.0\n 1e-6 1.1 1e-6 1.8 1e-6 0.0\n\n" waves.txt]
    sizing::read_waves $path 3
} -result {{0 1e-6} {{1.0 1.1} {0.0 1.8} {0.0 0.0}}}

test waves-count "a line of two vectors where three are asked fails" -body {
    set path [makeFile " 0 1.0 0 0.0\n 1e-6 1.1 1e-6 1.8\n" waves2.txt]
    sizing::read_waves $path 3
} -returnCodes error -match glob -result {garbled line*4 numbers, not 6}

test waves-garbled "a value with a unit fails" -body {
    set path [makeFile " 0 1.0 0 0.0 0 0.0\n 1e-6 1.1V 1e-6 1.8 1e-6 0.0\n" waves3.txt]
    sizing::read_waves $path 3
} -returnCodes error -match glob -result {garbled line*}

test waves-empty "an empty file fails" -body {
    sizing::read_waves [makeFile "" waves4.txt] 3
} -returnCodes error -match glob -result {no trace in*}

test waves-missing "a missing file fails" -body {
    sizing::read_waves [file join [temporaryDirectory] no_such_wave.txt] 3
} -returnCodes error -match glob -result {*no_such_wave.txt*}

# ---------------------------------------------------------------------------
# Interpolation and edges
# ---------------------------------------------------------------------------

test value-at "a value between samples is interpolated" -body {
    sizing::interpolate {0 1 2} {0.0 1.0 3.0} 1.5
} -result 2.0

test interpolate-repeated "a repeated sample time does not divide by zero" -body {
    sizing::interpolate {1 1 2} {1.0 1.0 3.0} 1.0
} -result 1.0

test interpolate-mismatched "times and values of different lengths fail" -body {
    sizing::interpolate {0 1 2} {0.0 1.0} 0.5
} -returnCodes error -match glob -result {interpolation needs*}

test value-at-outside "a time past the trace fails" -body {
    sizing::interpolate {0 1 2} {0.0 1.0 3.0} 2.01
} -returnCodes error -match glob -result {2.01 is outside*}

test rise-time "the first rise through the threshold, interpolated" -body {
    sizing::startup::rise_time {0 1 2 3 4} {0.0 0.0 0.4 1.2 1.8} 0.8 0
} -result 2.5

test rise-time-edge "a sample on the threshold is not above it; the rise is interpolated from it" -body {
    list [near [sizing::startup::rise_time {0 1 2} {0.0 0.9 0.9001} 0.9 0] 1.0] \
        [near [sizing::startup::rise_time {0 1 2} {0.0 0.9001 1.8} 0.9 0] [expr {0.9 / 0.9001}]]
} -result {1 1}

test rise-time-high "a trace already high at EN fails: the timer did not reset" -body {
    sizing::startup::rise_time {0 1 2} {1.8 1.8 1.8} 0.9 0
} -returnCodes error -match glob -result {the trace is already above 0.9 V at 0 s}

test rise-time-never "a trace that stays low fails" -body {
    sizing::startup::rise_time {0 1 2} {0.0 0.5 0.89} 0.9 0
} -returnCodes error -match glob -result {the trace never rises*}

test rise-time-from "a rise before from is not the one looked for" -body {
    sizing::startup::rise_time {0 1 2 3 4 5} {0.0 1.8 0.0 0.0 1.8 1.8} 0.9 2
} -result 3.5

# ---------------------------------------------------------------------------
# Phase steps: the departure of largest magnitude wins, either sign, in
# both orders
# ---------------------------------------------------------------------------

proc step_trace {first second} {
    # flat at 1.0 V, then first at 0.1 us and second at 0.2 us after an
    # edge at 1 us, back to 1.0 V
    set times {}
    set values {}
    foreach {t v} [list 0 1.0 0.98e-6 1.0 1e-6 1.0 1.1e-6 [expr {1.0 + $first}] \
            1.2e-6 [expr {1.0 + $second}] 1.3e-6 1.0 3e-6 1.0] {
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test step-positive-first "a larger rise before a smaller dip" -body {
    lassign [step_trace 0.012 -0.005] times values
    near [sizing::startup::phase_step $times $values 1e-6] 0.012
} -result 1

test step-negative-second "a larger dip after a smaller rise" -body {
    lassign [step_trace 0.005 -0.012] times values
    near [sizing::startup::phase_step $times $values 1e-6] -0.012
} -result 1

test step-outside-window "a departure past the window is not the step" -body {
    set times {0 0.98e-6 1e-6 1.1e-6 1.6e-6 2e-6}
    set values {1.0 1.0 1.0 1.002 1.05 1.0}
    near [sizing::startup::phase_step $times $values 1e-6] 0.002
} -result 1

test step-short "a trace that ends inside the window fails" -body {
    sizing::startup::phase_step {0 0.98e-6 1e-6 1.2e-6} {1.0 1.0 1.0 1.0} 1e-6
} -returnCodes error -match glob -result {the trace ends before the window*}

# ---------------------------------------------------------------------------
# Settle time and the first conversion's error
# ---------------------------------------------------------------------------

# Hand calculation: a single-pole step reaches 1 % of its final value at
# ln(100) = 4.605 time constants
test settle-rc "a 1 us RC step settles to 1 % at 4.6 us" -body {
    lassign [rc_step 1.2 1e-6 100e-9 12e-6 1e-9] times values
    set settle [sizing::startup::settle_time $times $values 1.2 0.01 100e-9]
    near $settle [expr {log(100) * 1e-6}] 2e-9
} -result 1

test settle-flat "a rail at its settled value from EN has a 1 % time of nothing" -body {
    set times {0 1e-7 1e-6 2e-6}
    sizing::startup::settle_time $times {1.2 1.2 1.2 1.2} 1.2 0.01 1e-7
} -result 0.0

test settle-outside "a rail that ends outside the band fails" -body {
    lassign [rc_step 1.2 1e-6 100e-9 3e-6 1e-9] times values
    sizing::startup::settle_time $times $values 1.2 0.01 100e-9
} -returnCodes error -match glob -result {trace ends*outside 1.0 % of 1.2 V}

test settle-zero "a rail stuck at zero is no settled rail" -body {
    sizing::startup::settle_time {0 1e-6} {0.0 0.0} 0.0 0.01 0
} -returnCodes error -match glob -result {the settled rail 0.0 V is not a rail}

test settle-slow-tail "a 5 % tail with a 5 us time constant is outside the band at 4 us" -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        lappend values [expr {1.2 * (1.0 - 0.05 * exp(-$t / 5e-6))}]
    }
    set settle [sizing::startup::settle_time $times $values 1.2 0.01 0]
    list [expr {$settle > 4e-6}] [near $settle [expr {5e-6 * log(5.0)}] 2e-8]
} -result {1 1}

test error-rc "the error of a 1 us RC step at 5 us is e^-4.9 of the step" -body {
    lassign [rc_step 1.2 1e-6 100e-9 12e-6 1e-9] times values
    near [sizing::startup::error_at $times $values 1.2 5.1e-6] [expr {-1.2 * exp(-5.0)}] 1e-6
} -result 1

# ---------------------------------------------------------------------------
# Every figure of one wave
# ---------------------------------------------------------------------------

proc wave {edge1 edge2} {
    lassign [rc_step 1.2 0.5e-6 100e-9 12e-6 5e-9] times vreg
    return [list $times $vreg [logic $times $edge1 1.8] [logic $times $edge2 1.8]]
}

test figures-phases "phase ends from EN, 1 % time and error of one wave" -body {
    lassign [wave 2.6e-6 3.6e-6] times vreg t1 t2
    set entry [sizing::startup::figures $times $vreg $t1 $t2 1.8 1.2 0.01 100e-9 5e-6]
    list [near [dict get $entry t1_us] 2.5 0.006] [near [dict get $entry t2_us] 3.5 0.006] \
        [dict get $entry settled] [near [dict get $entry settle_us] [expr {0.5 * log(100)}] 0.006] \
        [near [dict get $entry error_mv] [expr {-1.2e3 * exp(-10.0)}] 1e-3]
} -result {1 1 1 1 1}

test figures-order "a second phase that ends before the first fails" -body {
    lassign [wave 3.6e-6 2.6e-6] times vreg t1 t2
    sizing::startup::figures $times $vreg $t1 $t2 1.8 1.2 0.01 100e-9 5e-6
} -returnCodes error -match glob -result {the second phase ends at*not after the first*}

test figures-unsettled "a wave that ends outside the band is listed as not settled" -body {
    lassign [wave 2.6e-6 3.6e-6] times vreg t1 t2
    set entry [sizing::startup::figures $times $vreg $t1 $t2 1.8 1.25 0.01 100e-9 5e-6]
    list [dict get $entry settled] [sizing::rail::startup_pass $entry]
} -result {0 0}

# ---------------------------------------------------------------------------
# Verdicts: just past each target misses, on it passes
# ---------------------------------------------------------------------------

proc start_entry {args} {
    return [dict merge {settled 1 settle_us 3.0 error_mv 0.1} $args]
}

test pass-settle "a 1 % time just past 4.0 us misses, on it passes" -body {
    list [sizing::rail::startup_pass [start_entry settle_us 4.001]] \
        [sizing::rail::startup_pass [start_entry settle_us 4.0]]
} -result {0 1}

test pass-error "an error just past 0.556 mV misses in either sign, on it passes" -body {
    list [sizing::rail::startup_pass [start_entry error_mv 0.557]] \
        [sizing::rail::startup_pass [start_entry error_mv -0.557]] \
        [sizing::rail::startup_pass [start_entry error_mv -0.556]]
} -result {0 0 1}

test pass-missing "an entry without its error fails" -body {
    sizing::rail::startup_pass {settled 1 settle_us 3.0}
} -returnCodes error -result {start-up entry has no error_mv}

test largest-first "the largest magnitude first, negative" -body {
    sizing::startup::largest {a -0.5 b 0.2 c 0.1}
} -result {a -0.5}

test largest-last "the largest magnitude last" -body {
    sizing::startup::largest {a 0.1 b -0.2 c 0.5}
} -result {c 0.5}

test largest-garbled "a value that is not a number fails" -body {
    sizing::startup::largest {a 0.1 b 0.2mV}
} -returnCodes error -match glob -result {value of b is "0.2mV", not a number}

test largest-empty "no values fail" -body {
    sizing::startup::largest {}
} -returnCodes error -result {no values}

# ---------------------------------------------------------------------------
# The offset spread and EN's waves
# ---------------------------------------------------------------------------

# Hand calculation: 1, 2, 3, 4 mV have mean 2.5 mV and sample deviation
# sqrt(5/3) mV
test spread-hand "mean and sample standard deviation" -body {
    lassign [sizing::rail::spread {0.001 0.002 0.003 0.004}] mean sigma
    list [near $mean 0.0025] [near $sigma [expr {sqrt(5.0 / 3.0) * 1e-3}]]
} -result {1 1}

test spread-one "one sample is no spread" -body {
    sizing::rail::spread {0.001}
} -returnCodes error -result {a spread needs two or more samples, not 1}

test spread-garbled "a sample that is not a number fails" -body {
    sizing::rail::spread {0.001 nan?}
} -returnCodes error -result {sample "nan?" is not a number}

test again-wave "EN high at 100 ns, low at the fall for 1 us, high again" -body {
    lassign [sizing::rail::again_wave 1.62 3e-6 1.0] kind points rise
    list $kind $points [near $rise 4.001e-6 1e-15]
} -result {wave {0 0 100n 0 101n 1.62 3e-06s 1.62 3.001e-06s 0 4e-06s 0 4.001e-06s 1.62} 1}

# ---------------------------------------------------------------------------
# The settle time against a second simulation
# ---------------------------------------------------------------------------

testConstraint tools [expr {[auto_execok ngspice] ne "" && [info exists env(PDK_ROOT)]}]

# An RC of 1 MOhm and 1 pF driven by a step at 100 ns in ngspice: its 1 %
# time, read by the same reader and picker as the start-up tables, is
# 4.605 us. Half or double the time constant, or a band read as 10 % or
# 0.1 %, would miss by a factor of two or more.
test settle-ngspice "an RC step simulated by ngspice settles to 1 % at 4.6 time constants" -constraints tools -body {
    set sizing::build [file join $root build tests startup]
    set sizing::jobs 1
    set deck "* RC step\nvin in 0 pulse(0 1.2 100n 1p 1p 1 2)\nr1 in out 1meg\nc1 out 0 1p\n"
    append deck "vt1 t1 0 pulse(0 1.8 2.1u 1n 1n 1 2)\nvt2 t2 0 pulse(0 1.8 3.1u 1n 1n 1 2)\n"
    append deck ".control\nset num_threads=1\ntran 5n 12u 0 5n\nwrdata startup.txt v(out) v(t1) v(t2)\n"
    append deck ".endc\n.end\n"
    sizing::run startup/rc $deck
    lassign [sizing::read_waves [file join $sizing::build startup rc startup.txt] 3] times columns
    lassign $columns vreg t1 t2
    set entry [sizing::startup::figures $times $vreg $t1 $t2 1.8 1.2 0.01 100e-9 5e-6]
    list [near [dict get $entry settle_us] 4.605 0.02] [near [dict get $entry t1_us] 2.0 0.01] \
        [near [dict get $entry error_mv] [expr {-1.2e3 * exp(-5.0)}] 0.05]
} -result {1 1 1}

cleanupTests
