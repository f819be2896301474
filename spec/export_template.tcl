# ----------------------------------------------------------------------
#  export_template.tcl     Template values as JSON for the decks
# ----------------------------------------------------------------------

package require json::write

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh spec/export_template.tcl OUTPUT.json"
    exit 2
}
set output [lindex $argv 0]
set here [file dirname [file normalize [info script]]]
source [file join $here template.tcl]

proc numbers {value} {
    if {[llength $value] > 1 || [llength [lindex $value 0]] > 1} {
        return [json::write array {*}[lmap item $value {numbers $item}]]
    }
    if {![string is integer -strict $value]} {
        error "export_template: $value is not an integer number of nm"
    }
    return $value
}

set fields [list generated [json::write string \
    "by spec/export_template.tcl from spec/template.tcl; do not edit"]]
foreach name [lsort [info vars template::*]] {
    set key [namespace tail $name]
    set value [set $name]
    if {$key eq "kit"} {
        lappend fields $key [json::write string $value]
    } else {
        lappend fields $key [numbers $value]
    }
}

json::write indented 1
json::write aligned 1
set temporary $output.tmp
set handle [open $temporary w]
puts $handle [json::write object {*}$fields]
close $handle
file rename -force $temporary $output
