# Block figure readers

namespace eval reports {

    # Split a figures log into its sections, each a header that follows
    # "figures: " and the lines up to the next header. Lines ahead of the
    # first header are OpenROAD's banner.
    proc sections {text} {
        set sections {}
        set header ""
        set lines {}
        foreach line [split $text \n] {
            if {[regexp {^figures: (.*)$} $line -> next]} {
                if {$header ne ""} {
                    lappend sections [list $header $lines]
                }
                set header [string trim $next]
                set lines {}
            } elseif {$header ne ""} {
                lappend lines $line
            }
        }
        if {$header ne ""} {
            lappend sections [list $header $lines]
        }
        return $sections
    }

    # The one section whose header matches a pattern, as a pair of the
    # header and its lines
    proc section {sections pattern} {
        set found [lsearch -all -inline -regexp -index 0 $sections $pattern]
        if {![llength $found]} {
            error "figures: no section that matches \"$pattern\""
        }
        if {[llength $found] > 1} {
            error "figures: [llength $found] sections match \"$pattern\""
        }
        return [lindex $found 0]
    }

    # Logic cells of OpenROAD's report_cell_usage: every type but fill,
    # tap and endcap cells. The types must add up to the total row.
    proc cells {lines} {
        set counts 0
        set areas 0.0
        set count 0
        set area 0.0
        set total {}
        set inTypes 0
        foreach line $lines {
            set line [string trim $line]
            if {$line eq ""} {
                set inTypes 0
                continue
            }
            if {[regexp {^Cell type report:\s+Count\s+Area$} $line]} {
                set inTypes 1
                continue
            }
            if {[regexp {^Cell instance report:$} $line]} {
                set inTypes 0
                continue
            }
            if {![regexp {^(\S.*?)\s+(\d+)\s+(\d+\.\d+)$} $line -> name number size]} {
                error "figures: cell report line that cannot be read: $line"
            }
            if {!$inTypes} {
                continue
            }
            if {$name eq "Total"} {
                set total [list $number $size]
                continue
            }
            incr counts $number
            set areas [expr {$areas + $size}]
            if {$name ni {"Fill cell" "Tap cell" "Endcap cell"}} {
                incr count $number
                set area [expr {$area + $size}]
            }
        }
        if {$total eq ""} {
            error "figures: the cell report has no cell type total"
        }
        lassign $total totalCount totalArea
        if {$counts != $totalCount || abs($areas - $totalArea) > 0.01 * [llength $lines]} {
            error [format "figures: the cell types add up to %d cells and %.2f um2, not to the total row of %d cells and %.2f um2" \
                $counts $areas $totalCount $totalArea]
        }
        if {!$count} {
            error "figures: the cell report has no logic cell"
        }
        return [dict create count $count area $area]
    }

    # Core size from the core header
    proc core {header} {
        if {![regexp {^core (\d+\.\d+) x (\d+\.\d+) um$} $header -> width height]} {
            error "figures: core line that cannot be read: $header"
        }
        return [dict create width $width height $height area [expr {$width * $height}]]
    }

