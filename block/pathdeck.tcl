# Critical path deck

namespace eval pathdeck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Path that the deck follows, as the figures log names it
    variable part incrementer
    variable corner tt

    # Vector pair that sensitises the path: CI and every operand bit high,
    # then A[0] falls, so that the carry ripples through all sixteen bits
    variable before [dict create CI 1]
    for {set bit 0} {$bit < 16} {incr bit} {
        dict set before A\[$bit\] 1
    }
    variable after [dict replace $before A\[0\] 0]
    unset bit

    # Constraints of block/generic.sdc: input transition (ns, 20 to 80%)
    # and output load (pF)
    variable transition 0.1
    variable load 0.005

    # The start port ramps this long after time zero (ns), and the
    # transient runs past the OpenSTA arrival by this factor
    variable rampStart 1.0
    variable span 3.0

    variable measure path_delay
}

# Load the cell descriptions, the figures reader and the characteriser's
# truth tables, thresholds and corners
foreach folder {char gen} {
    if {[file join $pathdeck::root $folder] ni $::auto_path} {
        lappend ::auto_path [file join $pathdeck::root $folder]
    }
}
unset folder
package require snarlchar
source [file join $pathdeck::root block reports.tcl]

# Read a file or fail naming it
proc pathdeck::read_file {path} {
    if {![file readable $path]} {
        error "pathdeck: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Net name of a Verilog identifier, escaped or plain, with an optional bit
proc pathdeck::VerilogNet {text} {
    set text [string trim $text]
    if {[regexp {^\\(\S+)$} $text -> name]} {
        return $name
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $text]} {
        return $text
    }
    error "pathdeck: \"$text\" is not a net name"
}

# Structural Verilog of one module: ports by bit and every instance with
# its cell and the net of each pin
proc pathdeck::netlist {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    if {![regexp {^\s*module\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\s*$} $text -> module ports body]} {
        error "pathdeck: the netlist is not one module with its ports and endmodule"
    }
    set netlist [dict create module $module inputs {} outputs {} wires {} instances {}]
    set statements [split $body ";"]
    if {[string trim [lindex $statements end]] ne ""} {
        error "pathdeck: netlist text after the last statement: [string trim [lindex $statements end]]"
    }
    foreach statement [lrange $statements 0 end-1] {
        set statement [string trim [regsub -all {\s+} $statement " "]]

        # Declare ports and wires, a bus by its bits
        if {[regexp {^(input|output|wire) (?:\[([0-9]+):([0-9]+)\] )?(.+)$} $statement -> kind high low names]} {
            foreach name [split $names ,] {
                set name [VerilogNet $name]
                set bits [list $name]
                if {$high ne ""} {
                    set bits {}
                    for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
                        lappend bits $name\[$bit\]
                    }
                }
                set key [dict get {input inputs output outputs wire wires} $kind]
                dict set netlist $key [concat [dict get $netlist $key] $bits]
            }
            continue
        }

        # Read an instance, every pin named
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) (\S+) ?\((.*)\)$} $statement -> cell name connections]} {
            error "pathdeck: netlist statement that cannot be read: $statement"
        }
        set name [VerilogNet $name]
        if {[dict exists $netlist instances $name]} {
            error "pathdeck: instance $name is given twice"
        }
        set pins [dict create]
        if {[string trim $connections] ne ""} {
            foreach connection [split $connections ,] {
                if {![regexp {^\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*$} $connection -> pin net]} {
                    error "pathdeck: connection of instance $name that cannot be read: [string trim $connection]"
                }
                if {[dict exists $pins $pin]} {
                    error "pathdeck: instance $name connects pin $pin twice"
                }
                if {[string trim $net] eq ""} {
                    error "pathdeck: instance $name leaves pin $pin open"
                }
                dict set pins $pin [VerilogNet $net]
            }
        }
        dict set netlist instances $name [dict create cell $cell pins $pins]
    }
    if {![dict size [dict get $netlist instances]]} {
        error "pathdeck: the netlist has no instance"
    }
    return $netlist
}

