# ----------------------------------------------------------------------
#  cdl.tcl                 Port order and devices from a cell's CDL
# ----------------------------------------------------------------------

namespace eval cdl {}

# Returns a dict: ports, devices (name model w l). Every line must parse.
proc cdl::load {path cell} {
    if {![file readable $path]} {
        error "cdl: $path: file missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set ports {}
    set devices {}
    set inside 0
    set found 0
    set number 0
    set lines [split [string map {"\n+" " "} $text] \n]
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT"} {
            if {$inside} {
                error "cdl: $path: line $number: .SUBCKT inside a subcircuit"
            }
            set inside 1
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    error "cdl: $path: line $number: $cell defined twice"
                }
                set found 1
                set ports [lrange $words 2 end]
            }
        } elseif {$keyword eq ".ENDS"} {
            if {!$inside} {
                error "cdl: $path: line $number: .ENDS outside a subcircuit"
            }
            set inside 0
        } elseif {$inside && [string match {[Mm]*} $keyword]} {
            if {![regexp -nocase {^(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$} $line -> name model w l]} {
                error "cdl: $path: line $number: device line not understood: $line"
            }
            lappend devices [list $name $model $w $l]
        } elseif {$inside && [string match {[Xx]*} $keyword]} {
            lappend devices [list [lindex $words 0] subckt 0 0]
        } else {
            error "cdl: $path: line $number: not understood: $line"
        }
    }
    if {$inside} {
        error "cdl: $path: subcircuit not closed by .ENDS"
    }
    if {!$found || [llength $ports] == 0} {
        error "cdl: $path: no .SUBCKT $cell with ports"
    }
    return [dict create ports $ports devices $devices]
}
