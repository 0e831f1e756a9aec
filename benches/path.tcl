# Critical path in ngspice against OpenSTA

namespace eval path {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ngspice must land within this share of the OpenSTA arrival
    variable limit 0.10

    variable measure path_delay
    variable deck [file join tests cases snarl_demo_path.spice]
    variable figures [file join build block snarl_demo figures.log]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

foreach folder {char gen} {
    if {[file join $path::root $folder] ni $::auto_path} {
        lappend ::auto_path [file join $path::root $folder]
    }
}
unset folder
package require snarlchar
source [file join $path::root block reports.tcl]

# Read a file or fail naming it
proc path::read_file {name} {
    if {![file readable $name]} {
        error "no file $name"
    }
    set channel [open $name]
    set text [read $channel]
    close $channel
    return $text
}

# Path, corner and subcircuits from the header of a deck
proc path::header {text} {
    variable number
    set header [dict create points {}]
    foreach line [split $text \n] {
        if {![regexp {^\* (path|corner|start|end|arrival|point|subcircuits): (.*)$} $line -> key value]} {
            continue
        }
        set value [string trim $value]
        switch -- $key {
            path {
                if {![regexp {^(\S+) (\S+)$} $value -> part corner]} {
                    error "deck header line that cannot be read: $line"
                }
                dict set header part $part
                dict set header figures $corner
            }
            corner {
                if {![regexp {^(\S+) process (\S+) vdd (\S+) temp (\S+)$} $value -> name process vdd temp]
                        || ![regexp $number $vdd] || ![regexp $number $temp]} {
                    error "deck header line that cannot be read: $line"
                }
                dict set header corner [dict create name $name process $process vdd $vdd temp $temp]
            }
            start - end {
                if {![regexp {^(\S+) (rise|fall)$} $value -> pin edge]} {
                    error "deck header line that cannot be read: $line"
                }
                dict set header $key [list $pin $edge]
            }
            arrival {
                if {![regexp {^(\S+) ns$} $value -> arrival] || ![regexp $number $arrival]} {
                    error "deck header line that cannot be read: $line"
                }
                dict set header arrival $arrival
            }
            point {
                if {![regexp {^(\S+) (rise|fall) (\S+)$} $value -> pin edge time] || ![regexp $number $time]} {
                    error "deck header line that cannot be read: $line"
                }
                dict lappend header points [list $pin $edge $time]
            }
            subcircuits {
                if {![llength $value]} {
                    error "deck header line that cannot be read: $line"
                }
                dict set header subcircuits $value
            }
        }
        if {$key ne "point" && [dict exists $header seen $key]} {
            error "the deck header gives $key twice"
        }
        dict set header seen $key 1
    }
    foreach key {path corner start end arrival point subcircuits} {
        if {![dict exists $header seen $key]} {
            error "the deck header has no $key line"
        }
    }
    dict unset header seen
    set points [dict get $header points]
    if {[llength $points] < 2} {
        error "the deck header has fewer than two points"
    }
    if {[lrange [lindex $points 0] 0 1] ne [dict get $header start]
            || [lrange [lindex $points end] 0 1] ne [dict get $header end]} {
        error "the deck header's points do not run from its start to its end"
    }

    # Check the subcircuits against the instances, which the runner includes by the header
    set used {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s.*\s(\S+)\s*$} $line -> cell]} {
            lappend used $cell
        }
    }
    set used [lsort -unique $used]
    if {$used ne [lsort -unique [dict get $header subcircuits]]} {
        error "the deck header names the subcircuits [dict get $header subcircuits], and the deck places $used"
    }
    return $header
}

# Check that a path of the figures log has the deck's start, end, pins and edges
proc path::match {header path} {
    set ours [lmap point [dict get $header points] {lrange $point 0 1}]
    set theirs [lmap point [dict get $path points] {lrange $point 0 1}]
    foreach key {start end} index {0 end} {
        set pin [lindex [dict get $header $key] 0]
        if {[dict get $path $key] ne $pin} {
            error "the figures log's path has the $key point [dict get $path $key], and the deck's $pin"
        }
        if {[lindex $theirs $index] ne [lindex $ours $index]} {
            error "the figures log's path has the $key [join [lindex $theirs $index]], and the deck's [join [lindex $ours $index]]"
        }
    }
    foreach one $ours other $theirs {
        if {$one ne $other} {
            error "the figures log's path has the point [join $other], where the deck has [join $one]"
        }
    }
}

# Measured figure of ngspice's output, in s
proc path::measured {output name} {
    variable number
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*\\.meas(ure)?\\s+tran\\s+$name\\s.*failed!?\\s*\$" $line]
                || [regexp "^Error: measure\\s+$name\\s" $line]} {
            error "ngspice failed the measure $name: [string trim $line]"
        }
        if {[regexp "^$name\\s*=\\s*(\\S+)" $line -> value]} {
            if {![regexp $number $value]} {
                error "ngspice gave the measure $name as \"$value\", not a number"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "ngspice printed the measure $name [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# Any other error that ngspice printed
proc path::errors {output} {
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line]} {
            error "ngspice printed an error: [string trim $line]"
        }
    }
}

