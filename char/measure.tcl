# Figures from ngspice output

namespace eval snarl::char {
    # Lines that void a session. Any line that names an error or a warning
    # counts, as do the solver's complaints that carry neither word.
    variable fatalPatterns {
        {(?i)\merror\M}
        {(?i)\mwarning\M}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)\maborted\M}
        {(?i)could not find}
        {(?i)failed!}
    }
}

# Number and text of the first line of OUTPUT that voids the run, or ""
proc snarl::char::firstFault {output} {
    variable fatalPatterns
    set number 0
    foreach line [split $output \n] {
        incr number
        foreach pattern $fatalPatterns {
            if {[regexp $pattern $line]} {
                return [list $number [string trim $line]]
            }
        }
    }
    return {}
}

# Every "@" line of OUTPUT as a dict, checked against what PLAN asks for
# at CORNER
proc snarl::char::parse {output plan corner args} {
    variable slews
    variable loads
    variable settled
    variable numberForm
    set settings [dict merge [dict create -slews $slews -loads $loads -source ngspice] $args]
    set source [dict get $settings -source]
    set cell [dict get $plan cell]
    set inputs [dict get $plan inputs]
    set outputs [dict get $plan outputs]
    set rows [dict get $plan rows]
    set steps [dict get $plan steps]
    set vdd [dict get $corner vdd]

    # Check the outputs at each operating point against the function first,
    # because the deck quits at the first output that differs
    set number 0
    foreach line [split $output \n] {
        incr number
        if {![regexp {^@ static ([0-9]+) (\S+) (\S+)\s*$} $line -> vector pin value]} { continue }
        set index [lsearch -exact $outputs $pin]
        if {![regexp {^(0|[1-9][0-9]*)$} $vector] || $vector >= [llength $rows] || $index < 0
                || ![regexp $numberForm $value]} {
            error "$cell: $source, line $number: cannot read \"$line\""
        }
        set level [expr {[lindex $rows $vector $index] * $vdd}]
        if {abs($value - $level) > $settled * $vdd} {
            set state [join [lmap input $inputs bit [levels $vector [llength $inputs]] {string cat $input = $bit}] {, }]
            error "$cell: $source, line $number: output $pin is at $value V at the operating point of\
                vector $vector ($state), where its function \"[dict get $plan function]\" gives $level V"
        }
    }

    # Stop at the first line that voids the run
    set fault [firstFault $output]
    if {$fault ne {}} {
        error "$cell: $source, line [lindex $fault 0]: [lindex $fault 1]"
    }

    # Read every tagged line
    set kinds {charge delay slew level rest_delay rest_slew rest_level}
    set values [dict create]
    set done 0
    set number 0
    foreach line [split $output \n] {
        incr number
        if {[string index $line 0] ne "@"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {@ done}} {
            set done 1
            continue
        }
        if {[lindex $words 1] in {leakage held} && [llength $words] == 4} {
            set key [lrange $words 1 2]
            set value [lindex $words 3]
        } elseif {[lindex $words 1] eq "leakage" && [llength $words] == 3} {
            error "$cell: $source, line $number: no value for the leakage of vector [lindex $words 2], so its operating point failed"
        } elseif {[lindex $words 1] eq "held" && [llength $words] == 3} {
            error "$cell: $source, line $number: no value for the level of [lindex $words 2] at the operating point"
        } elseif {[lindex $words 1] eq "static" && [llength $words] == 5} {
            set key [lrange $words 1 3]
            set value [lindex $words 4]
        } elseif {[lindex $words 1] eq "static" && [llength $words] == 4} {
            error "$cell: $source, line $number: no value for the level of [lindex $words 3] at the operating point of vector [lindex $words 2]"
        } elseif {[llength $words] == 7 && [lindex $words 3] in $kinds} {
            set key [lrange $words 1 5]
            set value [lindex $words 6]
        } elseif {[llength $words] == 6 && [lindex $words 3] in $kinds} {
            error "$cell: $source, line $number: no value for [lrange $words 3 5] at grid point [lrange $words 1 2], so its measure failed"
        } else {
            error "$cell: $source, line $number: cannot read \"$line\""
        }
        if {![regexp $numberForm $value]} {
            error "$cell: $source, line $number: \"$value\" is not a number in \"$line\""
        }
        if {[dict exists $values $key]} {
            error "$cell: $source, line $number: [join $key] is given twice"
        }
        dict set values $key $value
    }
    if {!$done} {
        error "$cell: $source stops before its last line"
    }

    # Check that every value asked for is there, and nothing else
    set wanted {}
    set count [llength $inputs]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        lappend wanted [list leakage $vector]
    }
    if {!$count} {
        foreach output $outputs {
            lappend wanted [list held $output]
        }
    }
    for {set vector 0} {$count && $vector < (1 << $count)} {incr vector} {
        foreach output $outputs {
            lappend wanted [list static $vector $output]
        }
    }
    set gridSlews [expr {[llength $steps] ? [llength [dict get $settings -slews]] : 0}]
    for {set slew 0} {$slew < $gridSlews} {incr slew} {
        for {set load 0} {$load < [llength [dict get $settings -loads]]} {incr load} {
            for {set step 0} {$step <= [llength $steps]} {incr step} {
                foreach name [list supply {*}$inputs] {
                    lappend wanted [list $slew $load charge $step $name]
                }
            }
            set step 0
            foreach record $steps {
                foreach arc [dict get $record arcs] {
                    lappend wanted [list $slew $load delay $step [dict get $arc output]] \
                        [list $slew $load slew $step [dict get $arc output]]
                }
                foreach output $outputs {
                    lappend wanted [list $slew $load level $step $output]
                }
                if {[llength [dict get $record arcs]]} {
                    foreach arc [dict get $record arcs] {
                        lappend wanted [list $slew $load rest_delay $step [dict get $arc output]] \
                            [list $slew $load rest_slew $step [dict get $arc output]]
                    }
                    foreach output $outputs {
                        lappend wanted [list $slew $load rest_level $step $output]
                    }
                }
                incr step
            }
        }
    }
    foreach key $wanted {
        if {![dict exists $values $key]} {
            error "$cell: $source has no value for [join $key]"
        }
    }
    if {[dict size $values] != [llength $wanted]} {
        error "$cell: $source gives [dict size $values] values where [llength $wanted] were asked for"
    }
    return $values
}

