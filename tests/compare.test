# snarl_demo against hd

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root block compare.tcl]

set scratch [file join $root build test compare]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::testsDirectory cases $name]
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Figures of a block with a cell area and the tt and ss delays of two parts
proc block {area first second} {
    set parts {}
    foreach part {incrementer encoder} delay [list $first $second] {
        dict set parts $part tt [dict create start A end S arrival $delay points {}]
        dict set parts $part ss [dict create start A end S arrival [expr {2 * $delay}] points {}]
    }
    return [dict create design demo cells [dict create count 10 area $area] \
        core [dict create width 10.0 height 10.0 area 100.0] wires [dict create total 50.0 layers {met1 50.0}] \
        parts $parts power [dict create energy 1.0]]
}

# Verdict kind of each target
proc kinds {hd snarl listed} {
    set kinds {}
    foreach verdict [compare::targets $hd $snarl $listed] {
        lappend kinds [lindex $verdict 0] [lindex $verdict 1]
    }
    return $kinds
}

# Area
test area-at-share {a cell area of exactly 0.75 of hd's meets the target} -body {
    kinds [block 100.0 1.0 1.0] [block 75.0 1.0 1.0] {}
} -result {hd-area met hd-timing met}

test area-past-share {a cell area just past 0.75 of hd's misses it} -body {
    kinds [block 100.0 1.0 1.0] [block 75.01 1.0 1.0] {}
} -result {hd-area fail hd-timing met}

test area-listed {a listed area miss is a listed miss} -body {
    kinds [block 100.0 1.0 1.0] [block 107.6 1.0 1.0] {hd-area}
} -result {hd-area listed hd-timing met}

test area-must-go {a listed area target that is met fails} -body {
    lindex [compare::targets [block 100.0 1.0 1.0] [block 70.0 1.0 1.0] {hd-area}] 0
} -result {hd-area fail {SNARL's cell area 70.00 um2 is 0.700 of hd's 100.00 um2, and the target is at most 0.75, so the row block:hd-area in signoff/pending must go}}

# Timing, with SNARL slower in one part and then in the other
test timing-equal {an equal delay meets the target} -body {
    kinds [block 100.0 2.0 3.0] [block 70.0 2.0 3.0] {}
} -result {hd-area met hd-timing met}

test timing-first-slower {SNARL slower in the first part only misses} -body {
    lindex [compare::targets [block 100.0 2.0 3.0] [block 70.0 2.001 2.5] {}] 1
} -result {hd-timing fail {SNARL is slower at tt in incrementer 2.0010 ns against 2.0000 ns, and signoff/pending has no row block:hd-timing}}

test timing-second-slower {SNARL slower in the second part only misses} -body {
    lindex [compare::targets [block 100.0 2.0 3.0] [block 70.0 1.5 3.001] {}] 1
} -result {hd-timing fail {SNARL is slower at tt in encoder 3.0010 ns against 3.0000 ns, and signoff/pending has no row block:hd-timing}}

test timing-ss-ignored {a longer path at ss alone meets the target} -body {
    set snarl [block 70.0 2.0 3.0]
    dict set snarl parts incrementer ss arrival 9.0
    kinds [block 100.0 2.0 3.0] $snarl {}
} -result {hd-area met hd-timing met}

test timing-listed {a listed timing miss is a listed miss} -body {
    kinds [block 100.0 2.0 3.0] [block 70.0 2.5 3.0] {hd-timing}
} -result {hd-area met hd-timing listed}

test timing-must-go {a listed timing target that is met fails} -body {
    kinds [block 100.0 2.0 3.0] [block 70.0 1.0 1.0] {hd-timing}
} -result {hd-area met hd-timing fail}

test timing-no-corner {a part not timed at tt fails} -body {
    set snarl [block 70.0 2.0 3.0]
    dict unset snarl parts encoder tt
    compare::targets [block 100.0 2.0 3.0] $snarl {}
} -returnCodes error -result {compare: encoder is not timed at tt in both logs}

# Table
test rows-ratio {rows give hd, SNARL and their ratio} -body {
    lrange [compare::rows [block 100.0 2.0 3.0] [block 75.0 2.5 3.0]] 1 4
} -result {{{cell area (um2)} 100.00 75.00 0.750} {{core area (um2)} 100.00 100.00 1.000} {{wire length (um)} 50.0 50.0 1.000} {{incrementer at tt (ns)} 2.0000 2.5000 1.250}}

test rows-other-parts {logs of other parts fail} -body {
    set snarl [block 70.0 2.0 3.0]
    dict unset snarl parts encoder
    compare::rows [block 100.0 2.0 3.0] $snarl
} -returnCodes error -result {compare: the SNARL log times the parts incrementer, and hd's incrementer encoder}

test rows-zero {an hd figure of zero fails} -body {
    set hd [block 100.0 2.0 3.0]
    dict set hd wires total 0.0
    compare::rows $hd [block 70.0 2.0 3.0]
} -returnCodes error -result {compare: hd's wires total is 0.0, no figure to divide by}

# Open items
test listed-rows {both rows are read} -body {
    compare::listed [write pending "# open\nblock:hd-area   listed miss: 1.076 of hd\nblock:hd-timing listed miss: slower\nblock:other  x\n"]
} -result {hd-area hd-timing}

test listed-twice {a row given twice fails} -body {
    compare::listed [write pending "block:hd-area   listed miss: a\nblock:hd-area   listed miss: b\n"]
} -returnCodes error -match glob -result {compare: * lists block:hd-area twice}

test listed-garbled {a row without its reason fails} -body {
    compare::listed [write pending "block:hd-timing   slower\n"]
} -returnCodes error -match glob -result {compare: *: cannot read the row "block:hd-timing   slower"}

test listed-missing {a missing list fails} -body {
    compare::listed [file join $scratch nothing]
} -returnCodes error -match glob -result {compare: no list of open items at *}

# Logs
test log-missing {a missing log fails} -body {
    compare::read_log [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {compare: no figures log at *}

test log-garbled {a log cut short fails} -body {
    set channel [open [case figures_hd.txt]]
    set text [read $channel]
    close $channel
    compare::read_log [write short.txt [string range $text 0 [string first "figures: power" $text]-1]]
} -returnCodes error -match glob -result {compare: *short.txt: figures: the log has no closing line, the script stopped early}

test run-real {the real logs with both rows listed give two listed misses} -body {
    set pending [write pending "block:hd-area   listed miss: a\nblock:hd-timing listed miss: b\n"]
    set channel [open |[list [info nameofexecutable] [file join $root block compare.tcl] \
        --hd [case figures_hd.txt] --snarl [case figures_snarl.txt] --pending $pending]]
    set output [read $channel]
    list [catch {close $channel}] [lindex [split [string trim $output] \n] end]
} -result {0 {compare: 0 met, 2 listed misses, 0 failed}}

test run-unlisted {the real logs with no rows fail} -body {
    set pending [write pending "# nothing\n"]
    set channel [open |[list [info nameofexecutable] [file join $root block compare.tcl] \
        --hd [case figures_hd.txt] --snarl [case figures_snarl.txt] --pending $pending]]
    set output [read $channel]
    list [catch {close $channel}] [lindex [split [string trim $output] \n] end]
} -result {1 {compare: 0 met, 0 listed misses, 2 failed}}

cleanupTests
