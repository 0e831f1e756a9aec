# Netlist checks of a block

# Check that the netlist holds the design's module, comments left out
proc block_check_module {netlist design} {
    if {![file isfile $netlist]} {
        error "block: no netlist at $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set modules {}
    foreach {match name} [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $text] {
        lappend modules $name
    }
    if {$design ni $modules} {
        error "block: netlist $netlist holds no module named $design (modules found: [expr {[llength $modules] ? [join $modules {, }] : {none}}])"
    }
}

# Read the netlist and link the design. The Verilog reader renames an
# instance whose name is taken instead of refusing it, so any warning of the
# reader stops the run.
proc block_read_netlist {netlist design} {
    block_check_module $netlist $design

    # Read with the reader's messages caught
    utl::redirectStringBegin
    set failed [catch {read_verilog $netlist} message]
    set output [utl::redirectStringEnd]
    puts -nonewline $output
    if {$failed} {
        error "block: cannot read netlist $netlist: $message"
    }
    set faults {}
    foreach line [split $output \n] {
        if {[regexp {instance name (\S+) duplicated} $line -> instance]} {
            lappend faults "block: netlist $netlist names instance $instance twice"
        } elseif {[regexp {^\[(WARNING|ERROR|CRITICAL)} $line]} {
            lappend faults "block: reading netlist $netlist gave $line"
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }

    if {[catch {link_design $design} message]} {
        error "block: cannot link design $design of netlist $netlist ($message)"
    }
}

# Return one message for each master of the block's instances that has no
# cell in the Liberty read, without which timing skips its arcs
proc block_liberty_faults {block} {
    set counts {}
    foreach instance [$block getInsts] {
        dict incr counts [[$instance getMaster] getName]
    }
    set faults {}
    foreach master [lsort [dict keys $counts]] {
        if {[sta::find_liberty_cell $master] eq "NULL"} {
            lappend faults "master $master of [dict get $counts $master] instances has no Liberty cell"
        }
    }
    return $faults
}

# Print every fault and stop with FAILURE when there is one, else print DONE
proc block_stop_on {faults failure done} {
    foreach fault $faults {
        puts "block: $fault"
    }
    if {[llength $faults]} {
        error "block: [llength $faults] $failure"
    }
    puts "block: $done"
}

# Stop on any master with no Liberty cell
proc block_check_liberty {block} {
    block_stop_on [block_liberty_faults $block] \
        "masters in [$block getName] have no Liberty cell" \
        "every master of [llength [$block getInsts]] instances has a Liberty cell"
}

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
    block_stop_on [block_connection_faults $block] \
        "connection faults in [$block getName]" \
        "every input of [llength [$block getInsts]] instances and all [llength [$block getBTerms]] ports are connected"
}
