# ===========================================================================
# rail.tcl  The assembled rail: reference, filter, regulator, idle load, ring
# ===========================================================================

# The parts wired as the block wires them: the reference's VREF into the
# regulator, whose R3 and filter array low-pass it into the OTA, the
# idle sink and the ring (with its START buffer) on VREG. These tables
# choose COUT and the filter and give the rail's supply rejection,
# start-up and line with every part connected.

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] reference.tcl]
source [file join [file dirname [file normalize [info script]]] regulator.tcl]
source [file join [file dirname [file normalize [info script]]] idle.tcl]
source [file join [file dirname [file normalize [info script]]] startup.tcl]

namespace eval sizing::rail {
    variable folder [file join $sizing::root xschem sense_osc]

    variable processes    {tt ss ff sf fs}
    variable temperatures {-40 125}
    variable supplies     {1.62 1.8 1.98}

    # EN tied to VDD carries the supply's ripple into the enable
    # switches; EN from a quiet source does not
    variable modes {tied quiet}

    # Targets
    variable limits [dict create \
        psrr_db     26.0 \
        psrr_1k_db  30.0 \
        cross_db    2.0  \
        startup_us  4.0  \
        error_mv    0.556 \
        line_pct    0.9  \
    ]

    # The first conversion raises START this long after EN, us; VREG's
    # error then is the first conversion's figure
    variable conversion_us 5.0

    # Start-up tables: supplies, and the corners of the offset runs,
    # each with an offset source of plus and minus offset_sigmas of the
    # OTA's offset in series with its VREF input
    variable startup_supplies {1.62 1.98}
    variable offset_corners {ff_125 fs_m40}
    variable offset_vdd 1.62
    variable offset_sigmas 3.0

    # Mismatch samples of the OTA's offset at each offset corner, with
    # seeds 1 to offset_samples
    variable offset_samples 30

    # EN low for this long and high again, us, in each phase and after
    # the timer has ended, at these corners with VDD 1.62 V
    variable again_low_us 1.0
    variable again_corners {sf_m40 ff_125}

    # Timer candidates: the two RC stages' resistor lengths, um, in the
    # order tried
    variable timer_candidates {{280 200} {310 220} {250 180} {280 170}}

    # The .ac sweep, 20 points a decade from 1 Hz, which stands for DC
    # (the rejection is flat below 100 Hz), to 10 MHz
    variable sweep {1 10e6 20}

    # Ripple of the transient cross-check on VDD, V and Hz, and the
    # corner where it runs
    variable ripple [dict create amplitude 0.01 frequency 1e6 corner tt_27 vdd 1.8 mode tied]

    # Candidates: filter corners in Hz, highest first, and COUT rows of
    # the array's fifteen columns, fewest first
    variable filter_corners {400e3 250e3 160e3 100e3 63e3 40e3}

    # OTA input pair lengths in um, shortest first, and the corners where
    # the line is worst, at which they are compared
    variable pair_lengths {1 2 3 4}
    variable pair_corners {tt_m40 ss_m40 ff_m40 sf_m40 fs_m40}
    variable cout_rows      {6 7 8}
    variable cout_columns   15

    # Start-up and line transients, us
    variable startup_stop_us 12.0
    variable line_settle_us  4.0
    variable line_stop_us    9.0
    variable line_least_periods 10

    # The mean periods of the first and second half of the line's window
    # must agree this closely (%), or the rail has not settled
    variable line_drift_pct 0.05
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# tt at 27 C, then every process at -40 and 125 C
proc sizing::rail::corners {} {
    variable processes
    variable temperatures
    set result {tt_27}
    foreach process $processes {
        foreach temperature $temperatures {
            lappend result [sizing::regulator::corner $process $temperature]
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Frequency responses
# ---------------------------------------------------------------------------

# Frequencies and values of a two-column wrdata file of an .ac sweep.
# A garbled line, a frequency that does not rise, or fewer than two
# points fails.
proc sizing::rail::read_response {text} {
    set number $sizing::number
    set frequencies {}
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s*$" $line -> frequency - - value]} {
            error "garbled response line \"[string trim $line]\""
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "frequency does not rise at $frequency"
        }
        lappend frequencies [expr {double($frequency)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $frequencies] < 2} {
        error "a response needs two or more points"
    }
    return [list $frequencies $values]
}

# Least value of a response between two frequencies, as {frequency value}
proc sizing::rail::least {frequencies values {from 0} {to Inf}} {
    if {[llength $frequencies] != [llength $values] || [llength $values] == 0} {
        error "least needs matching frequencies and values"
    }
    set best ""
    foreach frequency $frequencies value $values {
        if {![string is double -strict $value] || ![string is double -strict $frequency]} {
            error "response point \"$frequency $value\" is not a number"
        }
        if {$frequency < $from || $frequency > $to} {
            continue
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $frequency $value]
        }
    }
    if {$best eq ""} {
        error "no response point between $from and $to Hz"
    }
    return $best
}

# Value of a response at a frequency inside it, interpolated on a log
# frequency axis
proc sizing::rail::value_at {frequencies values frequency} {
    if {[llength $frequencies] != [llength $values] || [llength $values] < 2} {
        error "value_at needs two or more matching points"
    }
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "$frequency Hz lies outside the response"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$frequency >= $f0 && $frequency <= $f1} {
            set x [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {$v0 + $x * ($v1 - $v0)}]
        }
    }
    error "$frequency Hz not found in the response"
}

# Amplitude of the component at a frequency of a sampled trace, over
# whole periods from a start time: the Fourier sine and cosine sums by
# trapezoids. The trace must cover the window.
proc sizing::rail::fundamental {times values frequency from periods} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "fundamental needs two or more matching samples"
    }
    if {$periods < 1 || $frequency <= 0} {
        error "fundamental needs a positive frequency and one or more periods"
    }
    set to [expr {$from + $periods / double($frequency)}]
    if {$from < [lindex $times 0] || $to > [lindex $times end] * (1 + 1e-12)} {
        error "window $from to $to s lies outside the trace"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set a 0.0
    set b 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set lo [expr {max($t0, $from)}]
        set hi [expr {min($t1, $to)}]
        if {$hi <= $lo} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set vlo [expr {$v0 + $slope * ($lo - $t0)}]
        set vhi [expr {$v0 + $slope * ($hi - $t0)}]
        set a [expr {$a + 0.5 * ($vlo * sin($omega * $lo) + $vhi * sin($omega * $hi)) * ($hi - $lo)}]
        set b [expr {$b + 0.5 * ($vlo * cos($omega * $lo) + $vhi * cos($omega * $hi)) * ($hi - $lo)}]
    }
    set span [expr {$to - $from}]
    return [expr {2.0 / $span * hypot($a, $b)}]
}

# Rejection in dB of a ripple on the supply to the one on the rail
proc sizing::rail::rejection_db {supply rail} {
    if {$supply <= 0 || $rail <= 0} {
        error "ripple amplitudes must be positive ($supply, $rail)"
    }
    return [expr {20.0 * log10($supply / $rail)}]
}

# The entry of least value in a dict, as {key value}
proc sizing::rail::least_entry {values} {
    set key [sizing::extreme min $values]
    return [list $key [dict get $values $key]]
}

# Mean period of an edge list, which must hold enough periods and whose
# halves must agree: a rail that still moves has not settled
proc sizing::rail::settled_period {edges what} {
    variable line_least_periods
    variable line_drift_pct
    set count [expr {[llength $edges] - 1}]
    if {$count < $line_least_periods} {
        error "$what: $count periods, $line_least_periods needed"
    }
    set half [expr {$count / 2}]
    set early [sizing::idle::mean_period $edges [list 1 $half]]
    set late [sizing::idle::mean_period $edges [list [expr {$half + 1}] [expr {2 * $half}]]]
    set drift [expr {abs($late / $early - 1.0) * 100.0}]
    if {$drift > $line_drift_pct} {
        error "$what: the halves' mean periods differ by [format %.4f $drift] %,\
            more than $line_drift_pct %: the rail has not settled"
    }
    return [sizing::idle::mean_period $edges [list 1 $count]]
}

