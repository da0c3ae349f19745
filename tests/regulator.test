# ===========================================================================
# regulator.test  Arithmetic, limits and logs of the regulator sizing
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing regulator.tcl]

proc near {value want {tolerance 1e-9}} {
    return [expr {abs($value - $want) <= $tolerance}]
}

set limits $sizing::regulator::limits

# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

# gm 20 uS, gmb 4 uS, gds 1 uS: 25 times, 27.96 dB
test floor-hand "supply rejection of a held-gate device by hand" -body {
    near [sizing::regulator::floor_db 20e-6 4e-6 1e-6] [expr {20 * log10(25.0)}]
} -result 1

test floor-garbled "a device figure that is not a number fails" -body {
    sizing::regulator::floor_db 20e-6 nan? 1e-6
} -returnCodes error -match glob -result "*not a number*"

test floor-zero "a zero gds fails" -body {
    sizing::regulator::floor_db 20e-6 4e-6 0
} -returnCodes error -match glob -result "*non-positive*"

test change-sign "a rail that rises with VDD gives a positive change" -body {
    list [near [sizing::regulator::change_mv 1.1500 1.1546] 4.6 1e-9] \
         [near [sizing::regulator::change_mv 1.1546 1.1500] -4.6 1e-9]
} -result {1 1}

# -1.80 /V: 5.5 mV of rail is -0.99 % of period
test period-hand "period change from a rail change" -body {
    near [sizing::regulator::period_pct 5.5] -0.99 1e-12
} -result 1

test slew-hand "1.55 pF slewed by 1.3 V at 0.8 uA" -body {
    near [sizing::regulator::slew_us 1.55 1.3 0.8] [expr {1.55 * 1.3 / 0.8}]
} -result 1

test slew-none "no tail current fails" -body {
    sizing::regulator::slew_us 1.55 1.3 0
} -returnCodes error -match glob -result "*no current*"

test moscap-hand "120 units are 15 pF on 2778 um2" -body {
    lassign [sizing::regulator::moscap 120] capacitance area
    list [near $capacitance 15.0] [near $area [expr {15000.0 / 5.4}] 1e-6]
} -result {1 1}

test moscap-garbled "a unit count that is not an integer fails" -body {
    sizing::regulator::moscap 12.5
} -returnCodes error -match glob -result "*positive integer*"

test array-units "COUT of 8 rows by 15 columns is 120 units, 15 pF" -body {
    set units [sizing::regulator::array_units {regulator_cout_rows 8 regulator_cout_columns 15} cout]
    list $units [near [lindex [sizing::regulator::moscap $units] 0] 15.0]
} -result {120 1}

test array-least "one row of one column is one unit" -body {
    sizing::regulator::array_units {regulator_comp_rows 1 regulator_comp_columns 1} comp
} -result 1

test array-zero "an array of no rows fails" -body {
    sizing::regulator::array_units {regulator_comp_rows 0 regulator_comp_columns 4} comp
} -returnCodes error -match glob -result "*regulator_comp_rows must be a positive integer*"

test array-garbled "columns that are not a whole number fail" -body {
    sizing::regulator::array_units {regulator_comp_rows 3 regulator_comp_columns 4.5} comp
} -returnCodes error -match glob -result "*regulator_comp_columns must be a positive integer*"

test array-missing "an array without its columns fails" -body {
    sizing::regulator::array_units {regulator_cout_rows 8 regulator_cout_units 120} cout
} -returnCodes error -match glob -result "*no size regulator_cout_columns*"

test corner-split "corner names both ways" -body {
    list [sizing::regulator::split_corner ss_m40] [sizing::regulator::split_corner ff_125] \
        [sizing::regulator::corner fs -40]
} -result {{ss -40} {ff 125} fs_m40}

test corner-bad "a corner of a process that does not exist fails" -body {
    sizing::regulator::split_corner nokit_m40
} -returnCodes error -match glob -result "*bad corner name*"

# ---------------------------------------------------------------------------
# Limits, just past each
# ---------------------------------------------------------------------------

