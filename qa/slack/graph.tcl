# ----------------------------------------------------------------------
#  graph.tcl               Horizontal constraint graph and width bound
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech rules.tcl]

namespace eval slack {
    # Spacing of two layers by rule key; a contact keeps Cnt_f from a gate
    variable spacing {
        Activ,Activ       Act_b
        GatPoly,GatPoly   Gat_b
        Cont,Cont         Cnt_b
        Metal1,Metal1     M1_b
        Via1,Via1         V1_b
        Cont,channel      Cnt_f
        Activ,GatPoly     Gat_d
    }

    # Layers whose shapes join when they touch or overlap
    variable joins {
        Activ,Activ Activ,Cont Activ,channel GatPoly,GatPoly GatPoly,channel GatPoly,Cont
        Cont,Metal1 Metal1,Metal1 Metal1,Via1 channel,GatPoly
    }

    variable site 480
}

proc slack::fail {message} {
    error $message {} SLACK
}

# ----------------------------------------------------------------------
#  Element lists
# ----------------------------------------------------------------------

# Returns a dict: name, width, height, elements (a list of dicts)
proc slack::read_elements {path} {
    if {![file isfile $path]} { fail "$path: file missing" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set cell {}
    set elements {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} { continue }
        if {$ended} { fail "$path: line $number follows the end line" }
        set fields [regexp -all -inline {\S+} $line]
        set garbled "$path: line $number not understood: $line"
        switch -- [lindex $fields 0] {
            cell {
                lassign $fields - name width height
                if {[llength $fields] != 4 || ![string is integer -strict $width]
                    || ![string is integer -strict $height] || $width <= 0} { fail $garbled }
                set cell [dict create name $name width $width height $height]
            }
            element {
                lassign $fields - id kind layer net x1 y1 x2 y2
                if {[llength $fields] != 9 || $cell eq "" || $id != [llength $elements]
                    || $kind ni {channel contact via hwire vwire point rail}} { fail $garbled }
                foreach value [list $x1 $y1 $x2 $y2] {
                    if {![string is integer -strict $value]} { fail $garbled }
                }
                if {$x2 <= $x1 || $y2 <= $y1} { fail $garbled }
                if {$kind eq "channel"} { set layer channel }
                lappend elements [dict create id $id kind $kind layer $layer net $net \
                                      x1 $x1 y1 $y1 x2 $x2 y2 $y2]
            }
            end {
                if {[llength $fields] != 2 || [lindex $fields 1] != [llength $elements]} {
                    fail "$path: end line does not match the elements: $line"
                }
                set ended 1
            }
            default { fail $garbled }
        }
    }
    if {!$ended} { fail "$path: no end line, so the list broke off" }
    if {$cell eq ""} { fail "$path: no cell line" }
    dict set cell elements $elements
    return $cell
}

# ----------------------------------------------------------------------
#  Items and groups
# ----------------------------------------------------------------------

proc slack::joined {a b} {
    variable joins
    set pair "[dict get $a layer],[dict get $b layer]"
    set back "[dict get $b layer],[dict get $a layer]"
    return [expr {$pair in $joins || $back in $joins}]
}

# Overlap, or an edge in common over some length
proc slack::touch {a b} {
    dict with a { lassign [list $x1 $y1 $x2 $y2] ax1 ay1 ax2 ay2 }
    dict with b { lassign [list $x1 $y1 $x2 $y2] bx1 by1 bx2 by2 }
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$dx > 0 && $dy > 0} { return overlap }
    if {$dx == 0 && $dy > 0} { return side }
    if {$dy == 0 && $dx > 0} { return end }
    return ""
}

# Diffusion beside a channel, and every horizontal wire, stretches in x;
# a rail or a wire that spans the cell stretches with it and is left out.
proc slack::roles {cell} {
    set width [dict get $cell width]
    set elements [dict get $cell elements]
    set roles {}
    foreach element $elements {
        set kind [dict get $element kind]
        set role rigid
        if {$kind eq "rail" || ($kind eq "hwire" && [dict get $element x1] <= 0
                                 && [dict get $element x2] >= $width)} {
            set role spanning
        } elseif {$kind eq "hwire"} {
            set role stretch
        } elseif {[dict get $element layer] eq "Activ"} {
            foreach channel $elements {
                if {[dict get $channel kind] ne "channel"} { continue }
                if {[touch $element $channel] eq "side"} { set role stretch }
            }
        }
        lappend roles $role
    }
    return $roles
}