# Period change in % of the nominal period over the supply range
proc sizing::rail::period_change_pct {low high nominal} {
    foreach value [list $low $high $nominal] {
        if {![string is double -strict $value] || $value <= 0} {
            error "period \"$value\" is not a positive number"
        }
    }
    return [expr {($high - $low) / $nominal * 100.0}]
}

# ---------------------------------------------------------------------------
# Filter candidates
# ---------------------------------------------------------------------------

# Array shapes of near-square rows by columns, as {units rows columns}
proc sizing::rail::shapes {most} {
    set result {}
    for {set rows 1} {$rows * $rows <= $most} {incr rows} {
        for {set columns $rows} {$columns <= $rows + 2 && $rows * $columns <= $most} {incr columns} {
            lappend result [list [expr {$rows * $columns}] $rows $columns]
        }
    }
    return [lsort -integer -index 0 -unique $result]
}

# Length in um of res_xhigh_po_0p35 for a resistance, from the card's
# equations, which are linear in the length
proc sizing::rail::length_for {resistance} {
    set r0 [sizing::reference::resistance 1.0]
    set r1 [sizing::reference::resistance 101.0]
    set per_um [expr {($r1 - $r0) / 100.0}]
    set length [expr {1.0 + ($resistance - $r0) / $per_um}]
    if {$length < 2.0} {
        error "resistance $resistance ohm is below a 2 um strip"
    }
    return [expr {round($length * 2.0) / 2.0}]
}

# The filter of least area for a corner frequency: R3 in res_xhigh_po
# and a MOS-capacitor array, as a dict of sizes, values and areas
proc sizing::rail::filter_for {corner_hz {most_units 48}} {
    if {![string is double -strict $corner_hz] || $corner_hz <= 0} {
        error "filter corner \"$corner_hz\" is not a positive frequency"
    }
    set tau [expr {1.0 / (2.0 * acos(-1) * $corner_hz)}]
    set unit [expr {[dict get $sizing::regulator::moscap unit_ff] * 1e-15}]
    set best ""
    foreach shape [shapes $most_units] {
        lassign $shape units rows columns
        set capacitance [expr {$units * $unit}]
        set resistance [expr {$tau / $capacitance}]
        if {[catch {length_for $resistance} length]} {
            continue
        }
        lassign [sizing::regulator::moscap $units] pf c_area
        set r_area [sizing::reference::area $length]
        set area [expr {$c_area + $r_area}]
        if {$best eq "" || $area < [dict get $best area]} {
            set r [sizing::reference::resistance $length]
            set best [dict create corner_hz $corner_hz rows $rows columns $columns units $units \
                length $length resistance $r capacitance $capacitance \
                actual_hz [expr {1.0 / (2.0 * acos(-1) * $r * $capacitance)}] \
                r_area $r_area c_area $c_area area $area]
        }
    }
    if {$best eq ""} {
        error "no filter of up to $most_units units reaches $corner_hz Hz"
    }
    return $best
}

