# ===========================================================================
# idle.tcl  Idle load current match and retrigger error
# ===========================================================================

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval sizing::idle {
    variable netlists [file join $sizing::root build xschem sense_osc]
    variable sizes_file [file join $sizing::root sizing sizes.tcl]
    variable vdd 1.8

    # VREF at VDD 1.8 V for a standalone run; make size sets the rails
    # from the reference it has just sized
    variable rails {ff_m40 1.2082 tt_27 1.15 ss_125 1.0664 ff_125 0.9934}

    # Idle loads by variant: schematic and the node whose .ic starts it
    variable loads {
        replica {cell idle_load start x1.x1.n2}
        sink    {cell idle_sink start {}}
    }

    variable settle_us 6.0
    variable drift_mv  1.0
    variable first     {1 32}
    variable steady    {200 231}
    variable limit_pct 0.1

    # Periods of a ring that differ from the median by more than this
    # factor are a broken edge list, not a droop
    variable spread 1.5
}

# ---------------------------------------------------------------------------
# Corners and sizes
# ---------------------------------------------------------------------------

# {process temperature} of a corner name such as ff_m40 or ss_125
proc sizing::idle::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(m?)([0-9]+)$} $name -> process minus degrees]} {
        error "bad corner name \"$name\""
    }
    set temperature [expr {$minus eq "m" ? -$degrees : $degrees}]
    return [list $process $temperature]
}

proc sizing::idle::rail {rails name} {
    if {![dict exists $rails $name]} {
        error "no rail given for corner $name"
    }
    set value [dict get $rails $name]
    if {![string is double -strict $value] || $value < 0.6 || $value > 1.5} {
        error "rail of $name is \"$value\", not a plausible VREF"
    }
    return $value
}

# Ring stage sizes from the sizes file, for the divider stand-in
proc sizing::idle::stage_sizes {} {
    variable sizes_file
    set interpreter [interp create -safe]
    set status [catch {$interpreter eval [sizing::read_text $sizes_file]} message]
    set result {}
    foreach key {ring_wn ring_wp ring_length} {
        if {$status == 0 && [$interpreter eval [list info exists sizes($key)]]} {
            dict set result $key [$interpreter eval [list set sizes($key)]]
        }
    }
    interp delete $interpreter
    if {$status != 0} {
        error "cannot read $sizes_file: $message"
    }
    if {[dict size $result] != 3} {
        error "$sizes_file lacks ring_wn, ring_wp or ring_length"
    }
    return $result
}

