# ----------------------------------------------------------------------
#  all.tcl                 Run every Tcl test file
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set here    [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build test tcl]
file mkdir $scratch

configure -testdir $here -tmpdir $scratch -file *.test {*}$argv

# Each file runs in its own tclsh. runAllTests returns 1 when a test or
# a whole file failed, but tclsh would still exit 0 without this check.
if {[runAllTests]} {
    exit 1
}
exit 0
