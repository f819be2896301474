# ----------------------------------------------------------------------
#  char.test               Characteriser inputs and failures
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {corners kitlib cdl deck search} {
    source [file join $root char lib $file.tcl]
}

set scratch [file join $root build test tcl char]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Returns {exit_code output} of one char.tcl run, stderr merged in
proc run_char {args} {
    set script [file join $::root char char.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
    }
    return [list $code $output]
}

set divider {* divider for deck::run
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
%s
quit
.endc
.end
}

# ----------------------------------------------------------------------
#  Kit Liberty grid
# ----------------------------------------------------------------------

test char-1.1 {typ grid has 7 slews and 7 loads} -body {
    lassign [kitlib::template [kitlib::path typ_1p20V_25C] TIMING_DELAY_7x7ds1] slews loads
    list [llength $slews] [lindex $slews 0] [lindex $slews end] \
         [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {7 0.0186 2.5074 7 0.001 0.3}

test char-1.2 {missing Liberty names the file} -body {
    kitlib::template [file join $scratch absent.lib] TIMING_DELAY_7x7ds1
} -returnCodes error -result "kitlib: [file join $scratch absent.lib]: file missing"

test char-1.3 {garbled index value names the file} -setup {
    set path [scratch_file garbled.lib {library (x) {
  lu_table_template (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.09.66, 0.174");
    index_2 ("0.001, 0.0234");
  }
}
}]
} -body {
    kitlib::template $path TIMING_DELAY_7x7ds1
} -returnCodes error -result "kitlib: [file join $scratch garbled.lib]: template TIMING_DELAY_7x7ds1: index_1 value '0.09.66' is not a number"

test char-1.4 {garbled load index names the file} -setup {
    set path [scratch_file load.lib {library (x) {
  lu_table_template (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 23.4f");
  }
}
}]
} -body {
    kitlib::template $path TIMING_DELAY_7x7ds1
} -returnCodes error -result "kitlib: [file join $scratch load.lib]: template TIMING_DELAY_7x7ds1: index_2 value '23.4f' is not a number"

test char-1.5 {template absent from the Liberty} -setup {
    set path [scratch_file other.lib {library (x) {
  lu_table_template (TIMING_DELAY_5x5) {
    index_1 ("0.0186, 0.0966");
  }
}
}]
} -body {
    kitlib::template $path TIMING_DELAY_7x7ds1
} -returnCodes error -result "kitlib: [file join $scratch other.lib]: no template TIMING_DELAY_7x7ds1"

test char-1.6 {unknown kit} -body {
    kitlib::path typ_1p20V_25C nokit
} -returnCodes error -result "kitlib: kit nokit not found under $env(PDK_ROOT)"

# ----------------------------------------------------------------------
#  Corners
# ----------------------------------------------------------------------

test char-2.1 {typ corner} -body {
    corners::get typ_1p20V_25C
} -result {name typ_1p20V_25C process tt vdd 1.20 temp 25 section mos_tt}

test char-2.2 {unknown corner} -body {
    corners::get fast_1p32V_m40C
} -returnCodes error -result "corners: unknown corner fast_1p32V_m40C (known: typ_1p20V_25C slow_1p08V_125C)"

# ----------------------------------------------------------------------
#  CDL
# ----------------------------------------------------------------------

test char-3.1 {committed CDL port order} -body {
    dict get [cdl::load [file join $root cdl oc_clkinv_1.cdl] oc_clkinv_1] ports
} -result {A Y VDD VSS}

test char-3.2 {committed CDL devices} -body {
    dict get [cdl::load [file join $root cdl oc_clkinv_1.cdl] oc_clkinv_1] devices
} -result {{MN0 sg13_lv_nmos 0.74 0.13} {MP0 sg13_lv_pmos 1.24 0.13}}

test char-3.3 {unparsable device line names the file} -setup {
    set path [scratch_file device.cdl {.SUBCKT oc_clkinv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
.ENDS
}]
} -body {
    cdl::load $path oc_clkinv_1
} -returnCodes error -result "cdl: [file join $scratch device.cdl]: line 2: device line not understood: MN0 Y A VSS VSS sg13_lv_nmos w=0.74 l=0.13u"

test char-3.4 {missing .ENDS names the file} -setup {
    set path [scratch_file open.cdl {.SUBCKT oc_clkinv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
}]
} -body {
    cdl::load $path oc_clkinv_1
} -returnCodes error -result "cdl: [file join $scratch open.cdl]: subcircuit not closed by .ENDS"

test char-3.5 {no .SUBCKT for the cell names the file} -setup {
    set path [scratch_file other.cdl {.SUBCKT oc_clkbuf_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
}]
} -body {
    cdl::load $path oc_clkinv_1
} -returnCodes error -result "cdl: [file join $scratch other.cdl]: no .SUBCKT oc_clkinv_1 with ports"

test char-3.6 {missing CDL names the file} -body {
    cdl::load [file join $scratch absent.cdl] oc_clkinv_1
} -returnCodes error -result "cdl: [file join $scratch absent.cdl]: file missing"

# ----------------------------------------------------------------------
#  char.tcl runs
# ----------------------------------------------------------------------

test char-4.1 {missing extracted netlist names the file} -setup {
    set empty [file join $scratch no_netlists]
    file mkdir $empty
} -body {
    lassign [run_char -netlists $empty -out [file join $scratch out] oc_clkinv_1 typ_1p20V_25C] code output
    list $code [string match "*[file join $empty oc_clkinv_1.spice]: file missing*" $output]
} -result {1 1}

test char-4.2 {unknown corner exits non-zero} -body {
    lassign [run_char -out [file join $scratch out] oc_clkinv_1 nocorner] code output
    list $code [string match "*unknown corner nocorner*" $output]
} -result {1 1}

test char-4.3 {searches flag that is neither 0 nor 1} -body {
    lassign [run_char -searches 2 -out [file join $scratch out] oc_clkinv_1 typ_1p20V_25C] code output
    list $code [string match "*-searches 2 is not 0 or 1*" $output]
} -result {1 1}

test char-4.4 {grid file missing} -setup {
    set netlists [file join $scratch dummy_netlists]
    file mkdir $netlists
    scratch_file [file join dummy_netlists oc_clkinv_1.spice] "* not run\n"
} -body {
    set absent [file join $scratch absent_grid.tcl]
    lassign [run_char -grid $absent -netlists $netlists -out [file join $scratch out] oc_clkinv_1 typ_1p20V_25C] code output
    list $code [string match "*grid: $absent: file missing*" $output]
} -result {1 1}

# ----------------------------------------------------------------------
#  deck::run results
# ----------------------------------------------------------------------

test char-5.1 {two result lines as expected} -body {
    deck::run [file join $scratch deck two] [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1 \$&v(a)"] RESULT 2
} -result {0.5 1}

test char-5.2 {one result line when two are expected} -setup {
    set dir [file join $scratch deck short]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)"] RESULT 2
} -returnCodes error -result "deck: [file join $scratch deck short ngspice.log]: 1 RESULT lines, expected 2"

test char-5.3 {three result lines when two are expected} -setup {
    set dir [file join $scratch deck long]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1 \$&v(b)\necho RESULT 2 \$&v(b)"] RESULT 2
} -returnCodes error -result "deck: [file join $scratch deck long ngspice.log]: 3 RESULT lines, expected 2"

test char-5.4 {ngspice exits with an error} -setup {
    set dir [file join $scratch deck subckt]
    set text [string map [list "R2 b 0 1k" "R2 b 0 1k\nXbad b 0 nosuch"] [format $divider "echo RESULT 0 \$&v(b)"]]
} -body {
    deck::run $dir $text RESULT 1
} -returnCodes error -match glob -result "deck: [file join $scratch deck subckt deck.sp]: ngspice failed *"

# ngspice exits 0 here and only the log shows the error
test char-5.5 {error in the log of a run that exits 0} -setup {
    set dir [file join $scratch deck vector]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1 \$&v(nosuch)"] RESULT 2
} -returnCodes error -match glob -result "deck: [file join $scratch deck vector deck.sp]: ngspice reported '*'; see [file join $scratch deck vector ngspice.log]"

test char-5.6 {error message quotes the whole ngspice line} -setup {
    set dir [file join $scratch deck quote]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1 \$&v(nosuch)"] RESULT 2
} -returnCodes error -match glob -result "deck: [file join $scratch deck quote deck.sp]: ngspice reported 'Error: *nosuch*'; see *"

test char-5.7 {result line with a word for a value} -setup {
    set dir [file join $scratch deck word]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1 half"] RESULT 2
} -returnCodes error -result "deck: [file join $scratch deck word ngspice.log]: unparsed RESULT line: RESULT 1 half"

test char-5.8 {result line without a value} -setup {
    set dir [file join $scratch deck empty]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1"] RESULT 2
} -returnCodes error -match glob -result "deck: [file join $scratch deck empty ngspice.log]: *"

test char-5.10 {result line with a value that is not a number} -setup {
    set dir [file join $scratch deck nan]
} -body {
    deck::run $dir [format $divider "echo RESULT 0 \$&v(b)\necho RESULT 1 nan"] RESULT 2
} -returnCodes error -result "deck: [file join $scratch deck nan ngspice.log]: unparsed RESULT line: RESULT 1 nan"

# A source that runs away aborts the transient, after which a max over
# the cut waveform would still give a value
test char-5.11 {aborted transient} -setup {
    set dir [file join $scratch deck aborted]
    set text {* aborted transient for deck::run
V1 a 0 PWL(0 0 1n 1)
R1 a b 1k
B1 b 0 I = v(b) > 0.3 ? 1/(1.0000001n - time) : 0
C1 b 0 1f
.control
tran 1p 2n
meas tran peak max v(b) from=1.5n to=1.9n
echo RESULT 0 $&peak
quit
.endc
.end
}
} -body {
    deck::run $dir $text RESULT 1
} -returnCodes error -match glob -result "deck: [file join $scratch deck aborted deck.sp]: ngspice reported '*Timestep too small*'; see *"

# The messages of a try that was run again are dropped with it, and
# those after the RETRY line are read
test char-5.12 {try run again after an abort} -setup {
    set dir [file join $scratch deck retried]
    set deck::retries 0
    set lines [join [list "echo RUN" "echo doAnalyses: TRAN: Timestep too small" "echo tran simulation(s) aborted" \
                         "echo RETRY" "echo RESULT 0 \$&v(b)"] \n]
} -body {
    list [deck::run $dir [format $divider $lines] RESULT 1] $deck::retries
} -result {0.5 1}

test char-5.13 {abort after the RETRY line} -setup {
    set dir [file join $scratch deck twice]
    set lines [join [list "echo RUN" "echo RETRY" "echo tran simulation(s) aborted" "echo RESULT 0 \$&v(b)"] \n]
} -body {
    deck::run $dir [format $divider $lines] RESULT 1
} -returnCodes error -result "deck: [file join $scratch deck twice deck.sp]: ngspice reported 'tran simulation(s) aborted'; see [file join $scratch deck twice ngspice.log]"

# The runaway of char-5.11 aborts at every step, so the shorter step
# aborts too and stops the run
test char-5.14 {transient that aborts again with the shorter step} -setup {
    set dir [file join $scratch deck runaway]
    set deck::retries 0
    set text [join [list {* runaway for deck::transient} {V1 a 0 PWL(0 0 1n 1)} {R1 a b 1k} \
        {B1 b 0 I = v(b) > 0.3 ? 1/(1.0000001n - time) : 0} {C1 b 0 1f} .control \
        {*}[deck::transient 1e-12 2e-9 1e-11 1.9e-9] {meas tran peak max v(b) from=1.5n to=1.9n} \
        {echo RESULT 0 $&peak} quit .endc .end] \n]
} -body {
    list [catch {deck::run $dir $text RESULT 1} message] $deck::retries [string match "*Timestep too small*" $message]
} -result {1 1 1}

# An abort in the last step, past the time that the measures need, leaves
# them whole; one before that time does not. ngspice's echo stops at a
# semicolon, so the tries are given as lines.
test char-5.15 {abort past the needed time} -setup {
    set deck::late_aborts 0
} -body {
    list [deck::late_abort [list "RUN 1.0E-09" "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 0" \
                                 "tran simulation(s) aborted" "delay = 1e-10"]] $deck::late_aborts
} -result {{{RUN 1.0E-09} {delay = 1e-10}} 1}

test char-5.16 {abort before the needed time} -setup {
    set deck::late_aborts 0
    set try [list "RUN 1.0E-09" "doAnalyses: TRAN:  Timestep too small; time = 0.9e-09, timestep = 0" \
                  "tran simulation(s) aborted"]
} -body {
    list [expr {[deck::late_abort $try] eq $try}] $deck::late_aborts
} -result {1 0}

test char-5.17 {abort in a try whose RUN line names no time} -body {
    set try [list "RUN" "doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 0"]
    expr {[deck::late_abort $try] eq $try}
} -result 1

test char-5.9 {run folder gets one thread} -body {
    set handle [open [file join $scratch deck two .spiceinit]]
    set text [read $handle]
    close $handle
    regexp -line {^set num_threads=1$} $text
} -result 1

# ----------------------------------------------------------------------
#  Searches
# ----------------------------------------------------------------------

set typ [corners::get typ_1p20V_25C]
set slow [corners::get slow_1p08V_125C]

# hi lo have_lo have_hi runs reference converged
test char-6.1 {answers of converged points in order} -body {
    search::answers "setup_falling rise of D" $typ {{3.2e-11 3.15e-11 1 1 6 1 1} {-2.0e-12 -2.5e-12 1 1 7 1 1}}
} -result {3.2e-11 -2.0e-12}

test char-6.2 {point without a failing run names table and corner} -body {
    search::answers "hold_falling fall of D" $slow {{3.2e-11 3.15e-11 1 1 6 0 1} {1e-10 0 0 1 24 0 0}}
} -returnCodes error -result "char: hold_falling fall of D at slow_1p08V_125C: search at point 1 did not converge in $search::limit runs"

test char-6.3 {point without a passing run} -body {
    search::answers "setup_falling rise of D" $typ {{0 -1e-9 1 0 24 1 0}}
} -returnCodes error -result "char: setup_falling rise of D at typ_1p20V_25C: search at point 0 did not converge in $search::limit runs"

test char-6.4 {bracket found but never narrowed to the resolution} -body {
    search::answers "setup_falling rise of D" $typ {{3.0e-11 2.89e-11 1 1 24 1 0}}
} -returnCodes error -result "char: setup_falling rise of D at typ_1p20V_25C: search at point 0 did not converge in $search::limit runs"

# printed across a power of ten, 1.0005 ps apart, after the deck found
# them within 1 ps
test char-6.5 {converged bracket printed across a power of ten} -body {
    search::answers "hold_falling rise of D" $typ {{-9.96045E-11 -1.00605E-10 1 1 5 0 1}}
} -result -9.96045E-11

test char-6.6 {longer pulse of two, in both orders} -body {
    list [search::longer {1 4 2} {3 1 2}] [search::longer {3 1 2} {1 4 2}]
} -result {{3 4 2} {3 4 2}}

test char-6.7 {pulse lists of unequal length} -body {
    search::longer {1 2} {1 2 3}
} -returnCodes error -result "search: 2 widths against 3"

test char-6.8 {run count of a table, reference runs included} -body {
    search::runs {{0 0 1 1 6 1 1} {0 0 1 1 7.0 0 1}}
} -result 14

test char-6.9 {points that do not fill the rows} -body {
    set cell {name oc_dlatp_1 outputs {Q {}}}
    set spec {kind setup data D edge rise clock GATE output Q points {{0.0186 0.0186} {0.0186 0.5}} columns 4 load 0.001}
    search::deck $cell $typ netlist.spice {D GATE Q VDD VSS} $spec
} -returnCodes error -result "search: oc_dlatp_1: 2 points do not fill rows of 4"

test char-6.10 {data edge that is neither rise nor fall} -body {
    set cell {name oc_dlatp_1 outputs {Q {}}}
    set spec {kind setup data D edge up clock GATE output Q points {{0.0186 0.0186}} columns 1 load 0.001}
    search::deck $cell $typ netlist.spice {D GATE Q VDD VSS} $spec
} -returnCodes error -result "search: oc_dlatp_1: data edge up"

test char-6.11 {search limit that is no count} -body {
    set codes {}
    foreach limit {0 -3 many} {
        lassign [run_char -limit $limit -out [file join $scratch out] oc_dlatp_1 typ_1p20V_25C] code output
        lappend codes $code [string match "*search limit $limit is not a positive count*" $output]
    }
    set codes
} -result {1 1 1 1 1 1}

test char-6.12 {input with no value in a search deck} -body {
    set cell {name oc_dlatp_1 outputs {Q {}}}
    set spec {kind hold data D edge rise clock GATE output Q points {{0.0186 0.0186}} columns 1 load 0.001}
    search::deck $cell $typ netlist.spice {D GATE SCE Q VDD VSS} $spec
} -returnCodes error -result "deck: oc_dlatp_1: input SCE has no value in the hold search of D"

test char-6.13 {side input held in an arc deck} -body {
    set cell {name oc_dlatp_1 outputs {Q {}}}
    set text [lindex [deck::combinational $cell $typ netlist.spice {D GATE Q VDD VSS} {D Q positive_unate {GATE 1}} {0.0186} {0.001}] 0]
    regexp -all -line {^Vside_GATE GATE 0 \{vdd\}$} $text
} -result 1

# The read-out time of one search must not leak into the next
test char-6.14 {two search decks in a row read the output at the same time} -body {
    set cell {name oc_dlatp_1 outputs {Q {}}}
    set spec {kind setup data D edge rise clock GATE output Q points {{0.0186 0.0186}} columns 1 load 0.001}
    set first [lindex [search::deck $cell $typ netlist.spice {D GATE Q VDD VSS} $spec] 0]
    set second [lindex [search::deck $cell $typ netlist.spice {D GATE Q VDD VSS} $spec] 0]
    list [expr {$first eq $second}] [regexp -all -line {let tcheck = tclose \+ rclock / 2 \+ 1\.025000e-09$} $first]
} -result {1 2}

# ----------------------------------------------------------------------
#  Held states
# ----------------------------------------------------------------------

set latch_cell {name oc_dlatp_1 inputs {D GATE} outputs {Q {}} latch {state IQ data D enable GATE output Q nodes {IQ IQN}}}

test char-7.1 {held state without the stored value} -body {
    deck::held_leakage $latch_cell $typ netlist.spice {D GATE Q VDD VSS} {{D 0 GATE 0}}
} -returnCodes error -result "deck: oc_dlatp_1: leakage state {D 0 GATE 0} gives no stored Q"

test char-7.2 {transparent state that stores the other value} -body {
    deck::held_leakage $latch_cell $typ netlist.spice {D GATE Q VDD VSS} {{D 0 GATE 1 Q 1}}
} -returnCodes error -result "deck: oc_dlatp_1: leakage state {D 0 GATE 1 Q 1} stores Q = 1 while transparent"

test char-7.3 {held state with an input left open} -body {
    deck::held_leakage $latch_cell $typ netlist.spice {D GATE Q VDD VSS} {{D 0 Q 0}}
} -returnCodes error -result "deck: oc_dlatp_1: leakage state {D 0 Q 0} leaves GATE open"

# ivdd i_D i_GATE vout
test char-7.4 {state that lost its stored value} -body {
    deck::leakage_table $latch_cell $typ {{D 1 GATE 0 Q 1}} {{-1e-10 0 0 0.6}}
} -returnCodes error -result "char: oc_dlatp_1: state {D 1 GATE 0 Q 1} did not hold Q = 1 (0.6 V) at typ_1p20V_25C"

test char-7.5 {held state just inside the output bound} -body {
    deck::leakage_table $latch_cell $typ {{D 1 GATE 0 Q 1}} {{-1e-10 0 0 1.081}}
} -result {D&!GATE&Q 120.0}

test char-7.6 {held state just past the output bound} -body {
    deck::leakage_table $latch_cell $typ {{D 0 GATE 0 Q 0}} {{-1e-10 0 0 0.121}}
} -returnCodes error -result "char: oc_dlatp_1: state {D 0 GATE 0 Q 0} did not hold Q = 0 (0.121 V) at typ_1p20V_25C"

file delete -force $scratch
cleanupTests
