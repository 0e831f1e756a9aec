# Characterisation command

set home [file dirname [file normalize [info script]]]
lappend auto_path $home [file join [file dirname $home] gen]

proc usage {} {
    puts stderr "usage: tclsh char/characterise.tcl ?-j N? --drawn | CELL..."
    exit 2
}

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# Read the cell description before the characteriser, so that a cell that it
# refuses stops the run in one line
if {[catch {source [file join [file dirname $home] cells snarl.tcl]} message]} {
    fail "cells/snarl.tcl: $message"
}
package require snarlchar
package require snarlgen

# Read arguments. The job count is left out of the command that the views
# name, since it changes no figure and committed views must equal rebuilt ones.
set jobs [snarl::char::cores]
set drawn 0
set cells {}
set named {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -glob -- $word {
        -j {
            if {$index == [llength $argv] - 1} { usage }
            set jobs [lindex $argv [incr index]]
            if {![string is integer -strict $jobs] || $jobs < 1} { usage }
            continue
        }
        --drawn { set drawn 1 }
        -* { usage }
        default { lappend cells $word }
    }
    lappend named $word
}
if {$drawn} {
    lappend cells {*}[snarl::names status drawn]
}
if {![llength $cells]} { usage }
if {[catch {snarl::char::order $cells} cells]} { fail $cells }
set command [join [list tclsh char/characterise.tcl {*}$named]]
set root $snarl::char::root
cd $root

# Check every input and every path to write before the first simulation
if {[catch {snarl::char::prepare $cells} prepared]} { fail $prepared }

# Measure every named cell at every corner
set started [clock milliseconds]
if {[catch {snarl::char::characterise $cells -jobs $jobs -corners [dict get $prepared corners] \
        -netlists [dict get $prepared netlists] -models [dict get $prepared models]} result]} {
    fail $result
}

# Write the fragments, libraries and models of the run, all or none
if {[catch {snarl::char::outputs $prepared $result $command} files]} { fail $files }
if {[catch {snarl::gen::write_files $files} message]} { fail $message }
foreach path [dict keys $files] {
    puts "characterise: wrote $path"
}

set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
puts [format "characterise: %d cells, %d corners, %d ngspice sessions, %.1f s wall time" \
    [llength $cells] [llength [dict get $prepared corners]] [dict get $result sessions] $seconds]
