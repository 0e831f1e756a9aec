# Arc matrix and walk tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
foreach part {truth arcs walk} {
    source [file join $root char $part.tcl]
}

# Take the library's cells before the test cells join them
set cells [snarl::names]
set logicCells [lmap cell $cells {
    if {![llength [snarl::get $cell inputs]]} { continue }
    set cell
}]
source [file join $testsDirectory cases arcs_cells.tcl]

# Name an arc as "INPUT OUTPUT SIDE INPUT_EDGE OUTPUT_EDGE"
proc arc_name {input output side inputEdge outputEdge} {
    set words [list $input $output]
    foreach pair $side {
        lappend words "[lindex $pair 0]=[lindex $pair 1]"
    }
    return [join [concat $words $inputEdge $outputEdge] " "]
}

proc arc_names {arcs} {
    return [lmap arc $arcs {
        arc_name [dict get $arc input] [dict get $arc output] [dict get $arc side] \
            [dict get $arc input_edge] [dict get $arc output_edge]
    }]
}

# Arcs of the single-input step FROM to TO, read from the truth table
proc step_arcs {table from to} {
    set inputs [dict get $table inputs]
    set rows [dict get $table rows]
    set count [llength $inputs]
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set shift [expr {$count - 1 - $index}]
        if {($from ^ $to) != (1 << $shift)} { continue }
        set side {}
        for {set other 0} {$other < $count} {incr other} {
            if {$other == $index} { continue }
            lappend side [list [lindex $inputs $other] \
                [expr {($from >> ($count - 1 - $other)) & 1}]]
        }
        set inputEdge [expr {($to >> $shift) & 1 ? "rise" : "fall"}]
        foreach output [dict get $table outputs] before [lindex $rows $from] after [lindex $rows $to] {
            if {$before == $after} { continue }
            lappend names [arc_name [lindex $inputs $index] $output $side $inputEdge \
                [expr {$after ? "rise" : "fall"}]]
        }
    }
    return $names
}

# Rebuild every arc of CELL by flipping each input of each vector
proc brute_arcs {cell} {
    set table [snarl::char::truth $cell]
    set count [llength [dict get $table inputs]]
    set names {}
    for {set from 0} {$from < (1 << $count)} {incr from} {
        for {set shift 0} {$shift < $count} {incr shift} {
            lappend names {*}[step_arcs $table $from [expr {$from ^ (1 << $shift)}]]
        }
    }
    return [lsort -unique $names]
}

# Read the arcs off the neighbouring pairs of SEQUENCE, with a problem
# for every pair that does not switch exactly one input
proc sequence_arcs {cell sequence} {
    set table [snarl::char::truth $cell]
    set size [expr {1 << [llength [dict get $table inputs]]}]
    set names {}
    set problems {}
    foreach vector $sequence {
        if {![string is integer -strict $vector] || $vector < 0 || $vector >= $size} {
            lappend problems "$cell: vector $vector is out of range"
        }
    }
    if {[llength $problems]} {
        return [list {} $problems]
    }
    foreach from [lrange $sequence 0 end-1] to [lrange $sequence 1 end] {
        set changed [expr {$from ^ $to}]
        if {$changed == 0 || ($changed & ($changed - 1))} {
            lappend problems "$cell: step $from to $to does not switch exactly one input"
            continue
        }
        lappend names {*}[step_arcs $table $from $to]
    }
    return [list [lsort -unique $names] $problems]
}

# Compare the walk's coverage with the rebuilt arcs
proc cover_problems {cell sequence} {
    lassign [sequence_arcs $cell $sequence] covered problems
    set expected [brute_arcs $cell]
    foreach name $expected {
        if {$name ni $covered} { lappend problems "$cell: arc missing: $name" }
    }
    foreach name $covered {
        if {$name ni $expected} { lappend problems "$cell: arc extra: $name" }
    }
    return $problems
}

