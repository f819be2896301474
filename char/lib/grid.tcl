# ----------------------------------------------------------------------
#  grid.tcl                Index points of the project's tables
# ----------------------------------------------------------------------

# Every table holds the kit's index values and the points added below, so
# that a figure quoted at a kit point stays on the grid. The added points
# keep STA's interpolation between index values within 5% or 2 ps of the
# cells (doc/cells.rst, section 3).

namespace eval grid {
    # kit templates that give the base values
    variable kit_templates {
        delay_slews      {TIMING_DELAY_7x7ds1 0}
        delay_loads      {TIMING_DELAY_7x7ds1 1}
        constraint_data  {CONSTRAINT_4x4 0}
        constraint_clock {CONSTRAINT_4x4 1}
        pulse_slews      {mpw_CONSTRAINT_4x4 0}
    }

    # added points, ns and pF
    variable added {
        delay_slews      {0.0576}
        delay_loads      {0.00175 0.005 0.01 0.015}
        constraint_data  {0.06 0.0966 0.15 0.23 0.3294 0.65 0.8 1.0 1.55 1.85}
        constraint_clock {0.06 0.0966 0.15 0.23 0.3294 0.42 0.65 0.8 1.0 1.55 1.85 2.2}
        pulse_slews      {0.06 0.0966 0.15 0.23 0.3294 0.8 1.85}
    }

    # Pin capacitance is read at this slew and load, the kit grid's
    # second point of each
    variable capacitance_point {0.0966 0.0234}
}

# Sorted union of index lists; values closer than 0.1 fs or 0.1 aF are one
proc grid::merge {args} {
    set merged {}
    foreach value [lsort -real [concat {*}$args]] {
        if {[llength $merged] == 0 || $value - [lindex $merged end] > 1e-7} {
            lappend merged $value
        }
    }
    return $merged
}

# Checks one index list: at least two numbers, positive, rising
proc grid::check {what values} {
    if {[llength $values] < 2} {
        error "grid: $what has [llength $values] values, at least 2 needed"
    }
    set last 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "grid: $what value '$value' is not a positive number"
        }
        if {$value <= $last} {
            error "grid: $what does not rise at $value"
        }
        set last $value
    }
}

# The grid of one corner: a dict of index lists by the keys of
# kit_templates. A file named by override sets some keys of the dict grid
# in place of the merged lists.
proc grid::get {kit {override ""}} {
    variable kit_templates
    variable added
    set grid [dict create]
    dict for {key source} $kit_templates {
        lassign $source template axis
        set base [lindex [kitlib::template $kit $template] $axis]
        dict set grid $key [grid::merge $base [dict get $added $key]]
    }
    if {$override ne ""} {
        if {![file readable $override]} {
            error "grid: $override: file missing"
        }
        set keys [dict keys $grid]
        if {[catch {source $override} message]} {
            error "grid: $override: $message"
        }
        foreach key [dict keys $grid] {
            if {$key ni $keys} {
                error "grid: $override: unknown index $key"
            }
        }
    }
    dict for {key values} $grid {
        grid::check $key $values
    }
    return $grid
}
