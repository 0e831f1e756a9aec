# snarl_demo testbench run

namespace eval testbench {
    # Incrementer inputs, requests and adder inputs, each checked once
    variable expected [expr {131072 + 256 + 131072}]
}

# Judge the printed output of one run; return the count or raise an error
proc testbench::judge {text} {
    variable expected
    set summary {}
    foreach line [split $text \n] {
        if {[regexp {^testbench: checked (\d+) vectors, (\d+) mismatches$} $line -> checked mismatches]} {
            if {$summary ne ""} {
                error "testbench: two summary lines"
            }
            set summary [list $checked $mismatches]
        }
    }
    if {$summary eq ""} {
        error "testbench: no summary line, the run stopped early"
    }
    lassign $summary checked mismatches
    if {$mismatches != 0} {
        error "testbench: $mismatches mismatches in $checked vectors"
    }
    if {$checked != $expected} {
        error "testbench: checked $checked vectors, expected $expected"
    }
    return $checked
}

# Compile and run, from the project root
proc testbench::run {root netlist build} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "testbench: $tool is not installed"
        }
    }
    if {![file readable $netlist]} {
        error "testbench: no netlist $netlist"
    }
    set models [lsort [glob -nocomplain -directory [file join $root verilog] snarl__*.v]]
    if {![llength $models]} {
        error "testbench: no cell models in verilog/"
    }
    file mkdir $build
    set image [file join $build snarl_demo_tb.vvp]
    file delete -force $image
    exec iverilog -g2005 -o $image -s snarl_demo_tb {*}$models $netlist \
        [file join $root block snarl_demo_ref.v] [file join $root block snarl_demo_tb.v] 2>@1
    set output ""
    set channel [open |[list vvp -n $image 2>@1]]
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line\n
    }
    if {[catch {close $channel} message]} {
        error "testbench: vvp failed: $message"
    }
    return [judge $output]
}

# Run when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh block/testbench.tcl ?NETLIST.v?"
        exit 2
    }
    set netlist [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root block snarl_demo.v]}]
    set build [file join $root build testbench]
    if {[catch {testbench::run $root $netlist $build} message]} {
        puts $message
        puts "testbench: FAIL"
        exit 1
    }
    puts "testbench: PASS, $message vectors"
}
