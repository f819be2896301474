# ----------------------------------------------------------------------
#  slack.test              Constraint graph and width bound
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root qa slack graph.tcl]

# An element list in a temporary file
proc elements {name width rows} {
    set path [makeFile "" $name.elements]
    set handle [open $path w]
    puts $handle "cell  $name  $width  3780"
    set id 0
    foreach row $rows {
        puts $handle "element  $id  $row"
        incr id
    }
    puts $handle "end  $id"
    close $handle
    return $path
}

proc judge {path} {
    set arcs [file rootname $path].arcs
    set result [slack::judge $path $arcs]
    file delete $arcs
    return $result
}

# ----------------------------------------------------------------------
#  Longest path
# ----------------------------------------------------------------------

# Arcs of 2, 3 and 4 lambda, lambda 1000 nm: the path over node 2 is 5,
# and the direct arc of 4 is redundant
test slack-1.1 {figure 4.17 of the thesis} -body {
    lindex [slack::longest 3 {{0 2 2000 simple} {2 1 3000 simple} {0 1 4000 simple}}] 0
} -result 5000

test slack-1.2 {the longer of two paths, listed first} -body {
    slack::longest 4 {{0 3 2000 simple} {3 1 1500 simple} {0 2 1000 simple} {2 1 2000 simple}}
} -result {3500 {0 3 1}}

test slack-1.3 {the longer of two paths, listed second} -body {
    slack::longest 4 {{0 2 1000 simple} {2 1 2000 simple} {0 3 2000 simple} {3 1 1500 simple}}
} -result {3500 {0 3 1}}

test slack-1.4 {a cycle of zero, as interleaved groups make} -body {
    lindex [slack::longest 4 {{0 2 100 simple} {2 3 0 simple} {3 2 0 simple} {3 1 50 simple}}] 0
} -result 150

test slack-1.5 {a positive cycle} -body {
    slack::longest 4 {{0 2 100 simple} {2 3 10 simple} {3 2 -5 simple} {3 1 50 simple}}
} -returnCodes error -match glob -result {a positive cycle*}

test slack-1.6 {a right boundary that nothing reaches} -body {
    slack::longest 3 {{0 2 100 simple}}
} -returnCodes error -result {the right boundary is not reached}

test slack-1.7 {a backward arc} -body {
    slack::check_order {0 {1000 1200} 1 {100 300}} {{2 3 100 simple}}
} -returnCodes error -match glob -result {a backward arc from node 2 to node 3*}

test slack-1.8 {an arc between groups that overlap in x is no backward arc} -body {
    slack::check_order {0 {1000 1200} 1 {1100 1300}} {{3 2 100 simple}}
} -result {}

# ----------------------------------------------------------------------
#  Sites and gaps
# ----------------------------------------------------------------------

test slack-2.1 {7200 nm is 15 sites} -body { slack::sites 7200 } -result 15
test slack-2.2 {7201 nm is 16 sites} -body { slack::sites 7201 } -result 16
test slack-2.3 {7199 nm is 15 sites} -body { slack::sites 7199 } -result 15

# 180 nm across a 100 nm y gap needs ceil(sqrt(180^2 - 100^2)) = 150 nm
test slack-2.4 {Euclidean gap} -body { slack::gap 180 100 } -result 150
test slack-2.5 {shapes that overlap in y take the whole spacing} -body { slack::gap 180 -20 } -result 180
test slack-2.6 {shapes a spacing apart in y need none} -body { slack::gap 180 180 } -result {}
test slack-2.7 {one nm less in y} -body { slack::gap 180 179 } -result 19

# ----------------------------------------------------------------------
#  Cells
# ----------------------------------------------------------------------

# Three Metal1 wires of three nets side by side: half of M1_b (0.09 um)
# from each edge, widths 0.20, 0.16 and 0.30 um, M1_b (0.18 um) between
# them: 0.09 + 0.20 + 0.18 + 0.16 + 0.18 + 0.30 + 0.09 = 1.20 um, which
# is 3 sites in a cell of 5
test slack-3.1 {three wires worked out by hand} -body {
    set result [judge [elements three 2400 {
        {vwire Metal1 A  200 500  400 1500}
        {vwire Metal1 B 1000 500 1160 1500}
        {vwire Metal1 C 1800 500 2100 1500}
    }]]
    dict with result { list $bound $width_sites $bound_sites $excess }
} -result {1200 5 3 2}

