# ----------------------------------------------------------------------
#  rules.tcl               Kit rule values by key
# ----------------------------------------------------------------------

package require json

namespace eval rules {
    variable file   ""
    variable table  {}
    variable deck   libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
}

proc rules::kit_file {kit} {
    variable deck
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "rules: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        error "rules: kit $kit not found under $::env(PDK_ROOT)"
    }
    return [file join $root $deck]
}

# Read a rule file; the default is the kit's own
proc rules::load {args} {
    variable file
    variable table
    set kit ihp-sg13g2
    set path ""
    foreach {option value} $args {
        switch -- $option {
            -kit    { set kit $value }
            -file   { set path $value }
            default { error "rules::load: unknown option $option" }
        }
    }
    if {$path eq ""} {
        set path [rules::kit_file $kit]
    }
    if {![file readable $path]} {
        error "rules: $path: file missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    # json2dict ignores text after the first value, so validate first
    if {![::json::validate $text]} {
        error "rules: $path: not valid JSON (refused by json::validate)"
    }
    if {[catch {::json::json2dict $text} parsed]} {
        error "rules: $path: not valid JSON ($parsed)"
    }
    if {[catch {dict get $parsed drc_rules} rules_dict] || [catch {dict size $rules_dict}]} {
        error "rules: $path: no drc_rules object"
    }
    set file $path
    set table $rules_dict
    return $path
}

# Rule value in um, as the kit writes it
proc rules::value {key} {
    variable file
    variable table
    if {$file eq ""} {
        rules::load
    }
    if {![dict exists $table $key]} {
        error "rules: key $key not in $file"
    }
    set value [dict get $table $key]
    if {![string is double -strict $value]} {
        error "rules: key $key in $file is not a number ($value)"
    }
    return $value
}

# Rule value in integer nm
proc rules::nm {key} {
    set value [rules::value $key]
    set scaled [expr {$value * 1000.0}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "rules: key $key ($value um) is not a whole number of nm"
    }
    return $rounded
}
