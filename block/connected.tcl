# Input connections of a block

# Return one message for each input pin that is open or on a net with no
# driver, for each net with more than one driver, for each output port with
# no driver and for each input port with no load
proc block_connection_faults {block} {
    set faults {}
    set driven {}
    set loaded {}
    foreach net [$block getNets] {
        if {[$net getSigType] ni {SIGNAL CLOCK}} {
            continue
        }
        set drivers {}
        set loads 0
        foreach iterm [$net getITerms] {
            set direction [[$iterm getMTerm] getIoType]
            if {$direction in {OUTPUT INOUT}} {
                lappend drivers "[[$iterm getInst] getName] pin [[$iterm getMTerm] getName]"
            }
            if {$direction in {INPUT INOUT}} {
                incr loads
            }
        }
        foreach bterm [$net getBTerms] {
            if {[$bterm getIoType] in {INPUT INOUT}} {
                lappend drivers "port [$bterm getName]"
            }
            if {[$bterm getIoType] in {OUTPUT INOUT}} {
                incr loads
            }
        }
        if {[llength $drivers] > 1} {
            lappend faults "net [$net getName] has [llength $drivers] drivers: [join $drivers {, }]"
        }
        dict set driven [$net getName] [llength $drivers]
        dict set loaded [$net getName] $loads
    }
    foreach instance [$block getInsts] {
        foreach iterm [$instance getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getSigType] ne "SIGNAL" || [$mterm getIoType] ne "INPUT"} {
                continue
            }
            set pin "instance [$instance getName] pin [$mterm getName]"
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                lappend faults "$pin is not connected"
            } elseif {![dict exists $driven [$net getName]]} {
                lappend faults "$pin is on net [$net getName] of type [$net getSigType], a rail or a constant"
            } elseif {![dict get $driven [$net getName]]} {
                lappend faults "$pin is on net [$net getName], which has no driver"
            }
        }
    }
    foreach bterm [$block getBTerms] {
        set direction [$bterm getIoType]
        if {[$bterm getSigType] ni {SIGNAL CLOCK} || $direction ni {INPUT OUTPUT}} {
            continue
        }
        set port "[string tolower $direction] port [$bterm getName]"
        set net [$bterm getNet]
        if {$net eq "NULL"} {
            lappend faults "$port is not connected"
        } elseif {![dict exists $driven [$net getName]]} {
            lappend faults "$port is on net [$net getName] of type [$net getSigType], a rail or a constant"
        } elseif {$direction eq "OUTPUT" && ![dict get $driven [$net getName]]} {
            lappend faults "$port is on net [$net getName], which has no driver"
        } elseif {$direction eq "INPUT" && ![dict get $loaded [$net getName]]} {
            lappend faults "$port is on net [$net getName], which has no load"
        }
    }
    return $faults
}

# Stop on any fault
proc block_check_connections {block} {
    set faults [block_connection_faults $block]
    foreach fault $faults {
        puts "block: $fault"
    }
    if {[llength $faults]} {
        error "block: [llength $faults] connection faults in [$block getName]"
    }
    puts "block: every input of [llength [$block getInsts]] instances and all [llength [$block getBTerms]] ports are connected"
}
