# Pin access verdicts

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root access judge.tcl]

# Scratch folder for written logs, reports and driver runs
set scratch [file join $root build test access]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::testsDirectory cases $name]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc read_case {name} {
    return [read_file [case $name]]
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Verdict and reason of one log and report
proc verdict {logPath reportPath {status 0}} {
    set result [access::judge $logPath $reportPath $status]
    return [list [dict get $result verdict] [dict get $result reason]]
}

# Run the driver and return its exit code and output
proc drive {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root access run.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

set empty [write empty.rpt ""]
set leftReport [write left.rpt "violation type: Metal Spacing\n\tsrcs: net:A\n\tbbox = (2.1400, 3.2950) - (2.1800, 3.4700) on Layer met1\n"]
set clean [read_case access_clean.txt]
set lastCount "\[INFO DRT-0199\]   Number of violations = 0.\n"

# Logs of real runs
test access-1.1 {a clean run passes with every signal pin reached} -body {
    verdict [case access_clean.txt] $empty
} -result {pass {A B CIN Y reached on li1}}

test access-1.2 {a run that stops with DRT-0073 fails and names the pin} -body {
    verdict [case access_no_access.txt] $empty
} -result {fail {no access point for A1 (DRT-0073)}}

test access-1.3 {a run with one violation left fails} -body {
    verdict [case access_violations.txt] $leftReport
} -result {fail {1 violations left after detailed routing}}

test access-1.4 {a truncated log fails} -body {
    verdict [case access_truncated.txt] $empty
} -result {fail {log ends before the run finished}}

test access-1.5 {a missing log fails} -body {
    verdict [file join $scratch nokit.log] $empty
} -match glob -result {fail {no log at *nokit.log}}

test access-1.6 {a cell with no signal pin says so} -body {
    verdict [case access_no_pin.txt] [file join $scratch nokit.rpt]
} -result {nopin {no signal pin}}

test access-1.7 {a pin with met1 in its port fails, as maj3i_1's A did} -body {
    verdict [case access_met1_pin.txt] $empty
} -result {rule {A has port geometry on met1}}

test access-1.8 {a routed pin whose li1 holds no grid point fails} -body {
    verdict [case access_off_grid.txt] $empty
} -result {rule {A holds no 0.17 um square on the site grid}}

# The last violation count decides, in either order
test access-2.1 {a count of 1 followed by 0 passes} -body {
    set text [string map [list $lastCount "\[INFO DRT-0199\]   Number of violations = 1.\n$lastCount"] $clean]
    lindex [verdict [write one_then_none.txt $text] $empty] 0
} -result pass

test access-2.2 {a count of 0 followed by 1 fails} -body {
    set text [string map [list $lastCount "$lastCount\[INFO DRT-0199\]   Number of violations = 1.\n"] $clean]
    verdict [write none_then_one.txt $text] $empty
} -result {fail {1 violations left after detailed routing}}

test access-2.3 {a log with no violation count fails} -body {
    verdict [write no_count.txt [string map [list $lastCount ""] $clean]] $empty
} -result {fail {no violation count in the log}}

test access-2.4 {a garbled violation count fails} -body {
    set text [string map [list $lastCount "\[INFO DRT-0199\]   Number of violations = none.\n"] $clean]
    verdict [write garbled_count.txt $text] $empty
} -result {fail {no violation count in the log}}

# Exit status, completion and nets
test access-3.1 {a clean log from an openroad that ended with an error fails} -body {
    verdict [case access_clean.txt] $empty 1
} -result {fail {openroad ended with status 1}}

test access-3.2 {a log without the completion line fails} -body {
    set text [string map [list "\[INFO DRT-0198\] Complete detail routing.\n" ""] $clean]
    verdict [write incomplete.txt $text] $empty
} -result {fail {detailed routing did not complete}}

test access-3.3 {an unrouted net fails} -body {
    verdict [write unrouted.txt [string map {"access: net Y routed" "access: net Y unrouted"} $clean]] $empty
} -result {fail {net Y unrouted}}

test access-3.4 {a net missing from the list of routed nets fails} -body {
    verdict [write unlisted.txt [string map {"access: net A routed\n" ""} $clean]] $empty
} -result {fail {net A unrouted}}

test access-3.5 {an open that the router prints as an error fails} -body {
    set text [string map {"access: net A routed" "Error: A 1 pin not visited #guides = 3\naccess: net A routed"} $clean]
    lindex [verdict [write open.txt $text] $empty] 0
} -result fail

test access-3.6 {an error of another tool fails} -body {
    set text [string map {"access: finished" "\[ERROR GRT-0118\] Routing congestion too high.\naccess: finished"} $clean]
    verdict [write congestion.txt $text] $empty
} -result {fail {Routing congestion too high. (GRT-0118)}}

test access-3.7 {a log with no signal pin that lists pins fails} -body {
    set text [string map {"access: no signal pin" "access: no signal pin\naccess: signal pins A"} [read_case access_no_pin.txt]]
    lindex [verdict [write both.txt $text] $empty] 0
} -result fail

test access-3.8 {a log with no pin list fails} -body {
    verdict [write no_list.txt [string map {"access: signal pins A B CIN Y\n" ""} $clean]] $empty
} -result {fail {no list of signal pins in the log}}

# Port layers and grid points of the signal pins
set pinLines [regexp -all -inline -line {^access: pin .*\n} $clean]

test access-8.1 {the clean case has a port line for each of its four pins} -body {
    llength $pinLines
} -result 4

test access-8.2 {a log with no port lines fails} -body {
    verdict [write no_ports.txt [string map [list [join $pinLines ""] ""] $clean]] $empty
} -result {fail {no port layers of A in the log}}

test access-8.3 {a log missing the port line of one pin fails and names it} -body {
    verdict [write no_port_y.txt [string map [list [lindex $pinLines 3] ""] $clean]] $empty
} -result {fail {no port layers of Y in the log}}

test access-8.4 {a garbled port line fails} -body {
    set text [string map {"access: pin B layers li1 grid 1.610 1.190" "access: pin B layers li1 grid 1.61"} $clean]
    verdict [write garbled_port.txt $text] $empty
} -result {fail {unparsed pin line: access: pin B layers li1 grid 1.61}}

test access-8.5 {a port line given twice fails} -body {
    set text [string map [list [lindex $pinLines 0] "[lindex $pinLines 0][lindex $pinLines 0]"] $clean]
    verdict [write twice.txt $text] $empty
} -result {fail {port of A given twice}}

test access-8.6 {a port line of a pin that is not listed fails} -body {
    set text [string map [list [lindex $pinLines 3] "[lindex $pinLines 3]access: pin Z layers li1 grid 0.230 1.190\n"] $clean]
    verdict [write unlisted_port.txt $text] $empty
} -result {fail {port of Z, which is not a listed signal pin}}

test access-8.7 {a port on met1 alone or on a via fails and names the layer} -body {
    list [lindex [verdict [write met1_only.txt [string map {"pin B layers li1 grid" "pin B layers met1 grid"} $clean]] $empty] 1] \
        [lindex [verdict [write via_port.txt [string map {"pin B layers li1 grid" "pin B layers L1M1_PR li1 grid"} $clean]] $empty] 1]
} -result {{B has port geometry on met1} {B has port geometry on L1M1_PR}}

test access-8.8 {a pin with no port geometry fails} -body {
    verdict [write no_geometry.txt [string map {"pin CIN layers li1 grid 0.230 1.190" "pin CIN layers none grid none"} $clean]] $empty
} -result {rule {CIN has no port geometry}}

test access-8.9 {the first failing pin of the list is named, in either order of lines} -body {
    set text [string map {"pin A layers li1 grid 1.150 1.190" "pin A layers li1 met1 grid 1.150 1.190"
        "pin Y layers li1 grid 0.690 0.510" "pin Y layers li1 grid none"} $clean]
    set swapped [string map [list [lindex $pinLines 0] [lindex $pinLines 3] [lindex $pinLines 3] [lindex $pinLines 0]] $clean]
    set swapped [string map {"pin A layers li1 grid 1.150 1.190" "pin A layers li1 grid none"
        "pin Y layers li1 grid 0.690 0.510" "pin Y layers li1 met1 grid 0.690 0.510"} $swapped]
    list [verdict [write a_met1.txt $text] $empty] [verdict [write a_off_grid.txt $swapped] $empty]
} -result {{rule {A has port geometry on met1}} {rule {A holds no 0.17 um square on the site grid}}}

test access-8.10 {a log with no signal pin that has a port line fails} -body {
    set text [string map {"access: no signal pin" "access: no signal pin\naccess: pin A layers li1 grid 0.230 1.190"} [read_case access_no_pin.txt]]
    verdict [write nopin_port.txt $text] $empty
} -result {fail {log lists signal pins and no signal pin}}

# Grid points held by the li1 of a pin, in database units of 1000 to the um
test access-9.1 {a square that fits exactly is found on its grid point} -body {
    access::grid_point {{145 1105 315 1275}} 460 2380 1000
} -result {0.230 1.190}

foreach {id rect} {
    2 {150 1105 315 1275}
    3 {145 1110 315 1275}
    4 {145 1105 310 1275}
    5 {145 1105 315 1270}
} {
    test access-9.$id "a rectangle 5 nm short of the square on one side holds no grid point" -body {
        access::grid_point [list $rect] 460 2380 1000
    } -result {}
}

test access-9.6 {two rectangles that meet cover the square together} -body {
    access::grid_point {{145 1105 230 1275} {230 1105 315 1275}} 460 2380 1000
} -result {0.230 1.190}

test access-9.7 {two rectangles 5 nm apart do not} -body {
    access::grid_point {{145 1105 230 1275} {235 1105 315 1275}} 460 2380 1000
} -result {}

test access-9.8 {the leftmost and then lowest point is taken, in either order of rectangles} -body {
    set left {145 1445 315 1615}
    set right {605 425 775 595}
    set low {145 425 315 595}
    list [access::grid_point [list $right $left] 920 2380 1000] [access::grid_point [list $left $right] 920 2380 1000] \
        [access::grid_point [list $left $low] 920 2380 1000] [access::grid_point [list $low $left] 920 2380 1000]
} -result {{0.230 1.530} {0.230 1.530} {0.230 0.510} {0.230 0.510}}

test access-9.9 {a square that reaches the cell's top or side is taken, and 5 nm past them is not} -body {
    set rects {{145 1105 315 1275}}
    list [access::grid_point $rects 460 1275 1000] [access::grid_point $rects 460 1270 1000] \
        [access::grid_point $rects 315 2380 1000] [access::grid_point $rects 310 2380 1000]
} -result {{0.230 1.190} {} {0.230 1.190} {}}

test access-9.10 {other database units give the same point} -body {
    access::grid_point {{290 2210 630 2550}} 920 4760 2000
} -result {0.230 1.190}

test access-9.11 {pin A of maj3i_1 before and after the redraw} -body {
    list [access::grid_point {{920 865 1090 1195} {2190 865 2360 1195}} 2760 2380 1000] \
        [access::grid_point {{1065 1445 2360 1615} {1065 1195 1235 1445} {920 865 1235 1195} {2190 865 2360 1445}} 2760 2380 1000]
} -result {{} {1.150 1.190}}

foreach {id rects width message} {
    12 {{145 1105 315}} 460 {garbled rectangle: 145 1105 315}
    13 {{145 1105 315 x}} 460 {garbled rectangle: 145 1105 315 x}
    14 {{315 1105 145 1275}} 460 {empty rectangle: 315 1105 145 1275}
    15 {{145 1105 315 1275}} 4.6 {not a size in database units: 4.6}
    16 {{145 1105 "315 1275}} 460 {garbled rectangle: 145 1105 "315 1275}
    17 {{145 1105 145 1275}} 460 {empty rectangle: 145 1105 145 1275}
    18 {{145 1105 315 1275}} 0 {not a size in database units: 0}
} {
    test access-9.$id "a garbled input is an error: $message" -body {
        access::grid_point $rects $width 2380 1000
    } -returnCodes error -result $message
}

# Router report
test access-4.1 {a clean log with a violation in the report fails} -body {
    verdict [case access_clean.txt] $leftReport
} -result {fail {1 violations in the router's report}}

test access-4.2 {a missing report fails and is named} -body {
    verdict [case access_clean.txt] [file join $scratch nokit.rpt]
} -result [list fail "no router report at [file join $scratch nokit.rpt]"]

test access-4.3 {an unparsed line in the report fails} -body {
    access::violations [write garbled.rpt "violation type: Short\n\tsrcs: net:A net:Y\nsomething else\n"]
} -returnCodes error -match glob -result {unparsed line 3 *}

test access-4.4 {a report counts every violation} -body {
    access::violations [write two.rpt "violation type: Short\n\tsrcs: net:A net:Y\n\tbbox = (1, 1) - (2, 2) on Layer met1\nviolation type: Metal Spacing\n\tsrcs: net:A\n\tbbox = (1, 1) - (2, 2) on Layer met1\n"]
} -result 2

# Report lines
test access-5.1 {report lines name the cell, orientation and verdict} -body {
    list [access::line snarl__maj3i_1 FS [access::judge [case access_clean.txt] $empty]] \
        [access::line snarl__tap_1 S [access::judge [case access_no_pin.txt] $empty]]
} -result [list "snarl__maj3i_1   FS  pass  A B CIN Y reached on li1" "snarl__tap_1     S   no signal pin"]

# Driver
test access-6.1 {the driver fails when openroad is missing} -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch nokit]
} -body {
    drive --build $scratch snarl__inv_1
} -cleanup {
    set env(PATH) $path
} -result {1 {access: openroad is not installed}}

test access-6.2 {the driver fails on a missing LEF} -body {
    lassign [drive --build $scratch --orientations N snarl__maj3i_1] code output
    list $code [regexp {snarl__maj3i_1 +N +fail .*does not exist} $output] \
        [regexp {access: 0 passed, 1 failed} $output]
} -result {1 1 1}

test access-6.3 {the driver refuses a cell that is not described} -body {
    drive --build $scratch nokit_cell
} -result {1 {access: no cell nokit_cell in cells/snarl.tcl}}

test access-6.4 {the driver refuses an orientation that rows do not use} -body {
    drive --build $scratch --orientations FW snarl__inv_1
} -result {1 {access: unknown orientation FW}}

test access-6.5 {the driver gives the reason for a job count it refuses} -body {
    list [drive --build $scratch --jobs 0 snarl__inv_1] [drive --build $scratch --jobs two snarl__inv_1]
} -result {{1 {access: --jobs takes a whole number of 1 or more, not "0"}} {1 {access: --jobs takes a whole number of 1 or more, not "two"}}}

test access-6.6 {the driver refuses a cell or an orientation given twice} -body {
    list [drive --build $scratch snarl__inv_1 snarl__a21oi_1 snarl__inv_1] \
        [drive --build $scratch --orientations {N FS N} snarl__inv_1]
} -result {{1 {access: snarl__inv_1 is given twice}} {1 {access: orientation N is given twice}}}

test access-6.7 {the driver refuses an empty list of orientations} -body {
    drive --build $scratch --orientations "" snarl__inv_1
} -result {1 {access: no orientation to run}}

test access-6.8 {the driver refuses a cell that is not drawn} -body {
    drive --build $scratch snarl__inv_2
} -result {1 {access: snarl__inv_2 is planned, not drawn}}

test access-6.9 {the driver refuses a build folder that is a file or lies under one} -body {
    set file [write plain.txt ""]
    list [drive --build $file snarl__inv_1] [drive --build [file join $file deeper] snarl__inv_1]
} -result [list [list 1 "access: cannot write to [file join $scratch plain.txt access]: [file join $scratch plain.txt] is a file"] \
    [list 1 "access: cannot write to [file join $scratch plain.txt deeper access]: [file join $scratch plain.txt] is a file"]]

test access-6.10 {a build folder that cannot be made gives one line and exit 1} -body {
    set build [file join $scratch [string repeat x 300]]
    lassign [drive --build $build --orientations N snarl__inv_1] code output
    list $code [llength [split $output \n]] [string match "access: cannot write to [file join $build access]: *" $output]
} -result {1 1 1}

# Driver with a stand-in for openroad, which prints the clean log of
# snarl__maj3i_1 and writes an empty router report
set standIn [file join $scratch stand-in]
file mkdir $standIn
write [file join stand-in openroad] "#!/bin/sh\n: > drc.rpt\ncat '[case access_clean.txt]'\n"
file attributes [file join $standIn openroad] -permissions 0755

proc with_stand_in {script} {
    set path $::env(PATH)
    set ::env(PATH) $::standIn:$path
    set code [catch {uplevel 1 $script} result]
    set ::env(PATH) $path
    return -code $code $result
}

test access-7.1 {the driver passes a clean run and writes its report} -body {
    set build [file join $scratch clean]
    lassign [with_stand_in {drive --build $build --orientations N snarl__maj3i_1}] code output
    list $code [regexp {snarl__maj3i_1 +N +pass +A B CIN Y reached on li1} $output] \
        [string match "*access: 1 passed, 0 failed, 0 listed misses, 0 with no signal pin*" $output] \
        [file exists [file join $build access report.txt]]
} -result {0 1 1 1}

test access-7.2 {a judge that fails stops the driver with its error and no report} -body {
    set copy [file join $scratch broken]
    file mkdir [file join $copy access] [file join $copy cells] [file join $copy layout] \
        [file join $copy signoff]
    file copy [file join $root gen] [file join $copy gen]
    file copy [file join $root signoff pending] [file join $copy signoff]
    file copy [file join $root layout template.tcl] [file join $copy layout]
    file copy [file join $root cells snarl.tcl] [file join $copy cells]
    file copy [file join $root access run.tcl] [file join $copy access]

    # Plant a judge that fails in the copy
    set text [read_file [file join $root access judge.tcl]]
    append text "\nproc access::judge {args} { error {planted judge failure} }\n"
    set channel [open [file join $copy access judge.tcl] w]
    puts -nonewline $channel $text
    close $channel

    set build [file join $scratch broken_build]
    set command [list [info nameofexecutable] [file join $copy access run.tcl] \
        --jobs 1 --build $build --orientations {N FS} snarl__inv_1 snarl__a21oi_1]
    set code [with_stand_in {catch {exec {*}$command 2>@1} output}]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output [file exists [file join $build access report.txt]] \
        [file exists [file join $build access snarl__inv_1-FS access.log]]
} -result {1 {access: 4 runs of openroad, 1 at a time
access: the judge failed on snarl__inv_1 N: planted judge failure} 0 0}

# Listed misses
set pendingHead "# open items\n\nsnarl:goals:x    listed miss: a figure\n"

test access-10.1 {the pin rows of the open items are read} -body {
    access::listed [write pending.txt "$pendingHead\nlibrary:pins:snarl__inv_1    listed miss: A off the grid\nlibrary:pins:snarl__o21ai_1  listed miss: Y on met1\n"]
} -result {snarl__inv_1 snarl__o21ai_1}

test access-10.2 {a pin row without its reason fails} -body {
    access::listed [write pending.txt "library:pins:snarl__inv_1    A off the grid\n"]
} -returnCodes error -match glob -result {*cannot read the pin row "library:pins:snarl__inv_1    A off the grid"}

test access-10.3 {a pin row given twice fails} -body {
    access::listed [write pending.txt "library:pins:snarl__inv_1  listed miss: a\nlibrary:pins:snarl__inv_1  listed miss: b\n"]
} -returnCodes error -match glob -result {*lists library:pins:snarl__inv_1 twice}

test access-10.4 {a missing list of open items fails} -body {
    access::listed [file join $scratch none.txt]
} -returnCodes error -match glob -result {no list of open items at *none.txt}

set passRun [dict create verdict pass pins A reason "A reached on li1"]
set ruleRun [dict create verdict rule pins {} reason "A holds no 0.17 um square on the site grid"]
set failRun [dict create verdict fail pins {} reason "no access point for A (DRT-0073)"]
set nopinRun [dict create verdict nopin pins {} reason "no signal pin"]
set mustGo "snarl__inv_1 meets the pin rule, so its row library:pins:snarl__inv_1 in signoff/pending must go"

test access-10.5 {a run of a listed cell that breaks the pin rule is a listed miss} -body {
    access::tally {{snarl__inv_1 N} {snarl__inv_1 FS} {snarl__maj3i_1 N}} \
        [list $ruleRun $passRun $passRun] snarl__inv_1
} -result {{pass 2 fail 0 listed 1 nopin 0} {}}

test access-10.6 {a pin-rule run of a cell that is not listed fails, in either order} -body {
    list [access::tally {{snarl__o21ai_1 N} {snarl__o21ai_1 FS}} [list $ruleRun $passRun] snarl__inv_1] \
        [access::tally {{snarl__o21ai_1 N} {snarl__o21ai_1 FS}} [list $passRun $ruleRun] snarl__inv_1]
} -result [lrepeat 2 {{pass 1 fail 1 listed 0 nopin 0} {{1 of 2 runs failed}}}]

test access-10.7 {a listed cell that fails to route fails, listed or not} -body {
    access::tally {{snarl__inv_1 N} {snarl__inv_1 FS}} [list $ruleRun $failRun] snarl__inv_1
} -result {{pass 0 fail 1 listed 1 nopin 0} {{1 of 2 runs failed}}}

test access-10.8 {a listed cell that meets the pin rule in every run must lose its row} -body {
    list [access::tally {{snarl__inv_1 N} {snarl__inv_1 FS}} [list $passRun $passRun] snarl__inv_1] \
        [access::tally {{snarl__inv_1 N}} [list $failRun] snarl__inv_1]
} -result [list [list {pass 2 fail 0 listed 0 nopin 0} [list $mustGo]] \
    [list {pass 0 fail 1 listed 0 nopin 0} [list {1 of 1 runs failed} {no run passed} $mustGo]]]

test access-10.9 {runs with no pass fail} -body {
    access::tally {} {} {}
} -result {{pass 0 fail 0 listed 0 nopin 0} {{no run passed}}}

test access-10.10 {cells with no signal pin alone pass} -body {
    access::tally {{snarl__tap_1 N}} [list $nopinRun] {}
} -result {{pass 0 fail 0 listed 0 nopin 1} {}}

test access-10.11 {the report line of a pin-rule run says fail} -body {
    access::line snarl__inv_1 N $ruleRun
} -result "snarl__inv_1     N   fail  A holds no 0.17 um square on the site grid"

cleanupTests
