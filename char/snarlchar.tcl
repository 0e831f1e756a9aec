# SNARL characteriser

namespace eval snarl::char {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

# Load the generator, which holds the truth of each stage and the kit's location
if {[file join $snarl::char::root gen] ni $::auto_path} {
    lappend ::auto_path [file join $snarl::char::root gen]
}
package require snarlgen

foreach part {truth arcs walk corners deck run measure liberty verilog library} {
    source [file join $snarl::char::home $part.tcl]
}
unset part

package provide snarlchar 0.1