foreach {name value key sense verdict} {
    psrr-at        26.0     psrr_db      min 1
    psrr-past      25.999   psrr_db      min 0
    line-at        6.4      line_mv      max 1
    line-past      6.401    line_mv      max 0
    margin-at      45.0     margin_deg   min 1
    margin-past    44.99    margin_deg   min 0
    settle-at      5.0      settle_us    max 1
    settle-past    5.001    settle_us    max 0
    ota-at         3.0      ota_ua       max 1
    ota-past       3.001    ota_ua       max 0
    stack-at       0.3      stack_v      min 1
    stack-past     0.2999   stack_v      min 0
    gap-at         0.15     output_gap_v min 1
    gap-past       0.1499   output_gap_v min 0
    cross-at       2.0      cross_db     max 1
    cross-past     2.001    cross_db     max 0
} {
    test limit-$name "$key against $value" -body {
        sizing::regulator::pass $value [dict get $limits $key] $sense
    } -result $verdict
}

test limit-headroom "a zero VDS - VDSAT margin fails, a positive one passes" -body {
    list [sizing::regulator::pass 0.0 0 above] [sizing::regulator::pass 1e-4 0 above]
} -result {0 1}

test point-window "a VREF outside the window is a wrong operating point" -body {
    sizing::regulator::check_point 0.0001 0.0001 "made up"
} -returnCodes error -match glob -result "*VREF 0.0001 V is outside*"

test point-tracking "a VREG just past 50 mV from VREF is a wrong operating point" -body {
    sizing::regulator::check_point 1.15 1.2001 "made up"
} -returnCodes error -match glob -result "*more than 0.05 V from VREF*"

test point-good "a VREG that tracks VREF passes" -body {
    sizing::regulator::check_point 1.15 1.1999 "made up"
} -result {}

# ---------------------------------------------------------------------------
# Worst picks, in both orders
# ---------------------------------------------------------------------------

test line-worst-orders "the largest total change, either sign, in both orders" -body {
    list [sizing::regulator::worst_line {tt_m40 {3.0 0.5 3.5} ss_m40 {-4.0 -0.2 -4.2}}] \
         [sizing::regulator::worst_line {ss_m40 {-4.0 -0.2 -4.2} tt_m40 {3.0 0.5 3.5}}]
} -result {{ss_m40 4.2} {ss_m40 4.2}}

test loop-least-orders "the least phase margin in both orders" -body {
    list [lindex [sizing::regulator::least_margin {{tt_m40 bleed} {margin_deg 70.5}
            {ss_m40 heavy} {margin_deg 58.5}}] 0] \
         [lindex [sizing::regulator::least_margin {{ss_m40 heavy} {margin_deg 58.5}
            {tt_m40 bleed} {margin_deg 70.5}}] 0]
} -result {{ss_m40 heavy} {ss_m40 heavy}}

test floor-least-orders "the least cascoded floor in both orders, not the follower's" -body {
    list [sizing::regulator::least_floor {{tt_m40 1.8} {14.0 38.5} {ff_125 1.62} {15.0 33.8}}] \
         [sizing::regulator::least_floor {{ff_125 1.62} {15.0 33.8} {tt_m40 1.8} {14.0 38.5}}]
} -result {{{ff_125 1.62} 33.8} {{ff_125 1.62} 33.8}}

test headroom-least-orders "the least device margin in both orders" -body {
    list [sizing::extreme min {M11 0.0507 M17 0.0685}] [sizing::extreme min {M17 0.0685 M11 0.0507}]
} -result {M11 M11}

# ---------------------------------------------------------------------------
# Tail choice
# ---------------------------------------------------------------------------

proc tail_row {fingers settle hot} {
    dict create fingers $fingers settle_us $settle cold_ua 0.5 hot_ua $hot
}

test tail-orders "the tail that settles first, rows in both orders" -body {
    set rows [list [tail_row 16 4.1 0.8] [tail_row 24 3.6 1.2] [tail_row 32 3.7 1.5]]
    list [sizing::regulator::pick_tail $rows 3.0 5.0] [sizing::regulator::pick_tail [lreverse $rows] 3.0 5.0]
} -result {24 24}

test tail-budget "a tail just past the OTA budget is dropped, one on it is kept" -body {
    list [sizing::regulator::pick_tail [list [tail_row 60 1.0 3.001] [tail_row 24 3.6 1.2]] 3.0 5.0] \
         [sizing::regulator::pick_tail [list [tail_row 60 1.0 3.0] [tail_row 24 3.6 1.2]] 3.0 5.0]
} -result {24 60}

test tail-settle "a start-up just past 5 us is dropped" -body {
    sizing::regulator::pick_tail [list [tail_row 16 5.001 0.8] [tail_row 24 5.0 1.2]] 3.0 5.0
} -result 24

test tail-no-start "a candidate that never settled is never chosen" -body {
    sizing::regulator::pick_tail [list [tail_row 60 "" 1.0] [tail_row 24 3.6 1.2]] 3.0 5.0
} -result 24

