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
        [regexp {agreement: 18 delay and slew points} $output] \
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
    list $code [regexp {1 of 16 points lie below ngspice} $output] [regexp {snarl__o21ai_1/ss_100C_1v60 +197\.90 +200\.00 +-2\.10 +-1\.05 +delay/B1-Y/fall} $output]
} -result {1 1 1}

test agreement-3.2 {1.1 ps below 50 ps, past 1 ps, fails} -body {
    lassign [run_reader [case agreement_past_floor.json]] code output
    list $code [regexp {1 of 16 points lie below ngspice} $output]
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

# Reports of another library or of a check that did not run
test agreement-5.1 {a report of another library fails} -body {
    run_reader [case agreement_other_library.json]
} -result {1 {agreement: the report is of other, not of snarl}}

test agreement-5.2 {a report of another library whose arcs check did not run, with one kit cell, fails} -body {
    run_reader [case agreement_kit_inverter.json]
} -result {1 {agreement: the report is of other, not of snarl}}

test agreement-5.3 {an arcs check that did not run fails, though its items pass} -body {
    run_reader [case agreement_arcs_error.json]
} -result {1 {agreement: the arcs check has the status "error", not pass, fail or open, so it did not judge its items}}

test agreement-5.4 {an item that signoff could not judge fails, though a pending row covers it} -body {
    run_reader [case agreement_item_error.json]
} -result {1 {agreement: the arcs check could not judge run: signoff itself failed (KeyError('cell_fall')); see build/signoff/snarl/arcs.traceback}}

test agreement-5.5 {the statuses of a check that judged its items pass, and every other status or no name fails} -body {
    set report [snarl::agreement::load [case agreement_clean.json]]
    set results {}
    foreach status {pass fail open error n/a {}} {
        dict set report checks arcs status $status
        lappend results [catch {snarl::agreement::checkRun $report}]
    }
    dict unset report checks arcs status
    lappend results [catch {snarl::agreement::checkRun $report}]
    dict set report checks arcs status pass
    dict unset report name
    lappend results [catch {snarl::agreement::checkRun $report} message] $message
} -result {0 0 0 1 1 1 1 1 {the report names no library, where signoff names it snarl}}

# Every drawn cell with arcs at every corner, and nothing else
proc drawn_with_arcs {} {
    set drawn [exec [info nameofexecutable] [file join $::root cells snarl.tcl] drawn]
    return [lmap cell $drawn {
        if {$cell in {snarl__tap_1 snarl__fill_1 snarl__conb_1}} { continue }
        set cell
    }]
}

proc limits_corners {} {
    set channel [open [file join $::root signoff snarl.limits.toml] r]
    set text [read $channel]
    close $channel
    return [lmap {line name} [regexp -all -inline -line {^name = "([^"]+)"$} $text] {set name}]
}

test agreement-6.1 {the reader requires the drawn cells with arcs of the description and the corners of the limits file} -body {
    set required [snarl::agreement::required]
    list [expr {[lindex $required 0] eq [drawn_with_arcs]}] [expr {[lindex $required 1] eq [limits_corners]}] \
        [llength [lindex $required 0]] [llength [lindex $required 1]]
} -result {1 1 4 2}

test agreement-6.2 {a drawn cell with no point at a corner fails} -body {
    run_reader [case agreement_missing_corner.json]
} -result {1 {agreement: the arcs check has no point for snarl__maj3i_1/ss_100C_1v60/delay, snarl__maj3i_1/ss_100C_1v60/slew}}

test agreement-6.3 {a cell with delay points but no slew point at a corner fails} -body {
    run_reader [case agreement_missing_slew.json]
} -result {1 {agreement: the arcs check has no point for snarl__inv_1/ss_100C_1v60/slew}}

test agreement-6.4 {a point of a kit cell fails} -body {
    run_reader [case agreement_foreign_cell.json]
} -result {1 {agreement: sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall: sky130_fd_sc_hd__inv_1 is not a drawn cell with arcs in cells/snarl.tcl, only snarl__maj3i_1 snarl__a21oi_1 snarl__o21ai_1 snarl__inv_1}}

test agreement-6.5 {a point at a corner that the limits file does not hold fails} -body {
    run_reader [case agreement_foreign_corner.json]
} -result {1 {agreement: snarl__inv_1/ff_n40C_1v95/delay/A-Y/fall: ff_n40C_1v95 is not a corner of signoff/snarl.limits.toml, only tt_025C_1v80 ss_100C_1v60}}

test agreement-6.6 {a cell list that cannot be read fails} -setup {
    set kept $snarl::agreement::root
    set snarl::agreement::root [file join $testsDirectory cases nokit]
} -body {
    snarl::agreement::required
} -cleanup {
    set snarl::agreement::root $kept
} -returnCodes error -match glob -result {couldn't read file "*nokit/cells/snarl.tcl": no such file or directory}

# Figures that no cell gives
proc figure_error {kind table ngspice slew {load 0.5}} {
    set item [dict create name snarl__inv_1/tt_025C_1v80/$kind/A-Y/fall \
        text "the table gives $table ps at slew $slew ps (a straight ramp), load $load fF; ngspice $ngspice ps"]
    if {[catch {snarl::agreement::point $item} message]} {
        return [string map [list "snarl__inv_1/tt_025C_1v80/$kind/A-Y/fall: " {}] $message]
    }
    return ok
}

test agreement-7.1 {a negative ngspice slew fails} -body {
    run_reader [case agreement_negative_slew.json]
} -result {1 {agreement: snarl__inv_1/tt_025C_1v80/slew/A-Y/fall: the ngspice slew -29.2 ps is not above 0}}

test agreement-7.2 {a table of 100 ps against ngspice -100 ps at an input slew of 35 ps fails} -body {
    run_reader [case agreement_negative_delay.json]
} -result {1 {agreement: snarl__inv_1/tt_025C_1v80/delay/A-Y/fall: the ngspice delay -100 ps is no later than -29.17 ps, when the input ramp of slew 35 ps starts}}

test agreement-7.3 {a figure past the range of a double fails} -body {
    run_reader [case agreement_overflow.json]
} -result {1 {agreement: snarl__a21oi_1/ss_100C_1v60/delay/A1-Y/fall: the table figure 1e999 is not finite}}

test agreement-7.4 {a delay must come after the start of the input ramp, 5/6 of its slew before its midpoint} -body {
    list [figure_error delay -99.9 -99.9 120] [figure_error delay -100.1 -99.9 120] [figure_error delay -99.9 -100.1 120] \
        [figure_error delay -8.1 -8.3 1500]
} -result {ok {the table delay -100.1 ps is no later than -100 ps, when the input ramp of slew 120 ps starts} {the ngspice delay -100.1 ps is no later than -100 ps, when the input ramp of slew 120 ps starts} ok}

test agreement-7.5 {a slew must be above 0, in the table, in ngspice and at the input} -body {
    list [figure_error slew 0.01 0.01 10] [figure_error slew 0 0.01 10] [figure_error slew 0.01 0 10] \
        [figure_error slew 30 30 0] [figure_error delay 30 30 0]
} -result {ok {the table slew 0 ps is not above 0} {the ngspice slew 0 ps is not above 0} {the input slew 0 ps is not above 0} {the input slew 0 ps is not above 0}}

test agreement-7.6 {a load must not be negative, and 0 fF is read} -body {
    list [figure_error delay 30 30 10 0] [figure_error delay 30 30 10 -0.5]
} -result {ok {the load -0.5 fF is negative}}

test agreement-7.7 {the low end of an ngspice range is checked too} -body {
    set item [dict create name snarl__inv_1/tt_025C_1v80/slew/A-Y/fall \
        text "the table gives 30 ps at slew 10 ps (a straight ramp), load 0.5 fF; ngspice -1 to 31 ps"]
    snarl::agreement::point $item
} -returnCodes error -result {snarl__inv_1/tt_025C_1v80/slew/A-Y/fall: the ngspice slew -1 ps is not above 0}

# Report the count, and fail the run when any test failed
set failures $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures ? 1 : 0}]