# Tables and figures of one cell at one corner from the VALUES of parse.
# Times are in ns, capacitance in pF, energy in pJ and power in nW.
proc snarl::char::figures {plan corner values args} {
    variable slews
    variable loads
    variable stepTime
    variable slewLow
    variable slewHigh
    variable settled
    set settings [dict merge [dict create -slews $slews -loads $loads] $args]
    set cell [dict get $plan cell]
    set inputs [dict get $plan inputs]
    set outputs [dict get $plan outputs]
    set rows [dict get $plan rows]
    set steps [dict get $plan steps]
    set vdd [dict get $corner vdd]
    set count [llength $inputs]
    set slewList [dict get $settings -slews]
    set loadList [dict get $settings -loads]

    # Convert the leakage current of every input state to power
    set leakage {}
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        lappend leakage [expr {$vdd * [dict get $values [list leakage $vector]]}]
    }

    # Check that the outputs of a cell without inputs hold their levels
    if {!$count} {
        foreach output $outputs level [lindex $rows 0] {
            set value [dict get $values [list held $output]]
            if {abs($value - $level * $vdd) > $settled * $vdd} {
                error "$cell: output $output is at $value V at the operating point,\
                    where it should hold [expr {$level * $vdd}] V"
            }
        }
    }

    # Check that every output settles to its truth-table value in every step
    set step 0
    foreach record $steps {
        set expected [lindex $rows [dict get $record to]]
        for {set slew 0} {$slew < [llength $slewList]} {incr slew} {
            for {set load 0} {$load < [llength $loadList]} {incr load} {
                foreach output $outputs level $expected {
                    set value [dict get $values [list $slew $load level $step $output]]
                    if {abs($value - $level * $vdd) > $settled * $vdd} {
                        error "$cell: output $output is at $value V at the end of step $step\
                            (vector [dict get $record to]), where it should settle to [expr {$level * $vdd}] V,\
                            at input slew [lindex $slewList $slew] ns and load [lindex $loadList $load] pF"
                    }
                    if {![llength [dict get $record arcs]]} { continue }
                    set value [dict get $values [list $slew $load rest_level $step $output]]
                    if {abs($value - $level * $vdd) > $settled * $vdd} {
                        error "$cell: output $output of the copy at rest is at $value V at the end of step $step\
                            (vector [dict get $record to]), where it should settle to [expr {$level * $vdd}] V,\
                            at input slew [lindex $slewList $slew] ns and load [lindex $loadList $load] pF"
                    }
                }
            }
        }
        incr step
    }

    # Gather every arc at every grid point
    set arcs {}
    set samples [dict create]
    set step 0
    foreach record $steps {
        set measured [dict get $record arcs]
        if {![llength $measured]} {
            incr step
            continue
        }
        set pin [dict get $record input]
        set leakBefore [lindex $leakage [dict get $record from]]
        set leakAfter [lindex $leakage [dict get $record to]]
        set tables [dict create]
        for {set slew 0} {$slew < [llength $slewList]} {incr slew} {
            set ramp [expr {[lindex $slewList $slew] / ($slewHigh - $slewLow)}]
            for {set load 0} {$load < [llength $loadList]} {incr load} {
                set point [list $slew $load]
                set loadFemto [expr {[lindex $loadList $load] * 1e3}]

                # Take the energy from the supplies over the step, less
                # what they put on a rising load and the leakage of the
                # states before and after the input's midpoint
                set charge [expr {[dict get $values [list $slew $load charge [expr {$step + 1}] supply]]
                    - [dict get $values [list $slew $load charge $step supply]]}]
                set energy [expr {$charge * $vdd}]
                foreach arc $measured {
                    if {[dict get $arc output_edge] eq "rise"} {
                        set energy [expr {$energy - $loadFemto * $vdd * $vdd}]
                    }
                }
                set energy [expr {$energy - 1e6 * ($leakBefore * $ramp / 2.0
                    + $leakAfter * ($stepTime - $ramp / 2.0))}]
                set energy [expr {$energy / [llength $measured]}]

                # Take the input charge over the swing
                set inputCharge [expr {[dict get $values [list $slew $load charge [expr {$step + 1}] $pin]]
                    - [dict get $values [list $slew $load charge $step $pin]]}]
                if {[dict get $record edge] eq "fall"} {
                    set inputCharge [expr {-$inputCharge}]
                }
                dict lappend samples "$pin [dict get $record edge]" [expr {$inputCharge / $vdd * 1e-3}]

                # Take the slower delay and the slower transition of the
                # walk and the copy at rest, and the energy of the walk
                foreach arc $measured {
                    set output [dict get $arc output]
                    lassign [Slower $values $point $step $output] delay transition
                    dict set tables $output delay $point $delay
                    dict set tables $output transition $point $transition
                    dict set tables $output energy $point [expr {$energy * 1e-3}]
                }
            }
        }
        foreach arc $measured {
            set output [dict get $arc output]
            lappend arcs [dict merge $arc [dict create \
                delay [Grid [dict get $tables $output delay] $slewList $loadList] \
                transition [Grid [dict get $tables $output transition] $slewList $loadList] \
                energy [Grid [dict get $tables $output energy] $slewList $loadList]]]
        }
        incr step
    }

    # Average the capacitance of each edge
    set pins [dict create]
    foreach pin $inputs {
        foreach edge {rise fall} {
            if {![dict exists $samples "$pin $edge"]} {
                error "$cell: input $pin never has an arc on its $edge, so it has no $edge capacitance"
            }
            set list [dict get $samples "$pin $edge"]
            dict set pins $pin $edge [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
        }
    }

    return [dict create cell $cell corner [dict get $corner name] inputs $inputs outputs $outputs \
        slews $slewList loads $loadList leakage [lmap power $leakage {expr {$power * 1e9}}] \
        pins $pins arcs $arcs]
}