test tail-none "no candidate that fits fails" -body {
    sizing::regulator::pick_tail [list [tail_row 60 "" 1.0] [tail_row 64 4.0 3.1]] 3.0 5.0
} -returnCodes error -match glob -result "*no tail candidate*"

test tail-fours "a finger count that the cascode cannot match fails before any run" -body {
    sizing::regulator::choose_tail {} {18}
} -returnCodes error -match glob -result "*come in fours*"

# ---------------------------------------------------------------------------
# Logs and netlists
# ---------------------------------------------------------------------------

proc op_log {args} {
    set names {vref_op 1.15 vreg_op 1.152 gate_op 1.11 cg_op 1.16 mid_op 1.29 tail_op 0.5
        fold_op 1.27 follower_gm 6e-5 follower_gmbs 1.2e-5 follower_gds 1.2e-5 follower_id 3.32e-6
        cascode_gm 1.1e-4 cascode_gmbs 2e-5 cascode_gds 2e-6 cascode_id 3.32e-6
        tail_id 9e-7 bias_id 5e-8 source_id 5e-8 sink_id 5e-8 core_id 1.5e-7 supply_ua 5.0
        t1_v 1.8 t2_v 1.8 vdd_v 1.8}
    foreach {device model role} $sizing::regulator::sources {
        lappend names margin_[string tolower $device] 0.1
    }
    set names [dict merge $names $args]
    set log "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    dict for {name value} $names {
        append log "$name = $value\n"
    }
    return $log
}

test op-figures "floors from a made-up log by hand" -body {
    set figures [sizing::regulator::op_figures [op_log] 27 "made up"]
    list [near [dict get $figures floor_follower_db] [expr {20 * log10(84e-6 / 12e-6)}] 1e-9] \
         [near [dict get $figures floor_db] [expr {20 * log10(84e-6 / 12e-6 * 132e-6 / 2e-6)}] 1e-9]
} -result {1 1}

test op-empty "an empty log fails" -body {
    sizing::regulator::op_figures "" 27 "made up"
} -returnCodes error -match glob -result "*asked for 1 temperatures*"

test op-garbled "a garbled value fails" -body {
    sizing::regulator::op_figures [op_log follower_gds 1.2e-5uS] 27 "made up"
} -returnCodes error -match glob -result "*garbled line*"

test op-missing "a log without a margin fails" -body {
    sizing::regulator::op_figures [string map {margin_m17 other} [op_log]] 27 "made up"
} -returnCodes error -match glob -result "*no value of margin_m17*"

test op-error "a log with an error line fails" -body {
    sizing::regulator::op_figures "[op_log]Error: no such vector gm\n" 27 "made up"
} -returnCodes error -match glob -result "*ngspice failed*"

test op-temperature "a log run at 27 C where 125 C was asked fails" -body {
    sizing::regulator::op_figures [op_log] 125 "made up"
} -returnCodes error -match glob -result "*where 125 C was asked*"

test op-core-zero "a core current just under 0.05 uA is the zero-current state" -body {
    sizing::regulator::op_figures [op_log core_id 4.9e-8] 27 "made up"
} -returnCodes error -match glob -result "*core_id is 4.9e-08 A, under 5e-08 A*"

test op-core-least "a core current just over 0.05 uA passes" -body {
    dict get [sizing::regulator::op_figures [op_log core_id 5.1e-8] 27 "made up"] core_id
} -result 5.1e-8

test op-tail-zero "a tail just under 0.1 uA fails" -body {
    sizing::regulator::op_figures [op_log tail_id 9.9e-8] 27 "made up"
} -returnCodes error -match glob -result "*tail_id is 9.9e-08 A*"

test op-follower-zero "a follower just under 0.1 uA fails" -body {
    sizing::regulator::op_figures [op_log follower_id 9.9e-8 supply_ua 5.0] 27 "made up"
} -returnCodes error -match glob -result "*follower_id is 9.9e-08 A*"

test op-core-missing "a log without the core current fails" -body {
    sizing::regulator::op_figures [string map {core_id other} [op_log]] 27 "made up"
} -returnCodes error -match glob -result "*no value of core_id*"

test op-not-dc "a supply current below the follower's is not a DC solution" -body {
    sizing::regulator::op_figures [op_log supply_ua 3.31] 27 "made up"
} -returnCodes error -match glob -result "*not a DC solution*"

