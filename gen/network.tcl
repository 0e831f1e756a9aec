# Switch networks

namespace eval snarl::gen {
    variable pathLimit 100000
    variable stepLimit 1000000
}

# Map a tree to a series-parallel network between the nets HIGH and LOW.
# A network is a dict of polarity, high, low, nodes (terminals first),
# switches, each {literal LITERAL ends {NODE NODE}}, and rotation, which gives
# the switches at each node by index in counterclockwise order. The network is
# drawn with HIGH on top and LOW at the bottom, parallel branches from left to
# right and series chains from top to bottom, so both terminals lie on the
# outer face. The first child of a series chain sits at HIGH, which is the
# output for a pull-down and VPWR for a pull-up. Internal nodes are named
# PREFIX1, PREFIX2 and so on by canonicalize, so the names follow from the
# graph and not from the order of construction.
proc snarl::gen::network {tree polarity high low prefix} {
    set build [dict create switches {} count 0 rotation {}]
    lassign [Embed build $tree $high $low] downward upward
    dict set build rotation $high $downward
    dict set build rotation $low [lreverse $upward]

    set nodes [list $high $low]
    foreach switch [dict get $build switches] {
        foreach end [dict get $switch ends] {
            if {$end ni $nodes} { lappend nodes $end }
        }
    }
    set network [dict create polarity $polarity high $high low $low \
        nodes $nodes switches [dict get $build switches] \
        rotation [dict get $build rotation]]
    return [canonicalize $network $prefix]
}

# Place TREE between TOP and BOTTOM and return the switches that it puts at
# TOP and at BOTTOM, each from left to right
proc snarl::gen::Embed {buildName tree top bottom} {
    upvar 1 $buildName build
    switch -- [lindex $tree 0] {
        var - not {
            set index [llength [dict get $build switches]]
            dict lappend build switches \
                [dict create literal [literal $tree] ends [list $top $bottom]]
            return [list [list $index] [list $index]]
        }
        and {
            set children [lrange $tree 1 end]
            set upper $top
            set above {}
            set count [llength $children]
            for {set position 0} {$position < $count} {incr position} {
                if {$position == $count - 1} {
                    set lower $bottom
                } else {
                    dict incr build count
                    set lower "#[dict get $build count]"
                }
                lassign [Embed build [lindex $children $position] $upper $lower] downward upward
                if {$position == 0} { set first $downward }

                # Turn counterclockwise at a middle node: down from left to
                # right, then up from right to left
                if {$position > 0} {
                    dict set build rotation $upper [concat $downward [lreverse $above]]
                }
                set above $upward
                set upper $lower
            }
            return [list $first $above]
        }
        or {
            set downward {}
            set upward {}
            foreach child [lrange $tree 1 end] {
                lassign [Embed build $child $top $bottom] down up
                lappend downward {*}$down
                lappend upward {*}$up
            }
            return [list $downward $upward]
        }
        default { error "bad tree node [lindex $tree 0]" }
    }
}

# Switches at each node, as {neighbour literal index} triples
proc snarl::gen::Adjacency {network} {
    set adjacency [dict create]
    foreach node [dict get $network nodes] {
        dict set adjacency $node {}
    }
    set index 0
    foreach switch [dict get $network switches] {
        lassign [dict get $switch ends] first second
        set literal [dict get $switch literal]
        dict lappend adjacency $first [list $second $literal $index]
        dict lappend adjacency $second [list $first $literal $index]
        incr index
    }
    return $adjacency
}

# Distance from START and the smallest literal sequence along a shortest
# path, without passing through BLOCKED. Each round reaches the nodes one
# switch further, so a round for each node is always enough.
proc snarl::gen::Reach {adjacency start blocked} {
    set reach [dict create $start [list 0 {}]]
    set frontier [list $start]
    set distance 0
    set most [dict size $adjacency]
    while {[llength $frontier]} {
        if {$distance >= $most} {
            error "the search from $start has not ended after $most rounds, one for each node"
        }
        set next {}
        foreach node $frontier {
            if {$node eq $blocked} { continue }
            set key [lindex [dict get $reach $node] 1]
            foreach triple [dict get $adjacency $node] {
                lassign $triple neighbour literal
                set candidate [concat $key [list $literal]]
                if {![dict exists $reach $neighbour]} {
                    dict set reach $neighbour [list [expr {$distance + 1}] $candidate]
                    lappend next $neighbour
                } else {
                    lassign [dict get $reach $neighbour] seen known
                    if {$seen == $distance + 1 && [CompareKeys $candidate $known] < 0} {
                        dict set reach $neighbour [list $seen $candidate]
                    }
                }
            }
        }
        set frontier $next
        incr distance
    }
    return $reach
}

