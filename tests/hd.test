# hd comparison block: synthesis area, core sizing and route verdicts

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root block hd run.tcl]

set scratch [file join $root build test hd]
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

# Write TEXT to a scratch file NAME and return its path
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of a case with one string replaced, which must occur in it
proc changed_case {name from to scratchName} {
    set text [read_file [case $name]]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "\"$from\" does not occur in $name"
    }
    return [scratch_file $scratchName $changed]
}

# Fixtures. hd_synth_stat.txt is the synth_stat.txt of the ORFS run of
# snarl_demo_ref. hd_route_log.txt is its 5_2_route.log from the start of the
# detailed route, without the lines that name paths. The violation cases come
# from openroad runs on that run's results: hd_route_drc.txt and
# hd_route_log_violations.txt from detailed_route stopped after its second
# pass (-droute_end_iter 1) on 5_1_grt.odb, and hd_antennas_one.txt and
# hd_antennas_log_one.txt from check_antennas on 6_final.def with the kit's
# diffusion antenna ratios divided by 8 in a copy of the technology LEF.
# hd_route_drc_one.txt is the first violation of hd_route_drc.txt.
set empty [scratch_file empty.txt ""]

# Synthesis area
test synth-clean {the ORFS synthesis report gives snarl_demo_ref's chip area} -body {
    hd::synth_area [case hd_synth_stat.txt] snarl_demo_ref
} -result 467.9488

test synth-missing {a missing report fails} -body {
    hd::synth_area [file join $::scratch none.txt] snarl_demo_ref
} -returnCodes error -match glob -result {no synthesis report at */none.txt}

test synth-no-area {a report without the chip area line fails} -body {
    set path [changed_case hd_synth_stat.txt "   Chip area for module '\\snarl_demo_ref': 467.948800\n" "" no_area.txt]
    hd::synth_area $path snarl_demo_ref
} -returnCodes error -match glob -result {*/no_area.txt has no chip area line of snarl_demo_ref}

test synth-other-module {the chip area of another module is not taken} -body {
    hd::synth_area [case hd_synth_stat.txt] snarl_demo
} -returnCodes error -match glob -result {*/hd_synth_stat.txt has no chip area line of snarl_demo}

test synth-garbled {a garbled chip area fails} -body {
    set path [changed_case hd_synth_stat.txt 467.948800 467.94x800 garbled.txt]
    hd::synth_area $path snarl_demo_ref
} -returnCodes error -match glob -result {chip area "467.94x800" of snarl_demo_ref in */garbled.txt is no positive number}

test synth-empty-value {a chip area line without a number fails} -body {
    set path [changed_case hd_synth_stat.txt " 467.948800" "" empty_value.txt]
    hd::synth_area $path snarl_demo_ref
} -returnCodes error -match glob -result {chip area "" of snarl_demo_ref in * is no positive number}

test synth-zero {a zero area fails, and the least positive one passes} -body {
    set zero [changed_case hd_synth_stat.txt 467.948800 0.000000 zero.txt]
    set least [changed_case hd_synth_stat.txt 467.948800 0.000001 least.txt]
    list [catch {hd::synth_area $zero snarl_demo_ref} message] [hd::synth_area $least snarl_demo_ref]
} -result {1 1e-6}

test synth-two-lines {two chip area lines of the design fail in either order} -body {
    set line "   Chip area for module '\\snarl_demo_ref': 467.948800\n"
    set results {}
    foreach other {100.000000 900.000000} {
        set extra "   Chip area for module '\\snarl_demo_ref': $other\n"
        set path [changed_case hd_synth_stat.txt $line $line$extra two_$other.txt]
        catch {hd::synth_area $path snarl_demo_ref} message
        lappend results [regsub {^.*/} $message ""]
    }
    set results
} -result {{two_100.000000.txt has 2 chip area lines of snarl_demo_ref (467.948800, 100.000000)} {two_900.000000.txt has 2 chip area lines of snarl_demo_ref (467.948800, 900.000000)}}

