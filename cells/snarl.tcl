# SNARL cell descriptions
#
# Every tool reads the cells from here. A stage is {output pull-down ?options?}:
# the output is the complement of the pull-down expression, written over inputs
# and earlier stage outputs. A complemented input (!A) is read from the stage
# A_N, which must invert A. Widths are in um, L is 0.15 um.
# Options: -wn -wp (device width), -fingers (parallel copies of every device),
# -pullup dual|mirror (mirror only for self-dual functions), -factor 0 (keep the
# expression as written instead of factoring it).
# A tie is two stages with the constant pull-downs 0 and 1, whose outputs hold
# 1 and 0: one PMOS (-wp) and one NMOS (-wn), each gated by the other's output.
#
# The Verilog models never read the functions below: their logic is written
# apart in verilog/logic, so a function entered wrongly here shows up as a
# mismatch between the transistors and the model.

namespace eval snarl {
    variable cells [dict create]
    variable supplies {VGND VNB VPB VPWR}
    variable length 0.15

    # Refuse a name given twice, which would replace the first description.
    # A planned cell may leave out its site count, which then stays 0.
    proc cell {name args} {
        variable cells
        if {[dict exists $cells $name]} {
            error "cell $name is described twice"
        }
        if {[llength $args] % 2} {
            error "cell $name: [lindex $args end] has no value"
        }
        set record [dict create inputs {} outputs {} function {} stages {} \
            hd {} sites 0 status planned row 1 central 0 note {}]
        set given {}
        foreach {key value} $args {
            set key [string trimleft $key -]
            if {![dict exists $record $key]} {
                error "cell $name: unknown key -$key"
            }
            dict set record $key $value
            lappend given $key
        }

        # Check the values that other tools choose by
        set status [dict get $record status]
        if {$status ni {planned drawn}} {
            error "cell $name: status \"$status\" is not planned or drawn"
        }
        set sites [dict get $record sites]
        if {"sites" in $given && ![regexp {^[1-9][0-9]*$} $sites]} {
            error "cell $name: site count \"$sites\" is not a positive whole number"
        }
        if {$status eq "drawn" && "sites" ni $given} {
            error "cell $name: a drawn cell needs a site count"
        }
        foreach key {row central} {
            set value [dict get $record $key]
            if {$value ni {0 1}} {
                error "cell $name: -$key \"$value\" is not 0 or 1"
            }
        }
        dict set cells $name $record
    }

    # Read one field of a cell
    proc get {name key} {
        variable cells
        if {![dict exists $cells $name]} {
            error "no cell $name in cells/snarl.tcl"
        }
        return [dict get $cells $name $key]
    }

    # Kit port order: inputs, supplies, outputs
    proc ports {name} {
        variable supplies
        return [concat [get $name inputs] $supplies [get $name outputs]]
    }

    proc names {args} {
        variable cells
        set found {}
        dict for {name record} $cells {
            set keep 1
            foreach {key value} $args {
                if {[dict get $record $key] ne $value} { set keep 0 }
            }
            if {$keep} { lappend found $name }
        }
        return $found
    }
}

# Central cells
snarl::cell snarl__maj3i_1 -inputs {A B CIN} -outputs {Y} \
    -function {Y = !(A&B | A&CIN | B&CIN)} \
    -stages {{Y {A&B | CIN&(A|B)} -factor 0 -wn 0.52 -wp 0.795 -pullup mirror}} \
    -hd sky130_fd_sc_hd__maj3_1 -sites 6 -central 1 -status drawn

snarl::cell snarl__a21oi_1 -inputs {A1 A2 B1} -outputs {Y} \
    -function {Y = !(A1&A2 | B1)} \
    -stages {{Y {A1&A2 | B1} -wn 0.52 -wp 0.795}} \
    -hd sky130_fd_sc_hd__a21oi_1 -sites 4 -central 1 -status drawn

snarl::cell snarl__o21ai_1 -inputs {A1 A2 B1} -outputs {Y} \
    -function {Y = !((A1|A2)&B1)} \
    -stages {{Y {(A1|A2)&B1} -wn 0.52 -wp 0.795}} \
    -hd sky130_fd_sc_hd__o21ai_1 -sites 4 -central 1 -status drawn

snarl::cell snarl__inv_1 -inputs {A} -outputs {Y} \
    -function {Y = !A} \
    -stages {{Y A -wn 0.52 -wp 0.795}} \
    -hd sky130_fd_sc_hd__inv_1 -sites 3 -central 1 -status drawn

snarl::cell snarl__tap_1 -function {} -stages {} \
    -hd sky130_fd_sc_hd__tapvpwrvgnd_1 -sites 2 -central 1 -status drawn \
    -note {well and substrate taps, no logic}

# Rest of the first release
snarl::cell snarl__inv_2 -inputs {A} -outputs {Y} \
    -function {Y = !A} \
    -stages {{Y A -wn 0.52 -wp 0.795 -fingers 2}} \
    -hd sky130_fd_sc_hd__inv_2 -sites 3

snarl::cell snarl__buf_4 -inputs {A} -outputs {X} \
    -function {X = A} \
    -stages {{X_N A -wn 0.52 -wp 0.795} {X X_N -wn 0.52 -wp 0.795 -fingers 4}} \
    -hd sky130_fd_sc_hd__buf_4 -sites 7

snarl::cell snarl__conb_1 -outputs {HI LO} \
    -function {HI = 1, LO = 0} \
    -stages {{HI 0 -wp 0.795} {LO 1 -wn 0.52}} \
    -hd sky130_fd_sc_hd__conb_1 -sites 3 -status drawn \
    -note {tie cell, each output held by one transistor whose gate is the other output}

snarl::cell snarl__fill_1 -function {} -stages {} \
    -hd sky130_fd_sc_hd__fill_1 -sites 1 -status drawn \
    -note {filler, rails, wells and implant bands, no device}

snarl::cell snarl__xnor2_1 -inputs {A B} -outputs {Y} \
    -function {Y = !(A^B)} \
    -stages {{A_N A -wn 0.42 -wp 0.42} {B_N B -wn 0.42 -wp 0.42} {Y {A&B_N | A_N&B} -wn 0.52 -wp 0.795}} \
    -hd sky130_fd_sc_hd__xnor2_1

snarl::cell snarl__ha_1 -inputs {A B} -outputs {COUT SUM} \
    -function {COUT = A&B, SUM = A^B} \
    -stages {{AB_N {A&B} -wn 0.52 -wp 0.795} {NOR {A|B} -wn 0.52 -wp 0.795} {SUM {NOR | A&B} -wn 0.52 -wp 0.795} {COUT AB_N -wn 0.52 -wp 0.795}} \
    -hd sky130_fd_sc_hd__ha_1

# List cells by status when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts [join [snarl::names] " "]
    } else {
        puts [join [snarl::names status [lindex $argv 0]] " "]
    }
}