# Wire capacitance of every net of a SPEF file, in pF: the *D_NET total,
# which holds the ground and coupling capacitance and no pin capacitance
proc pathdeck::spef {text} {
    set scales {F 1e12 PF 1 FF 1e-3 NF 1e3 UF 1e6}
    set scale {}
    set names [dict create]
    set totals [dict create]
    set inMap 0
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*C_UNIT} $line]} {
            if {![regexp {^\*C_UNIT\s+(\S+)\s+(\S+)$} $line -> size unit]
                    || ![regexp $number $size] || ![dict exists $scales [string toupper $unit]]} {
                error "pathdeck: SPEF capacitance unit that cannot be read: $line"
            }
            set scale [expr {$size * [dict get $scales [string toupper $unit]]}]
            continue
        }
        if {$line eq "*NAME_MAP"} {
            set inMap 1
            continue
        }
        if {$inMap} {
            if {[regexp {^\*([0-9]+)\s+(\S+)$} $line -> index name]} {
                dict set names *$index [string map {\\ ""} $name]
                continue
            }
            set inMap 0
        }
        if {[regexp {^\*D_NET} $line]} {
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> name total] || ![regexp $number $total] || $total < 0} {
                error "pathdeck: SPEF net line that cannot be read: $line"
            }
            if {$scale eq {}} {
                error "pathdeck: SPEF net $name comes before any *C_UNIT"
            }
            if {[string index $name 0] eq "*"} {
                if {![dict exists $names $name]} {
                    error "pathdeck: SPEF net $name is not in the name map"
                }
                set name [dict get $names $name]
            }
            set name [string map {\\ ""} $name]
            if {[dict exists $totals $name]} {
                error "pathdeck: SPEF net $name is given twice"
            }
            dict set totals $name [expr {$total * $scale}]
        }
    }
    if {$scale eq {}} {
        error "pathdeck: the SPEF has no *C_UNIT"
    }
    if {![dict size $totals]} {
        error "pathdeck: the SPEF has no *D_NET"
    }
    return $totals
}

# Wire capacitance of one net, in pF
proc pathdeck::wire {totals net} {
    if {![dict exists $totals $net]} {
        error "pathdeck: the SPEF has no net $net"
    }
    return [dict get $totals $net]
}

# Truth table of a cell, and the inputs and outputs of the instance
proc pathdeck::Truth {cell} {
    variable Tables
    if {![info exists Tables($cell)]} {
        set Tables($cell) [snarl::char::truth $cell]
    }
    return $Tables($cell)
}

# Outputs of a cell with some inputs unknown (X): each output that every
# row matching the known inputs agrees on, and X elsewhere
proc pathdeck::CellOutputs {cell levels} {
    set table [Truth $cell]
    set count [llength [dict get $table inputs]]
    set found {}
    set row 0
    foreach outputs [dict get $table rows] {
        set match 1
        set index 0
        foreach level $levels {
            if {$level ne "X" && [snarl::char::bit $row $index $count] != $level} {
                set match 0
                break
            }
            incr index
        }
        if {$match} {
            if {$found eq {}} {
                set found $outputs
            } else {
                set found [lmap old $found new $outputs {expr {$old eq $new ? $old : "X"}}]
            }
        }
        incr row
    }
    return $found
}

