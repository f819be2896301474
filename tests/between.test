# ----------------------------------------------------------------------
#  between.test            Table grids, Liberty reader, between-point check
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char between.tcl]

set scratch [file join $root build test tcl between]
file delete -force $scratch
file mkdir $scratch

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Liberty with one cell; each table is {pin related type group indices rows}
proc liberty_text {tables} {
    set lines [list "library (test) \{" "  /* written by between.test */" "  cell (c) \{"]
    foreach table $tables {
        lassign $table pin related type group indices rows
        lappend lines "    pin ($pin) \{" "      timing () \{" \
            "        related_pin : \"$related\";" "        timing_type : $type;" "        $group (t) \{"
        set number 0
        foreach index $indices {
            lappend lines "          index_[incr number] (\"[join $index {, }]\");"
        }
        set quoted [lmap row $rows {string cat \" [join $row {, }] \"}]
        lappend lines "          values ( \\" "            [join $quoted ", \\\n            "] \\" "          );"
        lappend lines "        \}" "      \}" "    \}"
    }
    lappend lines "  \}" "\}"
    return [join $lines \n]
}

# Returns {exit_code output} of one between.tcl run, stderr merged in
proc run_between {args} {
    set script [file join $::root char between.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# delay table 0.1 ns at 1 fF to 0.3 ns at 21 fF, slews 10 and 30 ps
set delay {Y A combinational cell_rise {{0.01 0.03} {0.001 0.021}} {{0.1 0.3} {0.1 0.3}}}

# ----------------------------------------------------------------------
#  Grids
# ----------------------------------------------------------------------

test between-1.1 {merge keeps the kit's values and sorts added ones in} -body {
    grid::merge {0.0186 0.0966 0.3} {0.05 0.0966 0.01}
} -result {0.01 0.0186 0.05 0.0966 0.3}

test between-1.2 {product grid holds every kit index value} -body {
    set kit [kitlib::path typ_1p20V_25C]
    set grid [grid::get $kit]
    set missing {}
    dict for {key source} $grid::kit_templates {
        lassign $source template axis
        foreach value [lindex [kitlib::template $kit $template] $axis] {
            if {[lsearch -real [dict get $grid $key] $value] < 0} {
                lappend missing "$key $value"
            }
        }
    }
    set missing
} -result {}

test between-1.3 {product grid holds the capacitance point} -body {
    set grid [grid::get [kitlib::path typ_1p20V_25C]]
    lassign $grid::capacitance_point slew load
    list [expr {[lsearch -real [dict get $grid delay_slews] $slew] >= 0}] \
         [expr {[lsearch -real [dict get $grid delay_loads] $load] >= 0}]
} -result {1 1}

test between-1.4 {override file replaces one index} -setup {
    set path [scratch_file override.tcl "dict set grid pulse_slews {0.02 0.5}\n"]
} -body {
    dict get [grid::get [kitlib::path typ_1p20V_25C] $path] pulse_slews
} -result {0.02 0.5}

test between-1.5 {override with an unknown index} -setup {
    set path [scratch_file unknown.tcl "dict set grid pulse_width {0.02 0.5}\n"]
} -body {
    grid::get [kitlib::path typ_1p20V_25C] $path
} -returnCodes error -result "grid: [file join $scratch unknown.tcl]: unknown index pulse_width"

test between-1.6 {override file missing} -body {
    grid::get [kitlib::path typ_1p20V_25C] [file join $scratch absent.tcl]
} -returnCodes error -result "grid: [file join $scratch absent.tcl]: file missing"

test between-1.7 {garbled override file} -setup {
    set path [scratch_file garbled.tcl "dict set grid pulse_slews \{0.02 0.5\n"]
} -body {
    grid::get [kitlib::path typ_1p20V_25C] $path
} -returnCodes error -match glob -result "grid: [file join $scratch garbled.tcl]: *"

test between-1.8 {index that falls} -body {
    grid::check delay_loads {0.001 0.005 0.0025}
} -returnCodes error -result {grid: delay_loads does not rise at 0.0025}

test between-1.9 {index with a zero} -body {
    grid::check delay_loads {0 0.005}
} -returnCodes error -result {grid: delay_loads value '0' is not a positive number}

test between-1.10 {index of one value} -body {
    grid::check pulse_slews {0.02}
} -returnCodes error -result {grid: pulse_slews has 1 values, at least 2 needed}

test between-1.11 {index value that is no number} -body {
    grid::check pulse_slews {0.02 5p}
} -returnCodes error -result {grid: pulse_slews value '5p' is not a positive number}

# ----------------------------------------------------------------------
#  Liberty reader and interpolation
# ----------------------------------------------------------------------

test between-2.1 {tables of a committed Liberty} -body {
    set tables [libread::tables [file join $root lib typ_1p20V_25C oc_dlatp_1.lib]]
    lmap table $tables {string cat [dict get $table type] / [dict get $table group]}
} -result {setup_falling/rise_constraint setup_falling/fall_constraint hold_falling/rise_constraint hold_falling/fall_constraint min_pulse_width/rise_constraint combinational/cell_rise combinational/rise_transition combinational/cell_fall combinational/fall_transition rising_edge/cell_rise rising_edge/rise_transition rising_edge/cell_fall rising_edge/fall_transition}

test between-2.2 {table of one index} -setup {
    set path [scratch_file pulse.lib [liberty_text {{G G min_pulse_width rise_constraint {{0.01 0.03 0.05}} {{0.1 0.2 0.6}}}}]]
} -body {
    set table [lindex [libread::tables $path] 0]
    list [dict get $table indices] [libread::interpolate $table {0.02}] [libread::interpolate $table {0.04}]
} -result {{{0.01 0.03 0.05}} 0.15000000000000002 0.4}

test between-2.3 {bilinear value at a centre and on the edges} -setup {
    set path [scratch_file delay.lib [liberty_text [list {Y A combinational cell_rise {{1 3} {10 20}} {{1 2} {3 5}}}]]]
} -body {
    set table [lindex [libread::tables $path] 0]
    list [libread::interpolate $table {2 15}] [libread::interpolate $table {1 20}] [libread::interpolate $table {3 10}]
} -result {2.75 2.0 3.0}

test between-2.4 {missing Liberty} -body {
    libread::tables [file join $scratch absent.lib]
} -returnCodes error -result "libread: [file join $scratch absent.lib]: file missing"

test between-2.5 {garbled value names the file and the table} -setup {
    set path [scratch_file garbled.lib [liberty_text {{Y A combinational cell_rise {{1 3} {10 20}} {{1 2} {3 5x}}}}]]
} -body {
    libread::tables $path
} -returnCodes error -result "libread: [file join $scratch garbled.lib]: c Y combinational of A cell_rise values: '5x' is not a number"

test between-2.6 {values that do not fill the index} -setup {
    set path [scratch_file short.lib [liberty_text {{Y A combinational cell_rise {{1 3} {10 20}} {{1 2} {3}}}}]]
} -body {
    libread::tables $path
} -returnCodes error -result "libread: [file join $scratch short.lib]: c Y combinational of A cell_rise values do not fill 2x2"

test between-2.7 {group not closed} -setup {
    set path [scratch_file open.lib "library (x) \{\n  cell (c) \{\n"]
} -body {
    libread::tables $path
} -returnCodes error -result "libread: [file join $scratch open.lib]: '\}' expected, the end found"

test between-2.8 {string not closed} -setup {
    set path [scratch_file string.lib "library (x) \{\n  date : \"2026;\n\}\n"]
} -body {
    libread::tables $path
} -returnCodes error -result "libread: [file join $scratch string.lib]: string not closed"

test between-2.9 {file without a library group} -setup {
    set path [scratch_file other.lib "cell (x) \{\n\}\n"]
} -body {
    libread::tables $path
} -returnCodes error -result "libread: [file join $scratch other.lib]: no library group"

# ----------------------------------------------------------------------
#  Checking grids
# ----------------------------------------------------------------------

test between-3.1 {rows move the slews to their midpoints} -setup {
    set path [scratch_file grid.lib [liberty_text [list $delay \
        {D G setup_falling rise_constraint {{0.02 0.5} {0.02 0.5 1.2}} {{1 2 3} {4 5 6}}} \
        {G G min_pulse_width rise_constraint {{0.02 0.5 1.2}} {{1 2 3}}}]]]
} -body {
    lassign [run_between grid $path rows] code output
    list $code [lrange [split $output \n] 1 end]
} -result {0 {{dict set grid delay_slews {0.02}} {dict set grid delay_loads {0.001 0.021}}}}

test between-3.2 {columns and centres} -setup {
    set path [scratch_file grid.lib [liberty_text [list $delay]]]
} -body {
    list [lrange [split [lindex [run_between grid $path columns] 1] \n] 1 end] \
         [lrange [split [lindex [run_between grid $path centres] 1] \n] 1 end]
} -result {{{dict set grid delay_slews {0.01 0.03}} {dict set grid delay_loads {0.011}}} {{dict set grid delay_slews {0.02}} {dict set grid delay_loads {0.011}}}}

test between-3.3 {unknown checking grid} -setup {
    set path [scratch_file grid.lib [liberty_text [list $delay]]]
} -body {
    run_between grid $path diagonal
} -result {2 {between: checking grid diagonal is not rows, columns or centres}}

test between-3.4 {two delay tables on different grids} -setup {
    set path [scratch_file two.lib [liberty_text [list $delay \
        {Y A combinational cell_fall {{0.01 0.04} {0.001 0.021}} {{0.1 0.3} {0.1 0.3}}}]]]
} -body {
    run_between grid $path rows
} -result [list 2 "between: [file join $scratch two.lib]: two delay tables on the grids {{0.01 0.03} {0.001 0.021}} and {{0.01 0.04} {0.001 0.021}}"]

test between-3.5 {grid of a Liberty without a delay table} -setup {
    set path [scratch_file nodelay.lib [liberty_text {{G G min_pulse_width rise_constraint {{0.02 0.5}} {{1 2}}}}]]
} -body {
    run_between grid $path rows
} -result [list 2 "between: [file join $scratch nodelay.lib]: no delay or slew table"]

# ----------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------

# checked table at the centre 10 ps / 11 fF, where the table under test
# gives 0.2 ns; the limit there is 5% of the simulated value
proc checked_at {name value} {
    scratch_file $name [liberty_text [list [list Y A combinational cell_rise {{0.02} {0.011}} [list [list $value]]]]]
}

test between-4.1 {just inside the limit, simulated above and below} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay]]]
    set low [checked_at low.lib 0.1905]
    set high [checked_at high.lib 0.2105]
} -body {
    list [lindex [run_between compare $tested $low] 0] [lindex [run_between compare $tested $high] 0]
} -result {0 0}

