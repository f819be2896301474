#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  between.tcl             Liberty tables against runs between index points
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here lib libread.tcl]

namespace eval between {
    # a table value must lie within this share or this time (ns) of the
    # simulated one, whichever is larger
    variable share 0.05
    variable floor 0.002

    # tables that the comparison takes; the searched ones are probed
    variable groups {cell_rise cell_fall rise_transition fall_transition}

    # which indices each checking grid moves to the midpoints
    variable variants {
        rows    {1 0}
        columns {0 1}
        centres {1 1}
    }
}

proc usage {} {
    puts stderr [join [list \
        "usage: between.tcl grid LIBERTY rows|columns|centres" \
        "       between.tcl compare LIBERTY CHECKED ..." \
        "       between.tcl probe ?-netlists DIR? ?-out DIR? LIBERTY rows|columns|centres CELL CORNER"] \n]
    exit 2
}

proc between::midpoints {values} {
    set mids {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend mids [format %.6g [expr {($low + $high) / 2.0}]]
    }
    return $mids
}

# ----------------------------------------------------------------------
#  Checking grids
# ----------------------------------------------------------------------

# Grid file for char.tcl -grid with -searches 0: the delay and slew
# tables' slews at their midpoints for rows, their loads for columns,
# both for centres
proc between::grid_file {path variant} {
    variable variants
    variable groups
    if {![dict exists $variants $variant]} {
        error "between: checking grid $variant is not rows, columns or centres"
    }
    set grid {}
    foreach table [libread::tables $path] {
        if {[dict get $table group] ni $groups} { continue }
        set indices [dict get $table indices]
        if {$grid ne "" && $grid ne $indices} {
            error "between: $path: two delay tables on the grids {$grid} and {$indices}"
        }
        set grid $indices
    }
    if {$grid eq ""} {
        error "between: $path: no delay or slew table"
    }
    set lines [list "# grid for char.tcl: $variant of $path, written by char/between.tcl"]
    foreach key {delay_slews delay_loads} values $grid moved [dict get $variants $variant] {
        if {$moved} {
            set values [between::midpoints $values]
        }
        lappend lines "dict set grid $key {$values}"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------

proc between::key {table} {
    return [list [dict get $table cell] [dict get $table pin] [dict get $table related] \
                 [dict get $table type] [dict get $table group]]
}

proc between::inside {table point} {
    foreach values [dict get $table indices] value $point {
        if {$value < [lindex $values 0] - 1e-9 || $value > [lindex $values end] + 1e-9} {
            return 0
        }
    }
    return 1
}

# Every point of the checked tables against the interpolation of the
# table under test. Returns {lines misses}.
proc between::compare {path checked} {
    variable groups
    variable share
    variable floor
    set tested [dict create]
    foreach table [libread::tables $path] {
        if {[dict get $table group] in $groups} {
            dict set tested [between::key $table] $table
        }
    }
    if {[dict size $tested] == 0} {
        error "between: $path: no delay or slew table"
    }

    # points by table, a point checked twice counted once
    set found [dict create]
    foreach other $checked {
        set seen [dict create]
        foreach table [libread::tables $other] {
            set key [between::key $table]
            if {![dict exists $tested $key]} { continue }
            dict set seen $key 1
            set indices [dict get $table indices]
            set rows [dict get $table rows]
            for {set row 0} {$row < [llength $rows]} {incr row} {
                for {set column 0} {$column < [llength [lindex $rows $row]]} {incr column} {
                    if {[llength $indices] == 1} {
                        set point [list [lindex $indices 0 $column]]
                    } else {
                        set point [list [lindex $indices 0 $row] [lindex $indices 1 $column]]
                    }
                    dict set found $key $point [lindex $rows $row $column]
                }
            }
        }
        foreach key [dict keys $tested] {
            if {![dict exists $seen $key]} {
                error "between: $other: no table [join $key { }]"
            }
        }
    }

    set lines {}
    set misses 0
    set total 0
    dict for {key table} $tested {
        set worst -1
        set count 0
        dict for {point simulated} [dict get $found $key] {
            if {![between::inside $table $point]} {
                error "between: [join $key { }]: point {$point} lies outside the table"
            }
            set value [libread::interpolate $table $point]
            set error [expr {$value - $simulated}]
            set limit [expr {max($share * abs($simulated), $floor)}]
            set ratio [expr {abs($error) / $limit}]
            if {$ratio > 1} {
                incr misses
                lappend lines [format "miss  %s at %s: simulated %.1f ps, table %.1f ps, limit %.1f ps" \
                                   [join $key { }] [between::point_text [lindex $key 3] $point] \
                                   [expr {$simulated * 1e3}] [expr {$value * 1e3}] [expr {$limit * 1e3}]]
            }
            if {$ratio > $worst} {
                set worst $ratio
                set worst_point $point
                set worst_error $error
                set worst_simulated $simulated
            }
            incr count
        }
        incr total $count
        lappend lines [format "table %s: %d points, worst %.2f of the limit at %s (simulated %.1f ps, error %+.1f ps)" \
                           [join $key { }] $count $worst [between::point_text [lindex $key 3] $worst_point] \
                           [expr {$worst_simulated * 1e3}] [expr {$worst_error * 1e3}]]
    }
    lappend lines "checked [dict size $tested] tables at $total points between index values, $misses beyond the limit"
    return [list $lines $misses]
}

# Slews in ps, and the second index of a delay table, the load, in fF
proc between::point_text {type point} {
    set units {ps ps}
    if {$type in {combinational rising_edge}} {
        set units {ps fF}
    }
    set words {}
    foreach value $point unit $units {
        if {$value ne ""} {
            lappend words "[format %g [expr {$value * 1e3}]] $unit"
        }
    }
    return [join $words ", "]
}

# ----------------------------------------------------------------------
#  Probes of the searched tables
# ----------------------------------------------------------------------

# Thresholds t that a table value meets: |value - t| no more than the
# larger of the share of |t| and the floor. Returns {low high} in ns.
proc between::bounds {value} {
    variable share
    variable floor
    set high [expr {$value + $floor}]
    set low [expr {$value - $floor}]
    if {$value > 0} {
        set high [expr {max($high, $value / (1 - $share))}]
        set low [expr {min($low, $value / (1 + $share))}]
    } elseif {$value < 0} {
        set high [expr {max($high, $value / (1 + $share))}]
        set low [expr {min($low, $value / (1 - $share))}]
    }
    return [list $low $high]
}

# Verdict at one point from the {ok_low ok_high} pair of each search that
# makes the table: within when every search passes at the high bound and
# one fails at the low bound (the table takes the longest of its
# searches); fails when one fails at the high bound; meets when all pass
# at the low bound
proc between::verdict {pairs} {
    set fails_low 0
    foreach pair $pairs {
        lassign $pair ok_low ok_high
        if {$ok_low ni {0 1} || $ok_high ni {0 1}} {
            error "between: probe result {$pair} is not two flags"
        }
        if {!$ok_high} {
            return fails
        }
        if {!$ok_low} {
            set fails_low 1
        }
    }
    if {[llength $pairs] == 0} {
        error "between: no probe result"
    }
    return [expr {$fails_low ? "within" : "meets"}]
}

# Points of one checking grid for a table of one or two indices
proc between::probe_points {table variant} {
    variable variants
    set indices [dict get $table indices]
    if {[llength $indices] == 1} {
        return [lmap slew [between::midpoints [lindex $indices 0]] {list $slew}]
    }
    lassign [dict get $variants $variant] move_rows move_columns
    lassign $indices rows columns
    if {$move_rows} { set rows [between::midpoints $rows] }
    if {$move_columns} { set columns [between::midpoints $columns] }
    set points {}
    foreach row $rows {
        foreach column $columns {
            lappend points [list $row $column]
        }
    }
    return $points
}

# A searched table is met at a point when the cell fails with the data
# or pulse at the low bound and passes at the high bound, both runs of
# the characteriser's own stimulus and criteria. This bounds the cell's
# threshold without a search and without its resolution.
proc between::probe {path variant name corner_name netlists out} {
    variable variants
    if {![dict exists $variants $variant]} {
        error "between: checking grid $variant is not rows, columns or centres"
    }
    lassign [load_cell $name $corner_name $netlists] corner cell ports netlist
    set tables [libread::tables $path]
    set load ""
    foreach table $tables {
        if {[dict get $table type] in {combinational rising_edge}} {
            set load [lindex [dict get $table indices] 1 0]
            break
        }
    }

    set lines {}
    set misses 0
    set total 0
    set probed 0
    foreach table $tables {
        set type [dict get $table type]
        set group [dict get $table group]
        set edge [lindex [split $group _] 0]
        switch -- $type {
            setup_falling   { set kinds [list setup $edge] }
            hold_falling    { set kinds [list hold $edge] }
            min_pulse_width {
                # the table holds the longer of the widths that write 1 and 0
                if {$variant ne "rows"} { continue }
                set kinds {pulse rise pulse fall}
            }
            default         { continue }
        }
        if {$load eq ""} {
            error "between: $path: no delay table gives the least load"
        }
        set key [between::key $table]
        set points [between::probe_points $table $variant]
        set bounds {}
        set probes {}
        foreach point $points {
            set value [libread::interpolate $table $point]
            lassign [between::bounds $value] low high
            lappend bounds [list $value $low $high]
            lappend probes [list [expr {$low * 1e-9}] [expr {$high * 1e-9}]]
        }
        if {$type eq "min_pulse_width"} {
            set search_points [lmap point $points {list 0 [lindex $point 0]}]
            set columns [llength $points]
            set data [dict get $cell latch data]
            set clock [dict get $table pin]
        } else {
            set search_points $points
            set columns [llength [lsort -unique -real [lmap point $points {lindex $point 1}]]]
            set data [dict get $table pin]
            set clock [dict get $table related]
        }

        # ok at each bound, for every search that makes the table
        set passes {}
        foreach {kind search_edge} $kinds {
            set spec [dict create kind $kind data $data edge $search_edge clock $clock \
                          output [dict get $cell latch output] points $search_points columns $columns \
                          load $load probes $probes]
            lassign [search::deck $cell $corner $netlist $ports $spec] text
            set folder [file join $out probe [join [list $type $group $kind $search_edge] -]]
            set results [deck::run $folder $text PROBE [expr {2 * [llength $points]}] 2]
            lappend passes [lmap {low high} $results {
                if {[lindex $low 0] != 0 || [lindex $high 0] != 1} {
                    error "between: $folder: probe lines out of order"
                }
                list [lindex $low 1] [lindex $high 1]
            }]
        }

        set count 0
        foreach point $points limits $bounds {
            lassign $limits value low high
            set where [between::point_text $type $point]
            switch -- [between::verdict [lmap search $passes {lindex $search $count}]] {
                fails {
                    incr misses
                    lappend lines [format "miss  %s at %s: table %.1f ps, and the cell fails at %.1f ps" \
                                       [join $key { }] $where [expr {$value * 1e3}] [expr {$high * 1e3}]]
                }
                meets {
                    incr misses
                    lappend lines [format "miss  %s at %s: table %.1f ps, and the cell meets at %.1f ps" \
                                       [join $key { }] $where [expr {$value * 1e3}] [expr {$low * 1e3}]]
                }
            }
            incr count
        }
        incr total $count
        incr probed
        lappend lines [format "table %s: %d points probed at the limit's two bounds" [join $key { }] $count]
    }
    lappend lines "probed $probed searched tables at $total $variant points between index values, $misses beyond the limit"
    return [list $lines $misses]
}

# ----------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------

proc between_main {argv} {
    global root
    set argv [lassign $argv command]
    switch -- $command {
        grid {
            if {[llength $argv] != 2} { usage }
            puts [between::grid_file {*}$argv]
            return 0
        }
        compare {
            if {[llength $argv] < 2} { usage }
            lassign [between::compare [lindex $argv 0] [lrange $argv 1 end]] lines misses
            puts [join $lines \n]
            return [expr {$misses > 0}]
        }
        probe {
            set netlists [file join $root build extracted]
            set out [file join $root build between]
            while {[string match -* [lindex $argv 0]]} {
                set argv [lassign $argv option value]
                switch -- $option {
                    -netlists { set netlists $value }
                    -out      { set out $value }
                    default   { usage }
                }
            }
            if {[llength $argv] != 4} { usage }
            lassign $argv path variant name corner
            lassign [between::probe $path $variant $name $corner $netlists $out] lines misses
            puts [join $lines \n]
            return [expr {$misses > 0}]
        }
        default { usage }
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {between_main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
