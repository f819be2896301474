# ----------------------------------------------------------------------
#  cell.tcl                Row-cell template procedures for Magic
# ----------------------------------------------------------------------

namespace eval oc {
    variable root      [file normalize [file join [file dirname [info script]] .. ..]]
    variable cell      ""
    variable width     0
    variable devices   0
    variable port_order {}

    # Fixed, so that a rebuilt .mag equals the committed one
    variable timestamp 1767225600
}

source [file join $oc::root spec template.tcl]
source [file join $oc::root tech rules.tcl]
set oc::grid [rules::nm grid]

# ----------------------------------------------------------------------
#  Coordinates
# ----------------------------------------------------------------------

# Every coordinate is integer nm on the kit's grid; Magic would snap anything finer.
proc oc::on_grid {args} {
    variable grid
    foreach value $args {
        if {![string is integer -strict $value]} {
            error "oc: coordinate $value is not an integer number of nm"
        }
        if {$value % $grid != 0} {
            error "oc: coordinate $value nm is off the $grid nm grid"
        }
    }
}

proc oc::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc oc::box {x1 y1 x2 y2} {
    oc::on_grid $x1 $y1 $x2 $y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "oc: empty box ($x1 $y1) ($x2 $y2)"
    }
    oc::box_values $x1 $y1 $x2 $y2
}

# Magic's units are set to microns by the kit's rc file; "box values" sets
# the box without printing it.
proc oc::box_values {x1 y1 x2 y2} {
    magic::box values [oc::um $x1] [oc::um $y1] [oc::um $x2] [oc::um $y2]
}

proc oc::paint {layer x1 y1 x2 y2} {
    oc::box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# ----------------------------------------------------------------------
#  Cell frame: rails, taps, NWell
# ----------------------------------------------------------------------

proc oc::cell_begin {name sites ports} {
    variable cell
    variable width
    variable devices
    variable port_order
    if {![string is integer -strict $sites] || $sites < 1} {
        error "oc: $name: site count $sites"
    }
    set cell $name
    set port_order $ports
    set width [expr {$sites * $template::site_width}]
    set devices 0
    magic::load $name -silent
    magic::select top cell
    magic::erase
    oc::frame
}

proc oc::frame {} {
    variable width
    set overhang $template::nwell_overhang

    # rails
    lassign $template::vss_rail y1 y2
    oc::paint metal1 0 $y1 $width $y2
    oc::pin VSS metal1 0 $y1 $width $y2 inout ground
    lassign $template::vdd_rail y1 y2
    oc::paint metal1 0 $y1 $width $y2
    oc::pin VDD metal1 0 $y1 $width $y2 inout power

    # NWell
    lassign $template::nwell_band y1 y2
    oc::paint nwell [expr {-$overhang}] $y1 [expr {$width + $overhang}] $y2

    # taps under both rails, contacts on the kit's rail-contact grid
    oc::tap psubdiff psubdiffcont $template::ptap_band
    oc::tap nsubdiff nsubdiffcont $template::ntap_band
}

proc oc::tap {diffusion contact band} {
    variable width
    lassign $band y1 y2
    oc::paint $diffusion 0 $y1 $width $y2
    set size $template::rail_contact_size
    set middle [expr {($y1 + $y2) / 2}]
    set half [expr {$size / 2}]
    for {set x $template::rail_contact_left} {$x + $size <= $width} {incr x $template::rail_contact_pitch} {
        oc::paint $contact $x [expr {$middle - $half}] [expr {$x + $size}] [expr {$middle + $half}]
    }
}

# ----------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------

# Place one single-finger transistor from the kit's generator with its
# diffusion's lower-left corner at (x, y), and flatten it into the cell.
# Returns the diffusion box, the gate's x extent and both contact columns.
proc oc::device {type x y w {l 130}} {
    variable cell
    variable devices
    oc::on_grid $x $y $w $l
    switch -- $type {
        nmos { set generator sg13g2::sg13_lv_nmos }
        pmos { set generator sg13g2::sg13_lv_pmos }
        default { error "oc: device type $type" }
    }
    set endcap [rules::nm Gat_c]
    set enclosure [rules::nm Cnt_c]
    set contact [rules::nm Cnt_a]
    set gap [rules::nm Cnt_f]
    set right_x [expr {$x + 2 * ($enclosure + $contact + $gap) + $l}]

    # The generator's bounding box is the poly end caps for nmos and the
    # NWell around the diffusion for pmos; its lower-left corner lands at
    # the box.
    if {$type eq "pmos"} {
        set margin_x [rules::nm NW_c]
        set margin_y [rules::nm NW_c]
    } else {
        set margin_x 0
        set margin_y $endcap
    }
    set expected [list [expr {$x - $margin_x}] [expr {$y - $margin_y}] \
                      [expr {$right_x + $margin_x}] [expr {$y + $w + $margin_y}]]

    incr devices
    set instance ${cell}_d$devices
    lassign $expected bx by
    oc::box_values $bx $by $bx $by
    magic::gencell $generator $instance w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] \
        nf 1 m 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0

    magic::select cell $instance
    set placed [lmap value [magic::box values] {expr {round($value * 1000)}}]
    if {$placed ne $expected} {
        error "oc: $instance placed at ($placed), expected ($expected) for diffusion at ($x $y) width $w"
    }
    magic::flatten -doinplace
    magic::select clear

    set gate_x1 [expr {$x + $enclosure + $contact + $gap}]
    set gate_x2 [expr {$gate_x1 + $l}]
    return [dict create \
        diffusion [list $x $y $right_x [expr {$y + $w}]] \
        gate      [list $gate_x1 $gate_x2] \
        left      [list [expr {$x + $enclosure}] [expr {$x + $enclosure + $contact}]] \
        right     [list [expr {$right_x - $enclosure - $contact}] [expr {$right_x - $enclosure}]]]
}

