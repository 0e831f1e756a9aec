# Block testbench run

namespace eval testbench {
    # snarl_demo: incrementer inputs, requests and adder inputs, each checked
    # once. Paths are from the project root, and the bench's module is TOP_tb.
    variable defaults [dict create \
        netlist block/snarl_demo.v \
        bench block/snarl_demo_tb.v \
        model block/snarl_demo_ref.v \
        top snarl_demo \
        count [expr {131072 + 256 + 131072}]]
}

# Judge the printed output of one run against the expected count; return the
# count or raise an error
proc testbench::judge {text {expected ""}} {
    variable defaults
    if {$expected eq ""} {
        set expected [dict get $defaults count]
    }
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

# Read the options, each defaulting to snarl_demo's, with paths from ROOT
# unless given; a single argument without -- names the netlist alone
proc testbench::options {root arguments} {
    variable defaults
    set options {}
    dict for {key value} $defaults {
        dict set options $key [expr {$key in {netlist bench model} ? [file join $root $value] : $value}]
    }
    if {[llength $arguments] == 1 && ![string match --* [lindex $arguments 0]]} {
        set arguments [list --netlist [lindex $arguments 0]]
    }
    if {[llength $arguments] % 2} {
        error "testbench: option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            error "testbench: unknown option \"$name\" (options: --netlist, --bench, --model, --top, --count)"
        }
        dict set options $key [expr {$key in {netlist bench model} ? [file normalize $value] : $value}]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $options top]]} {
        error "testbench: top \"[dict get $options top]\" is no Verilog name"
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $options count]]} {
        error "testbench: count \"[dict get $options count]\" is no whole number above 0"
    }
    return $options
}

# Compile and run with the cell models of ROOT, writing the image under BUILD
proc testbench::run {root options build} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "testbench: $tool is not installed"
        }
    }
    foreach key {netlist bench model} {
        if {![file readable [dict get $options $key]]} {
            error "testbench: no $key [dict get $options $key]"
        }
    }
    set models [lsort [glob -nocomplain -directory [file join $root verilog] snarl__*.v]]
    if {![llength $models]} {
        error "testbench: no cell models in verilog/"
    }
    set top [dict get $options top]
    file mkdir $build
    set image [file join $build ${top}_tb.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2005 -o $image -s ${top}_tb {*}$models \
            [dict get $options netlist] [dict get $options model] [dict get $options bench] 2>@1} message]} {
        regsub {\n?child process exited abnormally$} $message "" message
        error "testbench: iverilog failed: $message"
    }
    set output ""
    set channel [open |[list vvp -n $image 2>@1]]
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line\n
    }
    if {[catch {close $channel} message]} {
        error "testbench: vvp failed: $message"
    }
    return [judge $output [dict get $options count]]
}

# Run when called as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set build [file join $root build testbench]
    if {[catch {
        set options [testbench::options $root $argv]
        testbench::run $root $options $build
    } message]} {
        puts $message
        puts "testbench: FAIL"
        exit 1
    }
    puts "testbench: PASS, $message vectors"
}
