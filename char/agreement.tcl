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
}

# Items of the arcs check in the report at PATH
proc snarl::agreement::items {path} {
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
    return [dict get $report checks arcs items]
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

    set difference [expr {$table - $high}]
    if {$high != 0} {
        set percent [expr {100.0 * $difference / abs($high)}]
    } else {
        set percent [expr {$difference == 0 ? 0.0 : ($difference > 0 ? "Inf" : "-Inf")}]
    }
    set allowed [expr {max($share * abs($high), $floor)}]
    return [dict create name $name cell [lindex $fields 0] corner [lindex $fields 1] \
        arc [join [lrange $fields 2 end] /] slew $slew load $load table $table ngspice $high \
        difference $difference percent $percent excess [expr {$difference / $allowed}] \
        miss [expr {$difference < -$allowed}]]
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
    if {[catch {points [items $path]} points]} {
        puts stderr "agreement: $points"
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
