# Schematic netlist export

lappend auto_path [file dirname [file normalize [info script]]]
package require snarlgen

proc usage {} {
    puts stderr "usage: tclsh gen/export.tcl ?--cells FILE? ?--schematics DIR? ?--out DIR? CELL..."
    exit 2
}

# Ports of the .subckt line of a netlist, joined over continuation lines
proc subckt_ports {text cell} {
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -inline -all {\S+} [lindex $lines $index]]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne $cell} {
            continue
        }
        set ports [lrange $words 2 end]
        while {[string index [lindex $lines [incr index]] 0] eq "+"} {
            lappend ports {*}[regexp -inline -all {\S+} [string range [lindex $lines $index] 1 end]]
        }
        return [list 1 $ports]
    }
    return [list 0 {}]
}

# Run xschem on one schematic and check what it wrote
proc export {cell schematics out} {
    set model [snarl::gen::cell $cell]
    set expected [llength [snarl::gen::devices $model]]
    set schematic [file join $schematics $cell.sch]
    if {![file readable $schematic]} {
        error "no schematic [snarl::gen::display $schematic]"
    }

    # Find the kit's xschemrc
    set rcfile [file join [snarl::gen::kit] libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "no xschemrc at $rcfile"
    }

    # Run xschem with a home of its own, because it needs ~/.xschem and
    # must not read a user's configuration
    set home [file join $out .home-[pid]-$cell]
    set staging [file join $out .staging-[pid]-$cell]
    file delete -force $home $staging
    file mkdir [file join $home .xschem] $staging
    set ::env(HOME) $home
    set ::env(PDK) sky130A
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set lvs_netlist 1; set undo_type memory} \
            -o $staging -N $cell.spice $schematic 2>@1
    } output]
    file delete -force $home

    set netlist [file join $staging $cell.spice]
    try {
        if {$status} {
            error "xschem failed on $schematic: $output"
        }
        if {![file exists $netlist]} {
            error "xschem wrote no netlist for $cell"
        }
        set channel [open $netlist r]
        set text [read $channel]
        close $channel

        # Check the port order and the device count
        lassign [subckt_ports $text $cell] found ports
        if {!$found} {
            error "xschem wrote no .subckt $cell line"
        }
        if {$ports ne [dict get $model ports]} {
            error "$cell ports are \"$ports\", expected \"[dict get $model ports]\""
        }
        set count [llength [regexp -inline -all -line {^XM\S+} $text]]
        if {$count != $expected} {
            error "$cell netlist has $count devices, expected $expected"
        }
        if {[string match "*IS MISSING*" $text]} {
            error "$cell netlist names a missing symbol"
        }

        file rename -force $netlist [file join $out $cell.spice]
    } finally {
        file delete -force $staging
    }
    return [list $ports $count]
}

# Read arguments
set cellsOption {}
set schematics [file join $snarl::gen::root schematics]
set out [file join $snarl::gen::root build schematic]
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word in {--cells --schematics --out} && $index == [llength $argv] - 1} { usage }
    switch -glob -- $word {
        --cells { set cellsOption [lindex $argv [incr index]] }
        --schematics { set schematics [lindex $argv [incr index]] }
        --out { set out [lindex $argv [incr index]] }
        -* { usage }
        default { lappend names $word }
    }
}
if {![llength $names]} { usage }

if {[catch {
    snarl::gen::check_folder $out
    snarl::gen::load $cellsOption
    file mkdir $out
} message]} {
    puts stderr "export: $message"
    exit 1
}

# Export every cell, then fail if any failed
set failed 0
foreach cell $names {
    if {[catch {export $cell $schematics $out} result]} {
        puts stderr "export: $result"
        incr failed
        continue
    }
    lassign $result ports count
    puts "export: wrote [snarl::gen::display [file join $out $cell.spice]] with ports $ports and $count devices"
}
exit [expr {$failed ? 1 : 0}]
