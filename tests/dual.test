# Embedded networks and the planar dual

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
set casesDirectory [file join $testsDirectory cases]
lappend auto_path [file join $root gen]
package require snarlgen
snarl::gen::load

proc pulldown {expression} {
    return [snarl::gen::network [snarl::gen::parse $expression] nmos Y VGND Y_n]
}

proc pullup {expression} {
    return [snarl::gen::dual [pulldown $expression] pmos VPWR Y Y_p]
}

proc read_case {name} {
    global casesDirectory
    set channel [open [file join $casesDirectory $name] r]
    set text [read $channel]
    close $channel
    return [snarl::gen::read_network $text $name]
}

proc hand {text} {
    return [snarl::gen::read_network $text hand]
}

# True when A is B turned to start elsewhere
proc same_cycle {first second} {
    set count [llength $first]
    if {$count != [llength $second]} { return 0 }
    if {$count == 0} { return 1 }
    for {set shift 0} {$shift < $count} {incr shift} {
        set turned [concat [lrange $first $shift end] [lrange $first 0 [expr {$shift - 1}]]]
        if {$turned eq $second} { return 1 }
    }
    return 0
}

# Embedding
test dual-1.1 {a21oi pull-down is embedded counterclockwise, left to right} {
    dict get [pulldown {A1&A2 | B1}] rotation
} {Y_n1 {2 0} Y {0 1} VGND {1 2}}

test dual-1.2 {a21oi pull-down has two faces, as Euler's formula gives} {
    llength [lindex [snarl::gen::faces [pulldown {A1&A2 | B1}]] 0]
} 2

test dual-1.3 {every dart lies on exactly one face} {
    set network [pulldown {d&e | b&c&d | a&c&e | a&b}]
    lassign [snarl::gen::faces $network] walks
    set darts [lsort [concat {*}$walks]]
    list [llength $darts] [llength [lsort -unique $darts]] \
        [expr {2 * [llength [dict get $network switches]]}]
} {20 20 20}

# Dual of series-parallel networks
test dual-2.1 {dual of the a21oi pull-down is VPWR-(A1||A2)-Y_p1-B1-Y} {
    dict get [pullup {A1&A2 | B1}] switches
} {{literal A1 ends {VPWR Y_p1}} {literal A2 ends {VPWR Y_p1}} {literal B1 ends {Y_p1 Y}}}

test dual-2.2 {dual of the inverter pull-down is one switch} {
    dict get [pullup A] switches
} {{literal A ends {VPWR Y}}}

test dual-2.3 {the dual keeps complemented literals} {
    dict get [pullup {A&!B}] switches
} {{literal !B ends {VPWR Y}} {literal A ends {VPWR Y}}}

test dual-2.4 {dual equals the flipped tree's network for every worked form and cell} {
    set differing {}
    set expressions {{d&e | b&c&d | a&c&e | a&b} {(a|d)&(b|e)&(a|c|e)&(b|c|d)}
        {d&(e | b&c) | a&(c&e | b)} {a&(b | c&(d | e&f)) | g&(h | i)}}
    foreach name [snarl::names] {
        foreach stage [snarl::get $name stages] {
            if {[lindex $stage 1] in {0 1}} { continue }
            lappend expressions [lindex $stage 1]
        }
    }
    foreach expression $expressions {
        set tree [snarl::gen::parse $expression]
        set flip [snarl::gen::network [snarl::gen::flip $tree] pmos VPWR Y Y_p]
        if {[dict get $flip switches] ne [dict get [pullup $expression] switches]} {
            lappend differing $expression
        }
    }
    set differing
} {}

