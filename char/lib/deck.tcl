# ----------------------------------------------------------------------
#  deck.tcl                ngspice decks and their results
# ----------------------------------------------------------------------

namespace eval deck {
    # Input edge starts here; the straight ramp runs 0 to 100% in slew / 0.6
    variable start      100e-12
    variable ramp_share 0.6

    # Settling after each edge: fixed part plus a time per pF of load
    variable settle     500e-12
    variable settle_pf  25e-9
}

proc deck::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "deck: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $root]} {
        error "deck: ihp-sg13g2 not found under $::env(PDK_ROOT)"
    }
    return $root
}

# ngspice starts two OpenMP threads unless told, and two workers on two
# cores then thrash, so every run folder gets num_threads=1.
proc deck::write_spiceinit {dir} {
    set root [deck::kit_root]
    set models [file join $root libs.tech ngspice models]
    set osdi [file join $root libs.tech ngspice osdi]
    set lines [list \
        "* ngspice set-up for one characterisation run" \
        "set num_threads=1" \
        "set ngbehavior=hsa" \
        "setcs sourcepath = ( \$sourcepath $models )"]
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        lappend lines "osdi '[file join $osdi $model]'"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

proc deck::header {title corner netlist} {
    set lines [list \
        "* $title" \
        ".lib cornerMOSlv.lib [dict get $corner section]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        ".options reltol=1e-4"]
    return [join $lines \n]
}

proc deck::number {value} {
    return [format %.6e $value]
}

# ----------------------------------------------------------------------
#  Combinational arc: related pin rises, then falls, at every point
# ----------------------------------------------------------------------

# Returns {deck points}; points is a list of {slew load t1 t2 tstop}.
# Window 1 holds the related pin's rise, window 2 its fall; each POINT
# line gives d s q qin i v for window 1, then for window 2.
proc deck::combinational {cell corner netlist ports arc slews loads} {
    variable start
    variable ramp_share
    variable settle
    variable settle_pf

    lassign $arc related output sense sides
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]

    # instance and sources
    set lines [list [deck::header "$name $related to $output at [dict get $corner name]" $corner $netlist]]
    lappend lines ".param vdd=$vdd slew=[lindex $slews 0]n cload=[lindex $loads 0]p"
    lappend lines ".param ramp='slew/$ramp_share' t1=[deck::number $start] t2=1n"
    lappend lines "Vvdd VDD 0 {vdd}"
    lappend lines "Vvss VSS 0 0"
    foreach port $ports {
        if {$port in {VDD VSS}} { continue }
        if {$port eq $related} {
            lappend lines "Vin $port 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)"
        } elseif {$port eq $output} {
            lappend lines "Cload $port 0 {cload}"
        } elseif {[dict exists $sides $port]} {
            lappend lines "Vside_$port $port 0 [expr {[dict get $sides $port] ? {{vdd}} : 0}]"
        } elseif {[dict exists [dict get $cell outputs] $port]} {
            continue
        } else {
            error "deck: $name: input $port has no value in arc $related-$output"
        }
    }
    lappend lines "Xdut $ports $name"

    # output edge that follows the related pin's rise
    if {$sense eq "negative_unate"} {
        set first fall
        set second rise
    } elseif {$sense eq "positive_unate"} {
        set first rise
        set second fall
    } else {
        error "deck: $name: sense $sense"
    }
    set mid [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set y [string tolower $output]
    set a [string tolower $related]

    # points
    lappend lines ".control"
    set points {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            set ramp [expr {$slew * 1e-9 / $ramp_share}]
            set window [expr {$ramp + $settle + $settle_pf * $load}]
            set t1 $start
            set t2 [expr {$t1 + $window}]
            set tstop [expr {$t2 + $window}]
            set tmax [expr {$ramp / 10.0}]
            lappend points [list $slew $load $t1 $t2 $tstop]

            lappend lines "alterparam slew=${slew}n"
            lappend lines "alterparam cload=${load}p"
            lappend lines "alterparam t2=[deck::number $t2]"
            lappend lines "reset"
            # runs a little past the last window, where "find at" is out of range
            set tend [expr {$tstop + $tmax}]
            lappend lines "tran [deck::number [expr {$tmax / 5.0}]] [deck::number $tend] 0 [deck::number $tmax]"
            foreach {window edge in_edge from to} [list 1 $first rise $t1 $t2 2 $second fall $t2 $tstop] {
                lappend lines "meas tran d$window trig v($a) val=$mid $in_edge=1 targ v($y) val=$mid $edge=1"
                if {$edge eq "rise"} {
                    lappend lines "meas tran s$window trig v($y) val=$low rise=1 targ v($y) val=$high rise=1"
                } else {
                    lappend lines "meas tran s$window trig v($y) val=$high fall=1 targ v($y) val=$low fall=1"
                }
                lappend lines "meas tran q$window integ i(vvdd) from=[deck::number $from] to=[deck::number $to]"
                lappend lines "meas tran qin$window integ i(vin) from=[deck::number $from] to=[deck::number $to]"
                lappend lines "meas tran i$window find i(vvdd) at=[deck::number $to]"
                lappend lines "meas tran v$window find v($y) at=[deck::number $to]"
            }
            set values {}
            foreach window {1 2} {
                foreach quantity {d s q qin i v} {
                    lappend values "\$&$quantity$window"
                }
            }
            lappend lines "echo POINT $index [join $values { }]"
            lappend lines "destroy all"
            incr index
        }
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [list [join $lines \n] $points]
}

# ----------------------------------------------------------------------
#  Static states: leakage from VDD and the inputs
# ----------------------------------------------------------------------

proc deck::leakage {cell corner netlist ports states} {
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set lines [list [deck::header "$name leakage at [dict get $corner name]" $corner $netlist]]
    set inputs [dict get $cell inputs]
    set parameters "vdd=$vdd"
    foreach input $inputs {
        append parameters " level_$input=0"
    }
    lappend lines ".param $parameters"
    lappend lines "Vvdd VDD 0 {vdd}"
    lappend lines "Vvss VSS 0 0"
    foreach input $inputs {
        lappend lines "Vin_$input $input 0 {level_$input*vdd}"
    }
    lappend lines "Xdut $ports $name"
    lappend lines ".control"
    set index 0
    foreach state $states {
        foreach input $inputs {
            if {![dict exists $state $input]} {
                error "deck: $name: leakage state {$state} leaves $input open"
            }
            lappend lines "alterparam level_$input=[dict get $state $input]"
        }
        lappend lines "reset"
        lappend lines "op"
        set currents [list "\$&i(vvdd)"]
        foreach input $inputs {
            lappend currents "\$&i(vin_$input)"
        }
        lappend lines "echo STATE $index [join $currents { }]"
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------
#  Running
# ----------------------------------------------------------------------

# Runs one deck in its own folder and returns the values of the count
# lines that start with tag; width, when given, is the values a line holds
proc deck::run {dir text tag count {width 0}} {
    file mkdir $dir
    deck::write_spiceinit $dir
    set path [file join $dir deck.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle

    set log [file join $dir ngspice.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b deck.sp > ngspice.log 2>@1} message]
    cd $here
    if {$failed} {
        error "deck: $path: ngspice failed ($message); see $log"
    }

    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach pattern {{^\s*Error.*$} {^.*failed.*$} {^.*Warning: .* not found.*$}} {
        if {[regexp -line -nocase $pattern $output line]} {
            error "deck: $path: ngspice reported '[string trim $line]'; see $log"
        }
    }
    set results {}
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $tag} {
            set values [lrange $line 2 end]
            if {[llength $values] == 0 || $width > 0 && [llength $values] != $width} {
                error "deck: $log: $tag line holds [llength $values] values: $line"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "deck: $log: unparsed $tag line: $line"
                }
            }
            lappend results $values
        }
    }
    if {[llength $results] != $count} {
        error "deck: $log: [llength $results] $tag lines, expected $count"
    }
    return $results
}
