# Kit location tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
lappend auto_path [file join $root gen]
package require snarlgen

set scratch [file join $root build test kit]
file delete -force $scratch
file mkdir [file join $scratch nokit]
set nokit [file join $scratch nokit]

# Run TCL with PDK_ROOT set to VALUE, or unset when VALUE is {}
proc with_root {value script} {
    global env
    set saved [expr {[info exists env(PDK_ROOT)] ? [list $env(PDK_ROOT)] : {}}]
    if {$value eq {}} {
        unset -nocomplain env(PDK_ROOT)
    } else {
        set env(PDK_ROOT) $value
    }
    try {
        return [uplevel 1 $script]
    } finally {
        if {[llength $saved]} {
            set env(PDK_ROOT) [lindex $saved 0]
        } else {
            unset -nocomplain env(PDK_ROOT)
        }
    }
}

# Run a command from the project root with PDK_ROOT as with_root sets it
proc run_without {value args} {
    with_root $value {
        set status [catch {exec {*}$args 2>@1} output]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test kit-1.1 {an unset PDK_ROOT is refused by name} {
    with_root {} { catch {snarl::gen::kit} message }
    set message
} {PDK_ROOT is not set; set it to the folder that holds sky130A}

test kit-1.2 {a blank PDK_ROOT is refused by name} {
    with_root { } { catch {snarl::gen::kit} message }
    set message
} {PDK_ROOT is not set; set it to the folder that holds sky130A}

test kit-1.3 {a PDK_ROOT without sky130A is refused} {
    with_root $nokit { catch {snarl::gen::kit} message }
    set message
} "PDK_ROOT is $nokit, which holds no sky130A"

test kit-1.4 {the environment's PDK_ROOT gives its sky130A} {
    list [file tail [snarl::gen::kit]] [file isdirectory [file join [snarl::gen::kit] libs.tech]]
} {sky130A 1}

cd $root

test kit-2.1 {the netlist export stops on an unset PDK_ROOT} {
    run_without {} tclsh gen/export.tcl --out [file join $scratch out] snarl__inv_1
} {1 {export: PDK_ROOT is not set; set it to the folder that holds sky130A}}

test kit-2.2 {the characteriser stops on an unset PDK_ROOT} {
    run_without {} tclsh char/characterise.tcl snarl__inv_1
} {1 {characterise: PDK_ROOT is not set; set it to the folder that holds sky130A}}

test kit-2.3 {make stops on an unset PDK_ROOT before drawing a layout} {
    lassign [run_without {} make -s -B -n [file join $root build gds snarl__inv_1.gds]] status output
    list $status [regexp {PDK_ROOT is not set; set it to the folder that holds sky130A} $output]
} {1 1}

test kit-2.4 {make stops on a PDK_ROOT without sky130A} {
    lassign [run_without $nokit make -s -B -n [file join $root build gds snarl__inv_1.gds]] status output
    list $status [string match "*PDK_ROOT is $nokit, which holds no sky130A*" $output]
} {1 1}

file delete -force $scratch
cleanupTests
