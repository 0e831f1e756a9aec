# ngspice sessions

namespace eval snarl::char {
    # Read by ngspice from its run folder: the kit's compatibility mode and
    # one thread for device evaluation
    variable spiceInit {
        set ngbehavior=hsa
        set ng_nomodcheck
        set num_threads=1
    }
}

# Extracted netlist of CELL under ROOT, refused when missing or older
# than the layout or the schematic that it was extracted from
proc snarl::char::netlist {cell {projectRoot {}}} {
    variable root
    if {$projectRoot eq {}} {
        set projectRoot $root
    }
    set netlist [file join $projectRoot build extracted $cell.spice]
    set command "signoff extract signoff/snarl.toml $cell"
    if {![file exists $netlist]} {
        error "$cell: no extracted netlist build/extracted/$cell.spice; run $command"
    }
    foreach source [list [file join build gds $cell.gds] [file join build schematic $cell.spice]] {
        set path [file join $projectRoot $source]
        if {![file exists $path]} {
            error "$cell: no $source, so build/extracted/$cell.spice cannot be shown to be current"
        }
        if {[file mtime $path] > [file mtime $netlist]} {
            error "$cell: build/extracted/$cell.spice is stale, older than $source; run $command"
        }
    }
    return $netlist
}

# Run every session of SESSIONS, at most JOBS at a time. A session is a
# dict with folder, deck and rest, the second circuit, which is optional;
# each gets output, seconds, and status 0 or the error.
proc snarl::char::sessions {sessions jobs} {
    variable spiceInit
    variable Running
    global env
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "sessions: jobs must be a whole number above 0, not \"$jobs\""
    }
    set env(OMP_NUM_THREADS) 1

    # Write every run folder afresh
    set init "[join [lmap line [split [string trim $spiceInit] \n] {string trim $line}] \n]\n"
    foreach session $sessions {
        set folder [dict get $session folder]
        file delete -force $folder
        file mkdir $folder
        WriteFile [file join $folder .spiceinit] $init
        WriteFile [file join $folder deck.sp] [dict get $session deck]
        if {[dict exists $session rest]} {
            WriteFile [file join $folder [restFile]] [dict get $session rest]
        }
    }

    # Start sessions as others finish
    set Running [dict create]
    set results $sessions
    set next 0
    set total [llength $sessions]
    while {$next < $total || [dict size $Running]} {
        while {$next < $total && [dict size $Running] < $jobs} {
            Start $next [dict get [lindex $sessions $next] folder]
            incr next
        }
        vwait snarl::char::Finished
        lassign $snarl::char::Finished index output status seconds
        set record [lindex $results $index]
        dict set record output $output
        dict set record status $status
        dict set record seconds $seconds
        lset results $index $record
        WriteFile [file join [dict get $record folder] ngspice.log] $output
    }
    return $results
}

# Start one session. setpriv gives ngspice a parent-death signal, because a
# characteriser stopped by a signal would otherwise leave it running until it
# next writes to the closed pipe.
proc snarl::char::Start {index folder} {
    variable Running
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list setpriv --pdeathsig KILL ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set Running $channel [list $index {} [clock milliseconds]]
    fileevent $channel readable [list snarl::char::Collect $channel]
}

proc snarl::char::Collect {channel} {
    variable Running
    lassign [dict get $Running $channel] index output started
    append output [read $channel]
    if {![eof $channel]} {
        dict set Running $channel [list $index $output $started]
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error: [lindex [split [string trim $message] \n] end]"
    }
    dict unset Running $channel
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set snarl::char::Finished [list $index $output $status $seconds]
}

proc snarl::char::WriteFile {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Characterise CELLS at every corner and return the figures by corner
# and cell. Options: -jobs N, -root DIR, -corners LIST, -netlists DICT
# (cell to netlist, in place of the extracted ones), -runs DIR (for the
# run folders), -models PATH, -slews LIST, -loads LIST, -log COMMAND
# (called with each progress line).
proc snarl::char::characterise {cells args} {
    variable root
    variable slews
    variable loads
    set settings [dict merge [dict create -jobs [cores] -root $root -corners {} \
        -netlists {} -runs {} -models [models] -slews $slews -loads $loads -log puts] $args]
    set projectRoot [dict get $settings -root]
    set runs [dict get $settings -runs]
    if {$runs eq {}} {
        set runs [file join $projectRoot build run]
    }
    set corners [dict get $settings -corners]
    if {![llength $corners]} {
        set corners [corners [file join $projectRoot signoff snarl.limits.toml]]
    }
    set log [dict get $settings -log]
    set grid [list -slews [dict get $settings -slews] -loads [dict get $settings -loads]]

    # Plan every cell that has outputs, and find its netlist
    set plans [dict create]
    set netlists [dict create]
    foreach cell $cells {
        if {![llength [snarl::get $cell outputs]]} { continue }
        dict set plans $cell [plan $cell]
        if {[dict exists $settings -netlists $cell]} {
            dict set netlists $cell [file normalize [dict get $settings -netlists $cell]]
        } else {
            dict set netlists $cell [netlist $cell $projectRoot]
        }
    }

    # Write one session for each cell and corner
    set sessions {}
    dict for {cell plan} $plans {
        foreach corner $corners {
            set folder [file join $runs char-$cell-[dict get $corner name]]
            set circuit [list -netlist [dict get $netlists $cell] -models [dict get $settings -models] {*}$grid]
            set session [dict create cell $cell corner $corner folder $folder \
                deck [deck $plan $corner {*}$circuit]]
            if {[llength [restSteps $plan]]} {
                dict set session rest [restDeck $plan $corner {*}$circuit]
            }
            lappend sessions $session
        }
    }
    {*}$log "characterise: [llength $sessions] ngspice sessions for [dict size $plans] cells at [llength $corners] corners, [dict get $settings -jobs] at a time"
    set started [clock milliseconds]
    set results [sessions $sessions [dict get $settings -jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # Read every session, collecting every failure before stopping
    set figures [dict create]
    set failures {}
    foreach result $results {
        set cell [dict get $result cell]
        set corner [dict get $result corner]
        set where [file join [dict get $result folder] ngspice.log]
        if {[string first "$projectRoot/" $where] == 0} {
            set where [string range $where [string length "$projectRoot/"] end]
        }
        if {[dict get $result status] ne "0"} {
            set fault [firstFault [dict get $result output]]
            if {$fault ne {}} {
                set fault ", first at line [lindex $fault 0]: [lindex $fault 1]"
            }
            lappend failures "$cell at [dict get $corner name]: [dict get $result status] in $where$fault"
            continue
        }
        if {[catch {
            set values [parse [dict get $result output] [dict get $plans $cell] $corner -source $where {*}$grid]
            figures [dict get $plans $cell] $corner $values {*}$grid
        } model]} {
            lappend failures "$model"
            continue
        }
        dict set figures [dict get $corner name] $cell $model
        {*}$log [format "characterise: %s at %s in %.1f s, read from %s" \
            $cell [dict get $corner name] [dict get $result seconds] $where]
    }
    if {[llength $failures]} {
        error "characterisation failed:\n[join $failures \n]"
    }
    return [dict create corners $corners figures $figures sessions [llength $sessions] seconds $seconds]
}

# Number of cores, for the default number of sessions at a time
proc snarl::char::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}