proc sizing::rail::filter_sizes {filter} {
    return [dict create \
        regulator_filter_length  [dict get $filter length] \
        regulator_filter_rows    [dict get $filter rows] \
        regulator_filter_columns [dict get $filter columns]]
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# The four parts netlisted with the sizes, and their card variants with
# every res_xhigh_po an ideal resistor carrying the card's coefficients
proc sizing::rail::netlists {name sizes} {
    variable folder
    set paths [sizing::netlist_cells [file join $sizing::build rail netlist $name] \
        [sizing::sizes_text rail $sizes] \
        [lmap cell {reference regulator idle_sink ring} {file join $folder $cell.sch}]]
    sizing::regulator::check_sizes [dict get $paths regulator] $sizes
    sizing::regulator::check_fingers [dict get $paths regulator]
    set directory [file dirname [dict get $paths regulator]]
    dict set paths card_reference [sizing::reference::card_netlist [dict get $paths reference] \
        [file join $directory reference_card.spice]]
    dict set paths card_regulator [sizing::reference::card_netlist [dict get $paths regulator] \
        [file join $directory regulator_card.spice] 0]
    return $paths
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Deck head: models, the four parts (card variants when asked) and the
# temperature
proc sizing::rail::header {title paths process temperature variant} {
    set text "* $title\n[sizing::models $process]\n"
    if {$variant eq "card"} {
        set cells [list card_reference card_regulator idle_sink ring]
    } elseif {$variant eq "kit"} {
        set cells [list reference regulator idle_sink ring]
    } elseif {$variant in {plus minus}} {
        set cells [list reference ${variant}_regulator idle_sink ring]
    } else {
        error "variant is kit, card, plus or minus, not \"$variant\""
    }
    foreach cell $cells {
        append text ".include [list [dict get $paths $cell]]\n"
    }
    append text ".option rshunt=1e14 temp=$temperature\n"
    return $text
}

# The parts wired as in the block. VDD carries an .ac unit or a
# transient source; EN is tied to VDD, quiet at VDD's DC level, or a
# pulse from the disabled state; START is low, or rises to VDD's level
# at 100 ns, as 1.8 V logic drives it.
proc sizing::rail::bench {supply enable start {level 1.8}} {
    set text "vdd vdd 0 $supply\n"
    switch -- [lindex $enable 0] {
        tied    {append text "ven en vdd 0\n"}
        quiet   {append text "ven en 0 [lindex $enable 1]\n"}
        low     {append text "ven en 0 0\n"}
        pulse   {append text "ven en 0 pulse(0 [lindex $enable 1] 100n 1n 1n 1 2)\n"}
        wave    {append text "ven en 0 pwl([lindex $enable 1])\n"}
        default {error "EN is tied, quiet, low, pulse or wave, not \"$enable\""}
    }
    switch -- $start {
        low     {append text "vst start 0 0\n"}
        rise    {append text "vst start 0 pulse(0 $level 100n 1n 1n 1 2)\n"}
        default {error "START is low or rise, not \"$start\""}
    }
    append text "x1 vdd 0 en vref nbias ncasc reference\n"
    append text "x2 vdd 0 en vref nbias ncasc vreg regulator\n"
    append text "x3 vdd 0 start nbias ncasc vreg idle_sink\n"
    append text "x4 start y vreg 0 ring\n"
    return $text
}

# Seed: a plain operating point, or the supply ramped by optran, every
# node printed
proc sizing::rail::seed_deck {paths process temperature vdd mode start variant {ramp 1}} {
    set deck [header "assembled rail seed, $process $temperature C, VDD $vdd V, EN $mode" \
        $paths $process $temperature $variant]
    append deck [bench "dc $vdd" [list $mode $vdd] $start]
    append deck [sizing::regulator::prologue $ramp]
    append deck "op\nprint all\n.endc\n.end\n"
    return $deck
}

# Operating-point figures of the assembled rail: the rails, the core,
# tail and follower currents, and the follower and cascode figures of
# the operating-point floor
proc sizing::rail::op_lines {} {
    set text "op\n"
    foreach {name node} {vref_op vref vreg_op vreg filter_op x2.vfilt} {
        append text "let $name = v($node)\nprint $name\n"
    }
    foreach {name handle} {
        core_ua     @m.x1.xm10.msky130_fd_pr__nfet_01v8
        tail_ua     @m.x2.xm6.msky130_fd_pr__nfet_01v8
        follower_ua @m.x2.xm17.msky130_fd_pr__nfet_03v3_nvt
    } {
        append text "let $name = abs($handle\[id\]) * 1e6\nprint $name\n"
    }
    foreach {prefix device} {follower xm17 cascode xm16} {
        foreach figure {gm gmbs gds} {
            append text "let ${prefix}_$figure = @m.x2.$device.msky130_fd_pr__nfet_03v3_nvt\[$figure\]\n"
            append text "print ${prefix}_$figure\n"
        }
    }
    append text [sizing::regulator::timer_lines]
    return $text
}

# .ac from VDD to VREG, written as rejection in dB against frequency
proc sizing::rail::ac_deck {paths process temperature vdd mode seed variant} {
    variable sweep
    lassign $sweep from to points
    set deck [header "assembled rail .ac, $process $temperature C, VDD $vdd V, EN $mode" \
        $paths $process $temperature $variant]
    append deck [bench "dc $vdd ac 1" [list $mode $vdd] low] $seed
    append deck [sizing::regulator::prologue]
    append deck [op_lines]
    append deck "ac dec $points $from $to\nlet psrr_db = -db(v(vreg))\nwrdata psrr.txt psrr_db\n"
    append deck ".endc\n.end\n"
    return $deck
}

# A ripple on VDD (EN tied to it) and VREG written over whole periods
proc sizing::rail::ripple_deck {paths process temperature vdd seed} {
    variable ripple
    set amplitude [dict get $ripple amplitude]
    set frequency [dict get $ripple frequency]
    set period [expr {1.0 / $frequency}]
    set deck [header "assembled rail, $amplitude V ripple at $frequency Hz on VDD,\
$process $temperature C" $paths $process $temperature kit]
    append deck [bench "dc $vdd sin($vdd $amplitude $frequency)" [list tied $vdd] low] $seed
    append deck [sizing::regulator::prologue]
    append deck [op_lines]
    set step [expr {$period / 1000.0}]
    append deck [format "tran %.4g %.4g %.4g %.4g\n" $step [expr {20 * $period}] [expr {9 * $period}] $step]
    append deck "wrdata wave.txt v(vreg) v(vdd)\n.endc\n.end\n"
    return $deck
}

# EN rising at 100 ns from the disabled state, or the wave given, START
# low; VREG and the start-up timer's outputs written
proc sizing::rail::startup_deck {paths process temperature vdd seed {variant kit} {enable {}}} {
    variable startup_stop_us
    set deck [header "assembled rail start-up, $process $temperature C, VDD $vdd V, $variant" \
        $paths $process $temperature $variant]
    if {$enable eq ""} {
        set enable [list pulse $vdd]
        set stop $startup_stop_us
    } else {
        set stop [expr {[lindex $enable 2] * 1e6 + $startup_stop_us}]
        set enable [lrange $enable 0 1]
    }
    append deck [bench "dc $vdd" $enable low] $seed
    append deck [sizing::regulator::prologue]
    append deck [format "tran 5n %gu 0 20n\n" $stop]
    append deck "wrdata startup.txt v(vreg) v(x2.t1) v(x2.t2)\n.endc\n.end\n"
    return $deck
}

# EN's wave of an EN-again run: high at 100 ns, low at fall for low_us,
# high again, as {wave pwl-points rise-time}
proc sizing::rail::again_wave {vdd fall low_us} {
    set rise [expr {$fall + $low_us * 1e-6}]
    set points [format "0 0 100n 0 101n %s %.4gs %s %.4gs 0 %.4gs 0 %.4gs %s" $vdd \
        $fall $vdd [expr {$fall + 1e-9}] $rise [expr {$rise + 1e-9}] $vdd]
    return [list wave $points [expr {$rise + 1e-9}]]
}

# Mismatch sample of the OTA's offset: the rail's operating point with
# the kit's mismatch models and a seed, VREG less the filter node
proc sizing::rail::offset_deck {paths process temperature vdd seed sample} {
    set deck "* assembled rail, OTA offset sample $sample, $process $temperature C, VDD $vdd V\n"
    append deck ".lib [sizing::kit] ${process}_mm\n"
    foreach cell {reference regulator idle_sink ring} {
        append deck ".include [list [dict get $paths $cell]]\n"
    }
    append deck ".option rshunt=1e14 temp=$temperature seed=$sample\n"
    append deck [bench "dc $vdd" [list quiet $vdd] low] $seed
    append deck [sizing::regulator::prologue]
    append deck "op\nlet offset_v = v(vreg) - v(x2.vfilt)\nprint offset_v\n"
    append deck [sizing::regulator::timer_lines]
    append deck ".endc\n.end\n"
    return $deck
}

# Mean and sample standard deviation of a list
proc sizing::rail::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two or more samples, not $count"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sample \"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# EN tied to VDD; the operating point is the idle state with START low,
# and START rises to VDD's level at 100 ns and runs the ring. Y and VREG
# written.
proc sizing::rail::line_deck {paths process temperature vdd seed} {
    variable line_stop_us
    set deck [header "assembled rail running, $process $temperature C, VDD $vdd V" \
        $paths $process $temperature kit]
    append deck ".options method=gear reltol=1e-4\n"
    append deck [bench "dc $vdd" [list tied $vdd] rise $vdd] $seed
    append deck [sizing::regulator::prologue]
    append deck [op_lines]
    append deck [format "tran 0.5n %gu 0 0.5n\n" $line_stop_us]
    append deck "wrdata wave.txt v(y) v(vreg)\n.endc\n.end\n"
    return $deck
}

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

# Operating-point figures of a log, shown to be the intended state
proc sizing::rail::op_figures {log what} {
    set names {vref_op vreg_op filter_op core_ua tail_ua follower_ua
        follower_gm follower_gmbs follower_gds cascode_gm cascode_gmbs cascode_gds t1_v t2_v vdd_v}
    set figures {}
    foreach name $names {
        dict set figures $name [sizing::value $log $name]
    }
    check_state $figures $what
    dict set figures floor_db [expr {[sizing::regulator::floor_db [dict get $figures follower_gm] \
        [dict get $figures follower_gmbs] [dict get $figures follower_gds]] \
        + [sizing::regulator::floor_db [dict get $figures cascode_gm] \
        [dict get $figures cascode_gmbs] [dict get $figures cascode_gds]]}]
    return $figures
}

# VREF in its window, VREG and the filter node tracking it, and the core,
# tail and follower conducting
proc sizing::rail::check_state {figures what} {
    sizing::regulator::check_point [dict get $figures vref_op] [dict get $figures vreg_op] $what
    if {abs([dict get $figures filter_op] - [dict get $figures vref_op]) > 0.005} {
        error "$what: the filter node sits at [format %.4f [dict get $figures filter_op]] V,\
            away from VREF [format %.4f [dict get $figures vref_op]] V"
    }
    set currents {}
    foreach {name key} {core_id core_ua tail_id tail_ua follower_id follower_ua} {
        dict set currents $name [dict get $figures $key]
    }
    sizing::regulator::check_currents $currents $what 1e6
    sizing::regulator::check_timer $figures $what
}

# Least rejection from DC to 10 MHz and the rejection at 1 kHz of an .ac
# run folder
proc sizing::rail::psrr_figures {folder log temperature what} {
    sizing::check_temperatures $log [list $temperature $temperature]
    set figures [op_figures $log $what]
    lassign [read_response [sizing::read_text [file join $folder psrr.txt]]] frequencies values
    lassign [least $frequencies $values 0 10e6] at value
    dict set figures least_db $value
    dict set figures least_hz $at
    dict set figures at_1k_db [value_at $frequencies $values 1e3]
    dict set figures at_1m_db [value_at $frequencies $values 1e6]
    return $figures
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Seeds of a set of points, each {tag process temperature vdd mode start
# variant}, as nodesets by tag. EN tied to VDD and EN quiet at VDD's
# level are one DC state, so they share a seed.
proc sizing::rail::seeds {paths points} {
    set runs {}
    set keys {}
    set states {}
    foreach point $points {
        lassign $point tag process temperature vdd mode start variant
        set key [seed_key $point]
        dict set keys $tag $key
        if {[lsearch -exact $runs rail/seed/$key] < 0} {
            lappend runs rail/seed/$key [seed_deck $paths $process $temperature $vdd $mode $start $variant 0]
            dict set states $key [list $process $temperature $vdd $mode $start $variant]
        }
    }
    set logs [sizing::run_all $runs]

    # A plain operating point can land in the zero-current state, and
    # optran can land on a non-physical one or take very long, so optran
    # runs only for an enabled seed whose plain point is wrong. The state
    # checks of every later run still judge the result.
    set retries {}
    dict for {key state} $states {
        if {![seed_ok [dict get $logs rail/seed/$key] [string match *_on $key]]} {
            lappend retries rail/seed_ramp/$key [seed_deck $paths {*}$state 1]
        }
    }
    if {[llength $retries] > 0} {
        dict for {name log} [sizing::run_all $retries] {
            if {[seed_ok $log 1]} {
                dict set logs rail/seed/[file tail $name] $log
            }
        }
    }

    set result {}
    dict for {tag key} $keys {
        dict set result $tag [sizing::regulator::nodesets [dict get $logs rail/seed/$key]]
    }
    return $result
}

# A seed log holds an enabled state: VREF in its window and VREG
# tracking it. A disabled seed needs neither.
proc sizing::rail::seed_ok {log enabled} {
    if {!$enabled} {
        return 1
    }
    foreach node {vref vreg} {
        if {![regexp -line "^\\s*$node\\s*=\\s*($sizing::number)\\s*\$" $log -> value]} {
            return 0
        }
        set $node $value
    }
    return [expr {![catch {sizing::regulator::check_point $vref $vreg seed}]}]
}

# The DC state of a point: its variant, corner, supply, START and
# whether EN is high
proc sizing::rail::seed_key {point} {
    lassign $point tag process temperature vdd mode start variant
    switch -- $mode {
        tied - quiet {set enable on}
        low          {set enable off}
        default      {error "EN is tied, quiet or low in a DC state, not \"$mode\""}
    }
    return ${variant}_[sizing::regulator::corner $process $temperature]_${vdd}_start_${start}_$enable
}

# PSRR points: every corner at every supply in both EN modes, kit or card
proc sizing::rail::psrr_points {variant {corners {}} {supplies {}} {modes {}}} {
    if {$corners eq ""} {set corners [corners]}
    if {$supplies eq ""} {set supplies $sizing::rail::supplies}
    if {$modes eq ""} {set modes $sizing::rail::modes}
    set points {}
    foreach name $corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        foreach vdd $supplies {
            foreach mode $modes {
                lappend points [list ${variant}_${name}_${vdd}_$mode $process $temperature $vdd \
                    $mode low $variant]
            }
        }
    }
    return $points
}

# .ac runs of the points on one set of netlists, with seeds given, as a
# dict of tag to figures
proc sizing::rail::psrr_runs {label paths points seeds} {
    set runs {}
    foreach point $points {
        lassign $point tag process temperature vdd mode start variant
        lappend runs rail/$label/$tag [ac_deck $paths $process $temperature $vdd $mode \
            [dict get $seeds $tag] $variant]
    }
    set logs [sizing::run_all $runs]
    set result {}
    foreach point $points {
        lassign $point tag process temperature
        dict set result $tag [psrr_figures [file join $sizing::build rail $label $tag] \
            [dict get $logs rail/$label/$tag] $temperature "$label $tag"]
    }
    return $result
}

# One figure of every entry of a dict of figures, by the same keys
proc sizing::rail::column {figures name} {
    set result {}
    dict for {key entry} $figures {
        if {![dict exists $entry $name]} {
            error "entry $key has no $name"
        }
        dict set result $key [dict get $entry $name]
    }
    return $result
}

# Least rejection and least 1 kHz rejection over a set of figures, as a
# dict with the tags where they fall and the verdict
proc sizing::rail::psrr_summary {figures} {
    variable limits
    lassign [least_entry [column $figures least_db]] tag value
    lassign [least_entry [column $figures at_1k_db]] tag_1k value_1k
    lassign [least_entry [column $figures floor_db]] tag_floor floor
    return [dict create least_tag $tag least_db $value \
        least_hz [dict get $figures $tag least_hz] \
        at_1k_tag $tag_1k at_1k_db $value_1k floor_tag $tag_floor floor_db $floor \
        pass [expr {[sizing::regulator::pass $value [dict get $limits psrr_db] min]
            && [sizing::regulator::pass $value_1k [dict get $limits psrr_1k_db] min]}]]
}

# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# Start-up points, {tag process temperature vdd variant}, of a variant at
# corners and supplies
proc sizing::rail::startup_points {variant corners supplies} {
    set points {}
    foreach name $corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        foreach vdd $supplies {
            lappend points [list ${variant}_${name}_$vdd $process $temperature $vdd $variant]
        }
    }
    return $points
}

# Seed points of the disabled state of start-up points
proc sizing::rail::disabled_points {points} {
    set result {}
    foreach point $points {
        lassign $point tag process temperature vdd variant
        lappend result [list disabled_$tag $process $temperature $vdd low low $variant]
    }
    return $result
}

# Every start-up point run from the disabled state, each against the
# settled rail of targets (by tag), as a dict of tag to figures with a
# verdict. enable gives an EN wave by tag, when EN does not simply rise.
proc sizing::rail::startup_runs {label paths points seeds targets {enable {}}} {
    variable limits
    variable conversion_us
    set runs {}
    set froms {}
    foreach point $points {
        lassign $point tag process temperature vdd variant
        set wave [expr {[dict exists $enable $tag] ? [dict get $enable $tag] : ""}]
        dict set froms $tag [expr {$wave eq "" ? 100e-9 : [lindex $wave 2]}]
        lappend runs rail/$label/$tag [startup_deck $paths $process $temperature $vdd \
            [dict get $seeds disabled_$tag] $variant $wave]
    }
    set logs [sizing::run_all $runs]
    set result {}
    foreach point $points {
        lassign $point tag process temperature vdd variant
        sizing::check_temperatures [dict get $logs rail/$label/$tag] [list $temperature]
        lassign [sizing::read_waves [file join $sizing::build rail $label $tag startup.txt] 3] \
            times columns
        lassign $columns vreg t1 t2
        set entry [sizing::startup::figures $times $vreg $t1 $t2 $vdd [dict get $targets $tag] 0.01 \
            [dict get $froms $tag] [expr {$conversion_us * 1e-6}]]
        dict set entry pass [startup_pass $entry]
        dict set result $tag $entry
    }
    return $result
}

# A start-up entry meets its targets: settled, its 1 % time within
# startup_us and its first-conversion error within error_mv either sign
proc sizing::rail::startup_pass {entry} {
    variable limits
    foreach key {settled settle_us error_mv} {
        if {![dict exists $entry $key]} {
            error "start-up entry has no $key"
        }
    }
    if {![dict get $entry settled]} {
        return 0
    }
    return [expr {[sizing::regulator::pass [dict get $entry settle_us] [dict get $limits startup_us] max]
        && [sizing::regulator::pass [expr {abs([dict get $entry error_mv])}] \
            [dict get $limits error_mv] max]}]
}

# The settled rail of each start-up point from operating-point figures
# of the same variant, corner and supply, by tag
proc sizing::rail::startup_targets {points figures mode} {
    set targets {}
    foreach point $points {
        lassign $point tag process temperature vdd variant
        set key ${variant}_[sizing::regulator::corner $process $temperature]_${vdd}_$mode
        if {![dict exists $figures $key vreg_op]} {
            error "no settled rail for $tag: no operating point $key"
        }
        dict set targets $tag [dict get $figures $key vreg_op]
    }
    return $targets
}

# The OTA's offset at each offset corner from mismatch samples: mean and
# standard deviation, V, with the samples
proc sizing::rail::offset_spread {label paths seeds} {
    variable offset_corners
    variable offset_vdd
    variable offset_samples
    set runs {}
    foreach name $offset_corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        for {set sample 1} {$sample <= $offset_samples} {incr sample} {
            lappend runs rail/$label/${name}_$sample [offset_deck $paths $process $temperature \
                $offset_vdd [dict get $seeds kit_${name}_${offset_vdd}_tied] $sample]
        }
    }
    set logs [sizing::run_all $runs]
    set result {}
    foreach name $offset_corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        set values {}
        for {set sample 1} {$sample <= $offset_samples} {incr sample} {
            set log [dict get $logs rail/$label/${name}_$sample]
            sizing::check_temperatures $log [list $temperature]
            sizing::regulator::check_timer [sizing::regulator::timer_figures $log] \
                "offset sample $sample at $name"
            lappend values [sizing::value $log offset_v]
        }
        lassign [spread $values] mean sigma
        dict set result $name [dict create mean $mean sigma $sigma samples $values]
    }
    return $result
}