test loop-log "phase margin, crossover and gain from a made-up log" -body {
    set log "Doing analysis at TEMP = 125.000000\nDoing analysis at TEMP = 125.000000\n"
    append log "vref_op = 0.9933\nvreg_op = 0.999\ncrossover = 3.5e5\ngain_db = 33.7\nmargin_deg = 59.4\n"
    append log "core_id = 1.8e-7\ntail_id = 1.05e-6\nfollower_id = 3.3e-6\n"
    append log "t1_v = 1.8\nt2_v = 1.8\nvdd_v = 1.8\n"
    sizing::regulator::loop_figures $log 125 "made up"
} -result {margin_deg 59.4 crossover_hz 350000.0 gain_db 33.7}

test loop-zero-current "a loop run whose core is in its zero-current state is refused" -body {
    set log "Doing analysis at TEMP = 125.000000\nDoing analysis at TEMP = 125.000000\n"
    append log "vref_op = 0.9933\nvreg_op = 0.999\ncrossover = 3.5e5\ngain_db = 33.7\nmargin_deg = 59.4\n"
    append log "core_id = 1e-12\ntail_id = 1.05e-6\nfollower_id = 3.3e-6\n"
    sizing::regulator::loop_figures $log 125 "made up"
} -returnCodes error -match glob -result {made up: core_id is 1e-12 A*}

test loop-failed "a loop log whose crossover measure failed is refused" -body {
    set log "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 27.000000\n"
    append log "vref_op = 1.15\nvreg_op = 1.15\nError: measure  crossover  when(WHEN) : out of interval\n"
    append log "gain_db = 33.7\nmargin_deg = 59.4\ncore_id = 1.8e-7\ntail_id = 1.05e-6\nfollower_id = 3.3e-6\n"
    sizing::regulator::loop_figures $log 27 "made up"
} -returnCodes error -match glob -result "*ngspice failed*"

test nodesets-log "nodesets from a seed log, model nodes left out" -body {
    sizing::regulator::nodesets "vref = 1.15\nvreg = 1.152\nx2.gate = 1.11\nm.x2.xm1.m#body = 0.2\nvdd#branch = -5e-06\n"
} -result ".nodeset v(vref)=1.15\n.nodeset v(vreg)=1.152\n.nodeset v(x2.gate)=1.11\n"

test nodesets-empty "an empty seed log fails" -body {
    sizing::regulator::nodesets ""
} -returnCodes error -match glob -result "*no voltage of vref*"

# ---------------------------------------------------------------------------
# Twins in the netlist
# ---------------------------------------------------------------------------

# A twin's subcircuit as xschem types it out: dummy, fingers, dummy
proc twin_cell {name ports model fingers} {
    set lines [list ".subckt $name $ports  w=2 l=1"]
    set all [concat [list {S S S B}] $fingers [list {S S S B}]]
    set index 0
    foreach nets $all {
        lappend lines "XM[incr index] $nets sky130_fd_pr__$model L=l W=w nf=1 ad='0.14 * w' as='0.14 * w'\
pd='w + 0.28'\n+ ps='w + 0.28' sa=0 sb=0 sd=0 mult=1 m=1"
    }
    lappend lines .ends
    return [join $lines \n]
}

proc moscap_cell {rows columns} {
    set lines [list ".subckt moscap_array_tcl_${rows}_$columns TOP BOT  w=6 l=2.5"]
    for {set index 1} {$index <= $rows * $columns} {incr index} {
        lappend lines "XM$index BOT TOP BOT BOT sky130_fd_pr__nfet_01v8 L=l W=w nf=1 ad=0 as=0 mult=1 m=1"
    }
    lappend lines .ends
    return [join $lines \n]
}