# Core sizing on hd rows
test core-hd-demo {snarl_demo_ref's cells give five hd rows of 116 sites, inside SNARL's margins} -body {
    hd::core_and_die 467.9488 0.65 0.3
} -result {5 116 {5.52 5.44 58.88 19.04} {0 0 64.4 24.48}}

test core-hd-row {the same cells give SNARL's rows without a height and hd's with 2.72 um} -body {
    list [block_core 467.9488 0.65 0.3] [block_core 467.9488 0.65 0.3 2.72] [block_core 306.544 0.65 0.3]
} -result {{6 110} {5 116} {5 87}}

test core-hd-rows-down {a height just below two and a half hd rows gives two rows} -body {
    hd::core_and_die 100 0.5 0.2311
} -result {2 80 {5.52 5.44 42.32 10.88} {0 0 47.84 16.32}}

test core-hd-rows-up {a height just past two and a half hd rows gives three rows} -body {
    hd::core_and_die 100 0.5 0.2313
} -result {3 54 {5.52 5.44 30.36 13.6} {0 0 35.88 19.04}}

test core-hd-exact {cells that fill whole hd sites take no extra site, and a little more takes one} -body {
    set area [expr {5 * 2.72 * 116 * 0.46 * 0.65}]
    list [lrange [hd::core_and_die $area 0.65 0.3] 0 1] [lrange [hd::core_and_die [expr {$area + 0.01}] 0.65 0.3] 0 1]
} -result {{5 116} {5 117}}

test core-hd-narrow {a core narrower than one strap pair takes the pair's 14 sites} -body {
    lrange [hd::core_and_die 1.0 0.5 0.3] 0 2
} -result {1 14 {5.52 5.44 11.96 8.16}}

test core-hd-grid {every core lies on whole sites and rows inside SNARL's margins, with equal die margins} -body {
    set faults {}
    foreach area {50 200 467.9488 1000 3000 8000} {
        foreach aspect {0.1 0.3 1 3} {
            lassign [hd::core_and_die $area 0.65 $aspect] rows sites core die
            lassign $core x0 y0 x1 y1
            lassign $die dx0 dy0 dx1 dy1
            foreach {value pitch} [list $x0 0.46 $x1 0.46 $y0 2.72 $y1 2.72] {
                if {abs($value / $pitch - round($value / $pitch)) > 1e-6} {
                    lappend faults "$area $aspect: $value is off the $pitch um grid"
                }
            }
            if {abs(($x1 - $x0) - $sites * 0.46) > 1e-6 || abs(($y1 - $y0) - $rows * 2.72) > 1e-6
                    || abs($dx1 - $x1 - $x0) > 1e-6 || abs($dy1 - $y1 - $y0) > 1e-6 || $dx0 != 0 || $dy0 != 0
                    || $x0 < $coreX - 1e-6 || $y0 < $coreY - 1e-6} {
                lappend faults "$area $aspect: core $core, die $die for $rows rows of $sites sites"
            }
            if {$rows * $sites * 0.46 * 2.72 * 0.65 < $area - 1e-6} {
                lappend faults "$area $aspect: $rows rows of $sites sites exceed the utilisation"
            }
        }
    }
    set faults
} -result {}

# Route verdicts
test route-clean {the clean route's empty DRC report and log pass} -body {
    hd::route_faults $empty [case hd_route_log.txt]
} -result {}

test route-one {a DRC report with one violation fails} -body {
    hd::route_faults [case hd_route_drc_one.txt] [case hd_route_log.txt]
} -match glob -result {{the DRC report */hd_route_drc_one.txt lists 1 violation}}

test route-seven {the report and log of a route stopped early both fail} -body {
    hd::route_faults [case hd_route_drc.txt] [case hd_route_log_violations.txt]
} -match glob -result {{the DRC report */hd_route_drc.txt lists 7 violations} {the route log */hd_route_log_violations.txt ends with 7 violations}}