test slack-3.2 {the same wires in the reverse order of the list} -body {
    set result [judge [elements reverse 2400 {
        {vwire Metal1 C 1800 500 2100 1500}
        {vwire Metal1 B 1000 500 1160 1500}
        {vwire Metal1 A  200 500  400 1500}
    }]]
    dict get $result bound
} -result 1200

# Two 0.16 um wires 0.10 um apart in a one-site cell: the bound is
# 0.09 + 0.16 + 0.18 + 0.16 + 0.09 = 0.68 um, 2 sites, so the excess is
# minus one and reported as it is
test slack-3.3 {a negative excess} -body {
    set result [judge [elements narrow 480 {
        {vwire Metal1 A  60 500 220 1500}
        {vwire Metal1 B 320 500 480 1500}
    }]]
    dict with result { list $bound $excess }
} -result {680 -1}

# Wires of one net may meet, so they keep no spacing between them
test slack-3.4 {wires of one net} -body {
    set result [judge [elements same 2400 {
        {vwire Metal1 A  200 500  400 1500}
        {vwire Metal1 A 1000 500 1160 1500}
    }]]
    dict get $result bound
} -result 380

# A horizontal wire joins two vertical wires of net A and stretches, and
# its right end stays on the right one, 0.18 um from net B's wire: the
# right wire may come to the left edge (0.09 um), so B starts at
# 0.09 + 0.16 + 0.18 = 0.43 um and the bound is 0.43 + 0.16 + 0.09 um
test slack-3.5 {a horizontal wire stretches between its groups} -body {
    set result [judge [elements stretch 2400 {
        {vwire Metal1 A  200 300  360 1500}
        {hwire Metal1 A  200 500 1000  660}
        {vwire Metal1 A  840 300 1000 1500}
        {vwire Metal1 B 1500 300 1660 1500}
    }]]
    dict get $result bound
} -result 680

# A horizontal wire that joins no group keeps its drawn 0.80 um:
# 0.09 + 0.80 + 0.18 + 0.16 + 0.09 = 1.32 um
test slack-3.6 {a stretching piece alone keeps its width} -body {
    set result [judge [elements alone 2400 {
        {hwire Metal1 A  200 500 1000  660}
        {vwire Metal1 B 1500 300 1660 1500}
    }]]
    dict get $result bound
} -result 1320

# ----------------------------------------------------------------------
#  Element lists that cannot be read
# ----------------------------------------------------------------------

test slack-4.1 {missing list} -body {
    slack::read_elements [file join [temporaryDirectory] absent.elements]
} -returnCodes error -match glob -result {*absent.elements: file missing}

test slack-4.2 {no end line} -body {
    set path [makeFile "cell x 480 3780\nelement 0 vwire Metal1 A 0 0 100 100" broken.elements]
    slack::read_elements $path
} -returnCodes error -match glob -result {*no end line*}

test slack-4.3 {a count that disagrees} -body {
    set path [makeFile "cell x 480 3780\nelement 0 vwire Metal1 A 0 0 100 100\nend 2" count.elements]
    slack::read_elements $path
} -returnCodes error -match glob -result {*end line does not match*}

test slack-4.4 {an element it cannot classify} -body {
    set path [makeFile "cell x 480 3780\nelement 0 blob Metal1 A 0 0 100 100\nend 1" kind.elements]
    slack::read_elements $path
} -returnCodes error -match glob -result {*not understood*}

test slack-4.5 {a coordinate that is no integer} -body {
    set path [makeFile "cell x 480 3780\nelement 0 vwire Metal1 A 0 0 100.5 100\nend 1" real.elements]
    slack::read_elements $path
} -returnCodes error -match glob -result {*not understood*}

cleanupTests
