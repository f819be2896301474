# ----------------------------------------------------------------------
#  char.test               Characteriser inputs and failures
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {corners kitlib cdl deck} {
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

test char-5.9 {run folder gets one thread} -body {
    set handle [open [file join $scratch deck two .spiceinit]]
    set text [read $handle]
    close $handle
    regexp -line {^set num_threads=1$} $text
} -result 1

file delete -force $scratch
cleanupTests
