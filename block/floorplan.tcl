# Block floorplan

source [file join $::env(SNARL_ROOT) block step.tcl]

# Read and check the netlist
read_views
block_read_netlist $netlist $design
set block [ord::get_db_block]
block_check_liberty $block
block_check_connections $block
read_sdc $constraints

# Size the core from the cell area
set units [$block getDefUnits]
set cellArea 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set cellArea [expr {$cellArea + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
lassign [block_core $cellArea $utilisation $aspect] rows rowSites
set coreWidth [expr {$rowSites * $site}]
set coreHeight [expr {$rows * $rowHeight}]
set dieWidth [expr {$coreX * 2 + $coreWidth}]
set dieHeight [expr {$coreY * 2 + $coreHeight}]
puts [format "block: cell area %.4f um2 at utilisation %g and aspect %g, %d rows of %d sites, core %.2f x %.2f um" \
    $cellArea $utilisation $aspect $rows $rowSites $coreWidth $coreHeight]
initialize_floorplan -site snarl_site \
    -die_area [list 0 0 $dieWidth $dieHeight] \
    -core_area [list $coreX $coreY [expr {$coreX + $coreWidth}] [expr {$coreY + $coreHeight}]]

# Lay tracks on the pin grid, and the kit's own above met2
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
}
foreach layer {met3 met4 met5} {
    make_tracks $layer
}

# Taps, with the tap cell also as endcap at each row end
tapcell -distance $tapDistance -tapcell_master $tapCell -endcap_master $tapCell

# Drop the endcaps of flipped rows that lie between two upright rows, whose
# endcaps tap both wells across the shared rails
if {$flippedEndcaps == 0} {
    set dropped 0
    foreach instance [$block getInsts] {
        if {[regexp {^PHY_EDGE_ROW_(\d+)_} [$instance getName] -> index]
                && $index % 2 == 1 && $index < $rows - 1} {
            odb::dbInst_destroy $instance
            incr dropped
        }
    }
    puts "block: dropped $dropped endcaps of flipped rows"
}
write_step 1_floorplan
