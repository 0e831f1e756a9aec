# Embedded networks and the planar dual

# Name of switch INDEX in messages
proc snarl::gen::SwitchName {network index} {
    if {[dict exists $network names]} {
        return [lindex [dict get $network names] $index]
    }
    set literal [dict get [lindex [dict get $network switches] $index] literal]
    return "$index ($literal)"
}

# Check that NETWORK is a connected embedded network: two terminals, every
# switch between two different nodes, and a rotation at each node that
# lists its switches once each
proc snarl::gen::check_embedding {network} {
    set high [dict get $network high]
    set low [dict get $network low]
    set nodes [dict get $network nodes]
    set switches [dict get $network switches]
    set rotation [dict get $network rotation]

    # Check terminals and nodes
    if {$high eq $low} {
        error "both terminals are $high"
    }
    foreach terminal [list $high $low] {
        if {$terminal ni $nodes} {
            error "terminal $terminal is not a node of the network"
        }
    }
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "a node is listed twice"
    }
    if {![llength $switches]} {
        error "the network has no switches"
    }

    # Check switches
    set incident [dict create]
    foreach node $nodes {
        dict set incident $node {}
    }
    set index 0
    foreach switch $switches {
        set name [SwitchName $network $index]
        set literal [dict get $switch literal]
        if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*$} $literal]} {
            error "switch $name has a bad literal \"$literal\""
        }
        set ends [dict get $switch ends]
        if {[llength $ends] != 2} {
            error "switch $name does not have two ends"
        }
        lassign $ends first second
        if {$first eq $second} {
            error "switch $name joins $first to itself"
        }
        foreach end $ends {
            if {![dict exists $incident $end]} {
                error "switch $name ends on $end, which is not a node of the network"
            }
            dict lappend incident $end $index
        }
        incr index
    }

    # Check the rotation
    foreach node [dict keys $rotation] {
        if {$node ni $nodes} {
            error "the rotation names $node, which is not a node of the network"
        }
    }
    foreach node $nodes {
        if {![dict exists $rotation $node]} {
            error "node $node has no rotation"
        }
        set around [dict get $rotation $node]
        if {[lsort -integer $around] ne [lsort -integer [dict get $incident $node]]} {
            set listed [lmap index $around {SwitchName $network $index}]
            set present [lmap index [dict get $incident $node] {SwitchName $network $index}]
            error "the rotation at $node lists {$listed}, but its switches are {$present}"
        }
    }

    # Check that every node is reached from HIGH
    set reached [dict create $high 1]
    set frontier [list $high]
    while {[llength $frontier]} {
        set next {}
        foreach node $frontier {
            foreach index [dict get $incident $node] {
                foreach end [dict get [lindex $switches $index] ends] {
                    if {![dict exists $reached $end]} {
                        dict set reached $end 1
                        lappend next $end
                    }
                }
            }
        }
        set frontier $next
    }
    foreach node $nodes {
        if {![dict exists $reached $node]} {
            error "the network is not connected: $node cannot be reached from $high"
        }
    }
    return 1
}

# Node that dart {INDEX SIDE} leaves. Side 0 runs from the first end of the
# switch to the second.
proc snarl::gen::Tail {switches dart} {
    lassign $dart index side
    return [lindex [dict get [lindex $switches $index] ends] $side]
}

# Dart that leaves NODE by switch INDEX
proc snarl::gen::Dart {switches index node} {
    set ends [dict get [lindex $switches $index] ends]
    return [list $index [expr {[lindex $ends 0] eq $node ? 0 : 1}]]
}

# Dart after DART along its face: at the node it reaches, leave by the
# switch after it in counterclockwise order. Each face then lies on the right
# of its darts, so a face is walked clockwise around its inside.
proc snarl::gen::NextDart {switches rotation dart} {
    lassign $dart index side
    set head [lindex [dict get [lindex $switches $index] ends] [expr {1 - $side}]]
    set around [dict get $rotation $head]
    set at [lsearch -exact $around $index]
    return [Dart $switches [lindex $around [expr {($at + 1) % [llength $around]}]] $head]
}

