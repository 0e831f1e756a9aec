# Characterise command tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
set casesDirectory [file join $testsDirectory cases]

# Scratch folder for the project and the folder the command is run from
set scratch [file join $root build test command]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::casesDirectory $name]
}

# Keep going when a shared setup step fails, so that its tests fail one by one
proc prepare {variable script} {
    upvar 1 $variable value
    if {[catch {uplevel 1 $script} result]} {
        puts "command: preparing $variable failed: $result"
        set value {}
    } else {
        set value $result
    }
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc touch {path seconds} {
    set channel [open $path w]
    close $channel
    file mtime $path $seconds
}

# The command, run from another folder on a scratch project: a copy of the
# characteriser and the generator, with the cells of the cases, in which the
# switch inverter stands in for the extracted snarl__inv_1
set project [file join $scratch project]
set elsewhere [file join $scratch elsewhere]
proc make_project {} {
    global project root
    file delete -force $project $::elsewhere
    file mkdir $project $::elsewhere
    foreach folder {char gen} {
        file copy [file join $root $folder] [file join $project $folder]
    }
    foreach path {layout/template.tcl signoff/snarl.limits.toml verilog/logic/snarl__inv_1.v
            verilog/logic/snarl__tap_1.v} {
        file mkdir [file dirname [file join $project $path]]
        file copy [file join $root $path] [file join $project $path]
    }
    file mkdir [file join $project cells]
    set channel [open [file join $project cells snarl.tcl] w]
    puts $channel [read_file [file join $root cells snarl.tcl]]
    puts -nonewline $channel [read_file [case char_cells.tcl]]
    close $channel
    foreach folder {gds schematic extracted} {
        file mkdir [file join $project build $folder]
    }
    touch [file join $project build gds snarl__inv_1.gds] 1000
    touch [file join $project build schematic snarl__inv_1.spice] 1000
    file copy [case char_switch_inv.spice] [file join $project build extracted snarl__inv_1.spice]
}

# Run the project's command from the other folder, giving its exit status and output
proc run_command {args} {
    set here [pwd]
    cd $::elsewhere
    try {
        set status [catch {exec [info nameofexecutable] [file join $::project char characterise.tcl] \
            -j 2 {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Every file under FOLDER with its size, time and checksum
proc tree {folder} {
    set found {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        set entries [concat [glob -nocomplain -directory $current *] \
            [glob -nocomplain -types hidden -directory $current *]]
        foreach entry [lsort $entries] {
            if {[file tail $entry] in {. ..}} { continue }
            if {[file isdirectory $entry]} {
                lappend pending $entry
                lappend found [list $entry folder]
                continue
            }
            lappend found [list $entry {*}[file_state $entry]]
        }
    }
    return [lsort -index 0 $found]
}

proc file_state {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return [list [file size $path] [file mtime $path] [zlib crc32 $data]]
}

# Files of the project outside build/, and of the other folder
proc outside_build {} {
    set build [file join $::project build]
    return [concat [lmap entry [tree $::project] {
        if {[string first $build/ [lindex $entry 0]/] == 0} { continue }
        set entry
    }] [tree $::elsewhere]]
}

proc library_cells {corner} {
    set text [read_file [file join $::project build lib snarl__$corner.lib]]
    return [lmap {line cell} [regexp -all -inline -line {^    cell \("([^"]+)"\) \{$} $text] {set cell}]
}

proc fragment_of {corner cell} {
    return [read_file [file join $::project build lib cells $corner $cell.lib]]
}

prepare projectMade make_project

test command-1.1 {a cell run alone on a build with no other fragment stops before any simulation and names the command} -body {
    lassign [run_command snarl__inv_1] status output
    list $status $output [file exists [file join $project build lib]] [file exists [file join $project build run]] \
        [file exists [file join $project build verilog]]
} -result {1 {characterise: snarl__tap_1 has no fragment build/lib/cells/tt_025C_1v80/snarl__tap_1.lib; run tclsh char/characterise.tcl --drawn} 0 0 0}

test command-1.2 {a cell that is not drawn is refused by the command} -body {
    run_command snarl__inv_2
} -result {1 {characterise: snarl__inv_2 is planned, not drawn, so it has no layout to characterise}}

prepare before outside_build
prepare drawnRun {run_command --drawn}

test command-1.3 {run from another folder, the command writes only under the project's build} -body {
    list [lindex $drawnRun 0] [expr {[outside_build] eq $before}] [glob -nocomplain -directory $elsewhere *] \
        [lsort [glob -nocomplain -tails -directory [file join $project build] *]]
} -result {0 1 {} {extracted gds lib run schematic verilog}}

test command-1.4 {the libraries of a run of every drawn cell hold every drawn cell once} -body {
    list [library_cells tt_025C_1v80] [library_cells ss_100C_1v60] \
        [lsort [glob -nocomplain -tails -directory [file join $project build lib cells tt_025C_1v80] *]]
} -result {{snarl__inv_1 snarl__tap_1} {snarl__inv_1 snarl__tap_1} {snarl__inv_1.lib snarl__tap_1.lib}}

prepare inverterFragment {file_state [file join $project build lib cells tt_025C_1v80 snarl__inv_1.lib]}
prepare drawnLibrary {read_file [file join $project build lib snarl__tt_025C_1v80.lib]}
prepare tapRun {run_command snarl__tap_1 snarl__tap_1}

test command-1.5 {a cell run alone, and named twice, is written once and keeps every other cell} -body {
    set library [read_file [file join $project build lib snarl__tt_025C_1v80.lib]]
    list [lindex $tapRun 0] [regexp -all -line {^characterise: wrote build/lib/cells/tt_025C_1v80/snarl__tap_1\.lib$} [lindex $tapRun 1]] \
        [library_cells tt_025C_1v80] [library_cells ss_100C_1v60] \
        [expr {[file_state [file join $project build lib cells tt_025C_1v80 snarl__inv_1.lib]] eq $inverterFragment}] \
        [expr {[lrange [split $library \n] 1 end] eq [lrange [split $drawnLibrary \n] 1 end]}] \
        [lindex [split $library \n] 0]
} -result {0 1 {snarl__inv_1 snarl__tap_1} {snarl__inv_1 snarl__tap_1} 1 1 {/* Generated by tclsh char/characterise.tcl snarl__tap_1 snarl__tap_1, with the other cells from build/lib/cells/tt_025C_1v80 */}}

prepare tapFragment {file_state [file join $project build lib cells tt_025C_1v80 snarl__tap_1.lib]}
prepare inverterRun {run_command snarl__inv_1}

test command-1.6 {another cell run alone keeps the first} -body {
    list [lindex $inverterRun 0] [library_cells tt_025C_1v80] [library_cells ss_100C_1v60] \
        [expr {[file_state [file join $project build lib cells tt_025C_1v80 snarl__tap_1.lib]] eq $tapFragment}]
} -result {0 {snarl__inv_1 snarl__tap_1} {snarl__inv_1 snarl__tap_1} 1}

# Runs that must stop before the first simulation, after SCRIPT has made
# their fault, and leave the project as it was
proc unchanged_run {script args} {
    uplevel 1 $script
    set build [tree [file join $::project build]]
    set outside [outside_build]
    lassign [run_command {*}$args] status output
    return [list $status $output [expr {[tree [file join $::project build]] eq $build}] \
        [expr {[outside_build] eq $outside}]]
}

proc edit_file {path from to} {
    set text [read_file $path]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test command-1.7 {a changed extracted netlist makes its fragment stale} -body {
    set netlist [file join $project build extracted snarl__inv_1.spice]
    unchanged_run { edit_file $netlist 10Meg 11Meg } snarl__tap_1
} -cleanup {
    file copy -force [case char_switch_inv.spice] $netlist
} -match glob -result {1 {characterise: snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib was made from build/extracted/snarl__inv_1.spice of crc32 *, not the present build/extracted/snarl__inv_1.spice of crc32 *; run tclsh char/characterise.tcl --drawn} 1 1}

test command-1.8 {a fragment made on another grid stops the merge} -setup {
    set fragment [file join $project build lib cells ss_100C_1v60 snarl__inv_1.lib]
    set kept [read_file $fragment]
} -body {
    unchanged_run { edit_file $fragment "on slews 0.01 " "on slews 0.02 " } snarl__tap_1
} -cleanup {
    set channel [open $fragment w]
    puts -nonewline $channel $kept
    close $channel
} -result {1 {characterise: snarl__inv_1: build/lib/cells/ss_100C_1v60/snarl__inv_1.lib was made on slews 0.02 0.035 0.12 0.43 1.5 ns and loads 0.0005 0.0016 0.005 0.016 0.05 pF, not on this grid; run tclsh char/characterise.tcl --drawn} 1 1}

test command-1.9 {a renamed typical corner stops the run before any simulation} -setup {
    set limits [file join $project signoff snarl.limits.toml]
} -body {
    unchanged_run { edit_file $limits tt_025C_1v80 tt_027C_1v80 } snarl__inv_1
} -cleanup {
    file copy -force [file join $root signoff snarl.limits.toml] $limits
} -result {1 {characterise: no corner tt_025C_1v80 for the specify delays in signoff/snarl.limits.toml, only tt_027C_1v80 ss_100C_1v60} 1 1}

test command-1.10 {a missing logic model stops the run before any simulation} -setup {
    set model [file join $project verilog logic snarl__inv_1.v]
} -body {
    unchanged_run { file delete $model } snarl__inv_1
} -cleanup {
    file copy -force [file join $root verilog logic snarl__inv_1.v] $model
} -result {1 {characterise: snarl__inv_1: cannot read the logic model verilog/logic/snarl__inv_1.v} 1 1}

test command-1.11 {build/lib as a file stops the run with one line before any simulation} -setup {
    set lib [file join $project build lib]
    file rename $lib $lib.kept
    touch $lib 1000
} -body {
    unchanged_run {} --drawn
} -cleanup {
    file delete $lib
    file rename $lib.kept $lib
} -result {1 {characterise: cannot write build/lib/snarl__tt_025C_1v80.lib: build/lib is not a folder} 1 1}

test command-1.12 {build/verilog as a file stops the run with one line before any simulation} -setup {
    set verilog [file join $project build verilog]
    file rename $verilog $verilog.kept
    touch $verilog 1000
} -body {
    unchanged_run {} snarl__inv_1
} -cleanup {
    file delete $verilog
    file rename $verilog.kept $verilog
} -result {1 {characterise: cannot write build/verilog/snarl__inv_1.v: build/verilog is not a folder} 1 1}

test command-1.13 {two corners that name one Liberty file stop the run before any simulation} -setup {
    set limits [file join $project signoff snarl.limits.toml]
} -body {
    unchanged_run { file copy -force [case char_corners_shared.toml] $limits } --drawn
} -cleanup {
    file copy -force [file join $root signoff snarl.limits.toml] $limits
} -match glob -result {1 {characterise: *snarl.limits.toml: corners ss_100C_1v60 and tt_100C_1v80 both name the lib build/lib/snarl__ss_100C_1v60.lib} 1 1}

test command-1.14 {a misspelt status of a drawn cell stops the run before any simulation} -setup {
    set description [file join $project cells snarl.tcl]
    set kept [read_file $description]
    set cases [string map {"-sites 3 -status drawn" "-sites 3 -status drwan"} [read_file [case char_cells.tcl]]]
} -body {
    unchanged_run { write_text $description "[read_file [file join $root cells snarl.tcl]]\n$cases" } --drawn
} -cleanup {
    write_text $description $kept
} -result {1 {characterise: cells/snarl.tcl: cell snarl__inv_1: status "drwan" is not planned or drawn} 1 1}

# ngspice children of PARENT, read from /proc
proc spice_children {parent} {
    set found {}
    foreach path [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {read_file $path} text]} { continue }
        if {[regexp {^(\d+) \((.*)\) \S (\d+) } $text -> pid name ppid] && $ppid == $parent && $name eq "ngspice"} {
            lappend found $pid
        }
    }
    return $found
}

# Those of PIDS that still run, a zombie counting as ended
proc running {pids} {
    return [lmap pid $pids {
        if {[catch {read_file /proc/$pid/stat} text] || ![regexp {^\d+ \(.*\) (\S) } $text -> state]
                || $state eq "Z"} {
            continue
        }
        set pid
    }]
}

# Kill the command while both sessions load the kit's models, which takes
# several seconds in which ngspice writes nothing, so a session that outlives
# the command is still running at the last poll
test command-1.15 {killing the command by its pid ends its ngspice sessions} -setup {
    set sessions {}
} -body {
    set here [pwd]
    cd $elsewhere
    try {
        set parent [exec [info nameofexecutable] [file join $project char characterise.tcl] -j 2 snarl__inv_1 \
            >& [file join $scratch killed.txt] &]
    } finally {
        cd $here
    }
    for {set poll 0} {$poll < 200 && [llength $sessions] < 2} {incr poll} {
        after 50
        set sessions [spice_children $parent]
    }
    exec kill $parent
    set left $sessions
    for {set poll 0} {$poll < 20 && [llength $left]} {incr poll} {
        after 50
        set left [running $sessions]
    }
    list [llength $sessions] $left
} -cleanup {
    foreach pid [running $sessions] {
        catch {exec kill -KILL $pid}
    }
} -result {2 {}}

# Report the count, and fail the run when any test failed
set failures $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures ? 1 : 0}]