# Delay and transition in ns of the arc to OUTPUT in STEP at POINT, each
# the slower of the walk and the copy at rest
proc snarl::char::Slower {values point step output} {
    set walkDelay [dict get $values [list {*}$point delay $step $output]]
    set restDelay [dict get $values [list {*}$point rest_delay $step $output]]
    set walkSlew [dict get $values [list {*}$point slew $step $output]]
    set restSlew [dict get $values [list {*}$point rest_slew $step $output]]
    return [list [expr {max($walkDelay, $restDelay) * 1e9}] [expr {max($walkSlew, $restSlew) * 1e9}]]
}

# Rows of one table, a row for each slew and a column for each load
proc snarl::char::Grid {points slewList loadList} {
    set table {}
    for {set slew 0} {$slew < [llength $slewList]} {incr slew} {
        set row {}
        for {set load 0} {$load < [llength $loadList]} {incr load} {
            lappend row [dict get $points [list $slew $load]]
        }
        lappend table $row
    }
    return $table
}

# Index of the largest of TABLES at each grid point, the first of equals
proc snarl::char::slowest {tables} {
    set choice {}
    set rowCount [llength [lindex $tables 0]]
    for {set row 0} {$row < $rowCount} {incr row} {
        set chosenRow {}
        set columnCount [llength [lindex $tables 0 $row]]
        for {set column 0} {$column < $columnCount} {incr column} {
            set best 0
            for {set index 1} {$index < [llength $tables]} {incr index} {
                if {[lindex $tables $index $row $column] > [lindex $tables $best $row $column]} {
                    set best $index
                }
            }
            lappend chosenRow $best
        }
        lappend choice $chosenRow
    }
    return $choice
}