    # Wire length of OpenROAD's report_wire_length, by layer and in all
    proc wires {lines} {
        set layers {}
        set total 0.0
        set table 0
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [regexp {^-+$} $line]} {
                continue
            }
            if {[regexp {^\[INFO GRT-0279\] Detailed route wire length by layer:$} $line]} {
                set table 1
                continue
            }
            if {[regexp {^Layer\s+Wire length\s+Percentage$} $line]} {
                continue
            }
            if {!$table || ![regexp {^(\S+)\s+(\d+\.\d+)um\s+(\d+)%$} $line -> layer length]} {
                error "figures: wire report line that cannot be read: $line"
            }
            if {[dict exists $layers $layer]} {
                error "figures: the wire report gives layer $layer twice"
            }
            dict set layers $layer $length
            set total [expr {$total + $length}]
        }
        if {![dict size $layers]} {
            error "figures: the wire report has no layer"
        }
        return [dict create total $total layers $layers]
    }

    # Parasitics: every driver must carry extracted parasitics
    proc parasitics {lines} {
        set seen {}
        foreach line $lines {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {![regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> number kind]} {
                error "figures: parasitics line that cannot be read: $line"
            }
            if {$number != 0} {
                error "figures: $number drivers are $kind, so the timing is not of the extracted block"
            }
            lappend seen $kind
        }
        foreach kind {unannotated "partially unannotated"} {
            if {$kind ni $seen} {
                error "figures: the parasitics report has no count of $kind drivers"
            }
        }
    }

    # Paths of OpenSTA's report_checks, each a dict of start, end, arrival
    # and points, a point being a pin, its edge and its time
    proc paths {lines} {
        set paths {}
        set path {}
        foreach line $lines {
            set text [string trim $line]
            if {$text eq "" || [regexp {^-+$} $text]
                    || [regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $text]
                    || [regexp {^(Path Group|Path Type|Corner): \S+$} $text]} {
                continue
            }
            if {[regexp {^Startpoint: (\S+) } $text -> start]} {
                if {[dict size $path]} {
                    error "figures: a path from [dict get $path start] has no arrival time"
                }
                set path [dict create start $start points {}]
                continue
            }
            if {![dict size $path]} {
                error "figures: path line ahead of any start point: $text"
            }
            if {[regexp {^Endpoint: (\S+) } $text -> end]} {
                dict set path end $end
                continue
            }
            set number {-?\d+\.\d+}
            if {[regexp "^(?:$number\\s+)*($number)\\s+(\\^|v) (\\S+) \\((\\S+)\\)$" $text -> time edge pin cell]} {
                dict lappend path points [list $pin [expr {$edge eq "^" ? "rise" : "fall"}] $time]
                continue
            }
            if {[regexp "^(?:$number\\s+)*$number\\s+(?:\\^ |v )?(clock \\S+ \\((rise|fall) edge\\)|clock network delay \\(\\S+\\)|clock reconvergence pessimism|(input|output) external delay|data required time)$" $text]} {
                continue
            }
            if {[regexp "^($number)\\s+data arrival time$" $text -> arrival]} {
                if {[dict exists $path arrival]} {
                    continue
                }
                if {![dict exists $path end]} {
                    error "figures: a path from [dict get $path start] has no end point"
                }
                if {[llength [dict get $path points]] < 2} {
                    error "figures: a path from [dict get $path start] has fewer than two points"
                }
                dict set path arrival $arrival
                continue
            }
            if {[regexp "^($number)\\s+slack \\((MET|VIOLATED)\\)$" $text]} {
                if {![dict exists $path arrival]} {
                    error "figures: a path from [dict get $path start] has a slack and no arrival time"
                }
                lappend paths $path
                set path {}
                continue
            }
            error "figures: path report line that cannot be read: $text"
        }
        if {[dict size $path]} {
            error "figures: the path from [dict get $path start] is cut short"
        }
        if {![llength $paths]} {
            error "figures: the path report has no path"
        }
        return $paths
    }

    # Path with the latest arrival
    proc worst {paths} {
        set worst {}
        foreach path $paths {
            if {$worst eq "" || [dict get $path arrival] > [dict get $worst arrival]} {
                set worst $path
            }
        }
        return $worst
    }

    # Power of OpenSTA's report_power from its total row, and the energy
    # of one clock period in pJ from the internal and switching power
    proc power {header lines} {
        if {![regexp {^power (\S+) activity (\S+) period (\S+)$} $header -> corner activity period]
                || ![string is double -strict $activity] || ![string is double -strict $period] || $period <= 0} {
            error "figures: power header that cannot be read: $header"
        }
        set number {\d\.\d+e[-+]\d+}
        set total {}
        foreach line $lines {
            set text [string trim $line]
            if {$text eq "" || [regexp {^-+$} $text]
                    || [regexp {^Group\s+Internal\s+Switching\s+Leakage\s+Total$} $text]
                    || [regexp {^Power\s+Power\s+Power\s+Power \(Watts\)$} $text]
                    || [regexp {^(\d+\.\d%\s*){3}$} $text]} {
                continue
            }
            if {![regexp "^(\[A-Z\]\[a-z\]+)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\\d+\\.\\d%$" \
                    $text -> group internal switching leakage sum]} {
                error "figures: power report line that cannot be read: $text"
            }
            if {$group eq "Total"} {
                set total [list $internal $switching $leakage $sum]
            }
        }
        if {$total eq ""} {
            error "figures: the power report has no total row"
        }
        lassign $total internal switching leakage sum
        if {$internal + $switching <= 0} {
            error "figures: the power report gives no internal or switching power"
        }
        return [dict create corner $corner activity $activity period $period internal $internal \
            switching $switching leakage $leakage total $sum \
            energy [expr {($internal + $switching) * $period * 1e3}]]
    }

    # Every figure of a figures log
    proc figures {text} {
        set sections [sections $text]
        if {[lindex $sections end 0] ne "done"} {
            error "figures: the log has no closing line, the script stopped early"
        }
        set design [lindex [section $sections {^design }] 0]
        set figures [dict create design [lindex $design 1]]
        dict set figures cells [cells [lindex [section $sections {^cells$}] 1]]
        dict set figures core [core [lindex [section $sections {^core }] 0]]
        dict set figures wires [wires [lindex [section $sections {^wires$}] 1]]
        parasitics [lindex [section $sections {^parasitics$}] 1]
        set parts {}
        foreach item [lsearch -all -inline -regexp -index 0 $sections {^path }] {
            lassign $item header lines
            if {![regexp {^path (\S+) (\S+)$} $header -> part corner]} {
                error "figures: path header that cannot be read: $header"
            }
            if {[dict exists $parts $part $corner]} {
                error "figures: part $part at $corner is given twice"
            }
            if {[catch {worst [paths $lines]} path]} {
                error "$path, in part $part at $corner"
            }
            dict set parts $part $corner $path
        }
        if {![dict size $parts]} {
            error "figures: the log has no path section"
        }
        dict set figures parts $parts
        dict set figures power [power {*}[section $sections {^power }]]
        return $figures
    }

    # Lines of the flow's summary of a figures dict
    proc summary {figures} {
        set lines {}
        dict with figures {
            lappend lines [format "block: %d logic cells, %.2f um2, core %.3f x %.3f um, %.1f um of wire" \
                [dict get $cells count] [dict get $cells area] [dict get $core width] [dict get $core height] \
                [dict get $wires total]]
            dict for {part corners} $parts {
                dict for {corner path} $corners {
                    lappend lines [format "block: %s at %s %.4f ns, %s to %s" $part $corner \
                        [dict get $path arrival] [dict get $path start] [dict get $path end]]
                }
            }
            lappend lines [format "block: %.4f pJ in each %g ns period at %s, every input toggling at %g a period" \
                [dict get $power energy] [dict get $power period] [dict get $power corner] [dict get $power activity]]
        }
        return [join $lines \n]
    }
}