# Rigid elements that overlap or meet end to end, or that meet side by
# side on one layer, keep their drawn offsets: one group, one variable.
proc slack::groups {cell roles} {
    set elements [dict get $cell elements]
    set count [llength $elements]
    set parent {}
    for {set index 0} {$index < $count} {incr index} { lappend parent $index }
    for {set a 0} {$a < $count} {incr a} {
        if {[lindex $roles $a] ne "rigid"} { continue }
        set ea [lindex $elements $a]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {[lindex $roles $b] ne "rigid"} { continue }
            set eb [lindex $elements $b]
            set how [touch $ea $eb]
            if {$how eq "" || ![joined $ea $eb]} { continue }
            if {$how eq "side" && [dict get $ea layer] ne [dict get $eb layer]} { continue }
            set ra [root parent $a]
            set rb [root parent $b]
            if {$ra != $rb} { lset parent $ra $rb }
        }
    }
    set group {}
    set numbers {}
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $roles $index] ne "rigid"} { lappend group -1; continue }
        set top [root parent $index]
        if {![dict exists $numbers $top]} { dict set numbers $top [dict size $numbers] }
        lappend group [dict get $numbers $top]
    }
    return $group
}

proc slack::root {name index} {
    upvar $name parent
    while {[lindex $parent $index] != $index} { set index [lindex $parent $index] }
    return $index
}

# A stretching wire ends on the groups it joins; its ends keep their drawn
# overhang past the outermost of them, so the slide on a landing is 0.
proc slack::anchors {cell roles group} {
    set elements [dict get $cell elements]
    set anchors {}
    foreach element $elements role $roles {
        if {$role ne "stretch"} { lappend anchors {}; continue }
        set left ""
        set right ""
        foreach other $elements other_group $group {
            if {$other_group < 0 || [touch $element $other] eq "" || ![joined $element $other]} { continue }
            if {$left eq "" || [dict get $other x1] < [dict get $left x1]} { set left $other; set left_group $other_group }
            if {$right eq "" || [dict get $other x2] > [dict get $right x2]} { set right $other; set right_group $other_group }
        }
        if {$left eq ""} {
            lappend anchors {}
        } else {
            lappend anchors [list $left_group $right_group]
        }
    }
    return $anchors
}

# ----------------------------------------------------------------------
#  Arcs
# ----------------------------------------------------------------------

proc slack::rule {a b} {
    variable spacing
    set la [dict get $a layer]
    set lb [dict get $b layer]
    foreach pair [list $la,$lb $lb,$la] {
        if {[dict exists $spacing $pair]} { return [dict get $spacing $pair] }
    }
    if {$la eq "channel" && $lb eq "channel"} { return Gat_b }
    foreach {one two} [list $la $lb $lb $la] {
        if {$one eq "channel" && $two eq "GatPoly"} { return Gat_b }
    }
    return ""
}

# Least x gap for a spacing s across a y gap g, as the kit measures it
proc slack::gap {space ygap} {
    if {$ygap <= 0} { return $space }
    if {$ygap >= $space} { return "" }
    set rest [expr {$space * $space - $ygap * $ygap}]
    set root [expr {int(sqrt($rest))}]
    while {$root * $root < $rest} { incr root }
    while {($root - 1) * ($root - 1) >= $rest && $root > 0} { incr root -1 }
    return $root
}