# Drop each step that covers no new arc and returns to a vector seen
# before, the naive way of removing repeats from a walk
proc drop_route_repeats {cell sequence} {
    set table [snarl::char::truth $cell]
    set kept [list [lindex $sequence 0]]
    set seen [list [lindex $sequence 0]]
    set covered {}
    foreach from [lrange $sequence 0 end-1] to [lrange $sequence 1 end] {
        set fresh 0
        foreach name [step_arcs $table $from $to] {
            if {$name ni $covered} {
                lappend covered $name
                set fresh 1
            }
        }
        if {$fresh || $to ni $seen} { lappend kept $to }
        lappend seen $to
    }
    return $kept
}

proc two_input_steps {sequence} {
    set count 0
    foreach from [lrange $sequence 0 end-1] to [lrange $sequence 1 end] {
        set changed [expr {$from ^ $to}]
        if {$changed & ($changed - 1)} { incr count }
    }
    return $count
}

# Matrix over COUNT inputs with 1 at each {from to} of ENTRIES
proc make_matrix {count entries} {
    set size [expr {1 << $count}]
    set matrix [lrepeat $size [lrepeat $size 0]]
    foreach entry $entries {
        lset matrix {*}$entry 1
    }
    return $matrix
}

# Independent arc-list test
foreach cell $logicCells {
    test walk-cover-$cell "the walk of $cell covers the arcs rebuilt from its truth table" -body {
        set sequence [snarl::char::walk $cell]
        puts "walk: $cell ([snarl::get $cell status]), [llength $sequence] vectors: $sequence"
        set problems [cover_problems $cell $sequence]
        foreach problem $problems { puts $problem }
        join $problems \n
    } -result {}
}

# Checks of the cover test itself
test cover-1.1 {the cover check names two-input steps and the arcs they lose} -body {
    cover_problems snarl__maj3i_1 {0 1 3 1 5 1 2 3 6 2 4 5 4 6}
} -result {{snarl__maj3i_1: step 1 to 2 does not switch exactly one input} {snarl__maj3i_1: step 3 to 6 does not switch exactly one input} {snarl__maj3i_1: step 2 to 4 does not switch exactly one input} {snarl__maj3i_1: arc missing: A Y B=1 CIN=0 rise fall} {snarl__maj3i_1: arc missing: B Y A=1 CIN=0 fall rise} {snarl__maj3i_1: arc missing: CIN Y A=0 B=1 fall rise}}

test cover-1.2 {the cover check names a vector out of range} -body {
    cover_problems snarl__inv_1 {0 1 2}
} -result {{snarl__inv_1: vector 2 is out of range} {snarl__inv_1: arc missing: A Y fall rise} {snarl__inv_1: arc missing: A Y rise fall}}

test cover-1.3 {the cover check names a step that changes no input} -body {
    cover_problems snarl__inv_1 {0 1 1 0}
} -result {{snarl__inv_1: step 1 to 1 does not switch exactly one input}}

# Truth tables
test truth-1.1 {maj3i_1 rows follow A B CIN with A as the top bit} -body {
    snarl::char::truth snarl__maj3i_1
} -result {inputs {A B CIN} outputs Y rows {1 1 1 0 1 0 0 0}}

test truth-1.2 {a21oi_1 rows read A1 as the top bit and B1 as the bottom} -body {
    set rows [dict get [snarl::char::truth snarl__a21oi_1] rows]
    list [lindex $rows 1] [lindex $rows 4] [lindex $rows 6]
} -result {0 1 0}

test truth-1.3 {ha_1 gives COUT then SUM in each row} -body {
    dict get [snarl::char::truth snarl__ha_1] rows
} -result {{0 0} {0 1} {0 1} {1 0}}

test truth-1.4 {conb_1 has one row of constants} -body {
    dict get [snarl::char::truth snarl__conb_1] rows
} -result {{1 0}}

test truth-1.5 {a cell with no logic has one empty row} -body {
    snarl::char::truth snarl__tap_1
} -result {inputs {} outputs {} rows {{}}}

test truth-1.6 {xnor2_1 reads ^} -body {
    dict get [snarl::char::truth snarl__xnor2_1] rows
} -result {1 0 0 1}

# Operator binding
test truth-2.1 {^ binds tighter than |} -body {
    dict get [snarl::char::truth case__orxor_1] rows
} -result {0 1 1 0 1 1 1 1}

