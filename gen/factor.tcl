# Algebraic factoring

namespace eval snarl::gen {
    variable cubeLimit 1024
}

# Sum of products of TREE as a list of cubes, each a list of literals in the
# order they are read. Repeated literals and cubes are merged, a cube that
# holds a literal and its complement is dropped, and a cube that contains
# another cube is dropped.
proc snarl::gen::sop {tree} {
    return [Absorb [Expand $tree]]
}

proc snarl::gen::Expand {tree} {
    variable cubeLimit
    switch -- [lindex $tree 0] {
        var - not {
            return [list [list [literal $tree]]]
        }
        or {
            set cubes {}
            foreach child [lrange $tree 1 end] {
                lappend cubes {*}[Expand $child]
            }
        }
        and {
            set cubes [list {}]
            foreach child [lrange $tree 1 end] {
                set right [Expand $child]
                if {[llength $cubes] * [llength $right] > $cubeLimit} {
                    error "expansion to a sum of products passes its limit of $cubeLimit cubes"
                }
                set product {}
                foreach left $cubes {
                    foreach cube $right {
                        set merged [MergeCubes $left $cube]
                        if {$merged ne "none"} { lappend product $merged }
                    }
                }
                set cubes $product
            }
        }
        default { error "bad tree node [lindex $tree 0]" }
    }
    if {[llength $cubes] > $cubeLimit} {
        error "expansion to a sum of products passes its limit of $cubeLimit cubes"
    }
    return $cubes
}

# Product of two cubes, or none where it holds a literal and its complement
proc snarl::gen::MergeCubes {left right} {
    set merged $left
    foreach literal $right {
        if {$literal in $merged} { continue }
        if {[Complement $literal] in $merged} { return none }
        lappend merged $literal
    }
    return $merged
}

proc snarl::gen::Complement {literal} {
    if {[string index $literal 0] eq "!"} {
        return [string range $literal 1 end]
    }
    return "!$literal"
}

# Drop repeated cubes and cubes that contain a smaller one, keeping order
proc snarl::gen::Absorb {cubes} {
    set seen [dict create]
    set sets {}
    foreach cube $cubes {
        set key [lsort $cube]
        if {[dict exists $seen $key]} { continue }
        dict set seen $key 1
        lappend sets $key
    }
    set kept {}
    set done [dict create]
    foreach cube $cubes {
        set key [lsort $cube]
        if {[dict exists $done $key]} { continue }
        dict set done $key 1
        set contained 0
        foreach other $sets {
            if {[llength $other] < [llength $key] && [Subset $other $key]} {
                set contained 1
                break
            }
        }
        if {!$contained} { lappend kept $cube }
    }
    return $kept
}

proc snarl::gen::Subset {small large} {
    foreach literal $small {
        if {$literal ni $large} { return 0 }
    }
    return 1
}

# Factored form of TREE. The tree is expanded to a sum of products and
# factored, and the factored form is taken only where it has fewer literals
# than the tree as written, so a description keeps its own device order
# wherever factoring gains nothing.
proc snarl::gen::factor {tree} {
    set cubes [sop $tree]
    if {![llength $cubes]} { return $tree }
    set factored [Factor $cubes]
    if {[literals $factored] < [literals $tree]} { return $factored }
    return $tree
}

# Divide CUBES by the literal found in most of them, then factor the
# quotient and the remainder the same way. A tie goes to the literal read
# first, cube by cube from the left, which turns de + bcd + ace + ab into
# d(e + bc) + a(ce + b), the form that the SwitchCraft thesis gives as its
# equation 3 (section 2.2.2). A literal found in one cube only is left alone,
# so no step adds a literal.
# The literals and cubes together shrink at every level, so DEPTH, their
# count at the top, bounds the depth.
proc snarl::gen::Factor {cubes {depth {}}} {
    if {$depth eq {}} {
        set depth [expr {[llength $cubes] + [llength [concat {*}$cubes]]}]
    }
    if {$depth < 1} {
        error "factoring has not ended at its depth limit, the count of literals and cubes"
    }
    if {[llength $cubes] == 1} {
        return [CubeTree [lindex $cubes 0]]
    }

    # Count literals in reading order
    set counts [dict create]
    foreach cube $cubes {
        foreach literal $cube {
            dict incr counts $literal
        }
    }
    set best {}
    set most 1
    dict for {literal count} $counts {
        if {$count > $most} {
            set best $literal
            set most $count
        }
    }
    if {$best eq {}} {
        return [Join or [lmap cube $cubes {CubeTree $cube}]]
    }

    # Split into quotient and remainder
    set quotient {}
    set remainder {}
    foreach cube $cubes {
        set at [lsearch -exact $cube $best]
        if {$at < 0} {
            lappend remainder $cube
        } else {
            lappend quotient [lreplace $cube $at $at]
        }
    }
    incr depth -1
    set term [Join and [list [CubeTree [list $best]] [Factor $quotient $depth]]]
    if {![llength $remainder]} {
        return $term
    }
    return [Join or [list $term [Factor $remainder $depth]]]
}

proc snarl::gen::CubeTree {cube} {
    set factors {}
    foreach literal $cube {
        if {[string index $literal 0] eq "!"} {
            lappend factors [list not [string range $literal 1 end]]
        } else {
            lappend factors [list var $literal]
        }
    }
    return [Join and $factors]
}
