# Mutant runner
#
# Each patch under tests/mutants is one deliberate single-token bug in the
# project's code. Its header names the suite that must kill it in a line such as
# "Killed by: char.test -match char-9.*". A mutant is killed when that suite,
# run on a patched copy of the project, reports a failure or stops without a
# summary. A survivor fails the run unless signoff/pending lists it as
# mutant:NAME, and a listed mutant that is killed fails it too, so the row
# goes once a test kills it.

proc usage {} {
    puts stderr "usage: tclsh tests/mutants.tcl ?--root DIR? ?--runs DIR? ?PATCH...?"
    exit 2
}

proc fail {message} {
    puts stderr "mutants: $message"
    exit 1
}

# Copy the project at ROOT to FOLDER, leaving out its build and history. The
# views that the suites read are copied too, times kept, so that no suite of
# a copy writes into the project's own build.
proc copy_project {root folder} {
    file delete -force $folder
    file mkdir $folder
    foreach entry [glob -nocomplain -tails -directory $root *] {
        if {$entry in {build .git}} { continue }
        file copy [file join $root $entry] [file join $folder $entry]
    }
    foreach view {extracted gds schematic lef lib verilog} {
        set source [file join $root build $view]
        if {[file isdirectory $source]} {
            file mkdir [file join $folder build]
            file copy $source [file join $folder build $view]
        }
    }
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Header of a patch: its name and the suite with arguments that must kill it
proc read_patch {path} {
    set text [read_text $path]
    set name [file rootname [file tail $path]]
    if {![regexp -nocase {^deliberate test bug} [string trimleft $text]]} {
        error "$name: the patch does not start by saying that it is a deliberate test bug"
    }
    set killers [regexp -all -inline -line {^Killed by:\s*(\S.*)$} $text]
    if {[llength $killers] != 2} {
        error "$name: the patch must name one suite in a \"Killed by:\" line"
    }
    set command [string trim [lindex $killers 1]]
    if {![regexp {^[A-Za-z0-9_]+\.test$} [lindex $command 0]]} {
        error "$name: \"[lindex $command 0]\" is not a suite of tests"
    }
    if {![regexp -line {^--- a/\S+} $text]} {
        error "$name: the patch holds no change"
    }
    return [list $name $command]
}

# Run the suite of COMMAND with its arguments in FOLDER, logging to LOG, and
# return pass, fail or crash with the suite's counts. A suite run with
# -match or -skip skips the tests it leaves out, so only there are skipped
# tests no failure.
proc run_suite {folder command log} {
    global env
    set suite [file join $folder tests [lindex $command 0]]
    if {![file readable $suite]} {
        return [list crash "no suite [lindex $command 0]"]
    }
    set scratch [file join [file dirname $log] tmp]
    file mkdir $scratch
    set saved [array get env TMPDIR]
    set env(TMPDIR) $scratch
    set status [catch {
        exec [info nameofexecutable] $suite {*}[lrange $command 1 end] >& $log
    } message]
    unset env(TMPDIR)
    array set env $saved
    set output [read_text $log]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip failed]} {
        return [list crash "stopped without a summary"]
    }
    set filtered [expr {"-match" in $command || "-skip" in $command}]
    if {$failed || ($skip && !$filtered)} {
        return [list fail "$failed failed, $skip skipped of $total"]
    }
    if {$status} {
        return [list crash "exited with an error after its summary"]
    }
    if {!$pass} {
        return [list crash "ran no test"]
    }
    return [list pass "$pass passed"]
}

# Mutants listed as survivors in PATH
proc listed_mutants {path} {
    set text [read_text $path]
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^mutant:(\S+)\s+listed miss: \S} $line -> name]} {
            lappend names $name
        } elseif {[regexp {^mutant:} $line]} {
            error "$path: cannot read the mutant row \"$line\""
        }
    }
    return $names
}

# Read arguments
set root [file dirname [file dirname [file normalize [info script]]]]
set runs {}
set patches {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -glob -- $word {
        --root - --runs {
            if {$index == [llength $argv] - 1} { usage }
            set [string range $word 2 end] [file normalize [lindex $argv [incr index]]]
        }
        -* { usage }
        default { lappend patches [file normalize $word] }
    }
}
if {$runs eq {}} {
    set runs [file join $root build mutants]
}
if {![llength $patches]} {
    set patches [lsort [glob -nocomplain -directory [file join $root tests mutants] *.patch]]
    if {![llength $patches]} {
        fail "no patch under [file join $root tests mutants]"
    }
}
if {[catch {listed_mutants [file join $root signoff pending]} listed]} { fail $listed }
if {[catch {exec patch --version}]} { fail "patch is not installed" }

# Read every patch before running any
set mutants {}
foreach path $patches {
    if {[catch {read_patch $path} mutant]} { fail $mutant }
    lappend mutants [concat $mutant [list $path]]
}
set known [lmap mutant $mutants {lindex $mutant 0}]
foreach path [glob -nocomplain -directory [file join $root tests mutants] *.patch] {
    lappend known [file rootname [file tail $path]]
}
foreach name $listed {
    if {$name ni $known} {
        fail "signoff/pending lists mutant:$name, which has no patch"
    }
}

# Run each suite once on an unchanged copy, which must pass
set faults 0
set baseline [file join $runs baseline]
copy_project $root [file join $baseline project]
set commands [lsort -unique [lmap mutant $mutants {lindex $mutant 1}]]
foreach command $commands {
    set log [file join $baseline [join $command _].log]
    lassign [run_suite [file join $baseline project] $command $log] verdict detail
    puts "mutants: unchanged copy, $command: $verdict, $detail"
    if {$verdict ne "pass"} {
        puts "mutants: $command fails without a mutant, so it can kill none"
        incr faults
    }
}
if {$faults} {
    fail "$faults suites fail on the unchanged copy"
}

# Run every mutant on a copy of its own
set killed 0
set survived 0
foreach mutant $mutants {
    lassign $mutant name command path
    set folder [file join $runs $name]
    copy_project $root [file join $folder project]
    if {[catch {exec patch -p1 --fuzz=0 --batch -d [file join $folder project] -i $path} message]} {
        puts "mutants: $name does not apply: [lindex [split $message \n] end]"
        incr faults
        continue
    }
    lassign [run_suite [file join $folder project] $command [file join $folder suite.log]] verdict detail
    if {$verdict eq "pass"} {
        if {$name in $listed} {
            puts "mutants: $name survives $command, a listed miss in signoff/pending"
        } else {
            puts "mutants: $name survives $command ($detail)"
            incr faults
        }
        incr survived
    } else {
        if {$name in $listed} {
            puts "mutants: $name is killed by $command ($detail), so its row in signoff/pending must go"
            incr faults
        } else {
            puts "mutants: $name killed by $command ($detail)"
        }
        incr killed
    }
}

puts "mutants: [llength $mutants] mutants, $killed killed, $survived survived, $faults faults"
exit [expr {$faults ? 1 : 0}]