test truth-2.2 {& binds tighter than ^} -body {
    dict get [snarl::char::truth case__xorand_1] rows
} -result {0 0 0 1 1 1 1 0}

test truth-2.3 {! binds tighter than &} -body {
    dict get [snarl::char::truth case__notand_1] rows
} -result {0 1 0 0}

test truth-2.4 {! may be repeated} -body {
    dict get [snarl::char::truth case__double_1] rows
} -result {0 1}

# Bad functions and cells
test truth-3.1 {an unclosed parenthesis fails} -body {
    snarl::char::truth case__open_1
} -returnCodes error -result {case__open_1: bad function "Y = !(A & B": no ')' for the '(' at position 6}

test truth-3.2 {a dangling operator fails} -body {
    snarl::char::truth case__dangling_1
} -returnCodes error -result {case__dangling_1: bad function "Y = A & | B": expected a name, 0, 1, '!' or '(' but found '|' at position 9}

test truth-3.3 {an unknown character fails} -body {
    snarl::char::truth case__character_1
} -returnCodes error -result {case__character_1: bad function "Y = A ~ B": unexpected character '~' at position 7}

test truth-3.4 {a constant other than 0 or 1 fails} -body {
    snarl::char::truth case__constant_1
} -returnCodes error -result {case__constant_1: bad function "Y = A & 2": constant 2 is neither 0 nor 1 at position 9}

test truth-3.5 {an output without = fails} -body {
    snarl::char::truth case__equals_1
} -returnCodes error -result {case__equals_1: bad function "Y A": expected '=' after Y but found 'A' at position 3}

test truth-3.6 {outputs without a comma between them fail} -body {
    snarl::char::truth case__comma_1
} -returnCodes error -result {case__comma_1: bad function "Y = A Z = !A": expected ',' or the end but found 'Z' at position 7}

test truth-3.7 {an unknown name fails} -body {
    snarl::char::truth case__unknown_1
} -returnCodes error -result {case__unknown_1: bad function "Y = A & C": unknown name C, which is not an input at position 9}

test truth-3.8 {an output missing from the function fails} -body {
    snarl::char::truth case__missing_1
} -returnCodes error -result {case__missing_1: output Z is missing from the function "Y = A & B"}

test truth-3.9 {a function that sets a name other than an output fails} -body {
    snarl::char::truth case__extra_1
} -returnCodes error -result {case__extra_1: function "Y = A, W = B" sets W, which is not an output}

test truth-3.10 {an output given twice fails} -body {
    snarl::char::truth case__twice_1
} -returnCodes error -result {case__twice_1: bad function "Y = A, Y = B": output Y is given twice at position 8}

test truth-3.11 {an empty function fails on a cell with outputs} -body {
    snarl::char::truth case__empty_1
} -returnCodes error -result {case__empty_1: output Y is missing from the function ""}

test truth-3.12 {an unknown cell fails in every entry point} -body {
    lmap command {truth stage_truth arcs matrix walk} {
        catch {snarl::char::$command nokit_inv_1} message
        set message
    }
} -result [lrepeat 5 {no cell nokit_inv_1 in cells/snarl.tcl}]

test truth-3.13 {a cell at the input limit of 8 is walked in full} -body {
    set sequence [snarl::char::walk case__and8_1]
    list [llength [snarl::char::arcs case__and8_1]] [cover_problems case__and8_1 $sequence]
} -result {16 {}}

test truth-3.14 {a cell with 9 inputs fails} -body {
    snarl::char::truth case__and9_1
} -returnCodes error -result {case__and9_1: 9 inputs, more than the limit of 8}

# Stages against functions
foreach cell $cells {
    if {![llength [snarl::get $cell stages]]} { continue }
    test stages-agree-$cell "the stages of $cell give its function" -body {
        expr {[snarl::char::stage_truth $cell] eq [snarl::char::truth $cell]}
    } -result 1
}