# Level of every net under a vector of input ports, 0, 1 or X for a net
# that the vector leaves open
proc pathdeck::evaluate {netlist vector} {
    set values [dict create]
    foreach net [concat [dict get $netlist inputs] [dict get $netlist outputs] [dict get $netlist wires]] {
        dict set values $net X
    }
    dict for {name instance} [dict get $netlist instances] {
        foreach net [dict values [dict get $instance pins]] {
            dict set values $net X
        }
    }
    dict for {port level} $vector {
        if {$port ni [dict get $netlist inputs]} {
            error "pathdeck: the vector sets $port, which is no input port"
        }
        if {$level ni {0 1}} {
            error "pathdeck: the vector sets $port to \"$level\", not 0 or 1"
        }
        dict set values $port $level
    }

    # Check every instance against its cell, each output net with one driver
    set drivers [dict create]
    dict for {name instance} [dict get $netlist instances] {
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        set table [Truth $cell]
        set cellPins [concat [dict get $table inputs] [dict get $table outputs]]
        foreach pin [dict keys $pins] {
            if {$pin ni $cellPins} {
                error "pathdeck: instance $name has pin $pin, which $cell lacks"
            }
        }
        foreach pin $cellPins {
            if {![dict exists $pins $pin]} {
                error "pathdeck: instance $name leaves pin $pin of $cell out"
            }
        }
        foreach pin [dict get $table outputs] {
            set net [dict get $pins $pin]
            if {[dict exists $drivers $net]} {
                error "pathdeck: net $net is driven by [dict get $drivers $net] and $name/$pin"
            }
            if {$net in [dict get $netlist inputs]} {
                error "pathdeck: $name/$pin drives the input port $net"
            }
            dict set drivers $net $name
        }
    }

    # Order the instances so that each comes after the drivers of its inputs
    set order [Order $netlist $drivers]

    # Evaluate in that order
    foreach name $order {
        set instance [dict get $netlist instances $name]
        set cell [dict get $instance cell]
        set pins [dict get $instance pins]
        set table [Truth $cell]
        set levels [lmap pin [dict get $table inputs] {dict get $values [dict get $pins $pin]}]
        foreach pin [dict get $table outputs] level [CellOutputs $cell $levels] {
            dict set values [dict get $pins $pin] $level
        }
    }
    return $values
}

# Instances in the order of their logic, refused on a loop
proc pathdeck::Order {netlist drivers} {
    set instances [dict get $netlist instances]
    set state [dict create]
    set order {}
    dict for {top instance} $instances {
        if {[dict exists $state $top]} {
            continue
        }

        # Walk depth first, keeping the instances under way on a stack
        set stack [list $top]
        dict set state $top open
        while {[llength $stack]} {
            set name [lindex $stack end]
            set next {}
            set cell [dict get $instances $name cell]
            foreach pin [dict get [Truth $cell] inputs] {
                set net [dict get $instances $name pins $pin]
                if {![dict exists $drivers $net]} {
                    continue
                }
                set driver [dict get $drivers $net]
                if {![dict exists $state $driver]} {
                    set next $driver
                    break
                }
                if {[dict get $state $driver] eq "open"} {
                    error "pathdeck: the netlist has a loop through $driver and $name"
                }
            }
            if {$next ne {}} {
                dict set state $next open
                lappend stack $next
                continue
            }
            dict set state $name done
            lappend order $name
            set stack [lrange $stack 0 end-1]
        }
    }
    return $order
}

# Net of a path pin, a port or an instance pin
proc pathdeck::PinNet {netlist pin} {
    if {[regexp {^(.+)/([^/]+)$} $pin -> name port]} {
        if {![dict exists $netlist instances $name pins $port]} {
            error "pathdeck: the path pin $pin is no pin of the netlist"
        }
        return [dict get $netlist instances $name pins $port]
    }
    if {$pin ni [concat [dict get $netlist inputs] [dict get $netlist outputs]]} {
        error "pathdeck: the path pin $pin is no port of the netlist"
    }
    return $pin
}

