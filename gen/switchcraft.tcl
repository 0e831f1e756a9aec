# Switch network table

lappend auto_path [file dirname [file normalize [info script]]]
package require snarlgen

proc usage {} {
    puts stderr "usage: tclsh gen/switchcraft.tcl EXPRESSION"
    puts stderr "       tclsh gen/switchcraft.tcl --network FILE"
    exit 2
}

proc fail {message} {
    puts stderr "switchcraft: $message"
    exit 1
}

# Rows of the table, each {name network proof verdict form}, and the
# messages of networks that failed
set rows {}
set failures {}

# Prove NETWORK against TREE and add its row
proc add_row {name network tree form} {
    global rows failures
    if {[catch {snarl::gen::prove $network $tree} result]} {
        lappend failures "$name: unproved: $result"
        lappend rows [list $name $network {} unproved $form]
        return {}
    }
    lappend rows [list $name $network $result proved $form]
    return $result
}

# Add the network of TREE, its dual and its flip under NAME
proc add_forms {name tree function} {
    global rows failures
    set direct [snarl::gen::network $tree nmos Y VGND Y_n]
    set proof [add_row $name $direct $function [snarl::gen::text $tree]]

    # Derive the dual and check it against the network
    if {[catch {snarl::gen::dual $direct pmos VPWR Y Y_p} dual]} {
        lappend failures "dual of $name: $dual"
        lappend rows [list "dual of $name" {} {} failed {}]
    } else {
        set dualProof [add_row "dual of $name" $dual $function {}]
        if {$proof ne {} && $dualProof ne {}
                && [catch {snarl::gen::complementary $direct $dual} message]} {
            lappend failures "$name and its dual: unproved: $message"
            lset rows end 3 unproved
            set dualProof {}
        }
    }

    # Flip the tree as a cross-check
    set flipped [snarl::gen::flip $tree]
    set flip [snarl::gen::network $flipped pmos VPWR Y Y_p]
    set flipProof [add_row "flip of $name" $flip $function [snarl::gen::text $flipped]]
    if {$flipProof ne {} && [info exists dualProof] && $dualProof ne {}} {
        set agree [expr {[dict get $flipProof conducts] == [dict get $dualProof conducts]}]
        lset rows end 3 "proved, [expr {$agree ? "agrees with" : "differs from"}] the dual"
    }

    # Add the mirror of a self-dual function
    if {![catch {snarl::gen::selfdual $function} selfdual] && $selfdual} {
        add_row "mirror of $name" [snarl::gen::network $tree pmos Y VPWR Y_p] $function \
            [snarl::gen::text $tree]
    }
}

proc print_table {} {
    global rows
    set format "%-18s %-8s %8s %5s %6s  %-30s %s"
    puts [string trimright [format $format network polarity switches stack paths proof form]]
    foreach row $rows {
        lassign $row name network proof verdict form
        set polarity [expr {$network eq {} ? "-" : [dict get $network polarity]}]
        set numbers [list - - -]
        if {$proof ne {}} {
            set numbers [list [dict get $proof switches] [dict get $proof stack] [dict get $proof paths]]
        } elseif {$network ne {}} {
            lset numbers 0 [llength [dict get $network switches]]
        }
        puts [string trimright [format $format $name $polarity {*}$numbers $verdict $form]]
    }
}

# Read arguments
if {[llength $argv] == 2 && [lindex $argv 0] eq "--network"} {
    set path [lindex $argv 1]
    if {[file isdirectory $path]} { fail "cannot read $path: it is a folder" }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    }]} {
        fail "cannot read $path"
    }
    if {[catch {snarl::gen::read_network $text $path} given]} { fail $given }
    set variables [snarl::gen::network_variables $given]
    set high [dict get $given high]
    set low [dict get $given low]
    if {[dict get $given polarity] eq "nmos"} {
        set dualTerminals [list VPWR $high]
        set dualPolarity pmos
    } else {
        set dualTerminals [list $low VGND]
        set dualPolarity nmos
    }
    puts "switchcraft: network $path, [dict get $given polarity] from $high to $low"

    # Derive the dual
    if {[catch {snarl::gen::dual $given $dualPolarity {*}$dualTerminals n} dual]} {
        fail "$path: $dual"
    }

    # Prove both against the function, or the dual against the network
    set function [dict get $given function]
    if {$function ne {}} {
        if {[catch {snarl::gen::parse $function -known $variables} tree details]} {
            set code [dict get $details -errorcode]
            if {[lindex $code 1] eq "UNKNOWN"} {
                fail "$path: the function names [lindex $code 2] at position [lindex $code 3],\
                    which no switch of the network uses"
            }
            fail "$path: $tree"
        }
        if {[catch {snarl::gen::constant $tree} value]} { fail "$path: $value" }
        if {$value ne {}} { fail "$path: the function $function is constant, $value for every input" }
        puts "switchcraft: f = [snarl::gen::text $tree]"
        set givenProof [add_row given $given $tree {}]
        set dualProof [add_row dual $dual $tree {}]
        if {$givenProof ne {} && $dualProof ne {}
                && [catch {snarl::gen::complementary $given $dual} message]} {
            lappend failures "given and dual: unproved: $message"
            lset rows end 3 unproved
        }
    } else {
        puts "switchcraft: no function given, so the dual is proved against the network"
        if {[catch {
            set masks [snarl::gen::masks $variables]
            set proof [snarl::gen::analyse $given $masks]
        } message]} {
            lappend failures "given: unproved: $message"
            lappend rows [list given $given {} unproved {}]
        } elseif {[dict get $proof conducts] in [list 0 [dict get $masks {}]]} {
            set value [expr {[dict get $proof conducts] ? "always" : "never"}]
            fail "$path: the network $value conducts, so its function is constant"
        } else {
            lappend rows [list given $given $proof reference {}]
            if {[catch {snarl::gen::complementary $given $dual} message]} {
                lappend failures "dual: unproved: $message"
                lappend rows [list dual $dual {} unproved {}]
            } else {
                lappend rows [list dual $dual [snarl::gen::analyse $dual] proved {}]
            }
        }
    }
} elseif {[llength $argv] == 1 && [string index [lindex $argv 0] 0] ne "-"} {
    set expression [lindex $argv 0]
    if {[catch {snarl::gen::parse $expression} tree]} { fail $tree }
    if {[catch {snarl::gen::constant $tree} value]} { fail $value }
    if {$value ne {}} { fail "the function $expression is constant, $value for every input" }
    puts "switchcraft: f = [snarl::gen::text $tree], [snarl::gen::literals $tree] literals"
    add_forms direct $tree $tree

    # Factor the sum of products
    if {[catch {snarl::gen::factor $tree} factored]} {
        lappend failures "factored: $factored"
    } else {
        if {$factored eq $tree} {
            puts "switchcraft: factoring saves no literal, so the factored form is the direct one"
        } else {
            puts "switchcraft: factored f = [snarl::gen::text $factored],\
                [snarl::gen::literals $factored] literals"
        }
        add_forms factored $factored $tree
    }
} else {
    usage
}

print_table
foreach message $failures {
    puts stderr "switchcraft: $message"
}
exit [expr {[llength $failures] ? 1 : 0}]