test stages-1.1 {stages that drift from the function are seen} -body {
    list [dict get [snarl::char::truth case__drift_1] rows] \
        [dict get [snarl::char::stage_truth case__drift_1] rows]
} -result {{1 0 1 0 1 0 0 0} {1 1 0 0 1 0 0 0}}

test stages-1.2 {a cell without stages fails} -body {
    snarl::char::stage_truth case__unstaged_1
} -returnCodes error -result {case__unstaged_1: no stages to evaluate}

test stages-1.5 {the tie stages of conb_1 give HI = 1 and LO = 0} -body {
    dict get [snarl::char::stage_truth snarl__conb_1] rows
} -result {{1 0}}

test stages-1.3 {an output without a stage fails} -body {
    snarl::char::stage_truth case__stageless_1
} -returnCodes error -result {case__stageless_1: output Z has no stage}

test stages-1.4 {a stage that reads an unknown name fails} -body {
    snarl::char::stage_truth case__stagename_1
} -returnCodes error -match glob -result {case__stagename_1, stage Y: unknown variable C *}

# Hand counts
# maj3: an input flip changes the output only when the other two differ, so 3 inputs x 2 side states x 2 edges
test arcs-1.1 {maj3i_1 has 12 arcs} -body {
    list [llength [snarl::char::arcs snarl__maj3i_1]] [llength [brute_arcs snarl__maj3i_1]]
} -result {12 12}

# a21oi: B1 acts unless A1 = A2 = 1 (3 states), A1 only at A2 = 1, B1 = 0 and A2 likewise, so 2 x (3 + 1 + 1)
test arcs-1.2 {a21oi_1 has 10 arcs} -body {
    list [llength [snarl::char::arcs snarl__a21oi_1]] [llength [brute_arcs snarl__a21oi_1]]
} -result {10 10}

# o21ai: B1 acts unless A1 = A2 = 0 (3 states), A1 only at A2 = 0, B1 = 1 and A2 likewise, so 2 x (3 + 1 + 1)
test arcs-1.3 {o21ai_1 has 10 arcs} -body {
    list [llength [snarl::char::arcs snarl__o21ai_1]] [llength [brute_arcs snarl__o21ai_1]]
} -result {10 10}

# inv: one input with no side state, one rise and one fall
test arcs-1.4 {inv_1 has 2 arcs} -body {
    list [llength [snarl::char::arcs snarl__inv_1]] [llength [brute_arcs snarl__inv_1]]
} -result {2 2}

test arcs-1.5 {every cell's arc list equals the rebuilt one} -body {
    set differ {}
    foreach cell $cells {
        if {[lsort [arc_names [snarl::char::arcs $cell]]] ne [brute_arcs $cell]} {
            lappend differ $cell
        }
    }
    set differ
} -result {}

test arcs-1.6 {arcs come in order of from vector, input and output, with their vectors} -body {
    lmap arc [snarl::char::arcs snarl__maj3i_1] {
        list [dict get $arc from] [dict get $arc to] [dict get $arc input]
    }
} -result {{1 5 A} {1 3 B} {2 6 A} {2 3 CIN} {3 1 B} {3 2 CIN} {4 6 B} {4 5 CIN} {5 1 A} {5 4 CIN} {6 2 A} {6 4 B}}

test arcs-1.7 {an arc carries its side state in inputs order and both edges} -body {
    lindex [snarl::char::arcs snarl__maj3i_1] 3
} -result {input CIN output Y side {{A 0} {B 1}} input_edge rise output_edge fall from 2 to 3}

test arcs-1.8 {a cell with no inputs has no arcs} -body {
    list [snarl::char::arcs snarl__conb_1] [snarl::char::arcs snarl__tap_1]
} -result {{} {}}

# Matrix
test matrix-1.1 {maj3i_1 joins each vector to the neighbours whose output differs} -body {
    snarl::char::matrix snarl__maj3i_1
} -result {{0 0 0 0 0 0 0 0} {0 0 0 1 0 1 0 0} {0 0 0 1 0 0 1 0} {0 1 1 0 0 0 0 0} {0 0 0 0 0 1 1 0} {0 1 0 0 1 0 0 0} {0 0 1 0 1 0 0 0} {0 0 0 0 0 0 0 0}}