# The offset netlists, plus and minus offset_sigmas of the larger sigma
# of the offset corners, added to the paths
proc sizing::rail::offset_paths {paths spread} {
    variable offset_sigmas
    set sigma 0.0
    dict for {name entry} $spread {
        set sigma [expr {max($sigma, [dict get $entry sigma])}]
    }
    set vos [expr {$offset_sigmas * $sigma}]
    set directory [file dirname [dict get $paths regulator]]
    dict set paths plus_regulator [sizing::regulator::offset_netlist [dict get $paths regulator] \
        regulator_plus.spice $vos]
    dict set paths minus_regulator [sizing::regulator::offset_netlist [dict get $paths regulator] \
        regulator_minus.spice [expr {-$vos}]]
    dict set paths offset_v $vos
    return $paths
}

# The start-up set of one set of netlists: every corner at the start-up
# supplies, kit and card, and the offset corners with plus and minus
# the offset. figures holds the kit and card operating points (EN tied
# or quiet, mode names which); offsets the offset variants' ones.
proc sizing::rail::startup_set {label paths seeds figures mode offset_figures offset_mode} {
    variable startup_supplies
    variable offset_corners
    variable offset_vdd
    set kit [startup_points kit [corners] $startup_supplies]
    set card [startup_points card [lrange [corners] 1 end] $startup_supplies]
    set offset [concat [startup_points plus $offset_corners [list $offset_vdd]] \
        [startup_points minus $offset_corners [list $offset_vdd]]]
    set targets [dict merge [startup_targets [concat $kit $card] $figures $mode] \
        [startup_targets $offset $offset_figures $offset_mode]]
    set entries [startup_runs $label $paths [concat $kit $card $offset] $seeds $targets]
    set pass 1
    dict for {tag entry} $entries {
        set pass [expr {$pass && [dict get $entry pass]}]
    }
    return [dict create entries $entries pass $pass]
}

