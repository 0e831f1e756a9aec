# snarl_demo_ref on sky130_fd_sc_hd

namespace eval hd {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable design snarl_demo_ref
    variable stages {synth floorplan place cts route finish}

    # Row of the hd core. Its origin lies on whole sites in x and whole rows
    # in y, with SNARL's margins raised to the next such multiple.
    variable rowHeight 2.72
}
source [file join $hd::root block config.tcl]
source [file join $hd::root block reports.tcl]
set hd::coreX [expr {ceil($coreX / $site - 1e-6) * $site}]
set hd::coreY [expr {ceil($coreY / $hd::rowHeight - 1e-6) * $hd::rowHeight}]

# Read the cell area of DESIGN from a Yosys stat report at PATH
proc hd::synth_area {path design} {
    if {![file isfile $path]} {
        error "no synthesis report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set areas {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*Chip area for module '\\\\?$design':\\s*(.*?)\\s*\$" $line -> value]} {
            lappend areas $value
        }
    }
    if {![llength $areas]} {
        error "$path has no chip area line of $design"
    }
    if {[llength $areas] > 1} {
        error "$path has [llength $areas] chip area lines of $design ([join $areas {, }])"
    }
    set value [lindex $areas 0]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $value] || $value <= 0} {
        error "chip area \"$value\" of $design in $path is no positive number"
    }
    return [expr {double($value)}]
}

# Core and die of a cell AREA at UTILISATION and ASPECT, as the
# x0 y0 x1 y1 lists that ORFS takes in CORE_AREA and DIE_AREA
proc hd::core_and_die {area utilisation aspect} {
    variable rowHeight
    variable coreX
    variable coreY
    global site
    lassign [block_core $area $utilisation $aspect $rowHeight] rows sites
    set width [expr {$sites * $site}]
    set height [expr {$rows * $rowHeight}]
    set core [list $coreX $coreY [expr {$coreX + $width}] [expr {$coreY + $height}]]
    set die [list 0 0 [expr {2 * $coreX + $width}] [expr {2 * $coreY + $height}]]
    return [list $rows $sites [hd::coordinates $core] [hd::coordinates $die]]
}

# Coordinates in um as ORFS takes them, with no trailing zeros
proc hd::coordinates {values} {
    set words {}
    foreach value $values {
        lappend words [regsub {\.?0+$} [format %.2f $value] ""]
    }
    return [join $words]
}

# A count and its noun, plural unless the count is one
proc hd::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc hd::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Last count of a tool message in a log, such as the violations of the
# detailed route's last pass. Every line with the message must read as the
# pattern, whose one group is the count.
proc hd::last_count {text message pattern what} {
    set counts {}
    foreach line [split $text \n] {
        if {[string first $message $line] < 0} {
            continue
        }
        if {![regexp "^$pattern\$" [string trim $line] -> count]} {
            error "a $message line that cannot be read: [string trim $line]"
        }
        lappend counts $count
    }
    if {![llength $counts]} {
        error "no $message line with the count of $what"
    }
    return [lindex $counts end]
}

# Faults of the detailed route, from the DRC report that detailed_route
# writes (empty on a clean route) and the violation count of its last pass
# in the route log
proc hd::route_faults {report log} {
    set faults {}
    if {![file isfile $report]} {
        lappend faults "no detailed-route DRC report at $report"
    } else {
        set text [hd::read_text $report]
        if {[string trim $text] ne ""} {
            set count [llength [regexp -all -inline -line {^violation type: } $text]]
            lappend faults "the DRC report $report lists [hd::count $count violation]"
        }
    }
    if {![file isfile $log]} {
        lappend faults "no route log at $log"
    } elseif {[catch {hd::last_count [hd::read_text $log] {DRT-0199} \
            {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} "route violations"} count]} {
        lappend faults "$log: $count"
    } elseif {$count != 0} {
        lappend faults "the route log $log ends with [hd::count $count violation]"
    }
    return $faults
}

# Faults of check_antennas, from its report (empty when no net violates)
# and its net and pin counts, the last in the route log
proc hd::antenna_faults {report log} {
    set faults {}
    if {![file isfile $report]} {
        lappend faults "no antenna report at $report"
    } else {
        set text [hd::read_text $report]
        if {[string trim $text] ne ""} {
            set count [llength [regexp -all -inline -line {^Net: } $text]]
            lappend faults "check_antennas found [hd::count $count net] that [expr {$count == 1 ? "violates" : "violate"}], see $report"
        }
    }
    if {![file isfile $log]} {
        lappend faults "no route log at $log"
        return $faults
    }
    set text [hd::read_text $log]
    foreach code {ANT-0002 ANT-0001} kind {net pin} {
        if {[catch {hd::last_count $text $code \
                "\\\[INFO $code\\\] Found (\\d+) $kind violations\\." "antenna $kind violations"} count]} {
            lappend faults "$log: $count"
        } elseif {$count != 0} {
            lappend faults "check_antennas found [hd::count $count "$kind violation"], see $log"
        }
    }
    return $faults
}