# Table whose entry at each point comes from the table that CHOICE names
proc snarl::char::pick {tables choice} {
    set result {}
    set row 0
    foreach indices $choice {
        set values {}
        set column 0
        foreach index $indices {
            lappend values [lindex $tables $index $row $column]
            incr column
        }
        lappend result $values
        incr row
    }
    return $result
}

# Timing groups of FIGURES: for each input and output, the default group
# with the slowest delay and transition of any side state at each grid
# point and the energy of the state whose delay it takes, then one group
# for each side state when there are several
proc snarl::char::groups {figures} {
    set pairs [dict create]
    foreach output [dict get $figures outputs] {
        foreach input [dict get $figures inputs] {
            foreach arc [dict get $figures arcs] {
                if {[dict get $arc input] eq $input && [dict get $arc output] eq $output} {
                    dict lappend pairs [list $input $output] $arc
                }
            }
        }
    }

    set groups {}
    dict for {pair members} $pairs {
        lassign $pair input output

        # Gather the side states of each output edge
        set sides [dict create]
        foreach arc $members {
            dict set sides [dict get $arc side] [dict get $arc output_edge] $arc
        }

        # Build the default group from the slowest side state at each
        # point, with the slowest transition of any side state there
        set group [dict create input $input output $output side {} \
            sense [sense [lmap arc $members {list [dict get $arc input_edge] [dict get $arc output_edge]}]]]
        foreach edge {rise fall} {
            set candidates [lmap arc $members {
                if {[dict get $arc output_edge] ne $edge} { continue }
                set arc
            }]
            if {![llength $candidates]} { continue }
            foreach kind {delay transition} {
                set tables [lmap arc $candidates {dict get $arc $kind}]
                dict set group $edge $kind [pick $tables [slowest $tables]]
            }
            set choice [slowest [lmap arc $candidates {dict get $arc delay}]]
            dict set group $edge energy [pick [lmap arc $candidates {dict get $arc energy}] $choice]
        }
        lappend groups $group

        # Add one group for each side state
        if {[dict size $sides] < 2} { continue }
        dict for {side edges} $sides {
            set group [dict create input $input output $output side $side \
                sense [sense [lmap arc [dict values $edges] {list [dict get $arc input_edge] [dict get $arc output_edge]}]]]
            dict for {edge arc} $edges {
                foreach kind {delay transition energy} {
                    dict set group $edge $kind [dict get $arc $kind]
                }
            }
            lappend groups $group
        }
    }
    return $groups
}

# Timing sense of a list of {input_edge output_edge}
proc snarl::char::sense {edges} {
    set same 0
    set opposite 0
    foreach pair $edges {
        lassign $pair inputEdge outputEdge
        if {$inputEdge eq $outputEdge} { incr same } else { incr opposite }
    }
    if {$same && !$opposite} { return positive_unate }
    if {$opposite && !$same} { return negative_unate }
    return non_unate
}
