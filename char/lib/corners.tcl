# ----------------------------------------------------------------------
#  corners.tcl             Characterisation corners
# ----------------------------------------------------------------------

namespace eval corners {
    # name               process  vdd    temp  model section
    variable table {
        typ_1p20V_25C    tt       1.20   25    mos_tt
        slow_1p08V_125C  ss       1.08   125   mos_ss
    }
}

proc corners::names {} {
    variable table
    set names {}
    foreach {name process vdd temp section} $table {
        lappend names $name
    }
    return $names
}

proc corners::get {name} {
    variable table
    foreach {corner process vdd temp section} $table {
        if {$corner eq $name} {
            return [dict create name $corner process $process vdd $vdd temp $temp section $section]
        }
    }
    error "corners: unknown corner $name (known: [corners::names])"
}
