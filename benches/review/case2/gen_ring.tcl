#!/usr/bin/env tclsh
# ===========================================================================
# gen_ring.tcl  ideal gated ring and START as PWL
# ===========================================================================
# usage: gen_ring.tcl FIRST_EDGES > file

set vhigh   1.15
set period  20e-9
set edge    100e-12
set gap     200e-9
set second  70

set first [lindex $argv 0]

proc run_edges {start count} {
    global period
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$start + $period/2 + $k*$period}]
    }
    return $times
}

# run windows
set start1 10e-9
set stop1  [expr {$start1 + $first*$period}]
set start2 [expr {$stop1 + $gap}]
set stop2  [expr {$start2 + $second*$period}]

# ring tap, stopped low
set points [list 0 0]
foreach rise [concat [run_edges $start1 $first] [run_edges $start2 $second]] {
    set fall [expr {$rise + $period/2}]
    lappend points $rise 0 [expr {$rise + $edge}] $vhigh
    lappend points $fall $vhigh [expr {$fall + $edge}] 0
}
puts "vring_$first ring_$first 0 pwl ([join $points { }])"

# START at VDD level
set vdd 1.8
set start_points [list 0 0]
foreach {on off} [list $start1 $stop1 $start2 $stop2] {
    lappend start_points $on 0 [expr {$on + $edge}] $vdd
    lappend start_points $off $vdd [expr {$off + $edge}] 0
}
puts "vstart_$first start_$first 0 pwl ([join $start_points { }])"
puts ".param start2_$first=$start2"
