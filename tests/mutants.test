# Mutant runner tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set cases [file join $testsDirectory cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    snarl-mutants-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Copy the toy project with PENDING as its open items, run the runner on
# PATCHES and return its exit status and output
proc runner {pending args} {
    global cases scratch testsDirectory
    set root [file join $scratch toy]
    file delete -force $root [file join $scratch runs]
    file copy [file join $cases mutants toy] $root
    set channel [open [file join $root signoff pending] w]
    puts -nonewline $channel $pending
    close $channel
    set patches [lmap name $args {file join $cases mutants $name.patch}]
    set status [catch {
        exec [info nameofexecutable] [file join $testsDirectory mutants.tcl] \
            --root $root --runs [file join $scratch runs] {*}$patches 2>@1
    } output details]
    if {$status} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 255}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc last {result} {
    return [list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]]
}

test mutants-1.1 {a mutant that its suite sees is killed} -body {
    set result [runner {} toy_killed]
    list [lindex $result 0] [regexp {toy_killed killed by toy.test \(1 failed} [lindex $result 1]]
} -result {0 1}

test mutants-1.2 {a mutant that no test sees fails the run} -body {
    last [runner {} toy_survives]
} -result {1 {mutants: 1 mutants, 0 killed, 1 survived, 1 faults}}

test mutants-1.3 {a survivor listed in the open items is a listed miss} -body {
    last [runner "mutant:toy_survives  listed miss: larger is never tested\n" toy_survives]
} -result {0 {mutants: 1 mutants, 0 killed, 1 survived, 0 faults}}

test mutants-1.4 {a listed mutant that is killed fails the run until its row goes} -body {
    set result [runner "mutant:toy_killed  listed miss: add is never tested\n" toy_killed]
    list [lindex $result 0] [regexp {its row in signoff/pending must go} [lindex $result 1]]
} -result {1 1}

test mutants-1.5 {a killed and a surviving mutant in either order give the same counts} -body {
    list [last [runner {} toy_killed toy_survives]] [last [runner {} toy_survives toy_killed]]
} -result [lrepeat 2 {1 {mutants: 2 mutants, 1 killed, 1 survived, 1 faults}}]

test mutants-1.6 {a mutant that stops its suite before the summary is killed} -body {
    set result [runner {} toy_crash]
    list [lindex $result 0] [regexp {toy_crash killed by toy.test \(stopped without a summary\)} [lindex $result 1]]
} -result {0 1}

test mutants-1.7 {tests left out by -match are no failure, and the mutant is still killed} -body {
    set result [runner {} toy_matched]
    list [lindex $result 0] [regexp {toy_matched killed by toy.test -match toy-1 \(1 failed, 1 skipped of 2\)} [lindex $result 1]]
} -result {0 1}

test mutants-2.1 {a patch that does not apply fails} -body {
    set result [runner {} toy_stale]
    list [lindex $result 0] [regexp {toy_stale does not apply} [lindex $result 1]]
} -result {1 1}

test mutants-2.2 {a patch that does not say it is a deliberate bug fails before any run} -body {
    runner {} toy_killed toy_unmarked
} -result {1 {mutants: toy_unmarked: the patch does not start by saying that it is a deliberate test bug}}

test mutants-2.3 {a patch that names no suite fails} -body {
    runner {} toy_unnamed
} -result {1 {mutants: toy_unnamed: the patch must name one suite in a "Killed by:" line}}

test mutants-2.4 {a suite that the project does not have is no kill} -body {
    set result [runner {} toy_no_suite]
    list [lindex $result 0] [regexp {none.test: crash, no suite none.test} [lindex $result 1]]
} -result {1 1}

test mutants-2.5 {a suite that fails without a mutant can kill nothing} -body {
    last [runner {} toy_baseline_fails]
} -result {1 {mutants: 1 suites fail on the unchanged copy}}

test mutants-2.9 {a -match that runs no test on the unchanged copy can kill nothing} -body {
    set result [runner {} toy_match_none]
    list [lindex $result 0] [regexp {toy.test -match toy-9: crash, ran no test} [lindex $result 1]]
} -result {1 1}

test mutants-2.6 {a missing patch fails} -body {
    last [runner {} toy_missing]
} -result [list 1 "mutants: cannot read [file join $cases mutants toy_missing.patch]"]

test mutants-2.7 {a garbled mutant row in the open items fails} -body {
    lindex [runner "mutant:toy_survives larger is never tested\n" toy_survives] 0
} -result 1

test mutants-2.8 {a listed mutant with no patch fails} -body {
    runner "mutant:toy_gone  listed miss: no such patch\n" toy_killed
} -result {1 {mutants: signoff/pending lists mutant:toy_gone, which has no patch}}

file delete -force $scratch
cleanupTests
