# Pin access verdicts

source [file join [file dirname [file dirname [file normalize [info script]]]] layout template.tcl]

namespace eval access {

    # Judge one run from its openroad log, the router's report and openroad's
    # exit status. The verdict is pass, fail, rule or nopin.
    proc judge {logPath reportPath {status 0}} {
        if {![file isfile $logPath] || [catch {open $logPath} channel]} {
            return [failed "no log at $logPath"]
        }
        set text [read $channel]
        close $channel

        # Read the lines that matter
        set errors {}
        set pins {}
        set listed 0
        set nopin 0
        set routed {}
        set unrouted {}
        set completed 0
        set counts {}
        set finished 0
        set ports [dict create]
        set garbled {}
        foreach line [split $text \n] {
            set line [string trimright $line]
            if {[regexp {^\[ERROR DRT-0073\] No access point for [^/ ]+/(\S+)} $line -> pin]} {
                lappend errors "no access point for $pin (DRT-0073)"
            } elseif {[regexp {^\[ERROR ([A-Z]+-[0-9]+)\]\s*(.*)$} $line -> code message]} {
                lappend errors "$message ($code)"
            } elseif {[regexp {^Error:?\s*(.*)$} $line -> message]} {
                lappend errors "error: $message"
            } elseif {[regexp {DRT-0073} $line]} {
                lappend errors "DRT-0073 in $line"
            } elseif {[regexp {^access: signal pins (.+)$} $line -> names]} {
                set pins $names
                incr listed
            } elseif {[regexp {^access: pin (\S+) layers (\S.*) grid (none|\d+\.\d+ \d+\.\d+)$} $line -> pin layers point]} {
                dict lappend ports $pin [list $layers $point]
            } elseif {[string match "access: pin *" $line]} {
                lappend garbled $line
            } elseif {$line eq "access: no signal pin"} {
                set nopin 1
            } elseif {[regexp {^access: net (\S+) routed$} $line -> net]} {
                lappend routed $net
            } elseif {[regexp {^access: net (\S+) unrouted$} $line -> net]} {
                lappend unrouted $net
            } elseif {$line eq {[INFO DRT-0198] Complete detail routing.}} {
                set completed 1
            } elseif {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> count]} {
                lappend counts $count
            } elseif {$line eq "access: finished"} {
                set finished 1
            }
        }

        # Any error fails, the first one is named
        if {[llength $errors]} {
            return [failed [lindex $errors 0]]
        }
        if {$status ne "0"} {
            return [failed "openroad ended with status $status"]
        }
        if {!$finished} {
            return [failed "log ends before the run finished"]
        }
        if {[llength $garbled]} {
            return [failed "unparsed pin line: [lindex $garbled 0]"]
        }
        if {$nopin} {
            if {$listed || [dict size $ports]} {
                return [failed "log lists signal pins and no signal pin"]
            }
            return [dict create verdict nopin pins {} reason "no signal pin"]
        }
        if {$listed != 1} {
            return [failed "no list of signal pins in the log"]
        }

        # Routing completed with every net routed and nothing left
        if {!$completed} {
            return [failed "detailed routing did not complete"]
        }
        if {![llength $counts]} {
            return [failed "no violation count in the log"]
        }
        set left [lindex $counts end]
        if {$left > 0} {
            return [failed "$left violations left after detailed routing"]
        }
        foreach pin $pins {
            if {$pin in $unrouted || $pin ni $routed} {
                return [failed "net $pin unrouted"]
            }
        }
        if {[catch {violations $reportPath} found]} {
            return [failed $found]
        }
        if {$found > 0} {
            return [failed "$found violations in the router's report"]
        }