# One inverter at the ring's inverter sizes on Y stands in for the
# divider's input until the divider is designed; the replica carries the
# same one inside idle_load.
proc sizing::idle::divider_standin {input output rail} {
    set sizes [stage_sizes]
    dict with sizes {}
    return "xdiv $input $output $rail 0 inv_stage wn=$ring_wn wp=$ring_wp\
lnfet=$ring_length lpfet=$ring_length\n"
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# Subcircuit bodies without comments, for comparing two definitions
proc sizing::idle::subcircuits {text} {
    set result {}
    set name ""
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            if {$name ne ""} {
                error "subcircuit $found opens inside $name"
            }
            set name [string tolower $found]
            set body {}
        }
        if {$name eq ""} {
            if {![regexp -nocase {^\s*(\*|$|\.end\s*$)} $line]} {
                error "line outside a subcircuit: \"[string trim $line]\""
            }
            continue
        }
        if {![regexp {^\s*(\*|$)} $line]} {
            lappend body $line
        }
        if {[regexp -nocase {^\s*\.ends\y} $line]} {
            dict lappend result $name [join $body \n]
            set name ""
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $result
}

# Every subcircuit of the netlists once. xschem writes the stages and
# the ring into each netlist that uses them; copies must agree.
proc sizing::idle::merge {paths} {
    set merged {}
    foreach path $paths {
        dict for {name bodies} [subcircuits [sizing::read_text $path]] {
            foreach body $bodies {
                if {![dict exists $merged $name]} {
                    dict set merged $name $body
                } elseif {[dict get $merged $name] ne $body} {
                    error "two different definitions of subcircuit $name ($path)"
                }
            }
        }
    }
    if {[dict size $merged] == 0} {
        error "no subcircuit in [join $paths {, }]"
    }
    return "[join [dict values $merged] \n]\n"
}

proc sizing::idle::netlist {cell} {
    variable netlists
    set path [file join $netlists $cell.spice]
    if {![file readable $path]} {
        error "missing netlist $path: run make netlists"
    }
    return $path
}

proc sizing::idle::load {variant key} {
    variable loads
    if {![dict exists $loads $variant]} {
        error "idle load is replica or sink, not \"$variant\""
    }
    return [dict get $loads $variant $key]
}

# ---------------------------------------------------------------------------
# Current match
# ---------------------------------------------------------------------------

# The ring with its stand-in, the replica and the sink each on a source
# of its own at the rail. START is low for the first half, so the
# replica and the sink run, and high for the second. Each current is
# the charge over eight periods of the ring that runs.
proc sizing::idle::match_deck {name rail expected_ns} {
    variable vdd
    lassign [corner $name] process temperature
    set rise [expr {2.0 + 16 * $expected_ns * 1e-3}]
    set stop [expr {2 * $rise}]
    set step [expr {$expected_ns / 200.0}]
    set half [expr {$rail / 2.0}]
    set text [merge [list [netlist reference] [netlist ring] \
        [netlist idle_load] [netlist idle_sink]]]

    set deck "* idle load current match, $name\n[sizing::models $process]\n$text"
    append deck ".option rshunt=1e14\n.option temp=$temperature\n"
    append deck ".options method=gear reltol=1e-4\n"
    append deck "vdd vdd 0 $vdd\nven en 0 $vdd\n"
    append deck [format "vst start 0 pwl(0 0 %.4gu 0 %.4gu %g)\n" $rise [expr {$rise + 1e-3}] $vdd]
    append deck "vring rail_ring 0 $rail\nvrep rail_replica 0 $rail\nvsnk rail_sink 0 $rail\n"
    append deck "xref vdd 0 en vref nbias ncasc reference\n"
    append deck "xring start y rail_ring 0 ring\n"
    append deck [divider_standin y y_div rail_ring]
    append deck "xrep vdd 0 start nbias ncasc rail_replica idle_load\n"
    append deck "xsnk vdd 0 start nbias ncasc rail_sink idle_sink\n"
    append deck ".ic v(xrep.[load replica start])=0\n"

    append deck ".control\nset num_threads=1\n"
    append deck "save y xrep.replica_y vring#branch vrep#branch vsnk#branch\n"
    append deck "op\nlet rep_op = -i(vrep) * 1e6\necho \"rep_op_ua = \$&rep_op\"\n"
    append deck [format "tran %.4gn %.4gu 0 %.4gn\n" $step $stop $step]
    foreach {window node delay} [list idle xrep.replica_y 0 run y ${rise}u] {
        append deck "meas tran ${window}_a when v($node)=$half rise=6 td=$delay\n"
        append deck "meas tran ${window}_b when v($node)=$half rise=14 td=$delay\n"
        foreach source {ring rep snk} {
            append deck "meas tran q_${source}_$window integ i(v$source)\
from=${window}_a to=${window}_b\n"
            append deck "let ${source}_${window}_ua = -q_${source}_$window / (${window}_b - ${window}_a) * 1e6\n"
            append deck "echo \"${source}_${window}_ua = \$&${source}_${window}_ua\"\n"
        }
        append deck "let ${window}_period = (${window}_b - ${window}_a) / 8 * 1e9\n"
        append deck "echo \"${window}_period_ns = \$&${window}_period\"\n"
    }
    append deck "let idle_end = idle_b * 1e6\necho \"idle_end_us = \$&idle_end\"\n"
    append deck "echo \"start_us = $rise\"\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Currents of a match log in uA and the periods in ns, from its
# operating point and its transient. The replica's window must close
# before START rises, or its current is partly that of a stopped ring.
proc sizing::idle::match_values {log temperature} {
    sizing::check_temperatures $log [list $temperature $temperature]
    set end [sizing::value $log idle_end_us]
    set start [sizing::value $log start_us]
    if {$end >= $start} {
        error "the replica's window ends at $end us, after START at $start us"
    }
    set names {rep_op_ua}
    foreach window {idle run} {
        foreach source {ring rep snk} {
            lappend names ${source}_${window}_ua
        }
        lappend names ${window}_period_ns
    }
    set result {}
    foreach name $names {
        set value [sizing::value $log $name]
        if {[string match *period* $name] && $value <= 0} {
            error "non-positive period $name = $value"
        }
        dict set result $name $value
    }
    return $result
}

# One table row from the currents of a corner. Replica_op is the
# replica's current at the operating point, held at its metastable
# point, which is the load that an .ac bench linearises at. The step is what the
# follower sees when START rises: the load idle, with the ring stopped
# and the idle load on, less the load with the ring running and the idle
# load off. The bleed is in both and drops out.
proc sizing::idle::match_row {name rail values} {
    dict with values {}
    if {$ring_run_ua <= 0} {
        error "$name: the ring draws $ring_run_ua uA running"
    }
    set running_replica [expr {$ring_run_ua + $rep_run_ua}]
    set running_sink [expr {$ring_run_ua + $snk_run_ua}]
    set step_replica [expr {$ring_idle_ua + $rep_idle_ua - $running_replica}]
    set step_sink [expr {$ring_idle_ua + $snk_idle_ua - $running_sink}]
    return [list $name $rail $run_period_ns $ring_run_ua \
        [expr {$rep_idle_ua - $rep_run_ua}] [expr {$rep_op_ua - $rep_run_ua}] \
        [expr {$snk_idle_ua - $snk_run_ua}] $snk_run_ua \
        $step_replica [expr {100.0 * $step_replica / $running_replica}] \
        $step_sink [expr {100.0 * $step_sink / $running_sink}]]
}

proc sizing::idle::match {corners rails {expected {}}} {
    set runs {}
    foreach name $corners {
        set guess [expr {[dict exists $expected $name] ? [dict get $expected $name] : 200.0}]
        lappend runs idle/match/$name [match_deck $name [rail $rails $name] $guess]
    }
    set logs [sizing::run_all $runs]
    set rows {}
    foreach name $corners {
        lassign [corner $name] process temperature
        lappend rows [match_row $name [rail $rails $name] \
            [match_values [dict get $logs idle/match/$name] $temperature]]
    }
    return $rows
}

proc sizing::idle::match_table {rows} {
    return [sizing::table "Idle load against the running ring, on a fixed rail at VREF (uA)" \
        {corner rail_V period_ns ring replica replica_op sink bleed replica_step replica_% sink_step sink_%} \
        {%s %.4f %.2f %.3f %.3f %.3f %.3f %.3f %+.3f %+.2f %+.3f %+.2f} $rows]
}

# ---------------------------------------------------------------------------
# Retrigger transient
# ---------------------------------------------------------------------------

# START after the settling time and a fraction of a period, in us. The
# charge that the replica takes to stop depends on its phase when START
# rises, so a run can step START across one period.
proc sizing::idle::start_time {expected_ns phase} {
    variable settle_us
    if {$phase < 0 || $phase >= 1} {
        error "START phase $phase is outside 0 to 1"
    }
    return [expr {$settle_us + $phase * $expected_ns * 1e-3}]
}

# EN is high from the operating point and START low. The idle load runs
# for the settling time, START rises, and the ring's Y and VREG are
# written from 1 us before START. An .ic on one replica node starts the
# replica, which the operating point leaves at its metastable point.
proc sizing::idle::retrigger_deck {name variant regulator expected_ns {phase 0.0}} {
    variable vdd
    variable steady
    lassign [corner $name] process temperature
    set cell [load $variant cell]
    set start [load $variant start]
    set rise [start_time $expected_ns $phase]
    set stop [expr {$rise + ([lindex $steady 1] + 4) * $expected_ns * 1.2e-3}]
    set step [expr {$expected_ns / 100.0}]
    set text [merge [list [netlist reference] $regulator [netlist ring] [netlist $cell]]]

    set deck "* retrigger with the $variant idle load, $name\n[sizing::models $process]\n$text"
    append deck ".option rshunt=1e14\n.option temp=$temperature\n"
    append deck ".options method=gear reltol=1e-4\n"
    append deck "vdd vdd 0 $vdd\nven en 0 $vdd\n"
    append deck [format "vst start 0 pwl(0 0 %.6gu 0 %.6gu %g)\n" $rise [expr {$rise + 1e-3}] $vdd]
    append deck "xref vdd 0 en vref nbias ncasc reference\n"
    append deck "xreg vdd 0 en vref nbias ncasc vreg regulator\n"
    append deck "xring start y vreg 0 ring\n"
    append deck [divider_standin y y_div vreg]
    append deck "xidle vdd 0 start nbias ncasc vreg $cell\n"
    if {$start ne ""} {
        append deck ".ic v(xidle.$start)=0\n"
    }

    append deck ".control\nset num_threads=1\nsave y vreg\n"
    append deck [format "tran %.4gn %.4gu %.6gu %.4gn\n" $step $stop [expr {$rise - 1.0}] $step]
    append deck [format "meas tran m_early avg v(vreg) from=%.6gu to=%.6gu\n" [expr {$rise - 1.0}] [expr {$rise - 0.5}]]
    append deck [format "meas tran m_idle avg v(vreg) from=%.6gu to=%.6gu\n" [expr {$rise - 0.5}] $rise]
    append deck "echo \"vreg_early_v = \$&m_early\"\necho \"vreg_idle_v = \$&m_idle\"\n"
    append deck "wrdata wave.txt v(y) v(vreg)\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Times, Y and VREG from a wrdata file of v(y) and v(vreg)
proc sizing::idle::wave {text} {
    variable ::sizing::number
    set times {}
    set values {}
    set rails {}
    set row "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s*$"
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $row $line -> time - - value - - scale - - rail]} {
            error "garbled wave line \"[string trim $line]\""
        }
        if {$time != $scale} {
            error "wave columns out of step at $time"
        }
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "wave time runs back at $time"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
        lappend rails [expr {double($rail)}]
    }
    if {[llength $times] < 2} {
        error "empty wave"
    }
    return [list $times $values $rails]
}

