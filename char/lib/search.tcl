# ----------------------------------------------------------------------
#  search.tcl              Setup, hold and pulse-width searches
# ----------------------------------------------------------------------

# One ngspice process searches every grid point of one constraint table.
# Each point starts from the answer of its neighbour, steps outward until
# one run passes and one fails, then bisects to the resolution. Every run
# begins with the latch transparent, so the stored value is written and
# never left to the DC solution.

namespace eval search {
    variable resolution 1e-12
    variable limit      24

    # Start of every stimulus, and the quiet time before each edge
    variable start      100e-12
    variable gap        200e-12

    # Time from the closing edge to the check of the stored value: fixed
    # part and a time per pF of load
    variable settle     1e-9
    variable settle_pf  25e-9

    # A setup or pulse width is met only where the output also arrives
    # within this share past its delay with the data early or the pulse
    # wide, so that the table's arcs stay true at the constraint
    variable pushout    0.1

    # The reference run: data or pulse this long past the clock's ramp
    variable reference  1.5e-9

    # First step away from the neighbour's answer: fixed part and a share
    # of the change in input ramp between the two points
    variable step       8e-12
    variable step_share 0.2

    # Fast data edge where the data slew is not a table index
    variable fast_slew  0.0186

    # Largest time step, so that a glitch on the output is not stepped over
    variable largest_step 10e-12
}

# Ramp time 0 to 100% of a 20-80% slew in ns
proc search::ramp {slew} {
    return [expr {$slew * 1e-9 / $deck::ramp_share}]
}

# ----------------------------------------------------------------------
#  Stimulus of one run, written as control-block lines
# ----------------------------------------------------------------------

# Every search has the same form: offset x, larger is safer. The lines
# set the source parameters from x, run the transient and leave ok = 1
# when the latch did what the constraint promises.
#
# kind setup: data moves to the new value x before the closing edge;
#             ok when the new value is stored and the output crossed half
#             its swing within the pushout past the reference delay
# kind hold:  data moves away x after the closing edge; ok when the old
#             value is kept and the output never moves half its swing
# kind pulse: enable pulse of width x (50% to 50%) after the data has
#             moved; ok as for setup, the delay taken from the opening
proc search::run_lines {kind vdd output edge load} {
    variable settle
    variable settle_pf
    variable pushout
    set lines {}
    set mid [expr {$vdd / 2.0}]
    set read_after [deck::number [expr {$settle + $settle_pf * $load}]]
    set late [expr {1.0 + $pushout}]

    # The earlier of the data and clock edges starts at the same time in
    # every run, so that no run simulates a long quiet lead-in. Edge times
    # are parameter expressions of x, because a value passed through the
    # control block keeps only six digits.
    switch -- $kind {
        setup {
            lappend lines "let tclose = first + rclock / 2"
            lappend lines "if x + rdata / 2 gt rclock / 2"
            lappend lines "  let tclose = first + x + rdata / 2"
            lappend lines "end"
            lappend lines "let tcheck = tclose + rclock / 2 + $read_after"
            set expect_high [expr {$edge eq "rise"}]
        }
        hold {
            lappend lines "let tclose = first + rclock / 2"
            lappend lines "if rdata / 2 - x gt rclock / 2"
            lappend lines "  let tclose = first + rdata / 2 - x"
            lappend lines "end"
            lappend lines "let tcheck = tclose + rclock / 2 + $read_after"
            lappend lines "if tclose + x + rdata / 2 + $read_after gt tcheck"
            lappend lines "  let tcheck = tclose + x + rdata / 2 + $read_after"
            lappend lines "end"
            set expect_high [expr {$edge eq "fall"}]
        }
        pulse {
            # a pulse shorter than its ramp is a triangle whose 50% points
            # are still x apart
            lappend lines "let height = (x + rclock) / (2 * rclock)"
            lappend lines "if height gt 1"
            lappend lines "  let height = 1"
            lappend lines "end"
            lappend lines "let tcheck = topen + x + rclock / 2 + $read_after"
            lappend lines "alterparam height = \$&height"
            set expect_high [expr {$edge eq "rise"}]
        }
        default {
            error "search: kind $kind"
        }
    }
    if {$kind ne "pulse"} {
        lappend lines "alterparam tclose = \$&tclose"
    }
    lappend lines "alterparam x = \$&x"
    lappend lines "let tstop = tcheck + tmax"
    lappend lines "reset"
    lappend lines {*}[deck::transient tstep tstop tmax tcheck]
    set y [string tolower $output]
    lappend lines "meas tran vfinal find v($y) at=\$&tcheck"
    set above [expr {$expect_high ? "gt" : "lt"}]
    switch -- $kind {
        setup {
            lappend lines "let tarrive = tclose - x + $late * reference"
            lappend lines "meas tran varrive find v($y) at=\$&tarrive"
            lappend lines "let ok = (vfinal $above [deck::number $mid]) and (varrive $above [deck::number $mid])"
        }
        hold {
            # the stored value must stand throughout: the output may not
            # move half its swing after the data starts to move
            lappend lines "let tmove = tclose + x - rdata / 2"
            lappend lines "meas tran vpeak [expr {$expect_high ? "min" : "max"}] v($y) from=\$&tmove to=\$&tcheck"
            lappend lines "let ok = (vfinal $above [deck::number $mid]) and (vpeak $above [deck::number $mid])"
        }
        pulse {
            lappend lines "let tarrive = topen + $late * reference"
            lappend lines "meas tran varrive find v($y) at=\$&tarrive"
            lappend lines "let ok = (vfinal $above [deck::number $mid]) and (varrive $above [deck::number $mid])"
        }
    }
    lappend lines "destroy all"

    # a pulse of no width writes nothing, and its waveform would run
    # backwards in time
    if {$kind eq "pulse"} {
        set lines [concat [list "if x lt 1e-12" "  let ok = 0" "else"] \
                       [lmap line $lines {string cat "  " $line}] [list "end"]]
    }
    return $lines
}