# Builds nodes and arcs: node 0 is the left boundary, 1 the right, and
# group g is node g + 2. Each arc is {from to weight kind}.
proc slack::build {cell} {
    set width [dict get $cell width]
    set elements [dict get $cell elements]
    set roles [roles $cell]
    set group [groups $cell $roles]
    set anchors [anchors $cell $roles $group]

    # A stretching piece that meets no group, such as a sliver between two
    # other stretching pieces, keeps its drawn width as a group of its own
    set next [expr {max(-1, [tcl::mathfunc::max {*}$group]) + 1}]
    for {set index 0} {$index < [llength $roles]} {incr index} {
        if {[lindex $roles $index] eq "stretch" && [lindex $anchors $index] eq ""} {
            lset roles $index rigid
            lset group $index $next
            incr next
        }
    }

    # Drawn left edge of each group
    set origin {}
    foreach element $elements element_group $group {
        if {$element_group < 0} { continue }
        set x [dict get $element x1]
        if {![dict exists $origin $element_group] || $x < [dict get $origin $element_group]} {
            dict set origin $element_group $x
        }
    }

    # Each element's left and right edge on a group node, or none
    set edges {}
    foreach element $elements role $roles element_group $group anchor $anchors {
        switch -- $role {
            rigid {
                set base [dict get $origin $element_group]
                lappend edges [list [expr {$element_group + 2}] [expr {[dict get $element x1] - $base}] \
                                   [expr {$element_group + 2}] [expr {[dict get $element x2] - $base}]]
            }
            stretch {
                if {$anchor eq ""} { lappend edges {}; continue }
                lassign $anchor left right
                set left_base [dict get $origin $left]
                set right_base [dict get $origin $right]
                lappend edges [list [expr {$left + 2}] [expr {[dict get $element x1] - $left_base}] \
                                   [expr {$right + 2}] [expr {[dict get $element x2] - $right_base}]]
            }
            default { lappend edges {} }
        }
    }

    # Channels that each diffusion region meets at its side; the pieces of
    # one net that touch make one region
    variable beside
    set count [llength $elements]
    set parent {}
    for {set index 0} {$index < $count} {incr index} { lappend parent $index }
    set pieces [lsearch -all -exact [lmap element $elements { dict get $element layer }] Activ]
    foreach a $pieces {
        foreach b $pieces {
            if {$b <= $a} { continue }
            set ea [lindex $elements $a]
            set eb [lindex $elements $b]
            if {[dict get $ea net] ne [dict get $eb net] || [touch $ea $eb] eq ""} { continue }
            set ra [root parent $a]
            set rb [root parent $b]
            if {$ra != $rb} { lset parent $ra $rb }
        }
    }
    set regions {}
    foreach index $pieces {
        set element [lindex $elements $index]
        foreach channel $elements {
            if {[dict get $channel kind] eq "channel" && [touch $element $channel] eq "side"} {
                dict lappend regions [root parent $index] [dict get $channel id]
            }
        }
    }
    variable gates
    set gates {}
    foreach element $elements {
        if {[dict get $element kind] eq "channel"} { dict set gates [dict get $element id] [dict get $element net] }
    }
    set beside {}
    for {set index 0} {$index < $count} {incr index} {
        set top [root parent $index]
        dict set beside $index [expr {[dict exists $regions $top] ? [dict get $regions $top] : {}}]
    }

    set arcs {}

    # Boundaries: every element keeps half of its layer's spacing inside
    foreach element $elements edge $edges {
        if {$edge eq ""} { continue }
        set key [rule $element $element]
        if {$key eq ""} { continue }
        set half [expr {([rules::nm $key] + 1) / 2}]
        lassign $edge left_node left_offset right_node right_offset
        lappend arcs [list 0 $left_node [expr {$half - $left_offset}] boundary]
        lappend arcs [list $right_node 1 [expr {$right_offset + $half}] boundary]
    }

    # Separations, by a sweep in y over pairs whose extents come within
    # the widest spacing; pairs apart in y by a spacing or more need none
    set widest 0
    foreach key {Act_b Gat_b Cnt_b M1_b V1_b Cnt_f Gat_d} {
        set widest [expr {max($widest, [rules::nm $key])}]
    }
    set order [lsort -integer -command [list apply {{elements a b} {
        expr {[dict get [lindex $elements $a] y1] - [dict get [lindex $elements $b] y1]}
    }} $elements] [lsearch -all [lrepeat [llength $elements] x] x]]
    set active {}
    foreach index $order {
        set element [lindex $elements $index]
        set y1 [dict get $element y1]
        set active [lmap other $active {
            expr {[dict get [lindex $elements $other] y2] + $widest > $y1 ? $other : [continue]}
        }]
        foreach other $active {
            set arc [separation [lindex $elements $other] [lindex $edges $other] $element [lindex $edges $index]]
            if {$arc ne ""} { lappend arcs $arc }
        }
        lappend active $index
    }
    return [dict create nodes [expr {[dict size $origin] + 2}] arcs $arcs origin $origin group $group \
                roles $roles edges $edges]
}

