# Cell models

namespace eval snarl::gen {
    variable minimumWidth 0.36
    variable standardWidth 0.42
    variable cellsFile {}
    variable defaultCells [file join $root cells snarl.tcl]
}

# Read a cell description file into the snarl namespace, refusing a cell
# that it describes twice
proc snarl::gen::load {{path {}}} {
    variable cellsFile
    variable defaultCells
    if {$path eq {}} { set path $defaultCells }
    if {[file isdirectory $path]} {
        error "cannot read cell description $path: it is a folder"
    }
    if {![file readable $path]} {
        error "cannot read cell description $path"
    }
    if {[catch {uplevel #0 [list source $path]} message]} {
        error "cell description [display $path]: $message"
    }
    set cellsFile [file normalize $path]
    return $cellsFile
}

# Show paths under the project root relative to it
proc snarl::gen::display {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc snarl::gen::DescriptionName {} {
    variable cellsFile
    return [display $cellsFile]
}

proc snarl::gen::exists {name} {
    return [expr {[info exists ::snarl::cells] && [dict exists $::snarl::cells $name]}]
}

proc snarl::gen::Require {name} {
    if {![exists $name]} {
        return -code error -errorcode [list SNARL NOCELL $name] \
            "no cell $name in [DescriptionName]"
    }
}

# Kit device for POLARITY (nmos or pmos) at WIDTH in um.
# Below 0.42 um the standard-cell form special_*fet is named, because the
# kit's models have no nfet_01v8 bin there and Magic extracts that name
# under areaid.standardc.
proc snarl::gen::device_model {polarity width} {
    variable minimumWidth
    variable standardWidth
    if {![string is double -strict $width] || $width <= 0} {
        error "bad device width \"$width\""
    }
    if {$width < $minimumWidth - 1e-9} {
        error "device width $width um is below the template minimum of $minimumWidth um"
    }
    set special [expr {$width < $standardWidth - 1e-9}]
    switch -- $polarity {
        nmos {
            set model nfet_01v8
            set symbol sky130_fd_pr/nfet_01v8.sym
        }
        pmos {
            set model pfet_01v8_hvt
            set symbol sky130_fd_pr/pfet_01v8_hvt.sym
        }
        default { error "bad polarity \"$polarity\"" }
    }
    if {$special} { set model special_$model }
    return [dict create model $model name sky130_fd_pr__$model symbol $symbol]
}

# Read one stage {output expression ?options?} against the names KNOWN so far
proc snarl::gen::Stage {cell text known} {
    set output [lindex $text 0]
    set expression [lindex $text 1]
    set where "$cell, stage $output"
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $output]} {
        error "$cell: bad stage output name \"$output\""
    }

    # Read options
    set options [dict create wn {} wp {} fingers 1 pullup dual factor 1]
    set words [lrange $text 2 end]
    if {[llength $words] % 2} {
        error "$where: option [lindex $words end] has no value"
    }
    if {[string trim $expression] in {0 1}} {
        return [TieStage $where $output [string trim $expression] $words]
    }
    foreach {option value} $words {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            error "$where: unknown option $option"
        }
        dict set options $key $value
    }
    foreach key {wn wp} {
        if {[dict get $options $key] eq {}} {
            error "$where: -$key is missing"
        }
    }
    set fingers [dict get $options fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$where: -fingers must be a whole number from 1, not \"$fingers\""
    }
    set pullup [dict get $options pullup]
    if {$pullup ni {dual mirror}} {
        error "$where: -pullup must be dual or mirror, not \"$pullup\""
    }
    set factor [dict get $options factor]
    if {$factor ni {0 1}} {
        error "$where: -factor must be 0 or 1, not \"$factor\""
    }
    foreach {key polarity} {wn nmos wp pmos} {
        if {[catch {device_model $polarity [dict get $options $key]} message]} {
            error "$where: -$key: $message"
        }
    }

    # Parse and factor the pull-down
    if {[catch {parse $expression -known $known} tree details]} {
        return -code error -errorcode [dict get $details -errorcode] "$where: $tree"
    }
    set factored $tree
    if {$factor && [catch {factor $tree} factored]} {
        error "$where: $factored"
    }

    # Build every plane
    if {[catch {network $factored nmos $output VGND ${output}_n} down]} {
        error "$where, pull-down: $down"
    }
    set planes [dict create down $down]
    if {[catch {dual $down pmos VPWR $output ${output}_p} up]} {
        error "$where, dual pull-up: $up"
    }
    dict set planes dual $up
    if {[catch {selfdual $tree} selfdual]} {
        error "$where: $selfdual"
    }
    # The mirror keeps the pull-down's order from the output, so both planes
    # of a mirror cell can be drawn with the same columns
    if {$selfdual} {
        if {[catch {network $factored pmos $output VPWR ${output}_p} mirror]} {
            error "$where, mirror pull-up: $mirror"
        }
        dict set planes mirror $mirror
    } elseif {$pullup eq "mirror"} {
        error "$where: -pullup mirror needs a self-dual function"
    }
    if {[catch {network [flip $factored] pmos VPWR $output ${output}_p} flipped]} {
        error "$where, flipped pull-up: $flipped"
    }
    dict set planes flip $flipped

    # Prove every plane, then the pair in use
    set proofs [dict create]
    dict for {plane network} $planes {
        if {[catch {prove $network $tree} result]} {
            return -code error -errorcode [list SNARL UNPROVED $cell $output $plane] \
                "$where, [PlaneName $plane]: unproved: $result"
        }
        dict set proofs $plane $result
    }

    # Refuse a pull-down that holds the output at one level
    set value [constant $tree]
    if {$value ne {}} {
        error "$where: the pull-down $expression is constant, $value for every input"
    }
    if {[catch {complementary [dict get $planes down] [dict get $planes $pullup]} message]} {
        return -code error -errorcode [list SNARL UNPROVED $cell $output pair] \
            "$where: unproved: $message"
    }

    # Compare the flipped pull-up with the dual
    set agree [expr {[dict get $proofs flip conducts] == [dict get $proofs dual conducts]}]

    return [dict create output $output expression $expression tree $tree \
        factor $factor factored $factored selfdual $selfdual \
        wn [dict get $options wn] wp [dict get $options wp] fingers $fingers \
        pullup $pullup down [dict get $planes down] up [dict get $planes $pullup] \
        planes $planes proofs $proofs agree $agree]
}

