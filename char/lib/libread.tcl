# ----------------------------------------------------------------------
#  libread.tcl             Timing tables of a Liberty file
# ----------------------------------------------------------------------

namespace eval libread {}

# Words, strings and punctuation of Liberty text, comments and line
# continuations removed
proc libread::tokens {path text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set at 0
    set length [string length $text]
    while {$at < $length} {
        if {[regexp -start $at {\A\s+} $text space]} {
            incr at [string length $space]
            continue
        }
        set char [string index $text $at]
        if {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char]
            incr at
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$at + 1}]]
            if {$end < 0} {
                error "libread: $path: string not closed"
            }
            lappend tokens [list string [string range $text [expr {$at + 1}] [expr {$end - 1}]]]
            set at [expr {$end + 1}]
        } elseif {[regexp -start $at {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list word $word]
            incr at [string length $word]
        } else {
            error "libread: $path: unexpected '$char'"
        }
    }
    return $tokens
}

# Group tree: each item is {attribute NAME VALUE} or {group NAME ARGS
# ITEMS}; a complex attribute NAME (VALUES); keeps its values as ARGS of
# an attribute
proc libread::parse {path text} {
    set tokens [libread::tokens $path $text]
    set position 0
    set items [libread::items $path $tokens position]
    if {$position < [llength $tokens]} {
        error "libread: $path: '[lindex $tokens $position 1]' after the last group"
    }
    return $items
}

proc libread::expect {path tokens positionName value} {
    upvar $positionName position
    set token [lindex $tokens $position]
    if {$token ne [list punct $value]} {
        set found [expr {[llength $token] ? "'[lindex $token 1]'" : "the end"}]
        error "libread: $path: '$value' expected, $found found"
    }
    incr position
}

proc libread::items {path tokens positionName} {
    upvar $positionName position
    set items {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind name
        if {$kind eq "punct" && $name eq "\}"} {
            break
        }
        if {$kind ne "word"} {
            error "libread: $path: name expected, '$name' found"
        }
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq ":"} {
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind eq "punct"} {
                error "libread: $path: $name has no value"
            }
            incr position
            libread::expect $path $tokens position ";"
            lappend items [list attribute $name $value]
            continue
        }
        libread::expect $path $tokens position "("
        set arguments {}
        while {1} {
            lassign [lindex $tokens $position] kind value
            if {$kind eq "punct" && $value eq ")"} {
                break
            }
            if {$kind eq "punct" && $value eq ","} {
                incr position
                continue
            }
            if {$kind eq "punct" || $kind eq ""} {
                error "libread: $path: $name: argument expected, '$value' found"
            }
            lappend arguments $value
            incr position
        }
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punct" && $value eq "\{"} {
            incr position
            set body [libread::items $path $tokens position]
            libread::expect $path $tokens position "\}"
            lappend items [list group $name $arguments $body]
        } else {
            libread::expect $path $tokens position ";"
            lappend items [list attribute $name $arguments]
        }
    }
    return $items
}

# Numbers of one comma-separated index or values string
proc libread::numbers {path what text} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "libread: $path: $what: '$word' is not a number"
        }
        lappend values $word
    }
    return $values
}

# Every timing table of every cell: a list of dicts with cell, pin,
# related, type, group, indices (one or two lists) and rows
proc libread::tables {path} {
    if {![file readable $path]} {
        error "libread: $path: file missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set tables {}
    foreach library [libread::parse $path $text] {
        lassign $library kind name - body
        if {$kind ne "group" || $name ne "library"} {
            error "libread: $path: no library group"
        }
        foreach cell $body {
            lassign $cell kind name arguments items
            if {$kind ne "group" || $name ne "cell"} { continue }
            set cell_name [lindex $arguments 0]
            foreach pin $items {
                lassign $pin kind name arguments timings
                if {$kind ne "group" || $name ne "pin"} { continue }
                set pin_name [lindex $arguments 0]
                foreach timing $timings {
                    lassign $timing kind name - groups
                    if {$kind ne "group" || $name ne "timing"} { continue }
                    lappend tables {*}[libread::timing $path $cell_name $pin_name $groups]
                }
            }
        }
    }
    return $tables
}

proc libread::timing {path cell pin items} {
    set related ""
    set type combinational
    foreach item $items {
        lassign $item kind name value
        if {$kind ne "attribute"} { continue }
        switch -- $name {
            related_pin { set related $value }
            timing_type { set type $value }
        }
    }
    set what "$cell $pin $type of $related"
    set tables {}
    foreach item $items {
        lassign $item kind group - body
        if {$kind ne "group"} { continue }
        set indices {}
        set rows {}
        foreach entry $body {
            lassign $entry kind name values
            if {$kind ne "attribute"} { continue }
            switch -glob -- $name {
                index_? {
                    lappend indices [libread::numbers $path "$what $group $name" [join $values ,]]
                }
                values {
                    foreach row $values {
                        lappend rows [libread::numbers $path "$what $group values" $row]
                    }
                }
            }
        }
        if {[llength $indices] == 0 || [llength $rows] == 0} {
            error "libread: $path: $what $group has no index or no values"
        }
        set size [llength [lindex $indices 0]]
        if {[llength $indices] == 1} {
            set shape [list 1 $size]
        } else {
            set shape [list $size [llength [lindex $indices 1]]]
        }
        lassign $shape count width
        if {[llength $rows] != $count || [llength [lsearch -all -not -exact [lmap row $rows {llength $row}] $width]]} {
            error "libread: $path: $what $group values do not fill [join $shape x]"
        }
        lappend tables [dict create cell $cell pin $pin related $related type $type group $group \
                            indices $indices rows $rows]
    }
    return $tables
}

# ----------------------------------------------------------------------
#  Interpolation as STA does it between index values
# ----------------------------------------------------------------------

# Interval of an index list holding value; outside the list, the end
# interval, as STA extrapolates
proc libread::interval {values value} {
    set last [expr {[llength $values] - 2}]
    for {set index 0} {$index < $last} {incr index} {
        if {$value <= [lindex $values [expr {$index + 1}]]} {
            break
        }
    }
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    return [list $index [expr {double($value - $low) / ($high - $low)}]]
}

# Linear in one index, bilinear in two
proc libread::interpolate {table point} {
    set indices [dict get $table indices]
    set rows [dict get $table rows]
    if {[llength $indices] == 1} {
        set row [lindex $rows 0]
        lassign [libread::interval [lindex $indices 0] [lindex $point 0]] at share
        set low [lindex $row $at]
        set high [lindex $row [expr {$at + 1}]]
        return [expr {$low + $share * ($high - $low)}]
    }
    lassign [libread::interval [lindex $indices 0] [lindex $point 0]] row first
    lassign [libread::interval [lindex $indices 1] [lindex $point 1]] column second
    set v00 [lindex $rows $row $column]
    set v01 [lindex $rows $row [expr {$column + 1}]]
    set v10 [lindex $rows [expr {$row + 1}] $column]
    set v11 [lindex $rows [expr {$row + 1}] [expr {$column + 1}]]
    return [expr {(1 - $first) * ((1 - $second) * $v00 + $second * $v01)
                  + $first * ((1 - $second) * $v10 + $second * $v11)}]
}