proc slack::intersect {one two} {
    return [lmap item $one { expr {$item in $two ? $item : [continue]} }]
}

proc slack::separation {a edge_a b edge_b} {
    if {$edge_a eq "" || $edge_b eq ""} { return "" }
    set key [rule $a $b]
    if {$key eq ""} { return "" }
    set same [expr {[dict get $a net] eq [dict get $b net]}]
    if {$same && [dict get $a layer] ni {Cont Via1}} { return "" }

    # Source and drain of one transistor are one diffusion across its gate,
    # and a gate's own contact is no other gate
    variable beside
    if {$key eq "Act_b" && [llength [intersect [dict get $beside [dict get $a id]] [dict get $beside [dict get $b id]]]]} {
        return ""
    }
    if {$key eq "Cnt_f" && $same} { return "" }

    # A gate's own poly beside its own diffusion keeps no field spacing
    if {$key eq "Gat_d"} {
        lassign [expr {[dict get $a layer] eq "Activ" ? [list $a $b] : [list $b $a]}] diffusion poly
        variable gates
        foreach channel [dict get $beside [dict get $diffusion id]] {
            if {[dict get $gates $channel] eq [dict get $poly net]} { return "" }
        }
    }
    set ygap [expr {max([dict get $a y1], [dict get $b y1]) - min([dict get $a y2], [dict get $b y2])}]
    set need [gap [rules::nm $key] $ygap]
    if {$need eq ""} { return "" }

    # Drawn order in x; shapes that overlap in x are held apart in y
    if {[dict get $a x2] <= [dict get $b x1]} {
        lassign [list $a $edge_a $b $edge_b] left left_edge right right_edge
    } elseif {[dict get $b x2] <= [dict get $a x1]} {
        lassign [list $b $edge_b $a $edge_a] left left_edge right right_edge
    } else {
        return ""
    }
    lassign $left_edge - - from from_offset
    lassign $right_edge to to_offset
    if {$from == $to} { return "" }
    return [list $from $to [expr {$from_offset + $need - $to_offset}] simple]
}

# ----------------------------------------------------------------------
#  Longest path
# ----------------------------------------------------------------------

# Longest paths from the left boundary, passing over the arcs in the
# groups' drawn order until nothing changes. Groups can interleave, so
# an arc may point back; a cycle is legal unless it is positive, which
# a pass count beyond the node count shows.
proc slack::longest {nodes arcs {order {}}} {
    if {![llength $order]} {
        for {set node 0} {$node < $nodes} {incr node} { lappend order $node }
    }
    set outgoing [lrepeat $nodes {}]
    foreach arc $arcs {
        lassign $arc from to weight
        if {$from < 0 || $to < 0 || $from >= $nodes || $to >= $nodes} { fail "an arc names node $from or $to" }
        if {$from == $to} {
            if {$weight > 0} { fail "a positive cycle on node $from" }
            continue
        }
        lset outgoing $from [concat [lindex $outgoing $from] [list [list $to $weight]]]
    }
    set distance [lrepeat $nodes ""]
    set before [lrepeat $nodes ""]
    lset distance 0 0
    set passes 0
    while 1 {
        set changed 0
        foreach node $order {
            set here [lindex $distance $node]
            if {$here eq ""} { continue }
            foreach pair [lindex $outgoing $node] {
                lassign $pair to weight
                set there [lindex $distance $to]
                if {$there eq "" || $here + $weight > $there} {
                    lset distance $to [expr {$here + $weight}]
                    lset before $to $node
                    set changed 1
                }
            }
        }
        if {!$changed} { break }
        if {[incr passes] > $nodes} { fail "a positive cycle: the longest paths never settle" }
    }
    if {[lindex $distance 1] eq ""} { fail "the right boundary is not reached" }
    set path [list 1]
    while {[lindex $path 0] != 0} {
        set path [linsert $path 0 [lindex $before [lindex $path 0]]]
        if {[llength $path] > $nodes} { fail "the critical path does not end at the left boundary" }
    }
    return [list [lindex $distance 1] $path]
}

# Sites taken by a width in nm, rounded up in integers
proc slack::sites {nm} {
    variable site
    return [expr {($nm + $site - 1) / $site}]
}

# ----------------------------------------------------------------------
#  Files and report
# ----------------------------------------------------------------------

