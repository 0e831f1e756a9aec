# Table agreement with sign-off

package require json

namespace eval snarl::agreement {
    # A point misses when its table lies below ngspice by more than the
    # larger of this share of ngspice and this many ps
    variable share 0.01
    variable floor 1.0

    # Bands of the difference in %, each from its lower edge up to the next
    variable bands {
        {-Inf "below -5%"}
        {-5 "-5% to -1%"}
        {-1 "-1% to 0"}
        {0 "0 to 1%"}
        {1 "1% to 5%"}
        {5 "5% and above"}
    }

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Signoff names the report after its configuration, signoff/snarl.toml,
    # and gives a check that judged its items one of these statuses
    variable library snarl
    variable statuses {pass fail open}

    # A straight input ramp whose slew runs from 20% to 80% reaches 50% at
    # 5/6 of the slew after it starts, and no output can cross 50% before the
    # input moves. Delays are refused only before that start, because the
    # library holds negative delays at a slow input and a light load.
    variable leadShare [expr {0.5 / (0.8 - 0.2)}]

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Report at PATH as a dict
proc snarl::agreement::load {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    if {[catch {dict exists $report checks arcs items} found] || !$found} {
        error "$path has no arcs check with items"
    }
    return $report
}

# Items of the arcs check in the report at PATH
proc snarl::agreement::items {path} {
    return [dict get [load $path] checks arcs items]
}

# Refuse a REPORT of another library, or one whose arcs check did not
# judge every item
proc snarl::agreement::checkRun {report} {
    variable library
    variable statuses
    if {![dict exists $report name]} {
        error "the report names no library, where signoff names it $library"
    }
    set name [dict get $report name]
    if {$name ne $library} {
        error "the report is of $name, not of $library"
    }
    set status {}
    if {[dict exists $report checks arcs status]} {
        set status [dict get $report checks arcs status]
    }
    if {$status ni $statuses} {
        error "the arcs check has the status \"$status\", not pass, fail or open, so it did not judge its items"
    }
    foreach item [dict get $report checks arcs items] {
        if {[dict exists $item status] && [dict get $item status] eq "error"} {
            error "the arcs check could not judge [dict get $item name]: [dict get $item text]"
        }
    }
}

# Drawn cells with arcs in the cell description, which are those with
# inputs and outputs, and the corners of the limits file
proc snarl::agreement::required {} {
    variable root
    set reader [interp create]
    try {
        $reader eval [list source [file join $root cells snarl.tcl]]
        $reader eval [list namespace eval snarl::char [list variable root $root]]
        $reader eval [list source [file join $root char corners.tcl]]
        set cells {}
        foreach cell [$reader eval {snarl::names status drawn}] {
            if {[llength [$reader eval [list snarl::get $cell inputs]]]
                    && [llength [$reader eval [list snarl::get $cell outputs]]]} {
                lappend cells $cell
            }
        }
        set corners [lmap corner [$reader eval snarl::char::corners] {dict get $corner name}]
    } finally {
        interp delete $reader
    }
    return [list $cells $corners]
}

# Refuse a point of a cell or corner other than CELLS and CORNERS, and a
# cell without a delay and a slew point at every corner
proc snarl::agreement::cover {points cells corners} {
    set found [dict create]
    foreach point $points {
        set cell [dict get $point cell]
        set corner [dict get $point corner]
        if {$cell ni $cells} {
            error "[dict get $point name]: $cell is not a drawn cell with arcs in cells/snarl.tcl, only $cells"
        }
        if {$corner ni $corners} {
            error "[dict get $point name]: $corner is not a corner of signoff/snarl.limits.toml, only $corners"
        }
        dict set found [list $cell $corner [dict get $point kind]] 1
    }
    set missing {}
    foreach cell $cells {
        foreach corner $corners {
            foreach kind {delay slew} {
                if {![dict exists $found [list $cell $corner $kind]]} {
                    lappend missing $cell/$corner/$kind
                }
            }
        }
    }
    if {[llength $missing]} {
        error "the arcs check has no point for [join $missing {, }]"
    }
}

# Delay or slew point of ITEM, or {} for an item of another kind
proc snarl::agreement::point {item} {
    variable number
    variable share
    variable floor
    if {[catch {dict get $item name} name] || [catch {dict get $item text} text]} {
        error "an arcs item has no name or no text: $item"
    }
    set fields [split $name /]
    if {[lindex $fields 2] ni {delay slew}} {
        return {}
    }
    if {[llength $fields] < 5} {
        error "cannot read the item name \"$name\""
    }

    # Read the table and ngspice, the slowest of a range
    set pattern "^the table gives ($number) ps at slew ($number) ps \\(\[^)\]*\\), load ($number) fF; ngspice ($number)(?: to ($number))? ps\$"
    if {![regexp $pattern $text -> table slew load low high]} {
        error "$name: cannot read \"$text\""
    }
    if {$high eq {}} {
        set high $low
    }
    if {$high < $low} {
        error "$name: the ngspice range of \"$text\" runs downwards"
    }
    CheckFigures $name [lindex $fields 2] $table $slew $load $low $high

    set difference [expr {$table - $high}]
    if {$high != 0} {
        set percent [expr {100.0 * $difference / abs($high)}]
    } else {
        set percent [expr {$difference == 0 ? 0.0 : ($difference > 0 ? "Inf" : "-Inf")}]
    }
    set allowed [expr {max($share * abs($high), $floor)}]
    return [dict create name $name cell [lindex $fields 0] corner [lindex $fields 1] \
        kind [lindex $fields 2] arc [join [lrange $fields 2 end] /] slew $slew load $load table $table ngspice $high \
        difference $difference percent $percent excess [expr {$difference / $allowed}] \
        miss [expr {$difference < -$allowed}]]
}

# Refuse a figure of a point that no cell can give: one that is not
# finite, an input slew or an output slew that is not above 0, a negative
# load, or a delay no later than the start of the input ramp
proc snarl::agreement::CheckFigures {name kind table slew load low high} {
    variable leadShare
    foreach {label value} [list table $table "input slew" $slew load $load ngspice $low ngspice $high] {
        if {!(abs(double($value)) < Inf)} {
            error "$name: the $label figure $value is not finite"
        }
    }
    if {$slew <= 0} {
        error "$name: the input slew $slew ps is not above 0"
    }
    if {$load < 0} {
        error "$name: the load $load fF is negative"
    }
    foreach {label value} [list table $table ngspice $low] {
        if {$kind eq "slew" && $value <= 0} {
            error "$name: the $label slew $value ps is not above 0"
        }
        set earliest [expr {-$leadShare * $slew}]
        if {$kind eq "delay" && $value <= $earliest} {
            error "$name: the $label delay $value ps is no later than [format %.4g $earliest] ps, when the input ramp of slew $slew ps starts"
        }
    }
}

# Every delay and slew point of ITEMS
proc snarl::agreement::points {items} {
    set found {}
    foreach item $items {
        set point [point $item]
        if {$point ne {}} { lappend found $point }
    }
    if {![llength $found]} {
        error "the arcs check has no delay or slew item"
    }
    return $found
}

# Worst optimistic and pessimistic point of each cell and corner, by the
# difference over its allowance. The first of equals is kept.
proc snarl::agreement::worst {points} {
    set result [dict create]
    foreach point $points {
        set key [list [dict get $point cell] [dict get $point corner]]
        if {![dict exists $result $key]} {
            dict set result $key [dict create optimistic {} pessimistic {}]
        }
        set excess [dict get $point excess]
        set low [dict get $result $key optimistic]
        if {$excess < 0 && ($low eq {} || $excess < [dict get $low excess])} {
            dict set result $key optimistic $point
        }
        set high [dict get $result $key pessimistic]
        if {$excess > 0 && ($high eq {} || $excess > [dict get $high excess])} {
            dict set result $key pessimistic $point
        }
    }
    return $result
}

# Count of points of each kind in each band
proc snarl::agreement::distribution {points} {
    variable bands
    set counts [dict create]
    foreach band $bands {
        dict set counts [lindex $band 1] [dict create delay 0 slew 0]
    }
    foreach point $points {
        set chosen {}
        foreach band $bands {
            if {[dict get $point percent] >= [lindex $band 0]} {
                set chosen [lindex $band 1]
            }
        }
        set kind [lindex [split [dict get $point arc] /] 0]
        dict set counts $chosen $kind [expr {[dict get $counts $chosen $kind] + 1}]
    }
    return $counts
}

proc snarl::agreement::Line {point} {
    return [format "%10.2f  %12.2f  %9.2f  %8.2f  %s at slew %s ps, load %s fF" \
        [dict get $point table] [dict get $point ngspice] [dict get $point difference] \
        [dict get $point percent] [dict get $point arc] [dict get $point slew] [dict get $point load]]
}

# Printed report of POINTS
proc snarl::agreement::report {points} {
    set lines {}

    # List the worst points
    lappend lines [format "%-16s %-14s %-12s %10s  %12s  %9s  %8s  %s" \
        cell corner worst "table (ps)" "ngspice (ps)" "diff (ps)" "diff (%)" point]
    dict for {key sides} [worst $points] {
        lassign $key cell corner
        foreach side {optimistic pessimistic} {
            set point [dict get $sides $side]
            if {$point eq {}} {
                lappend lines [format "%-16s %-14s %-12s %s" $cell $corner $side "no point on this side"]
            } else {
                lappend lines [format "%-16s %-14s %-12s %s" $cell $corner $side [Line $point]]
            }
        }
    }

    # Count the points in each band
    set total [dict create delay 0 slew 0]
    lappend lines {} [format "%-14s %6s %6s %6s" "table - ngspice" delay slew all]
    dict for {band counts} [distribution $points] {
        set delay [dict get $counts delay]
        set slew [dict get $counts slew]
        dict incr total delay $delay
        dict incr total slew $slew
        lappend lines [format "%-15s %6d %6d %6d" $band $delay $slew [expr {$delay + $slew}]]
    }
    lappend lines [format "%-15s %6d %6d %6d" all [dict get $total delay] [dict get $total slew] \
        [expr {[dict get $total delay] + [dict get $total slew]}]]

    # List every miss
    set misses [lmap point $points {
        if {![dict get $point miss]} { continue }
        set point
    }]
    if {[llength $misses]} {
        lappend lines {} "points below ngspice by more than 1% and 1 ps:"
        foreach point $misses {
            lappend lines [format "  %s/%s  %s" [dict get $point cell] [dict get $point corner] [Line $point]]
        }
    }
    return [list [join $lines \n] [llength $misses]]
}

proc snarl::agreement::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh char/agreement.tcl build/signoff/NAME/report.json"
        return 2
    }
    set path [lindex $arguments 0]
    if {[catch {
        set report [load $path]
        set points [points [dict get $report checks arcs items]]
        checkRun $report
        cover $points {*}[required]
    } message]} {
        puts stderr "agreement: $message"
        return 1
    }
    puts "agreement: [llength $points] delay and slew points in $path"
    lassign [report $points] text misses
    puts $text
    if {$misses} {
        puts "agreement: $misses of [llength $points] points lie below ngspice by more than 1% and 1 ps"
        return 1
    }
    puts "agreement: no point lies below ngspice by more than 1% and 1 ps"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [snarl::agreement::main $argv]
}