test matrix-1.2 {every cell's matrix is set exactly at its arcs' vector pairs} -body {
    set differ {}
    foreach cell $cells {
        set matrix [snarl::char::matrix $cell]
        set pairs [lsort -unique [lmap arc [snarl::char::arcs $cell] {
            list [dict get $arc from] [dict get $arc to]
        }]]
        set set {}
        for {set from 0} {$from < [llength $matrix]} {incr from} {
            for {set to 0} {$to < [llength $matrix]} {incr to} {
                if {[lindex $matrix $from $to]} { lappend set [list $from $to] }
            }
        }
        if {[lsort $set] ne $pairs} { lappend differ $cell }
    }
    set differ
} -result {}

test matrix-1.3 {a cell with no inputs has a one-entry matrix} -body {
    snarl::char::matrix snarl__conb_1
} -result {0}

# Two outputs
test ha-1.1 {ha_1 truth table has SUM switching with A at B = 0} -body {
    set rows [dict get [snarl::char::truth snarl__ha_1] rows]
    list [lindex $rows 0 1] [lindex $rows 2 1]
} -result {0 1}

test ha-1.2 {ha_1 has the A-to-SUM arcs at B = 0} -body {
    set found {}
    foreach name [arc_names [snarl::char::arcs snarl__ha_1]] {
        if {[string match {A SUM B=0 *} $name]} { lappend found $name }
    }
    set found
} -result {{A SUM B=0 rise rise} {A SUM B=0 fall fall}}

test ha-1.3 {ha_1 has 12 arcs, 4 of COUT and 8 of SUM} -body {
    set arcs [snarl::char::arcs snarl__ha_1]
    set count [dict create COUT 0 SUM 0]
    foreach arc $arcs { dict incr count [dict get $arc output] }
    list [llength $arcs] [llength [brute_arcs snarl__ha_1]] $count
} -result {12 12 {COUT 4 SUM 8}}

test ha-1.4 {a step that changes both outputs gives two arcs} -body {
    lmap arc [snarl::char::arcs snarl__ha_1] {
        if {[dict get $arc from] != 1 || [dict get $arc to] != 3} { continue }
        arc_name [dict get $arc input] [dict get $arc output] [dict get $arc side] \
            [dict get $arc input_edge] [dict get $arc output_edge]
    }
} -result {{A COUT B=1 rise rise} {A SUM B=1 rise fall}}

# Walk
test walk-1.1 {maj3i_1 walks as the greedy rule and shortest routes give} -body {
    snarl::char::walk snarl__maj3i_1
} -result {0 1 3 1 5 1 3 2 3 2 6 2 6 4 5 4 6}

test walk-1.2 {a cell with no inputs walks as the single vector 0} -body {
    list [snarl::char::walk snarl__tap_1] [snarl::char::walk snarl__conb_1]
} -result {0 0}

test walk-1.3 {every step of every cell's walk switches exactly one input} -body {
    set bad {}
    foreach cell $cells {
        set sequence [snarl::char::walk $cell]
        foreach from [lrange $sequence 0 end-1] to [lrange $sequence 1 end] {
            set changed [expr {$from ^ $to}]
            if {$changed == 0 || ($changed & ($changed - 1))} {
                lappend bad "$cell $from $to"
            }
        }
    }
    set bad
} -result {}

test walk-1.4 {dropping maj3i_1 route repeats switches two inputs and loses 3 arcs} -body {
    set sequence [snarl::char::walk snarl__maj3i_1]
    set naive [drop_route_repeats snarl__maj3i_1 $sequence]
    lassign [sequence_arcs snarl__maj3i_1 $naive] covered
    set lost [lmap name [brute_arcs snarl__maj3i_1] {
        if {$name in $covered} { continue }
        set name
    }]
    list $naive [two_input_steps $naive] $lost [cover_problems snarl__maj3i_1 $sequence]
} -result {{0 1 3 1 5 1 2 3 6 2 4 5 4 6} 3 {{A Y B=1 CIN=0 rise fall} {B Y A=1 CIN=0 fall rise} {CIN Y A=0 B=1 fall rise}} {}}

