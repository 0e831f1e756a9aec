# Path proofs

namespace eval snarl::gen {
    variable variableLimit 16
}

# Truth-table masks of VARIABLES. Bit v of a mask is the value at input
# vector v, in which variable i is bit i of v. The key {} holds the mask of
# every vector.
proc snarl::gen::masks {variables} {
    variable variableLimit
    set count [llength $variables]
    if {$count > $variableLimit} {
        error "$count variables, more than the proof's limit of $variableLimit"
    }
    set size [expr {1 << $count}]
    set masks [dict create {} [expr {(1 << $size) - 1}]]
    set bit 0
    foreach name $variables {
        # Repeat a block of 2^bit zeros then 2^bit ones over every vector.
        # The width doubles each round, so count rounds are always enough.
        set half [expr {1 << $bit}]
        set pattern [expr {((1 << $half) - 1) << $half}]
        set width [expr {2 * $half}]
        set rounds 0
        while {$width < $size} {
            if {[incr rounds] > $count} {
                error "the truth-table mask of $name does not cover $size vectors\
                    after $count rounds"
            }
            set pattern [expr {$pattern | ($pattern << $width)}]
            set width [expr {2 * $width}]
        }
        dict set masks $name $pattern
        incr bit
    }
    return $masks
}

# Vectors where a switch on LITERAL conducts, INVERSE for a PMOS
proc snarl::gen::SwitchMask {masks literal inverse} {
    set full [dict get $masks {}]
    set complemented [expr {[string index $literal 0] eq "!"}]
    set mask [dict get $masks [string trimleft $literal !]]
    if {$complemented != $inverse} {
        return [expr {$full ^ $mask}]
    }
    return $mask
}

# Vectors where TREE is 1
proc snarl::gen::truth {tree masks} {
    switch -- [lindex $tree 0] {
        var { return [dict get $masks [lindex $tree 1]] }
        not { return [expr {[dict get $masks {}] ^ [dict get $masks [lindex $tree 1]]}] }
        and {
            set result [dict get $masks {}]
            foreach child [lrange $tree 1 end] {
                set result [expr {$result & [truth $child $masks]}]
            }
            return $result
        }
        or {
            set result 0
            foreach child [lrange $tree 1 end] {
                set result [expr {$result | [truth $child $masks]}]
            }
            return $result
        }
    }
    error "bad tree node [lindex $tree 0]"
}

# True when f(x) = !f(!x) for every input vector
proc snarl::gen::selfdual {tree} {
    set variables [variables $tree]
    set masks [masks $variables]
    set full [dict get $masks {}]
    set inverted [dict create {} $full]
    foreach name $variables {
        dict set inverted $name [expr {$full ^ [dict get $masks $name]}]
    }
    return [expr {[truth $tree $inverted] == ($full ^ [truth $tree $masks])}]
}

# Value of TREE where it is the same for every input vector, or {} where
# it depends on its inputs
proc snarl::gen::constant {tree} {
    set masks [masks [variables $tree]]
    set value [truth $tree $masks]
    if {$value == 0} { return 0 }
    if {$value == [dict get $masks {}]} { return 1 }
    return {}
}

# Variables of the literals of NETWORK
proc snarl::gen::network_variables {network} {
    set names {}
    foreach switch [dict get $network switches] {
        set name [string trimleft [dict get $switch literal] !]
        if {$name ni $names} { lappend names $name }
    }
    return $names
}

# Text of input vector VECTOR, such as "a=1 b=0"
proc snarl::gen::Vector {variables vector} {
    set words {}
    set bit 0
    foreach name $variables {
        lappend words "$name=[expr {($vector >> $bit) & 1}]"
        incr bit
    }
    return [join $words " "]
}

# First vector set in MASK, one of the 2^COUNT vectors of COUNT variables
proc snarl::gen::FirstVector {mask count} {
    set size [expr {1 << $count}]
    for {set vector 0} {$vector < $size} {incr vector} {
        if {($mask >> $vector) & 1} { return $vector }
    }
    error "no vector of $count variables is set in the mask $mask"
}