# Cells, nets and held inputs of the deck of a path: every cell on the
# path and every cell with an input on a path net, every net that the
# start port or a deck cell drives, and every other net at a deck input
proc pathdeck::structure {netlist path} {
    set points [dict get $path points]
    set start [lindex $points 0 0]
    set end [lindex $points end 0]
    if {$start ne [dict get $path start] || $end ne [dict get $path end]} {
        error "pathdeck: the path runs from $start to $end, not from [dict get $path start] to [dict get $path end]"
    }
    if {$start ni [dict get $netlist inputs]} {
        error "pathdeck: the path starts at $start, which is no input port"
    }
    if {$end ni [dict get $netlist outputs]} {
        error "pathdeck: the path ends at $end, which is no output port"
    }

    # Follow the path, an input and an output pin of each cell
    set pathNets {}
    set cells {}
    foreach point $points {
        set pin [lindex $point 0]
        set net [PinNet $netlist $pin]
        if {$net ni $pathNets} {
            lappend pathNets $net
        }
        if {[regexp {^(.+)/[^/]+$} $pin -> name] && $name ni $cells} {
            lappend cells $name
        }
    }

    # Add the fanout of every path net, net by net in path order and by
    # name within a net, so that the deck does not follow the netlist order
    set fanout [dict create]
    dict for {name instance} [dict get $netlist instances] {
        foreach pin [dict get [Truth [dict get $instance cell]] inputs] {
            dict lappend fanout [dict get $instance pins $pin] $name
        }
    }
    foreach net $pathNets {
        if {![dict exists $fanout $net]} {
            continue
        }
        foreach name [lsort -dictionary -unique [dict get $fanout $net]] {
            if {$name ni $cells} {
                lappend cells $name
            }
        }
    }

    # Sort the nets of the deck from the held ones
    set nets [list $start]
    foreach name $cells {
        set instance [dict get $netlist instances $name]
        foreach pin [dict get [Truth [dict get $instance cell]] outputs] {
            set net [dict get $instance pins $pin]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach net $pathNets {
        if {$net ni $nets} {
            error "pathdeck: path net $net is driven by no cell of the path"
        }
    }
    set held {}
    foreach name $cells {
        set instance [dict get $netlist instances $name]
        foreach pin [dict get [Truth [dict get $instance cell]] inputs] {
            set net [dict get $instance pins $pin]
            if {$net ni $nets && $net ni $held} {
                lappend held $net
            }
        }
    }
    set outputs {}
    foreach net $nets {
        if {$net in [dict get $netlist outputs]} {
            lappend outputs $net
        }
    }
    return [dict create cells $cells nets $nets held $held outputs $outputs start $start end $end]
}

# Check that the vector pair moves every path pin with the edge that
# OpenSTA gives it and keeps every held net of the deck still, and return
# the level of each held net
proc pathdeck::sensitise {netlist path before after} {
    set first [evaluate $netlist $before]
    set second [evaluate $netlist $after]
    set held [dict create]
    foreach net [dict get [structure $netlist $path] held] {
        set from [dict get $first $net]
        set to [dict get $second $net]
        if {$from eq "X" || $from ne $to} {
            error "pathdeck: the held net $net goes from $from to $to, not one level in both vectors"
        }
        dict set held $net $from
    }
    foreach point [dict get $path points] {
        lassign $point pin edge
        if {$edge ni {rise fall}} {
            error "pathdeck: the path pin $pin has the edge \"$edge\", not rise or fall"
        }
        set net [PinNet $netlist $pin]
        set from [dict get $first $net]
        set to [dict get $second $net]
        set wanted [expr {$edge eq "rise" ? {0 1} : {1 0}}]
        if {[list $from $to] ne $wanted} {
            error "pathdeck: the path pin $pin (net $net) goes from $from to $to, so it does not $edge as OpenSTA reports"
        }
    }
    return $held
}

# SPICE node of a net. ngspice folds case, so two nets that differ only
# in case or in their bus brackets are refused.
proc pathdeck::node {net} {
    set node [string map {\[ _ \] ""} $net]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $node]} {
        error "pathdeck: net $net has no SPICE node name"
    }
    return $node
}

proc pathdeck::Nodes {nets} {
    set nodes [dict create]
    set taken [dict create vpwr rail 0 ground]
    foreach net $nets {
        set node [node $net]
        set key [string tolower $node]
        if {[dict exists $taken $key]} {
            error "pathdeck: nets $net and [dict get $taken $key] share the SPICE node $node"
        }
        dict set taken $key $net
        dict set nodes $net $node
    }
    return $nodes
}

