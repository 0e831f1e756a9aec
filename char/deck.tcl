# Characterisation decks

namespace eval snarl::char {
    # Input slew (ns, 20 to 80%) and output load (pF) of every table
    variable slews {0.01 0.035 0.12 0.43 1.5}
    variable loads {0.0005 0.0016 0.005 0.016 0.05}

    # Each vector of the walk is held for this long (ns), and every output
    # must settle within 5% of its rail before the next step
    variable stepTime 10

    # Tolerances for figures that hold still with adaptive steps. With the
    # default abstol and chgtol, reltol 1e-4 moved some slews by two thirds.
    # ngspice caps its step at the print step unless told otherwise, so the
    # largest step is given apart. gmin is lowered from 1e-12 S, which
    # passes more current than an hvt device leaks.
    variable options {reltol=1e-5 abstol=1e-14 chgtol=1e-17 gmin=1e-15}
    variable printStep 0.01
    variable largestStep 1

    # Output levels and thresholds, as shares of the swing
    variable delayLevel 0.5
    variable slewLow 0.2
    variable slewHigh 0.8
    variable settled 0.05

    # A number as ngspice prints it
    variable numberForm {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Combined model library of the kit
proc snarl::char::models {} {
    return [file join [snarl::gen::kit] libs.tech combined sky130.lib.spice]
}

# Input vector of CELL's pins, first input first
proc snarl::char::levels {vector count} {
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [bit $vector $index $count]
    }
    return $levels
}

# Steps of the walk of CELL, each with the arcs that it measures
proc snarl::char::plan {cell} {
    set table [truth $cell]
    set inputs [dict get $table inputs]
    set outputs [dict get $table outputs]
    if {![llength $outputs]} {
        error "$cell: no outputs to characterise"
    }
    set sequence [walk $cell]
    if {[lindex $sequence 0] != 0} {
        error "$cell: the walk starts at vector [lindex $sequence 0], not 0"
    }
    set count [llength $inputs]

    # List every step with its switched input
    set steps {}
    foreach from [lrange $sequence 0 end-1] to [lrange $sequence 1 end] {
        set index -1
        for {set position 0} {$position < $count} {incr position} {
            if {($from ^ $to) == (1 << ($count - 1 - $position))} { set index $position }
        }
        if {$index < 0} {
            error "$cell: the walk steps from $from to $to, which is not one input"
        }
        set pin [lindex $inputs $index]
        lappend steps [dict create from $from to $to input $pin \
            edge [expr {[bit $to $index $count] ? "rise" : "fall"}] arcs {}]
    }

    # Place each covered arc on the step that first covers it
    set covered [walk_arcs $sequence $cell]
    set keys {}
    foreach arc $covered {
        set step [dict get $arc step]
        dict set keys [list [dict get $arc from] [dict get $arc to] [dict get $arc output]] $step
        set record [lindex $steps $step]
        if {[dict get $record from] != [dict get $arc from] || [dict get $record to] != [dict get $arc to]} {
            error "$cell: walk_arcs places arc [dict get $arc from] to [dict get $arc to] on step $step, which is another step"
        }
        dict lappend record arcs $arc
        lset steps $step $record
    }

    # Refuse a walk that misses an arc
    set missing {}
    foreach arc [arcs $cell] {
        set key [list [dict get $arc from] [dict get $arc to] [dict get $arc output]]
        if {![dict exists $keys $key]} {
            lappend missing "[dict get $arc input] [dict get $arc input_edge] to [dict get $arc output] from vector [dict get $arc from]"
        }
    }
    if {[llength $missing]} {
        error "$cell: the walk leaves [llength $missing] arcs unmeasured: [join $missing {; }]"
    }

    return [dict create cell $cell inputs $inputs outputs $outputs rows [dict get $table rows] \
        function [snarl::get $cell function] sequence $sequence steps $steps]
}

# Start of step INDEX (from 0), in ns
proc snarl::char::stepStart {index} {
    variable stepTime
    return [expr {($index + 1) * $stepTime}]
}

# PWL points of PIN over the walk, for a ramp of RAMP ns from rail to rail
proc snarl::char::pwl {plan pin ramp vdd} {
    set inputs [dict get $plan inputs]
    set index [lsearch -exact $inputs $pin]
    set count [llength $inputs]
    set level [expr {[bit [lindex [dict get $plan sequence] 0] $index $count] * $vdd}]
    set points [list 0 $level]
    set step 0
    foreach record [dict get $plan steps] {
        if {[dict get $record input] eq $pin} {
            set start [stepStart $step]
            set next [expr {[bit [dict get $record to] $index $count] * $vdd}]
            lappend points [Seconds $start] $level [Seconds [expr {$start + $ramp}]] $next
            set level $next
        }
        incr step
    }
    return $points
}

proc snarl::char::Seconds {nanoseconds} {
    return [format %.10ge-9 $nanoseconds]
}

# Names in the deck
proc snarl::char::sourceName {pin} { return "Vin_$pin" }
proc snarl::char::loadName {pin} { return "Cload_$pin" }
proc snarl::char::chargeNode {name} { return "charge_$name" }
proc snarl::char::restNode {step pin} { return "rest${step}_$pin" }
proc snarl::char::restSource {step} { return "Vrest${step}_in" }
proc snarl::char::restLoad {step pin} { return "Cload_rest${step}_$pin" }

# Steps of PLAN that measure an arc, each of which has a copy at rest
proc snarl::char::restSteps {plan} {
    set found {}
    set step 0
    foreach record [dict get $plan steps] {
        if {[llength [dict get $record arcs]]} { lappend found $step }
        incr step
    }
    return $found
}

# PWL points of the switched input of the copy at rest for STEP, which
# switches at the start of the first step
proc snarl::char::restPwl {plan step ramp vdd} {
    set record [lindex [dict get $plan steps] $step]
    set inputs [dict get $plan inputs]
    set index [lsearch -exact $inputs [dict get $record input]]
    set count [llength $inputs]
    set before [expr {[bit [dict get $record from] $index $count] * $vdd}]
    set after [expr {[bit [dict get $record to] $index $count] * $vdd}]
    set start [stepStart 0]
    return [list 0 $before [Seconds $start] $before [Seconds [expr {$start + $ramp}]] $after]
}

# Lines of the copy of the cell that rests at the from-vector of STEP and
# switches its input once
proc snarl::char::restCopy {plan step ramp vdd load} {
    set cell [dict get $plan cell]
    set inputs [dict get $plan inputs]
    set record [lindex [dict get $plan steps] $step]
    set switched [dict get $record input]
    set count [llength $inputs]

    # Tie each port to its own node, a held level or a shared rail
    set nodes {}
    foreach port [snarl::ports $cell] {
        set index [lsearch -exact $inputs $port]
        if {$port eq $switched || $port in [dict get $plan outputs]} {
            lappend nodes [restNode $step $port]
        } elseif {$index >= 0} {
            lappend nodes [expr {[bit [dict get $record from] $index $count] ? "rest_high" : "rest_low"}]
        } elseif {$port in {VPWR VPB}} {
            lappend nodes rest_VPWR
        } else {
            lappend nodes $port
        }
    }

    set lines [list "[restSource $step] [restNode $step $switched] 0 PWL([restPwl $plan $step $ramp $vdd])" \
        "Xrest$step $nodes $cell"]
    foreach pin [dict get $plan outputs] {
        lappend lines "[restLoad $step $pin] [restNode $step $pin] 0 [format %.6ge-12 $load]"
    }
    return $lines
}

# Measures of step STEP at grid POINT, from START to END in ns: delay and
# slew of each arc of RECORD and the level of every output at the end.
# NODES names the node of each pin, and the copies at rest mark their
# measures with the tag rest.
proc snarl::char::StepMeasures {point step record outputs nodes tag start end vdd} {
    variable delayLevel
    variable slewLow
    variable slewHigh
    set half [expr {$delayLevel * $vdd}]
    set low [expr {$slewLow * $vdd}]
    set high [expr {$slewHigh * $vdd}]
    set start [Seconds $start]
    set end [Seconds $end]
    set measure [expr {$tag eq {} ? {} : [string index $tag 0]}]
    set key [expr {$tag eq {} ? {} : "${tag}_"}]
    set input [dict get $nodes [dict get $record input]]
    set inputEdge [dict get $record edge]

    set lines {}
    foreach arc [dict get $record arcs] {
        set output [dict get $arc output]
        set outputEdge [dict get $arc output_edge]
        set node [dict get $nodes $output]
        set name "${output}_$step"
        if {$outputEdge eq "rise"} {
            lassign [list $low $high] first second
        } else {
            lassign [list $high $low] first second
        }
        lappend lines \
            "meas tran ${measure}d_$name trig v($input) val=$half td=$start $inputEdge=1 targ v($node) val=$half td=$start $outputEdge=1" \
            "echo \"@ $point ${key}delay $step $output \$&${measure}d_$name\"" \
            "meas tran ${measure}s_$name trig v($node) val=$first td=$start $outputEdge=1 targ v($node) val=$second td=$start $outputEdge=1" \
            "echo \"@ $point ${key}slew $step $output \$&${measure}s_$name\""
    }
    foreach output $outputs {
        lappend lines "meas tran ${measure}v_${output}_$step find v([dict get $nodes $output]) at=$end" \
            "echo \"@ $point ${key}level $step $output \$&${measure}v_${output}_$step\""
    }
    return $lines
}

# Title, models, netlist, temperature and options of a deck
proc snarl::char::Head {title corner settings} {
    variable options
    set lines [list "* $title, written by snarl::char"]
    if {[dict get $settings -models] ne {}} {
        lappend lines ".lib \"[dict get $settings -models]\" [dict get $corner process]"
    }
    lappend lines ".include \"[dict get $settings -netlist]\"" \
        ".temp [dict get $corner temp]" \
        ".options [join $options]" {}
    return $lines
}

# Deck that plays the walk of PLAN at CORNER over every grid point
# Options: -netlist PATH, -models PATH ("" for none), -slews, -loads
proc snarl::char::deck {plan corner args} {
    variable slews
    variable loads
    variable printStep
    variable largestStep
    variable slewLow
    variable slewHigh
    variable stepTime
    variable settled
    set cell [dict get $plan cell]
    set settings [dict merge [dict create -netlist {} -models [models] -slews $slews -loads $loads] $args]
    set inputs [dict get $plan inputs]
    set outputs [dict get $plan outputs]
    set rows [dict get $plan rows]
    set steps [dict get $plan steps]
    set vdd [dict get $corner vdd]
    set count [llength $inputs]

    # Write the title and load the models
    set lines [Head "$cell at [dict get $corner name]" $corner $settings]

    # Drive the supplies and inputs, and load every output
    lappend lines "VVPWR VPWR 0 $vdd" "VVPB VPB 0 $vdd" "VVGND VGND 0 0" "VVNB VNB 0 0"
    set firstRamp [expr {[lindex [dict get $settings -slews] 0] / ($slewHigh - $slewLow)}]
    foreach pin $inputs {
        lappend lines "[sourceName $pin] $pin 0 PWL([pwl $plan $pin $firstRamp $vdd])"
    }
    lappend lines "X1 [snarl::ports $cell] $cell"
    foreach pin $outputs {
        lappend lines "[loadName $pin] $pin 0 [format %.6ge-12 [lindex [dict get $settings -loads] 0]]"
    }

    # Integrate the charge that the supplies and inputs deliver, in fC.
    # ngspice integrates the current within its own tolerances, where a
    # measure over the saved time points was up to 9% off on fast edges. A
    # gate holds the integrators at 0 V in every operating point and opens
    # over the first 2 ps, and each resistor only gives its node a DC path.
    lappend lines "Vcharge_gate charge_gate 0 PWL(0 0 1e-12 0 2e-12 1)"
    set currents [list supply "i(VVPWR)+i(VVPB)"]
    foreach pin $inputs {
        lappend currents $pin "i([sourceName $pin])"
    }
    foreach {name current} $currents {
        set node [chargeNode $name]
        lappend lines "B$node 0 $node I=-($current)*v(charge_gate)" \
            "C$node $node 0 1e-15" "R$node $node 0 1e12"
    }

    # Measure leakage in every input state
    lappend lines {} .control
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        foreach pin $inputs level [levels $vector $count] {
            lappend lines "alter @[sourceName $pin]\[pwl\] = \[ 0 [expr {$level * $vdd}] 1 [expr {$level * $vdd}] \]"
        }
        lappend lines op \
            "let leakage = -(i(VVPWR) + i(VVPB))" \
            "echo \"@ leakage $vector \$&leakage\""

        # Read the outputs of a cell without inputs, which has no walk
        if {!$count} {
            foreach pin $outputs {
                lappend lines "let held_$pin = v($pin)" "echo \"@ held $pin \$&held_$pin\""
            }
        }

        # Read every output against the function. ngspice quits at the
        # first that differs, so that a wrong function or netlist fails
        # before the transients.
        if {$count} {
            foreach pin $outputs level [lindex $rows $vector] {
                lappend lines "let static_$pin = v($pin)" "echo \"@ static $vector $pin \$&static_$pin\"" \
                    [format "if abs(static_%s - %.6g) > %.6g" $pin [expr {$level * $vdd}] [expr {$settled * $vdd}]] \
                    quit end
            }
        }
        lappend lines "destroy all"
    }
    if {![llength $steps]} {
        lappend lines "echo \"@ done\"" .endc .end
        return "[join $lines \n]\n"
    }