# Rising crossings of half the rail after a start time, interpolated
proc sizing::idle::edges {times values rails start} {
    if {[llength $times] != [llength $values] || [llength $times] != [llength $rails]} {
        error "edges needs matching times, values and rails"
    }
    set result {}
    set previous ""
    foreach time $times value $values rail $rails {
        set level [expr {$value - $rail / 2.0}]
        if {$previous ne ""} {
            lassign $previous time0 level0
            if {$level0 < 0 && $level >= 0 && $time > $start} {
                set crossing [expr {$time0 + (0 - $level0) * ($time - $time0) / ($level - $level0)}]
                if {$crossing > $start} {
                    lappend result $crossing
                }
            }
        }
        set previous [list $time $level]
    }
    return $result
}

# Mean period over periods first to last, counted from 1 after the
# first edge; period k runs from edge k-1 to edge k
proc sizing::idle::mean_period {edges range} {
    lassign $range first last
    if {$first < 1 || $last < $first} {
        error "bad period range $range"
    }
    if {[llength $edges] <= $last} {
        error "period $last needs [expr {$last + 1}] edges, found [llength $edges]"
    }
    return [expr {([lindex $edges $last] - [lindex $edges [expr {$first - 1}]])
        / double($last - $first + 1)}]
}

# Error in % of the mean of the first periods against the steady ones.
# Every period up to the steady window must be a plausible one.
proc sizing::idle::retrigger_error {edges {first {}} {steady {}}} {
    variable spread
    if {$first eq ""} {
        set first $sizing::idle::first
    }
    if {$steady eq ""} {
        set steady $sizing::idle::steady
    }
    set periods {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend periods [expr {$b - $a}]
    }
    if {[llength $periods] < [lindex $steady 1]} {
        error "[llength $periods] periods, [lindex $steady 1] needed"
    }
    set median [lindex [lsort -real $periods] [expr {[llength $periods] / 2}]]
    foreach period $periods {
        if {$period <= 0 || $period > $spread * $median || $period * $spread < $median} {
            error "irregular period $period against a median of $median"
        }
    }
    set head [mean_period $edges $first]
    set tail [mean_period $edges $steady]
    return [dict create first $head steady $tail \
        error_pct [expr {($head / $tail - 1.0) * 100.0}]]
}