# A made-up regulator with the twins of the sizing's netlist: pair and
# load of one unit each, arrays of one row unless asked, and the VREF
# filter of R3 and an array of two rows by two
proc twin_netlist {args} {
    set options [dict merge {pair {{DA GA S B} {DA GA S B} {DB GB S B} {DB GB S B}}
        load {{IN IN S B} {IN IN S B} {OUT IN S B} {OUT IN S B}} comp {1 2} cout {1 3}
        filter {2 2}} $args]
    dict with options {}
    set comp_cell moscap_array_tcl_[join $comp _]
    set cout_cell moscap_array_tcl_[join $cout _]
    set filter_cell moscap_array_tcl_[join $filter _]
    set lines [list ".subckt regulator VDD VSS EN VREF NBIAS NCASC VREG" \
        "xload fold gate VDD VDD mirror_tcl_pfet_01v8_lvt_1_1 w=2 l=4" \
        "xpair fold gate vfilt VREG tail VSS matched_pair_tcl_nfet_01v8_1_abab w=2 l=1" \
        "xcomp comp VSS $comp_cell w=6 l=2.5" "xcout VREG VSS $cout_cell w=6 l=2.5" \
        "XR3 vfilt VREF VSS sky130_fd_pr__res_xhigh_po_0p35 L=135 mult=1 m=1" \
        "xfilt cf VSS $filter_cell w=6 l=2.5" \
        "XR4 ra tm1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=280 mult=1 m=1" \
        "XR5 rb tm2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=200 mult=1 m=1" \
        "XR6 bypass gate VSS sky130_fd_pr__res_xhigh_po_0p35 L=13.5 mult=1 m=1" \
        "xtm1 tm1 VSS moscap_array_tcl_2_5 w=6 l=2.5" "xtm2 tm2 VSS moscap_array_tcl_2_3 w=6 l=2.5" \
        "xboost boost VSS moscap_array_tcl_1_1 w=6 l=2.5" \
        "XM6 tail_mid NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=12 nf=24 ad='0.29'\n+ mult=1 m=1" \
        "XM16 VDD cg mid VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad='0.29'\n+ mult=1 m=1" \
        "XM17 mid gate VREG VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 nf=1 ad='0.29'\n+ mult=1 m=1" \
        "XR1 dtop cg VSS sky130_fd_pr__res_xhigh_po_0p35 L=70 mult=1 m=1" \
        "XR2 comp gate VSS sky130_fd_pr__res_xhigh_po_0p35 L=55 mult=1 m=1" .ends ""]
    lappend lines [twin_cell mirror_tcl_pfet_01v8_lvt_1_1 "IN OUT S B" pfet_01v8_lvt $load] \
        [twin_cell matched_pair_tcl_nfet_01v8_1_abab "DA DB GA GB S B" nfet_01v8 $pair] \
        [moscap_cell {*}$comp] [moscap_cell {*}$cout]
    if {$filter ne $comp && $filter ne $cout} {
        lappend lines [moscap_cell {*}$filter]
    }
    return "[join $lines \n]\n"
}

proc write_netlist {name text} {
    global root
    set path [file join $root build tests regulator $name.spice]
    sizing::write_text $path $text
    return $path
}

set twin_sizes {regulator_comp_rows 1 regulator_comp_columns 2 regulator_cout_rows 1
    regulator_cout_columns 3 regulator_tail_fingers 24 regulator_shift_length 70 regulator_zero_length 55
    regulator_filter_length 135 regulator_filter_rows 2 regulator_filter_columns 2
    regulator_pair_length 1}

test handle-finger "M7 to M10 are read on a finger of the pair or the load" -body {
    list [sizing::regulator::handle M7 nfet_01v8] [sizing::regulator::handle M8 nfet_01v8] \
        [sizing::regulator::handle M9 pfet_01v8_lvt] [sizing::regulator::handle M10 pfet_01v8_lvt]
} -result {@m.x2.xpair.xm2.msky130_fd_pr__nfet_01v8 @m.x2.xpair.xm4.msky130_fd_pr__nfet_01v8\
@m.x2.xload.xm2.msky130_fd_pr__pfet_01v8_lvt @m.x2.xload.xm4.msky130_fd_pr__pfet_01v8_lvt}

test handle-device "a device outside the twins keeps its own handle" -body {
    sizing::regulator::handle M17 nfet_03v3_nvt
} -result {@m.x2.xm17.msky130_fd_pr__nfet_03v3_nvt}

test fingers-good "each label's finger sits on the nets of its device" -body {
    sizing::regulator::check_fingers [write_netlist fingers [twin_netlist]]
} -result {}

test fingers-swapped "a load whose XM4 is an input finger fails" -body {
    sizing::regulator::check_fingers [write_netlist swapped [twin_netlist \
        load {{IN IN S B} {OUT IN S B} {IN IN S B} {OUT IN S B}}]]
} -returnCodes error -match glob -result "M10 is xload XM4, whose drain, gate and source are on fold, fold, VDD*"

test fingers-missing "a netlist without the pair fails" -body {
    sizing::regulator::check_fingers [write_netlist no_pair [string map \
        {"xpair " "* xpair "} [twin_netlist]]]
} -returnCodes error -match glob -result "no instance xpair in subcircuit regulator"

