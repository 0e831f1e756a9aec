# Block figure readers

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
source [file join $root block reports.tcl]

proc case {name} {
    set channel [open [file join $::testsDirectory cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The real figures logs of snarl_demo and of the same functions on hd
set snarl [case figures_snarl.txt]
set hd [case figures_hd.txt]

# Lines of one section of a log
proc lines_of {text pattern} {
    return [lindex [reports::section [reports::sections $text] $pattern] 1]
}

# A log with one line replaced
proc replaced {text old new} {
    set index [string first $old $text]
    if {$index < 0} {
        error "test: no \"$old\" in the log"
    }
    return [string replace $text $index [expr {$index + [string length $old] - 1}] $new]
}

# A log without the section of a header and its lines
proc without {text header} {
    set kept {}
    set dropping 0
    foreach line [split $text \n] {
        if {[string match "figures: *" $line]} {
            set dropping [expr {$line eq "figures: $header"}]
        }
        if {!$dropping} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# The two paths of a path section, as blocks of lines
proc path_blocks {lines} {
    set blocks {}
    set block {}
    foreach line $lines {
        if {[string match Startpoint:* $line] && [llength $block]} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block
    return $blocks
}

# Whole logs
test figures-snarl {every figure of snarl_demo's log} -body {
    set figures [reports::figures $snarl]
    list [dict get $figures design] [dict get $figures cells] [dict get $figures core width] \
        [dict get $figures wires total] \
        [dict get $figures parts incrementer tt arrival] [dict get $figures parts incrementer ss arrival] \
        [dict get $figures parts encoder tt end] [dict get $figures parts adder ss start] \
        [format %.4f [dict get $figures power energy]]
} -result {snarl_demo {count 108 area 503.61} 54.280 1623.74 3.7000 5.9188 V {Y8[0]} 1.4473}

test figures-hd {every figure of the hd log} -body {
    set figures [reports::figures $hd]
    list [dict get $figures design] [dict get $figures cells] [format %.4f [dict get $figures core area]] \
        [format %.2f [dict get $figures wires total]] [dict get $figures parts incrementer tt arrival] \
        [dict get $figures parts adder tt arrival] [format %.4f [dict get $figures power energy]]
} -result {snarl_demo_ref {count 52 area 467.95} 725.6960 924.31 2.9838 3.0748 0.7952}

test figures-points {points of a path carry pin, edge and time} -body {
    set path [dict get [reports::figures $snarl] parts incrementer tt]
    set points [dict get $path points]
    list [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points 2] [lindex $points end]
} -result {36 {{A[0]} fall 0.0000} {bit0_carry/B fall 0.0001} {bit0_carry/Y rise 0.2728} {{S[15]} rise 3.7000}}

test figures-summary {summary lines of the flow} -body {
    lrange [split [reports::summary [reports::figures $snarl]] \n] 0 2
} -result {{block: 108 logic cells, 503.61 um2, core 54.280 x 14.280 um, 1623.7 um of wire} {block: incrementer at tt 3.7000 ns, A[0] to S[15]} {block: incrementer at ss 5.9188 ns, A[0] to S[15]}}

test figures-no-closing {a log that stops early fails} -body {
    reports::figures [without $snarl done]
} -returnCodes error -result {figures: the log has no closing line, the script stopped early}

# Missing sections
foreach {name header pattern} {
    cells cells {^cells$}
    wires wires {^wires$}
    parasitics parasitics {^parasitics$}
    power {power tt activity 0.5 period 5.000000} {^power }
} {
    test figures-missing-$name "a log without the $name section fails" -body {
        reports::figures [without $snarl $header]
    } -returnCodes error -result "figures: no section that matches \"$pattern\""
}

test figures-no-paths {a log without any path section fails} -body {
    set text $snarl
    foreach part {incrementer encoder adder} {
        foreach corner {tt ss} {
            set text [without $text "path $part $corner"]
        }
    }
    reports::figures $text
} -returnCodes error -result {figures: the log has no path section}

test figures-part-twice {a part and corner given twice fails} -body {
    reports::figures [replaced $snarl "figures: path encoder tt" "figures: path incrementer tt"]
} -returnCodes error -result {figures: part incrementer at tt is given twice}

test figures-two-cell-sections {two cell sections fail} -body {
    reports::figures [replaced $snarl "figures: wires" "figures: cells"]
} -returnCodes error -result {figures: 2 sections match "^cells$"}

# Paths
test paths-worst-first {the worst of two paths is found when it comes first} -body {
    set path [reports::worst [reports::paths [lines_of $snarl {^path incrementer tt$}]]]
    list [dict get $path end] [dict get $path arrival]
} -result {{S[15]} 3.7000}

test paths-worst-second {the worst of two paths is found when it comes second} -body {
    set blocks [path_blocks [lines_of $snarl {^path incrementer tt$}]]
    set lines [concat [lindex $blocks 1] [lindex $blocks 0]]
    set paths [reports::paths $lines]
    set path [reports::worst $paths]
    list [dict get [lindex $paths 0] end] [dict get $path end] [dict get $path arrival]
} -result {{S[14]} {S[15]} 3.7000}

test paths-count {both paths of a section are read} -body {
    llength [reports::paths [lines_of $snarl {^path adder ss$}]]
} -result 2

test paths-garbled-point {a garbled point line fails} -body {
    reports::figures [replaced $snarl "0.2728 ^ bit0_carry/Y (snarl__maj3i_1)" "0.2728 ^ bit0_carry/Y snarl__maj3i_1"]
} -returnCodes error -result {figures: path report line that cannot be read: 0.0072    0.2600    0.2727    0.2728 ^ bit0_carry/Y snarl__maj3i_1, in part incrementer at tt}

test paths-garbled-arrival {an arrival that is not a number fails} -body {
    reports::figures [replaced $snarl "3.7000   data arrival time" "3.7.00   data arrival time"]
} -returnCodes error -result {figures: path report line that cannot be read: 3.7.00   data arrival time, in part incrementer at tt}

test paths-unknown-line {a line of no known kind fails} -body {
    set lines [linsert [lines_of $snarl {^path encoder tt$}] 3 "Warning: something else"]
    reports::paths $lines
} -returnCodes error -result {figures: path report line that cannot be read: Warning: something else}

test paths-cut-short {a path that stops before its slack fails} -body {
    set lines [lindex [path_blocks [lines_of $snarl {^path encoder tt$}]] 0]
    reports::paths [lrange $lines 0 end-6]
} -returnCodes error -result {figures: the path from R[5] is cut short}

test paths-no-arrival {a path whose arrival line is lost fails} -body {
    set lines {}
    foreach line [lindex [path_blocks [lines_of $snarl {^path encoder tt$}]] 0] {
        if {![string match "*data arrival time" $line]} {
            lappend lines $line
        }
    }
    reports::paths $lines
} -returnCodes error -result {figures: a path from R[5] has a slack and no arrival time}

test paths-empty {a section with no path fails} -body {
    reports::paths {{} {}}
} -returnCodes error -result {figures: the path report has no path}

test paths-no-end {a path without an end point fails} -body {
    set lines [lsearch -all -inline -not -glob [lines_of $snarl {^path encoder tt$}] Endpoint:*]
    reports::paths $lines
} -returnCodes error -result {figures: a path from R[5] has no end point}

# Cells
test cells-garbled {a garbled cell line fails} -body {
    reports::figures [replaced $snarl "  Inverter                                 33     108.39" "  Inverter   33 cells"]
} -returnCodes error -result {figures: cell report line that cannot be read: Inverter   33 cells}

test cells-total {types that do not add up to the total fail} -body {
    reports::figures [replaced $snarl "  Inverter                                 33     108.39" "  Inverter                                 34     108.39"]
} -returnCodes error -result {figures: the cell types add up to 345 cells and 775.13 um2, not to the total row of 344 cells and 775.12 um2}

test cells-no-total {a cell report without its total fails} -body {
    reports::figures [replaced $snarl "  Total                                   344     775.12" ""]
} -returnCodes error -result {figures: the cell report has no cell type total}

test cells-physical {fill and tap cells are left out} -body {
    reports::cells [list "Cell type report:                       Count       Area" \
        "  Fill cell   2   2.00" "  Tap cell  1  1.50" "  Endcap cell  2  3.00" "  Inverter  1  3.28" "  Total  6  9.78"]
} -result {count 1 area 3.28}

test cells-none {a report of fill cells only fails} -body {
    reports::cells [list "Cell type report:                       Count       Area" "  Fill cell   2   2.00" "  Total  2  2.00"]
} -returnCodes error -result {figures: the cell report has no logic cell}

# Core, wires and parasitics
test core-garbled {a garbled core line fails} -body {
    reports::figures [replaced $snarl "figures: core 54.280 x 14.280 um" "figures: core 54.280 by 14.280 um"]
} -returnCodes error -result {figures: core line that cannot be read: core 54.280 by 14.280 um}

test wires-garbled {a garbled wire line fails} -body {
    reports::figures [replaced $snarl "met2      753.31um    46%" "met2      753.31    46%"]
} -returnCodes error -result {figures: wire report line that cannot be read: met2      753.31    46%}

test wires-twice {a layer given twice fails} -body {
    reports::figures [replaced $snarl "met2      753.31um    46%" "met1      753.31um    46%"]
} -returnCodes error -result {figures: the wire report gives layer met1 twice}

test wires-no-table {a wire line ahead of the table header fails} -body {
    reports::wires {{met1      468.71um    28%}}
} -returnCodes error -result {figures: wire report line that cannot be read: met1      468.71um    28%}

test wires-none {a wire report without layers fails} -body {
    reports::wires {{[INFO GRT-0279] Detailed route wire length by layer:}}
} -returnCodes error -result {figures: the wire report has no layer}

test parasitics-unannotated {a driver without parasitics fails} -body {
    reports::figures [replaced $snarl "Found 0 unannotated drivers." "Found 3 unannotated drivers."]
} -returnCodes error -result {figures: 3 drivers are unannotated, so the timing is not of the extracted block}

test parasitics-missing {a parasitics report without its partial count fails} -body {
    reports::figures [replaced $snarl "Found 0 partially unannotated drivers." ""]
} -returnCodes error -result {figures: the parasitics report has no count of partially unannotated drivers}

test parasitics-garbled {a garbled parasitics line fails} -body {
    reports::figures [replaced $snarl "Found 0 unannotated drivers." "Found no unannotated drivers."]
} -returnCodes error -result {figures: parasitics line that cannot be read: Found no unannotated drivers.}

# Power
test power-energy {energy of one period from internal and switching power} -body {
    set power [reports::power "power tt activity 0.5 period 5.0" [list \
        "Combinational        1.000000e-04 3.000000e-04 1.000000e-09 4.000010e-04 100.0%" \
        "Total                1.000000e-04 3.000000e-04 1.000000e-09 4.000010e-04 100.0%"]]
    format %.4f [dict get $power energy]
} -result 2.0000

test power-zero {a power report of zeros fails} -body {
    reports::power "power tt activity 0.5 period 5.0" \
        [list "Total                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%"]
} -returnCodes error -result {figures: the power report gives no internal or switching power}

test power-garbled {a garbled power line fails} -body {
    reports::figures [replaced $snarl "Combinational        8.855246e-05" "Combinational        8.855246"]
} -returnCodes error -result {figures: power report line that cannot be read: Combinational        8.855246 2.009044e-04 1.770429e-10 2.894571e-04 100.0%}

test power-no-total {a power report without its total fails} -body {
    reports::figures [replaced $snarl "Total                8.855246e-05 2.009044e-04 1.770429e-10 2.894571e-04 100.0%" ""]
} -returnCodes error -result {figures: the power report has no total row}

test power-header {a power header without its period fails} -body {
    reports::figures [replaced $snarl "figures: power tt activity 0.5 period 5.000000" "figures: power tt activity 0.5"]
} -returnCodes error -result {figures: power header that cannot be read: power tt activity 0.5}

cleanupTests