# Time average of a sampled trace between two times, by trapezoids
proc sizing::idle::window_mean {times values from to} {
    if {$to <= $from} {
        error "empty averaging window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "averaging window $from to $to lies outside the trace"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Result of one retrigger run: the idle rail from the log, then edges,
# period error and the rail's mean shift over the first periods against
# the steady ones, from its wave. A rail that still moves in the last
# microsecond before START has not settled from the operating point,
# which at some corners is far from the idle state.
proc sizing::idle::retrigger_result {log wave_text temperature start_us} {
    variable first
    variable steady
    variable drift_mv
    sizing::check_temperatures $log [list $temperature]
    set idle [sizing::value $log vreg_idle_v]
    set drift [expr {($idle - [sizing::value $log vreg_early_v]) * 1e3}]
    if {abs($drift) > $drift_mv} {
        error [format "VREG moved %+.2f mV in the last 1 us before START, more than %g mV:\
            not settled" $drift $drift_mv]
    }
    lassign [wave $wave_text] times values rails
    set edges [edges $times $values $rails [expr {$start_us * 1e-6}]]
    set result [retrigger_error $edges]
    set windows {}
    foreach range [list $first $steady] {
        lassign $range from to
        lappend windows [window_mean $times $rails \
            [lindex $edges [expr {$from - 1}]] [lindex $edges $to]]
    }
    dict set result vreg_idle $idle
    dict set result drift_mv $drift
    dict set result shift_mv [expr {([lindex $windows 0] - [lindex $windows 1]) * 1e3}]
    return $result
}

proc sizing::idle::retrigger {corners variants regulator expected {phases {0.0}}} {
    if {![file readable $regulator]} {
        error "missing regulator netlist $regulator"
    }
    set runs {}
    foreach variant $variants {
        foreach name $corners {
            if {![dict exists $expected $name]} {
                error "no expected period for $name"
            }
            set index 0
            foreach phase $phases {
                lappend runs idle/retrigger/$variant/$name/$index \
                    [retrigger_deck $name $variant $regulator [dict get $expected $name] $phase]
                incr index
            }
        }
    }
    set logs [sizing::run_all $runs]
    set rows {}
    foreach variant $variants {
        foreach name $corners {
            lassign [corner $name] process temperature
            set index 0
            foreach phase $phases {
                set run idle/retrigger/$variant/$name/$index
                set wave_path [file join $sizing::build $run wave.txt]
                set result [retrigger_result [dict get $logs $run] [sizing::read_text $wave_path] \
                    $temperature [start_time [dict get $expected $name] $phase]]
                dict with result {}
                lappend rows [list $variant $name $phase $vreg_idle $drift_mv $shift_mv \
                    [expr {$first * 1e9}] [expr {$steady * 1e9}] $error_pct \
                    [sizing::verdict [expr {abs($error_pct)}] max $sizing::idle::limit_pct]]
                incr index
            }
        }
    }
    return $rows
}

# Row of the largest error in magnitude, each row {variant corner ...
# error_pct verdict}
proc sizing::idle::worst {rows} {
    if {[llength $rows] == 0} {
        error "no retrigger rows"
    }
    set values {}
    set index 0
    foreach row $rows {
        dict set values $index [expr {abs([lindex $row end-1])}]
        incr index
    }
    return [lindex $rows [sizing::extreme max $values]]
}

proc sizing::idle::retrigger_table {rows} {
    variable first
    variable steady
    variable limit_pct
    set text [sizing::table "Retrigger: mean of periods [join $first { to }] against\
periods [join $steady { to }] after START" \
        {load corner phase vreg_idle_V drift_mV shift_mV first_ns steady_ns error_% verdict} \
        {%s %s %.2f %.4f %+.3f %+.2f %.3f %.3f %+.4f %s} $rows]
    set row [worst $rows]
    append text [format "  worst %s %s phase %.2f %+.4f %%, at most %g %%: %s\n" \
        [lindex $row 0] [lindex $row 1] [lindex $row 2] [lindex $row end-1] $limit_pct [lindex $row end]]
    return $text
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# Options of the command line over their defaults
proc sizing::idle::options {arguments defaults} {
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![dict exists $defaults $key]} {
            error "unknown option $option, expected one of -[join [dict keys $defaults] { -}]"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# tclsh sizing/idle.tcl match|retrigger ?-corners list? ?-loads list?
#     ?-regulator netlist? ?-phases {0.0 0.2 0.4 0.6 0.8}?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[info exists env(SIZING_JOBS)]} {
        set sizing::jobs $env(SIZING_JOBS)
    }
    set defaults [dict create corners {ff_m40 tt_27 ss_125 ff_125} loads {replica sink} \
        regulator [file join $sizing::idle::netlists regulator.spice] phases {0.0}]
    set status [catch {sizing::idle::options [lrange $argv 1 end] $defaults} settings]
    if {$status || [lindex $argv 0] ni {match retrigger}} {
        if {$status} {
            puts stderr $settings
        }
        puts stderr "usage: tclsh sizing/idle.tcl match|retrigger ?-corners list?\
?-loads list? ?-regulator netlist? ?-phases list?"
        exit 2
    }
    dict with settings {}

    set rows [sizing::idle::match $corners $sizing::idle::rails]
    puts [sizing::idle::match_table $rows]
    if {[lindex $argv 0] eq "retrigger"} {
        set expected {}
        foreach row $rows {
            dict set expected [lindex $row 0] [lindex $row 2]
        }
        puts [sizing::idle::retrigger_table [sizing::idle::retrigger $corners $loads \
            [file normalize $regulator] $expected $phases]]
    }
}