# Judge ngspice against OpenSTA, both in ns, and return the share apart
proc path::judge {ngspice opensta {share {}}} {
    variable limit
    if {$share eq {}} {
        set share $limit
    }
    if {![string is double -strict $opensta] || $opensta <= 0} {
        error "the OpenSTA arrival is \"$opensta\", not a time above 0"
    }
    if {![string is double -strict $ngspice] || $ngspice <= 0} {
        error "the ngspice delay is \"$ngspice\", not a time above 0"
    }
    set apart [expr {abs($ngspice - $opensta) / $opensta}]
    if {$apart > $share} {
        error [format "ngspice %.4f ns and OpenSTA %.4f ns are %.1f%% apart, more than %g%%" \
            $ngspice $opensta [expr {100 * $apart}] [expr {100 * $share}]]
    }
    return $apart
}

# Check that an extracted netlist holds the cell with the port order that the deck places it by
proc path::check_ports {cell text} {
    set found [regexp -all -inline -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text]
    if {[llength $found] != 2} {
        error "the extracted netlist of $cell holds [expr {[llength $found] / 2}] subcircuits $cell, not one"
    }
    set ports [string trim [lindex $found 1]]
    if {$ports ne [snarl::ports $cell]} {
        error "the extracted $cell has the ports $ports, and the deck places it by [snarl::ports $cell]"
    }
}

# Top deck: the kit's models at the deck's corner, each extracted cell and the deck
proc path::top {models process netlists deck} {
    set lines [list "* Critical path with the kit models, written by benches/path.tcl" \
        ".lib \"$models\" $process"]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines ".include \"$deck\"" .end
    return "[join $lines \n]\n"
}

# Run ngspice on the top deck in its folder, one thread
proc path::ngspice {folder} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel "[join [lmap line [split [string trim $snarl::char::spiceInit] \n] {string trim $line}] \n]\n"
    close $channel
    set env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set started [clock milliseconds]
    set status [catch {exec ngspice -b top.spice 2>@1} output]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open [file join $folder ngspice.txt] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        set first [lsearch -inline -regexp [split $output \n] {^\s*Error\M}]
        if {$first eq ""} {
            set first [lindex [split [string trim $output] \n] end]
        }
        error "ngspice failed: [string trim $first]"
    }
    return [list $output $seconds]
}

# Run the deck and compare it with the figures log
proc path::run {} {
    variable root
    variable deck
    variable figures
    variable measure
    variable limit

    # Read the deck's header and the fresh figures
    puts "path: reading $deck"
    set header [header [read_file [file join $root $deck]]]
    puts "path: reading $figures"
    set log [reports::figures [read_file [file join $root $figures]]]
    set part [dict get $header part]
    set corner [dict get $header figures]
    if {![dict exists $log parts $part $corner]} {
        error "the figures log has no path of $part at $corner"
    }
    set path [dict get $log parts $part $corner]
    match $header $path
    set opensta [dict get $path arrival]
    puts "path: $part at $corner, [join [dict get $header start]] to [join [dict get $header end]],\
        [llength [dict get $header points]] points as in the deck"
    if {$opensta != [dict get $header arrival]} {
        puts "path: the deck was made from a run at [dict get $header arrival] ns, and the figures log gives $opensta ns"
    }

    # Write the top deck
    set netlists [lmap cell [dict get $header subcircuits] {snarl::char::netlist $cell $root}]
    foreach cell [dict get $header subcircuits] netlist $netlists {
        check_ports $cell [read_file $netlist]
    }
    set models [snarl::char::models]
    if {![file readable $models]} {
        error "no kit models at $models"
    }
    set folder [file join $root build path]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder top.spice] w]
    puts -nonewline $channel [top $models [dict get $header corner process] $netlists [file join $root $deck]]
    close $channel

    # Simulate and compare
    puts "path: running ngspice on build/path/top.spice"
    lassign [ngspice $folder] output seconds
    puts "path: ngspice took $seconds s"
    set ngspice [expr {[measured $output $measure] * 1e9}]
    errors $output
    set apart [judge $ngspice $opensta]
    return [format "path: ngspice %.2f ns, OpenSTA %.2f ns, %.1f%% apart, within %g%%" \
        $ngspice $opensta [expr {100 * $apart}] [expr {100 * $limit}]]
}

# Run when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        puts stderr "usage: tclsh benches/path.tcl"
        exit 2
    }
    if {[catch {path::run} result]} {
        puts "path: FAIL: $result"
        exit 1
    }
    puts $result
}