    # Run each transient past the last step, so that no measure falls on
    # its last time point
    set stop [Seconds [expr {[stepStart [llength $steps]] + $stepTime / 10.0}]]
    set slewIndex 0
    foreach slew [dict get $settings -slews] {
        set ramp [expr {$slew / ($slewHigh - $slewLow)}]
        set loadIndex 0
        foreach load [dict get $settings -loads] {
            set point "$slewIndex $loadIndex"
            foreach pin $inputs {
                lappend lines "alter @[sourceName $pin]\[pwl\] = \[ [pwl $plan $pin $ramp $vdd] \]"
            }
            foreach pin $outputs {
                lappend lines "alter [loadName $pin] capacitance=[format %.6ge-12 $load]"
            }
            lappend lines "tran [Seconds $printStep] $stop 0 [Seconds $largestStep]"

            # Read the charge at the start of every step and at the end
            for {set step 0} {$step <= [llength $steps]} {incr step} {
                set at [Seconds [stepStart $step]]
                foreach name [list supply {*}$inputs] {
                    lappend lines "meas tran q_${name}_$step find v([chargeNode $name]) at=$at" \
                        "echo \"@ $point charge $step $name \$&q_${name}_$step\""
                }
            }

            # Measure delay and slew of every arc, and every output at the end of each step
            set step 0
            foreach record $steps {
                set nodes [dict create]
                foreach pin [concat $inputs $outputs] { dict set nodes $pin $pin }
                lappend lines {*}[StepMeasures $point $step $record $outputs $nodes {} \
                    [stepStart $step] [stepStart [expr {$step + 1}]] $vdd]
                incr step
            }
            lappend lines "destroy all"
            incr loadIndex
        }
        incr slewIndex
    }

