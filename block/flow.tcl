# Block flow

set root [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists env(SNARL_BUILD)] ? [file normalize $env(SNARL_BUILD)] : [file join $root build]}]
source [file join $root block config.tcl]
source [file join $root block gds.tcl]
source [file join $root block extraction.tcl]
source [file join $root block reports.tcl]

proc fail {message} {
    puts "block: $message"
    exit 1
}

# Read the design, its netlist and constraints and the core's figures
if {[catch {block_options $argv} options]} {
    puts $options
    exit 1
}
set design [dict get $options design]
set folder [file join $build block $design]
puts "block: $design from [dict get $options netlist] with [dict get $options constraints]"

# Check the tools and the kit before any step
foreach tool {openroad magic} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file readable $magicrc]} {
    fail "PDK_ROOT is $env(PDK_ROOT), which holds no sky130A"
}
set rules [file join $env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
if {![file readable $rules]} {
    fail "FLOW_HOME is $env(FLOW_HOME), which holds no platforms/sky130hd/rcx_patterns.rules for the extraction"
}

# Check the views of every drawn cell
set cells [exec tclsh [file join $root cells snarl.tcl] drawn]
foreach cell $cells {
    set lef [file join $build lef $cell.lef]
    if {![file readable $lef]} {
        fail "no LEF of $cell at $lef"
    }
    if {[catch {gds::check_cell $cell [file join $build gds $cell.gds]} message]} {
        fail "GDS of $cell: $message"
    }
}
set libraries {}
foreach {corner name} $corners {
    set liberty [file join $build lib snarl__$name.lib]
    if {![file readable $liberty]} {
        fail "no Liberty at $liberty"
    }
    lappend libraries $corner $liberty
}

# Steps, each run in a fresh folder with a log of its own. The last good
# block of the design stays in place until every step has passed.
set steps {
    floorplan {openroad -no_init -exit}
    power {openroad -no_init -exit}
    place {openroad -no_init -exit}
    route {openroad -no_init -exit}
    finish {openroad -no_init -exit}
    figures {openroad -no_init -exit}
    stream {magic -dnull -noconsole -rcfile MAGICRC}
}
set run $folder.new
file delete -force $run
file mkdir $run
cd $run
set env(SNARL_ROOT) $root
set env(SNARL_BUILD) $build
set env(SNARL_BLOCK) $run
set env(SNARL_DESIGN) $design
set env(SNARL_NETLIST) [dict get $options netlist]
set env(SNARL_SDC) [dict get $options constraints]
set env(SNARL_UTILISATION) [dict get $options utilisation]
set env(SNARL_ASPECT) [dict get $options aspect]
set env(FIGURES_DB) [file join $run $design.odb]
set env(FIGURES_SPEF) [file join $run $design.spef]
set env(FIGURES_SDC) [dict get $options constraints]
set env(FIGURES_LIBERTY) $libraries
set env(FIGURES_PARTS) [block_parts $design]
set env(FIGURES_ACTIVITY) $activity
foreach {step command} $steps {
    set command [string map [list MAGICRC $magicrc] $command]
    set script [file join $root block $step.tcl]
    set log [file join $run $step.log]
    puts "block: $step"
    flush stdout
    set start [clock milliseconds]
    set failed [catch {exec {*}$command $script < /dev/null > $log 2>@1} message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log]
    set text [read $channel]
    close $channel

    # Judge the step by its exit status, its closing line and, for the
    # finish, its extraction, for the figures, its reports and, for the
    # stream, its log and its GDS
    set faults {}
    if {$failed && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        lappend faults "[lindex $command 0] exited with status [lindex [dict get $options -errorcode] 2]"
    } elseif {$failed} {
        lappend faults $message
    } elseif {![regexp -line {^(block|stream): wrote |^figures: done$} $text]} {
        lappend faults "the log has no line that names what the step wrote"
    }
    if {$step eq "finish"} {
        lappend faults {*}[extraction::finish_faults $text]
    }
    if {$step eq "figures" && [catch {reports::figures $text} figures]} {
        lappend faults $figures
    }
    if {$step eq "stream"} {
        lappend faults {*}[gds::stream_faults $text $cells $build $run $design]
    }
    if {[llength $faults]} {
        puts [join [lrange [split [string trimright $text] \n] end-19 end] \n]
        foreach fault $faults {
            puts "block: $fault"
        }
        fail "step $step failed after $seconds s, see $log"
    }
    puts [format "block: %s done in %.1f s" $step $seconds]
    if {$step eq "figures"} {
        puts [reports::summary $figures]
    }
}

# Replace the last good block
cd [file dirname $run]
file delete -force $folder
file rename $run $folder
puts "block: results in $folder"
puts "block: finished"