# Figures of a figures log, or an error naming what is wrong. FAILURE is
# the error of the openroad run, empty when it exited cleanly.
proc hd::read_figures {failure text} {
    if {$failure ne ""} {
        error "openroad failed: $failure"
    }
    return [reports::figures $text]
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

proc fail {message} {
    puts "hd: $message"
    exit 1
}

# Check the tools, the flow and the kit
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {PDK_ROOT FLOW_HOME} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
if {![file readable [file join $env(FLOW_HOME) Makefile]]
        || ![file isdirectory [file join $env(FLOW_HOME) platforms sky130hd]]} {
    fail "FLOW_HOME is $env(FLOW_HOME), which holds no ORFS Makefile and platforms/sky130hd"
}
set libraries {}
foreach {corner name} $corners {
    set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$name.lib]
    if {![file readable $liberty]} {
        fail "PDK_ROOT is $env(PDK_ROOT), which holds no $liberty"
    }
    lappend libraries $corner $liberty
}
set figures [file join $hd::root block figures.tcl]
if {![file readable $figures]} {
    fail "no figures script at $figures"
}

# Run in a fresh folder, so the last good result stays until this run passes
set build [file join $hd::root build hd]
set folder [file join $build work]
set run $folder.new
file delete -force $run
file mkdir $run
set env(SNARL_ROOT) $hd::root
set env(SNARL_HD_CORE) ""
set env(SNARL_HD_DIE) ""
set utilisation [dict get $defaults utilisation]
set aspect [dict get $defaults aspect]

# Clear the flags of an outer make, so that a variable given to make hd
# never reaches the ORFS make
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $hd::root block hd config.mk] \
    WORK_HOME=$run NUM_CORES=1]
set platform [file join sky130hd $hd::design base]
set reports [file join $run reports $platform]
set results [file join $run results $platform]
set logs [file join $run logs $platform]

# Stages, each judged by its exit status and, for the synthesis and the
# route, by what ORFS wrote
set total [clock milliseconds]
foreach stage $hd::stages {
    set log [file join $run $stage.log]
    puts "hd: $stage"
    flush stdout
    set start [clock milliseconds]
    set failed [catch {exec {*}$make $stage < /dev/null > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    if {$failed} {
        puts [join [lrange [split [string trimright [hd::read_text $log]] \n] end-19 end] \n]
        fail "$stage failed after $seconds s, see $log"
    }

    # Size the core from the synthesised cells
    if {$stage eq "synth"} {
        if {[catch {hd::synth_area [file join $reports synth_stat.txt] $hd::design} area]} {
            fail "synth: $area"
        }
        lassign [hd::core_and_die $area $utilisation $aspect] rows sites env(SNARL_HD_CORE) env(SNARL_HD_DIE)
        puts [format "hd: cell area %.4f um2 at utilisation %g and aspect %g, %d rows of %d sites, core %s, die %s" \
            $area $utilisation $aspect $rows $sites $env(SNARL_HD_CORE) $env(SNARL_HD_DIE)]
    }

    # Check the route's DRC and antenna results
    if {$stage eq "route"} {
        set routeLog [file join $logs 5_2_route.log]
        set faults [concat [hd::route_faults [file join $reports 5_route_drc.rpt] $routeLog] \
            [hd::antenna_faults [file join $reports drt_antennas.log] $routeLog]]
        if {[llength $faults]} {
            foreach fault $faults {
                puts "hd: $fault"
            }
            fail "route failed its checks after $seconds s, see $routeLog"
        }
    }
    puts "hd: $stage done in $seconds s"
}

# Figures of the routed block, read back as the block flow reads its own
set env(FIGURES_DB) [file join $results 6_final.odb]
set env(FIGURES_SPEF) [file join $results 6_final.spef]
set env(FIGURES_SDC) [file join $hd::root block generic.sdc]
set env(FIGURES_LIBERTY) $libraries
set env(FIGURES_PARTS) [block_parts snarl_demo]
set env(FIGURES_ACTIVITY) $activity
set log [file join $run figures.log]
puts "hd: figures"
flush stdout
set start [clock milliseconds]
set failure ""
if {[catch {exec openroad -no_init -exit $figures < /dev/null > $log 2>@1} message]} {
    set failure [lindex [split $message \n] 0]
}
set seconds [expr {([clock milliseconds] - $start) / 1000}]
set text [expr {[file isfile $log] ? [hd::read_text $log] : ""}]
if {[catch {hd::read_figures $failure $text} values]} {
    puts [join [lrange [split [string trimright $text] \n] end-19 end] \n]
    puts "hd: $values"
    fail "figures failed after $seconds s, see $log"
}
puts "hd: figures done in $seconds s"
puts [regsub -all -line {^block: } [reports::summary $values] {hd: }]

# Replace the last good result
file delete -force $folder
file rename $run $folder
file copy -force [file join $folder figures.log] [file join $build figures.log]
puts "hd: results in $folder, figures in [file join $build figures.log]"
puts [format "hd: finished in %d s" [expr {([clock milliseconds] - $total) / 1000}]]