    # Load the copies at rest as a second circuit and run them over the grid
    lappend lines "source [restFile]"
    set stop [Seconds [expr {[stepStart 1] + $stepTime / 10.0}]]
    set slewIndex 0
    foreach slew [dict get $settings -slews] {
        set ramp [expr {$slew / ($slewHigh - $slewLow)}]
        set loadIndex 0
        foreach load [dict get $settings -loads] {
            set point "$slewIndex $loadIndex"
            foreach step [restSteps $plan] {
                lappend lines "alter @[restSource $step]\[pwl\] = \[ [restPwl $plan $step $ramp $vdd] \]"
                foreach pin $outputs {
                    lappend lines "alter [restLoad $step $pin] capacitance=[format %.6ge-12 $load]"
                }
            }
            lappend lines "tran [Seconds $printStep] $stop 0 [Seconds $largestStep]"

            # Measure every arc, and every output at the end of the step
            foreach step [restSteps $plan] {
                set record [lindex $steps $step]
                set nodes [dict create]
                foreach pin [concat [dict get $record input] $outputs] {
                    dict set nodes $pin [restNode $step $pin]
                }
                lappend lines {*}[StepMeasures $point $step $record $outputs $nodes rest \
                    [stepStart 0] [stepStart 1] $vdd]
            }
            lappend lines "destroy all"
            incr loadIndex
        }
        incr slewIndex
    }
    lappend lines "echo \"@ done\"" .endc .end
    return "[join $lines \n]\n"
}

