# Block flow: netlist, floorplan, flow checks and testbench verdicts

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root block testbench.tcl]
source [file join $root block config.tcl]
source [file join $root block demo.tcl]
source [file join $root block gds.tcl]

set scratch [file join $root build test block]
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

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Faults that the flow's connection check finds in one netlist
proc connection_faults {name} {
    set script [file join $::scratch connected.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $::root @CASE@ [case $name]] {
        read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
        read_lef @ROOT@/lef/snarl_site.lef
        read_lef @ROOT@/build/lef/snarl__inv_1.lef
        read_lef @ROOT@/build/lef/snarl__a21oi_1.lef
        read_verilog @CASE@
        link_design top
        source @ROOT@/block/connected.tcl
        foreach fault [block_connection_faults [ord::get_db_block]] {
            puts "fault: $fault"
        }
        if {[catch {block_check_connections [ord::get_db_block]} message]} {
            puts "check: $message"
        } else {
            puts "check: passed"
        }
    }]
    close $channel
    set output [exec openroad -no_init -exit $script 2>@1]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(fault|check): } $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Outcome of the flow's netlist read of one netlist and design
proc netlist_read {path design} {
    set script [file join $::scratch netlist.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $::root @PATH@ $path @DESIGN@ $design] {
        read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
        read_lef @ROOT@/lef/snarl_site.lef
        read_lef @ROOT@/build/lef/snarl__inv_1.lef
        read_lef @ROOT@/build/lef/snarl__a21oi_1.lef
        source @ROOT@/block/connected.tcl
        if {[catch {block_read_netlist {@PATH@} @DESIGN@} message]} {
            foreach line [split $message \n] {
                puts "check: $line"
            }
        } else {
            puts "check: read [llength [[ord::get_db_block] getInsts]] instances"
        }
    }]
    close $channel
    set output [exec openroad -no_init -exit $script 2>@1]
    return [lsearch -all -inline -regexp [split $output \n] {^check: }]
}

# Copy of the typical Liberty without the groups of the cells named
proc liberty_without {name cells} {
    set text [read_file [file join $::root build lib snarl__tt_025C_1v80.lib]]
    foreach cell $cells {
        set start [string first "cell (\"$cell\")" $text]
        if {$start < 0} {
            error "the Liberty has no cell $cell"
        }
        set depth 0
        for {set index [string first "\{" $text $start]} {$index < [string length $text]} {incr index} {
            switch -- [string index $text $index] {
                "\{" { incr depth }
                "\}" { if {[incr depth -1] == 0} break }
            }
        }
        set text [string replace $text $start $index]
    }
    set path [file join $::scratch $name.lib]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Faults that the flow's Liberty check finds in one netlist with one Liberty
proc liberty_faults {name liberty} {
    set script [file join $::scratch liberty.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $::root @CASE@ [case $name] @LIBERTY@ $liberty] {
        read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
        read_lef @ROOT@/lef/snarl_site.lef
        read_lef @ROOT@/build/lef/snarl__inv_1.lef
        read_lef @ROOT@/build/lef/snarl__a21oi_1.lef
        read_liberty {@LIBERTY@}
        source @ROOT@/block/connected.tcl
        block_read_netlist {@CASE@} top
        foreach fault [block_liberty_faults [ord::get_db_block]] {
            puts "fault: $fault"
        }
        if {[catch {block_check_liberty [ord::get_db_block]} message]} {
            puts "check: $message"
        } else {
            puts "check: passed"
        }
    }]
    close $channel
    set output [exec openroad -no_init -exit $script 2>@1]
    return [lsearch -all -inline -regexp [split $output \n] {^(fault|check): }]
}

# A build folder of its own for one flow run, with copies of the cell views
proc flow_build {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach view {lef lib gds} {
        file copy [file join $::root build $view] [file join $folder $view]
    }
    return $folder
}