# Read a stage whose pull-down is the constant 0 or 1. Its one device is
# gated later by the output of the other tie stage, so its networks are
# built by Tie once both are read.
proc snarl::gen::TieStage {where output constant words} {
    set polarity [expr {$constant ? "nmos" : "pmos"}]
    set key [expr {$constant ? "wn" : "wp"}]
    set options [dict create $key {} fingers 1]
    foreach {option value} $words {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $name]} {
            error "$where: option $option does not apply to a stage whose pull-down is\
                $constant, which takes only -$key and -fingers"
        }
        dict set options $name $value
    }
    if {[dict get $options $key] eq {}} {
        error "$where: -$key is missing"
    }
    set fingers [dict get $options fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$where: -fingers must be a whole number from 1, not \"$fingers\""
    }
    if {[catch {device_model $polarity [dict get $options $key]} message]} {
        error "$where: -$key: $message"
    }
    set tree [list constant $constant]
    return [dict create output $output expression $constant tree $tree \
        factor 0 factored $tree selfdual 0 wn {} wp {} $key [dict get $options $key] \
        fingers $fingers pullup tie constant $constant down {} up {} \
        planes {} proofs {} agree 1]
}

# Pair the tie stages of cell NAME: the stage whose pull-down is 0 holds its
# output at 1 through a PMOS gated by the other stage's output, and the stage
# whose pull-down is 1 holds its output at 0 through an NMOS gated by the
# first. Returns STAGES with both networks built and proved.
proc snarl::gen::Tie {name inputs stages} {
    set constants [lmap stage $stages {
        if {![dict exists $stage constant]} { continue }
        dict get $stage constant
    }]
    if {![llength $constants]} {
        return $stages
    }
    if {[llength $stages] != 2 || [lsort $constants] ne {0 1}} {
        set texts [lmap stage $stages {
            string cat [dict get $stage output] " = !([dict get $stage expression])"
        }]
        error "$name: a tie is exactly two stages, one with the pull-down 0 and one with\
            the pull-down 1, but the stages are [join $texts {, }]"
    }
    if {[llength $inputs]} {
        error "$name: a tie cell has no inputs, but this one lists [join $inputs { }]"
    }

    # Build the plane of each stage, gated by the other's output
    set high [dict get [lindex $stages [lsearch $constants 0]] output]
    set low [dict get [lindex $stages [lsearch $constants 1]] output]
    if {[catch {
        set up [network [list var $low] pmos VPWR $high ${high}_p]
        set down [network [list var $high] nmos $low VGND ${low}_n]
    } message]} {
        error "$name, tie $high and $low: $message"
    }
    if {[catch {prove_tie $up $down} result]} {
        return -code error -errorcode [list SNARL UNPROVED $name $high tie] \
            "$name, tie $high and $low: unproved: $result"
    }
    return [lmap stage $stages {
        if {[dict get $stage constant]} {
            dict set stage down $down
            dict set stage planes [dict create down $down]
            dict set stage proofs [dict create down [dict get $result down]]
        } else {
            dict set stage up $up
            dict set stage planes [dict create up $up]
            dict set stage proofs [dict create up [dict get $result up]]
        }
        set stage
    }]
}

proc snarl::gen::PlaneName {plane} {
    return [dict get {down pull-down dual {dual pull-up} mirror {mirror pull-up}
        flip {flipped pull-up}} $plane]
}

