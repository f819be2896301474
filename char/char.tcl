#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  char.tcl                Liberty for one cell at one corner
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {corners kitlib grid cdl deck search liberty} {
    source [file join $here lib $file.tcl]
}

proc usage {} {
    puts stderr "usage: char.tcl ?-netlists DIR? ?-lef DIR? ?-out DIR? ?-limit RUNS? ?-grid FILE? ?-searches 0|1? CELL CORNER"
    exit 2
}

# ----------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------

proc read_area {path name} {
    if {![file readable $path]} {
        error "char: $path: file missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO\\s+$name\\M.*?\\n\\s*SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)" $text -> width height]} {
        error "char: $path: no SIZE for $name"
    }
    return [expr {$width * $height}]
}

proc read_cell {path} {
    if {![file readable $path]} {
        error "char: $path: file missing"
    }
    set cell {}
    source $path
    foreach key {name footprint inputs outputs arcs leakage} {
        if {![dict exists $cell $key]} {
            error "char: $path: no $key"
        }
    }
    return $cell
}

# Corner, cell description, CDL ports and extracted netlist of one cell
proc load_cell {name corner_name netlists} {
    global root
    set corner [corners::get $corner_name]
    set cell [read_cell [file join $root char cells $name.tcl]]
    set ports [dict get [cdl::load [file join $root cdl $name.cdl] $name] ports]
    set netlist [file join $netlists $name.spice]
    if {![file readable $netlist]} {
        error "char: $netlist: file missing (run signoff extract first)"
    }
    return [list $corner $cell $ports $netlist]
}

# ----------------------------------------------------------------------
#  Tables from one arc's points
# ----------------------------------------------------------------------

proc arc_tables {arc corner points results slews loads} {
    lassign $arc related output sense
    set vdd [dict get $corner vdd]
    if {$sense eq "negative_unate"} {
        set edges {fall rise}
    } else {
        set edges {rise fall}
    }
    set tables [dict create related $related output $output sense $sense]
    foreach group {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
        dict set tables $group {}
    }

    set count [llength $loads]
    set index 0
    foreach slew $slews {
        set rows [dict create]
        foreach load $loads {
            lassign [lindex $points $index] - - from1 to1 from2 to2
            set values [lindex $results $index]
            foreach window {1 2} from [list $from1 $from2] to [list $to1 $to2] edge $edges {
                lassign [lrange $values [expr {($window - 1) * 6}] [expr {$window * 6 - 1}]] \
                    delay slew_time charge - current final
                if {$edge eq "rise" && $final < 0.99 * $vdd || $edge eq "fall" && $final > 0.01 * $vdd} {
                    error "char: $output did not settle after $related at slew $slew ns, load $load pF ($final V)"
                }
                set supplied [expr {-$vdd * $charge}]
                set leaking [expr {-$vdd * $current * ($to - $from)}]
                set energy [expr {$supplied - $leaking}]
                if {$edge eq "rise"} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
                dict lappend rows cell_$edge [expr {$delay * 1e9}]
                dict lappend rows ${edge}_transition [expr {$slew_time * 1e9}]
                dict lappend rows ${edge}_power [expr {$energy * 1e12}]
            }
            incr index
        }
        dict for {group row} $rows {
            dict lappend tables $group $row
        }
    }
    return $tables
}

# Index of the table point nearest the grid's capacitance point, which
# is on every product grid; a checking grid takes the nearest
proc capacitance_index {slews loads} {
    lassign $grid::capacitance_point slew load
    set row [nearest $slews $slew]
    set column [nearest $loads $load]
    return [expr {$row * [llength $loads] + $column}]
}

proc nearest {values value} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {abs([lindex $values $index] - $value) < abs([lindex $values $best] - $value)} {
            set best $index
        }
    }
    return $best
}

# Charge over swing on the related pin, at one table point
proc pin_capacitance {corner results index} {
    set vdd [dict get $corner vdd]
    set values [lindex $results $index]
    set rise [expr {-[lindex $values 3] / $vdd * 1e12}]
    set fall [expr {[lindex $values 9] / $vdd * 1e12}]
    return [list $rise $fall]
}

# ----------------------------------------------------------------------
#  Sequential parts
# ----------------------------------------------------------------------