test fingers-garbled "a statement the parser does not expect fails" -body {
    sizing::regulator::check_fingers [write_netlist garbled [string map \
        {"xpair " "R9 fold tail 1k\nxpair "} [twin_netlist]]]
} -returnCodes error -match glob -result {netlist: unexpected line "R9 fold tail 1k"}

test sizes-filter-length "a netlist whose R3 is not the filter length fails" -body {
    sizing::regulator::check_sizes [write_netlist filter_length [twin_netlist]] \
        [dict replace $twin_sizes regulator_filter_length 135.5]
} -returnCodes error -match glob -result "netlist does not carry regulator_filter_length = 135.5"

test sizes-pair-length "a netlist whose pair is not at the pair length fails" -body {
    sizing::regulator::check_sizes [write_netlist pair_length [twin_netlist]] \
        [dict replace $twin_sizes regulator_pair_length 4]
} -returnCodes error -match glob -result "netlist does not carry regulator_pair_length = 4"

test sizes-filter-array "a filter array of one column too few fails" -body {
    sizing::regulator::check_sizes [write_netlist filter_short [twin_netlist filter {2 1}]] $twin_sizes
} -returnCodes error -match glob -result "*does not carry regulator_filter_rows and regulator_filter_columns*"

test offset-netlist "an offset source goes in series with the pair's GA, nothing else changes" -body {
    set path [write_netlist offset_in [twin_netlist]]
    set text [sizing::read_text [sizing::regulator::offset_netlist $path regulator_plus.spice 0.0075]]
    set before [split [string map {"\n+" " "} [sizing::read_text $path]] \n]
    set after [split $text \n]
    set index [lsearch -exact $after "Vos vos_in vfilt dc 0.0075"]
    set after [lreplace $after $index $index]
    set changed {}
    foreach a $before b $after {
        if {$a ne $b} {
            lappend changed $b
        }
    }
    list [expr {$index >= 0}] $changed
} -result {1 {{xpair fold gate vos_in VREG tail VSS matched_pair_tcl_nfet_01v8_1_abab w=2 l=1}}}

test offset-netlist-sign "a negative offset is written with its sign" -body {
    set path [write_netlist offset_minus [twin_netlist]]
    regexp -line {^Vos vos_in vfilt dc -0.0075$} \
        [sizing::read_text [sizing::regulator::offset_netlist $path regulator_minus.spice -0.0075]]
} -result 1

test offset-netlist-none "a pair whose GA is not on the filter node fails" -body {
    sizing::regulator::offset_netlist [write_netlist offset_none [string map \
        {"xpair fold gate vfilt" "xpair fold gate VREF"} [twin_netlist]]] regulator_plus.spice 0.0075
} -returnCodes error -match glob -result "no VREF input, a matched pair's GA on vfilt, in *"

test timer-end "the timer's outputs at 90 % of VDD are the end state, under it not" -body {
    list [catch {sizing::regulator::check_timer {t1_v 1.62 t2_v 1.62 vdd_v 1.8} "made up"}] \
        [catch {sizing::regulator::check_timer {t1_v 1.619 t2_v 1.8 vdd_v 1.8} "made up"}] \
        [catch {sizing::regulator::check_timer {t1_v 1.8 t2_v 1.619 vdd_v 1.8} "made up"}]
} -result {0 1 1}

test timer-figures "the timer's outputs and VDD are read from a log; a missing one fails" -body {
    list [sizing::regulator::timer_figures "t1_v = 1.79\nt2_v = 1.78\nvdd_v = 1.8\n"] \
        [catch {sizing::regulator::timer_figures "t1_v = 1.79\nvdd_v = 1.8\n"}]
} -result {{t1_v 1.79 t2_v 1.78 vdd_v 1.8} 1}

test timer-missing "an operating point without VDD fails" -body {
    sizing::regulator::check_timer {t1_v 1.8 t2_v 1.8} "made up"
} -returnCodes error -result {made up: no vdd_v}