test between-4.2 {just past the limit, simulated above and below} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay]]]
    set low [checked_at low.lib 0.1904]
    set high [checked_at high.lib 0.2106]
} -body {
    set lines {}
    foreach path [list $low $high] {
        lassign [run_between compare $tested $path] code output
        lappend lines $code [lindex [split $output \n] 0]
    }
    set lines
} -result {1 {miss  c Y A combinational cell_rise at 20 ps, 11 fF: simulated 190.4 ps, table 200.0 ps, limit 9.5 ps} 1 {miss  c Y A combinational cell_rise at 20 ps, 11 fF: simulated 210.6 ps, table 200.0 ps, limit 10.5 ps}}

test between-4.3 {2 ps floor for small values, just inside and just past} -setup {
    set tested [scratch_file small.lib [liberty_text {{Y A combinational cell_rise {{0.01 0.03} {0.001 0.021}} {{0.01 0.01} {0.01 0.01}}}}]]
    set inside [checked_at inside.lib 0.0119]
    set past [checked_at past.lib 0.0121]
} -body {
    list [lindex [run_between compare $tested $inside] 0] [lindex [run_between compare $tested $past] 0]
} -result {0 1}

test between-4.4 {worst point of a table, in both orders} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay]]]
    set first [scratch_file first.lib [liberty_text {{Y A combinational cell_rise {{0.02} {0.006 0.016}} {{0.145 0.252}}}}]]
    set second [scratch_file second.lib [liberty_text {{Y A combinational cell_rise {{0.02} {0.006 0.016}} {{0.152 0.26}}}}]]
} -body {
    list [lindex [split [lindex [run_between compare $tested $first] 1] \n] 0] \
         [lindex [split [lindex [run_between compare $tested $second] 1] \n] 0]
} -result {{table c Y A combinational cell_rise: 2 points, worst 0.69 of the limit at 20 ps, 6 fF (simulated 145.0 ps, error +5.0 ps)} {table c Y A combinational cell_rise: 2 points, worst 0.77 of the limit at 20 ps, 16 fF (simulated 260.0 ps, error -10.0 ps)}}