# The reference run of a setup or pulse search: the data well before the
# closing edge, or a full pulse well wider than its ramp. It leaves the
# delay to the output's crossing in reference.
proc search::reference_lines {kind vdd data clock output edge load} {
    variable settle
    variable settle_pf
    variable reference
    set mid [deck::number [expr {$vdd / 2.0}]]
    set read_after [deck::number [expr {$settle + $settle_pf * $load}]]
    set wait [deck::number $reference]
    set y [string tolower $output]
    set lines {}
    if {$kind eq "setup"} {
        lappend lines "let x = rdata / 2 + rclock / 2 + $wait"
        lappend lines "let tclose = first + x + rdata / 2"
        lappend lines "let tcheck = tclose + rclock / 2 + $read_after"
        lappend lines "alterparam tclose = \$&tclose"
        set from "v([string tolower $data]) val=$mid $edge=1"
    } else {
        lappend lines "let x = rclock + $wait"
        lappend lines "let tcheck = topen + x + rclock / 2 + $read_after"
        lappend lines "alterparam height = 1"
        set from "v([string tolower $clock]) val=$mid rise=1"
    }
    lappend lines "alterparam x = \$&x"
    lappend lines "let tstop = tcheck + tmax"
    lappend lines "reset"
    lappend lines {*}[deck::transient tstep tstop tmax tcheck]
    lappend lines "meas tran delay trig $from targ v($y) val=$mid $edge=1"
    lappend lines "let reference = delay"
    lappend lines "destroy all"
    return $lines
}

# ----------------------------------------------------------------------
#  One table: a deck that searches every point
# ----------------------------------------------------------------------

