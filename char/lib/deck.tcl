# ----------------------------------------------------------------------
#  deck.tcl                ngspice decks and their results
# ----------------------------------------------------------------------

namespace eval deck {
    # transients run again after an abort, and aborts past the needed
    # time, over every deck so far
    variable retries     0
    variable late_aborts 0

    # Input edge starts here; the straight ramp runs 0 to 100% in slew / 0.6
    variable start      100e-12
    variable ramp_share 0.6

    # Settling after each edge: fixed part plus a time per pF of load
    variable settle     500e-12
    variable settle_pf  25e-9

    # Largest time step: a tenth of the input ramp, and no more than an
    # eighth of the output edge expected at the load. A slow input into
    # a buffered output still gives a sharp output edge, which the input
    # ramp alone would step over.
    variable step       2.5e-12
    variable step_pf    0.5e-9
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

# Arc and search decks integrate with Gear's method. With the trapezoidal
# rule the GATE to Q transient of oc_dlatp_1 aborted at the corner of a
# data edge with a time step too small, also with a 1 Tohm shunt on every
# node and with the damping factor xmu at 0.49. The leakage decks keep the
# default, because their figures come from operating points.
proc deck::header {title corner netlist {gear 1}} {
    set options "reltol=1e-4"
    if {$gear} {
        append options " method=gear"
    }
    set lines [list \
        "* $title" \
        ".lib cornerMOSlv.lib [dict get $corner section]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        ".options $options"]
    return [join $lines \n]
}

# One transient, run once more with a largest step 0.7 times as long when
# it stops before the last time that its measures read (needed). ngspice
# aborts now and then at the corner of a source's ramp with a time step
# too small (the GATE to Q deck of oc_dlatp_1 at 18.6 ps and 52 fF,
# typ_1p20V_25C), and the shorter step passes there. It also aborts at
# times in the last step before the stop, past every measure. deck::run
# drops the messages of a try that was run again and of an abort past
# the needed time, and a second abort stops the build. Each value is a
# number or the name of a vector of the control block.
proc deck::transient {step stop largest needed} {
    set values {}
    set words {}
    foreach value [list $step $stop $largest $needed] {
        if {[string is double -strict $value]} {
            lappend values [deck::number $value]
            lappend words [deck::number $value]
        } else {
            lappend values $value
            lappend words "\$&$value"
        }
    }
    lassign $values - - largest_value needed_value
    lassign $words step_word stop_word largest_word needed_word
    return [list \
        "echo RUN $needed_word" \
        "tran $step_word $stop_word 0 $largest_word" \
        "let reached = time\[length(time) - 1\]" \
        "if reached lt $needed_value" \
        "  echo RETRY" \
        "  destroy all" \
        "  let shorter = 0.7 * $largest_value" \
        "  let shorter_step = shorter / 5" \
        "  reset" \
        "  echo RUN $needed_word" \
        "  tran \$&shorter_step $stop_word 0 \$&shorter" \
        "end"]
}

proc deck::largest_step {ramp load} {
    variable step
    variable step_pf
    return [expr {min($ramp / 10.0, $step + $step_pf * $load)}]
}

proc deck::number {value} {
    return [format %.6e $value]
}

# Supplies, the driven and loaded ports, side inputs held at their
# levels, and the cell. drives maps a port to its source or load line; an
# input that is neither driven nor a side input stops the deck, naming
# what the deck is for.
proc deck::circuit {cell ports drives sides what} {
    set name [dict get $cell name]
    set lines [list "Vvdd VDD 0 {vdd}" "Vvss VSS 0 0"]
    foreach port $ports {
        if {$port in {VDD VSS}} { continue }
        if {[dict exists $drives $port]} {
            lappend lines [dict get $drives $port]
        } elseif {[dict exists $sides $port]} {
            lappend lines "Vside_$port $port 0 [expr {[dict get $sides $port] ? {{vdd}} : 0}]"
        } elseif {![dict exists [dict get $cell outputs] $port]} {
            error "deck: $name: input $port has no value in $what"
        }
    }
    lappend lines "Xdut $ports $name"
    return $lines
}

# Measures of one window of an arc: the delay from the trigger to the
# output's half swing, the output's 20% to 80% slew, the charge from VDD
# and into the input, the current from VDD and the output at its end
proc deck::window_measures {window trigger output edge from to vdd} {
    set mid [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set y [string tolower $output]
    set from [deck::number $from]
    set to [deck::number $to]
    set lines [list "meas tran d$window trig $trigger targ v($y) val=$mid $edge=1"]
    if {$edge eq "rise"} {
        lappend lines "meas tran s$window trig v($y) val=$low rise=1 targ v($y) val=$high rise=1"
    } else {
        lappend lines "meas tran s$window trig v($y) val=$high fall=1 targ v($y) val=$low fall=1"
    }
    lappend lines "meas tran q$window integ i(vvdd) from=$from to=$to"
    lappend lines "meas tran qin$window integ i(vin) from=$from to=$to"
    lappend lines "meas tran i$window find i(vvdd) at=$to"
    lappend lines "meas tran v$window find v($y) at=$to"
    return $lines
}

# ----------------------------------------------------------------------
#  Combinational arc: related pin rises, then falls, at every point
# ----------------------------------------------------------------------

# Returns {deck points}; points is a list of {slew load from1 to1 from2
# to2}, the two measuring windows.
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
    # the first point's falling edge, so that the parsed waveform runs
    # forward at every slew
    set first_ramp [expr {[lindex $slews 0] * 1e-9 / $ramp_share}]
    set first_t2 [expr {$start + $first_ramp + $settle + $settle_pf * [lindex $loads 0]}]
    lappend lines ".param ramp='slew/$ramp_share' t1=[deck::number $start] t2=[deck::number $first_t2]"
    set drives [dict create \
        $related "Vin $related 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)" \
        $output  "Cload $output 0 {cload}"]
    lappend lines {*}[deck::circuit $cell $ports $drives $sides "arc $related-$output"]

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
            set tmax [deck::largest_step $ramp $load]
            lappend points [list $slew $load $t1 $t2 $t2 $tstop]

            lappend lines "alterparam slew=${slew}n"
            lappend lines "alterparam cload=${load}p"
            lappend lines "alterparam t2=[deck::number $t2]"
            lappend lines "reset"
            # runs a little past the last window, where "find at" is out of range
            set tend [expr {$tstop + $tmax}]
            lappend lines {*}[deck::transient [expr {$tmax / 5.0}] $tend $tmax $tstop]
            foreach {window edge in_edge from to} [list 1 $first rise $t1 $t2 2 $second fall $t2 $tstop] {
                lappend lines {*}[deck::window_measures $window "v($a) val=$mid $in_edge=1" $output $edge $from $to $vdd]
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
#  Clocked arc: the enable opens and the output follows the data
# ----------------------------------------------------------------------

# The enable starts high with the data low, so that the DC solution sees
# a transparent latch. It closes, the data rises, and the opening edge
# raises the output (window 1); it closes again, the data falls, and the
# next opening edge lowers the output (window 2). A last opening and
# closing leave the output quiet. Each POINT line gives d s q qin i v for
# both windows, the charge into the enable over each of its first two
# closing edges, then the supply charge and the closing supply current of
# the four quiet windows: data rise, data fall, enable rise, enable fall.
proc deck::clocked {cell corner netlist ports arc slews loads} {
    variable start
    variable ramp_share
    variable settle
    variable settle_pf

    lassign $arc clock output data sides
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set gap 200e-12

    set lines [list [deck::header "$name $clock to $output at [dict get $corner name]" $corner $netlist]]
    lappend lines ".param vdd=$vdd cload=[lindex $loads 0]p"
    lappend lines ".param c1=1n c2=2n c3=3n c4=4n c5=5n c6=6n c7=7n c8=8n c9=9n c10=10n c11=11n c12=12n c13=13n c14=14n"
    lappend lines ".param d1=1n d2=2n d3=3n d4=4n"
    set enable "PWL(0 {vdd} {c1} {vdd} {c2} 0 {c3} 0 {c4} {vdd} {c5} {vdd} {c6} 0 {c7} 0 {c8} {vdd} {c9} {vdd}"
    append enable " {c10} 0 {c11} 0 {c12} {vdd} {c13} {vdd} {c14} 0)"
    set drives [dict create \
        $clock  "Vin $clock 0 $enable" \
        $data   "Vdata $data 0 PWL(0 0 {d1} 0 {d2} {vdd} {d3} {vdd} {d4} 0)" \
        $output "Cload $output 0 {cload}"]
    lappend lines {*}[deck::circuit $cell $ports $drives $sides "arc $clock-$output"]

    set mid [expr {$vdd / 2.0}]
    set a [string tolower $clock]

    lappend lines ".control"
    set points {}
    set quiet_points {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            set ramp [expr {$slew * 1e-9 / $ramp_share}]
            set window [expr {$ramp + $settle + $settle_pf * $load}]
            set quiet [expr {$ramp + $gap}]

            # the data moves while the latch is closed, as fast as the enable
            set data_ramp $ramp

            # enable edges c1..c10 and data edges d1..d4
            set times {}
            set t $start
            lappend times c1 $t c2 [expr {$t + $ramp}]
            set t [expr {$t + $quiet}]
            lappend times d1 $t d2 [expr {$t + $data_ramp}]
            set t [expr {$t + $data_ramp + $gap}]
            set open1 $t
            lappend times c3 $t c4 [expr {$t + $ramp}]
            set close1 [expr {$t + $window}]
            lappend times c5 $close1 c6 [expr {$close1 + $ramp}]
            set t [expr {$close1 + $quiet}]
            lappend times d3 $t d4 [expr {$t + $data_ramp}]
            set t [expr {$t + $data_ramp + $gap}]
            set open2 $t
            lappend times c7 $t c8 [expr {$t + $ramp}]
            set close2 [expr {$t + $window}]
            lappend times c9 $close2 c10 [expr {$close2 + $ramp}]

            # one more opening and closing with the data as stored, so
            # the output stays quiet
            set open3 [expr {$close2 + $quiet}]
            lappend times c11 $open3 c12 [expr {$open3 + $ramp}]
            set close3 [expr {$open3 + $quiet}]
            lappend times c13 $close3 c14 [expr {$close3 + $ramp}]
            set tstop [expr {$close3 + $quiet}]
            set tmax [deck::largest_step $ramp $load]
            lappend points [list $slew $load $open1 $close1 $open2 $close2]

            # windows of the quiet edges: data rise and fall while closed,
            # enable rise and fall with the output quiet
            set quiet_windows [list \
                [dict get $times d1] $open1 [dict get $times d3] $open2 $open3 $close3 $close3 $tstop]
            lappend quiet_points $quiet_windows

            lappend lines "alterparam cload=${load}p"
            foreach {parameter value} $times {
                lappend lines "alterparam $parameter=[deck::number $value]"
            }
            lappend lines "reset"
            lappend lines {*}[deck::transient [expr {$tmax / 5.0}] [expr {$tstop + $tmax}] $tmax $tstop]
            foreach {window edge from to} [list 1 rise $open1 $close1 2 fall $open2 $close2] {
                lappend lines {*}[deck::window_measures $window "v($a) val=$mid rise=$window" $output $edge $from $to $vdd]
            }
            foreach window {1 2} from [list $close1 $close2] {
                lappend lines "meas tran qc$window integ i(vin) from=[deck::number $from] to=[deck::number [expr {$from + $quiet}]]"
            }
            set values {}
            foreach window {1 2} {
                foreach quantity {d s q qin i v} {
                    lappend values "\$&$quantity$window"
                }
            }
            lappend values {$&qc1} {$&qc2}
            set window 0
            foreach {from to} $quiet_windows {
                incr window
                lappend lines "meas tran e$window integ i(vvdd) from=[deck::number $from] to=[deck::number $to]"
                lappend lines "meas tran l$window find i(vvdd) at=[deck::number $to]"
                lappend values "\$&e$window" "\$&l$window"
            }
            lappend lines "echo POINT $index [join $values { }]"
            lappend lines "destroy all"
            incr index
        }
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [list [join $lines \n] $points $quiet_points]
}

# ----------------------------------------------------------------------
#  Held states: leakage of a latch with its stored value written
# ----------------------------------------------------------------------

# Each state is written first: a transient starts transparent with the
# data at the value to store, then sets the enable and the data to the
# state's levels. The currents come from an operating point at those
# levels, started from the storage nodes' voltages at the end of the
# write, because the series nodes of a held latch take far longer than
# any transient to settle. A node named in initial is set by .ic for the
# write, so that a test can start from either value.
proc deck::held_leakage {cell corner netlist ports states {initial {}}} {
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set latch [dict get $cell latch]
    set enable [dict get $latch enable]
    set data [dict get $latch data]
    set output [dict get $latch output]
    set nodes [dict get $latch nodes]
    set inputs [dict get $cell inputs]

    set ramp 50e-12
    set close_at 200e-12
    set move_at 500e-12
    set stop 2e-9

    set lines [list [deck::header "$name held-state leakage at [dict get $corner name]" $corner $netlist 0]]
    set parameters "vdd=$vdd"
    foreach input $inputs {
        append parameters " level_$input=0 start_$input=0"
    }
    foreach node $nodes {
        append parameters " guess_$node=0"
    }
    lappend lines ".param $parameters"
    lappend lines "Vvdd VDD 0 {vdd}"
    lappend lines "Vvss VSS 0 0"
    foreach input $inputs {
        if {$input eq $enable} {
            set at $close_at
        } elseif {$input eq $data} {
            set at $move_at
        } else {
            set at 0
        }
        set from [deck::number $at]
        set to [deck::number [expr {$at + $ramp}]]
        lappend lines "Vin_$input $input 0 PWL(0 {start_$input} $from {start_$input} $to {level_$input*vdd})"
    }
    lappend lines "Xdut $ports $name"
    set guesses {}
    foreach node $nodes {
        lappend guesses "v(xdut.[string tolower $node])={guess_$node}"
    }
    lappend lines ".nodeset [join $guesses { }]"
    dict for {node value} $initial {
        lappend lines ".ic v(xdut.[string tolower $node])=[deck::number $value]"
    }

    lappend lines ".control"
    set index 0
    foreach state $states {
        foreach input $inputs {
            if {![dict exists $state $input]} {
                error "deck: $name: leakage state {$state} leaves $input open"
            }
        }
        if {![dict exists $state $output]} {
            error "deck: $name: leakage state {$state} gives no stored $output"
        }
        set stored [dict get $state $output]
        if {[dict get $state $enable] && $stored != [dict get $state $data]} {
            error "deck: $name: leakage state {$state} stores $output = $stored while transparent"
        }

        # write
        foreach input $inputs {
            set level [dict get $state $input]
            if {$input eq $enable} {
                set start {{vdd}}
            } elseif {$input eq $data} {
                set start [expr {$stored * $vdd}]
            } else {
                set start [expr {$level * $vdd}]
            }
            lappend lines "alterparam level_$input=$level"
            lappend lines "alterparam start_$input=$start"
        }
        lappend lines "reset"
        lappend lines "tran 10p [deck::number $stop] 0 100p"
        foreach node $nodes {
            set net [string tolower $node]
            lappend lines "meas tran written_$net find v(xdut.$net) at=[deck::number $stop]"
        }
        foreach node $nodes {
            set net [string tolower $node]
            lappend lines "alterparam guess_$node=\$&written_$net"
        }
        lappend lines "destroy all"

        # hold, at the state's levels from t = 0
        foreach input $inputs {
            lappend lines "alterparam start_$input=[expr {[dict get $state $input] * $vdd}]"
        }
        lappend lines "reset"
        lappend lines "op"
        set currents [list "\$&i(vvdd)"]
        foreach input $inputs {
            lappend currents "\$&i(vin_$input)"
        }
        lappend currents "\$&v([string tolower $output])"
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
#  Static states: leakage from VDD and the inputs
# ----------------------------------------------------------------------

proc deck::leakage {cell corner netlist ports states} {
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set lines [list [deck::header "$name leakage at [dict get $corner name]" $corner $netlist 0]]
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

# Power of each static state in pW; a held state must show its stored
# value at the output
proc deck::leakage_table {cell corner states results} {
    set name [dict get $cell name]
    set inputs [dict get $cell inputs]
    set vdd [dict get $corner vdd]
    set leakage {}
    foreach state $states values $results {
        set terms {}
        dict for {pin level} $state {
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        if {[dict exists $cell latch]} {
            set output [dict get $cell latch output]
            set final [lindex $values end]
            set stored [dict get $state $output]
            if {$stored && $final < 0.9 * $vdd || !$stored && $final > 0.1 * $vdd} {
                error "char: $name: state {$state} did not hold $output = $stored ($final V) at [dict get $corner name]"
            }
        }

        # gate leakage drawn from a high input is dissipated in the cell too
        set power [expr {-$vdd * [lindex $values 0]}]
        foreach input $inputs current [lrange $values 1 [llength $inputs]] {
            set power [expr {$power - [dict get $state $input] * $vdd * $current}]
        }
        set power [expr {$power * 1e12}]
        if {$power <= 0} {
            error "char: $name: leakage in state {$state} is $power pW"
        }
        lappend leakage [join $terms &] $power
    }
    return $leakage
}

# ----------------------------------------------------------------------
#  Running
# ----------------------------------------------------------------------

# Lines of one try, without its abort messages when it aborted at or
# after the time that its RUN line needs
proc deck::late_abort {try} {
    set needed [lindex [string trim [lindex $try 0]] 1]
    if {![string is double -strict $needed]} {
        return $try
    }
    set at ""
    foreach line $try {
        if {[regexp {[Tt]imestep too small; time = ([-+0-9.eE]+)} $line -> at]} {
            break
        }
    }
    if {$at eq "" || $at < $needed} {
        return $try
    }
    incr deck::late_aborts
    return [lsearch -all -inline -not -regexp $try {[Tt]imestep too small|simulation\(s\) aborted}]
}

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

    # a try that deck::transient ran again leaves its messages from its RUN
    # line to the RETRY line
    set kept {}
    set try {}
    foreach line [split $output \n] {
        switch -glob -- [string trim $line] {
            RUN* {
                lappend kept {*}[deck::late_abort $try]
                set try [list $line]
            }
            RETRY {
                set try {}
                incr deck::retries
            }
            default {
                lappend try $line
            }
        }
    }
    set output [join [concat $kept [deck::late_abort $try]] \n]

    # an aborted transient leaves its measures on a cut waveform with no
    # error of their own
    set patterns {{^\s*Error.*$} {^.*failed.*$} {^.*Warning: .* not found.*$} {^.*non-increasing PWL.*$}
                  {^.*[Tt]imestep too small.*$} {^.*simulation\(s\) aborted.*$}}
    foreach pattern $patterns {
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
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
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
