# Path proofs of generated networks

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
set casesDirectory [file join $testsDirectory cases]
lappend auto_path [file join $root gen]
package require snarlgen
snarl::gen::load

# Networks of the fixed cases, by form
proc case_network {expression form} {
    set tree [snarl::gen::parse $expression]
    switch -- $form {
        direct - direct-dual { set used $tree }
        factored - factored-dual { set used [snarl::gen::factor $tree] }
        default { error "unknown form $form" }
    }
    set network [snarl::gen::network $used nmos Y VGND Y_n]
    if {[string match *-dual $form]} {
        set network [snarl::gen::dual $network pmos VPWR Y Y_p]
    }
    return [list $tree $network]
}

# Read the fixed cases, failing on a line that does not parse
proc read_cases {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cases {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line} count]} {
            error "$path, line $number: not a Tcl list"
        }
        set kinds {network 5 factors 3 same 3}
        if {![dict exists $kinds [lindex $line 0]]} {
            error "$path, line $number: unknown case kind \"[lindex $line 0]\""
        }
        set expected [dict get $kinds [lindex $line 0]]
        if {$count != $expected} {
            error "$path, line $number: [lindex $line 0] needs $expected words"
        }
        lappend cases [list $number {*}$line]
    }
    return $cases
}

# Prove every stage of every cell and list what failed
proc prove_cells {} {
    set failed {}
    foreach name [snarl::names] {
        if {![llength [snarl::get $name stages]]} { continue }
        puts "proof: $name"
        if {[catch {snarl::gen::cell $name} message]} {
            lappend failed $message
        }
    }
    return $failed
}

proc with_limit {variable value script} {
    set saved [set snarl::gen::$variable]
    set snarl::gen::$variable $value
    try {
        uplevel 1 $script
    } finally {
        set snarl::gen::$variable $saved
    }
}

# Fixed cases of the worked function
set cases [read_cases [file join $casesDirectory switchcraft.txt]]
foreach case $cases {
    lassign $case line kind
    switch -- $kind {
        network {
            lassign $case - - expression form switches stack
            test proof-1.$line "$form network of $expression has $switches switches and a stack of $stack" -body {
                lassign [case_network $expression $form] tree network
                if {[catch {snarl::gen::prove $network $tree} proof]} {
                    return "$form network of $expression: unproved: $proof"
                }
                list [dict get $proof switches] [dict get $proof stack]
            } -result [list $switches $stack]
        }
        factors {
            lassign $case - - expression factored
            test proof-1.$line "$expression factors to $factored" -body {
                snarl::gen::text [snarl::gen::factor [snarl::gen::parse $expression]]
            } -result $factored
        }
        same {
            lassign $case - - first second
            test proof-1.$line "$first and $second conduct for the same vectors" -body {
                set tables {}
                foreach expression [list $first $second] {
                    lassign [case_network $expression direct] tree network
                    set proof [snarl::gen::prove $network $tree]
                    lappend tables [dict get $proof variables] [dict get $proof conducts]
                }
                lassign $tables firstNames firstTable secondNames secondTable
                set masks [snarl::gen::masks $firstNames]
                set again [dict get [snarl::gen::analyse [lindex [case_network $second direct] 1] $masks] conducts]
                list [expr {$firstTable == $again}] [expr {$firstTable != 0}]
            } -result {1 1}
        }
    }
}

test proof-1.0 {the fixed cases hold five networks} {
    llength [lsearch -all -index 1 $cases network]
} 5

# Every cell
test proof-2.1 {every stage of every cell proves} {
    prove_cells
} {}

test proof-2.2 {maj3i_1 lists a dual pull-up of stack 3 beside its mirror of stack 2} {
    lindex [snarl::gen::report snarl__maj3i_1] 0
} {stage Y pullup mirror factored 0 agree 1 down_switches 5 down_stack 2 dual_switches 5 dual_stack 3 mirror_switches 5 mirror_stack 2 flip_switches 5 flip_stack 3}

test proof-2.3 {the flipped pull-up agrees with the dual in every stage} {
    set differing {}
    foreach name [snarl::names] {
        if {![llength [snarl::get $name stages]]} { continue }
        foreach row [snarl::gen::report $name] {
            if {![dict get $row agree]} { lappend differing "$name [dict get $row stage]" }
        }
    }
    set differing
} {}

