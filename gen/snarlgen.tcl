# SNARL switch-network generator

namespace eval snarl::gen {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {expression factor network dual proof cell xschem} {
    source [file join $snarl::gen::home $part.tcl]
}
unset part

package provide snarlgen 0.1

# Write TEXT to PATH through a temporary file in the same folder, so that a
# failed write leaves no partial file
proc snarl::gen::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.tmp[pid]"
    set channel [open $temporary w]
    fconfigure $channel -translation lf -encoding utf-8
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete -force $temporary
        error $message
    }
    file rename -force $temporary $path
}

# Folder of the kit, read from PDK_ROOT
proc snarl::gen::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || [string trim $env(PDK_ROOT)] eq {}} {
        error "PDK_ROOT is not set; set it to the folder that holds sky130A"
    }
    set kit [file join $env(PDK_ROOT) sky130A]
    if {![file isdirectory [file join $kit libs.tech]]} {
        error "PDK_ROOT is $env(PDK_ROOT), which holds no sky130A"
    }
    return $kit
}