# File of the second circuit, in the run folder
proc snarl::char::restFile {} { return rest.sp }

# Second circuit of the session of PLAN at CORNER, with a copy of the cell
# for each measured step. Options as for deck. Each copy is held at its
# from-vector from time zero, so that the operating point sets its inner
# nodes as in a cell at rest, where the walk leaves them as earlier steps
# did.
proc snarl::char::restDeck {plan corner args} {
    variable slews
    variable loads
    variable slewHigh
    variable slewLow
    set cell [dict get $plan cell]
    set settings [dict merge [dict create -netlist {} -models [models] -slews $slews -loads $loads] $args]
    set vdd [dict get $corner vdd]

    # Write the title and load the models
    set lines [Head "$cell at [dict get $corner name] from rest" $corner $settings]

    # Hold the supplies and the side inputs, and add every copy
    lappend lines "Vrest_VPWR rest_VPWR 0 $vdd" "VVGND VGND 0 0" "VVNB VNB 0 0" \
        "Vrest_high rest_high 0 $vdd" "Vrest_low rest_low 0 0"
    set ramp [expr {[lindex [dict get $settings -slews] 0] / ($slewHigh - $slewLow)}]
    set load [lindex [dict get $settings -loads] 0]
    foreach step [restSteps $plan] {
        lappend lines {*}[restCopy $plan $step $ramp $vdd $load]
    }
    lappend lines .end
    return "[join $lines \n]\n"
}
