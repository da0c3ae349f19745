# ===========================================================================
# spice.tcl  ngspice runs, log parsing and arithmetic for sizing
# ===========================================================================

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build sizing]
    variable jobs 4
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
}

proc sizing::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Times and columns of a wrdata file of count vectors, each written as a
# time and a value
proc sizing::read_waves {path count} {
    set times {}
    set columns [lrepeat $count {}]
    foreach line [split [sizing::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 * $count} {
            error "garbled line \"$line\" in $path: [llength $line] numbers, not [expr {2 * $count}]"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "garbled line \"$line\" in $path"
            }
        }
        lappend times [lindex $line 0]
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i [concat [lindex $columns $i] [list [lindex $line [expr {2 * $i + 1}]]]]
        }
    }
    if {[llength $times] < 2} {
        error "no trace in $path"
    }
    return [list $times $columns]
}

proc sizing::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc sizing::kit {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "missing kit models: $library"
    }
    return $library
}

# Model line of one process corner
proc sizing::models {process} {
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner \"$process\""
    }
    return ".lib [kit] $process"
}

# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

# A log that ngspice marks as failed is refused whole, before any value
# is read from it.
proc sizing::log_errors {log} {
    set patterns {
        {^\s*error\y}
        {could not find a valid modelname}
        {no such vector}
        {measure .* failed}
        {singular matrix}
        {timestep too small}
        {simulation\(s\) aborted}
        {^\s*fatal\y}
    }
    set found {}
    foreach line [split $log \n] {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Values printed as "name = number", in log order, for each name asked.
# A missing name, a line of the name that is not a bare number, or an
# error line fails.
proc sizing::values {log names} {
    variable number
    set errors [log_errors $log]
    if {[llength $errors] > 0} {
        error "ngspice failed: [lindex $errors 0]"
    }
    set result {}
    foreach name $names {
        set list {}
        foreach line [split $log \n] {
            if {![regexp "^\\s*$name\\s*=" $line]} {
                continue
            }
            if {![regexp "^\\s*$name\\s*=\\s*($number)\\s*$" $line -> value]} {
                error "garbled line \"[string trim $line]\""
            }
            lappend list [expr {double($value)}]
        }
        if {[llength $list] == 0} {
            error "no value of $name in the log"
        }
        dict set result $name $list
    }
    return $result
}

# The one value of a name
proc sizing::value {log name} {
    set list [dict get [values $log [list $name]] $name]
    if {[llength $list] != 1} {
        error "expected one value of $name, found [llength $list]"
    }
    return [lindex $list 0]
}

# Temperatures that ngspice reports for each analysis, in order
proc sizing::temperatures {log} {
    variable number
    set list {}
    foreach line [split $log \n] {
        if {[regexp "Doing analysis at TEMP = ($number)" $line -> value]} {
            lappend list [expr {double($value)}]
        }
    }
    return $list
}

# The analyses must have run at exactly the temperatures asked, in order,
# because reset after option temp returns ngspice to 27 C.
proc sizing::check_temperatures {log asked} {
    set ran [temperatures $log]
    if {[llength $ran] != [llength $asked]} {
        error "asked for [llength $asked] temperatures, the log has [llength $ran] analyses ([join $ran {, }])"
    }
    foreach want $asked got $ran {
        if {abs($want - $got) > 1e-6} {
            error "analysis at $got C where $want C was asked"
        }
    }
    return $ran
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Each deck gets its own folder, the kit's ngspice settings and one
# thread. Decks run up to $jobs at a time, and every log is returned.
proc sizing::run_all {runs} {
    variable build
    variable jobs
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set spinit [file join $env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    set queue {}
    foreach {name deck} $runs {
        if {![regexp {^[A-Za-z0-9_./-]+$} $name]} {
            error "bad run name \"$name\""
        }
        if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $deck]} {
            error "deck $name does not set num_threads=1"
        }
        set folder [file join $build $name]
        file delete -force $folder
        file mkdir $folder
        file copy $spinit [file join $folder .spiceinit]
        write_text [file join $folder deck.sp] $deck
        lappend queue $name $folder
    }

    set running {}
    set logs {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            set queue [lassign $queue name folder]
            exec sh -c {cd "$1" && ngspice -b deck.sp > run.out 2>&1; echo $? > status} \
                sh $folder &
            dict set running $name $folder
        }
        after 50
        dict for {name folder} $running {
            set status_file [file join $folder status]
            if {![file exists $status_file] || [file size $status_file] == 0} {
                continue
            }
            set status [string trim [read_text $status_file]]
            set log [read_text [file join $folder run.out]]
            if {$status ne "0"} {
                error "ngspice run $name exited with $status: [lindex [log_errors $log] 0]"
            }
            dict set logs $name $log
            dict unset running $name
        }
    }
    return $logs
}

# run_all with at most limit runs at once
proc sizing::run_limited {limit runs} {
    variable jobs
    set saved $jobs
    set jobs [expr {min($saved, $limit)}]
    set status [catch {run_all $runs} result]
    set jobs $saved
    if {$status} {
        return -code error $result
    }
    return $result
}

# Sizes file of a candidate: the committed sizes, then the candidate's
proc sizing::sizes_text {title sizes} {
    set base [file join $sizing::root sizing sizes.tcl]
    set text "# candidate sizes of the $title\n"
    if {[file exists $base]} {
        append text "source [list $base]\n"
    }
    dict for {key value} $sizes {
        append text "set sizes($key) $value\n"
    }
    return $text
}

# Schematics netlisted as subcircuits into one folder with a sizes file.
# xschem still writes a netlist when a symbol is missing, so its exit
# code and the file decide.
proc sizing::netlist_cells {folder sizes_text schematics} {
    file delete -force $folder
    file mkdir [file join $folder home .xschem]
    set sizes_file [file join $folder sizes.tcl]
    write_text $sizes_file $sizes_text
    set paths {}
    foreach schematic $schematics {
        set cell [file rootname [file tail $schematic]]
        set status [catch {
            exec env APURING_SIZES=$sizes_file HOME=[file join $folder home] \
                xschem -n -s -q -x --rcfile [file join $sizing::root xschem xschemrc] \
                --tcl {set undo_type memory; set top_is_subckt 1} \
                -o $folder -N $cell.spice $schematic 2>@1
        } output]
        set path [file join $folder $cell.spice]
        if {$status != 0 || ![file exists $path]} {
            file delete -force $path
            error "xschem failed on the $cell: $output"
        }
        dict set paths $cell $path
    }
    return $paths
}

proc sizing::run {name deck} {
    return [dict get [run_all [list $name $deck]] $name]
}

# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

# Largest distance, in C, of a period curve from the line through its end
# points, signed as the worst point lies above or below the line
proc sizing::residual {temperatures periods} {
    if {[llength $temperatures] != [llength $periods] || [llength $periods] < 3} {
        error "residual needs three or more matching points"
    }
    set t0 [expr {double([lindex $temperatures 0])}]
    set t1 [expr {double([lindex $temperatures end])}]
    if {$t1 <= $t0} {
        error "temperatures must rise"
    }
    set slope [expr {(double([lindex $periods end]) - [lindex $periods 0]) / ($t1 - $t0)}]
    if {$slope == 0} {
        error "flat period: no temperature can be read from it"
    }
    # The deviation read as temperature through the line's slope
    return [expr {[bow $temperatures $periods] / $slope}]
}

# Largest signed deviation of values from the line through their end
# points, in the values' own unit: the bow of a rail against temperature
proc sizing::bow {temperatures values} {
    if {[llength $temperatures] != [llength $values] || [llength $values] < 3} {
        error "bow needs three or more matching points"
    }
    set temperatures [lmap value $temperatures {expr {double($value)}}]
    set values [lmap value $values {expr {double($value)}}]
    set t0 [lindex $temperatures 0]
    set t1 [lindex $temperatures end]
    if {$t1 <= $t0} {
        error "temperatures must rise"
    }
    set v0 [lindex $values 0]
    set slope [expr {([lindex $values end] - $v0) / ($t1 - $t0)}]
    set worst 0.0
    foreach t $temperatures v $values {
        set deviation [expr {$v - $v0 - $slope * ($t - $t0)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# Linear interpolation of ys against xs at x inside the range, with a
# tolerance of 1e-9 of the range at its ends
proc sizing::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs two or more matching points"
    }
    set tolerance [expr {1e-9 * abs([lindex $xs end] - [lindex $xs 0])}]
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x < $x0 - $tolerance || $x > $x1 + $tolerance} {
            continue
        }
        if {$x1 == $x0} {
            return $y0
        }
        return [expr {$y0 + double($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
    }
    error "$x is outside $xs"
}

# Zero crossing by linear interpolation of y against x
proc sizing::crossing {xs ys} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] \
            y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$y0 == 0} {
            return $x0
        }
        if {($y0 < 0) != ($y1 < 0)} {
            return [expr {$x0 - double($y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {[lindex $ys end] == 0} {
        return [lindex $xs end]
    }
    error "no crossing in the range [lindex $xs 0] to [lindex $xs end]"
}

# "met" or "miss" for a value against a bound; a value on the bound
# meets max and min, never below
proc sizing::verdict {value relation bound} {
    switch -- $relation {
        max     {set met [expr {$value <= $bound}]}
        min     {set met [expr {$value >= $bound}]}
        below   {set met [expr {$value < $bound}]}
        default {error "unknown relation $relation"}
    }
    return [expr {$met ? "met" : "miss"}]
}

# Worst absolute residual over the rows of a tempco table, as
# {process residual}
proc sizing::worst_residual {rows} {
    set values {}
    foreach row $rows {
        dict set values [lindex $row 0] [expr {abs([lindex $row 1])}]
    }
    set process [extreme max $values]
    return [list $process [dict get $values $process]]
}

# Key of the largest or least value of a dict
proc sizing::extreme {which values} {
    if {[dict size $values] == 0} {
        error "no values to compare"
    }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || ($which eq "max" && $value > $top)
                || ($which eq "min" && $value < $top)} {
            set best $key
            set top $value
        }
    }
    if {$which ni {max min}} {
        error "extreme is max or min, not $which"
    }
    return $best
}

# Generated sizes file, one key a line in order
proc sizing::write_sizes {path sizes} {
    set text "# [string repeat = 75]\n"
    append text "# sizes.tcl  Sizes chosen by make size (generated)\n"
    append text "# [string repeat = 75]\n\n"
    append text "# Written by sizing/size.tcl from its runs under build/sizing; rerun\n"
    append text "# make size rather than edit.\n\n"
    set width [tcl::mathfunc::max {*}[lmap key [dict keys $sizes] {string length $key}]]
    foreach key [lsort [dict keys $sizes]] {
        set value [dict get $sizes $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.6g $value]
        }
        append text [format "set %-*s %s\n" [expr {$width + 7}] "sizes($key)" $value]
    }
    write_text $path $text
}

# ---------------------------------------------------------------------------
# Printing
# ---------------------------------------------------------------------------

# A titled table with aligned columns; each row is a list of values and
# formats a list of format strings, one a column
proc sizing::table {title headers formats rows} {
    set cells [list $headers]
    foreach row $rows {
        if {[llength $row] != [llength $formats]} {
            error "row \"$row\" has [llength $row] values for [llength $formats] columns"
        }
        lappend cells [lmap value $row format $formats {format $format $value}]
    }
    set widths {}
    foreach header $headers {
        lappend widths 0
    }
    foreach row $cells {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set text "$title\n"
    set index 0
    foreach row $cells {
        set line [lmap cell $row width $widths {format "%-*s" $width $cell}]
        append text "  [string trimright [join $line {  }]]\n"
        if {$index == 0} {
            append text "  [join [lmap width $widths {string repeat - $width}] {  }]\n"
        }
        incr index
    }
    return $text
}