test route-unread-report {a DRC report with text but no violation line fails} -body {
    hd::route_faults [scratch_file drc_text.txt "DRC report cut short\n"] [case hd_route_log.txt]
} -match glob -result {{the DRC report */drc_text.txt lists 0 violations}}

test route-missing {a missing DRC report or route log fails} -body {
    list [hd::route_faults [file join $::scratch none.rpt] [case hd_route_log.txt]] \
        [hd::route_faults $empty [file join $::scratch none.log]]
} -match glob -result {{{no detailed-route DRC report at */none.rpt}} {{no route log at */none.log}}}

test route-no-count {a route log without the violation count fails} -body {
    set text [regsub -all -line {^.*DRT-0199.*\n} [read_file [case hd_route_log.txt]] ""]
    hd::route_faults $empty [scratch_file no_count.txt $text]
} -match glob -result {{*/no_count.txt: no DRT-0199 line with the count of route violations}}

test route-garbled-count {a violation count that cannot be read fails} -body {
    set path [changed_case hd_route_log.txt "Number of violations = 0." "Number of violations = none." garbled_count.txt]
    hd::route_faults $empty $path
} -match glob -result {{*/garbled_count.txt: a DRT-0199 line that cannot be read: \[INFO DRT-0199\]   Number of violations = none.}}

test route-last-pass {the last pass's count is taken, in either order} -body {
    set clean "\[INFO DRT-0199\]   Number of violations = 0.\n"
    set dirty "\[INFO DRT-0199\]   Number of violations = 7.\n"
    list [hd::route_faults $empty [scratch_file late_clean.txt $dirty$clean]] \
        [hd::route_faults $empty [scratch_file late_dirty.txt $clean$dirty]]
} -match glob -result {{} {{the route log */late_dirty.txt ends with 7 violations}}}

test route-log-one {a route log that ends with one violation fails} -body {
    set path [changed_case hd_route_log.txt "Number of violations = 0." "Number of violations = 1." log_one.txt]
    hd::route_faults $empty $path
} -match glob -result {{the route log */log_one.txt ends with 1 violation}}

# Antenna verdicts
test antenna-clean {the clean route's empty antenna report and log pass} -body {
    hd::antenna_faults $empty [case hd_route_log.txt]
} -result {}

test antenna-one {a report and log with one violating net fail} -body {
    hd::antenna_faults [case hd_antennas_one.txt] [case hd_antennas_log_one.txt]
} -match glob -result {{check_antennas found 1 net that violates, see */hd_antennas_one.txt} {check_antennas found 1 net violation, see */hd_antennas_log_one.txt} {check_antennas found 1 pin violation, see */hd_antennas_log_one.txt}}

test antenna-report-only {a non-empty report fails with a clean log} -body {
    hd::antenna_faults [case hd_antennas_one.txt] [case hd_route_log.txt]
} -match glob -result {{check_antennas found 1 net that violates, see */hd_antennas_one.txt}}

test antenna-missing {a missing antenna report or route log fails} -body {
    list [hd::antenna_faults [file join $::scratch none.log] [case hd_route_log.txt]] \
        [hd::antenna_faults $empty [file join $::scratch none.log]]
} -match glob -result {{{no antenna report at */none.log}} {{no route log at */none.log}}}

test antenna-no-count {a route log without the antenna counts fails} -body {
    set text [regsub -all -line {^.*ANT-000.*\n} [read_file [case hd_route_log.txt]] ""]
    hd::antenna_faults $empty [scratch_file no_antenna.txt $text]
} -match glob -result {{*/no_antenna.txt: no ANT-0002 line with the count of antenna net violations} {*/no_antenna.txt: no ANT-0001 line with the count of antenna pin violations}}