# Disabled-state seed points of the start-up set and the offset
# operating points
proc sizing::rail::startup_seed_points {offset} {
    variable startup_supplies
    variable offset_corners
    variable offset_vdd
    if {!$offset} {
        return [disabled_points [concat [startup_points kit [corners] $startup_supplies] \
            [startup_points card [lrange [corners] 1 end] $startup_supplies]]]
    }
    set points {}
    foreach variant {plus minus} {
        set points [concat $points [disabled_points [startup_points $variant $offset_corners \
            [list $offset_vdd]]]]
    }
    return $points
}

# Operating points of the offset variants, EN quiet
proc sizing::rail::offset_points {} {
    variable offset_corners
    variable offset_vdd
    set points {}
    foreach variant {plus minus} {
        set points [concat $points [psrr_points $variant $offset_corners [list $offset_vdd] quiet]]
    }
    return $points
}

# ---------------------------------------------------------------------------
# Choice of COUT and the filter
# ---------------------------------------------------------------------------

# Candidate runs: every corner at 1.62 and 1.98 V with EN tied, on the
# kit's resistors and with the card's coefficients, which differ from
# the kit's only away from 27 C
proc sizing::rail::candidate_points {} {
    set points [psrr_points kit {} {1.62 1.98} tied]
    set corners [lrange [corners] 1 end]
    return [concat $points [psrr_points card $corners {1.62 1.98} tied]]
}

# The first candidate, in the order given, whose entry passes, as
# {candidate 1}; when none passes, the last, which is the one the order
# puts nearest the targets, as {candidate 0}
proc sizing::rail::first_passing {candidates entries} {
    if {[llength $candidates] == 0} {
        error "no candidates"
    }
    foreach candidate $candidates {
        if {![dict exists $entries $candidate pass]} {
            error "candidate $candidate has no verdict"
        }
        if {[dict get $entries $candidate pass]} {
            return [list $candidate 1]
        }
    }
    return [list [lindex $candidates end] 0]
}

# The candidate whose entries miss least often, the first in order on a
# tie: the best of a set where none passes
proc sizing::rail::fewest_misses {candidates results} {
    if {[llength $candidates] == 0} {
        error "no candidates"
    }
    set best ""
    foreach candidate $candidates {
        if {![dict exists $results $candidate entries]} {
            error "candidate $candidate has no entries"
        }
        set misses [miss_count [dict get $results $candidate entries] $candidate]
        if {$best eq "" || $misses < $least} {
            set best $candidate
            set least $misses
        }
    }
    return $best
}

# Entries of a start-up set that miss their targets
proc sizing::rail::miss_count {entries what} {
    set misses 0
    dict for {tag entry} $entries {
        if {![dict exists $entry pass]} {
            error "entry $tag of $what has no verdict"
        }
        if {![dict get $entry pass]} {
            incr misses
        }
    }
    return $misses
}

# COUT first, as the fewest rows that keep the targets with the filter
# at its lowest candidate corner, where VREF's ripple is least; then the
# highest filter corner that keeps them with that COUT. The DC state
# does not depend on either, so one set of seeds serves every candidate.
proc sizing::rail::choose {sizes} {
    variable timer_candidates
    variable filter_corners
    variable cout_rows
    variable cout_columns
    variable pair_lengths
    variable pair_corners
    variable supplies

    # The input pair's length first: the line is a DC figure, which the
    # capacitors do not move
    set points {}
    foreach name $pair_corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        foreach vdd $supplies {
            lappend points [list running_${name}_$vdd $process $temperature $vdd tied low kit]
        }
    }
    set line_seeds [seeds [netlists pair_seed $sizes] $points]
    set runs {}
    foreach length $pair_lengths {
        set candidate [dict replace $sizes regulator_pair_length $length]
        set runs [concat $runs [line_decks pair_$length [netlists pair_$length $candidate] \
            $pair_corners $line_seeds]]
    }
    set logs [sizing::run_all $runs]
    set pairs {}
    foreach length $pair_lengths {
        set rows [line_rows pair_$length $pair_corners $logs]
        dict set pairs $length [dict merge [line_summary $rows] [dict create rows $rows]]
    }
    lassign [first_passing $pair_lengths $pairs] chosen_length pair_met
    set sizes [dict replace $sizes regulator_pair_length $chosen_length]

    set points [candidate_points]
    set lowest [filter_for [lindex $filter_corners end]]
    set base [dict merge $sizes [filter_sizes $lowest]]
    set seeds [seeds [netlists seed $base] $points]

    set cout {}
    foreach rows $cout_rows {
        set candidate [dict merge $base [dict create regulator_cout_rows $rows \
            regulator_cout_columns $cout_columns]]
        set figures [psrr_runs cout_$rows [netlists cout_$rows $candidate] $points $seeds]
        dict set cout $rows [psrr_summary $figures]
    }
    lassign [first_passing $cout_rows $cout] chosen_rows cout_met
    set sizes [dict merge $sizes [dict create regulator_cout_rows $chosen_rows \
        regulator_cout_columns $cout_columns]]

    set filters {}
    foreach corner $filter_corners {
        set filter [filter_for $corner]
        set candidate [dict merge $sizes [filter_sizes $filter]]
        set label filter_[expr {round($corner / 1e3)}]k
        set figures [psrr_runs $label [netlists $label $candidate] $points $seeds]
        dict set filter_figures $corner $figures
        dict set filters $corner [dict merge $filter [psrr_summary $figures]]
    }
    lassign [first_passing $filter_corners $filters] chosen filter_met
    set sizes [dict merge $sizes [filter_sizes [dict get $filters $chosen]]]

    # The start-up timer last: its stages' lengths, the first candidate
    # whose start-up set meets every target. The settled rails are the
    # operating points of the chosen filter's runs, which the timer, in
    # its end state there, does not move.
    lassign [startup_base timer_seed $sizes $seeds] paths seeds spread offset_figures
    set timers {}
    set labels {}
    foreach candidate $timer_candidates {
        lassign $candidate first second
        set label timer_${first}_$second
        lappend labels $label
        set candidate_sizes [dict merge $sizes [dict create regulator_timer1_length $first \
            regulator_timer2_length $second]]
        set candidate_paths [offset_paths [netlists $label $candidate_sizes] $spread]
        set result [startup_set $label $candidate_paths $seeds [dict get $filter_figures $chosen] tied \
            $offset_figures quiet]
        dict set timers $label [dict merge $result [dict create first $first second $second]]
        if {[dict get $result pass]} {
            break
        }
    }
    lassign [first_passing $labels $timers] timer timer_met
    if {!$timer_met} {
        set timer [fewest_misses $labels $timers]
    }
    set sizes [dict merge $sizes [dict create regulator_timer1_length [dict get $timers $timer first] \
        regulator_timer2_length [dict get $timers $timer second]]]
    return [dict create sizes $sizes pairs $pairs pair_length $chosen_length pair_met $pair_met \
        cout $cout cout_rows $chosen_rows cout_met $cout_met \
        filters $filters filter $chosen filter_met $filter_met \
        timers $timers timer $timer timer_met $timer_met \
        text "[format_pairs $pairs $chosen_length][format_choice $cout $chosen_rows $filters $chosen][format_timers $timers $timer $spread]"]
}

