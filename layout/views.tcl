# ----------------------------------------------------------------------
#  views.tcl               LEF and GDS of one built cell
# ----------------------------------------------------------------------

foreach name {OC_CELL OC_MAG_DIR OC_OUT_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "views.tcl: $name is not set"
        exit 2
    }
}
set cell $env(OC_CELL)
set source [file join $env(OC_MAG_DIR) $cell.mag]
if {![file readable $source]} {
    puts stderr "views.tcl: $source: no such layout"
    exit 1
}

# Magic puts every layer of a pin's net into its port. The kit's ports
# hold Metal1 only, and a router must not land on poly, so other layers
# are dropped from the ports.
proc metal1_ports {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set kept {}
    set port 0
    set keep 1
    foreach line $lines {
        if {[regexp {^\s*PORT\s*$} $line]} {
            set port 1
            set keep 1
        } elseif {$port && [regexp {^\s*END\s*$} $line]} {
            set port 0
            set keep 1
        } elseif {$port && [regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} {
            set keep [expr {$layer eq "Metal1"}]
        }
        if {$keep} { lappend kept $line }
    }
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]
    close $handle
}

set lef_dir [file join $env(OC_OUT_DIR) lef]
set gds_dir [file join $env(OC_OUT_DIR) gds]
file mkdir $lef_dir $gds_dir

if {[catch {
    magic::addpath $env(OC_MAG_DIR)
    magic::load $cell -silent
    if {[magic::cellname list self] ne $cell} {
        error "$source did not load"
    }
    magic::select top cell
    magic::lef write [file join $lef_dir $cell.lef] -toplayer
    metal1_ports [file join $lef_dir $cell.lef]
    magic::gds write [file join $gds_dir $cell.gds]
} message]} {
    puts stderr "views.tcl: $cell: $message"
    exit 1
}
exit 0
