# Block flow settings

set configRoot [file dirname [file dirname [file normalize [info script]]]]
source [file join $configRoot block connected.tcl]

# Defaults of the flow's options, with paths from the project root. The make
# variables DESIGN, NETLIST, SDC, UTILISATION and ASPECT override them.
set defaults {
    design snarl_demo
    netlist block/snarl_demo.v
    constraints block/generic.sdc
    utilisation 0.65
    aspect 0.3
}

# Floorplan: the core origin sits on a multiple of 0.46 um in x and 0.34 um
# in y, so the pin grid of every cell lands on the li1, met1 and met2 tracks
# in every orientation. The aspect is core height over width, and 0.3 gives
# snarl_demo few long rows, which keeps its endcap share low.
set site 0.46
set rowHeight 2.38
set coreX [expr {12 * $site}]
set coreY [expr {14 * 0.34}]
set tapCell snarl__tap_1
set fillCell snarl__fill_1

# Taps: checkerboard distance, so taps in one row lie twice this apart and
# alternate rows are offset by it
set tapDistance 29.9
set flippedEndcaps 0

# Figures: the corners timed, each with its Liberty name, the toggle rate of
# every input in each clock period for the energy, and the parts of a design
# timed on their own. A design without parts of its own is timed whole.
set corners {tt tt_025C_1v80 ss ss_100C_1v60}
set activity 0.5
set parts {
    snarl_demo {
        incrementer {{A[*] CI} {S[*] CO}}
        encoder {{R[*]} {Y[*] V}}
        adder {{X8[*] Y8[*] C8} {S8[*] CO8}}
    }
}

# Power: met1 follow-pin rails and met4 straps at the kit's width and pitch
set strapWidth 1.6
set strapPitch 27.6

# The narrowest core that pdngen takes with one VPWR and VGND strap pair,
# which needs four strap widths when the pair sits at a quarter and three
# quarters of the core
set minimumSites [expr {int(ceil(4 * $strapWidth / $site))}]

# Check the flow's options and fill in the defaults; return a dict of design,
# netlist, constraints, utilisation and aspect, or raise an error that names
# the bad option
proc block_options {arguments} {
    global defaults configRoot
    set options $defaults
    foreach key {netlist constraints} {
        dict set options $key [file join $configRoot [dict get $defaults $key]]
    }
    if {[llength $arguments] % 2} {
        error "block: option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        set key [string range $name 2 end]
        if {![string match --* $name] || $key ni {design netlist sdc utilisation aspect}} {
            error "block: unknown option \"$name\" (options: --design, --netlist, --sdc, --utilisation, --aspect)"
        }
        if {$key eq "sdc"} {
            set key constraints
        }
        if {$value eq ""} {
            error "block: option $name is empty"
        }
        dict set options $key $value
    }

    # Names and numbers
    set design [dict get $options design]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $design]} {
        error "block: design name \"$design\" is no Verilog name of letters, digits and _"
    }
    foreach {key low high} {utilisation 0 1 aspect 0 {}} {
        set value [dict get $options $key]
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]
                || [scan $value %f number] != 1 || $number <= $low || ($high ne "" && $number >= $high)} {
            error "block: $key \"$value\" is no number above $low[expr {$high ne "" ? " and below $high" : ""}]"
        }
        dict set options $key $number
    }

    # Files, the netlist with the design's module
    set netlist [dict get $options netlist]
    block_check_module $netlist $design
    set constraints [dict get $options constraints]
    if {![file isfile $constraints]} {
        error "block: no constraints at $constraints"
    }
    dict set options netlist [file normalize $netlist]
    dict set options constraints [file normalize $constraints]
    return $options
}

# Rows and sites of a core that holds AREA um2 of cells at UTILISATION, with
# its height over its width near ASPECT. The rows are rounded to the nearest
# whole row and the sites rounded up, so the utilisation is never exceeded.
# HEIGHT is the row height, SNARL's unless given.
proc block_core {area utilisation aspect {height {}}} {
    global site rowHeight minimumSites
    if {$height eq ""} {
        set height $rowHeight
    }
    set coreArea [expr {$area / $utilisation}]
    set rows [expr {max(1, round(sqrt($coreArea * $aspect) / $height))}]

    # Drop a float residue of 1e-6 sites, so an exact fit takes no extra site
    set sites [expr {int(ceil($coreArea / ($rows * $height) / $site - 1e-6))}]
    return [list $rows [expr {max($sites, $minimumSites)}]]
}

# Number, pitch and offset of the met4 VPWR and VGND strap pairs of a core
# WIDTH um wide. A core holds as many pairs at the kit's pitch as whole
# pitches fit, and at least one, with the core width as the pitch of a core
# narrower than the kit's pitch. The pairs are centred, so the outer strap
# centres lie a quarter pitch or more inside the core. pdngen refuses a grid
# whose offset plus one pair (a strap and half the pitch) is wider than the
# core, which the kit's offset of 13.8 um gave on cores under 29.2 um.
proc block_straps {width} {
    global strapWidth strapPitch site minimumSites
    if {$width < $minimumSites * $site - 1e-6} {
        error "block: a core of $width um is narrower than the $minimumSites sites that a VPWR and VGND strap pair needs"
    }
    set pairs [expr {max(1, int(floor($width / $strapPitch + 1e-6)))}]
    set pitch [expr {min($strapPitch, $width)}]
    set offset [expr {($width - ($pairs - 0.5) * $pitch) / 2}]
    return [list $pairs [expr {round($pitch * 1000) / 1000.0}] [expr {round($offset * 1000) / 1000.0}]]
}

# Parts of a design as name, input ports and output ports, for the figures
# step
proc block_parts {design} {
    global parts
    if {![dict exists $parts $design]} {
        return {block * *}
    }
    set list {}
    dict for {part ports} [dict get $parts $design] {
        lappend list $part {*}$ports
    }
    return $list
}

# Print the defaults named when run as a script, for the Makefile
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set values {}
    foreach name $argv {
        if {![dict exists $defaults $name]} {
            puts stderr "usage: tclsh block/config.tcl [join [dict keys $defaults] |]..."
            exit 2
        }
        lappend values [dict get $defaults $name]
    }
    puts [join $values]
}
