# ----------------------------------------------------------------------
#  kitlib.tcl              Index grids from the kit's Liberty
# ----------------------------------------------------------------------

namespace eval kitlib {
    variable library sg13g2_stdcell
}

proc kitlib::path {corner {kit ihp-sg13g2}} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kitlib: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "kitlib: kit $kit not found under $::env(PDK_ROOT)"
    }
    return [file join $root libs.ref $library lib ${library}_$corner.lib]
}

# Index lists of one lu_table_template, in ns and pF
proc kitlib::template {path name} {
    if {![file readable $path]} {
        error "kitlib: $path: file missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set pattern "(?:lu_table_template|power_lut_template)\\s*\\(\\s*[regsub -all {\W} $name {\\&}]\\s*\\)\\s*\\{(\[^\}\]*)\\}"
    if {![regexp $pattern $text -> body]} {
        error "kitlib: $path: no template $name"
    }
    set indices {}
    foreach key {index_1 index_2} {
        if {![regexp "$key\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $body -> values]} {
            break
        }
        set list {}
        foreach value [split $values ,] {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "kitlib: $path: template $name: $key value '$value' is not a number"
            }
            lappend list $value
        }
        lappend indices $list
    }
    if {[llength $indices] == 0} {
        error "kitlib: $path: template $name has no index_1"
    }
    return $indices
}