proc pathdeck::Seconds {nanoseconds} {
    return [format %.6ge-9 $nanoseconds]
}

proc pathdeck::Farads {picofarads} {
    return [format %.6ge-12 $picofarads]
}

# Deck of a path. SETTINGS holds netlist, totals (the SPEF wire
# capacitance), path, part, corner (of the limits file), before, after and
# sources (lines that name the run).
proc pathdeck::deck {settings} {
    variable transition
    variable load
    variable rampStart
    variable span
    variable measure
    dict with settings {}
    set vdd [dict get $corner vdd]
    set held [sensitise $netlist $path $before $after]
    set layout [structure $netlist $path]
    set nodes [Nodes [concat [dict get $layout nets] [dict get $layout held]]]
    set start [dict get $layout start]
    set end [dict get $layout end]
    set points [dict get $path points]
    set startEdge [lindex $points 0 1]
    set endEdge [lindex $points end 1]
    set arrival [dict get $path arrival]
    set subcircuits [lsort -unique [lmap name [dict get $layout cells] {dict get $netlist instances $name cell}]]

    # Write the title and the header that the runner checks
    set lines [list "* [dict get $netlist module] critical path, $start $startEdge to $end $endEdge at [dict get $corner name]"]
    lappend lines {*}[lmap line $sources {string cat "* " $line}] \
        "* Do not edit the deck. Regenerate it with make pathdeck, or with" \
        "* tclsh block/pathdeck.tcl FIGURES_LOG ROUTED_NETLIST SPEF DECK." \
        "* The runner benches/path.tcl adds the models and the extracted cells." \
        "*" \
        "* path: $part [dict get $path corner]" \
        "* corner: [dict get $corner name] process [dict get $corner process] vdd $vdd temp [dict get $corner temp]" \
        "* start: $start $startEdge" \
        "* end: $end $endEdge" \
        "* arrival: $arrival ns"
    foreach point $points {
        lappend lines "* point: [join $point]"
    }
    lappend lines "* subcircuits: [join $subcircuits]" \
        "* size: [llength [dict get $layout cells]] cells, [llength [dict get $layout nets]] nets, [llength [dict get $layout held]] held" \
        {} ".temp [dict get $corner temp]" ".options [join $snarl::char::options]" {}

    # Drive the rails
    lappend lines "* Rails, VPWR and VPB on vpwr, VGND and VNB on ground" "Vvpwr vpwr 0 $vdd" {}

    # Ramp the start port
    set ramp [expr {$transition / ($snarl::char::slewHigh - $snarl::char::slewLow)}]
    set high [expr {$startEdge eq "fall" ? $vdd : 0}]
    set low [expr {$vdd - $high}]
    lappend lines "* Start port, a ramp of $transition ns from 20% to 80% of the swing" \
        "Vstart [dict get $nodes $start] 0 PWL(0 $high [Seconds $rampStart] $high [Seconds [expr {$rampStart + $ramp}]] $low)" {}

    # Hold the other inputs
    lappend lines "* Inputs held at the level that the vector pair gives them"
    foreach net [dict get $layout held] {
        lappend lines "Vhold_[dict get $nodes $net] [dict get $nodes $net] 0 [expr {[dict get $held $net] ? $vdd : 0}]"
    }
    lappend lines {}

    # Place the cells in the kit's port order
    lappend lines "* Cells of the path and every cell on a path net"
    foreach name [dict get $layout cells] {
        set instance [dict get $netlist instances $name]
        set cell [dict get $instance cell]
        set ports {}
        foreach port [snarl::ports $cell] {
            if {$port in {VPWR VPB}} {
                lappend ports vpwr
            } elseif {$port in {VGND VNB}} {
                lappend ports 0
            } else {
                lappend ports [dict get $nodes [dict get $instance pins $port]]
            }
        }
        lappend lines "X$name [join $ports] $cell"
    }
    lappend lines {}

    # Load each net with its wire and each output port with the constraint
    lappend lines "* Routed wire capacitance of each net, the SPEF *D_NET total with its" \
        "* coupling, lumped to ground. A net that leaves the deck keeps its wire and" \
        "* loses the pins of the cells outside the deck."
    foreach net [dict get $layout nets] {
        lappend lines "Cwire_[dict get $nodes $net] [dict get $nodes $net] 0 [Farads [wire $totals $net]]"
    }
    lappend lines {} "* Output ports, loaded with $load pF"
    foreach net [dict get $layout outputs] {
        lappend lines "Cload_[dict get $nodes $net] [dict get $nodes $net] 0 [Farads $load]"
    }

    # Run past the arrival and measure at half the swing
    set half [expr {$snarl::char::delayLevel * $vdd}]
    set stop [expr {$rampStart + $span * $arrival}]
    lappend lines {} "* Delay from the start port to the end port at half the swing" \
        ".tran [Seconds $snarl::char::printStep] [Seconds $stop] 0 [Seconds $snarl::char::largestStep]" \
        ".measure tran $measure trig v([dict get $nodes $start]) val=$half $startEdge=1 targ v([dict get $nodes $end]) val=$half $endEdge=1"
    return "[join $lines \n]\n"
}