test between-4.5 {checked Liberty without one of the tables} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay \
        {Y A combinational cell_fall {{0.01 0.03} {0.001 0.021}} {{0.1 0.3} {0.1 0.3}}}]]]
    set checked [checked_at only_rise.lib 0.2]
} -body {
    run_between compare $tested $checked
} -result [list 2 "between: [file join $scratch only_rise.lib]: no table c Y A combinational cell_fall"]

test between-4.6 {checked point outside the table} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay]]]
    set outside [scratch_file outside.lib [liberty_text {{Y A combinational cell_rise {{0.02} {0.03}} {{0.2}}}}]]
} -body {
    run_between compare $tested $outside
} -result {2 {between: c Y A combinational cell_rise: point {0.02 0.03} lies outside the table}}

test between-4.7 {garbled checked Liberty} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay]]]
    set garbled [checked_at garbled.lib 0.2x]
} -body {
    lindex [run_between compare $tested $garbled] 0
} -result 2

test between-4.8 {Liberty under test missing} -body {
    run_between compare [file join $scratch absent.lib] [file join $scratch absent.lib]
} -result [list 2 "libread: [file join $scratch absent.lib]: file missing"]

test between-4.9 {summary line} -setup {
    set tested [scratch_file tested.lib [liberty_text [list $delay]]]
    set checked [checked_at centre.lib 0.2]
} -body {
    lindex [split [lindex [run_between compare $tested $checked] 1] \n] end
} -result {checked 1 tables at 1 points between index values, 0 beyond the limit}

