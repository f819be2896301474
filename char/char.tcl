#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  char.tcl                Liberty for one cell at one corner
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach file {corners kitlib cdl deck liberty} {
    source [file join $here lib $file.tcl]
}

proc usage {} {
    puts stderr "usage: char.tcl ?-netlists DIR? ?-lef DIR? ?-out DIR? CELL CORNER"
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
            lassign [lindex $points $index] - - t1 t2 tstop
            set values [lindex $results $index]
            foreach window {1 2} from [list $t1 $t2] to [list $t2 $tstop] edge $edges {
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

# Charge over swing on the related pin, at one table point
proc pin_capacitance {corner results index} {
    set vdd [dict get $corner vdd]
    set values [lindex $results $index]
    set rise [expr {-[lindex $values 3] / $vdd * 1e12}]
    set fall [expr {[lindex $values 9] / $vdd * 1e12}]
    return [list $rise $fall]
}

# ----------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------

proc main {argv} {
    global root
    set netlists [file join $root build extracted]
    set lefs [file join $root lef]
    set out [file join $root build]
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -netlists { set netlists $value }
            -lef      { set lefs $value }
            -out      { set out $value }
            default   { usage }
        }
    }
    if {[llength $argv] != 2} {
        usage
    }
    lassign $argv name corner_name

    set corner [corners::get $corner_name]
    set cell [read_cell [file join $root char cells $name.tcl]]
    set ports [dict get [cdl::load [file join $root cdl $name.cdl] $name] ports]
    set netlist [file join $netlists $name.spice]
    if {![file readable $netlist]} {
        error "char: $netlist: file missing (run signoff extract first)"
    }
    set area [read_area [file join $lefs $name.lef] $name]
    lassign [kitlib::template [kitlib::path $corner_name] TIMING_DELAY_7x7ds1] slews loads
    set folder [file join $out char $corner_name $name]
    set started [clock milliseconds]
    set runs 0

    # arcs
    set arcs {}
    set capacitance {}
    foreach arc [dict get $cell arcs] {
        lassign $arc related output
        lassign [deck::combinational $cell $corner $netlist $ports $arc $slews $loads] text points
        set results [deck::run [file join $folder $related-$output] $text POINT [llength $points] 12]
        incr runs [llength $points]
        lappend arcs [arc_tables $arc $corner $points $results $slews $loads]

        # pin capacitance at the second slew and second load of the grid
        if {![dict exists $capacitance $related]} {
            dict set capacitance $related [pin_capacitance $corner $results [expr {[llength $loads] + 1}]]
        }
    }
    foreach input [dict get $cell inputs] {
        if {![dict exists $capacitance $input]} {
            error "char: $name: input $input has no arc to measure its capacitance"
        }
    }

    # leakage
    set states [dict get $cell leakage]
    set text [deck::leakage $cell $corner $netlist $ports $states]
    set inputs [dict get $cell inputs]
    set results [deck::run [file join $folder leakage] $text STATE [llength $states] [expr {[llength $inputs] + 1}]]
    incr runs [llength $states]
    set leakage {}
    foreach state $states values $results {
        set terms {}
        dict for {pin level} $state {
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }

        # gate leakage drawn from a high input is dissipated in the cell too
        set vdd [dict get $corner vdd]
        set power [expr {-$vdd * [lindex $values 0]}]
        foreach input $inputs current [lrange $values 1 end] {
            set power [expr {$power - [dict get $state $input] * $vdd * $current}]
        }
        set power [expr {$power * 1e12}]
        if {$power <= 0} {
            error "char: $name: leakage in state {$state} is $power pW"
        }
        lappend leakage [join $terms &] $power
    }

    set path [file join $out lib $corner_name $name.lib]
    liberty::write $path $cell [dict create \
        corner      $corner \
        generator   char/char.tcl \
        source      "build/extracted/$name.spice" \
        slews       $slews \
        loads       $loads \
        area        $area \
        leakage     $leakage \
        capacitance $capacitance \
        arcs        $arcs]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "char: $name $corner_name: $runs runs in [format %.1f $seconds] s, wrote $path"
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
