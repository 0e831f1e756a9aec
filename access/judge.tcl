# Pin access verdicts

namespace eval access {

    # Judge one run from its openroad log, the router's report and openroad's
    # exit status. The verdict is pass, fail or nopin.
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
        if {$nopin} {
            if {$listed} {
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
        return [dict create verdict pass pins $pins reason "[join $pins { }] reached"]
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

    proc failed {reason} {
        return [dict create verdict fail pins {} reason $reason]
    }

    # One report line for a cell and orientation
    proc line {cell orientation result} {
        set word [dict get {pass pass fail fail nopin {no signal pin}} [dict get $result verdict]]
        if {[dict get $result verdict] eq "nopin"} {
            return [format "%-16s %-3s %s" $cell $orientation $word]
        }
        return [format "%-16s %-3s %-5s %s" $cell $orientation $word [dict get $result reason]]
    }
}
