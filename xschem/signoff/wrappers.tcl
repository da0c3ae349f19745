# ===========================================================================
# wrappers.tcl  Schematic wrappers of the sign-off instances
# ===========================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root layout instances.tcl]
source [file join $root xschem apuring twin.tcl]
set kit_symbols [file join $env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr]

# ---------------------------------------------------------------------------
# Reading the cell symbols
# ---------------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Parameter names of a symbol's template, less the instance name
proc symbol_parameters {path} {
    set text [read_text $path]
    if {![regexp {template="([^"]*)"} $text -> template]} {
        return {}
    }
    set names {}
    foreach {-> name} [regexp -all -inline {(\w+)=} $template] {
        if {$name ne "name"} {
            lappend names $name
        }
    }
    return $names
}

# ---------------------------------------------------------------------------
# Writing the wrappers
# ---------------------------------------------------------------------------

proc banner {file description} {
    set rule [string repeat = 75]
    return "v {xschem version=3.4.7 file_version=1.2\n* $rule\n* $file  $description\n* $rule\n}\nG {}\n"
}

proc coordinate {value} {
    return [expr {$value == round($value) ? int($value) : $value}]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One instance of the cell's symbol, each of its pins wired out to a port
proc write_schematic {path symbol values pins ports} {
    set text [banner [file tail $path] "Sign-off wrapper, written by wrappers.tcl"]
    append text "K {}\nV {}\nS {}\nE {}\n"
    set settings [list name=x1]
    foreach {name value} $values {
        lappend settings $name=$value
    }
    append text "C {apuring/$symbol.sym} 0 0 0 0 {[join $settings]}\n"

    set kinds {in ipin out opin inout iopin}
    set index 0
    foreach pin $pins port $ports {
        lassign $pin -> direction x y
        set x [coordinate $x]
        set y [coordinate $y]
        set kind [dict get $kinds $direction]
        incr index

        # pins on the top or bottom edge get a stub first, then all run sideways
        if {$x == 0} {
            set stub [expr {$y < 0 ? $y - 20 : $y + 20}]
            append text "N $x $y $x $stub {lab=$port}\n"
            set y $stub
        }
        set outer [expr {$x > 0 ? $x + 40 : $x - 40}]
        set flip [expr {($outer < $x) != ($kind eq "ipin")}]
        append text "N $x $y $outer $y {lab=$port}\n"
        append text "C {$kind.sym} $outer $y 0 $flip {name=p$index lab=$port}\n"
    }
    write_file $path $text
}

# A box with outputs on the right and the other ports on the left.  It is
# a primitive so that a bench's netlist holds no copy of the cell: signoff
# brings its own, and a deck run alone in ngspice includes build/xschem.
proc write_symbol {path pins ports} {
    set rows [expr {max(1, [llength $ports] - 1)}]
    set bottom [expr {20 * $rows}]
    set text [banner [file tail $path] "Sign-off wrapper, written by wrappers.tcl"]
    append text "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    append text "L 4 -40 -20 40 -20 {}\n"
    append text "L 4 40 -20 40 $bottom {}\n"
    append text "L 4 40 $bottom -40 $bottom {}\n"
    append text "L 4 -40 $bottom -40 -20 {}\n"

    set left 0
    set right 0
    foreach pin $pins port $ports {
        set direction [lindex $pin 1]
        if {$direction eq "out"} {
            set y $right
            incr right 20
            append text "L 4 40 $y 60 $y {}\n"
            append text "B 5 57.5 [expr {$y - 2.5}] 62.5 [expr {$y + 2.5}] {name=$port dir=$direction}\n"
            append text "T {$port} 35 [expr {$y - 7.5}] 0 1 0.15 0.15 {}\n"
        } else {
            set y $left
            incr left 20
            append text "L 4 -60 $y -40 $y {}\n"
            append text "B 5 -62.5 [expr {$y - 2.5}] -57.5 [expr {$y + 2.5}] {name=$port dir=$direction}\n"
            append text "T {$port} -35 [expr {$y - 7.5}] 0 0 0.15 0.15 {}\n"
        }
    }
    append text "T {@symname} -40 [expr {$bottom + 5}] 0 0 0.2 0.2 {}\n"
    append text "T {@name} -40 -40 0 0 0.2 0.2 {}\n"
    write_file $path $text
}

# Instances placed in a row, each pin tied to its net by a label, and the
# ports as pins beside them.  Each instance is {symbol settings nets pins},
# with the nets in the order of the symbol's pins.
proc write_netlist_schematic {path instances ports directions} {
    set text [banner [file tail $path] "Sign-off schematic, written by wrappers.tcl"]
    append text "K {}\nV {}\nS {}\nE {}\n"

    set kinds {in ipin out opin inout iopin}
    set index 0
    set y 0
    foreach port $ports direction $directions {
        incr index
        append text "C {[dict get $kinds $direction].sym} -200 $y 0 0 {name=p$index lab=$port}\n"
        incr y 40
    }

    set x 0
    set label 0
    foreach instance $instances {
        lassign $instance symbol settings nets pins
        append text "C {$symbol} $x 0 0 0 {[join $settings]}\n"
        foreach pin $pins net $nets {
            lassign $pin -> -> px py
            set px [coordinate [expr {$x + $px}]]
            set py [coordinate $py]
            set right [expr {$px >= $x}]
            append text "C {lab_pin.sym} $px $py 0 $right {name=l[incr label] lab=$net}\n"
        }
        incr x 200
    }
    write_file $path $text
}

# ---------------------------------------------------------------------------
# Each sign-off instance
# ---------------------------------------------------------------------------

# Symbol parameters and the layout options that set them.  The lengths
# can't be ln and lp in a schematic, since ngspice reads ln as its
# natural logarithm.
set layout_names {
    wn     wn
    wp     wp
    lnfet  ln
    lpfet  lp
}

# The twin of a stage drawn with these options.  A NAND stage drawn
# with -order y has a schematic of its own, with its nfets in that order.
proc stage_symbol {procedure arguments} {
    if {$procedure ne "nand_stage" || ![dict exists $arguments -order]} {
        return $procedure
    }
    set order [dict get $arguments -order]
    apuring::nand_order wrappers.tcl $order
    return [expr {$order eq "vss" ? "nand_stage" : "nand_stage_$order"}]
}

# A stage symbol's parameters and values from its layout options
proc stage_values {procedure arguments} {
    global root layout_names
    set name [stage_symbol $procedure $arguments]
    set symbol [file join $root xschem apuring $name.sym]
    set values {}
    foreach parameter [symbol_parameters $symbol] {
        set option -[dict get $layout_names $parameter]
        if {![dict exists $arguments $option]} {
            error "wrappers.tcl: no $option for $parameter of $name.sym"
        }
        lappend values $parameter [dict get $arguments $option]
    }
    return $values
}

# The twin of a ring, pair, mirror or array drawn with these options,
# as the one instance of a wrapper with its pins on the ports of the
# same names
proc twin_instance {procedure arguments} {
    global layout_names
    switch -- $procedure {
        ring - isolated_ring {
            set nand [dict get $arguments -nand]
            set order vss
            if {[dict exists $nand -order]} {
                set order [dict get $nand -order]
            }
            set kind ring
            set values [list [dict get $arguments -stages] $order]
            set settings {}
            foreach {prefix option} {nand -nand inv -inverter} {
                set sizes [dict get $arguments $option]
                foreach {parameter name} $layout_names {
                    lappend settings ${prefix}_$parameter=[dict get $sizes -$name]
                }
            }
        }
        matched_pair {
            set kind matched_pair
            set pattern abba
            if {[dict exists $arguments -pattern]} {
                set pattern [dict get $arguments -pattern]
            }
            set values [list [dict get $arguments -device] [dict get $arguments -units] $pattern]
            set settings [list w=[dict get $arguments -w] l=[dict get $arguments -l]]
        }
        mirror {
            set kind mirror
            set values [list [dict get $arguments -device] [dict get $arguments -ratio] \
                [dict get $arguments -units]]
            set settings [list w=[dict get $arguments -w] l=[dict get $arguments -l]]
        }
        moscap_array {
            set kind moscap_array
            set values [list [dict get $arguments -rows] [dict get $arguments -columns]]
            set settings [list w=[dict get $arguments -w] l=[dict get $arguments -l]]
        }
    }
    set twin_arguments [twin::arguments $kind $values]
    set pins [twin::pins $kind]
    set nets [lmap pin $pins {lindex $pin 0}]
    return [list [twin::reference $kind $twin_arguments] [concat name=x1 $settings] $nets $pins]
}

# The kit's transistor with its body on the ring's net
proc guarded_instances {arguments} {
    global kit_symbols
    set type [dict get $arguments -type]
    set model ${type}fet_01v8_lvt
    set pins [twin::symbol_pins [file join $kit_symbols $model.sym]]
    set nets {}
    foreach pin $pins {
        set pin_name [lindex $pin 0]
        lappend nets [expr {$pin_name eq "B" ? [dict get $arguments -port] : $pin_name}]
    }
    set settings [list name=M1 W=[dict get $arguments -w] L=[dict get $arguments -l] \
        nf=1 mult=1 model=$model spiceprefix=X]
    return [list [list sky130_fd_pr/$model.sym $settings $nets $pins]]
}

foreach {cell procedure arguments} $apuring_instances {
    switch -- $procedure {
        ring - matched_pair - mirror - moscap_array - isolated_ring {
            set instance [twin_instance $procedure $arguments]
            set pins [lindex $instance 3]
            set ports [lmap pin $pins {lindex $pin 0}]
            set directions [lmap pin $pins {lindex $pin 1}]
            if {$procedure eq "isolated_ring"} {
                lappend ports SUB
                lappend directions inout
            }
            write_netlist_schematic [file join $here $cell.sch] [list $instance] $ports $directions
        }
        guarded_mos {
            set ports [list D G S [dict get $arguments -port]]
            set directions {inout in inout inout}
            write_netlist_schematic [file join $here $cell.sch] \
                [guarded_instances $arguments] $ports $directions
        }
        default {
            set symbol [stage_symbol $procedure $arguments]
            set pins [twin::symbol_pins [file join $root xschem apuring $symbol.sym]]
            set ports {}
            set directions {}
            foreach pin $pins {
                lappend ports [lindex $pin 0]
                lappend directions [lindex $pin 1]
            }
            set values [stage_values $procedure $arguments]
            write_schematic [file join $here $cell.sch] $symbol $values $pins $ports
        }
    }
    set pins [lmap port $ports direction $directions {list $port $direction}]
    write_symbol [file join $here $cell.sym] $pins $ports
    puts "wrote $cell"
}