# ----------------------------------------------------------------------
#  Labels
# ----------------------------------------------------------------------

# Ports are numbered in the order of the CDL subcircuit line.
proc oc::pin {name layer x1 y1 x2 y2 direction {use signal}} {
    variable port_order
    variable pins
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "oc: pin $name is not among the ports ($port_order)"
    }
    oc::box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    set pins($name) 1
    magic::port make [expr {$index + 1}]
    magic::port use $use
    magic::port class $direction
}

# ----------------------------------------------------------------------
#  Save
# ----------------------------------------------------------------------

proc oc::cell_end {path} {
    variable cell
    variable width
    variable timestamp
    variable port_order
    variable pins
    foreach name $port_order {
        if {![info exists pins($name)]} {
            error "oc: $cell: port $name has no pin"
        }
    }
    array unset pins

    set height $template::site_height
    magic::property FIXED_BBOX "0 0 [expr {$width / 1000.0}] [expr {$height / 1000.0}]"
    magic::property LEFclass CORE
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
    magic::select top cell
    magic::cellname timestamp $cell $timestamp

    # A build into another folder, such as build/mag, keeps the file name
    set directory [file dirname $path]
    if {[info exists ::env(OC_MAG_DIR)] && $::env(OC_MAG_DIR) ne ""} {
        set directory $::env(OC_MAG_DIR)
    }
    file mkdir $directory
    magic::save [file join $directory $cell]
    oc::write_psd_hints [file join $directory $cell.mag]
}

# Magic saves a MASKHINTS_PSD property as an empty line, which a fresh
# Magic then drops, so the line is written into the saved file here.
proc oc::write_psd_hints {path} {
    variable width
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> file_width file_height]} {
        error "oc: $path: no FIXED_BBOX line"
    }
    if {($width * $file_width) == 0 || $width % $file_width != 0} {
        error "oc: $path: FIXED_BBOX width $file_width does not scale to $width nm"
    }
    set unit [expr {$width / $file_width}]

    set overhang $template::psd_overhang
    set hints {}
    foreach band $template::psd_bands {
        lassign $band y1 y2
        foreach value [list [expr {-$overhang}] $y1 [expr {$width + $overhang}] $y2] {
            if {$value % $unit != 0} {
                error "oc: $path: pSD hint $value nm is off the file's $unit nm unit"
            }
            lappend hints [expr {$value / $unit}]
        }
    }

    set line "string MASKHINTS_PSD [join $hints { }]"
    set lines {}
    set written 0
    foreach existing [split $text \n] {
        if {[string match {string MASKHINTS_PSD*} $existing]} {
            continue
        }
        if {!$written && $existing eq "<< end >>"} {
            lappend lines $line
            set written 1
        }
        lappend lines $existing
    }
    if {!$written} {
        error "oc: $path: no end line"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
