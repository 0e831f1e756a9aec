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
} -result {pass {A Y reached}}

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
    verdict [write no_list.txt [string map {"access: signal pins A Y\n" ""} $clean]] $empty
} -result {fail {no list of signal pins in the log}}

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
    list [access::line snarl__inv_1 FS [access::judge [case access_clean.txt] $empty]] \
        [access::line snarl__tap_1 S [access::judge [case access_no_pin.txt] $empty]]
} -result [list "snarl__inv_1     FS  pass  A Y reached" "snarl__tap_1     S   no signal pin"]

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
    lassign [drive --build $scratch --orientations N snarl__inv_1] code output
    list $code [regexp {snarl__inv_1 +N +fail .*does not exist} $output] \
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
# snarl__inv_1 and writes an empty router report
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
    lassign [with_stand_in {drive --build $build --orientations N snarl__inv_1}] code output
    list $code [regexp {snarl__inv_1 +N +pass +A Y reached} $output] \
        [string match "*access: 1 passed, 0 failed, 0 with no signal pin*" $output] \
        [file exists [file join $build access report.txt]]
} -result {0 1 1 1}

test access-7.2 {a judge that fails stops the driver with its error and no report} -body {
    set copy [file join $scratch broken]
    file mkdir [file join $copy access] [file join $copy cells]
    file copy [file join $root gen] [file join $copy gen]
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

cleanupTests