test dual-2.5 {dual of the dual is the network walked from its other terminal} {
    set failed {}
    foreach expression {{A1&A2 | B1} {d&e | b&c&d | a&c&e | a&b} {(a|d)&(b|e)&(a|c|e)&(b|c|d)} {a&(b | c&(d | e&f)) | g&(h | i)}} {
        set network [pulldown $expression]
        set again [snarl::gen::dual [pullup $expression] nmos VGND Y Y_n]
        set nodes [dict get $network nodes]
        set turned [snarl::gen::canonicalize [dict replace $network high VGND low Y \
            nodes [concat VGND [lrange $nodes 1 end-1] Y]] Y_n]
        if {[dict get $again switches] ne [dict get $turned switches]} {
            lappend failed "$expression switches"
        }
        dict for {node around} [dict get $turned rotation] {
            if {![same_cycle $around [dict get $again rotation $node]]} {
                lappend failed "$expression rotation at $node"
            }
        }
    }
    set failed
} {}

test dual-2.6 {the dual's terminals share a face} {
    set up [pullup {d&(e | b&c) | a&(c&e | b)}]
    lassign [snarl::gen::faces $up] walks
    set shared 0
    foreach walk $walks {
        set nodes [lmap dart $walk {snarl::gen::Tail [dict get $up switches] $dart}]
        if {"VPWR" in $nodes && "Y" in $nodes} { incr shared }
    }
    expr {$shared > 0}
} 1

# Networks given by hand
test dual-3.1 {bridge network reads with its rotation} {
    set network [read_case bridge.net]
    list [dict get $network nodes] [dict get $network rotation] [dict get $network function]
} {{Y VGND n1 n2} {n1 {2 0 3} n2 {1 2 4} Y {0 1} VGND {3 4}} {a*c + b*d + a*e*d + b*e*c}}

test dual-3.2 {dual of the bridge is the bridge of its cuts and proves} {
    set network [read_case bridge.net]
    set tree [snarl::gen::parse [dict get $network function]]
    set up [snarl::gen::dual $network pmos VPWR Y Y_p]
    set proof [snarl::gen::prove $up $tree]
    list [dict get $up switches] [dict get $proof switches] [dict get $proof stack] \
        [snarl::gen::complementary $network $up]
} {{{literal a ends {VPWR Y_p1}} {literal c ends {VPWR Y_p2}} {literal e ends {Y_p1 Y_p2}} {literal b ends {Y_p1 Y}} {literal d ends {Y_p2 Y}}} 5 3 1}

test dual-3.3 {bridge satisfies Euler's formula} {
    set network [read_case bridge.net]
    expr {[llength [dict get $network nodes]] - [llength [dict get $network switches]]
        + [llength [lindex [snarl::gen::faces $network] 0]]}
} 2

test dual-3.4 {a turned rotation is not planar} -body {
    snarl::gen::dual [read_case twisted.net] pmos VPWR Y Y_p
} -returnCodes error -result {the embedding is not planar: V - E + F = 4 - 5 + 1 = 0, where a planar embedding gives 2}

test dual-3.5 {terminals that share no face are refused} -body {
    snarl::gen::dual [read_case buried.net] pmos VPWR Y Y_p
} -returnCodes error -result {terminals not on the outer face: no face of the embedding holds both Y and VGND}

test dual-3.6 {the outer face is found at the third corner of Y} {
    set network [read_case fan.net]
    set up [snarl::gen::dual $network pmos VPWR Y Y_p]
    snarl::gen::complementary $network $up
} 1

test dual-3.7 {the fan gives the same dual with the outer corner first} {
    set network [read_case fan.net]
    set first [snarl::gen::dual $network pmos VPWR Y Y_p]
    dict set network rotation Y {2 0 1}
    set second [snarl::gen::dual $network pmos VPWR Y Y_p]
    list [expr {[dict get $first switches] eq [dict get $second switches]}] \
        [llength [dict get $first switches]]
} {1 7}

test dual-3.8 {a dangling switch lies on no path} -body {
    snarl::gen::dual [hand {
        terminals Y VGND
        switch sa a Y VGND
        switch sb b Y p
    }] pmos VPWR Y Y_p
} -returnCodes error -result {switch sb has one face on both sides, so it lies on no path between the terminals}