test antenna-garbled {an antenna count that cannot be read fails} -body {
    set path [changed_case hd_antennas_log_one.txt "Found 1 pin violations." "Found one pin violations." garbled_antenna.txt]
    lindex [hd::antenna_faults $empty $path] end
} -match glob -result {*/garbled_antenna.txt: a ANT-0001 line that cannot be read: \[INFO ANT-0001\] Found one pin violations.}

test antenna-last-check {the last check's counts are taken, in either order} -body {
    set clean "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"
    set dirty [read_file [case hd_antennas_log_one.txt]]
    list [hd::antenna_faults $empty [scratch_file late_clean.txt $dirty$clean]] \
        [llength [hd::antenna_faults $empty [scratch_file late_dirty.txt $clean$dirty]]]
} -result {{} 2}

# Figures log
test figures-clean {the figures log of the hd block is read} -body {
    set figures [hd::read_figures "" [read_file [case figures_hd.txt]]]
    list [dict get $figures design] [dict get $figures cells] [lsort [dict keys [dict get $figures parts]]]
} -result {snarl_demo_ref {count 52 area 467.95} {adder encoder incrementer}}

test figures-openroad-failed {a figures run whose openroad failed fails, whatever its log} -body {
    hd::read_figures "child process exited abnormally" [read_file [case figures_hd.txt]]
} -returnCodes error -result {openroad failed: child process exited abnormally}

test figures-no-done {a figures log without its closing line fails} -body {
    set text [string map [list "figures: done\n" ""] [read_file [case figures_hd.txt]]]
    hd::read_figures "" $text
} -returnCodes error -result {figures: the log has no closing line, the script stopped early}

test figures-empty {an empty figures log fails} -body {
    hd::read_figures "" ""
} -returnCodes error -result {figures: the log has no closing line, the script stopped early}

test figures-garbled {a figures log with a garbled section fails} -body {
    set text [string map [list "figures: core 53.360 x 13.600 um" "figures: core 53.360 by 13.600 um"] \
        [read_file [case figures_hd.txt]]]
    hd::read_figures "" $text
} -returnCodes error -result {figures: core line that cannot be read: core 53.360 by 13.600 um}

# Driver checks ahead of any run
proc run_driver {settings} {
    set failed [catch {exec env {*}$settings tclsh [file join $::root block hd run.tcl] 2>@1} output options]
    set status 0
    if {$failed && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    } elseif {$failed} {
        error $output
    }
    return [list $status [string map [list $::scratch SCRATCH] $output]]
}

test driver-no-tool {the driver fails on a missing tool, make first and then yosys} -body {
    set bin [file join $::scratch bin]
    file mkdir $bin
    file delete [file join $bin make]
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    set missing [run_driver [list PATH=$bin]]
    file link -symbolic [file join $bin make] [auto_execok make]
    list $missing [run_driver [list PATH=$bin]]
} -result {{1 {hd: make is not installed}} {1 {hd: yosys is not installed}}}

test driver-no-flow {the driver fails without FLOW_HOME} -body {
    run_driver {-u FLOW_HOME}
} -result {1 {hd: FLOW_HOME is not set}}

test driver-no-kit {the driver fails on a PDK_ROOT without sky130A} -body {
    run_driver [list PDK_ROOT=[file join $::scratch nokit]]
} -result {1 {hd: PDK_ROOT is SCRATCH/nokit, which holds no SCRATCH/nokit/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}}

test driver-no-orfs {the driver fails on a FLOW_HOME without the ORFS Makefile} -body {
    run_driver [list FLOW_HOME=$::scratch]
} -result {1 {hd: FLOW_HOME is SCRATCH, which holds no ORFS Makefile and platforms/sky130hd}}

test driver-make {make hd runs the driver} -body {
    set output [exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -n -C $::root --no-print-directory -W block/hd/run.tcl hd 2>@1]
    lsearch -all -inline [split $output \n] *run.tcl*
} -result {{tclsh block/hd/run.tcl}}

cleanupTests
