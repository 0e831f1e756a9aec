# Pull-down expressions

namespace eval snarl::gen {}

# Split the text into tokens of {kind text position}
proc snarl::gen::Tokens {text} {
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        set position [expr {$index + 1}]
        if {[string is space $char]} {
            incr index
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} [string range $text $index end] name]} {
            lappend tokens [list name $name $position]
            incr index [string length $name]
            continue
        }
        if {[regexp {^[01](?![0-9A-Za-z_])} [string range $text $index end]]} {
            ParseError $text $position "constants are not accepted"
        }
        switch -- $char {
            & - * { set kind and }
            | - + { set kind or }
            ! { set kind not }
            ( { set kind open }
            ) { set kind close }
            default {
                ParseError $text $position "unexpected character '$char'"
            }
        }
        lappend tokens [list $kind $char $position]
        incr index
    }
    lappend tokens [list end {} [expr {$length + 1}]]
    return $tokens
}

# Report positions counted in characters from 1
proc snarl::gen::ParseError {text position message} {
    return -code error -errorcode [list SNARL PARSE $position] \
        "bad expression \"$text\": $message at position $position"
}

# Parse TEXT into a tree, rejecting names outside KNOWN when it is given.
# A tree is {var NAME}, {not NAME}, {and CHILD...} or {or CHILD...}.
proc snarl::gen::parse {text args} {
    set known {}
    set checked 0
    foreach {option value} $args {
        switch -- $option {
            -known { set known $value; set checked 1 }
            default { error "parse: unknown option $option" }
        }
    }

    set state [dict create text $text tokens [Tokens $text] next 0 \
        known $known checked $checked]
    if {[llength [dict get $state tokens]] == 1} {
        ParseError $text 1 "empty expression"
    }

    set tree [ParseOr state]
    lassign [Peek state] kind token position
    if {$kind ne "end"} {
        ParseError $text $position "unexpected '$token'"
    }
    return $tree
}

proc snarl::gen::Peek {stateName} {
    upvar 1 $stateName state
    return [lindex [dict get $state tokens] [dict get $state next]]
}

proc snarl::gen::Advance {stateName} {
    upvar 1 $stateName state
    set token [lindex [dict get $state tokens] [dict get $state next]]
    dict incr state next
    return $token
}

proc snarl::gen::ParseOr {stateName} {
    upvar 1 $stateName state
    set terms [list [ParseAnd state]]
    while {[lindex [Peek state] 0] eq "or"} {
        Advance state
        lappend terms [ParseAnd state]
    }
    return [Join or $terms]
}

proc snarl::gen::ParseAnd {stateName} {
    upvar 1 $stateName state
    set factors [list [ParseUnary state]]
    while {[lindex [Peek state] 0] eq "and"} {
        Advance state
        lappend factors [ParseUnary state]
    }
    return [Join and $factors]
}

proc snarl::gen::ParseUnary {stateName} {
    upvar 1 $stateName state
    set text [dict get $state text]
    lassign [Advance state] kind token position
    switch -- $kind {
        name {
            CheckKnown state $token $position
            return [list var $token]
        }
        not {
            lassign [Advance state] kind token position
            if {$kind ne "name"} {
                ParseError $text $position "'!' must be followed by a name"
            }
            CheckKnown state $token $position
            return [list not $token]
        }
        open {
            set opening $position
            set tree [ParseOr state]
            lassign [Advance state] kind token position
            if {$kind ne "close"} {
                ParseError $text $opening "no ')' for the '('"
            }
            return $tree
        }
        end {
            ParseError $text $position "expression ends early"
        }
        default {
            ParseError $text $position "expected a name, '!' or '(' but found '$token'"
        }
    }
}

proc snarl::gen::CheckKnown {stateName name position} {
    upvar 1 $stateName state
    if {[dict get $state checked] && $name ni [dict get $state known]} {
        return -code error -errorcode [list SNARL UNKNOWN $name $position] \
            "unknown variable $name at position $position of \"[dict get $state text]\",\
             which is neither an input nor an earlier stage"
    }
}

# Build an AND or OR node, merging children of the same operator
proc snarl::gen::Join {operator children} {
    if {[llength $children] == 1} {
        return [lindex $children 0]
    }
    set merged {}
    foreach child $children {
        if {[lindex $child 0] eq $operator} {
            lappend merged {*}[lrange $child 1 end]
        } else {
            lappend merged $child
        }
    }
    return [list $operator {*}$merged]
}

# Exchange AND and OR throughout the tree
proc snarl::gen::flip {tree} {
    set children {}
    foreach child [lrange $tree 1 end] {
        lappend children [flip $child]
    }
    switch -- [lindex $tree 0] {
        and { return [list or {*}$children] }
        or { return [list and {*}$children] }
        default { return $tree }
    }
}

# Names used by the tree, in order of first use
proc snarl::gen::variables {tree} {
    switch -- [lindex $tree 0] {
        var - not { return [list [lindex $tree 1]] }
    }
    set names {}
    foreach child [lrange $tree 1 end] {
        foreach name [variables $child] {
            if {$name ni $names} { lappend names $name }
        }
    }
    return $names
}

# Text of one literal of the tree
proc snarl::gen::literal {tree} {
    switch -- [lindex $tree 0] {
        var { return [lindex $tree 1] }
        not { return "![lindex $tree 1]" }
    }
    error "not a literal: $tree"
}

# Number of literals in the tree
proc snarl::gen::literals {tree} {
    switch -- [lindex $tree 0] {
        var - not { return 1 }
    }
    set count 0
    foreach child [lrange $tree 1 end] {
        incr count [literals $child]
    }
    return $count
}

# Text of the tree with AND and OR written as OPERATORS, {* " + "} by
# default, and parentheses only around an OR inside an AND
proc snarl::gen::text {tree {operators {* " + "}}} {
    lassign $operators andText orText
    switch -- [lindex $tree 0] {
        var - not { return [literal $tree] }
        and {
            set parts {}
            foreach child [lrange $tree 1 end] {
                set part [text $child $operators]
                if {[lindex $child 0] eq "or"} { set part "($part)" }
                lappend parts $part
            }
            return [join $parts $andText]
        }
        or {
            return [join [lmap child [lrange $tree 1 end] {text $child $operators}] $orText]
        }
    }
    error "bad tree node [lindex $tree 0]"
}
