# Greedy arc walk

# One input sequence that covers every arc of CELL
proc snarl::char::walk {cell} {
    set matrix [matrix $cell]
    if {[catch {walk_matrix $matrix} sequence]} {
        error "$cell: $sequence"
    }
    return $sequence
}

# Walk an arc matrix after the greedy-walk characterisation paper, section 2
# and Algorithm 1. Every step of the result switches exactly one input, and
# the result starts at vector 0.
proc snarl::char::walk_matrix {matrix} {
    set count [CheckMatrix $matrix]
    set size [llength $matrix]

    # List the uncovered arcs of each vector
    set pending [dict create]
    for {set from 0} {$from < $size} {incr from} {
        for {set to 0} {$to < $size} {incr to} {
            if {[lindex $matrix $from $to]} { dict lappend pending $from $to }
        }
    }

    # Bound the walk by count, since each arc is taken once and each route
    # ends at a vector that has an arc left
    set arcs [llength [concat {*}[dict values $pending]]]
    set limit [expr {2 * $arcs + 1}]
    set rounds 0

    set current 0
    set sequence [list $current]
    while {[dict size $pending]} {
        if {[incr rounds] > $limit} {
            error "the walk has arcs left after $limit moves, more than its $arcs arcs can need"
        }
        if {[dict exists $pending $current]} {
            # Take the arc to the lowest vector, the first that the paper's
            # scan along a row of M would meet
            set targets [dict get $pending $current]
            set next [tcl::mathfunc::min {*}$targets]
            set targets [lsearch -all -inline -exact -not -integer $targets $next]
            if {[llength $targets]} {
                dict set pending $current $targets
            } else {
                dict unset pending $current
            }
            lappend sequence $next
            set current $next
            continue
        }

        # Move to the nearest vector with an arc left, keeping every step
        set path [route $current [dict keys $pending] $count]
        lappend sequence {*}$path
        set current [lindex $path end]
    }
    return [compact $sequence]
}

# Check that MATRIX is square over 2^n vectors and joins only vectors one
# input apart, and return n
proc snarl::char::CheckMatrix {matrix} {
    variable inputLimit
    set size [llength $matrix]
    set count 0
    set rounds 0
    while {(1 << $count) < $size} {
        if {[incr rounds] > $inputLimit + 1} {
            error "arc matrix has $size rows, more than 2^[expr {$inputLimit + 1}]"
        }
        incr count
    }
    if {$size == 0 || (1 << $count) != $size} {
        error "arc matrix has $size rows, which is not a power of two"
    }
    if {$count > $inputLimit} {
        error "arc matrix covers $count inputs, more than the limit of $inputLimit"
    }
    for {set from 0} {$from < $size} {incr from} {
        set row [lindex $matrix $from]
        if {[llength $row] != $size} {
            error "arc matrix row $from has [llength $row] entries, not $size"
        }
        for {set to 0} {$to < $size} {incr to} {
            set entry [lindex $row $to]
            if {$entry ni {0 1}} {
                error "arc matrix entry ($from,$to) is \"$entry\", not 0 or 1"
            }
            set changed [expr {$from ^ $to}]
            if {$entry && ($changed == 0 || ($changed & ($changed - 1)))} {
                error "arc matrix entry ($from,$to) joins vectors that are not one input apart"
            }
        }
    }
    return $count
}

# Shortest route of single-input steps over COUNT inputs from FROM to the
# nearest vector in TARGETS, without FROM itself. Of the nearest targets
# the lowest-numbered is taken, and each vector on the route is entered
# from the lowest-numbered vector one step nearer to FROM.
proc snarl::char::route {from targets count} {
    variable inputLimit
    if {![string is integer -strict $count] || $count < 0 || $count > $inputLimit} {
        error "route: input count \"$count\" is not from 0 to $inputLimit"
    }
    set size [expr {1 << $count}]
    foreach vector [list $from {*}$targets] {
        if {![string is integer -strict $vector] || $vector < 0 || $vector >= $size} {
            error "route: vector \"$vector\" is not from 0 to [expr {$size - 1}]"
        }
    }
    if {![llength $targets]} {
        error "route: no target vector"
    }

    # Search outwards one level at a time, each level in ascending order.
    # Every vector lies within COUNT steps, which bounds the search.
    set parent [dict create $from {}]
    set level [list $from]
    for {set distance 0} {1} {incr distance} {
        set reached [lsort -integer [lmap vector $level {
            if {$vector ni $targets} { continue }
            set vector
        }]]
        if {[llength $reached]} { break }
        if {$distance >= $count} {
            error "route: no target within $count steps of $from"
        }
        set next {}
        foreach vector $level {
            for {set index 0} {$index < $count} {incr index} {
                set neighbour [expr {$vector ^ (1 << $index)}]
                if {[dict exists $parent $neighbour]} { continue }
                dict set parent $neighbour $vector
                lappend next $neighbour
            }
        }
        set level [lsort -integer $next]
    }

    # Trace back from the lowest target
    set path {}
    for {set vector [lindex $reached 0]} {$vector != $from} {set vector [dict get $parent $vector]} {
        if {[llength $path] >= $distance} {
            error "route: the way back from $vector to $from is longer than $distance steps"
        }
        set path [linsert $path 0 $vector]
    }
    return $path
}

# Drop every step that changes no input. A step back to a vector seen
# earlier is kept, because dropping it would join its neighbours into a
# step that switches two inputs and lose the arcs between them.
proc snarl::char::compact {sequence} {
    set kept {}
    foreach vector $sequence {
        if {![llength $kept] || $vector != [lindex $kept end]} {
            lappend kept $vector
        }
    }
    return $kept
}

# Arcs covered by the neighbouring pairs of SEQUENCE on CELL, each once,
# in order of the step that first covers it. Each arc has the keys of
# arcs, and step, the index of its pair's first vector in SEQUENCE.
proc snarl::char::walk_arcs {sequence cell} {
    set table [truth $cell]
    set size [expr {1 << [llength [dict get $table inputs]]}]
    if {![llength $sequence]} {
        error "$cell: empty sequence"
    }
    foreach vector $sequence {
        if {![string is integer -strict $vector] || $vector < 0 || $vector >= $size} {
            error "$cell: vector \"$vector\" is not from 0 to [expr {$size - 1}]"
        }
    }

    set seen [dict create]
    set arcs {}
    for {set step 0} {$step < [llength $sequence] - 1} {incr step} {
        set from [lindex $sequence $step]
        set to [lindex $sequence $step+1]
        set changed [expr {$from ^ $to}]
        if {$changed == 0} {
            error "$cell: step $step of the sequence, $from to $to, changes no input"
        }
        if {$changed & ($changed - 1)} {
            error "$cell: step $step of the sequence, $from to $to, switches more than one input"
        }
        foreach arc [StepArcs $table $from $to] {
            set key [list $from $to [dict get $arc output]]
            if {[dict exists $seen $key]} { continue }
            dict set seen $key 1
            dict set arc step $step
            lappend arcs $arc
        }
    }
    return $arcs
}