# Netlists of the start-up base, the disabled-state seeds, the OTA's
# offset spread, and the offset variants' seeds and operating points:
# {paths seeds spread offset-figures}, seeds merged into those given
proc sizing::rail::startup_base {label sizes seeds} {
    set paths [netlists $label $sizes]
    set seeds [dict merge $seeds [sizing::rail::seeds $paths [startup_seed_points 0]]]
    set spread [offset_spread ${label}_offset $paths $seeds]
    set paths [offset_paths $paths $spread]
    set offset [offset_points]
    set seeds [dict merge $seeds [sizing::rail::seeds $paths [concat $offset [startup_seed_points 1]]]]
    set offset_figures [psrr_runs ${label}_ops $paths $offset $seeds]
    return [list $paths $seeds $spread $offset_figures]
}

proc sizing::rail::format_spread {spread} {
    set text ""
    set rows {}
    dict for {name entry} $spread {
        lappend rows [list $name [llength [dict get $entry samples]] [expr {[dict get $entry mean] * 1e3}] \
            [expr {[dict get $entry sigma] * 1e3}]]
    }
    append text [sizing::table "OTA offset, VREG less the filter node, from mismatch samples (kit mismatch\
models, seeds 1 to $sizing::rail::offset_samples, EN quiet, VDD $sizing::rail::offset_vdd V, runs\
rail/*_offset)" {corner samples "mean mV" "sigma mV"} {%s %d %+.3f %.3f} $rows]
    return "$text\n"
}

proc sizing::rail::format_timers {timers chosen spread} {
    variable limits
    variable offset_sigmas
    set text [format_spread $spread]
    set rows {}
    dict for {name entry} $timers {
        set worst_settle 0.0
        set worst_error 0.0
        dict for {tag figures} [dict get $entry entries] {
            if {[dict get $figures settled]} {
                set worst_settle [expr {max($worst_settle, [dict get $figures settle_us])}]
            }
            if {abs([dict get $figures error_mv]) > abs($worst_error)} {
                set worst_error [dict get $figures error_mv]
            }
        }
        lappend rows [list [dict get $entry first] [dict get $entry second] $worst_settle $worst_error \
            [miss_count [dict get $entry entries] $name] [sizing::regulator::verdict [dict get $entry pass]]]
    }
    append text [sizing::table "Start-up timer candidates, tried in order until one meets every target:\
R4 and R5 lengths, worst 1 % time and first-conversion error over the start-up set (every corner at\
VDD 1.62 and 1.98 V, kit and card resistors, and the offset runs)" \
        {"R4 um" "R5 um" "worst 1 % us" "worst error mV" misses verdict} {%s %s %.3f %+.3f %d %s} $rows]
    append text "  chosen: R4 [dict get $timers $chosen first] um, R5 [dict get $timers $chosen second] um\n\n"
    return $text
}

proc sizing::rail::format_pairs {pairs chosen} {
    variable limits
    variable pair_corners
    set rows {}
    dict for {length entry} $pairs {
        set row [list $length]
        foreach name $pair_corners {
            lappend row [dict get $entry rows $name change_pct]
        }
        lappend row [dict get $entry value] [sizing::regulator::verdict [dict get $entry pass]]
        lappend rows $row
    }
    set text [sizing::table "OTA input pair length candidates: period change over VDD 1.62 to 1.98 V\
against 1.8 V, % (line runs as in the line table, at -40 C)" \
        [concat [list "L um"] $pair_corners [list worst verdict]] \
        [concat %s [lrepeat [llength $pair_corners] %+.3f] %+.3f %s] $rows]
    append text "  chosen: L $chosen um, the shortest whose worst change is within\
[dict get $limits line_pct] %\n\n"
    return $text
}

proc sizing::rail::format_choice {cout chosen_rows filters chosen} {
    variable limits
    variable cout_columns
    set rows {}
    dict for {count entry} $cout {
        lassign [sizing::regulator::moscap [expr {$count * $cout_columns}]] pf area
        lappend rows [list "$count x $cout_columns" $pf $area [dict get $entry least_db] \
            [dict get $entry least_tag] [dict get $entry at_1k_db] \
            [sizing::regulator::verdict [dict get $entry pass]]]
    }
    set text [sizing::table "COUT candidates, filter at its lowest candidate corner: least PSRR from\
DC to 10 MHz and at 1 kHz over every corner at VDD 1.62 and 1.98 V, EN tied, kit and card resistors" \
        {array pF um2 "least dB" "where" "1 kHz dB" verdict} {%s %.2f %.0f %.2f %s %.2f %s} $rows]
    append text "  chosen: $chosen_rows rows of $cout_columns, the fewest that keep\
[dict get $limits psrr_db] dB and [dict get $limits psrr_1k_db] dB at 1 kHz\n\n"
    set rows {}
    dict for {corner entry} $filters {
        lappend rows [list [expr {$corner / 1e3}] [dict get $entry length] \
            [expr {[dict get $entry resistance] / 1e6}] \
            "[dict get $entry rows] x [dict get $entry columns]" \
            [expr {[dict get $entry capacitance] * 1e12}] [expr {[dict get $entry actual_hz] / 1e3}] \
            [dict get $entry area] [dict get $entry least_db] [dict get $entry least_tag] \
            [dict get $entry at_1k_db] [sizing::regulator::verdict [dict get $entry pass]]]
    }
    append text [sizing::table "VREF filter candidates, least area for each corner (R3 res_xhigh_po_0p35,\
MOS-capacitor units of [dict get $sizing::regulator::moscap unit_ff] fF), same runs" \
        {"corner kHz" "R3 um" "MOhm" array pF "actual kHz" um2 "least dB" where "1 kHz dB" verdict} \
        {%.0f %.1f %.3f %s %.3f %.1f %.0f %.2f %s %.2f %s} $rows]
    append text "  chosen: [expr {$chosen / 1e3}] kHz, the highest corner that keeps both targets\n\n"
    return $text
}

# ---------------------------------------------------------------------------
# Tables at the chosen sizes
# ---------------------------------------------------------------------------