# Trace the faces of an embedded network. Returns the list of faces, each
# the list of its darts in walking order, and a dict of dart to face. A face
# holds each dart at most once, so a walk longer than every dart never
# closes and is stopped.
proc snarl::gen::faces {network} {
    set switches [dict get $network switches]
    set rotation [dict get $network rotation]
    set walks {}
    set faceOf [dict create]
    set count [llength $switches]
    set darts [expr {2 * $count}]
    for {set index 0} {$index < $count} {incr index} {
        foreach side {0 1} {
            set start [list $index $side]
            if {[dict exists $faceOf $start]} { continue }
            set walk {}
            set dart $start
            while {1} {
                if {[llength $walk] >= $darts} {
                    error "the face walk from switch [SwitchName $network $index] has not\
                        closed after $darts steps, one for each dart"
                }
                dict set faceOf $dart [llength $walks]
                lappend walk $dart
                set dart [NextDart $switches $rotation $dart]
                if {$dart eq $start} { break }
            }
            lappend walks $walk
        }
    }
    return [list $walks $faceOf]
}

# Join the terminals by an extra switch, the last one, through a face that
# holds both. The corners at HIGH are tried in rotation order, starting with
# the one between its last and first switches, and the extra switch goes
# into the first face that also reaches LOW.
proc snarl::gen::Close {network} {
    set switches [dict get $network switches]
    set rotation [dict get $network rotation]
    set high [dict get $network high]
    set low [dict get $network low]

    set around [dict get $rotation $high]
    set darts [expr {2 * [llength $switches]}]
    for {set corner 0} {$corner < [llength $around]} {incr corner} {
        set start [Dart $switches [lindex $around $corner] $high]
        set dart $start
        set steps 0
        while {[Tail $switches $dart] ne $low} {
            if {[incr steps] > $darts} {
                error "the face walk from $high has not closed after $darts steps,\
                    one for each dart"
            }
            set dart [NextDart $switches $rotation $dart]
            if {$dart eq $start} { break }
        }
        if {[Tail $switches $dart] ne $low} { continue }

        # Put the extra switch ahead of the switch by which each walk leaves
        set extra [llength $switches]
        dict lappend network switches [dict create literal {} ends [list $high $low]]
        dict set rotation $high [linsert $around $corner $extra]
        set lowAround [dict get $rotation $low]
        set at [lsearch -exact $lowAround [lindex $dart 0]]
        dict set rotation $low [linsert $lowAround $at $extra]
        dict set network rotation $rotation
        return $network
    }
    error "terminals not on the outer face: no face of the embedding holds both $high and $low"
}

# Planar dual of NETWORK, with POLARITY, between the nets HIGH and LOW.
# An extra switch joins the terminals through the outer face, each face
# becomes a node and each switch a switch of the same literal between the
# faces on its two sides. The face on the left of the extra switch, walked
# from the network's high terminal to its low one, becomes HIGH, and the face
# on its right becomes LOW. In the drawing of network, that puts the face
# beyond the left-most path at HIGH, so the first child of each series chain
# of the flipped tree sits at HIGH, as series-parallel flipping puts it, and
# the drawn a21oi_1 and inv_1 keep their device order. Each dual node lists
# its switches in the reverse of its face's walk, which is counterclockwise
# around the node, so the dual is embedded in turn.
proc snarl::gen::dual {network polarity high low prefix} {
    check_embedding $network

    # Check planarity by Euler's formula
    set nodeCount [llength [dict get $network nodes]]
    set switchCount [llength [dict get $network switches]]
    set faceCount [llength [lindex [faces $network] 0]]
    set euler [expr {$nodeCount - $switchCount + $faceCount}]
    if {$euler != 2} {
        error "the embedding is not planar: V - E + F = $nodeCount - $switchCount +\
            $faceCount = $euler, where a planar embedding gives 2"
    }

    # Join the terminals through the outer face
    set closed [Close $network]
    lassign [faces $closed] walks faceOf
    set extra $switchCount
    set highFace [dict get $faceOf [list $extra 1]]
    set lowFace [dict get $faceOf [list $extra 0]]

    # Name the faces
    set names {}
    set nodes [list $high $low]
    for {set face 0} {$face < [llength $walks]} {incr face} {
        if {$face == $highFace} {
            lappend names $high
        } elseif {$face == $lowFace} {
            lappend names $low
        } else {
            lappend names "#$face"
            lappend nodes "#$face"
        }
    }

    # Cross each switch by a dual switch
    set switches {}
    set number [dict create]
    for {set index 0} {$index < $switchCount} {incr index} {
        set forward [dict get $faceOf [list $index 0]]
        set backward [dict get $faceOf [list $index 1]]
        if {$forward == $backward} {
            error "switch [SwitchName $network $index] has one face on both sides,\
                so it lies on no path between the terminals"
        }
        dict set number $index [llength $switches]
        set literal [dict get [lindex [dict get $network switches] $index] literal]
        lappend switches [dict create literal $literal \
            ends [list [lindex $names $forward] [lindex $names $backward]]]
    }

    # List each dual node's switches against its walk, from after the extra switch
    set rotation [dict create]
    set face 0
    foreach walk $walks {
        set walk [lreverse $walk]
        set at [lsearch -exact -index 0 $walk $extra]
        if {$at >= 0} {
            set walk [concat [lrange $walk [expr {$at + 1}] end] [lrange $walk 0 [expr {$at - 1}]]]
        }
        set around {}
        foreach dart $walk {
            set index [lindex $dart 0]
            if {[dict exists $number $index]} {
                lappend around [dict get $number $index]
            }
        }
        dict set rotation [lindex $names $face] $around
        incr face
    }

    set result [dict create polarity $polarity high $high low $low \
        nodes $nodes switches $switches rotation $rotation]
    return [canonicalize $result $prefix]
}

