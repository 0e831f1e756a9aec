# snarl_demo against hd

namespace eval compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # SNARL's target: a block cell area at most this share of hd's, and no
    # part with a longer critical path at this corner
    variable areaShare 0.75
    variable timingCorner tt
}
source [file join $compare::root block reports.tcl]

# Figures of one log, or an error naming the log
proc compare::read_log {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "compare: no figures log at $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {reports::figures $text} figures]} {
        error "compare: $path: $figures"
    }
    return $figures
}

# Targets listed as misses in the open items, as a list of keys
proc compare::listed {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "compare: no list of open items at $path"
    }
    set text [read $channel]
    close $channel
    set keys {}
    foreach line [split $text \n] {
        if {[regexp {^block:(hd-area|hd-timing)\s+listed miss: \S} $line -> key]} {
            if {$key in $keys} {
                error "compare: $path lists block:$key twice"
            }
            lappend keys $key
        } elseif {[regexp {^block:hd-(area|timing)} $line]} {
            error "compare: $path: cannot read the row \"$line\""
        }
    }
    return $keys
}

# Rows of the table, each a figure, hd's value, SNARL's value and the ratio
proc compare::rows {hd snarl} {
    foreach figures [list $hd $snarl] name {hd SNARL} {
        if {[lsort [dict keys [dict get $figures parts]]] ne [lsort [dict keys [dict get $hd parts]]]} {
            error "compare: the $name log times the parts [dict keys [dict get $figures parts]], and hd's [dict keys [dict get $hd parts]]"
        }
    }
    set rows {}
    foreach {figure key format} {
        "logic cells" {cells count} %d
        "cell area (um2)" {cells area} %.2f
        "core area (um2)" {core area} %.2f
        "wire length (um)" {wires total} %.1f
    } {
        lappend rows [list $figure {*}[values $hd $snarl $key $format]]
    }
    dict for {part corners} [dict get $hd parts] {
        foreach corner [dict keys $corners] {
            if {![dict exists $snarl parts $part $corner]} {
                error "compare: the SNARL log does not time $part at $corner"
            }
            lappend rows [list "$part at $corner (ns)" {*}[values $hd $snarl [list parts $part $corner arrival] %.4f]]
        }
    }
    lappend rows [list "energy of one period (pJ)" {*}[values $hd $snarl {power energy} %.4f]]
    return $rows
}

# hd's value, SNARL's value and their ratio
proc compare::values {hd snarl key format} {
    set low [dict get $hd {*}$key]
    set high [dict get $snarl {*}$key]
    if {$low <= 0} {
        error "compare: hd's [join $key " "] is $low, no figure to divide by"
    }
    return [list [format $format $low] [format $format $high] [format %.3f [expr {double($high) / $low}]]]
}

# Judge the targets, each as met, a listed miss or a failure with its reason
proc compare::targets {hd snarl listed} {
    variable areaShare
    variable timingCorner
    set hdArea [dict get $hd cells area]
    set snarlArea [dict get $snarl cells area]
    set share [expr {$snarlArea / $hdArea}]
    set areaMet [expr {$share <= $areaShare}]
    set areaText [format "SNARL's cell area %.2f um2 is %.3f of hd's %.2f um2, and the target is at most %g" \
        $snarlArea $share $hdArea $areaShare]

    set slower {}
    dict for {part corners} [dict get $hd parts] {
        if {![dict exists $corners $timingCorner] || ![dict exists $snarl parts $part $timingCorner]} {
            error "compare: $part is not timed at $timingCorner in both logs"
        }
        set hdDelay [dict get $corners $timingCorner arrival]
        set snarlDelay [dict get $snarl parts $part $timingCorner arrival]
        if {$snarlDelay > $hdDelay} {
            lappend slower [format "%s %.4f ns against %.4f ns" $part $snarlDelay $hdDelay]
        }
    }
    set timingMet [expr {![llength $slower]}]
    set timingText [expr {$timingMet ? "no part of SNARL is slower at $timingCorner"
        : "SNARL is slower at $timingCorner in [join $slower {, }]"}]

    set verdicts {}
    foreach key {hd-area hd-timing} met [list $areaMet $timingMet] text [list $areaText $timingText] {
        if {$met && $key in $listed} {
            lappend verdicts [list $key fail "$text, so the row block:$key in signoff/pending must go"]
        } elseif {$met} {
            lappend verdicts [list $key met $text]
        } elseif {$key in $listed} {
            lappend verdicts [list $key listed $text]
        } else {
            lappend verdicts [list $key fail "$text, and signoff/pending has no row block:$key"]
        }
    }
    return $verdicts
}

# Compare two logs and print the table and the verdicts; return the number
# of failed targets
proc compare::run {hdLog snarlLog pending} {
    set hd [read_log $hdLog]
    set snarl [read_log $snarlLog]
    set listed [listed $pending]
    puts [format "compare: %-30s %12s %12s %9s" figure hd SNARL SNARL/hd]
    foreach row [rows $hd $snarl] {
        puts [format "compare: %-30s %12s %12s %9s" {*}$row]
    }
    set counts [dict create met 0 listed 0 fail 0]
    foreach verdict [targets $hd $snarl $listed] {
        lassign $verdict key kind text
        dict incr counts $kind
        puts "compare: block:$key [dict get {met met listed {listed miss} fail FAILED} $kind]: $text"
    }
    puts [format "compare: %d met, %d listed misses, %d failed" \
        [dict get $counts met] [dict get $counts listed] [dict get $counts fail]]
    return [dict get $counts fail]
}

# Compare the logs named on the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create --hd [file join build hd figures.log] \
        --snarl [file join build block snarl_demo figures.log] --pending [file join signoff pending]]
    if {[llength $argv] % 2} {
        puts "usage: tclsh block/compare.tcl ?--hd LOG? ?--snarl LOG? ?--pending FILE?"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts "usage: tclsh block/compare.tcl ?--hd LOG? ?--snarl LOG? ?--pending FILE?"
            exit 2
        }
        dict set options $name $value
    }
    if {[catch {compare::run [dict get $options --hd] [dict get $options --snarl] [dict get $options --pending]} failed]} {
        puts $failed
        exit 1
    }
    exit [expr {$failed ? 1 : 0}]
}
