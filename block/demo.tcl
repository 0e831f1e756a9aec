# snarl_demo netlist

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells snarl.tcl]

namespace eval demo {
    variable instances {}
    variable ports {}
}

# Add a port, a bus when width is above 1
proc demo::port {direction name {width 1}} {
    variable ports
    if {[lsearch -exact -index 1 $ports $name] >= 0} {
        error "demo: port $name is added twice"
    }
    lappend ports [list $direction $name $width]
}

# Add an instance of a drawn cell, with every pin of the cell given a net
proc demo::gate {cell name args} {
    variable instances
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "demo: instance name \"$name\" is not a Verilog name"
    }
    if {[lsearch -exact -index 1 $instances $name] >= 0} {
        error "demo: instance $name is added twice"
    }
    set status [snarl::get $cell status]
    if {$status ne "drawn"} {
        error "demo: instance $name of $cell, which is $status and not drawn"
    }
    set pins [concat [snarl::get $cell inputs] [snarl::get $cell outputs]]
    if {![llength $pins]} {
        error "demo: instance $name of $cell, which has no signal pin"
    }
    if {[llength $args] != 2 * [llength $pins]} {
        error "demo: instance $name of $cell needs a net for each of $pins"
    }
    foreach {pin net} $args {
        if {$pin ni $pins} {
            error "demo: instance $name has no pin $pin on $cell"
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $net]} {
            error "demo: instance $name ties $pin to \"$net\", which is not a Verilog net name"
        }
    }
    foreach pin $pins {
        if {![dict exists $args $pin]} {
            error "demo: instance $name of $cell leaves pin $pin open"
        }
    }
    lappend instances [list $cell $name $args]
}

# Incrementer: an inverting maj3i_1 ripple of alternating polarity. An even
# bit takes the true carry and gives its complement, an odd bit the reverse,
# so the third maj3i_1 input is tied low on even bits and high on odd bits.
# An odd width would leave the complemented carry on CO, so it is refused.
proc demo::incrementer {bits} {
    if {![string is entier -strict $bits] || $bits < 2 || $bits % 2} {
        error "demo: the incrementer needs an even whole number of bits, 2 or more, not \"$bits\""
    }
    port input A $bits
    port input CI
    port output S $bits
    port output CO
    for {set bit 0} {$bit < $bits} {incr bit} {
        set next [expr {$bit + 1}]
        set tie tie[expr {$bit / 8}]
        set carry [expr {$bit == 0 ? "CI" : ($bit % 2 ? "carry_n$bit" : "carry$bit")}]
        set out [expr {$next == $bits ? "CO" : ($bit % 2 ? "carry$next" : "carry_n$next")}]
        if {$bit % 2 == 0} {
            gate snarl__maj3i_1 bit${bit}_carry A ${tie}_lo B A\[$bit\] CIN $carry Y $out
            gate snarl__o21ai_1 bit${bit}_xnor A1 A\[$bit\] A2 $carry B1 $out Y sum_n$bit
            gate snarl__inv_1 bit${bit}_sum A sum_n$bit Y S\[$bit\]
        } else {
            gate snarl__inv_1 bit${bit}_operand A A\[$bit\] Y operand_n$bit
            gate snarl__maj3i_1 bit${bit}_carry A ${tie}_hi B operand_n$bit CIN $carry Y $out
            gate snarl__a21oi_1 bit${bit}_sum A1 operand_n$bit A2 $carry B1 $out Y S\[$bit\]
        }
    }
    for {set index 0} {$index * 8 < $bits} {incr index} {
        gate snarl__conb_1 tie${index}_cell HI tie${index}_hi LO tie${index}_lo
    }
}

# Priority encoder of eight requests: Y is the index of the highest request,
# V is set when any request is. The a21oi_1 with B1 low is a NAND and the
# o21ai_1 with B1 high a NOR, because the library has no two-input gates yet.
proc demo::encoder {} {
    port input R 8
    port output Y 3
    port output V
    gate snarl__conb_1 encoder_tie HI tie_encoder_hi LO tie_encoder_lo
    set hi tie_encoder_hi
    set lo tie_encoder_lo

    # Upper half
    gate snarl__o21ai_1 encoder_none76 A1 R\[7\] A2 R\[6\] B1 $hi Y none76
    gate snarl__o21ai_1 encoder_none54 A1 R\[5\] A2 R\[4\] B1 $hi Y none54
    gate snarl__a21oi_1 encoder_index2 A1 none76 A2 none54 B1 $lo Y Y\[2\]

    # Middle bit
    gate snarl__o21ai_1 encoder_pair32 A1 R\[3\] A2 R\[2\] B1 none54 Y pair32_n
    gate snarl__a21oi_1 encoder_index1 A1 none76 A2 pair32_n B1 $lo Y Y\[1\]

    # Lowest bit, a chain from R[1] up
    gate snarl__inv_1 encoder_request_n2 A R\[2\] Y request_n2
    gate snarl__a21oi_1 encoder_odd1 A1 request_n2 A2 R\[1\] B1 R\[3\] Y odd1_n
    gate snarl__inv_1 encoder_request_n5 A R\[5\] Y request_n5
    gate snarl__o21ai_1 encoder_odd2 A1 R\[4\] A2 odd1_n B1 request_n5 Y odd2
    gate snarl__inv_1 encoder_request_n6 A R\[6\] Y request_n6
    gate snarl__a21oi_1 encoder_odd3 A1 request_n6 A2 odd2 B1 R\[7\] Y index0_n
    gate snarl__inv_1 encoder_index0 A index0_n Y Y\[0\]

    # Valid
    gate snarl__o21ai_1 encoder_none32 A1 R\[3\] A2 R\[2\] B1 $hi Y none32
    gate snarl__o21ai_1 encoder_none10 A1 R\[1\] A2 R\[0\] B1 $hi Y none10
    gate snarl__a21oi_1 encoder_low A1 none32 A2 none10 B1 $lo Y low
    gate snarl__o21ai_1 encoder_valid_n A1 Y\[2\] A2 low B1 $hi Y valid_n
    gate snarl__inv_1 encoder_valid A valid_n Y V
}