test op-timer "an operating point log whose timer has not ended fails" -body {
    sizing::regulator::op_figures [op_log t2_v 0.2] 27 "made up"
} -returnCodes error -match glob -result {made up: the start-up timer's t2 is 0.200 V*}

test sizes-arrays "rows and columns reach both arrays" -body {
    sizing::regulator::check_sizes [write_netlist sizes [twin_netlist]] $twin_sizes
} -result {}

test sizes-array-name "an array netlisted with one column too few fails" -body {
    sizing::regulator::check_sizes [write_netlist short [twin_netlist cout {1 2}]] $twin_sizes
} -returnCodes error -match glob -result "*does not carry regulator_cout_rows and regulator_cout_columns*"

test sizes-array-gates "an array whose subcircuit lacks a gate fails" -body {
    set text [twin_netlist]
    regsub {\nXM3 BOT TOP [^\n]*} $text {} text
    sizing::regulator::check_sizes [write_netlist gates $text] $twin_sizes
} -returnCodes error -match glob -result "moscap_array_tcl_1_3 has 2 gates, not 3"

# Pair 6 fingers of 2 by 1, load 6 of 2 by 4, M6 12 by 1, M16 10 by
# 0.5 and M17 4 by 0.5
test area-twins "gate area counts every finger, dummies too, and no array" -body {
    set area [sizing::regulator::area [dict create regulator [write_netlist area [twin_netlist]]] $twin_sizes]
    list [dict get $area gates xpair] [dict get $area gates xload] [dict get $area gates xcout] \
        [near [dict get $area devices_um2] [expr {12.0 + 48.0 + 12.0 + 5.0 + 2.0}]] \
        [near [dict get $area cout_pf] 0.375] [near [dict get $area comp_um2] [expr {250.0 / 5.4}] 1e-9]
} -result {12.0 48.0 45.0 1 1 1}

test area-startup "the start-up mode's resistors and arrays have a line of their own" -body {
    set area [sizing::regulator::area [dict create regulator [write_netlist area [twin_netlist]]] $twin_sizes]
    set lines [sizing::regulator::area_lines $area]
    set resistors [expr {[sizing::reference::area 280] + [sizing::reference::area 200] \
        + [sizing::reference::area 13.5]}]
    list [dict get $area resistors R4 length] [dict get $area resistors R6 length] \
        [near [dict get $area startup_pf] [expr {17 * 0.125}]] \
        [near [dict get $area startup_um2] [expr {17 * 125.0 / 5.4}] 1e-9] \
        [near [dict get $lines "start-up mode's R4 to R6 and timer and boost arrays" value] \
            [expr {$resistors + 17 * 125.0 / 5.4}] 1e-9]
} -result {280 13.5 1 1 1}

test area-startup-missing "a regulator without its R2 bypass fails" -body {
    sizing::regulator::area [dict create regulator [write_netlist area_nor6 [string map \
        {"XR6 bypass gate" "XR9 bypass gate"} [twin_netlist]]]] $twin_sizes
} -returnCodes error -match glob -result {no start-up resistor XR6 in *}

test area-filter "the filter's array and R3 have lines of their own" -body {
    set area [sizing::regulator::area [dict create regulator [write_netlist area [twin_netlist]]] $twin_sizes]
    list [near [dict get $area filter_pf] 0.5] [near [dict get $area filter_um2] [expr {500.0 / 5.4}] 1e-9] \
        [dict get $area resistors R3 length] \
        [near [dict get $area resistors R3 area] [sizing::reference::area 135] 1e-9]
} -result {1 1 135 1}

proc area_of {comp filter r1 r2 r3} {
    return [dict create comp_um2 $comp filter_um2 $filter startup_um2 10.0 resistors [dict create \
        R1 [dict create area $r1] R2 [dict create area $r2] R3 [dict create area $r3] \
        R4 [dict create area 1.0] R5 [dict create area 1.0] R6 [dict create area 1.0]]]
}

test area-lines-past "capacitors just past 700 um2 and resistors just past 500 um2 miss" -body {
    set lines [sizing::regulator::area_lines [area_of 300.0 400.1 100.0 100.0 300.1]]
    list [dict get $lines "compensation and filter capacitors" pass] [dict get $lines "resistors R1 to R3" pass]
} -result {0 0}

test area-lines-on "both lines on their budgets pass" -body {
    set lines [sizing::regulator::area_lines [area_of 300.0 400.0 100.0 100.0 300.0]]
    list [dict get $lines "compensation and filter capacitors" pass] [dict get $lines "resistors R1 to R3" pass] \
        [dict get $lines "resistors R1 to R3" value]
} -result {1 1 500.0}

test area-lines-missing "an area without R3 fails" -body {
    sizing::regulator::area_lines [dict create comp_um2 1 filter_um2 1 resistors [dict create \
        R1 [dict create area 1] R2 [dict create area 1]]]
} -returnCodes error -result {no resistor R3 in the area}

test area-none "a netlist without a regulator fails" -body {
    sizing::regulator::area [dict create regulator [write_netlist empty ".subckt other A B\n.ends\n"]] \
        $twin_sizes
} -returnCodes error -match glob -result "no regulator subcircuit in *"

test loop-netlist "the pair's GB moves from VREG to SENSE, nothing else" -body {
    set text [sizing::read_text [sizing::regulator::loop_netlist [write_netlist made_up [twin_netlist]]]]
    list [regexp {NCASC VREG SENSE\n} $text] \
         [regexp {\nxpair fold gate vfilt SENSE tail VSS matched_pair_tcl_nfet_01v8_1_abab } $text] \
         [regexp {\nXM17 mid gate VREG } $text] [regexp {\nxcout VREG VSS } $text] \
         [regexp {\nXM4 DB GB S B } $text] [regexp -all {SENSE} $text]
} -result {1 1 1 1 1 2}

test loop-netlist-ga "a pair with VREG on GA, not GB, fails" -body {
    set text [string map {"xpair fold gate vfilt VREG" "xpair fold gate VREG vfilt"} [twin_netlist]]
    sizing::regulator::loop_netlist [write_netlist swapped_inputs $text]
} -returnCodes error -match glob -result "*no feedback input*"

test loop-netlist-typed "a typed-out XM8 on VREG is not the feedback input" -body {
    sizing::regulator::loop_netlist [write_netlist typed ".subckt regulator VDD VSS EN VREF NBIAS NCASC\
VREG\nXM8 gate VREG tail VSS sky130_fd_pr__nfet_01v8 L=1 W=4\n.ends\n"]
} -returnCodes error -match glob -result "*no feedback input*"

test loop-netlist-none "a netlist without the feedback input fails" -body {
    sizing::regulator::loop_netlist [write_netlist none \
        ".subckt regulator VDD VSS EN VREF NBIAS NCASC VREG\n.ends\n"]
} -returnCodes error -match glob -result "*no feedback input*"

test floor-ac-arrays "the follower and cascode come from the regulator, not from an array" -body {
    set path [write_netlist floor [twin_netlist cout {2 9}]]
    set deck [sizing::regulator::floor_ac_deck [dict create regulator $path] tt 27 1.8 3e-6 1.1 1.15]
    list [regexp -all -line {^XM1[67] } $deck] [regexp -line {^XM16 VDD cg mid VSS .* m=1$} $deck] \
        [regexp -line {^XM17 mid gate VREG VSS .* m=1$} $deck]
} -result {2 1 1}

# ---------------------------------------------------------------------------
# Floor against a second simulation
# ---------------------------------------------------------------------------

testConstraint tools [expr {[auto_execok ngspice] ne "" && [auto_execok xschem] ne ""
    && [info exists env(PDK_ROOT)]}]

# The committed regulator at tt, 27 C and VDD 1.8 V: the floor from the
# operating point's device figures against an .ac of the follower and
# cascode alone, gates held at their operating point, at 10 MHz
test floor-ac "operating-point floor within 2 dB of the .ac at 10 MHz" -constraints tools -body {
    set sizing::build [file join $root build tests sizing]
    set sizing::jobs 2
    set sizes [sizing::regulator::committed_sizes]
    set paths [sizing::regulator::netlists floor $sizes]
    set load [expr {[dict get $sizing::regulator::loads ring] + [dict get $sizing::regulator::loads bleed]}]
    set seed [sizing::run regulator_test/seed [sizing::regulator::seed_deck $paths tt 27 1.8 $load]]
    set log [sizing::run regulator_test/op [sizing::regulator::op_deck $paths tt 27 1.8 $load \
        [sizing::regulator::nodesets $seed]]]
    set figures [sizing::regulator::op_figures $log 27 "floor tt"]
    set log [sizing::run regulator_test/ac [sizing::regulator::floor_ac_deck $paths tt 27 1.8 $load \
        [dict get $figures gate_op] [dict get $figures cg_op]]]
    set alone [sizing::value $log vreg_alone]
    if {abs($alone - [dict get $figures vreg_op]) > 1e-3} {
        error "follower alone sits at $alone V, not at the operating point's [dict get $figures vreg_op] V"
    }
    set rejection [sizing::value $log rejection_db]
    set floor [dict get $figures floor_db]
    puts "floor [format %.2f $floor] dB from the operating point, [format %.2f $rejection] dB by .ac at 10 MHz"
    sizing::regulator::pass [expr {abs($floor - $rejection)}] [dict get $limits cross_db] max
} -result 1

cleanupTests