# The first element of each group, which names the group's node
proc slack::firsts {cell graph} {
    set first {}
    foreach element [dict get $cell elements] element_group [dict get $graph group] {
        if {$element_group >= 0 && ![dict exists $first $element_group]} { dict set first $element_group $element }
    }
    return $first
}

proc slack::write_arcs {path cell graph} {
    set handle [open $path w]
    puts $handle "# arcs of [dict get $cell name] for compaction in x, nm, written by qa/slack/graph.tcl"
    puts $handle "cell  [dict get $cell name]  [dict get $cell width]  [dict get $cell height]"
    puts $handle "node  0  left  -  -  -  0  0  0  [dict get $cell height]"
    puts $handle "node  1  right  -  -  -  [dict get $cell width]  0  [dict get $cell width]  [dict get $cell height]"
    set first [firsts $cell $graph]
    for {set index 0} {$index < [dict size [dict get $graph origin]]} {incr index} {
        set element [dict get $first $index]
        set kind [expr {[dict get $element kind] in {hwire vwire} ? [dict get $element kind] : "symbol"}]
        set layer [expr {[dict get $element layer] eq "channel" ? "GatPoly" : [dict get $element layer]}]
        puts $handle [join [list node [expr {$index + 2}] $kind $index $layer [dict get $element net] \
                                [dict get $element x1] [dict get $element y1] [dict get $element x2] \
                                [dict get $element y2]] "  "]
    }
    foreach arc [dict get $graph arcs] {
        puts $handle "arc  [join $arc {  }]"
    }
    puts $handle "end  [dict get $graph nodes]  [llength [dict get $graph arcs]]"
    close $handle
}

proc slack::describe {cell graph path} {
    set first [firsts $cell $graph]
    set words {}
    foreach node $path {
        if {$node < 2} { lappend words [expr {$node == 0 ? "left" : "right"}]; continue }
        set element [dict get $first [expr {$node - 2}]]
        lappend words [format "%s.%s(%.3f %.3f)" [dict get $element layer] [dict get $element net] \
                           [expr {[dict get $element x1] / 1000.0}] [expr {[dict get $element y1] / 1000.0}]]
    }
    return [join $words " "]
}

# Drawn extent of each group, as {x1 x2}
proc slack::extents {cell graph} {
    set extents {}
    foreach element [dict get $cell elements] element_group [dict get $graph group] {
        if {$element_group < 0} { continue }
        set x1 [dict get $element x1]
        set x2 [dict get $element x2]
        if {[dict exists $extents $element_group]} {
            lassign [dict get $extents $element_group] low high
            set x1 [expr {min($x1, $low)}]
            set x2 [expr {max($x2, $high)}]
        }
        dict set extents $element_group [list $x1 $x2]
    }
    return $extents
}

# Groups interleave in real cells, so an arc may run against the order of
# the groups' left edges; one whose head lies wholly left of its tail as
# drawn contradicts the drawn order and is an error.
proc slack::check_order {extents arcs} {
    foreach arc $arcs {
        lassign $arc from to
        if {$from < 2 || $to < 2} { continue }
        lassign [dict get $extents [expr {$from - 2}]] from_left
        lassign [dict get $extents [expr {$to - 2}]] - to_right
        if {$to_right <= $from_left} {
            fail "a backward arc from node $from to node $to, whose group lies wholly left of it"
        }
    }
}

proc slack::judge {elements_path arcs_path} {
    set cell [read_elements $elements_path]
    set graph [build $cell]
    check_order [extents $cell $graph] [dict get $graph arcs]
    set origin [dict get $graph origin]
    set order [concat 0 [lmap group [lsort -integer -command [list apply {{origin a b} {
        expr {[dict get $origin $a] - [dict get $origin $b]}
    }} $origin] [dict keys $origin]] { expr {$group + 2} }] 1]
    lassign [longest [dict get $graph nodes] [dict get $graph arcs] $order] bound path
    write_arcs $arcs_path $cell $graph
    set width [dict get $cell width]
    return [dict create name [dict get $cell name] width $width bound $bound \
                width_sites [sites $width] bound_sites [sites $bound] \
                excess [expr {[sites $width] - [sites $bound]}] arcs [llength [dict get $graph arcs]] \
                path [describe $cell $graph $path]]
}