# Prove NETWORK against TREE, the pull-down function of its stage: an NMOS
# network must conduct exactly where TREE is 1 and a PMOS network exactly
# where it is 0. Every simple path between the terminals is enumerated and
# the OR of their literal products is compared over every input vector.
# Returns the analysis with the variables and the vectors where it conducts.
proc snarl::gen::prove {network tree} {
    set variables [variables $tree]
    foreach name [network_variables $network] {
        if {$name ni $variables} { lappend variables $name }
    }
    set masks [masks $variables]
    set full [dict get $masks {}]
    set want [truth $tree $masks]
    if {[dict get $network polarity] eq "pmos"} {
        set want [expr {$full ^ $want}]
    }

    set result [analyse $network $masks]
    set conducts [dict get $result conducts]
    set extra [expr {$conducts & ~$want}]
    set missing [expr {$want & ~$conducts}]
    if {$extra} {
        error "conducts for [Vector $variables [FirstVector $extra [llength $variables]]], where it must be off"
    }
    if {$missing} {
        error "is off for [Vector $variables [FirstVector $missing [llength $variables]]], where it must conduct"
    }
    dict set result variables $variables
    return $result
}

# Check that the planes DOWN and UP never conduct together and are never
# both off
proc snarl::gen::complementary {down up} {
    set variables {}
    foreach network [list $down $up] {
        foreach name [network_variables $network] {
            if {$name ni $variables} { lappend variables $name }
        }
    }
    set masks [masks $variables]
    set full [dict get $masks {}]
    set pulldown [dict get [analyse $down $masks] conducts]
    set pullup [dict get [analyse $up $masks] conducts]
    set both [expr {$pulldown & $pullup}]
    set neither [expr {$full & ~($pulldown | $pullup)}]
    if {$both} {
        error "both planes conduct for [Vector $variables [FirstVector $both [llength $variables]]]"
    }
    if {$neither} {
        error "neither plane conducts for [Vector $variables [FirstVector $neither [llength $variables]]]"
    }
    return 1
}

# Prove the two planes of a tie: UP, a pull-up from VPWR to the output held
# at 1, and DOWN, a pull-down from the output held at 0 to VGND, each gated
# by the other's output. Every path is enumerated over both outputs, and
# each plane must conduct in the state that the cell holds, where the first
# output is 1 and the second 0. Returns the analysis of each plane.
proc snarl::gen::prove_tie {up down} {
    foreach {network polarity terminal} [list $up pmos [dict get $up low] $down nmos [dict get $down high]] {
        if {[dict get $network polarity] ne $polarity} {
            error "the plane of $terminal is [dict get $network polarity], where a tie needs $polarity"
        }
    }
    set high [dict get $up low]
    set low [dict get $down high]
    if {[dict get $up high] ne "VPWR" || [dict get $down low] ne "VGND"} {
        error "the planes run from [dict get $up high] to $high and from $low to [dict get $down low],\
            where a tie needs VPWR to $high and $low to VGND"
    }
    set variables [list $high $low]
    foreach network [list $up $down] {
        foreach name [network_variables $network] {
            if {$name ni $variables} {
                error "a switch is gated by $name, which is neither output of the tie"
            }
        }
    }

    # Find the state that the cell holds and check both planes there
    set masks [masks $variables]
    set held [expr {[dict get $masks $high] & ~[dict get $masks $low] & [dict get $masks {}]}]
    set result [dict create]
    foreach {plane network rail} [list up $up VPWR down $down VGND] {
        set analysis [analyse $network $masks]
        set output [expr {$plane eq "up" ? $high : $low}]
        if {!([dict get $analysis conducts] & $held)} {
            error "$output does not conduct to $rail for [Vector $variables [FirstVector $held [llength $variables]]],\
                the state that the cell holds"
        }
        dict set analysis variables $variables
        dict set result $plane $analysis
    }
    return $result
}