# Clocked arc: tables as for a combinational arc, the enable's
# capacitance from its opening edge (rise) and closing edge (fall), and
# the energy of the data's and the enable's edges that leave the output
# quiet, for each slew at the least load
proc clocked_arc {cell corner netlist ports arc slews loads folder} {
    lassign $arc clock output data
    lassign [deck::clocked $cell $corner $netlist $ports $arc $slews $loads] text points quiet_points
    set results [deck::run [file join $folder $clock-$output] $text POINT [llength $points] 22]
    set tables [arc_tables [list $clock $output non_unate] $corner $points $results $slews $loads]
    dict set tables type rising_edge

    set vdd [dict get $corner vdd]
    set values [lindex $results [capacitance_index $slews $loads]]
    set rise [expr {-[lindex $values 3] / $vdd * 1e12}]
    set fall [expr {[lindex $values 12] / $vdd * 1e12}]

    set quiet [dict create]
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set index [expr {$row * [llength $loads]}]
        set values [lrange [lindex $results $index] 14 end]
        foreach {from to} [lindex $quiet_points $index] {charge current} $values \
                key {data_rise data_fall clock_rise clock_fall} {
            set energy [expr {-$vdd * $charge + $vdd * $current * ($to - $from)}]
            dict lappend quiet $key [expr {$energy * 1e12}]
        }
    }
    # The enable's own energy applies only where the output stays quiet,
    # which an opening edge needs the data equal to the stored value for;
    # an opening that moves the output is in the clocked arc's tables.
    set output_pin [dict get $cell latch output]
    set same "$data&$output_pin|!$data&!$output_pin"
    set passive [dict create \
        $data  [dict create when "![dict get $cell latch enable]" \
                    rise [dict get $quiet data_rise] fall [dict get $quiet data_fall]] \
        $clock [dict create when $same rise [dict get $quiet clock_rise] fall [dict get $quiet clock_fall]]]
    return [list $tables [list $rise $fall] [llength $points] $passive]
}

# Setup or hold of one data pin against the closing edge: a 4 by 4
# table for each data edge, rows by data slew, columns by clock slew
proc constraint_tables {cell corner netlist ports constraint indices load folder} {
    lassign $constraint data clock type
    switch -- $type {
        setup_falling { set kind setup }
        hold_falling  { set kind hold }
        default { error "char: [dict get $cell name]: constraint type $type" }
    }
    lassign $indices data_slews clock_slews
    set points {}
    foreach data_slew $data_slews {
        foreach clock_slew $clock_slews {
            lappend points [list $data_slew $clock_slew]
        }
    }
    set output [dict get $cell latch output]
    set tables [dict create data $data clock $clock type $type]
    set runs 0
    foreach edge {rise fall} {
        set spec [dict create kind $kind data $data edge $edge clock $clock output $output \
                      points $points columns [llength $clock_slews] load $load]
        lassign [search::deck $cell $corner $netlist $ports $spec] text
        set results [deck::run [file join $folder $data-$clock-$kind-$edge] $text SEARCH [llength $points] 7]
        set answers [search::answers "$type $edge of $data" $corner $results]
        incr runs [search::runs $results]
        set rows {}
        set count [llength $clock_slews]
        for {set row 0} {$row < [llength $data_slews]} {incr row} {
            set values [lrange $answers [expr {$row * $count}] [expr {$row * $count + $count - 1}]]
            lappend rows [lmap value $values {expr {$value * 1e9}}]
        }
        dict set tables ${edge}_constraint $rows
    }
    return [list $tables $runs]
}

# Least enable pulse that writes either value; each slew takes the
# longer of the two
proc pulse_width {cell corner netlist ports clock slews load folder} {
    set output [dict get $cell latch output]
    set data [dict get $cell latch data]
    set points [lmap slew $slews {list 0 $slew}]
    set widths {}
    set runs 0
    foreach edge {rise fall} {
        set spec [dict create kind pulse data $data edge $edge clock $clock output $output \
                      points $points columns [llength $points] load $load]
        lassign [search::deck $cell $corner $netlist $ports $spec] text
        set results [deck::run [file join $folder $clock-pulse-$edge] $text SEARCH [llength $points] 7]
        lappend widths [search::answers "min_pulse_width of $clock writing $edge" $corner $results]
        incr runs [search::runs $results]
    }
    lassign $widths write_high write_low
    set width [lmap value [search::longer $write_high $write_low] {expr {$value * 1e9}}]
    return [list $width $runs]
}

# ----------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------