# spec: dict with
#   kind     setup, hold or pulse
#   data     data pin, edge  rise or fall (the data's move; for a pulse,
#            the value written)
#   clock    enable pin, transparent while high
#   output   output that shows the stored value
#   points   list of {data_slew clock_slew} in ns, row by row; data_slew
#            is ignored for a pulse
#   columns  points in a row
#   load     capacitance on the output in pF
#   sides    other inputs and their levels
#   probes   optional: for each point, offsets in s to run once each in
#            place of the search; each run prints PROBE point offset ok
# Returns {deck points}, points holding {data_slew clock_slew}.
proc search::deck {cell corner netlist ports spec} {
    variable resolution
    variable limit
    variable start
    variable gap
    variable step
    variable step_share
    variable fast_slew
    variable largest_step

    set kind [dict get $spec kind]
    set data [dict get $spec data]
    set edge [dict get $spec edge]
    set clock [dict get $spec clock]
    set output [dict get $spec output]
    set sides [expr {[dict exists $spec sides] ? [dict get $spec sides] : {}}]
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    if {$edge ni {rise fall}} {
        error "search: $name: data edge $edge"
    }

    # old and new data levels
    set rising [expr {$edge eq "rise"}]
    if {$kind eq "pulse"} {
        set old [expr {!$rising}]
    } else {
        set old [expr {$rising ? 0 : 1}]
    }
    set new [expr {!$old}]
    set v_old [expr {$old ? {{vdd}} : 0}]
    set v_new [expr {$new ? {{vdd}} : 0}]

    set title "$name $kind of $data $edge against $clock at [dict get $corner name]"
    set lines [list [deck::header $title $corner $netlist]]
    # the parameters' first values must give a waveform that runs forward
    set sign [expr {$kind eq "setup" ? -1 : 1}]
    set x [expr {$kind eq "pulse" ? "1n" : 0}]
    lappend lines ".param vdd=$vdd x=$x tclose=1n topen=2n dstart=1n rdata=31p rclock=31p height=1 sign=$sign"
    set closing "0 {vdd} {tclose-rclock/2} {vdd} {tclose+rclock/2} 0"
    if {$kind eq "pulse"} {
        # open from t = 0, closed at tclose, then the pulse
        set peak "topen-rclock/2+height*rclock"
        set pulse "{topen-rclock/2} 0 {$peak} {height*vdd}"
        append pulse " {max(topen+x+rclock/2-height*rclock, $peak+0.1p)} {height*vdd} {topen+x+rclock/2} 0"
        set clocking "Vclock $clock 0 PWL($closing $pulse)"
        set moving "Vdata $data 0 PWL(0 $v_old {dstart} $v_old {dstart+rdata} $v_new)"
    } else {
        set at "tclose+sign*x"
        set clocking "Vclock $clock 0 PWL($closing)"
        set moving "Vdata $data 0 PWL(0 $v_old {$at-rdata/2} $v_old {$at+rdata/2} $v_new)"
    }
    set drives [dict create $clock $clocking $data $moving $output "Cload $output 0 [dict get $spec load]p"]
    lappend lines {*}[deck::circuit $cell $ports $drives $sides "the $kind search of $data"]

    # search state lives in the const plot, which destroy all keeps
    set points [dict get $spec points]
    lappend lines ".control"
    foreach variable {x lo hi have_lo have_hi converged runs step ok vfinal varrive vpeak tarrive tclose topen
                      rclock rdata first tmove tcheck tstop tstep tmax height guess delay reference} {
        lappend lines "let $variable = 0"
    }
    set load [dict get $spec load]
    set run [search::run_lines $kind $vdd $output $edge $load]

    set columns [dict get $spec columns]
    if {[llength $points] % $columns != 0} {
        error "search: $name: [llength $points] points do not fill rows of $columns"
    }
    set index 0
    foreach point $points {
        lassign $point data_slew clock_slew
        if {$kind eq "pulse"} {
            set data_slew $fast_slew
        }
        set rdata [search::ramp $data_slew]
        set rclock [search::ramp $clock_slew]
        # a pulse's data moves long before the pulse, so its edge does not
        # set the step
        if {$kind eq "pulse"} {
            set tmax [expr {min($rclock / 10.0, $largest_step)}]
        } else {
            set tmax [expr {min($rdata / 10.0, $rclock / 10.0, $largest_step)}]
        }

        lappend lines "* point $index: data slew $data_slew ns, clock slew $clock_slew ns"
        lappend lines "let rdata = [deck::number $rdata]"
        lappend lines "let rclock = [deck::number $rclock]"
        lappend lines "let first = [deck::number $start]"
        lappend lines "let tmax = [deck::number $tmax]"
        lappend lines "let tstep = tmax / 5"
        lappend lines "alterparam rdata = [deck::number $rdata]"
        lappend lines "alterparam rclock = [deck::number $rclock]"
        if {$kind eq "pulse"} {
            # the write that precedes the pulse, then the data's move
            set tclose [expr {$start + $rclock / 2.0 + $gap}]
            set dstart [expr {$tclose + $rclock / 2.0 + $gap}]
            set topen [expr {$dstart + $rdata + $gap + $rclock / 2.0}]
            lappend lines "alterparam tclose = [deck::number $tclose]"
            lappend lines "alterparam dstart = [deck::number $dstart]"
            lappend lines "alterparam topen = [deck::number $topen]"
            lappend lines "let topen = [deck::number $topen]"
        }

        # Start from the neighbours' answers: inside the table, the
        # point above plus the change along the row before it.
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        if {$row > 0 && $column > 0} {
            set above [expr {$index - $columns}]
            lappend lines "let guess = result_$above + result_[expr {$index - 1}] - result_[expr {$above - 1}]"
            lappend lines "let step = [deck::number $step]"
        } elseif {$index > 0} {
            set neighbour [expr {$column > 0 ? $index - 1 : $index - $columns}]
            lassign [lindex $points $neighbour] neighbour_data neighbour_clock
            if {$kind eq "pulse"} {
                set neighbour_data $fast_slew
            }
            set change [expr {abs($rdata - [search::ramp $neighbour_data]) + abs($rclock - [search::ramp $neighbour_clock])}]
            lappend lines "let guess = result_$neighbour"
            lappend lines "let step = [deck::number [expr {$step + $step_share * $change}]]"
        } elseif {$kind eq "pulse"} {
            lappend lines "let guess = rclock"
            lappend lines "let step = [deck::number [expr {$step + $step_share * $rclock}]]"
        } else {
            lappend lines "let guess = 0"
            lappend lines "let step = [deck::number [expr {$step + $step_share * $rclock}]]"
        }
        if {$kind ne "hold"} {
            lappend lines {*}[search::reference_lines $kind $vdd $data $clock $output $edge $load]
        }
        if {[dict exists $spec probes]} {
            set probe 0
            foreach offset [lindex [dict get $spec probes] $index] {
                lappend lines "let x = [deck::number $offset]"
                lappend lines {*}$run
                lappend lines "echo PROBE $index $probe \$&ok"
                incr probe
            }
            incr index
            continue
        }
        lappend lines "let x = guess"
        lappend lines "let converged = 0"
        lappend lines "let have_lo = 0"
        lappend lines "let have_hi = 0"
        lappend lines "let runs = 0"
        lappend lines "while runs lt $limit"
        foreach line $run {
            lappend lines "  $line"
        }
        lappend lines "  let runs = runs + 1"
        lappend lines "  if ok"
        lappend lines "    let hi = x"
        lappend lines "    let have_hi = 1"
        lappend lines "  else"
        lappend lines "    let lo = x"
        lappend lines "    let have_lo = 1"
        lappend lines "  end"
        lappend lines "  if have_lo and have_hi"
        lappend lines "    if hi - lo lt [deck::number [expr {$resolution * 1.0001}]]"
        lappend lines "      let converged = 1"
        lappend lines "      break"
        lappend lines "    end"
        lappend lines "    let x = (lo + hi) / 2"
        lappend lines "  else"
        lappend lines "    if have_hi"
        lappend lines "      let x = hi - step"
        lappend lines "    else"
        lappend lines "      let x = lo + step"
        lappend lines "    end"
        lappend lines "    let step = step * 2"
        lappend lines "  end"
        lappend lines "end"
        lappend lines "let result_$index = hi"
        set extra [expr {$kind eq "hold" ? 0 : 1}]
        lappend lines "echo SEARCH $index \$&hi \$&lo \$&have_lo \$&have_hi \$&runs $extra \$&converged"
        incr index
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"

    # result vectors must exist before the first transient too
    set declared {}
    for {set i 0} {$i < [llength $points]} {incr i} {
        lappend declared "let result_$i = 0"
    }
    set at [lsearch -exact $lines ".control"]
    set lines [linsert $lines [expr {$at + 1}] {*}$declared]
    return [list [join $lines \n] $points]
}

# Answers of one searched table in s, in the order of its points. A point
# that found no pair of runs within the resolution fails, naming the table
# and the corner. The deck itself decides convergence, because the values
# it prints keep six digits and would misjudge a bracket across a power
# of ten.
proc search::answers {what corner results} {
    variable limit
    set answers {}
    set index 0
    foreach values $results {
        lassign $values hi lo have_lo have_hi runs extra converged
        if {!$have_lo || !$have_hi || $converged != 1} {
            error "char: $what at [dict get $corner name]: search at point $index did not converge in $limit runs"
        }
        lappend answers $hi
        incr index
    }
    return $answers
}

# Run count of one searched table, reference runs included
proc search::runs {results} {
    set total 0
    foreach values $results {
        lassign $values - - - - runs extra
        incr total [expr {int($runs) + int($extra)}]
    }
    return $total
}

# Element by element, the longer of two lists of widths
proc search::longer {first second} {
    if {[llength $first] != [llength $second]} {
        error "search: [llength $first] widths against [llength $second]"
    }
    return [lmap one $first other $second {expr {max($one, $other)}}]
}
