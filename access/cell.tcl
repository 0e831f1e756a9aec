# Pin access of one cell

# Read the run's settings
foreach name {SNARL_CELL SNARL_ORIENTATION SNARL_ROOT SNARL_BUILD PDK_ROOT} {
    if {![info exists ::env($name)]} {
        error "access: $name is not set"
    }
}
set cell $::env(SNARL_CELL)
set orientation $::env(SNARL_ORIENTATION)
set orientations {N R0 FS MX FN MY S R180}
if {![dict exists $orientations $orientation]} {
    error "access: unknown orientation $orientation"
}
set_thread_count 1

# Read the kit's technology, the site and the built cell
read_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $::env(SNARL_ROOT) lef snarl_site.lef]
read_lef [file join $::env(SNARL_BUILD) lef $cell.lef]
set master [[ord::get_db] findMaster $cell]
if {$master eq "NULL"} {
    error "access: no macro $cell in its LEF"
}

# List the signal pins
set pins {}
foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] eq "SIGNAL"} {
        dict set pins [$mterm getName] [string tolower [$mterm getIoType]]
    }
}
puts "access: cell $cell orientation $orientation"
if {![dict size $pins]} {
    puts "access: no signal pin"
    puts "access: finished"
    exit 0
}
puts "access: signal pins [dict keys $pins]"

# Print each signal pin's port layers and the first grid point on its li1.
# The master's own coordinates serve every orientation, because a flip of a
# whole-site cell maps the site grid onto itself.
source [file join $::env(SNARL_ROOT) access judge.tcl]
set techUnits [[[ord::get_db] getTech] getDbUnitsPerMicron]
foreach pin [dict keys $pins] {
    set layers {}
    set rects {}
    foreach mpin [[$master findMTerm $pin] getMPins] {
        foreach box [$mpin getGeometry] {
            if {[$box isVia]} {
                set via [$box getTechVia]
                set layer [expr {$via eq "NULL" ? "via" : [$via getName]}]
            } else {
                set layer [[$box getTechLayer] getName]
            }
            if {$layer ni $layers} {
                lappend layers $layer
            }
            if {$layer eq "li1"} {
                lappend rects [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    set point [access::grid_point $rects [$master getWidth] [$master getHeight] $techUnits]
    puts "access: pin $pin layers [expr {[llength $layers] ? [lsort $layers] : "none"}] grid [expr {[llength $point] ? $point : "none"}]"
}

# Tie every signal pin to a port of its own name
set out [open access.v w]
puts $out "module access ([join [dict keys $pins] {, }]);"
dict for {pin direction} $pins {
    puts $out "  $direction $pin;"
}
set connections {}
foreach pin [dict keys $pins] {
    lappend connections ".$pin\($pin\)"
}
puts $out "  $cell cell ([join $connections {, }]);"
puts $out "endmodule"
close $out
read_verilog access.v
link_design access

# Floorplan two rows, R0 below MX, with one row height and four sites around them
set block [ord::get_db_block]
set units [$block getDefUnits]
set site 0.46
set row 2.38
set margin [expr {4 * $site}]
set width [expr {double([$master getWidth]) / $units}]
set dieWidth [expr {$width + 2 * $margin}]
set dieHeight [expr {4 * $row}]
initialize_floorplan -site snarl_site \
    -die_area [list 0 0 $dieWidth $dieHeight] \
    -core_area [list $margin $row [expr {$margin + $width}] [expr {3 * $row}]]

# Lay tracks on the pin grid, and the kit's own above met2
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
}
make_tracks met3
make_tracks met4

# Place the cell in the row that takes its orientation
set instance [$block findInst cell]
set y [expr {$orientation in {N FN} ? $row : 2 * $row}]
$instance setOrient [dict get $orientations $orientation]
$instance setLocation [expr {round($margin * $units)}] [expr {round($y * $units)}]
$instance setPlacementStatus FIRM
set box [$instance getBBox]
puts [format "access: placed at %.3f %.3f to %.3f %.3f" \
    [expr {double([$box xMin]) / $units}] [expr {double([$box yMin]) / $units}] \
    [expr {double([$box xMax]) / $units}] [expr {double([$box yMax]) / $units}]]

# Route signals on met1 to met4
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc drc.rpt -verbose 1
write_def access.def

# Report each signal net
foreach pin [dict keys $pins] {
    set net [$block findNet $pin]
    if {$net ne "NULL" && [$net getWire] ne "NULL"} {
        puts "access: net $pin routed"
    } else {
        puts "access: net $pin unrouted"
    }
}
puts "access: finished"