proc main {argv} {
    global root
    set netlists [file join $root build extracted]
    set lefs [file join $root lef]
    set out [file join $root build]
    set override ""
    set searches 1
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -netlists { set netlists $value }
            -lef      { set lefs $value }
            -out      { set out $value }
            -grid     { set override $value }
            -searches {
                if {$value ni {0 1}} {
                    error "char: -searches $value is not 0 or 1"
                }
                set searches $value
            }
            -limit    {
                if {![string is integer -strict $value] || $value < 1} {
                    error "char: search limit $value is not a positive count"
                }
                set search::limit $value
            }
            default   { usage }
        }
    }
    if {[llength $argv] != 2} {
        usage
    }
    lassign $argv name corner_name

    lassign [load_cell $name $corner_name $netlists] corner cell ports netlist
    set area [read_area [file join $lefs $name.lef] $name]
    set grid [grid::get [kitlib::path $corner_name] $override]
    set slews [dict get $grid delay_slews]
    set loads [dict get $grid delay_loads]
    set folder [file join $out char $corner_name $name]
    set started [clock milliseconds]
    set runs 0

    # Searches come first, because a search that does not converge is
    # the likeliest failure and stops the build before the arcs run.
    set sequential [dict exists $cell latch]
    set constraints {}
    set pulse {}
    if {$sequential && $searches} {
        set indices [list [dict get $grid constraint_data] [dict get $grid constraint_clock]]
        foreach constraint [dict get $cell constraints] {
            lassign [constraint_tables $cell $corner $netlist $ports $constraint $indices [lindex $loads 0] $folder] tables count
            lappend constraints $tables
            incr runs $count
        }
        set clock [dict get $cell latch enable]
        set pulse_slews [dict get $grid pulse_slews]
        lassign [pulse_width $cell $corner $netlist $ports $clock $pulse_slews [lindex $loads 0] $folder] widths count
        set pulse [dict create pin $clock slews $pulse_slews widths $widths]
        incr runs $count
    }

    # arcs
    set arcs {}
    set capacitance {}
    foreach arc [dict get $cell arcs] {
        lassign $arc related output
        lassign [deck::combinational $cell $corner $netlist $ports $arc $slews $loads] text points
        set results [deck::run [file join $folder $related-$output] $text POINT [llength $points] 12]
        incr runs [llength $points]
        lappend arcs [arc_tables $arc $corner $points $results $slews $loads]

        if {![dict exists $capacitance $related]} {
            dict set capacitance $related [pin_capacitance $corner $results [capacitance_index $slews $loads]]
        }
    }
    set passive {}
    if {$sequential} {
        foreach arc [dict get $cell clocked] {
            lassign [clocked_arc $cell $corner $netlist $ports $arc $slews $loads $folder] tables enable count passive
            lappend arcs $tables
            dict set capacitance [lindex $arc 0] $enable
            incr runs $count
        }
    }
    foreach input [dict get $cell inputs] {
        if {![dict exists $capacitance $input]} {
            error "char: $name: input $input has no arc to measure its capacitance"
        }
    }

    # leakage
    set states [dict get $cell leakage]
    set inputs [dict get $cell inputs]
    if {$sequential} {
        set text [deck::held_leakage $cell $corner $netlist $ports $states]
        set results [deck::run [file join $folder leakage] $text STATE [llength $states] [expr {[llength $inputs] + 2}]]
    } else {
        set text [deck::leakage $cell $corner $netlist $ports $states]
        set results [deck::run [file join $folder leakage] $text STATE [llength $states] [expr {[llength $inputs] + 1}]]
    }
    incr runs [llength $states]
    set leakage [deck::leakage_table $cell $corner $states $results]

    set data [dict create \
        corner      $corner \
        generator   char/char.tcl \
        source      "build/extracted/$name.spice" \
        slews       $slews \
        loads       $loads \
        area        $area \
        leakage     $leakage \
        capacitance $capacitance \
        arcs        $arcs]
    if {$sequential && $searches} {
        dict set data constraints $constraints
        dict set data constraint_slews $indices
        dict set data pulse $pulse
        dict set data passive $passive
    }
    set path [file join $out lib $corner_name $name.lib]
    liberty::write $path $cell $data
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set notes {}
    if {$deck::retries} {
        lappend notes "$deck::retries run again after an abort"
    }
    if {$deck::late_aborts} {
        lappend notes "$deck::late_aborts aborted past their last measure"
    }
    set again [expr {[llength $notes] ? " ([join $notes {, }])" : ""}]
    puts "char: $name $corner_name: $runs runs$again in [format %.1f $seconds] s, wrote $path"
}

# char/between.tcl sources this file for its procedures
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