test proof-2.4 {tap_1 and fill_1 have only their supply pins} {
    lmap name {snarl__tap_1 snarl__fill_1} {
        set model [snarl::gen::cell $name]
        list [dict get $model ports] [llength [snarl::gen::devices $model]]
    }
} {{{VGND VNB VPB VPWR} 0} {{VGND VNB VPB VPWR} 0}}

test proof-2.5 {conb_1 holds HI through a pull-up on LO and LO through a pull-down on HI} {
    lmap row [snarl::gen::report snarl__conb_1] {
        list [dict get $row stage] [dict get $row tie]
    }
} {{HI {plane up switches 1 stack 1 gate LO holds 1}} {LO {plane down switches 1 stack 1 gate HI holds 0}}}

# Tie planes
proc tie_planes {upGate downGate} {
    return [list [snarl::gen::network [list var $upGate] pmos VPWR HI HI_p] \
        [snarl::gen::network [list var $downGate] nmos LO VGND LO_n]]
}

test proof-2.6 {a tie whose pull-up is gated by its own output is unproved} -body {
    snarl::gen::prove_tie {*}[tie_planes HI HI]
} -returnCodes error -result {HI does not conduct to VPWR for HI=1 LO=0, the state that the cell holds}

test proof-2.7 {a tie whose pull-down is gated by its own output is unproved} -body {
    snarl::gen::prove_tie {*}[tie_planes LO LO]
} -returnCodes error -result {LO does not conduct to VGND for HI=1 LO=0, the state that the cell holds}

test proof-2.8 {a tie with both gates swapped is unproved at its pull-up first} -body {
    snarl::gen::prove_tie {*}[tie_planes HI LO]
} -returnCodes error -result {HI does not conduct to VPWR for HI=1 LO=0, the state that the cell holds}

test proof-2.9 {a tie gated by a third net is refused} -body {
    snarl::gen::prove_tie {*}[tie_planes LO A]
} -returnCodes error -result {a switch is gated by A, which is neither output of the tie}

test proof-2.10 {a tie whose planes have the wrong polarity is refused} -body {
    lassign [tie_planes LO HI] up down
    dict set up polarity nmos
    snarl::gen::prove_tie $up $down
} -returnCodes error -result {the plane of HI is nmos, where a tie needs pmos}

# Failing networks
test proof-3.1 {a pull-down that conducts too often names the vector} -body {
    snarl::gen::prove [snarl::gen::network [snarl::gen::parse {a | b}] nmos Y VGND Y_n] \
        [snarl::gen::parse {a & b}]
} -returnCodes error -result {conducts for a=1 b=0, where it must be off}

test proof-3.2 {a pull-up that is off too often names the vector} -body {
    snarl::gen::prove [snarl::gen::network [snarl::gen::parse {a & b}] pmos VPWR Y Y_p] \
        [snarl::gen::parse {a & b}]
} -returnCodes error -result {is off for a=1 b=0, where it must conduct}

test proof-3.3 {a dual with one switch dropped is unproved} -body {
    set tree [snarl::gen::parse {A1&A2 | B1}]
    set up [snarl::gen::dual [snarl::gen::network $tree nmos Y VGND Y_n] pmos VPWR Y Y_p]
    dict set up switches [lrange [dict get $up switches] 1 end]
    dict set up rotation {}
    snarl::gen::prove $up $tree
} -returnCodes error -result {is off for A1=0 A2=1 B1=0, where it must conduct}

test proof-3.4 {planes that conduct together are refused} -body {
    set down [snarl::gen::network [snarl::gen::parse {a}] nmos Y VGND Y_n]
    set up [snarl::gen::network [snarl::gen::parse {!a | b}] pmos VPWR Y Y_p]
    snarl::gen::complementary $down $up
} -returnCodes error -result {both planes conduct for a=1 b=0}

test proof-3.5 {planes that are both off are refused} -body {
    set down [snarl::gen::network [snarl::gen::parse {a & b}] nmos Y VGND Y_n]
    set up [snarl::gen::network [snarl::gen::parse {a}] pmos VPWR Y Y_p]
    snarl::gen::complementary $down $up
} -returnCodes error -result {neither plane conducts for a=1 b=0}

test proof-3.6 {complementary planes pass} {
    set tree [snarl::gen::parse {a & b | c}]
    set down [snarl::gen::network $tree nmos Y VGND Y_n]
    snarl::gen::complementary $down [snarl::gen::dual $down pmos VPWR Y Y_p]
} 1

