# Pin access test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells snarl.tcl]
source [file join $root block access_judge.tcl]

proc usage {} {
    puts stderr "usage: tclsh block/access_run.tcl ?--jobs N? ?--orientations LIST? ?--build DIR? ?CELL ...?"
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
if {![string is integer -strict $jobs] || $jobs < 1} { usage }
foreach orientation $orientations {
    if {$orientation ni {N FS FN S}} {
        puts "access: unknown orientation $orientation"
        exit 1
    }
}
if {![llength $cells]} {
    set cells [snarl::names status drawn row 1]
}
foreach cell $cells {
    if {[catch {snarl::get $cell status} message]} {
        puts "access: $message"
        exit 1
    }
}
set build [file normalize $build]

# Check the tool before any run
set openroad [auto_execok openroad]
if {$openroad eq ""} {
    puts "access: openroad is not installed"
    exit 1
}

# Clear the runs of the cells asked for and the report
set folder [file join $build access]
set reportPath [file join $folder report.txt]
file mkdir $folder
file delete -force $reportPath
set runs {}
foreach cell $cells {
    foreach orientation $orientations {
        set run [file join $folder $cell-$orientation]
        file delete -force $run
        file mkdir $run
        lappend runs [list $cell $orientation $run]
    }
}
if {![llength $runs]} {
    puts "access: no cell to run"
    exit 1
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
    global runs openroad root build logs
    lassign [lindex $runs $index] cell orientation run
    set ::env(SNARL_CELL) $cell
    set ::env(SNARL_ORIENTATION) $orientation
    set ::env(SNARL_ROOT) $root
    set ::env(SNARL_BUILD) $build
    set logs($index) [open [file join $run access.log] w]
    set here [pwd]
    cd $run
    set command [list {*}$openroad -no_init -no_splash -exit [file join $root block access.tcl] 2>@1]
    if {[catch {open |$command r} channel]} {
        cd $here
        close $logs($index)
        finish $index {} "cannot start openroad: $channel"
        return
    }
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $index $channel]
}

# Copy the output of a run to its log, and take its exit status once the pipe closes
proc collect {index channel} {
    global logs
    puts -nonewline $logs($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $logs($index)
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

# Judge a finished run, print what is ready in order and start the next run
proc finish {index status problem} {
    global runs results printed next running
    lassign [lindex $runs $index] cell orientation run
    if {$problem ne ""} {
        set result [access::failed $problem]
    } else {
        set result [access::judge [file join $run access.log] [file join $run drc.rpt] $status]
    }
    dict set results $index $result
    while {[dict exists $results $printed]} {
        lassign [lindex $runs $printed] cell orientation
        puts [access::line $cell $orientation [dict get $results $printed]]
        flush stdout
        incr printed
    }
    incr running -1
    if {$next < [llength $runs]} {
        launch
    }
    if {$running == 0} {
        set ::done 1
    }
}

# Run every cell and orientation, at most jobs at a time
set started [clock milliseconds]
set results [dict create]
set printed 0
set next 0
set running 0
puts "access: [llength $runs] runs of openroad, $jobs at a time"
while {$next < [llength $runs] && $running < $jobs} {
    launch
}
if {![info exists done]} {
    vwait done
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# Write the report and the count
set counts [dict create pass 0 fail 0 nopin 0]
set out [open $reportPath.tmp w]
puts $out "# Pin access report, written by tclsh block/access_run.tcl"
for {set index 0} {$index < [llength $runs]} {incr index} {
    lassign [lindex $runs $index] cell orientation
    set result [dict get $results $index]
    dict incr counts [dict get $result verdict]
    puts $out [access::line $cell $orientation $result]
}
set summary "[dict get $counts pass] passed, [dict get $counts fail] failed"
set nopin [dict get $counts nopin]
set closing "access: $summary, $nopin with no signal pin"
puts $out $closing
close $out
file rename -force $reportPath.tmp $reportPath
puts $closing
puts [format "access: %.1f s wall time, report in %s" $seconds $reportPath]
exit [expr {[dict get $counts fail] || [dict get $counts pass] + $nopin == 0 ? 1 : 0}]