test walk-1.5 {dropping a21oi_1 route repeats loses the step from 110 to 100} -body {
    set sequence [snarl::char::walk snarl__a21oi_1]
    set naive [drop_route_repeats snarl__a21oi_1 $sequence]
    lassign [sequence_arcs snarl__a21oi_1 $naive] covered
    set lost [lmap name [brute_arcs snarl__a21oi_1] {
        if {$name in $covered} { continue }
        set name
    }]
    list [two_input_steps $naive] $lost [cover_problems snarl__a21oi_1 $sequence]
} -result {1 {{A2 Y A1=1 B1=0 fall rise}} {}}

# Least and greatest choices
test walk-2.1 {the arc to the lower vector is taken first, found by the last input} -body {
    snarl::char::walk_matrix [make_matrix 2 {{0 2} {0 1}}]
} -result {0 1 0 2}

test walk-2.2 {the arc to the lower vector is taken first, found by the first input} -body {
    snarl::char::walk_matrix [make_matrix 2 {{3 2} {3 1}}]
} -result {0 1 3 1 3 2}

test walk-2.3 {the walk moves to the nearer vector before the lower one} -body {
    snarl::char::walk_matrix [make_matrix 3 {{3 1} {4 5}}]
} -result {0 4 5 1 3 1}

test walk-2.4 {a nearer target wins over a lower one, in both orders} -body {
    list [snarl::char::route 0 {3 4} 3] [snarl::char::route 0 {4 3} 3]
} -result {4 4}

test walk-2.5 {a nearer target wins over a higher one, in both orders} -body {
    list [snarl::char::route 0 {1 6} 3] [snarl::char::route 0 {6 1} 3]
} -result {1 1}

test walk-2.6 {of equally near targets the lower wins, in both orders} -body {
    list [snarl::char::route 0 {1 2} 2] [snarl::char::route 0 {2 1} 2]
} -result {1 1}

test walk-2.7 {a route passes the lower of two equal middles, in both directions} -body {
    list [snarl::char::route 0 {3} 2] [snarl::char::route 3 {0} 2]
} -result {{1 3} {1 0}}

test walk-2.8 {a route keeps every step over a distance of 3} -body {
    snarl::char::route 0 {7} 3
} -result {1 3 7}

# Duplicate steps
test walk-3.1 {only steps that change no input are removed} -body {
    snarl::char::compact {0 0 1 1 3 1 3 3 2}
} -result {0 1 3 1 3 2}

test walk-3.2 {an empty sequence stays empty} -body {
    snarl::char::compact {}
} -result {}

# Arcs of a sequence
test walk-4.1 {walk_arcs covers every maj3i_1 arc once, each with its step} -body {
    set sequence [snarl::char::walk snarl__maj3i_1]
    set arcs [snarl::char::walk_arcs $sequence snarl__maj3i_1]
    list [llength $arcs] [lmap arc $arcs {dict get $arc step}] \
        [expr {[lsort [arc_names $arcs]] eq [brute_arcs snarl__maj3i_1]}]
} -result {12 {1 2 3 4 6 7 9 10 12 13 14 15} 1}

test walk-4.2 {walk_arcs counts a step that changes two outputs twice} -body {
    llength [snarl::char::walk_arcs {1 3} snarl__ha_1]
} -result 2

test walk-4.3 {walk_arcs fails on a step that switches two inputs} -body {
    snarl::char::walk_arcs {0 1 2} snarl__maj3i_1
} -returnCodes error -result {snarl__maj3i_1: step 1 of the sequence, 1 to 2, switches more than one input}

test walk-4.4 {walk_arcs fails on a repeated step} -body {
    snarl::char::walk_arcs {0 1 3 3 1} snarl__maj3i_1
} -returnCodes error -result {snarl__maj3i_1: step 2 of the sequence, 3 to 3, changes no input}

test walk-4.5 {walk_arcs fails on a vector past the last} -body {
    snarl::char::walk_arcs {0 4 8} snarl__maj3i_1
} -returnCodes error -result {snarl__maj3i_1: vector "8" is not from 0 to 7}