proc snarl::gen::CompareKeys {first second} {
    foreach a $first b $second {
        set order [string compare $a $b]
        if {$order != 0} { return $order }
    }
    return 0
}

# Rename internal nodes and order the switches from the graph alone.
# Internal nodes are first classed by distance from HIGH, the literals along a
# shortest path from HIGH, then the same two from LOW. Classes are then split
# by the classes and literals of each node's neighbours until they stop
# splitting. Nodes that still share a class keep their order of construction.
# A node that a terminal cannot reach is classed last, so that a broken
# network still gets names and fails in its proof rather than here.
proc snarl::gen::canonicalize {network prefix} {
    set high [dict get $network high]
    set low [dict get $network low]
    set adjacency [Adjacency $network]
    set fromHigh [Reach $adjacency $high $low]
    set fromLow [Reach $adjacency $low $high]
    set unreached [list [llength [dict get $network nodes]] {}]

    # Class internal nodes by their paths to the terminals
    set entries {}
    foreach node [dict get $network nodes] {
        if {$node eq $high || $node eq $low} { continue }
        set entry [list $node]
        foreach reach [list $fromHigh $fromLow] {
            if {[dict exists $reach $node]} {
                lappend entry {*}[dict get $reach $node]
            } else {
                lappend entry {*}$unreached
            }
        }
        lappend entries $entry
    }
    set class [dict create $high H $low L]
    set count 0
    set previous {}
    foreach entry [lsort -command snarl::gen::CompareNodes $entries] {
        if {$previous ne {} && [CompareNodes $previous $entry] != 0} { incr count }
        dict set class [lindex $entry 0] [format %04d $count]
        set previous $entry
    }
    set internal [lmap entry $entries {lindex $entry 0}]

    # Split classes by neighbourhood. Every round but the last adds a class,
    # so there is at most a round for each internal node and one more.
    set classes [llength [lsort -unique [lmap node $internal {dict get $class $node}]]]
    set most [expr {[llength $internal] + 1}]
    set rounds 0
    while {1} {
        if {[incr rounds] > $most} {
            error "the node classes have not settled after $most rounds,\
                one for each internal node and one more"
        }
        set signatures [dict create]
        foreach node $internal {
            set around [lsort [lmap triple [dict get $adjacency $node] {
                list [dict get $class [lindex $triple 0]] [lindex $triple 1]
            }]]
            dict set signatures $node [list [dict get $class $node] $around]
        }
        set distinct [lsort -unique [dict values $signatures]]
        if {[llength $distinct] == $classes} { break }
        set classes [llength $distinct]
        foreach node $internal {
            dict set class $node [format %04d [lsearch -exact $distinct [dict get $signatures $node]]]
        }
    }

    # Name internal nodes in class order
    set ordered [lsort -command [list snarl::gen::CompareClass $class] $internal]
    set names [dict create $high $high $low $low]
    set rank [dict create $high 0]
    set index 0
    foreach node $ordered {
        incr index
        dict set names $node $prefix$index
        dict set rank $prefix$index $index
    }
    dict set rank $low [incr index]

    # Orient and sort switches
    set switches {}
    set index 0
    foreach switch [dict get $network switches] {
        set ends {}
        foreach end [dict get $switch ends] {
            lappend ends [dict get $names $end]
        }
        set ends [lsort -command [list snarl::gen::CompareRank $rank] $ends]
        lappend switches [list [dict get $rank [lindex $ends 0]] \
            [dict get $rank [lindex $ends 1]] [dict get $switch literal] $ends $index]
        incr index
    }
    set sorted {}
    set renumber [dict create]
    foreach entry [lsort -command snarl::gen::CompareSwitches $switches] {
        lassign $entry - - literal ends old
        dict set renumber $old [llength $sorted]
        lappend sorted [dict create literal $literal ends $ends]
    }

    # Carry the rotation over to the new names and numbers
    set rotation [dict create]
    dict for {node around} [dict get $network rotation] {
        dict set rotation [dict get $names $node] \
            [lmap old $around {dict get $renumber $old}]
    }

    set nodes [list $high]
    foreach node $ordered {
        lappend nodes [dict get $names $node]
    }
    lappend nodes $low
    dict set network nodes $nodes
    dict set network switches $sorted
    dict set network rotation $rotation
    return $network
}