        # Every signal pin is li1 alone and holds a grid point. A pin that
        # routes but breaks this rule of the template gets the verdict rule,
        # which signoff/pending may list as a known miss.
        dict for {pin entries} $ports {
            if {$pin ni $pins} {
                return [failed "port of $pin, which is not a listed signal pin"]
            }
            if {[llength $entries] > 1} {
                return [failed "port of $pin given twice"]
            }
        }
        foreach pin $pins {
            if {![dict exists $ports $pin]} {
                return [failed "no port layers of $pin in the log"]
            }
            lassign [lindex [dict get $ports $pin] 0] layers point
            if {$layers eq "none"} {
                return [broken "$pin has no port geometry"]
            }
            set others [lsearch -all -inline -exact -not $layers li1]
            if {[llength $others]} {
                return [broken "$pin has port geometry on [join $others { }]"]
            }
            if {$point eq "none"} {
                return [broken "$pin holds no 0.17 um square on the site grid"]
            }
        }
        return [dict create verdict pass pins $pins reason "[join $pins { }] reached on li1"]
    }

    # Count the violations in a report of detailed_route -output_drc
    proc violations {path} {
        if {![file isfile $path] || [catch {open $path} channel]} {
            error "no router report at $path"
        }
        set text [read $channel]
        close $channel
        set count 0
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[regexp {^violation type: \S} $line]} {
                incr count
            } elseif {[regexp {^\s+(srcs:|bbox = )} $line] && $count > 0} {
                continue
            } elseif {[string trim $line] ne ""} {
                error "unparsed line $number in the router report: $line"
            }
        }
        return $count
    }

    # First site-grid point of a cell, left to right and then upwards, whose
    # via square lies inside the union of rects, all in database units. The
    # point is returned in um, or {} when there is none.
    proc grid_point {rects width height units} {
        foreach value [list $width $height $units] {
            if {![string is integer -strict $value] || $value <= 0} {
                error "not a size in database units: $value"
            }
        }
        foreach rect $rects {
            if {![string is list $rect] || [llength $rect] != 4} {
                error "garbled rectangle: $rect"
            }
            lassign $rect left bottom right top
            foreach value $rect {
                if {![string is integer -strict $value]} {
                    error "garbled rectangle: $rect"
                }
            }
            if {$left >= $right || $bottom >= $top} {
                error "empty rectangle: $rect"
            }
        }
        set half [expr {round($template::mcon * $units / 2.0)}]
        for {set column 0} {1} {incr column} {
            set x [expr {round(($template::site_width / 2.0 + $column * $template::site_width) * $units)}]
            if {$x + $half > $width} {
                break
            }
            for {set row 0} {1} {incr row} {
                set y [expr {round(($template::track_offset + $row * $template::track_pitch) * $units)}]
                if {$y + $half > $height} {
                    break
                }
                if {[covers $rects [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]} {
                    return [list [format %.3f [expr {double($x) / $units}]] [format %.3f [expr {double($y) / $units}]]]
                }
            }
        }
        return {}
    }

    # Whether the union of rects covers a box. The box is cut at every
    # rectangle edge inside it, and each piece must lie in some rectangle.
    proc covers {rects left bottom right top} {
        set xs [list $left $right]
        set ys [list $bottom $top]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            foreach x [list $x1 $x2] {
                if {$x > $left && $x < $right} {
                    lappend xs $x
                }
            }
            foreach y [list $y1 $y2] {
                if {$y > $bottom && $y < $top} {
                    lappend ys $y
                }
            }
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set middleX [expr {[lindex $xs $i-1] + [lindex $xs $i]}]
            for {set j 1} {$j < [llength $ys]} {incr j} {
                set middleY [expr {[lindex $ys $j-1] + [lindex $ys $j]}]
                set inside 0
                foreach rect $rects {
                    lassign $rect x1 y1 x2 y2
                    if {2 * $x1 < $middleX && $middleX < 2 * $x2 && 2 * $y1 < $middleY && $middleY < 2 * $y2} {
                        set inside 1
                        break
                    }
                }
                if {!$inside} {
                    return 0
                }
            }
        }
        return 1
    }

    proc failed {reason} {
        return [dict create verdict fail pins {} reason $reason]
    }

    proc broken {reason} {
        return [dict create verdict rule pins {} reason $reason]
    }

    # Cells whose pins signoff/pending lists as a known miss
    proc listed {path} {
        if {![file isfile $path] || [catch {open $path} channel]} {
            error "no list of open items at $path"
        }
        set text [read $channel]
        close $channel
        set cells {}
        foreach line [split $text \n] {
            if {[regexp {^library:pins:(\S+)\s+listed miss: \S} $line -> cell]} {
                if {$cell in $cells} {
                    error "$path lists library:pins:$cell twice"
                }
                lappend cells $cell
            } elseif {[regexp {^library:pins:} $line]} {
                error "$path: cannot read the pin row \"$line\""
            }
        }
        return $cells
    }

    # Sort the judged runs into counts and the faults that fail the test. A
    # run of a listed cell that breaks only the pin rule is a listed miss,
    # and a listed cell with no such run must lose its row.
    proc tally {runs results listed} {
        set counts [dict create pass 0 fail 0 listed 0 nopin 0]
        set missing {}
        foreach run $runs result $results {
            lassign $run cell orientation
            set verdict [dict get $result verdict]
            if {$verdict eq "rule"} {
                if {$cell in $listed} {
                    set verdict listed
                    lappend missing $cell
                } else {
                    set verdict fail
                }
            }
            dict incr counts $verdict
        }
        set faults {}
        if {[dict get $counts fail]} {
            lappend faults "[dict get $counts fail] of [llength $runs] runs failed"
        }
        if {[dict get $counts pass] + [dict get $counts listed] + [dict get $counts nopin] == 0} {
            lappend faults "no run passed"
        }
        foreach cell [lsort -unique [lmap run $runs {lindex $run 0}]] {
            if {$cell in $listed && $cell ni $missing} {
                lappend faults "$cell meets the pin rule, so its row library:pins:$cell in signoff/pending must go"
            }
        }
        return [list $counts $faults]
    }

    # One report line for a cell and orientation
    proc line {cell orientation result} {
        set word [dict get {pass pass fail fail rule fail nopin {no signal pin}} [dict get $result verdict]]
        if {[dict get $result verdict] eq "nopin"} {
            return [format "%-16s %-3s %s" $cell $orientation $word]
        }
        return [format "%-16s %-3s %-5s %s" $cell $orientation $word [dict get $result reason]]
    }
}
