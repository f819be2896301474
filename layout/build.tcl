# ----------------------------------------------------------------------
#  build.tcl               Magic batch driver for one cell
# ----------------------------------------------------------------------

# Magic exits 0 after a script error, so each step is caught and the
# exit code set here.
if {![info exists env(OC_CELL)] || $env(OC_CELL) eq ""} {
    puts stderr "build.tcl: OC_CELL is not set"
    exit 2
}
# Case cells of the tests live outside layout/
set folder [file dirname [file normalize [info script]]]
if {[info exists env(OC_LAYOUT_DIR)] && $env(OC_LAYOUT_DIR) ne ""} {
    set folder [file normalize $env(OC_LAYOUT_DIR)]
}
set script [file join $folder $env(OC_CELL).tcl]
if {![file readable $script]} {
    puts stderr "build.tcl: $script: no such layout script"
    exit 1
}
if {[catch {source $script} message]} {
    puts stderr "build.tcl: $env(OC_CELL): $message"
    if {[info exists env(OC_DEBUG)]} { puts stderr $errorInfo }
    exit 1
}
exit 0