# Corner of the limits file whose process a figures corner names
proc pathdeck::corner {name} {
    variable root
    set found {}
    foreach corner [snarl::char::corners [file join $root signoff snarl.limits.toml]] {
        if {[dict get $corner process] eq $name} {
            lappend found $corner
        }
    }
    if {[llength $found] != 1} {
        error "pathdeck: [llength $found] corners of signoff/snarl.limits.toml have the process $name, not one"
    }
    return [lindex $found 0]
}

# Path of a file under the project, or its name alone elsewhere, so that
# no folder of this machine goes into the deck
proc pathdeck::Relative {name} {
    variable root
    set parts [file split [file normalize $name]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return [file tail $name]
}

# Deck of the worst path of the part from a figures log, routed netlist
# and SPEF
proc pathdeck::generate {logPath netlistPath spefPath} {
    variable part
    variable corner
    variable before
    variable after
    set logText [read_file $logPath]
    set figures [reports::figures $logText]
    if {![dict exists $figures parts $part $corner]} {
        error "pathdeck: the figures log has no path of $part at $corner"
    }
    set path [dict get $figures parts $part $corner]
    dict set path corner $corner
    set spefText [read_file $spefPath]
    if {![regexp -line {^OpenROAD (\S+)} $logText -> version]} {
        error "pathdeck: the figures log has no OpenROAD banner"
    }
    if {![regexp -line {^\*DATE "([^"]*)"} $spefText -> date]} {
        error "pathdeck: the SPEF has no *DATE"
    }
    set sources [list "Generated by block/pathdeck.tcl from [Relative $logPath] (OpenROAD $version)," \
        "[Relative $netlistPath] and [Relative $spefPath] (written $date)." \
        "OpenSTA gives the worst $part path at $corner an arrival of [dict get $path arrival] ns."]
    return [deck [dict create netlist [netlist [read_file $netlistPath]] totals [spef $spefText] \
        path $path part $part corner [corner $corner] before $before after $after sources $sources]]
}

# Write the deck when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh block/pathdeck.tcl FIGURES_LOG ROUTED_NETLIST SPEF DECK"
        exit 2
    }
    lassign $argv logPath netlistPath spefPath deckPath
    puts "pathdeck: reading $logPath, $netlistPath and $spefPath"
    if {[catch {pathdeck::generate $logPath $netlistPath $spefPath} text]} {
        puts "pathdeck: FAIL: [regsub {^pathdeck: } $text {}]"
        exit 1
    }
    set channel [open $deckPath w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    regexp -line {^\* size: (.*)$} $text -> size
    puts "pathdeck: wrote $deckPath, $size"
}