# Exit status and output of the flow on a build folder, with options and
# variables set
proc flow_run {build {options {}} {variables {}}} {
    set status [catch {
        exec env SNARL_BUILD=$build {*}$variables \
            [info nameofexecutable] [file join $::root block flow.tcl] {*}$options 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output]
}

# Exit status and last line of a flow run with OPTIONS, and whether it began
# a step or made a folder
proc flow_refusal {options} {
    set build [file join $::scratch refused]
    file delete -force $build
    file mkdir $build
    lassign [flow_run $build $options] status output
    list $status [lindex [split [string trim $output] \n] end] \
        [regexp -line {^block: floorplan$} $output] [glob -nocomplain -directory $build *]
}

# A GDS record and a library of structures, each given with the structures
# it references
proc gds_record {type datatype {body ""}} {
    if {[string length $body] % 2} {
        append body \0
    }
    return [binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc gds_library {structures} {
    set data [gds_record 0 2 [binary format S 600]]
    append data [gds_record 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_record 2 6 test]
    append data [gds_record 3 5 [string repeat \0 16]]
    foreach {name references} $structures {
        append data [gds_record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append data [gds_record 6 6 $name]
        foreach reference $references {
            append data [gds_record 10 0]
            append data [gds_record 18 6 $reference]
            append data [gds_record 16 3 [binary format I2 {0 0}]]
            append data [gds_record 17 0]
        }
        append data [gds_record 7 0]
    }
    append data [gds_record 4 0]
    return $data
}

proc write_binary {name data} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# A Magic log kept as a case, without its header
proc stream_log {name} {
    return [join [lsearch -all -inline -not -glob [split [read_file [case $name]] \n] #*] \n]
}

# Faults of a log as lines, each with the cell it names
proc stream_log_faults {text} {
    set result {}
    foreach fault [gds::log_faults $text [exec [info nameofexecutable] [file join $::root cells snarl.tcl] drawn]] {
        lappend result [list [dict get $fault cell] [dict get $fault line]]
    }
    return $result
}

# Connection check
test connected-clean {a netlist with every input driven passes} -body {
    connection_faults block_clean.v
} -result {{check: passed}}

test connected-open {an input left open is named} -body {
    connection_faults block_open_pin.v
} -result {{fault: instance second pin B1 is not connected} {check: block: 1 connection faults in top}}

test connected-missing {an input not named in the instance is open} -body {
    connection_faults block_missing_pin.v
} -result {{fault: instance second pin B1 is not connected} {check: block: 1 connection faults in top}}

test connected-undriven {an input on a wire with no driver is named with its net} -body {
    connection_faults block_undriven.v
} -result {{fault: instance second pin B1 is on net floating, which has no driver} {check: block: 1 connection faults in top}}

test connected-constant {an input tied to a constant instead of a tie cell fails} -body {
    lindex [connection_faults block_constant.v] 0
} -match glob -result {fault: instance second pin B1 is on net * a rail or a constant}

test connected-two-drivers {a net with two drivers fails} -body {
    string match "fault: net n has 2 drivers: *" [lindex [connection_faults block_two_drivers.v] 0]
} -result 1

test connected-two-faults {every fault is listed, not only the first} -body {
    connection_faults block_two_faults.v
} -result {{fault: instance second pin A2 is on net floating, which has no driver} {fault: instance third pin A is not connected} {check: block: 2 connection faults in top}}

test connected-unreadable {a netlist that does not parse fails the run} -body {
    set path [file join $::scratch garbled.v]
    set channel [open $path w]
    puts $channel "module top (a; endmodule"
    close $channel
    set script [file join $::scratch garbled.tcl]
    set channel [open $script w]
    puts $channel "read_verilog $path\nlink_design top\nputs linked"
    close $channel
    list [catch {exec openroad -no_init -exit $script 2>@1} output] [string match *linked* $output]
} -result {1 0}

test connected-undriven-output {an output port that nothing drives is named} -body {
    connection_faults block_undriven_output.v
} -result {{fault: output port z is on net z, which has no driver} {check: block: 1 connection faults in top}}

test connected-dangling-output {an output port left off its gate, which drives a dangling wire, is named} -body {
    connection_faults block_dangling_output.v
} -result {{fault: output port y is on net y, which has no driver} {check: block: 1 connection faults in top}}

test connected-unloaded-input {an input port that reaches no gate is named} -body {
    connection_faults block_unloaded_input.v
} -result {{fault: input port d is on net d, which has no load} {check: block: 1 connection faults in top}}

# Netlist read
test netlist-clean {a netlist with distinct instance names is read and linked} -body {
    netlist_read [case block_clean.v] top
} -result {{check: read 2 instances}}

test netlist-duplicate {an instance name given twice is refused and named} -body {
    netlist_read [case block_duplicate.v] top
} -result [list "check: block: netlist [case block_duplicate.v] names instance bit0_sum twice"]

test netlist-module {a netlist without the design's module names the file and the design} -body {
    netlist_read [case block_clean.v] snarl_demo
} -result [list "check: block: netlist [case block_clean.v] holds no module named snarl_demo (modules found: top)"]

test netlist-commented-module {a module named only in a comment is no module} -body {
    set path [file join $::scratch commented.v]
    set channel [open $path w]
    puts $channel "// module snarl_demo (a);\n[read_file [case block_clean.v]]"
    close $channel
    netlist_read $path snarl_demo
} -result [list "check: block: netlist [file join $::scratch commented.v] holds no module named snarl_demo (modules found: top)"]

test netlist-missing {a missing netlist is named} -body {
    netlist_read [file join $::scratch none.v] top
} -result [list "check: block: no netlist at [file join $::scratch none.v]"]

# Liberty check
test liberty-clean {every master with a Liberty cell passes} -body {
    liberty_faults block_clean.v [file join $::root build lib snarl__tt_025C_1v80.lib]
} -result {{check: passed}}

test liberty-no-a21oi {a master that the Liberty lacks is named} -body {
    liberty_faults block_clean.v [liberty_without no_a21oi snarl__a21oi_1]
} -result {{fault: master snarl__a21oi_1 of 1 instances has no Liberty cell} {check: block: 1 masters in top have no Liberty cell}}

test liberty-no-inv {the other master that the Liberty lacks is named} -body {
    liberty_faults block_clean.v [liberty_without no_inv snarl__inv_1]
} -result {{fault: master snarl__inv_1 of 1 instances has no Liberty cell} {check: block: 1 masters in top have no Liberty cell}}

test liberty-no-two {every master that the Liberty lacks is named} -body {
    liberty_faults block_two_drivers.v [liberty_without no_two {snarl__inv_1 snarl__a21oi_1}]
} -result {{fault: master snarl__a21oi_1 of 1 instances has no Liberty cell} {fault: master snarl__inv_1 of 2 instances has no Liberty cell} {check: block: 2 masters in top have no Liberty cell}}

# GDS streams
test gds-cells {every drawn cell's GDS is whole and holds its cell} -body {
    set checked 0
    foreach cell [exec [info nameofexecutable] [file join $::root cells snarl.tcl] drawn] {
        gds::check_cell $cell [file join $::root build gds $cell.gds]
        incr checked
    }
    expr {$checked > 0}
} -result 1

test gds-cut {a GDS two bytes short fails} -body {
    set data [read_binary [file join $::root build gds snarl__inv_1.gds]]
    set path [write_binary cut.gds [string range $data 0 end-2]]
    gds::check_cell snarl__inv_1 $path
} -returnCodes error -result "[file join $::scratch cut.gds] is cut short at byte [expr {[file size [file join $::root build gds snarl__inv_1.gds]] - 4}]"

test gds-half {a GDS cut to half its size fails} -body {
    set data [read_binary [file join $::root build gds snarl__inv_1.gds]]
    set path [write_binary half.gds [string range $data 0 [expr {[string length $data] / 2 - 1}]]]
    gds::check_cell snarl__inv_1 $path
} -returnCodes error -match glob -result "[file join $::scratch half.gds] is cut short*"

test gds-padded {zero padding after ENDLIB is allowed} -body {
    set data [read_binary [file join $::root build gds snarl__inv_1.gds]]
    gds::check_cell snarl__inv_1 [write_binary padded.gds $data\0\0]
} -result {}

test gds-trailing {data after ENDLIB fails} -body {
    set data [read_binary [file join $::root build gds snarl__inv_1.gds]]
    gds::check_cell snarl__inv_1 [write_binary trailing.gds $data\0\1]
} -returnCodes error -result "[file join $::scratch trailing.gds] holds data after its ENDLIB record"

test gds-other-cell {a GDS that holds another cell fails} -body {
    gds::check_cell snarl__a21oi_1 [file join $::root build gds snarl__inv_1.gds]
} -returnCodes error -result "[file join $::root build gds snarl__inv_1.gds] holds no structure snarl__a21oi_1"

test gds-short-record {a record shorter than its header fails} -body {
    set path [write_binary short.gds [gds_record 0 2 [binary format S 600]][binary format Scc 2 4 0]]
    gds::contents $path
} -returnCodes error -result "[file join $::scratch short.gds] has a record of length 2 at byte 6"

test gds-empty {an empty file fails} -body {
    gds::contents [write_binary empty.gds ""]
} -returnCodes error -result "[file join $::scratch empty.gds] is cut short: no ENDLIB record"

test gds-missing {a missing GDS fails} -body {
    gds::contents [file join $::scratch none.gds]
} -returnCodes error -result "no GDS at [file join $::scratch none.gds]"

test gds-nested {a structure begun inside another fails} -body {
    set data [gds_library {top {}}]
    set begin [gds_record 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    set index [string first [gds_record 7 0] $data]
    gds::contents [write_binary nested.gds [string replace $data $index [expr {$index + 3}] $begin]]
} -returnCodes error -match glob -result "[file join $::scratch nested.gds] begins a structure inside another at byte *"

# Streamed block against its DEF
set blockDef "COMPONENTS 2 ;\n    - first snarl__inv_1 + PLACED ( 0 0 ) N ;\n    - second snarl__a21oi_1 + PLACED ( 460 0 ) N ;\nEND COMPONENTS\n"

test block-gds-clean {a block GDS that holds the design and every master passes} -body {
    set path [write_binary block.gds [gds_library {snarl__inv_1 {} snarl__a21oi_1 {} top {snarl__inv_1 snarl__a21oi_1}}]]
    gds::check_block top $path $blockDef
} -result {}

test block-gds-no-master {a master of the DEF missing from the GDS is named} -body {
    set path [write_binary block.gds [gds_library {snarl__a21oi_1 {} top {snarl__a21oi_1}}]]
    gds::check_block top $path $blockDef
} -result [list "[file join $::scratch block.gds] holds no structure snarl__inv_1, which the DEF places"]

test block-gds-no-other-master {the other master missing from the GDS is named} -body {
    set path [write_binary block.gds [gds_library {snarl__inv_1 {} top {snarl__inv_1}}]]
    gds::check_block top $path $blockDef
} -result [list "[file join $::scratch block.gds] holds no structure snarl__a21oi_1, which the DEF places"]

test block-gds-no-design {a GDS without the design is named} -body {
    set path [write_binary block.gds [gds_library {snarl__inv_1 {} snarl__a21oi_1 {}}]]
    gds::check_block top $path $blockDef
} -result [list "[file join $::scratch block.gds] holds no structure top"]

test block-gds-dangling {a reference to a structure the GDS lacks is named} -body {
    set path [write_binary block.gds [gds_library {snarl__inv_1 {} snarl__a21oi_1 {} top {snarl__inv_1 snarl__a21oi_1 snarl__o21ai_1}}]]
    gds::check_block top $path $blockDef
} -result [list "[file join $::scratch block.gds] references structure snarl__o21ai_1, which it does not hold"]

test block-def-count {a DEF that lists fewer components than it declares fails} -body {
    gds::def_masters [string map {"COMPONENTS 2" "COMPONENTS 3"} $blockDef]
} -returnCodes error -result {the DEF declares 3 components and lists 2}

test block-def-none {a DEF without components fails} -body {
    gds::def_masters "DESIGN top ;\nEND DESIGN\n"
} -returnCodes error -result {the DEF has no COMPONENTS section}

# Magic's stream log
test stream-log-clean {the log of a clean stream has no fault} -body {
    stream_log_faults [stream_log stream_clean.txt]
} -result {}

test stream-log-truncated {a cell GDS cut short is named from Magic's read and write errors} -body {
    stream_log_faults [stream_log stream_truncated.txt]
} -result {{snarl__inv_1 {Error while reading cell "snarl__inv_1" (byte position 1331): Unexpected EOF.}} {snarl__inv_1 {Calma output error:  Structure end definition not found at GDS file position 1331}} {snarl__inv_1 {Calma output error:  Can't write cell from vendor GDS.  Using magic's internal definition}}}

test stream-log-missing {a missing cell GDS is named from the failed open, the DEF errors and the missing read} -body {
    set faults [stream_log_faults [stream_log stream_missing.txt]]
    list [llength $faults] [lsort -unique [lmap fault $faults {lindex $fault 0}]] [lindex $faults 0 1] [lindex $faults end 1]
} -result {25 {{} snarl__inv_1} {Cannot open build/gds/snarl__inv_1.gds.gds, build/gds/snarl__inv_1.gds.strm or build/gds/snarl__inv_1.gds to read GDS-II stream input.} {no read of snarl__inv_1 in the log}}

test stream-log-cut {a log that stops before its closing line fails} -body {
    set text [stream_log stream_clean.txt]
    stream_log_faults [string range $text 0 [string first "stream: wrote" $text]-1]
} -result {{{} {no closing line, Magic stopped early}}}

test stream-log-def-warning {a DEF warning fails} -body {
    set text [string map {"DEF read: Processed" "DEF read, Line 40 (Warning): Unknown keyword.\nDEF read: Processed"} [stream_log stream_clean.txt]]
    stream_log_faults $text
} -result {{{} {DEF read, Line 40 (Warning): Unknown keyword.}}}

test stream-log-warning {a Magic warning other than the undo notice fails and names its cell} -body {
    set text [string map {"Reading \"snarl__inv_1\"." "Reading \"snarl__inv_1\".\nWarning: cell snarl__inv_1 already existed before reading GDS!"} [stream_log stream_clean.txt]]
    stream_log_faults $text
} -result {{snarl__inv_1 {Warning: cell snarl__inv_1 already existed before reading GDS!}}}

test stream-log-empty {an empty log fails on every cell and the missing lines} -body {
    llength [stream_log_faults ""]
} -result [expr {[llength [exec [info nameofexecutable] [file join $::root cells snarl.tcl] drawn]] + 2}]

test stream-faults-truncated {the stream step names the GDS of a cell that Magic could not read} -body {
    set folder [file join $::scratch stream]
    file mkdir $folder
    write_binary stream/top.gds [gds_library {snarl__inv_1 {} snarl__a21oi_1 {} top {snarl__inv_1 snarl__a21oi_1}}]
    set channel [open [file join $folder top.def] w]
    puts -nonewline $channel $blockDef
    close $channel
    gds::stream_faults [stream_log stream_truncated.txt] [exec [info nameofexecutable] [file join $::root cells snarl.tcl] drawn] build $folder top
} -result [list \
    {Magic: Error while reading cell "snarl__inv_1" (byte position 1331): Unexpected EOF.} \
    {Magic: Calma output error:  Structure end definition not found at GDS file position 1331} \
    {Magic: Calma output error:  Can't write cell from vendor GDS.  Using magic's internal definition} \
    "Magic could not read the GDS of snarl__inv_1, [file join build gds snarl__inv_1.gds]"]

# Flow refusals, each before the routed block is touched
test flow-truncated-gds {a cell GDS cut to half its size stops the flow before any step} -body {
    set build [flow_build truncated]
    set path [file join $build gds snarl__inv_1.gds]
    set data [read_binary $path]
    write_binary truncated/gds/snarl__inv_1.gds [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    lassign [flow_run $build] status output
    list $status [regexp -line "^block: GDS of snarl__inv_1: $path is cut short at byte \\d+$" $output] [regexp -line {^block: floorplan$} $output]
} -result {1 1 0}

test flow-missing-gds {a missing cell GDS stops the flow before any step} -body {
    set build [flow_build missing]
    set path [file join $build gds snarl__inv_1.gds]
    file delete $path
    lassign [flow_run $build] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 1 "block: GDS of snarl__inv_1: no GDS at [file join $::scratch missing gds snarl__inv_1.gds]"]

test flow-missing-lef {a missing cell LEF stops the flow before any step} -body {
    set build [flow_build missing_lef]
    file delete [file join $build lef snarl__o21ai_1.lef]
    lassign [flow_run $build] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 1 "block: no LEF of snarl__o21ai_1 at [file join $::scratch missing_lef lef snarl__o21ai_1.lef]"]

test flow-missing-liberty {a missing Liberty stops the flow before any step} -body {
    set build [flow_build missing_liberty]
    file delete [file join $build lib snarl__tt_025C_1v80.lib]
    lassign [flow_run $build] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 1 "block: no Liberty at [file join $::scratch missing_liberty lib snarl__tt_025C_1v80.lib]"]

test flow-liberty {a Liberty without maj3i_1 stops the flow in the floorplan step, naming the master} -body {
    set build [flow_build liberty]
    file copy -force [liberty_without no_maj3i snarl__maj3i_1] [file join $build lib snarl__tt_025C_1v80.lib]
    lassign [flow_run $build] status output
    list $status [regexp -line {^block: master snarl__maj3i_1 of 16 instances has no Liberty cell$} $output] \
        [regexp -line {^block: step floorplan failed } $output]
} -result {1 1 1}

test flow-keeps-block {a failed run leaves the last good block in place} -body {
    set build [flow_build kept]
    file mkdir [file join $build block snarl_demo]
    set channel [open [file join $build block snarl_demo snarl_demo.def] w]
    puts $channel "last good block"
    close $channel
    file copy -force [liberty_without no_maj3i_kept snarl__maj3i_1] [file join $build lib snarl__tt_025C_1v80.lib]
    lassign [flow_run $build] status output
    list $status [read_file [file join $build block snarl_demo snarl_demo.def]] \
        [file exists [file join $build block snarl_demo.new floorplan.log]]
} -result [list 1 "last good block\n" 1]

test flow-other-design {a failed run of another design leaves snarl_demo's block alone and keeps its logs apart} -body {
    set build [flow_build other]
    file mkdir [file join $build block snarl_demo]
    set channel [open [file join $build block snarl_demo snarl_demo.def] w]
    puts $channel "last good block"
    close $channel
    file copy -force [liberty_without no_maj3i_other snarl__maj3i_1] [file join $build lib snarl__tt_025C_1v80.lib]
    lassign [flow_run $build [list --design adder4 --netlist [case adder4.v]]] status output
    list $status [regexp -line {^block: master snarl__maj3i_1 of 4 instances has no Liberty cell$} $output] \
        [lsort [glob -tails -directory [file join $build block] *]] \
        [read_file [file join $build block snarl_demo snarl_demo.def]] \
        [file exists [file join $build block adder4.new floorplan.log]]
} -result [list 1 1 {adder4.new snarl_demo} "last good block\n" 1]

test flow-flow-home {a FLOW_HOME without the extraction rules stops the flow before any step, naming FLOW_HOME} -body {
    set build [flow_build flowhome]
    set flowHome [file join $::scratch nokit]
    lassign [flow_run $build {} [list FLOW_HOME=$flowHome]] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result [list 1 "block: FLOW_HOME is $::scratch/nokit, which holds no platforms/sky130hd/rcx_patterns.rules for the extraction"]

# Flow options, each refused before any step and any folder
test options-design-digit {a design name that begins with a digit is refused} -body {
    flow_refusal {--design 4bit}
} -result {1 {block: design name "4bit" is no Verilog name of letters, digits and _} 0 {}}

test options-design-dash {a design name with a dash, which would be a folder but no module, is refused} -body {
    flow_refusal {--design adder-4}
} -result {1 {block: design name "adder-4" is no Verilog name of letters, digits and _} 0 {}}

test options-design-empty {an empty design name is refused} -body {
    flow_refusal {--design {}}
} -result {1 {block: option --design is empty} 0 {}}

test options-netlist-missing {a missing netlist is named} -body {
    flow_refusal [list --design adder4 --netlist [file join $::scratch none.v]]
} -result [list 1 "block: no netlist at [file join $::scratch none.v]" 0 {}]

test options-netlist-other {a netlist without the design's module names the file and the modules it holds} -body {
    flow_refusal [list --design adder4 --netlist [case block_clean.v]]
} -result [list 1 "block: netlist [case block_clean.v] holds no module named adder4 (modules found: top)" 0 {}]

test options-netlist-default {a design given without its netlist is refused on snarl_demo's netlist} -body {
    flow_refusal {--design adder4}
} -result [list 1 "block: netlist [file join $::root block snarl_demo.v] holds no module named adder4 (modules found: snarl_demo)" 0 {}]

test options-netlist-none {a path that holds no module at all is refused} -body {
    flow_refusal [list --design adder4 --netlist [file join $::root block generic.sdc]]
} -result [list 1 "block: netlist [file join $::root block generic.sdc] holds no module named adder4 (modules found: none)" 0 {}]

test options-sdc-missing {missing constraints are named} -body {
    flow_refusal [list --sdc [file join $::scratch none.sdc]]
} -result [list 1 "block: no constraints at [file join $::scratch none.sdc]" 0 {}]

test options-utilisation {a utilisation of 1, of 0, with a comma or as an exponent is refused} -body {
    lmap value {1 1.0 0 0.0 0,65 6.5e-1 {0.65 0.7}} {
        lindex [flow_refusal [list --utilisation $value]] 1
    }
} -result [list \
    {block: utilisation "1" is no number above 0 and below 1} \
    {block: utilisation "1.0" is no number above 0 and below 1} \
    {block: utilisation "0" is no number above 0 and below 1} \
    {block: utilisation "0.0" is no number above 0 and below 1} \
    {block: utilisation "0,65" is no number above 0 and below 1} \
    {block: utilisation "6.5e-1" is no number above 0 and below 1} \
    {block: utilisation "0.65 0.7" is no number above 0 and below 1}]

test options-aspect {an aspect of 0, negative, hexadecimal, infinite or empty is refused} -body {
    lmap value {0 -0.3 0x1 Inf {}} {
        lindex [flow_refusal [list --aspect $value]] 1
    }
} -result [list \
    {block: aspect "0" is no number above 0} \
    {block: aspect "-0.3" is no number above 0} \
    {block: aspect "0x1" is no number above 0} \
    {block: aspect "Inf" is no number above 0} \
    {block: option --aspect is empty}]

test options-unknown {an unknown option and an option without a value are refused} -body {
    list [lindex [flow_refusal {--rows 5}] 1] [lindex [flow_refusal {--design}] 1]
} -result {{block: unknown option "--rows" (options: --design, --netlist, --sdc, --utilisation, --aspect)} {block: option --design has no value}}

test options-defaults {the options default to snarl_demo, its netlist and the generic constraints} -body {
    set options [block_options {}]
    list [dict get $options design] [dict get $options netlist] [dict get $options constraints] \
        [dict get $options utilisation] [dict get $options aspect]
} -result [list snarl_demo [file join $::root block snarl_demo.v] [file join $::root block generic.sdc] 0.65 0.3]

test options-make {the Makefile reads its defaults from the flow} -body {
    exec [info nameofexecutable] [file join $::root block config.tcl] design netlist constraints utilisation aspect
} -result {snarl_demo block/snarl_demo.v block/generic.sdc 0.65 0.3}

test options-make-passes {make hands every variable to the flow as given, an empty one too} -body {
    set output [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -n -C $::root --no-print-directory block \
        DESIGN=4bit NETLIST=none.v SDC= UTILISATION=0,65 ASPECT=x 2>@1]
    regsub -all {\s*\\\n\s*} $output " " output
    lsearch -all -inline -regexp [split $output \n] {block/flow.tcl}
} -result {{tclsh block/flow.tcl --design '4bit' --netlist 'none.v' --sdc '' --utilisation '0,65' --aspect 'x'}}

# Core sizing
test core-demo {snarl_demo's cells give its five rows of 87 sites} -body {
    block_core 306.544 0.65 0.3
} -result {5 87}

test core-site-exact {cells that fill whole sites at the utilisation take no extra site} -body {
    block_core 82.11 0.5 0.3
} -result {3 50}

test core-site-past {cells just past a whole site take one more} -body {
    block_core 82.12 0.5 0.3
} -result {3 51}

test core-row-below-half {a height just below two and a half rows gives two rows} -body {
    block_core 82.11 0.5 0.2155
} -result {2 75}

test core-row-past-half {a height just past two and a half rows gives three rows} -body {
    block_core 82.11 0.5 0.2157
} -result {3 50}

test core-one-row {a core less than half a row high takes one row, and a taller one its own count} -body {
    list [block_core 1.0 0.5 0.3] [block_core 82.11 0.5 0.3]
} -result {{1 14} {3 50}}

test core-narrow {a core narrower than one strap pair takes the pair's 14 sites, and a wider one its own} -body {
    list [block_core [expr {13 * 0.46 * 2.38 * 0.5}] 0.5 0.3] [block_core [expr {15 * 0.46 * 2.38 * 0.5}] 0.5 0.3]
} -result {{1 14} {1 15}}

test core-aspect {a taller aspect gives more rows of fewer sites over the same cells} -body {
    list [block_core 306.544 0.65 0.3] [block_core 306.544 0.65 1.0]
} -result {{5 87} {9 48}}

# Met4 straps
test straps-demo {snarl_demo's core holds one pair at the kit's pitch, centred} -body {
    block_straps 40.02
} -result {1 27.6 13.11}

test straps-narrower {a core one site narrower than the kit's pitch takes its own width as pitch} -body {
    block_straps 27.14
} -result {1 27.14 6.785}

test straps-kit {a core exactly one kit pitch wide takes the kit's pitch} -body {
    block_straps 27.6
} -result {1 27.6 6.9}

test straps-wider {a core one site wider than the kit's pitch keeps the kit's pitch} -body {
    block_straps 28.06
} -result {1 27.6 7.13}

test straps-two {two whole pitches give two pairs, and a site less one} -body {
    list [block_straps 55.2] [block_straps 54.74]
} -result {{2 27.6 6.9} {1 27.6 20.47}}

test straps-issue {the 28.52 um core on which the kit's offset failed holds one pair} -body {
    block_straps 28.52
} -result {1 27.6 7.36}

test straps-narrowest {the narrowest core takes one pair, and a site less is refused} -body {
    list [block_straps 6.44] [catch {block_straps 5.98} message] $message
} -result {{1 6.44 1.61} 1 {block: a core of 5.98 um is narrower than the 14 sites that a VPWR and VGND strap pair needs}}

test straps-inside {every strap of every core from 14 to 400 sites lies inside the core, with pdngen's room} -body {
    set faults {}
    for {set sites 14} {$sites <= 400} {incr sites} {
        set width [expr {$sites * 0.46}]
        lassign [block_straps $width] pairs pitch offset
        set left [expr {$offset - $strapWidth / 2}]
        set right [expr {$offset + ($pairs - 1) * $pitch + $pitch / 2 + $strapWidth / 2}]
        if {$left < 0 || $right > $width + 1e-9 || $offset + $strapWidth + $pitch / 2 > $width + 1e-9
                || ($width >= 27.6 && $pitch != 27.6) || $pairs != max(1, int(floor($width / 27.6 + 1e-9)))
                || abs($offset * 200 - round($offset * 200)) > 1e-6} {
            lappend faults "$sites sites: $pairs $pitch $offset"
        }
    }
    set faults
} -result {}

# Straps that pdngen lays on a core of SITES sites with PITCH and OFFSET,
# each as net and x span in um from the core's left edge
proc pdn_straps {sites pitch offset pairs} {
    set script [file join $::scratch pdn.tcl]
    set channel [open $script w]
    set width [expr {$sites * 0.46}]
    puts $channel [string map [list @ROOT@ $::root @CASE@ [case block_clean.v] \
            @DIE@ [list 0 0 [expr {$width + 11.04}] 16.66] @CORE@ [list 5.52 4.76 [expr {$width + 5.52}] 11.9] \
            @PITCH@ $pitch @OFFSET@ $offset @PAIRS@ $pairs] {
        read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
        read_lef @ROOT@/lef/snarl_site.lef
        read_lef @ROOT@/build/lef/snarl__inv_1.lef
        read_lef @ROOT@/build/lef/snarl__a21oi_1.lef
        read_verilog @CASE@
        link_design top
        initialize_floorplan -site snarl_site -die_area {@DIE@} -core_area {@CORE@}
        add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^(VPWR|VPB)$} -power
        add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^(VGND|VNB)$} -ground
        global_connect
        set_voltage_domain -name CORE -power VPWR -ground VGND
        define_pdn_grid -name grid -voltage_domains CORE -pins met4
        add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
        if {[catch {
            add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch @PITCH@ -offset @OFFSET@ \
                -number_of_straps @PAIRS@ -extend_to_core_ring
            add_pdn_connect -grid grid -layers {met1 met4}
            pdngen
        } message]} {
            puts "pdn: $message"
        }
        set block [ord::get_db_block]
        foreach net [$block getNets] {
            foreach swire [$net getSWires] {
                foreach box [$swire getWires] {
                    if {![$box isVia] && [[$box getTechLayer] getName] eq "met4"} {
                        puts [format "strap: %s %.3f %.3f" [$net getName] \
                            [expr {[$box xMin] / 1000.0 - 5.52}] [expr {[$box xMax] / 1000.0 - 5.52}]]
                    }
                }
            }
        }
    }]
    close $channel
    set output [exec openroad -no_init -exit $script 2>@1]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^strap: (.*)$} $line -> strap]} {
            lappend lines $strap
        } elseif {[regexp {^pdn: .*(PDN-\d+)} $line -> code]} {
            lappend lines $code
        }
    }
    return [lsort $lines]
}

test pdn-issue {pdngen lays one pair inside the 28.52 um core, where the kit's offset fails} -body {
    list [pdn_straps 62 {*}[lrange [block_straps 28.52] 1 2] 1] [pdn_straps 62 27.6 13.8 1]
} -result {{{VGND 6.560 8.160} {VPWR 20.360 21.960}} PDN-0185}

test pdn-narrowest {pdngen lays one pair inside the narrowest core} -body {
    pdn_straps 14 {*}[lrange [block_straps 6.44] 1 2] 1
} -result {{VGND 0.810 2.410} {VPWR 4.030 5.630}}

test pdn-two {pdngen lays two pairs inside a core two kit pitches wide} -body {
    pdn_straps 120 {*}[lrange [block_straps 55.2] 1 2] 2
} -result {{VGND 33.700 35.300} {VGND 6.100 7.700} {VPWR 19.900 21.500} {VPWR 47.500 49.100}}

# Netlist generator
test demo-committed {the committed netlist is the generator's output} -body {
    set path [file join $::scratch snarl_demo.v]
    exec tclsh [file join $::root block demo.tcl] $path
    expr {[read_file $path] eq [read_file [file join $::root block snarl_demo.v]]}
} -result 1

test demo-open-pin {the generator refuses an instance with a pin left out} -body {
    demo::gate snarl__a21oi_1 lonely A1 a A2 b Y y
} -returnCodes error -result {demo: instance lonely of snarl__a21oi_1 needs a net for each of A1 A2 B1 Y}

test demo-unknown-pin {the generator refuses a pin the cell does not have} -body {
    demo::gate snarl__inv_1 stray A a Z y
} -returnCodes error -result {demo: instance stray has no pin Z on snarl__inv_1}

test demo-doubled-pin {the generator refuses a pin given twice} -body {
    demo::gate snarl__inv_1 twice A a A b
} -returnCodes error -result {demo: instance twice of snarl__inv_1 leaves pin Y open}

test demo-doubled-instance {the generator refuses an instance name given twice} -setup {
    set saved $demo::instances
} -body {
    demo::gate snarl__inv_1 bit0_sum A a Y b
    demo::gate snarl__inv_1 bit0_sum A b Y c
} -cleanup {
    set demo::instances $saved
} -returnCodes error -result {demo: instance bit0_sum is added twice}

test demo-planned-cell {the generator refuses a cell that is not drawn} -body {
    demo::gate snarl__inv_2 strong A a Y y
} -returnCodes error -result {demo: instance strong of snarl__inv_2, which is planned and not drawn}

test demo-no-signal-pin {the generator refuses a tap or filler, which has no signal pin} -body {
    list [catch {demo::gate snarl__tap_1 tap} one] $one [catch {demo::gate snarl__fill_1 fill} two] $two
} -result {1 {demo: instance tap of snarl__tap_1, which has no signal pin} 1 {demo: instance fill of snarl__fill_1, which has no signal pin}}

test demo-net-name {the generator refuses a net or instance name that Verilog cannot take} -body {
    list [catch {demo::gate snarl__inv_1 spaced A {carry 1} Y y} one] $one \
        [catch {demo::gate snarl__inv_1 {two words} A a Y y} two] $two
} -result {1 {demo: instance spaced ties A to "carry 1", which is not a Verilog net name} 1 {demo: instance name "two words" is not a Verilog name}}

# Build a module of one port and one inverter, and return the result of writing it
proc demo_bus {width net} {
    set saved [list $demo::ports $demo::instances]
    set demo::ports {}
    set demo::instances {}
    try {
        demo::port input R $width
        demo::gate snarl__inv_1 probe A $net Y probe_y
        return [list 0 [regexp -line {^    wire probe_y;$} [demo::verilog probe]]]
    } on error message {
        return [list 1 $message]
    } finally {
        lassign $saved demo::ports demo::instances
    }
}

test demo-bus-whole {the generator refuses a whole bus tied to one pin} -body {
    demo_bus 8 R
} -result {1 {demo: instance probe ties A to the whole bus R}}

test demo-bus-range {the generator takes the last bit of a bus and refuses the next} -body {
    list [demo_bus 8 {R[7]}] [demo_bus 8 {R[8]}]
} -result {{0 1} {1 {demo: instance probe ties A to R[8], past the 8 bits of R}}}

test demo-bus-scalar {the generator refuses a bit select of a single-bit port or of a wire} -body {
    list [demo_bus 1 {R[0]}] [demo_bus 8 {probe_y[0]}]
} -result {{1 {demo: instance probe ties A to R[0], but R is no bus port}} {1 {demo: instance probe ties A to probe_y[0], but probe_y is no bus port}}}

# Run the generator on OUTPUT and return its exit code and output
proc demo_run {output} {
    set code [catch {exec [info nameofexecutable] [file join $::root block demo.tcl] $output 2>@1} text]
    regsub {\nchild process exited abnormally$} $text {} text
    return [list $code $text]
}

test demo-folder {the generator refuses to write onto a folder and leaves it as it was} -body {
    set folder [file join $::scratch out]
    file mkdir $folder
    list {*}[demo_run $folder] [glob -nocomplain -directory $folder *]
} -result [list 1 "demo: cannot write [file join $scratch out]: it is a folder" {}]

test demo-trailing-slash {the generator refuses a path that ends in /} -body {
    set path [file join $::scratch new]/
    list {*}[demo_run $path] [file exists $path]
} -result [list 1 "demo: cannot write [file join $scratch new]/: a path that ends in / names a folder" 0]

test demo-under-file {the generator refuses a path under a file} -body {
    set file [file join $::scratch plain]
    close [open $file w]
    demo_run [file join $file snarl_demo.v]
} -result [list 1 "demo: cannot write [file join $scratch plain snarl_demo.v]: [file join $scratch plain] is not a folder"]

test demo-unwritable {a path that cannot be opened gives one line and exit 1} -body {
    set path [file join $::scratch [string repeat x 300].v]
    lassign [demo_run $path] code text
    list $code [llength [split $text \n]] [string match "demo: cannot write $path: *" $text] [file exists $path]
} -result {1 1 1 0}

# Testbench verdicts
test testbench-clean {every vector checked with no mismatch passes} -body {
    testbench::judge [read_file [case testbench_clean.txt]]
} -result 131328

test testbench-one-mismatch {one mismatch fails} -body {
    testbench::judge [read_file [case testbench_one_mismatch.txt]]
} -returnCodes error -result {testbench: 1 mismatches in 131328 vectors}

test testbench-short {one vector short of the count fails} -body {
    testbench::judge [read_file [case testbench_short.txt]]
} -returnCodes error -result {testbench: checked 131327 vectors, expected 131328}

test testbench-long {one vector over the count fails} -body {
    testbench::judge [read_file [case testbench_long.txt]]
} -returnCodes error -result {testbench: checked 131329 vectors, expected 131328}

test testbench-truncated {a run that stops before its summary fails} -body {
    testbench::judge [read_file [case testbench_truncated.txt]]
} -returnCodes error -result {testbench: no summary line, the run stopped early}

test testbench-garbled {a garbled summary is no summary} -body {
    testbench::judge [read_file [case testbench_garbled.txt]]
} -returnCodes error -result {testbench: no summary line, the run stopped early}

test testbench-twice {two summaries fail} -body {
    testbench::judge [read_file [case testbench_twice.txt]]
} -returnCodes error -result {testbench: two summary lines}

test testbench-empty {no output fails} -body {
    testbench::judge ""
} -returnCodes error -result {testbench: no summary line, the run stopped early}

test testbench-missing-netlist {a missing netlist fails before compiling} -body {
    testbench::run $::root [testbench::options $::root [list [file join $::scratch none.v]]] $::scratch
} -returnCodes error -result "testbench: no netlist [file join $::scratch none.v]"

test testbench-wrong-count {a count one under or over the expected one fails} -body {
    set text [read_file [case testbench_clean.txt]]
    list [catch {testbench::judge $text 131327} one] $one [catch {testbench::judge $text 131329} two] $two
} -result {1 {testbench: checked 131328 vectors, expected 131327} 1 {testbench: checked 131328 vectors, expected 131329}}

# Testbench options
test testbench-defaults {the options default to snarl_demo's netlist, bench, model and count} -body {
    testbench::options $::root {}
} -result [list netlist [file join $::root block snarl_demo.v] bench [file join $::root block snarl_demo_tb.v] \
    model [file join $::root block snarl_demo_ref.v] top snarl_demo count 131328]

test testbench-netlist-alone {a netlist given alone replaces only the netlist} -body {
    set options [testbench::options $::root [list [case adder4.v]]]
    list [dict get $options netlist] [dict get $options bench]
} -result [list [case adder4.v] [file join $::root block snarl_demo_tb.v]]

test testbench-count-garbled {a count that is no whole number above 0 is refused} -body {
    lmap count {0 -5 5x2 512.0 {}} {
        catch {testbench::options $::root [list --count $count]} message
        set message
    }
} -result {{testbench: count "0" is no whole number above 0} {testbench: count "-5" is no whole number above 0} {testbench: count "5x2" is no whole number above 0} {testbench: count "512.0" is no whole number above 0} {testbench: count "" is no whole number above 0}}

test testbench-top-garbled {a top that is no Verilog name is refused} -body {
    testbench::options $::root {--top adder-4}
} -returnCodes error -result {testbench: top "adder-4" is no Verilog name}

test testbench-unknown {an unknown option and an option without a value are refused} -body {
    list [catch {testbench::options $::root {--vectors 512}} one] $one [catch {testbench::options $::root {--top adder4 --count}} two] $two
} -result {1 {testbench: unknown option "--vectors" (options: --netlist, --bench, --model, --top, --count)} 1 {testbench: option --count has no value}}

# Options of the adder case, with any given ones in place of its own
proc adder_options {args} {
    set options [dict create --netlist [case adder4.v] --bench [case adder4_tb.v] --model [case adder4_ref.v] \
        --top adder4 --count 512]
    return [testbench::options $::root [dict merge $options $args]]
}

test testbench-missing-bench {a missing bench fails before compiling} -body {
    testbench::run $::root [adder_options --bench [file join $::scratch none_tb.v]] $::scratch
} -returnCodes error -result "testbench: no bench [file join $::scratch none_tb.v]"

test testbench-missing-model {a missing model fails before compiling} -body {
    testbench::run $::root [adder_options --model [file join $::scratch none_ref.v]] $::scratch
} -returnCodes error -result "testbench: no model [file join $::scratch none_ref.v]"

test testbench-adder {the adder case passes its bench with exactly 512 vectors} -body {
    testbench::run $::root [adder_options] $::scratch
} -output {*testbench: checked 512 vectors, 0 mismatches*} -match glob -result 512

test testbench-adder-count {the adder case fails when one vector fewer or more is expected} -body {
    list [catch {testbench::run $::root [adder_options --count 511] $::scratch} one] $one \
        [catch {testbench::run $::root [adder_options --count 513] $::scratch} two] $two
} -output * -match glob -result {1 {testbench: checked 512 vectors, expected 511} 1 {testbench: checked 512 vectors, expected 513}}

test testbench-adder-fault {a copy of the adder with the bit 2 carry taken from A[1] fails with mismatches} -body {
    # Deliberate test fault on a copy: bit2_carry reads A[1] in place of A[2]
    set text [read_file [case adder4.v]]
    set faulty [string map {{bit2_carry (.A(A[2])} {bit2_carry (.A(A[1])}} $text]
    if {$faulty eq $text} {
        error "the fault did not apply"
    }
    set path [file join $::scratch adder4_fault.v]
    set channel [open $path w]
    puts -nonewline $channel $faulty
    close $channel
    testbench::run $::root [adder_options --netlist $path] $::scratch
} -output * -match glob -returnCodes error -result {testbench: * mismatches in 512 vectors}

test testbench-no-bench-module {a bench without the TOP_tb module fails in the compiler} -body {
    testbench::run $::root [adder_options --bench [case block_clean.v]] $::scratch
} -returnCodes error -match glob -result {testbench: iverilog failed: *adder4_tb*}

cleanupTests