# Ripple adder of two operands and a carry in. The carry is a chain of
# maj3i_1 with every input driven, so, as in the incrementer, an even bit
# takes true operands and carry and gives the complemented carry, and an odd
# bit takes complemented operands and carry and gives the true carry.
proc demo::adder {bits} {
    if {![string is entier -strict $bits] || $bits < 2} {
        error "demo: the adder needs a whole number of bits, 2 or more, not \"$bits\""
    }
    port input X8 $bits
    port input Y8 $bits
    port input C8
    port output S8 $bits
    port output CO8
    for {set bit 0} {$bit < $bits} {incr bit} {
        set next [expr {$bit + 1}]
        set x X8\[$bit\]
        set y Y8\[$bit\]
        set sum S8\[$bit\]
        if {$bit % 2 == 0} {
            set carry [expr {$bit == 0 ? "C8" : "adder_carry$bit"}]
            set out adder_carry_n$next
            gate snarl__inv_1 adder_bit${bit}_carry_n A $carry Y adder_carry_n$bit
            gate snarl__maj3i_1 adder_bit${bit}_carry A $x B $y CIN $carry Y $out

            # Pick the sum. sum1 gives the complemented sum when the carry in
            # is set and 0 otherwise, sum0 gives it when the carry in is clear
            # and 1 otherwise.
            gate snarl__a21oi_1 adder_bit${bit}_sum1 A1 $x A2 $y B1 $out Y adder_sum1_n$bit
            gate snarl__o21ai_1 adder_bit${bit}_sum0 A1 $x A2 $y B1 $out Y adder_sum0_n$bit
            gate snarl__a21oi_1 adder_bit${bit}_sum A1 adder_carry_n$bit A2 adder_sum0_n$bit \
                B1 adder_sum1_n$bit Y $sum
        } else {
            set out [expr {$next == $bits ? "CO8" : "adder_carry$next"}]
            gate snarl__inv_1 adder_bit${bit}_x_n A $x Y adder_x_n$bit
            gate snarl__inv_1 adder_bit${bit}_y_n A $y Y adder_y_n$bit
            gate snarl__maj3i_1 adder_bit${bit}_carry A adder_x_n$bit B adder_y_n$bit \
                CIN adder_carry_n$bit Y $out

            # Form the sum from two more majorities. The parity of x, y and c
            # equals M(c, !cout, M(x, y, !c)), and majority is self-dual, so
            # two inverting maj3i_1 give it.
            gate snarl__maj3i_1 adder_bit${bit}_mixed A $x B $y CIN adder_carry_n$bit Y adder_mixed$bit
            gate snarl__maj3i_1 adder_bit${bit}_sum A adder_carry_n$bit B $out CIN adder_mixed$bit Y $sum
        }
    }

    # Invert the carry out of an even top bit
    if {$bits % 2} {
        gate snarl__inv_1 adder_carry_out A adder_carry_n$bits Y CO8
    }
}

# Write the module
proc demo::verilog {module} {
    variable ports
    variable instances
    set names {}
    set lines {}
    foreach port $ports {
        lassign $port direction name width
        lappend names $name
        if {$width > 1} {
            lappend lines "    $direction \[[expr {$width - 1}]:0\] $name;"
        } else {
            lappend lines "    $direction $name;"
        }
    }
    set declared [dict create]
    foreach port $ports {
        dict set declared [lindex $port 1] [lindex $port 2]
    }

    # Check bit selects against the ports, and declare every other net a wire
    set wires {}
    foreach instance $instances {
        lassign $instance cell name pins
        foreach {pin net} $pins {
            if {[regexp {^(.*)\[([0-9]+)\]$} $net -> base bit]} {
                if {![dict exists $declared $base] || [dict get $declared $base] < 2} {
                    error "demo: instance $name ties $pin to $net, but $base is no bus port"
                }
                if {$bit >= [dict get $declared $base]} {
                    error "demo: instance $name ties $pin to $net, past the [dict get $declared $base] bits of $base"
                }
            } elseif {![dict exists $declared $net]} {
                dict set declared $net 1
                lappend wires "    wire $net;"
            } elseif {[dict get $declared $net] > 1} {
                error "demo: instance $name ties $pin to the whole bus $net"
            }
        }
    }
    set text "// Generated by tclsh block/demo.tcl from cells/snarl.tcl. Do not edit.\n\n"
    append text "module $module ([join $names {, }]);\n"
    append text [join $lines \n]\n\n
    append text [join $wires \n]\n
    foreach instance $instances {
        lassign $instance cell name pins
        set connections {}
        foreach {pin net} $pins {
            lappend connections "        .$pin\($net\)"
        }
        append text "\n    $cell $name (\n[join $connections ,\n]\n    );\n"
    }
    append text "endmodule\n"
    return $text
}

# Build and write when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/demo.tcl OUTPUT.v"
        exit 2
    }
    source [file join $root gen snarlgen.tcl]
    set output [lindex $argv 0]

    # Build the netlist, then check the path and write it, all or nothing
    if {[catch {
        demo::incrementer 16
        demo::encoder
        demo::adder 8
        snarl::gen::write_file $output [demo::verilog snarl_demo]
    } message]} {
        puts stderr [expr {[string match demo:* $message] ? $message : "demo: $message"}]
        exit 1
    }
    puts "demo: wrote $output with [llength $demo::instances] instances"
}