# Limits
test proof-4.1 {a network with exactly pathLimit paths proves} -body {
    with_limit pathLimit 6 {
        set tree [snarl::gen::parse {(a|b|c) & (d|e)}]
        dict get [snarl::gen::prove [snarl::gen::network $tree nmos Y VGND Y_n] $tree] paths
    }
} -result 6

test proof-4.2 {a network one path past pathLimit is unproved} -body {
    with_limit pathLimit 5 {
        set tree [snarl::gen::parse {(a|b|c) & (d|e)}]
        snarl::gen::prove [snarl::gen::network $tree nmos Y VGND Y_n] $tree
    }
} -returnCodes error -result {path enumeration stopped at its limit of 5 paths}

test proof-4.3 {a stage past the path limit fails with its cell, stage and plane} -body {
    with_limit pathLimit 3 {
        snarl::gen::cell snarl__maj3i_1
    }
} -returnCodes error -result {snarl__maj3i_1, stage Y, dual pull-up: unproved: path enumeration stopped at its limit of 3 paths}

test proof-4.4 {a function of variableLimit variables proves} -body {
    set names {}
    for {set index 1} {$index <= $snarl::gen::variableLimit} {incr index} { lappend names x$index }
    set tree [snarl::gen::parse [join $names |]]
    dict get [snarl::gen::prove [snarl::gen::network $tree nmos Y VGND Y_n] $tree] paths
} -result 16

test proof-4.5 {a function of one variable more is refused} -body {
    set names {}
    for {set index 0} {$index <= $snarl::gen::variableLimit} {incr index} { lappend names x$index }
    set tree [snarl::gen::parse [join $names |]]
    snarl::gen::prove [snarl::gen::network $tree nmos Y VGND Y_n] $tree
} -returnCodes error -result {17 variables, more than the proof's limit of 16}

test proof-4.6 {the first vector is found at the last of the vectors} {
    snarl::gen::FirstVector 8 2
} 3

test proof-4.7 {the least vector of a mask is taken, whichever end is set} {
    list [snarl::gen::FirstVector 12 2] [snarl::gen::FirstVector 3 2]
} {2 0}

test proof-4.8 {a mask set only past the last vector fails} -body {
    snarl::gen::FirstVector 16 2
} -returnCodes error -result {no vector of 2 variables is set in the mask 16}

test proof-4.9 {an empty mask fails} -body {
    snarl::gen::FirstVector 0 3
} -returnCodes error -result {no vector of 3 variables is set in the mask 0}

# Self-duality
test proof-5.1 {majority is self-dual and a21oi is not} {
    list [snarl::gen::selfdual [snarl::gen::parse {A&B | A&CIN | B&CIN}]] \
        [snarl::gen::selfdual [snarl::gen::parse {A1&A2 | B1}]]
} {1 0}

test proof-5.2 {the mirror of majority is proved with a stack of 2} {
    set tree [snarl::gen::parse {A&B | A&CIN | B&CIN}]
    set mirror [snarl::gen::network [snarl::gen::factor $tree] pmos VPWR Y Y_p]
    dict get [snarl::gen::prove $mirror $tree] stack
} 2

test proof-5.3 {the mirror of a function that is not self-dual is unproved} -body {
    set tree [snarl::gen::parse {A1&A2 | B1}]
    snarl::gen::prove [snarl::gen::network $tree pmos VPWR Y Y_p] $tree
} -returnCodes error -match glob -result {conducts for *, where it must be off}

# Case file
test proof-6.1 {a case line of the wrong length fails} -setup {
    set path [makeFile "network {a*b} direct 1\n" short.txt]
} -body {
    read_cases $path
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*short.txt, line 1: network needs 5 words}

test proof-6.2 {a case line that is not a list fails} -setup {
    set path [makeFile "same \{a*b\n" garbled.txt]
} -body {
    read_cases $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled.txt, line 1: not a Tcl list}

test proof-6.3 {an unknown case kind fails} -setup {
    set path [makeFile "prove {a*b}\n" unknown.txt]
} -body {
    read_cases $path
} -cleanup {
    removeFile unknown.txt
} -returnCodes error -match glob -result {*unknown.txt, line 1: unknown case kind "prove"}

test proof-6.4 {a missing case file fails} -body {
    read_cases [file join $casesDirectory nokit.txt]
} -returnCodes error -match glob -result {couldn't open *nokit.txt*}

# Report the count, and fail the run when any test failed
set failures $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures ? 1 : 0}]
