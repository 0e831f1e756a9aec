# Characteriser tests

package require tcltest
namespace import tcltest::*
configure -verbose {pass body error skip} {*}$argv

set testsDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testsDirectory]
set casesDirectory [file join $testsDirectory cases]
lappend auto_path [file join $root char]
package require snarlchar

# Scratch folder for run folders and written views
set scratch [file join $root build test char]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::casesDirectory $name]
}

proc quiet {args} {}

proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# Keep going when a shared setup step fails, so that its tests fail one by one
proc prepare {variable script} {
    upvar 1 $variable value
    if {[catch {uplevel 1 $script} result]} {
        puts "char: preparing $variable failed: $result"
        set value {}
    } else {
        set value $result
    }
}

# Prepare a shared value on its first read, so that a run of some tests
# makes only the values that they read
proc lazy {variable script} {
    trace add variable ::$variable read [list fill_lazy $variable $script]
}

proc fill_lazy {variable script args} {
    trace remove variable ::$variable read [list fill_lazy $variable $script]
    if {[catch {uplevel #0 $script} result]} {
        puts "char: preparing $variable failed: $result"
        set result {}
    }
    set ::$variable $result
}

# Typical corner, as the limits file gives it
prepare corners {snarl::char::corners}
set typical {}
foreach corner $corners {
    if {[dict get $corner name] eq "tt_025C_1v80"} { set typical $corner }
}

# Characterise snarl__inv_1 on a netlist of the cases at the typical corner,
# without the kit's models
proc characterise_case {netlist args} {
    return [snarl::char::characterise snarl__inv_1 -corners [list $::typical] \
        -netlists [list snarl__inv_1 [case $netlist]] -models {} \
        -runs [file join $::scratch runs-$netlist] -jobs 1 -log quiet {*}$args]
}

proc figures_of {result cell} {
    return [dict get $result figures tt_025C_1v80 $cell]
}

# Arc of FIGURES by its output edge
proc arc_of {figures edge} {
    foreach arc [dict get $figures arcs] {
        if {[dict get $arc output_edge] eq $edge} { return $arc }
    }
    error "no arc with output $edge"
}

# Read Liberty text into nested statements: {group NAME ARGS BODY} and
# {attribute NAME VALUE}, with quotes and comments dropped
proc liberty_read {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[^\s(){};:,"]+|[(){};:,]} $text]
    set position 0
    set statements [liberty_statements $tokens position]
    if {$position != [llength $tokens]} {
        error "Liberty: cannot read past token $position"
    }
    return $statements
}

proc liberty_statements {tokens positionName} {
    upvar 1 $positionName position
    set statements {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set next [lindex $tokens [incr position]]
        incr position
        if {$next eq ":"} {
            set value [string trim [lindex $tokens $position] \"]
            if {[lindex $tokens [incr position]] ne ";"} {
                error "Liberty: no ';' after $name"
            }
            incr position
            lappend statements [list attribute $name $value]
            continue
        }
        if {$next ne "("} {
            error "Liberty: unexpected \"$next\" after $name"
        }
        set arguments {}
        while {[lindex $tokens $position] ne ")"} {
            set token [lindex $tokens $position]
            if {$token ne ","} { lappend arguments [string trim $token \"] }
            incr position
        }
        set after [lindex $tokens [incr position]]
        incr position
        if {$after eq ";"} {
            lappend statements [list attribute $name $arguments]
        } elseif {$after eq "\{"} {
            set body [liberty_statements $tokens position]
            incr position
            lappend statements [list group $name $arguments $body]
        } else {
            error "Liberty: unexpected \"$after\" after $name (...)"
        }
    }
    return $statements
}

proc liberty_groups {statements name {argument *}} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $name
                && [string match $argument [lindex $statement 2]]} {
            lappend found [lindex $statement 3]
        }
    }
    return $found
}

proc liberty_attribute {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return {}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Corners
test char-1.1 {the limits file gives both corners with their models and Liberty} -body {
    lmap corner [snarl::char::corners] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict get $corner lib]
    }
} -result {{tt_025C_1v80 tt 1.8 25.0 build/lib/snarl__tt_025C_1v80.lib} {ss_100C_1v60 ss 1.6 100.0 build/lib/snarl__ss_100C_1v60.lib}}

test char-1.2 {a line that does not parse in a corner block fails} -body {
    snarl::char::corners [case char_corners_garbled.toml]
} -returnCodes error -match glob -result {*char_corners_garbled.toml, line 9: cannot read "temp 25" in a \[\[corner\]\] block}

test char-1.3 {a corner key that the characteriser does not read fails} -body {
    snarl::char::corners [case char_corners_unknown.toml]
} -returnCodes error -match glob -result {*char_corners_unknown.toml, line 8: corner key "res" is not one of*}

test char-1.4 {a corner with no Liberty file fails, and other tables are passed over} -body {
    snarl::char::corners [case char_corners_short.toml]
} -returnCodes error -match glob -result {*char_corners_short.toml, corner at line 3: no lib}

test char-1.5 {a corner name with a space fails} -body {
    snarl::char::corners [case char_corners_space.toml]
} -returnCodes error -match glob -result {*char_corners_space.toml, corner at line 3: name must be a plain quoted word}

test char-1.6 {a comment after a quoted string or a number is dropped} -body {
    lmap corner [snarl::char::corners [case char_corners_comment.toml]] {
        list [dict get $corner name] [dict get $corner vdd]
    }
} -result {{tt_025C_1v80 1.8}}

test char-1.7 {a number with the exponent 0 is read} -body {
    lmap corner [snarl::char::corners [case char_corners_exponent.toml]] {
        dict get $corner vdd
    }
} -result 1.8

test char-1.8 {two corners that name one Liberty file fail, with both names} -body {
    snarl::char::corners [case char_corners_shared.toml]
} -returnCodes error -match glob -result {*char_corners_shared.toml: corners ss_100C_1v60 and tt_100C_1v80 both name the lib build/lib/snarl__ss_100C_1v60.lib}

test char-1.9 {a Liberty file not named after its corner fails} -body {
    snarl::char::corners [case char_corners_foreign.toml]
} -returnCodes error -match glob -result {*char_corners_foreign.toml, corner ss_100C_1v60: lib build/lib/slow.lib is not build/lib/snarl__ss_100C_1v60.lib, the library that the Makefile builds for ss_100C_1v60}

# Extracted netlists
proc fake_project {name} {
    set project [file join $::scratch $name]
    file delete -force $project
    foreach folder {extracted gds schematic} {
        file mkdir [file join $project build $folder]
    }
    return $project
}

proc touch {path seconds} {
    set channel [open $path w]
    close $channel
    file mtime $path $seconds
}

test char-2.1 {a missing extracted netlist fails} -body {
    set project [fake_project missing]
    touch [file join $project build gds snarl__inv_1.gds] 1000
    touch [file join $project build schematic snarl__inv_1.spice] 1000
    snarl::char::netlist snarl__inv_1 $project
} -returnCodes error -match glob -result {snarl__inv_1: no extracted netlist build/extracted/snarl__inv_1.spice; run signoff extract*}

test char-2.2 {a netlist older than its layout is stale} -body {
    set project [fake_project layout]
    touch [file join $project build gds snarl__inv_1.gds] 2000
    touch [file join $project build schematic snarl__inv_1.spice] 1000
    touch [file join $project build extracted snarl__inv_1.spice] 1500
    snarl::char::netlist snarl__inv_1 $project
} -returnCodes error -match glob -result {*build/extracted/snarl__inv_1.spice is stale, older than build/gds/snarl__inv_1.gds*}

test char-2.3 {a netlist older than its schematic is stale} -body {
    set project [fake_project schematic]
    touch [file join $project build gds snarl__inv_1.gds] 1000
    touch [file join $project build schematic snarl__inv_1.spice] 2000
    touch [file join $project build extracted snarl__inv_1.spice] 1500
    snarl::char::netlist snarl__inv_1 $project
} -returnCodes error -match glob -result {*build/extracted/snarl__inv_1.spice is stale, older than build/schematic/snarl__inv_1.spice*}

test char-2.4 {a netlist newer than both is taken} -body {
    set project [fake_project current]
    touch [file join $project build gds snarl__inv_1.gds] 1000
    touch [file join $project build schematic snarl__inv_1.spice] 1000
    touch [file join $project build extracted snarl__inv_1.spice] 1500
    file tail [snarl::char::netlist snarl__inv_1 $project]
} -result snarl__inv_1.spice

# ngspice and its output
test char-3.1 {a model that no library holds fails the cell with ngspice's complaint} -body {
    characterise_case char_bad_model.spice
} -returnCodes error -match glob -result {*snarl__inv_1 at tt_025C_1v80: ngspice exited with an error*can't find model 'pmos_missing'*}

test char-3.2 {a measure that finds no edge fails the cell} -body {
    characterise_case char_slow_inv.spice
} -returnCodes error -match glob -result {*snarl__inv_1: *ngspice.log, line *: Error: measure  d_y_0 *out of interval*}

prepare inverterPlan {snarl::char::plan snarl__inv_1}

test char-3.3 {an output line that does not parse fails} -body {
    snarl::char::parse [read_file [case char_unparsed.txt]] $inverterPlan $typical
} -returnCodes error -match glob -result {snarl__inv_1: ngspice, line 6: cannot read "@ 0 0 delay 0 Y 1.4E-11 ps"}

test char-3.4 {a value that is no number fails} -body {
    snarl::char::parse "@ leakage 0 1.2E-12\n@ leakage 1 nan(x)\n@ done\n" $inverterPlan $typical
} -returnCodes error -match glob -result {*line 2: "nan(x)" is not a number*}

test char-3.5 {a line with no value names the failed measure} -body {
    snarl::char::parse "@ leakage 0 1.2E-12\n@ 0 0 slew 1 Y \n@ done\n" $inverterPlan $typical
} -returnCodes error -match glob -result {*line 2: no value for slew 1 Y at grid point 0 0, so its measure failed}

test char-3.6 {output that stops early fails} -body {
    snarl::char::parse "@ leakage 0 1.2E-12\n" $inverterPlan $typical
} -returnCodes error -result {snarl__inv_1: ngspice stops before its last line}

test char-3.7 {a missing value fails, never taken as zero} -body {
    snarl::char::parse "@ leakage 0 1.2E-12\n@ done\n" $inverterPlan $typical
} -returnCodes error -result {snarl__inv_1: ngspice has no value for leakage 1}

test char-3.8 {a warning voids the run} -body {
    snarl::char::parse "Warning: singular matrix:  check nodes a and y\n@ done\n" $inverterPlan $typical
} -returnCodes error -match glob -result {*line 1: Warning: singular matrix*}

# Plans
test char-4.1 {a walk that misses an arc is refused} -setup {
    rename snarl::char::walk walk_kept
    proc snarl::char::walk {cell} { return {0 1} }
} -body {
    snarl::char::plan snarl__inv_1
} -cleanup {
    rename snarl::char::walk {}
    rename walk_kept snarl::char::walk
} -returnCodes error -result {snarl__inv_1: the walk leaves 1 arcs unmeasured: A fall to Y from vector 1}

test char-4.2 {every step of a plan switches one input and lists its arcs} -body {
    set plan [snarl::char::plan snarl__a21oi_1]
    set count 0
    foreach step [dict get $plan steps] {
        incr count [llength [dict get $step arcs]]
    }
    list $count [llength [snarl::char::arcs snarl__a21oi_1]]
} -result {10 10}

test char-4.3 {each measured step has one copy of the cell that rests at its from-vector and switches once} -body {
    set plan [snarl::char::plan snarl__a21oi_1]
    set deck [snarl::char::restDeck $plan $typical -netlist a21oi.spice -models {} -slews {0.12} -loads {0.005}]
    set problems {}
    set copies 0
    set step 0
    foreach record [dict get $plan steps] {
        set copy [regexp -inline -line "^Xrest$step .*\$" $deck]
        set source [regexp -inline -line "^Vrest${step}_in .*\$" $deck]
        if {![llength [dict get $record arcs]]} {
            if {[llength $copy] || [llength $source]} { lappend problems "step $step has a copy but no arc" }
            incr step
            continue
        }
        incr copies

        # Held inputs at the from-vector, the switched one on its own source
        set nodes [lrange [lindex $copy 0] 1 end-1]
        set index 0
        foreach pin [dict get $plan inputs] node [lrange $nodes 0 2] {
            set level [snarl::char::bit [dict get $record from] $index 3]
            if {$pin eq [dict get $record input]} {
                set expected rest${step}_$pin
            } else {
                set expected [expr {$level ? "rest_high" : "rest_low"}]
            }
            if {$node ne $expected} { lappend problems "step $step: $pin on $node, not $expected" }
            incr index
        }
        if {[lrange $nodes 3 end] ne "VGND VNB rest_VPWR rest_VPWR rest${step}_Y"} {
            lappend problems "step $step: supplies and output on [lrange $nodes 3 end]"
        }

        # One ramp, at the start of the first step
        regexp {PWL\(([^)]*)\)} [lindex $source 0] -> points
        set index [lsearch -exact [dict get $plan inputs] [dict get $record input]]
        set before [expr {[snarl::char::bit [dict get $record from] $index 3] * 1.8}]
        set after [expr {[snarl::char::bit [dict get $record to] $index 3] * 1.8}]
        set start [snarl::char::stepStart 0]
        if {[llength $points] != 6 || [lindex $points 1] != $before || [lindex $points 3] != $before
                || [lindex $points 5] != $after || abs([lindex $points 2] - $start * 1e-9) > 1e-15} {
            lappend problems "step $step: PWL $points"
        }
        incr step
    }
    set walk [snarl::char::deck $plan $typical -netlist a21oi.spice -models {} -slews {0.12} -loads {0.005}]
    list $copies [llength [regexp -all -inline -line {^Xrest} $deck]] $problems \
        [regexp -all -line {^X} $walk] [regexp -all -line {^source rest\.sp$} $walk]
} -result {10 10 {} 1 1}

# Slowest side state, in both orders
set early {{1.0 5.0} {2.0 6.0}}
set late {{2.0 4.0} {1.0 7.0}}

test char-5.1 {the slowest table is chosen at each grid point} -body {
    snarl::char::slowest [list $early $late]
} -result {{1 0} {0 1}}

test char-5.2 {the slowest table is chosen at each grid point in the other order} -body {
    snarl::char::slowest [list $late $early]
} -result {{0 1} {1 0}}

proc side_arc {side delay transition energy} {
    return [dict create input B1 output Y side $side input_edge rise output_edge fall \
        delay $delay transition $transition energy $energy]
}

proc default_group {arcs} {
    set figures [dict create inputs {B1} outputs {Y} slews {0.01 1.5} loads {0.001 0.05} arcs $arcs]
    foreach group [snarl::char::groups $figures] {
        if {![llength [dict get $group side]]} {
            return [list [dict get $group fall delay] [dict get $group fall transition] [dict get $group fall energy]]
        }
    }
}

test char-5.3 {the default group takes the slowest delay and slew and the energy of the slowest delay} -body {
    default_group [list [side_arc {{A1 0}} $early {{12 50} {20 62}} {{100 500} {200 600}}] \
        [side_arc {{A1 1}} $late {{11 51} {21 61}} {{101 501} {201 601}}]]
} -result {{{2.0 5.0} {2.0 7.0}} {{12 51} {21 62}} {{101 500} {200 601}}}

test char-5.4 {the default group is the same with the side states in the other order} -body {
    default_group [list [side_arc {{A1 1}} $late {{11 51} {21 61}} {{101 501} {201 601}}] \
        [side_arc {{A1 0}} $early {{12 50} {20 62}} {{100 500} {200 600}}]]
} -result {{{2.0 5.0} {2.0 7.0}} {{12 51} {21 62}} {{101 500} {200 601}}}

# Walk against the copy at rest, in both orders
proc slower_of {walkDelay restDelay walkSlew restSlew} {
    set values [dict create {0 0 delay 3 Y} $walkDelay {0 0 rest_delay 3 Y} $restDelay \
        {0 0 slew 3 Y} $walkSlew {0 0 rest_slew 3 Y} $restSlew]
    return [lmap value [snarl::char::Slower $values {0 0} 3 Y] {format %.4g $value}]
}

test char-5.8 {a copy at rest with the slower delay gives the delay, and the walk the slower slew} -body {
    slower_of 2.5e-10 2.7e-10 1.3e-10 1.2e-10
} -result {0.27 0.13}

test char-5.9 {the walk with the slower delay gives the delay, and the copy at rest the slower slew} -body {
    slower_of 2.7e-10 2.5e-10 1.2e-10 1.3e-10
} -result {0.27 0.13}

test char-5.5 {timing sense follows the edges} -body {
    list [snarl::char::sense {{rise fall} {fall rise}}] [snarl::char::sense {{rise rise} {fall fall}}] \
        [snarl::char::sense {{rise rise} {rise fall}}]
} -result {negative_unate positive_unate non_unate}

test char-5.6 {Liberty functions bind every group in parentheses} -body {
    list [snarl::char::functions snarl__a21oi_1] [snarl::char::functions snarl__ha_1] \
        [snarl::char::libertyExpression [dict get [snarl::char::ParseFunction "Y = A&B^C|!D" {A B C D}] Y]]
} -result {{Y !((A1&A2)|B1)} {COUT (A&B) SUM (A^B)} (((A&B)^C)|!D)}

test char-5.7 {a Liberty function is refused for a garbled or unknown cell} -setup {
    source [file join [file dirname [file normalize [info script]]] cases arcs_cells.tcl]
} -body {
    list [catch {snarl::char::functions case__dangling_1}] [catch {snarl::char::functions nokit__inv_1}]
} -result {1 1}

# Hand calculations on the switch inverter. Its switches never conduct
# together, so every figure follows from its elements alone: Y has 2 fF to
# VGND and 1 fF to VPWR, A has 3 fF, the pull-up is 4 kohm and the pull-down
# 2 kohm, and 10 Meg leaks from VPWR while Y is low. Each switch closes
# 0.35 V past the input's midpoint.
lazy switchFigures {figures_of [characterise_case char_switch_inv.spice] snarl__inv_1}
set vdd [dict get $typical vdd]

test char-6.1 {pin capacitance is the 3 fF on A for both edges, within 1%} -body {
    set pin [dict get $switchFigures pins A]
    list [within [dict get $pin rise] 0.003 0.01] [within [dict get $pin fall] 0.003 0.01]
} -result {1 1}

test char-6.2 {rise energy is the 2 fF to VGND times V squared, within 2%, at every load} -body {
    set energy [lindex [dict get [arc_of $switchFigures rise] energy] 0]
    lmap value $energy {within $value [expr {0.002 * $vdd * $vdd}] 0.02}
} -result {1 1 1 1 1}

test char-6.3 {fall energy is the 1 fF to VPWR times V squared once leakage is taken off, within 2%} -body {
    set energy [lindex [dict get [arc_of $switchFigures fall] energy] 0]
    lmap value $energy {within $value [expr {0.001 * $vdd * $vdd}] 0.02}
} -result {1 1 1 1 1}

test char-6.4 {leakage is V squared over 10 Meg with A high, and nearly nothing with A low} -body {
    lassign [dict get $switchFigures leakage] low high
    list [expr {$low < 1e-3}] [within $high [expr {$vdd * $vdd / 10.002e6 * 1e9}] 0.01]
} -result {1 1}

test char-6.5 {output slews are ln 4 times R C of their own switch at each load, within 3%} -body {
    set loads [dict get $switchFigures loads]
    set result {}
    foreach edge {rise fall} resistance {4e3 2e3} {
        set slews [lindex [dict get [arc_of $switchFigures $edge] transition] 0]
        foreach load $loads slew $slews {
            set expected [expr {log(4) * $resistance * (3e-15 + $load * 1e-12) * 1e9}]
            lappend result [within $slew $expected 0.03]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test char-6.6 {delays at the sharpest slew are the input's way to its switch plus ln 2 R C, within 3%} -body {
    set slew [lindex [dict get $switchFigures slews] 0]
    set ramp [expr {$slew / 0.6}]
    set loads [dict get $switchFigures loads]
    set result {}
    foreach edge {rise fall} resistance {4e3 2e3} {
        set delays [lindex [dict get [arc_of $switchFigures $edge] delay] 0]
        foreach load $loads delay $delays {
            set expected [expr {0.35 / 1.8 * $ramp + log(2) * $resistance * (3e-15 + $load * 1e-12) * 1e9}]
            lappend result [within $delay $expected 0.03]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

# A cell with outputs and no inputs, on a resistor tie whose only static
# current is the 10 Meg from VPWR to VGND
proc characterise_tie {netlist} {
    return [snarl::char::characterise snarl__conb_1 -corners [list $::typical] \
        -netlists [list snarl__conb_1 [case $netlist]] -models {} \
        -runs [file join $::scratch runs-$netlist] -jobs 1 -log quiet]
}
lazy tieResult {characterise_tie char_tie.spice}
lazy tieFigures {figures_of $tieResult snarl__conb_1}

test char-8.1 {a cell with no inputs has no arcs and one leakage of V squared over 10 Meg, within 1%} -body {
    list [dict get $tieFigures arcs] [dict get $tieFigures pins] [llength [dict get $tieFigures leakage]] \
        [within [lindex [dict get $tieFigures leakage] 0] [expr {$vdd * $vdd / 10e6 * 1e9}] 0.01] \
        [file exists [file join $scratch runs-char_tie.spice char-snarl__conb_1-tt_025C_1v80 rest.sp]]
} -result {{} {} 1 1 0}

test char-8.2 {a tie's Liberty gives constant functions and the cell's leakage, with no timing or leakage states} -body {
    set library [lindex [liberty_groups [liberty_read [snarl::char::liberty $typical snarl__conb_1 \
        [dict get $tieResult figures tt_025C_1v80] char.test]] library] 0]
    set cell [lindex [liberty_groups $library cell snarl__conb_1] 0]
    set pins [lmap name {HI LO} {
        set pin [lindex [liberty_groups $cell pin $name] 0]
        list [liberty_attribute $pin direction] [liberty_attribute $pin function] \
            [llength [liberty_groups $pin timing]] [llength [liberty_groups $pin internal_power]]
    }]
    list $pins [llength [liberty_groups $cell leakage_power]] [llength [liberty_groups $cell pg_pin]] \
        [liberty_attribute $cell area] \
        [within [liberty_attribute $cell cell_leakage_power] [expr {$vdd * $vdd / 10e6 * 1e9}] 0.01]
} -result {{{output 1 0 0} {output 0 0 0}} 0 4 3.2844 1}

test char-8.3 {a tie's Verilog model has no specify block} -body {
    set model [snarl::char::verilog snarl__conb_1 [file join $root verilog logic snarl__conb_1.v] $tieFigures char.test]
    list [regexp {endspecify} $model] [regexp {no timing arcs, so it has no specify block} $model] \
        [regexp {assign HI = 1'b1;} $model] [regexp {assign LO = 1'b0;} $model]
} -result {0 1 1 1}

test char-8.4 {a tie whose output does not hold its level fails and names it} -body {
    characterise_tie char_tie_stuck.spice
} -returnCodes error -match glob -result {*snarl__conb_1: output LO is at 1.8 V at the operating point, where it should hold 0.0 V}

# One real cell at the typical corner on a small grid, with the specify
# point on a different row and column, so that swapped axes show
set realSlews {0.01 0.12 1.5}
set realLoads {0.0005 0.0016 0.005}
lazy realResult {snarl::char::characterise snarl__a21oi_1 -corners [list $typical] \
    -runs [file join $scratch runs-a21oi] -jobs 1 -slews $realSlews -loads $realLoads}
lazy realFigures {figures_of $realResult snarl__a21oi_1}

# Gate capacitance of PIN from the extracted netlist. Cox is that of the
# kit's 1.8 V devices (toxe 4.148 nm, epsrox 3.9). A wire capacitance to
# the output counts twice, since the output swings the other way.
proc hand_capacitance {netlist pin output} {
    set oxide [expr {3.9 * 8.854e-12 / 4.148e-9 * 1e3}]
    set total 0.0
    foreach line [split [read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words 2] eq $pin} {
            regexp {\mw=([0-9.]+)} $line -> width
            regexp {\ml=([0-9.]+)} $line -> length
            set total [expr {$total + $oxide * $width * $length}]
        }
        if {[string match Cw* [lindex $words 0]] && $pin in [lrange $words 1 2]} {
            set weight [expr {$output in [lrange $words 1 2] ? 2 : 1}]
            set total [expr {$total + $weight * [lindex $words 3] * 1e15}]
        }
    }
    return $total
}

test char-7.1 {B1 of snarl__a21oi_1 has the gate and wire capacitance of its netlist, within 15%} -body {
    set hand [hand_capacitance [file join $root build extracted snarl__a21oi_1.spice] B1 Y]
    set pin [dict get $realFigures pins B1]
    set measured [expr {([dict get $pin rise] + [dict get $pin fall]) / 2.0 * 1e3}]
    list [expr {$hand > 1.5 && $hand < 3.0}] [within $measured $hand 0.15]
} -result {1 1}

test char-7.2 {each specify delay of snarl__a21oi_1 is exactly its Liberty entry} -body {
    set command "char.test"
    set libertyPath [file join $scratch real.lib]
    set verilogPath [file join $scratch real.v]
    set channel [open $libertyPath w]
    puts -nonewline $channel [snarl::char::liberty $typical snarl__a21oi_1 \
        [dict get $realResult figures tt_025C_1v80] $command]
    close $channel
    set channel [open $verilogPath w]
    puts -nonewline $channel [snarl::char::verilog snarl__a21oi_1 \
        [file join $root verilog logic snarl__a21oi_1.v] $realFigures $command]
    close $channel

    # Find the grid point that the model claims
    set model [read_file $verilogPath]
    if {![regexp {at input slew ([0-9.]+) ns and load ([0-9.]+) pF} $model -> slew load]} {
        error "the model names no grid point"
    }

    # Compare each path with the default timing group of its pin
    set library [lindex [liberty_groups [liberty_read [read_file $libertyPath]] library] 0]
    set cell [lindex [liberty_groups $library cell snarl__a21oi_1] 0]
    set output [lindex [liberty_groups $cell pin Y] 0]
    set compared {}
    foreach {all input rise fall} [regexp -all -inline {\((\w+) => Y\) = \(([^,]+), ([^)]+)\);} $model] {
        set found 0
        foreach timing [liberty_groups $output timing] {
            if {[liberty_attribute $timing related_pin] ne $input || [liberty_attribute $timing when] ne {}} { continue }
            incr found
            foreach edge {rise fall} claimed [list $rise $fall] {
                set table [lindex [liberty_groups $timing cell_$edge] 0]
                set slews [lmap value [split [join [liberty_attribute $table index_1]] ,] {string trim $value}]
                set loads [lmap value [split [join [liberty_attribute $table index_2]] ,] {string trim $value}]
                set row [lsearch -exact -real $slews $slew]
                set column [lsearch -exact -real $loads $load]
                set entry [string trim [lindex [split [lindex [liberty_attribute $table values] $row] ,] $column]]
                lappend compared [expr {$row >= 0 && $column >= 0 && $entry eq $claimed}]
            }
        }
        if {$found != 1} { error "$input has $found default timing groups" }
    }
    set compared
} -result {1 1 1 1 1 1}

# A grid that is not square, so that a template named the wrong way round
# shows, on the switch inverter
test char-5.10 {a library on 3 slews and 2 loads names its templates 3x2, and each table has its template's size} -body {
    set figures [dict get [characterise_case char_switch_inv.spice -slews {0.01 0.12 1.5} \
        -loads {0.0005 0.005} -runs [file join $scratch runs-oblong]] figures tt_025C_1v80]
    set library [lindex [liberty_groups [liberty_read [snarl::char::liberty $typical snarl__inv_1 \
        $figures char.test]] library] 0]
    set sizes [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach statement $library {
            if {[lindex $statement 0] ne "group" || [lindex $statement 1] ne $kind} { continue }
            set body [lindex $statement 3]
            dict set sizes [lindex $statement 2] [list \
                [llength [split [join [liberty_attribute $body index_1]] ,]] \
                [llength [split [join [liberty_attribute $body index_2]] ,]]]
        }
    }
    set problems {}
    set cell [lindex [liberty_groups $library cell snarl__inv_1] 0]
    set pin [lindex [liberty_groups $cell pin Y] 0]
    foreach group [concat [liberty_groups $pin timing] [liberty_groups $pin internal_power]] {
        foreach statement $group {
            if {[lindex $statement 0] ne "group"} { continue }
            lassign $statement -> table template body
            set rows [llength [liberty_attribute $body values]]
            set columns [llength [split [lindex [liberty_attribute $body values] 0] ,]]
            if {![dict exists $sizes $template] || [dict get $sizes $template] ne [list $rows $columns]} {
                lappend problems "$table of $rows by $columns on $template"
            }
        }
    }
    list [dict keys $sizes] [dict values $sizes] $problems
} -result {{snarl_delay_3x2 snarl_energy_3x2} {{3 2} {3 2}} {}}

# Cell order
test char-10.1 {named cells are ordered as the description orders them, each once} -body {
    list [snarl::char::order {snarl__tap_1 snarl__inv_1 snarl__tap_1 snarl__maj3i_1}] \
        [snarl::char::order {snarl__maj3i_1 snarl__tap_1 snarl__inv_1 snarl__inv_1}]
} -result {{snarl__maj3i_1 snarl__inv_1 snarl__tap_1} {snarl__maj3i_1 snarl__inv_1 snarl__tap_1}}

test char-10.2 {a cell that is not drawn is refused} -body {
    snarl::char::order {snarl__inv_1 snarl__inv_2}
} -returnCodes error -result {snarl__inv_2 is planned, not drawn, so it has no layout to characterise}

test char-10.3 {a cell that is not described is refused} -body {
    snarl::char::order {snarl__inv_1 nokit__inv_1}
} -returnCodes error -result {no cell nokit__inv_1 in cells/snarl.tcl}

# Fragments, read in a folder of their own
set fragmentFolder [file join $scratch fragments]
set grid {{0.01 0.12} {0.0005 0.005}}
set fragmentLines [list "    cell (\"snarl__inv_1\") \{" "        area : 3.2844;" "    \}"]

proc with_fragment {stamp lines script} {
    file delete -force $::fragmentFolder
    set path [file join $::fragmentFolder [snarl::char::fragmentPath tt_025C_1v80 snarl__inv_1]]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [snarl::char::fragment $stamp $lines]
    close $channel
    set here [pwd]
    cd $::fragmentFolder
    try {
        return [uplevel 1 $script]
    } finally {
        cd $here
    }
}

proc read_inverter {args} {
    set settings [dict merge [dict create -corner $::typical -grid $::grid -source "no netlist"] $args]
    return [snarl::char::readFragment snarl__inv_1 [dict get $settings -corner] \
        {*}[dict get $settings -grid] [dict get $settings -source]]
}

proc inverter_stamp {args} {
    set settings [dict merge [dict create -command "tclsh char/characterise.tcl snarl__inv_1" \
        -corner $::typical -grid $::grid -source "no netlist"] $args]
    return [snarl::char::stamp [dict get $settings -command] [dict get $settings -corner] \
        {*}[dict get $settings -grid] [dict get $settings -source]]
}

test char-11.1 {a fragment made on the same grid, corner and netlist gives its cell group} -body {
    with_fragment [inverter_stamp] $fragmentLines { read_inverter }
} -result $fragmentLines

test char-11.2 {a missing fragment is refused} -body {
    file delete -force $fragmentFolder
    file mkdir $fragmentFolder
    cd $fragmentFolder
    try { read_inverter } finally { cd $root }
} -returnCodes error -result {snarl__inv_1 has no fragment build/lib/cells/tt_025C_1v80/snarl__inv_1.lib}

test char-11.3 {a fragment made on another grid is refused, whichever axis differs} -body {
    list [catch {with_fragment [inverter_stamp -grid {{0.01 0.12} {0.0005 0.0051}}] $fragmentLines read_inverter} one] $one \
        [catch {with_fragment [inverter_stamp -grid {{0.01 0.13} {0.0005 0.005}}] $fragmentLines read_inverter} two] $two
} -result {1 {snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib was made on slews 0.01 0.12 ns and loads 0.0005 0.0051 pF, not on this grid} 1 {snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib was made on slews 0.01 0.13 ns and loads 0.0005 0.005 pF, not on this grid}}

test char-11.4 {a fragment made at other conditions of the corner is refused} -body {
    with_fragment [inverter_stamp -corner [dict replace $typical vdd 1.75]] $fragmentLines read_inverter
} -returnCodes error -result {snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib was made at tt_025C_1v80 (tt, 1.75 V, 25 C), not tt_025C_1v80 (tt, 1.8 V, 25 C)}

test char-11.5 {a fragment made from another netlist is refused} -body {
    with_fragment [inverter_stamp -source "build/extracted/snarl__inv_1.spice of crc32 0000000a"] $fragmentLines {
        read_inverter -source "build/extracted/snarl__inv_1.spice of crc32 0000000b"
    }
} -returnCodes error -result {snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib was made from build/extracted/snarl__inv_1.spice of crc32 0000000a, not the present build/extracted/snarl__inv_1.spice of crc32 0000000b}

test char-11.6 {a fragment whose first line does not read is refused} -body {
    with_fragment "/* Generated on slews 0.01 0.12 */" $fragmentLines read_inverter
} -returnCodes error -result {snarl__inv_1: cannot read the first line of build/lib/cells/tt_025C_1v80/snarl__inv_1.lib}

test char-11.7 {a fragment cut short or holding another cell is refused} -body {
    list [catch {with_fragment [inverter_stamp] [lrange $fragmentLines 0 1] read_inverter} one] $one \
        [catch {with_fragment [inverter_stamp] [lreplace $fragmentLines 0 0 "    cell (\"snarl__inv_2\") \{"] read_inverter} two] $two
} -result {1 {snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib does not hold the cell group of snarl__inv_1} 1 {snarl__inv_1: build/lib/cells/tt_025C_1v80/snarl__inv_1.lib does not hold the cell group of snarl__inv_1}}

test char-11.8 {the netlist of a fragment is named with the checksum of its text} -body {
    set path [file join $scratch netlist.spice]
    set channel [open $path w]
    puts -nonewline $channel "* netlist\n"
    close $channel
    list [snarl::char::netlistSource snarl__inv_1 $path] [snarl::char::netlistSource snarl__tap_1 {}]
} -result [list [format "build/extracted/snarl__inv_1.spice of crc32 %08x" [zlib crc32 "* netlist\n"]] {no netlist}]

# Paths to write
test char-12.1 {a path under folders that do not exist yet can be written} -body {
    snarl::gen::check_path [file join $scratch paths one two three.lib]
} -result [list [file join $scratch paths] [file join $scratch paths one] [file join $scratch paths one two]]

test char-12.2 {a path under a file, or that is a folder, cannot be written} -body {
    file mkdir [file join $scratch paths]
    set file [file join $scratch paths file]
    set channel [open $file w]
    close $channel
    list [catch {snarl::gen::check_path [file join $file deeper x.lib]} one] $one \
        [catch {snarl::gen::check_path [file join $scratch paths]} two] $two
} -result [list 1 "cannot write [file join $scratch paths file deeper x.lib]: [file join $scratch paths file] is not a folder" \
    1 "cannot write [file join $scratch paths]: it is a folder"]

# Settling at the end of each step, on the ngspice output of snarl__inv_1
# from its extracted netlist at tt_025C_1v80, slews 0.01 and 0.12 ns and
# loads 0.0005 and 0.005 pF, kept as it was written. Each test changes one
# parsed value. The limit is 5% of the supply, 0.09 V.
set keptSlews {0.01 0.12}
set keptLoads {0.0005 0.005}
prepare keptValues {snarl::char::parse [read_file [case char_inv_output.txt]] $inverterPlan $typical \
    -slews $keptSlews -loads $keptLoads}

proc kept_figures {args} {
    set values $::keptValues
    foreach {key value} $args {
        if {![dict exists $values $key]} { error "no value $key in the kept output" }
        dict set values $key $value
    }
    return [snarl::char::figures $::inverterPlan $::typical $values -slews $::keptSlews -loads $::keptLoads]
}

test char-13.1 {the kept output of snarl__inv_1 gives both arcs on its grid} -body {
    set figures [kept_figures]
    list [dict get $figures slews] [dict get $figures loads] \
        [lmap arc [dict get $figures arcs] {dict get $arc output_edge}]
} -result {{0.01 0.12} {0.0005 0.005} {fall rise}}

test char-13.2 {an output at mid-supply at the end of a step fails and names the output, step and grid point} -body {
    kept_figures {0 0 level 1 Y} 0.9
} -returnCodes error -result {snarl__inv_1: output Y is at 0.9 V at the end of step 1 (vector 0), where it should settle to 1.8 V, at input slew 0.01 ns and load 0.0005 pF}

test char-13.3 {an output just past the limit at the last grid point fails, on either level} -body {
    list [catch {kept_figures {1 1 level 0 Y} 0.091} low] $low \
        [catch {kept_figures {1 1 level 1 Y} 1.709} high] $high
} -result {1 {snarl__inv_1: output Y is at 0.091 V at the end of step 0 (vector 1), where it should settle to 0.0 V, at input slew 0.12 ns and load 0.005 pF} 1 {snarl__inv_1: output Y is at 1.709 V at the end of step 1 (vector 0), where it should settle to 1.8 V, at input slew 0.12 ns and load 0.005 pF}}

test char-13.4 {an output just inside the limit passes, on either level} -body {
    llength [dict get [kept_figures {1 1 level 0 Y} 0.089 {1 1 level 1 Y} 1.711] arcs]
} -result 2

test char-13.5 {a copy at rest whose output does not settle fails and names the copy} -body {
    kept_figures {0 1 rest_level 0 Y} 0.5
} -returnCodes error -result {snarl__inv_1: output Y of the copy at rest is at 0.5 V at the end of step 0 (vector 1), where it should settle to 0.0 V, at input slew 0.01 ns and load 0.005 pF}

# Outputs at the operating points against the function
proc with_function {cell function script} {
    set kept $snarl::cells
    dict set snarl::cells $cell function $function
    try {
        return [uplevel 1 $script]
    } finally {
        set snarl::cells $kept
    }
}

# Transient lines in the log of the inverter's run NAME
proc walk_lines {name} {
    set log [file join $::scratch runs-$name char-snarl__inv_1-tt_025C_1v80 ngspice.log]
    return [regexp -all -line {^@ \d+ \d+ } [read_file $log]]
}

test char-14.1 {a function of the wrong sense fails at the first operating point, names it and runs no transient} -body {
    set status [with_function snarl__inv_1 {Y = A} {
        catch {characterise_case char_switch_inv.spice -runs [file join $scratch runs-wrong-sense]} message
    }]
    list $status $message [walk_lines wrong-sense]
} -match glob -result {1 {characterisation failed:
snarl__inv_1: build/test/char/runs-wrong-sense/char-snarl__inv_1-tt_025C_1v80/ngspice.log, line *: output Y is at 1.8 V at the operating point of vector 0 (A=0), where its function "Y = A" gives 0.0 V} 0}

test char-14.2 {an output tied high fails at the operating point where the function gives low} -body {
    list [catch {characterise_case char_stuck_high.spice} message] $message [walk_lines char_stuck_high.spice]
} -match glob -result {1 {*snarl__inv_1: *ngspice.log, line *: output Y is at 1.8 V at the operating point of vector 1 (A=1), where its function "Y = !A" gives 0.0 V} 0}

# The kept output with one line replaced
proc kept_parse {from to} {
    set text [read_file [case char_inv_output.txt]]
    if {[string first $from $text] < 0} { error "no line \"$from\" in the kept output" }
    return [snarl::char::parse [string map [list $from $to] $text] $::inverterPlan $::typical \
        -slews $::keptSlews -loads $::keptLoads]
}

test char-14.3 {a level at an operating point just past the limit fails, on either level} -body {
    list [catch {kept_parse "@ static 0 Y 1.8\n" "@ static 0 Y 1.709\n"} high] $high \
        [catch {kept_parse "@ static 1 Y 2.73015E-09\n" "@ static 1 Y 0.091\n"} low] $low
} -result {1 {snarl__inv_1: ngspice, line 17: output Y is at 1.709 V at the operating point of vector 0 (A=0), where its function "Y = !A" gives 1.8 V} 1 {snarl__inv_1: ngspice, line 24: output Y is at 0.091 V at the operating point of vector 1 (A=1), where its function "Y = !A" gives 0.0 V}}

test char-14.4 {a level at an operating point just inside the limit passes, on either level} -body {
    list [dict get [kept_parse "@ static 0 Y 1.8\n" "@ static 0 Y 1.711\n"] {static 0 Y}] \
        [dict get [kept_parse "@ static 1 Y 2.73015E-09\n" "@ static 1 Y 0.089\n"] {static 1 Y}]
} -result {1.711 0.089}

test char-14.5 {a missing, empty or garbled level at an operating point fails} -body {
    lmap to {{} "@ static 1 Y\n" "@ static 1 Z 0\n" "@ static 2 Y 0\n" "@ static 1 Y nan\n"} {
        catch {kept_parse "@ static 1 Y 2.73015E-09\n" $to} message
        set message
    }
} -result {{snarl__inv_1: ngspice has no value for static 1 Y} {snarl__inv_1: ngspice, line 24: no value for the level of Y at the operating point of vector 1} {snarl__inv_1: ngspice, line 24: cannot read "@ static 1 Z 0"} {snarl__inv_1: ngspice, line 24: cannot read "@ static 2 Y 0"} {snarl__inv_1: ngspice, line 24: cannot read "@ static 1 Y nan"}}

test char-14.6 {the message gives every input of the vector, the first input as its top bit} -body {
    snarl::char::parse "@ static 5 Y 1.8\n" [snarl::char::plan snarl__a21oi_1] $typical
} -returnCodes error -result {snarl__a21oi_1: ngspice, line 1: output Y is at 1.8 V at the operating point of vector 5 (A1=1, A2=0, B1=1), where its function "Y = !(A1&A2 | B1)" gives 0.0 V}

# Report the count, and fail the run when any test failed
set failures $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failures ? 1 : 0}]