proc sizing::rail::tables {sizes} {
    variable limits
    variable ripple
    variable supplies
    variable line_settle_us
    variable line_least_periods
    set paths [netlists tables $sizes]

    # Seeds: the PSRR points, kit and card, the ripple run, the start-up
    # from the disabled state and its settled rail, and the running ring
    set kit_points [psrr_points kit]
    set card_points [psrr_points card [lrange [corners] 1 end]]
    set line_corners [lrange [corners] 1 end]
    set points [concat $kit_points $card_points]
    foreach name $line_corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        foreach vdd $supplies {
            lappend points [list running_${name}_$vdd $process $temperature $vdd tied low kit]
        }
    }
    set seeds [seeds $paths $points]

    set kit [psrr_runs psrr $paths $kit_points $seeds]
    set card [psrr_runs card $paths $card_points $seeds]

    # Start-up: the start-up set against the settled rails of the PSRR
    # runs with EN quiet, then EN low for a while and high again in each
    # phase and after the timer's end
    lassign [startup_base tables $sizes $seeds] paths seeds spread offset_figures
    set startup [startup_set startup $paths $seeds [dict merge $kit $card] quiet $offset_figures quiet]
    set again [again_set $paths $seeds $kit [dict get $startup entries]]

    set runs {}
    lassign [sizing::regulator::split_corner [dict get $ripple corner]] ripple_process ripple_temperature
    set ripple_tag kit_[dict get $ripple corner]_[dict get $ripple vdd]_[dict get $ripple mode]
    lappend runs rail/ripple [ripple_deck $paths $ripple_process $ripple_temperature [dict get $ripple vdd] \
        [dict get $seeds $ripple_tag]]
    set runs [concat $runs [line_decks "" $paths $line_corners $seeds]]
    set logs [sizing::run_all $runs]

    # Cross-check of the .ac at 1 MHz against the ripple run
    set log [dict get $logs rail/ripple]
    sizing::check_temperatures $log [list $ripple_temperature $ripple_temperature]
    op_figures $log "ripple run"
    lassign [sizing::idle::wave [sizing::read_text [file join $sizing::build rail ripple wave.txt]]] \
        times vreg vdd
    set frequency [dict get $ripple frequency]
    set from [expr {10.0 / $frequency}]
    set supply_amplitude [fundamental $times $vdd $frequency $from 10]
    set rail_amplitude [fundamental $times $vreg $frequency $from 10]
    set transient_db [rejection_db $supply_amplitude $rail_amplitude]
    set ac_db [dict get $kit $ripple_tag at_1m_db]
    set cross [dict create corner [dict get $ripple corner] vdd [dict get $ripple vdd] \
        supply_mv [expr {$supply_amplitude * 1e3}] rail_mv [expr {$rail_amplitude * 1e3}] \
        transient_db $transient_db ac_db $ac_db difference_db [expr {$transient_db - $ac_db}] \
        pass [expr {abs($transient_db - $ac_db) <= [dict get $limits cross_db]}]]

    # Line: VREG and the period over VDD with START following VDD
    set line [line_rows "" $line_corners $logs]
    set line_summary [line_summary $line]

    set report [dict create sizes $sizes paths $paths kit $kit card $card \
        kit_summary [psrr_summary $kit] card_summary [psrr_summary $card] \
        cross $cross startup $startup again $again spread $spread offset_v [dict get $paths offset_v] \
        line $line line_summary $line_summary]
    dict set report misses [misses $report]
    dict set report text [format_tables $report]
    return $report
}

# EN again: at each again corner with VDD 1.62 V, EN falls for again_low_us
# in the first phase, in the second and after the timer's end, as timed
# by that corner's start-up entry, and rises again; figures from the
# second rise
proc sizing::rail::again_set {paths seeds kit entries} {
    variable again_corners
    variable again_low_us
    set points {}
    set waves {}
    set targets {}
    foreach name $again_corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        set entry [dict get $entries kit_${name}_1.62]
        set t1 [expr {[dict get $entry t1_us] * 1e-6 + 100e-9}]
        set t2 [expr {[dict get $entry t2_us] * 1e-6 + 100e-9}]
        foreach {phase fall} [list first [expr {$t1 / 2.0}] second [expr {($t1 + $t2) / 2.0}] \
                end [expr {$t2 + 1e-6}]] {
            set tag again_${name}_$phase
            lappend points [list $tag $process $temperature 1.62 kit]
            dict set waves $tag [again_wave 1.62 $fall $again_low_us]
            dict set targets $tag [dict get $kit kit_${name}_1.62_quiet vreg_op]
            dict set seeds disabled_$tag [dict get $seeds disabled_kit_${name}_1.62]
        }
    }
    return [startup_runs again $paths $points $seeds $targets $waves]
}

# ---------------------------------------------------------------------------
# Line runs
# ---------------------------------------------------------------------------

# Line decks of corners at every supply, as runs named under a label,
# seeded from the idle state of each corner and supply
proc sizing::rail::line_decks {label paths corners seeds} {
    variable supplies
    set runs {}
    foreach name $corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        foreach vdd $supplies {
            lappend runs [file join rail $label running_${name}_$vdd] [line_deck $paths $process \
                $temperature $vdd [dict get $seeds running_${name}_$vdd]]
        }
    }
    return $runs
}

# Rows of the line table from the logs and waves of line runs: VREG and
# the mean period at each supply, the rail's change and the period's
# change against the period at 1.8 V
proc sizing::rail::line_rows {label corners logs} {
    variable supplies
    variable line_settle_us
    set line {}
    foreach name $corners {
        lassign [sizing::regulator::split_corner $name] process temperature
        set row {}
        foreach vdd $supplies {
            set run [file join rail $label running_${name}_$vdd]
            set log [dict get $logs $run]
            sizing::check_temperatures $log [list $temperature $temperature]
            op_figures $log "idle state before START, $name at $vdd V"
            lassign [sizing::idle::wave [sizing::read_text [file join $sizing::build $run wave.txt]]] \
                times y rail
            set edges [sizing::idle::edges $times $y $rail [expr {$line_settle_us * 1e-6}]]
            set period [settled_period $edges "running $name at $vdd V"]
            set count [expr {[llength $edges] - 1}]
            set vreg [sizing::idle::window_mean $times $rail [lindex $edges 0] [lindex $edges end]]
            dict set row $vdd [dict create period_ns [expr {$period * 1e9}] vreg $vreg periods $count]
        }
        set low [dict get $row 1.62]
        set high [dict get $row 1.98]
        set nominal [dict get $row 1.8]
        dict set row change_mv [expr {([dict get $high vreg] - [dict get $low vreg]) * 1e3}]
        dict set row change_pct [period_change_pct [dict get $low period_ns] \
            [dict get $high period_ns] [dict get $nominal period_ns]]
        dict set line $name $row
    }
    return $line
}

# The corner of the largest period change, either sign, and the verdict
proc sizing::rail::line_summary {line} {
    variable limits
    set magnitudes {}
    dict for {key row} $line {
        dict set magnitudes $key [expr {abs([dict get $row change_pct])}]
    }
    set worst [sizing::extreme max $magnitudes]
    return [dict create corner $worst value [dict get $line $worst change_pct] \
        pass [sizing::regulator::pass [expr {abs([dict get $line $worst change_pct])}] \
            [dict get $limits line_pct] max]]
}

# Targets missed, each with its best figure
proc sizing::rail::misses {report} {
    variable limits
    set misses {}
    foreach {key label} {kit_summary "assembled PSRR" card_summary "assembled PSRR, card coefficient"} {
        set entry [dict get $report $key]
        if {![dict get $entry pass]} {
            lappend misses [format "%s: least %.2f dB at %s (%.3g Hz), 1 kHz least %.2f dB at %s,\
against %.0f and %.0f dB" $label [dict get $entry least_db] [dict get $entry least_tag] \
                [dict get $entry least_hz] [dict get $entry at_1k_db] [dict get $entry at_1k_tag] \
                [dict get $limits psrr_db] [dict get $limits psrr_1k_db]]
        }
    }
    if {![dict get $report cross pass]} {
        lappend misses [format "PSRR cross-check: transient %.2f dB against .ac %.2f dB" \
            [dict get $report cross transient_db] [dict get $report cross ac_db]]
    }
    foreach {label entries} [list "start-up" [dict get $report startup entries] \
            "EN again" [dict get $report again]] {
        dict for {tag entry} $entries {
            if {[dict get $entry pass]} {
                continue
            }
            if {![dict get $entry settled]} {
                lappend misses [format "%s %s: VREG %.4f V is still outside 1 %% of %.4f V at the end of\
the run" $label $tag [dict get $entry end_v] [dict get $entry target]]
            } else {
                lappend misses [format "%s %s: 1 %% at %.3f us (at most %.1f us), error at the first\
conversion %+.3f mV (at most %.3f mV)" $label $tag [dict get $entry settle_us] \
                    [dict get $limits startup_us] [dict get $entry error_mv] [dict get $limits error_mv]]
            }
        }
    }
    if {![dict get $report line_summary pass]} {
        lappend misses [format "line with START following VDD: period change %+.3f %% at %s against\
%.1f %%" [dict get $report line_summary value] [dict get $report line_summary corner] \
            [dict get $limits line_pct]]
    }
    return $misses
}