proc snarl::gen::CompareNodes {first second} {
    lassign $first - highDistance highKey lowDistance lowKey
    lassign $second - otherHighDistance otherHighKey otherLowDistance otherLowKey
    if {$highDistance != $otherHighDistance} {
        return [expr {$highDistance < $otherHighDistance ? -1 : 1}]
    }
    set order [CompareKeys $highKey $otherHighKey]
    if {$order != 0} { return $order }
    if {$lowDistance != $otherLowDistance} {
        return [expr {$lowDistance < $otherLowDistance ? -1 : 1}]
    }
    return [CompareKeys $lowKey $otherLowKey]
}

proc snarl::gen::CompareClass {class first second} {
    return [string compare [dict get $class $first] [dict get $class $second]]
}

proc snarl::gen::CompareRank {rank first second} {
    return [expr {[dict get $rank $first] - [dict get $rank $second]}]
}

proc snarl::gen::CompareSwitches {first second} {
    foreach index {0 1} {
        set difference [expr {[lindex $first $index] - [lindex $second $index]}]
        if {$difference != 0} { return $difference }
    }
    return [string compare [lindex $first 2] [lindex $second 2]]
}

# Total switches, the longest series stack and the number of simple
# conducting paths between the terminals. With MASKS, a dict of literal to
# truth-table mask from masks, the OR over the paths of their literal
# products is returned as conducts. Enumeration stops with an error on path
# pathLimit + 1 or on step stepLimit + 1, counting every node that a partial
# path reaches, so a network with more paths or dead ends is never taken as
# proved.
proc snarl::gen::analyse {network {masks {}}} {
    set adjacency [Adjacency $network]
    set high [dict get $network high]
    set low [dict get $network low]

    # Look up each switch's conduction once
    set conduct {}
    set full -1
    if {$masks ne {}} {
        set full [dict get $masks {}]
        set inverse [expr {[dict get $network polarity] eq "pmos"}]
        foreach switch [dict get $network switches] {
            lappend conduct [SwitchMask $masks [dict get $switch literal] $inverse]
        }
    }

    set search [dict create paths 0 longest 0 conducts 0 steps 0]
    Walk adjacency search conduct $high $low [dict create $high 1] 0 $full
    set result [dict create switches [llength [dict get $network switches]] \
        stack [dict get $search longest] paths [dict get $search paths]]
    if {$masks ne {}} {
        dict set result conducts [dict get $search conducts]
    }
    return $result
}

proc snarl::gen::Walk {adjacencyName searchName conductName node low visited length mask} {
    upvar 1 $adjacencyName adjacency $searchName search $conductName conduct
    variable pathLimit
    variable stepLimit
    dict incr search steps
    if {[dict get $search steps] > $stepLimit} {
        error "path enumeration stopped at its limit of $stepLimit steps"
    }
    if {$node eq $low} {
        dict incr search paths
        if {[dict get $search paths] > $pathLimit} {
            error "path enumeration stopped at its limit of $pathLimit paths"
        }
        if {$length > [dict get $search longest]} {
            dict set search longest $length
        }
        if {[llength $conduct]} {
            dict set search conducts [expr {[dict get $search conducts] | $mask}]
        }
        return
    }
    foreach triple [dict get $adjacency $node] {
        lassign $triple neighbour - index
        if {[dict exists $visited $neighbour]} { continue }
        set next $mask
        if {[llength $conduct]} {
            set next [expr {$mask & [lindex $conduct $index]}]
        }
        Walk adjacency search conduct $neighbour $low [dict replace $visited $neighbour 1] \
            [expr {$length + 1}] $next
    }
}

# Switches and longest stack of NETWORK
proc snarl::gen::stats {network} {
    return [analyse $network]
}