test walk-4.6 {walk_arcs fails on a vector that is not a number} -body {
    snarl::char::walk_arcs {0 x} snarl__maj3i_1
} -returnCodes error -result {snarl__maj3i_1: vector "x" is not from 0 to 7}

test walk-4.7 {walk_arcs fails on an empty sequence} -body {
    snarl::char::walk_arcs {} snarl__maj3i_1
} -returnCodes error -result {snarl__maj3i_1: empty sequence}

test walk-4.8 {walk_arcs fails on vectors below 0, even one input apart} -body {
    snarl::char::walk_arcs {-2 -1 -2} snarl__maj3i_1
} -returnCodes error -result {snarl__maj3i_1: vector "-2" is not from 0 to 7}

# Bad matrices and routes
test walk-5.1 {a matrix of 3 rows fails} -body {
    snarl::char::walk_matrix {{0 0 0} {0 0 0} {0 0 0}}
} -returnCodes error -result {arc matrix has 3 rows, which is not a power of two}

test walk-5.2 {an empty matrix fails} -body {
    snarl::char::walk_matrix {}
} -returnCodes error -result {arc matrix has 0 rows, which is not a power of two}

test walk-5.3 {a short row fails} -body {
    snarl::char::walk_matrix {{0 1} {1}}
} -returnCodes error -result {arc matrix row 1 has 1 entries, not 2}

test walk-5.4 {an entry other than 0 or 1 fails} -body {
    snarl::char::walk_matrix {{0 2} {1 0}}
} -returnCodes error -result {arc matrix entry (0,1) is "2", not 0 or 1}

test walk-5.5 {an arc between vectors two inputs apart fails} -body {
    snarl::char::walk_matrix [make_matrix 2 {{0 3}}]
} -returnCodes error -result {arc matrix entry (0,3) joins vectors that are not one input apart}

test walk-5.6 {an arc from a vector to itself fails} -body {
    snarl::char::walk_matrix [make_matrix 2 {{1 1}}]
} -returnCodes error -result {arc matrix entry (1,1) joins vectors that are not one input apart}

test walk-5.7 {a matrix over 9 inputs fails} -body {
    snarl::char::walk_matrix [lrepeat 512 [lrepeat 512 0]]
} -returnCodes error -result {arc matrix covers 9 inputs, more than the limit of 8}

test walk-5.11 {a matrix of 1024 rows stops at the bound of the input count} -body {
    snarl::char::walk_matrix [lrepeat 1024 {}]
} -returnCodes error -result {arc matrix has 1024 rows, more than 2^9}

test walk-5.8 {a route with no target fails} -body {
    snarl::char::route 0 {} 2
} -returnCodes error -result {route: no target vector}

test walk-5.9 {a route to a vector past the last fails} -body {
    snarl::char::route 0 {4} 2
} -returnCodes error -result {route: vector "4" is not from 0 to 3}

test walk-5.10 {a route over 9 inputs fails and over 8 runs} -body {
    list [catch {snarl::char::route 0 {1} 9} message] $message [snarl::char::route 0 {255} 8]
} -result {1 {route: input count "9" is not from 0 to 8} {1 3 7 15 31 63 127 255}}

# Bounds of the walk
test walk-6.1 {a walk whose route stays put stops at its bound and names the cell} -setup {
    rename snarl::char::route route_kept
    proc snarl::char::route {from targets count} { return [list $from] }
} -body {
    snarl::char::walk snarl__maj3i_1
} -cleanup {
    rename snarl::char::route {}
    rename route_kept snarl::char::route
} -returnCodes error -result {snarl__maj3i_1: the walk has arcs left after 25 moves, more than its 12 arcs can need}

test walk-6.2 {a walk that routes before each of its arcs, two moves an arc, ends} -body {
    snarl::char::walk_matrix [make_matrix 2 {{1 0} {3 2}}]
} -result {0 1 0 1 3 2}

# Report the count, and fail the run when any test failed
set failures $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures ? 1 : 0}]