proc sizing::rail::format_psrr {title figures summary} {
    variable limits
    set rows {}
    dict for {tag entry} $figures {
        lassign [split $tag _] variant process temperature vdd mode
        lappend rows [list ${process}_$temperature $vdd $mode [dict get $entry vref_op] \
            [dict get $entry core_ua] [dict get $entry tail_ua] [dict get $entry follower_ua] \
            [dict get $entry least_db] [expr {[dict get $entry least_hz] / 1e6}] \
            [dict get $entry at_1k_db] [dict get $entry at_1m_db] [dict get $entry floor_db]]
    }
    set text [sizing::table $title \
        {corner "VDD V" EN "VREF V" "core uA" "tail uA" "follower uA" "least dB" "at MHz" "1 kHz dB"
            "1 MHz dB" "floor dB"} \
        {%s %s %s %.4f %.3f %.3f %.3f %.2f %.3f %.2f %.2f %.2f} $rows]
    append text [format "  least %.2f dB at %s, %.3f MHz (at least %.0f dB); least at 1 kHz %.2f dB at %s\
(at least %.0f dB); least operating-point floor %.2f dB at %s: %s\n" \
        [dict get $summary least_db] [dict get $summary least_tag] \
        [expr {[dict get $summary least_hz] / 1e6}] [dict get $limits psrr_db] \
        [dict get $summary at_1k_db] [dict get $summary at_1k_tag] [dict get $limits psrr_1k_db] \
        [dict get $summary floor_db] [dict get $summary floor_tag] \
        [sizing::regulator::verdict [dict get $summary pass]]]
    return $text
}

proc sizing::rail::format_startup {title entries} {
    variable limits
    set rows {}
    dict for {tag entry} $entries {
        lappend rows [list $tag [dict get $entry target] [dict get $entry t1_us] [dict get $entry t2_us] \
            [dict get $entry step_1_mv] [dict get $entry step_2_mv] \
            [expr {[dict get $entry settled] ? [format %.3f [dict get $entry settle_us]] : "outside"}] \
            [dict get $entry error_mv] [sizing::regulator::verdict [dict get $entry pass]]]
    }
    set text [sizing::table $title {run "settled V" "t1 us" "t2 us" "step 1 mV" "step 2 mV" "1 % us"
        "error mV" verdict} {%s %.4f %.3f %.3f %+.3f %+.3f %s %+.4f %s} $rows]
    set settles {}
    set errors {}
    dict for {tag entry} $entries {
        if {[dict get $entry settled]} {
            dict set settles $tag [dict get $entry settle_us]
        }
        dict set errors $tag [dict get $entry error_mv]
    }
    if {[dict size $settles] > 0} {
        set worst [sizing::extreme max $settles]
        append text [format "  worst 1 %% time %.3f us at %s, at most %.1f us;" [dict get $settles $worst] \
            $worst [dict get $limits startup_us]]
    }
    lassign [sizing::startup::largest $errors] tag value
    append text [format " largest first-conversion error %+.4f mV at %s, at most %.3f mV\n\n" $value $tag \
        [dict get $limits error_mv]]
    return $text
}

proc sizing::rail::format_tables {report} {
    variable limits
    variable ripple
    set sizes [dict get $report sizes]
    set text ""
    set length [dict get $sizes regulator_filter_length]
    set units [sizing::regulator::array_units $sizes filter]
    lassign [sizing::regulator::moscap $units] pf
    set r [sizing::reference::resistance $length]
    append text [format "Assembled rail: reference, R3 %.1f um (%.3f MOhm) and filter array %s x %s\
(%.3f pF, corner %.1f kHz), regulator with COUT %s x %s, idle sink, ring with its START buffer\n\n" \
        $length [expr {$r / 1e6}] [dict get $sizes regulator_filter_rows] \
        [dict get $sizes regulator_filter_columns] $pf [expr {1.0 / (2 * acos(-1) * $r * $pf * 1e-12) / 1e3}] \
        [dict get $sizes regulator_cout_rows] [dict get $sizes regulator_cout_columns]]
    append text [format_psrr "PSRR, .ac from VDD to VREG, START low (runs rail/psrr): least from 1 Hz\
(DC) to 10 MHz, at 1 kHz and 1 MHz, and the follower and cascode floor of the operating point" \
        [dict get $report kit] [dict get $report kit_summary]] \n
    append text [format_psrr "PSRR with every res_xhigh_po an ideal resistor carrying the card's\
coefficients (runs rail/card, bench only)" [dict get $report card] [dict get $report card_summary]] \n

    set cross [dict get $report cross]
    append text [format "PSRR cross-check at %s, VDD %.2f V, EN tied (run rail/ripple): %.3f mV of VDD\
ripple at %.0f MHz gives %.4f mV on VREG, %.2f dB, against %.2f dB from the .ac, %+.2f dB (within\
%.0f dB): %s\n\n" [dict get $cross corner] [dict get $cross vdd] [dict get $cross supply_mv] \
        [expr {[dict get $ripple frequency] / 1e6}] [dict get $cross rail_mv] \
        [dict get $cross transient_db] [dict get $cross ac_db] [dict get $cross difference_db] \
        [dict get $limits cross_db] [sizing::regulator::verdict [dict get $cross pass]]]

    append text [format_spread [dict get $report spread]]
    append text [format_startup "Start-up from EN rising out of the disabled state, every part connected,\
START low (runs rail/startup): phase ends t1 and t2 and VREG's step at each from EN, 1 % time against the\
settled rail with EN quiet, and VREG's error at the first conversion, [format %.1f $sizing::rail::conversion_us]\
us after EN; card rows carry res_xhigh_po's card coefficients, plus and minus rows an offset source of\
[format %+.3f [expr {[dict get $report offset_v] * 1e3}]] mV ([format %.0f $sizing::rail::offset_sigmas]\
sigma of the OTA's offset) in series with the OTA's VREF input" [dict get $report startup entries]]
    append text [format_startup "EN again: EN low for [format %.1f $sizing::rail::again_low_us] us and high\
again in the first phase, in the second and after the timer's end, VDD 1.62 V (runs rail/again): figures from\
the second rise" [dict get $report again]]
    set rows {}
    dict for {name row} [dict get $report line] {
        lappend rows [list $name [dict get $row 1.62 vreg] [dict get $row 1.98 vreg] \
            [dict get $row change_mv] [dict get $row 1.62 period_ns] [dict get $row 1.8 period_ns] \
            [dict get $row 1.98 period_ns] [dict get $row change_pct] [dict get $row 1.8 periods]]
    }
    append text [sizing::table "Line, EN tied to VDD and START rising to VDD's level at 100 ns from the idle\
state, ring running (runs rail/running_*): VREG and the mean period after\
[format %.0f $sizing::rail::line_settle_us] us" \
        {corner "VREG 1.62 V" "VREG 1.98 V" "change mV" "ns 1.62 V" "ns 1.8 V" "ns 1.98 V" "period %"
            periods} {%s %.4f %.4f %+.3f %.3f %.3f %.3f %+.3f %d} $rows]
    set summary [dict get $report line_summary]
    append text [format "  worst %s %+.3f %% of the period at 1.8 V, at most %.1f %% (1 %% less %.1f %%\
kept for extraction): %s\n" [dict get $summary corner] [dict get $summary value] \
        [dict get $limits line_pct] [expr {1.0 - [dict get $limits line_pct]}] \
        [sizing::regulator::verdict [dict get $summary pass]]]

    set misses [dict get $report misses]
    append text "\nAssembled rail targets missed: [expr {[llength $misses] == 0 ? "none" : ""}]\n"
    foreach miss $misses {
        append text "  $miss\n"
    }
    return $text
}