# Face walks on rotations that check_embedding would refuse
proc broken {switches rotation} {
    set list {}
    foreach {literal first second} $switches {
        lappend list [dict create literal $literal ends [list $first $second]]
    }
    return [dict create polarity nmos high Y low VGND nodes {Y VGND n} \
        switches $list rotation $rotation]
}

test dual-5.1 {a face that holds every dart closes at the limit} {
    set network [broken {a Y n b n VGND} {Y 0 n {0 1} VGND 1}]
    lmap walk [lindex [snarl::gen::faces $network] 0] {llength $walk}
} 4

test dual-5.2 {a face walk that never closes stops after a step for each dart} -body {
    snarl::gen::faces [broken {a Y n b n VGND c Y VGND} {Y {0 2} n {0 0} VGND {1 2}}]
} -returnCodes error -result {the face walk from switch 0 (a) has not closed after 6 steps, one for each dart}

test dual-5.3 {the walk around the terminal that never closes stops after a step for each dart} -body {
    snarl::gen::Close [broken {a Y n b Y n c n VGND} {Y {0 1} n {0 0 1} VGND 2}]
} -returnCodes error -result {the face walk from Y has not closed after 6 steps, one for each dart}

# Bad networks given by hand
test dual-4.1 {no terminals line} -body {
    hand {switch sa a Y VGND}
} -returnCodes error -result {hand: no terminals line}

test dual-4.2 {unknown record gives its line} -body {
    hand "terminals Y VGND\nswitch sa a Y VGND\nwire Y VGND"
} -returnCodes error -result {hand, line 3: unknown record "wire"}

test dual-4.3 {switch with too few words} -body {
    hand "terminals Y VGND\nswitch sa a Y"
} -returnCodes error -result {hand, line 2: switch needs NAME LITERAL NODE NODE}

test dual-4.4 {node of three switches without a rotation} -body {
    hand "terminals Y VGND\nswitch sa a Y n\nswitch sb b n VGND\nswitch sc c n VGND"
} -returnCodes error -result {hand: node n has 3 switches and needs a rotation line}

test dual-4.5 {rotation that misses a switch} -body {
    hand "terminals Y VGND\nswitch sa a Y n\nswitch sb b n VGND\nswitch sc c n VGND\nrotation n sa sb"
} -returnCodes error -result {hand: the rotation at n lists {sa sb}, but its switches are {sa sb sc}}

test dual-4.6 {rotation that names an unknown switch} -body {
    hand "terminals Y VGND\nswitch sa a Y VGND\nrotation Y sz"
} -returnCodes error -result {hand, line 3: no switch sz}

test dual-4.7 {switch from a node to itself} -body {
    hand "terminals Y VGND\nswitch sa a Y VGND\nswitch sb b Y Y"
} -returnCodes error -result {hand, line 3: switch sb joins Y to itself}

test dual-4.8 {network in two pieces} -body {
    hand "terminals Y VGND\nswitch sa a Y VGND\nswitch sb b p q"
} -returnCodes error -result {hand: the network is not connected: p cannot be reached from Y}

test dual-4.9 {garbled literal} -body {
    hand "terminals Y VGND\nswitch sa a+b Y VGND"
} -returnCodes error -result {hand: switch sa has a bad literal "a+b"}

test dual-4.10 {same switch name twice} -body {
    hand "terminals Y VGND\nswitch sa a Y VGND\nswitch sa b Y VGND"
} -returnCodes error -result {hand, line 3: switch sa is given twice}

test dual-4.11 {line that is not a Tcl list} -body {
    hand "terminals Y VGND\nswitch sa \{a Y VGND"
} -returnCodes error -result {hand, line 2: not a Tcl list}

test dual-4.12 {both terminals on one node} -body {
    hand "terminals Y Y\nswitch sa a Y n"
} -returnCodes error -result {hand: both terminals are Y}

cleanupTests