# Read a network given by hand. Each line is a Tcl list, and blank lines and
# lines that begin with # are skipped:
#   terminals HIGH LOW
#   polarity nmos|pmos
#   function EXPRESSION
#   switch NAME LITERAL NODE NODE
#   rotation NODE NAME...
# A rotation lists the switches at a node in counterclockwise order. A node
# with one or two switches needs no rotation line.
proc snarl::gen::read_network {text {source network}} {
    set high {}
    set polarity nmos
    set function {}
    set switches {}
    set names {}
    set given [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} { continue }
        set where "$source, line $number"
        if {[catch {llength $line}]} {
            error "$where: not a Tcl list"
        }
        set words [lrange $line 0 end]
        set count [llength $words]
        switch -- [lindex $words 0] {
            terminals {
                if {$count != 3} { error "$where: terminals needs HIGH and LOW" }
                lassign $words - high low
            }
            polarity {
                if {$count != 2 || [lindex $words 1] ni {nmos pmos}} {
                    error "$where: polarity must be nmos or pmos"
                }
                set polarity [lindex $words 1]
            }
            function {
                if {$count != 2} { error "$where: function needs one expression, in braces" }
                set function [lindex $words 1]
            }
            switch {
                if {$count != 5} { error "$where: switch needs NAME LITERAL NODE NODE" }
                lassign $words - name literal first second
                if {$name in $names} { error "$where: switch $name is given twice" }
                if {$first eq $second} { error "$where: switch $name joins $first to itself" }
                lappend names $name
                lappend switches [dict create literal $literal ends [list $first $second]]
            }
            rotation {
                if {$count < 2} { error "$where: rotation needs a node" }
                set node [lindex $words 1]
                if {[dict exists $given $node]} { error "$where: node $node has a second rotation" }
                dict set given $node [list $number [lrange $words 2 end]]
            }
            default {
                error "$where: unknown record \"[lindex $words 0]\""
            }
        }
    }
    if {$high eq {}} {
        error "$source: no terminals line"
    }

    # Collect nodes in order of mention
    set nodes [list $high $low]
    set incident [dict create]
    set index 0
    foreach switch $switches {
        foreach end [dict get $switch ends] {
            if {$end ni $nodes} { lappend nodes $end }
            dict lappend incident $end $index
        }
        incr index
    }

    # Turn rotation lines into switch numbers
    set rotation [dict create]
    dict for {node entry} $given {
        lassign $entry line around
        if {$node ni $nodes} {
            error "$source, line $line: node $node has no switches"
        }
        set indices {}
        foreach name $around {
            set at [lsearch -exact $names $name]
            if {$at < 0} { error "$source, line $line: no switch $name" }
            lappend indices $at
        }
        dict set rotation $node $indices
    }
    foreach node $nodes {
        if {[dict exists $rotation $node]} { continue }
        set around [expr {[dict exists $incident $node] ? [dict get $incident $node] : {}}]
        if {[llength $around] > 2} {
            error "$source: node $node has [llength $around] switches and needs a rotation line"
        }
        dict set rotation $node $around
    }

    set network [dict create polarity $polarity high $high low $low nodes $nodes \
        switches $switches rotation $rotation names $names function $function]
    if {[catch {check_embedding $network} message]} {
        error "$source: $message"
    }
    return $network
}
