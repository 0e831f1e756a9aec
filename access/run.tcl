# Pin access test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells snarl.tcl]
source [file join $root gen snarlgen.tcl]
source [file join $root access judge.tcl]

proc usage {} {
    puts stderr "usage: tclsh access/run.tcl ?--jobs N? ?--orientations LIST? ?--build DIR? ?CELL ...?"
    exit 2
}

# Read the options
set jobs 2
set orientations {N FS FN S}
set build [expr {[info exists env(SNARL_BUILD)] ? $env(SNARL_BUILD) : [file join $root build]}]
set cells {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -glob -- $word {
        --jobs - --orientations - --build {
            if {$index == [llength $argv] - 1} { usage }
            set [string range $word 2 end] [lindex $argv [incr index]]
        }
        -* { usage }
        default { lappend cells $word }
    }
}
proc refuse {message} {
    puts "access: $message"
    exit 1
}

# Check the options
if {![string is integer -strict $jobs] || $jobs < 1} {
    refuse "--jobs takes a whole number of 1 or more, not \"$jobs\""
}
if {![string is list $orientations]} {
    refuse "--orientations takes a list, not \"$orientations\""
}
if {![llength $orientations]} {
    refuse "no orientation to run"
}
set seen {}
foreach orientation $orientations {
    if {$orientation ni {N FS FN S}} {
        refuse "unknown orientation $orientation"
    }
    if {$orientation in $seen} {
        refuse "orientation $orientation is given twice"
    }
    lappend seen $orientation
}
if {![llength $cells]} {
    set cells [snarl::names status drawn row 1]
}
set seen {}
foreach cell $cells {
    if {[catch {snarl::get $cell status} status]} {
        refuse $status
    }
    if {$status ne "drawn"} {
        refuse "$cell is $status, not drawn"
    }
    if {$cell in $seen} {
        refuse "$cell is given twice"
    }
    lappend seen $cell
}
set build [file normalize $build]
set folder [file join $build access]
if {[catch {snarl::gen::check_folder $folder} message]} {
    refuse $message
}

# Read the cells whose pins are a listed miss
if {[catch {access::listed [file join $root signoff pending]} listed]} {
    refuse $listed
}

# Check the tool before any run
set openroad [auto_execok openroad]
if {$openroad eq ""} {
    puts "access: openroad is not installed"
    exit 1
}

# Clear the runs of the cells asked for and the report
set reportPath [file join $folder report.txt]
set runs {}
foreach cell $cells {
    foreach orientation $orientations {
        lappend runs [list $cell $orientation [file join $folder $cell-$orientation]]
    }
}
if {![llength $runs]} {
    refuse "no cell to run"
}
if {[catch {
    file mkdir $folder
    file delete -force $reportPath
    foreach entry $runs {
        set run [lindex $entry 2]
        file delete -force $run
        file mkdir $run
    }
} message]} {
    refuse "cannot write to $folder: $message"
}

# Take the next run
proc launch {} {
    global next running
    set index $next
    incr next
    incr running
    start $index
}

# Start one openroad run in its own folder
proc start {index} {
    global runs openroad root build logs channels
    lassign [lindex $runs $index] cell orientation run
    set ::env(SNARL_CELL) $cell
    set ::env(SNARL_ORIENTATION) $orientation
    set ::env(SNARL_ROOT) $root
    set ::env(SNARL_BUILD) $build
    set logs($index) [open [file join $run access.log] w]
    set here [pwd]
    cd $run
    set command [list {*}$openroad -no_init -no_splash -exit [file join $root access cell.tcl] 2>@1]
    if {[catch {open |$command r} channel]} {
        cd $here
        close $logs($index)
        finish $index {} "cannot start openroad: $channel"
        return
    }
    cd $here
    set channels($index) $channel
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $index $channel]
}

# Copy the output of a run to its log, and take its exit status once the pipe closes
proc collect {index channel} {
    global logs channels
    puts -nonewline $logs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $logs($index)
    unset channels($index)
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default { set status $message }
        }
    }
    finish $index $status {}
}

# Judge a finished run, print what is ready in order and start the next run.
# A judge that fails stops the whole run, since its verdicts can't be trusted.
proc finish {index status problem} {
    global runs results printed next running
    lassign [lindex $runs $index] cell orientation run
    incr running -1
    if {$problem ne ""} {
        set result [access::failed $problem]
    } elseif {[catch {access::judge [file join $run access.log] [file join $run drc.rpt] $status} result]} {
        stop "the judge failed on $cell $orientation: $result"
        return
    }
    dict set results $index $result
    while {[dict exists $results $printed]} {
        lassign [lindex $runs $printed] cell orientation
        puts [access::line $cell $orientation [dict get $results $printed]]
        flush stdout
        incr printed
    }
    if {$next < [llength $runs]} {
        launch
    }
    set ::event finished
}

# Keep the first failure of the driver and wake the wait
proc stop {message} {
    if {$::failure eq ""} {
        set ::failure $message
    }
    set ::event stopped
}
interp bgerror {} [list apply {{message options} { stop "the driver failed: $message" }}]

# Run every cell and orientation, at most jobs at a time
set started [clock milliseconds]
set results [dict create]
set printed 0
set next 0
set running 0
set failure ""
puts "access: [llength $runs] runs of openroad, $jobs at a time"
while {$next < [llength $runs] && $running < $jobs && $failure eq ""} {
    if {[catch launch message]} {
        stop "the driver failed: $message"
    }
}

# Wait once for each run at most, because every finish or failure wakes the wait
set waits 0
while {$running > 0 && $failure eq ""} {
    if {[incr waits] > [llength $runs]} {
        stop "waited more times than there are runs"
        break
    }
    vwait event
}
if {$failure eq "" && [dict size $results] != [llength $runs]} {
    stop "[dict size $results] of [llength $runs] runs were judged"
}

# Stop the runs still going and write no report after a failure
if {$failure ne ""} {
    foreach index [array names channels] {
        catch {exec kill {*}[pid $channels($index)]}
        catch {close $channels($index)}
    }
    puts "access: $failure"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Write the report and the count
set ordered {}
for {set index 0} {$index < [llength $runs]} {incr index} {
    lappend ordered [dict get $results $index]
}
lassign [access::tally $runs $ordered $listed] counts faults
set out [open $reportPath.tmp w]
puts $out "# Pin access report, written by tclsh access/run.tcl"
foreach run $runs result $ordered {
    lassign $run cell orientation
    puts $out [access::line $cell $orientation $result]
}
set summary "[dict get $counts pass] passed, [dict get $counts fail] failed"
append summary ", [dict get $counts listed] listed misses"
set closing "access: $summary, [dict get $counts nopin] with no signal pin"
puts $out $closing
close $out
file rename -force $reportPath.tmp $reportPath
puts $closing
foreach fault $faults {
    puts "access: $fault"
}
puts [format "access: %.1f s wall time, report in %s" $seconds $reportPath]
exit [expr {[llength $faults] ? 1 : 0}]
