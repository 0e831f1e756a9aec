# Agreement reader tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
set reader [file join $root char agreement.tcl]
source $reader

proc case {name} {
    return [file join $::testsDirectory cases $name]
}

# Exit code and output of the reader on ARGUMENTS
proc run_reader {args} {
    set code [catch {exec [info nameofexecutable] $::reader {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    puts "reader: [join [lmap path $args {file tail $path}]] exits $code"
    return [list $code $output]
}

proc worst_names {items} {
    set result {}
    dict for {key sides} [snarl::agreement::worst [snarl::agreement::points $items]] {
        foreach side {optimistic pessimistic} {
            lappend result $side [dict get $sides $side arc]
        }
    }
    return $result
}

# Reading points
test agreement-1.1 {a report within the target passes and names the worst points} -body {
    lassign [run_reader [case agreement_clean.json]] code output
    list $code [regexp {snarl__inv_1 +tt_025C_1v80 +optimistic +99\.50 +100\.00 +-0\.50 +-0\.50 +delay/A-Y/rise} $output] \
        [regexp {snarl__inv_1 +tt_025C_1v80 +pessimistic +30\.00 +29\.20 +0\.80 +2\.74 +slew/A-Y/rise/bend1} $output] \
        [regexp {snarl__inv_1 +ss_100C_1v60 +optimistic +no point} $output] \
        [regexp {agreement: 6 delay and slew points} $output] \
        [regexp {no point lies below ngspice} $output]
} -result {0 1 1 1 1 1}

test agreement-1.2 {a default group is compared with its slowest side state} -body {
    set point [snarl::agreement::point [dict create name snarl__maj3i_1/tt_025C_1v80/delay/A-Y/fall/bend2 \
        text "the table gives 121.5 ps at slew 430 ps (a straight ramp), load 0.5 fF; ngspice 94.85 to 121.7 ps"]]
    list [dict get $point ngspice] [format %.2f [dict get $point difference]] [dict get $point miss]
} -result {121.7 -0.20 0}

test agreement-1.3 {items of other kinds are passed over} -body {
    snarl::agreement::point [dict create name snarl__inv_1/tt_025C_1v80/leakage/A text "Liberty gives 2.637 pW"]
} -result {}

# Worst points, in both orders
test agreement-2.1 {the worst points are picked when they come last} -body {
    worst_names [snarl::agreement::items [case agreement_order.json]]
} -result {optimistic delay/A2-Y/rise pessimistic slew/A2-Y/fall}

test agreement-2.2 {the worst points are picked when they come first} -body {
    worst_names [lreverse [snarl::agreement::items [case agreement_order.json]]]
} -result {optimistic delay/A2-Y/rise pessimistic slew/A2-Y/fall}

test agreement-2.3 {the bands count every point once, in both orders} -body {
    set points [snarl::agreement::points [snarl::agreement::items [case agreement_order.json]]]
    list [snarl::agreement::distribution $points] [snarl::agreement::distribution [lreverse $points]]
} -result [lrepeat 2 {{below -5%} {delay 0 slew 0} {-5% to -1%} {delay 0 slew 0} {-1% to 0} {delay 2 slew 0} {0 to 1%} {delay 0 slew 0} {1% to 5%} {delay 0 slew 1} {5% and above} {delay 0 slew 1}}]

# The target, from both sides
test agreement-3.1 {2.1 ps below 200 ps, past 1%, fails} -body {
    lassign [run_reader [case agreement_past_share.json]] code output
    list $code [regexp {1 of 1 points lie below ngspice} $output] [regexp {snarl__o21ai_1/ss_100C_1v60 +197\.90 +200\.00 +-2\.10 +-1\.05 +delay/B1-Y/fall} $output]
} -result {1 1 1}

test agreement-3.2 {1.1 ps below 50 ps, past 1 ps, fails} -body {
    lassign [run_reader [case agreement_past_floor.json]] code output
    list $code [regexp {1 of 1 points lie below ngspice} $output]
} -result {1 1}

test agreement-3.3 {1.9 ps below 200 ps and 0.9 ps below 50 ps pass} -body {
    lassign [run_reader [case agreement_inside.json]] code output
    list $code [regexp {no point lies below ngspice} $output]
} -result {0 1}

test agreement-3.4 {a default group 1.5 ps below its slowest side state fails} -body {
    lassign [run_reader [case agreement_range.json]] code output
    list $code [regexp {snarl__maj3i_1/tt_025C_1v80 +129\.90 +131\.40} $output]
} -result {1 1}

# Wrong inputs
test agreement-4.1 {a report with no arcs check fails} -body {
    run_reader [case agreement_no_arcs.json]
} -match glob -result {1 {agreement: *agreement_no_arcs.json has no arcs check with items}}

test agreement-4.2 {a delay item that does not parse fails} -body {
    run_reader [case agreement_garbled.json]
} -match glob -result {1 {agreement: snarl__inv_1/tt_025C_1v80/delay/A-Y/rise: cannot read "the table gives 99.5 ns*}}

test agreement-4.3 {a missing report fails} -body {
    run_reader [case agreement_missing.json]
} -match glob -result {1 {agreement: no report *agreement_missing.json}}

test agreement-4.4 {a report that is not JSON fails} -body {
    run_reader [case agreement_truncated.json]
} -match glob -result {1 {agreement: *agreement_truncated.json is not JSON*}}

test agreement-4.5 {an arcs check with no delay or slew item fails} -body {
    run_reader [case agreement_no_points.json]
} -result {1 {agreement: the arcs check has no delay or slew item}}

test agreement-4.6 {a range that runs downwards fails} -body {
    snarl::agreement::point [dict create name snarl__inv_1/tt_025C_1v80/slew/A-Y/rise \
        text "the table gives 30 ps at slew 10 ps (a straight ramp), load 0.5 fF; ngspice 31 to 29 ps"]
} -returnCodes error -result {snarl__inv_1/tt_025C_1v80/slew/A-Y/rise: the ngspice range of "the table gives 30 ps at slew 10 ps (a straight ramp), load 0.5 fF; ngspice 31 to 29 ps" runs downwards}

test agreement-4.7 {a command without a report fails} -body {
    run_reader
} -result {2 {usage: tclsh char/agreement.tcl build/signoff/NAME/report.json}}

# Report the count, and fail the run when any test failed
set failures $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures ? 1 : 0}]