# ----------------------------------------------------------------------
#  Probes of the searched tables
# ----------------------------------------------------------------------

test between-5.1 {bounds of a large positive value take the share} -body {
    lmap value [between::bounds 0.1] {format %.6f $value}
} -result {0.095238 0.105263}

test between-5.2 {bounds of a large negative value take the share} -body {
    lmap value [between::bounds -0.1] {format %.6f $value}
} -result {-0.105263 -0.095238}

test between-5.3 {bounds of a small value take the floor} -body {
    list [lmap value [between::bounds 0.01] {format %.6f $value}] [lmap value [between::bounds 0] {format %.6f $value}]
} -result {{0.008000 0.012000} {-0.002000 0.002000}}

# at a bound the threshold is exactly 5% or 2 ps from the value
test between-5.4 {each bound lies on the limit} -body {
    set errors {}
    foreach value {0.1 -0.1 0.01 -0.01} {
        foreach bound [between::bounds $value] {
            lappend errors [format %.6f [expr {abs($value - $bound) - max(0.05 * abs($bound), 0.002)}]]
        }
    }
    set errors
} -result {0.000000 0.000000 0.000000 0.000000 0.000000 0.000000 0.000000 0.000000}

test between-5.5 {one search within the limit} -body {
    between::verdict {{0 1}}
} -result within

test between-5.6 {one search that fails at the high bound} -body {
    between::verdict {{0 0}}
} -result fails

test between-5.7 {one search that passes at the low bound} -body {
    between::verdict {{1 1}}
} -result meets

# a pulse width is the longer of two searches: the table is too long only
# when both pass at the low bound, too short when either fails high
test between-5.8 {two searches, in both orders} -body {
    list [between::verdict {{1 1} {0 1}}] [between::verdict {{0 1} {1 1}}] \
         [between::verdict {{1 1} {1 0}}] [between::verdict {{1 0} {1 1}}] [between::verdict {{1 1} {1 1}}]
} -result {within within fails fails meets}

test between-5.9 {garbled probe result} -body {
    between::verdict {{0 yes}}
} -returnCodes error -result {between: probe result {0 yes} is not two flags}

test between-5.10 {unknown checking grid of a probe} -setup {
    set path [scratch_file grid.lib [liberty_text [list $delay]]]
} -body {
    run_between probe $path diagonal oc_dlatp_1 typ_1p20V_25C
} -result {2 {between: checking grid diagonal is not rows, columns or centres}}

test between-5.11 {probe without the extracted netlist} -setup {
    set path [scratch_file grid.lib [liberty_text [list $delay]]]
} -body {
    run_between probe -netlists [file join $scratch none] $path rows oc_dlatp_1 typ_1p20V_25C
} -result [list 2 "char: [file join $scratch none oc_dlatp_1.spice]: file missing (run signoff extract first)"]

test between-5.12 {probe of a cell without a searched table} -setup {
    set path [scratch_file grid.lib [liberty_text [list $delay]]]
    set netlists [file join $scratch netlists]
    file mkdir $netlists
    scratch_file [file join netlists oc_clkinv_1.spice] "* empty\n"
} -body {
    run_between probe -netlists $netlists $path rows oc_clkinv_1 typ_1p20V_25C
} -result {0 {probed 0 searched tables at 0 rows points between index values, 0 beyond the limit}}

cleanupTests
