#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
#  annotate.tcl            Specify delays from the Liberty
# ----------------------------------------------------------------------

# Each path "(IN => OUT) = (rise, fall);" takes cell_rise and cell_fall of
# the IN to OUT arc at one table point, 96.6 ps input slew and 23.4 fF.
# Timing checks take their constraint tables at 18.6 ps on both pins.
# Points are index values in ns and pF, found within 0.1 fs or 0.1 aF.

set point {0.0966 0.0234}
set check_point {0.0186 0.0186}

proc fail {message} {
    puts stderr "annotate: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "$path: file missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Table value of one timing group of the arc related -> pin, of the given
# timing_type when one is named
proc table_value {path text pin related group point {type ""}} {
    set pin_start [string first "pin ($pin)" $text]
    if {$pin_start < 0} {
        fail "$path: no pin $pin"
    }
    set rest [string range $text $pin_start end]
    set next_pin [string first "pin (" $rest 5]
    if {$next_pin > 0} {
        set rest [string range $rest 0 $next_pin]
    }

    foreach body [lrange [split [string map [list "timing ()" \x00] $rest] \x00] 1 end] {
        if {![regexp {related_pin\s*:\s*"([^"]+)"} $body -> name] || $name ne $related} {
            continue
        }
        if {$type ne "" && (![regexp {timing_type\s*:\s*(\w+)} $body -> found] || $found ne $type)} {
            continue
        }
        set at [string first "$group (" $body]
        if {$at < 0} {
            fail "$path: $related to $pin has no $group"
        }
        if {![regexp {values \((.*?)\);} [string range $body $at end] -> values]} {
            fail "$path: $related to $pin: $group has no values"
        }
        set rows [regexp -all -inline {"[^"]*"} $values]
        set table [string range $body $at end]
        set position {}
        foreach key {index_1 index_2} wanted $point {
            if {![regexp "$key \\(\"(\[^\"\]*)\"\\);" $table -> list]} {
                break
            }
            set found -1
            set count 0
            foreach entry [split $list ,] {
                if {[string is double -strict [string trim $entry]] && abs([string trim $entry] - $wanted) <= 1e-7} {
                    set found $count
                }
                incr count
            }
            if {$found < 0} {
                fail "$path: $related to $pin: $group has no $key value $wanted"
            }
            lappend position $found
        }
        if {[llength $position] == 1 && [llength $rows] == 1} {
            set position [list 0 [lindex $position 0]]
        }
        if {[llength $position] != 2} {
            fail "$path: $related to $pin: $group has no index_1"
        }
        lassign $position row column
        set line [string trim [lindex $rows $row] {"}]
        set value [string trim [lindex [split $line ,] $column]]
        if {![string is double -strict $value]} {
            fail "$path: $related to $pin: $group has no number at $point"
        }
        return $value
    }
    if {$type ne ""} {
        fail "$path: no $type timing of $pin against $related"
    }
    fail "$path: no timing arc from $related to $pin"
}

proc edge_word {edge} {
    return [expr {$edge eq "posedge" ? "rise" : "fall"}]
}

if {[llength $argv] != 2} {
    puts stderr "usage: annotate.tcl LIBERTY VERILOG"
    exit 2
}
lassign $argv liberty verilog
set library [slurp $liberty]
set model [slurp $verilog]

set paths 0
set lines {}
foreach line [split $model \n] {
    if {[regexp {^(\s*)\((\w+)\s*=>\s*(\w+)\)\s*=\s*\([^)]*\);\s*$} $line -> indent related pin]} {
        set rise [table_value $liberty $library $pin $related cell_rise $point]
        set fall [table_value $liberty $library $pin $related cell_fall $point]
        set line [format "%s(%s => %s) = (%.3f, %.3f);" $indent $related $pin $rise $fall]
        incr paths
    } elseif {[regexp {^(\s*)\((posedge|negedge) (\w+) => \((\w+) ([+-]?:) (\w+)\)\)\s*=\s*\([^)]*\);\s*$} $line -> \
                   indent edge related pin polarity data]} {
        set rise [table_value $liberty $library $pin $related cell_rise $point]
        set fall [table_value $liberty $library $pin $related cell_fall $point]
        set line [format "%s(%s %s => (%s %s %s)) = (%.3f, %.3f);" $indent $edge $related $pin $polarity $data $rise $fall]
        incr paths
    } elseif {[regexp {^(\s*)\$setuphold \((posedge|negedge) (\w+), (posedge|negedge) (\w+), [^,]+, [^,]+, (\w+)\);\s*$} $line -> \
                   indent clock_edge clock data_edge data notifier]} {
        set kind [expr {$clock_edge eq "posedge" ? "rising" : "falling"}]
        set group [edge_word $data_edge]_constraint
        set setup [table_value $liberty $library $data $clock $group $check_point setup_$kind]
        set hold [table_value $liberty $library $data $clock $group $check_point hold_$kind]
        set line [format "%s\$setuphold (%s %s, %s %s, %.3f, %.3f, %s);" $indent $clock_edge $clock $data_edge $data $setup $hold $notifier]
        incr paths
    } elseif {[regexp {^(\s*)\$width \((posedge|negedge) (\w+), [^,]+, 0, (\w+)\);\s*$} $line -> indent edge pin notifier]} {
        set width [table_value $liberty $library $pin $pin [edge_word $edge]_constraint $check_point min_pulse_width]
        set line [format "%s\$width (%s %s, %.3f, 0, %s);" $indent $edge $pin $width $notifier]
        incr paths
    }
    lappend lines $line
}
if {$paths == 0} {
    fail "$verilog: no specify path to annotate"
}
set handle [open $verilog w]
puts -nonewline $handle [join $lines \n]
close $handle