# Model of cell NAME: ports, stages and their networks
proc snarl::gen::cell {name} {
    Require $name
    set inputs [::snarl::get $name inputs]
    set outputs [::snarl::get $name outputs]
    set supplies $::snarl::supplies

    # Check pin names
    set pins {}
    foreach {kind list} [list input $inputs output $outputs] {
        foreach pin $list {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
                error "$name: bad $kind name \"$pin\""
            }
            if {$pin in $supplies} {
                error "$name: $kind $pin is a supply name"
            }
            if {$pin in $pins} {
                if {$kind eq "output" && $pin in $inputs} {
                    error "$name: $pin is both an input and an output"
                }
                error "$name: $kind $pin is named twice"
            }
            lappend pins $pin
        }
    }

    # Read stages in order
    set known $inputs
    set stages {}
    foreach text [::snarl::get $name stages] {
        set stage [Stage $name $text $known]
        set output [dict get $stage output]
        if {$output in $known || $output in $supplies} {
            error "$name: stage $output reuses the name of an input, a supply or an earlier stage"
        }
        lappend known $output
        lappend stages $stage
    }
    set stages [Tie $name $inputs $stages]

    # Check outputs and internal nodes
    if {[llength $outputs] && ![llength $stages]} {
        return -code error -errorcode [list SNARL NOSTAGES $name] \
            "$name has outputs ([join $outputs " "]) but no stages, and the generator\
             writes only switch networks and cells without logic pins"
    }
    foreach output $outputs {
        if {$output ni $known || $output in $inputs} {
            error "$name: output $output has no stage"
        }
    }
    set nets [concat $known $supplies]
    foreach stage $stages {
        foreach plane {down up} {
            set network [dict get $stage $plane]
            if {$network eq {}} { continue }
            foreach node [lrange [dict get $network nodes] 1 end-1] {
                if {$node in $nets} {
                    error "$name: internal node $node clashes with a net of the same name"
                }
                lappend nets $node
            }
        }
    }

    # Find the inverter stage of each complemented literal
    set complements [dict create]
    foreach stage $stages {
        set tree [dict get $stage tree]
        if {[lindex $tree 0] eq "var" && ![dict exists $complements [lindex $tree 1]]} {
            dict set complements [lindex $tree 1] [dict get $stage output]
        }
    }

    return [dict create name $name inputs $inputs outputs $outputs \
        supplies $supplies ports [::snarl::ports $name] \
        function [::snarl::get $name function] stages $stages complements $complements]
}

# Devices of a cell model, each a dict of name, polarity, device (from
# device_model), W, L and the nets drain, gate, source and body. Every finger
# is a separate device.
proc snarl::gen::devices {model} {
    set devices {}
    set count [dict create nmos 0 pmos 0]
    set length [format %g $::snarl::length]
    foreach stage [dict get $model stages] {
        foreach {plane key body letter} {down wn VNB N up wp VPB P} {
            set network [dict get $stage $plane]
            if {$network eq {}} { continue }
            set polarity [dict get $network polarity]
            set width [format %g [dict get $stage $key]]
            set device [device_model $polarity $width]
            foreach switch [dict get $network switches] {
                set gate [dict get $switch literal]
                if {[string index $gate 0] eq "!"} {
                    set input [string range $gate 1 end]
                    if {![dict exists $model complements $input]} {
                        error "[dict get $model name], stage [dict get $stage output]:\
                            literal $gate has no net, so add an inverter stage {${input}_N $input ...}"
                    }
                    set gate [dict get $model complements $input]
                }

                # Put the drain of an NMOS and the source of a PMOS on the high side
                lassign [dict get $switch ends] near far
                if {$polarity eq "nmos"} {
                    lassign [list $near $far] drain source
                } else {
                    lassign [list $far $near] drain source
                }

                for {set finger 0} {$finger < [dict get $stage fingers]} {incr finger} {
                    dict incr count $polarity
                    set number [dict get $count $polarity]
                    lappend devices [dict create name M$letter$number \
                        polarity $polarity device $device W $width L $length \
                        drain $drain gate $gate source $source body $body \
                        stage [dict get $stage output]]
                }
            }
        }
    }
    return $devices
}

# Switches and longest stack of each plane, one row for each stage. The
# mirror is listed only for a self-dual stage.
proc snarl::gen::report {name} {
    set rows {}
    foreach stage [dict get [cell $name] stages] {
        set row [dict create stage [dict get $stage output] pullup [dict get $stage pullup] \
            factored [expr {[dict get $stage factored] ne [dict get $stage tree]}] \
            agree [dict get $stage agree]]
        if {[dict exists $stage constant]} {
            set plane [expr {[dict get $stage constant] ? "down" : "up"}]
            set network [dict get $stage $plane]
            dict set row tie [dict create plane $plane \
                switches [dict get $stage proofs $plane switches] \
                stack [dict get $stage proofs $plane stack] \
                gate [dict get [lindex [dict get $network switches] 0] literal] \
                holds [expr {![dict get $stage constant]}]]
        }
        foreach plane {down dual mirror flip} {
            if {[dict exists $stage proofs $plane]} {
                set proof [dict get $stage proofs $plane]
                dict set row ${plane}_switches [dict get $proof switches]
                dict set row ${plane}_stack [dict get $proof stack]
            } else {
                dict set row ${plane}_switches {}
                dict set row ${plane}_stack {}
            }
        }
        lappend rows $row
    }
    return $rows
}
