# Demonstration block: netlist, connections and testbench verdicts

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root block testbench.tcl]
source [file join $root block demo.tcl]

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
    testbench::run $::root [file join $::scratch none.v] $::scratch
} -returnCodes error -result "testbench: no netlist [file join $::scratch none.v]"

cleanupTests
